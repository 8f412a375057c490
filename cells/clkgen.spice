* =============================================================================
* clkgen.spice  non-overlapping two-phase clock with delayed phases
* =============================================================================

.subckt clkgen vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db cmp_clk pd

* --- Input -------------------------------------------------------------------
* pd holds both phase gates low, so every switch rests open and the comparator
* rests in precharge while the bench clock keeps running.
XINCLK   clk pd   vss vss vdd vdd clkb     sky130_fd_sc_hd__nor2_1       $ gated input, clkb rests low in power-down

* --- Sampling phase, clk high ------------------------------------------------
* p1 waits for p2d to fall, so no integrating switch is closed while sampling.
* The delay cells are clock delay buffers because the hvt L=0.5 bin inside
* dlygate4sd3_1 stops the simulator at ss and -40 C. Two in series keep the
* plate order at ff, where one left a 1.2% gain error.
XNOR1    clkb p2d pd vss vss vdd vdd start1 sky130_fd_sc_hd__nor3_1    $ minimum size, pd holds p1 open
XINP1B   start1   vss vss vdd vdd p1b      sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time
XINP1    p1b      vss vss vdd vdd p1       sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time
XDLY1A   p1       vss vss vdd vdd mid1     sky130_fd_sc_hd__clkdlybuf4s15_1 $ bottom-plate delay, L=0.15 only
XDLY1B   mid1     vss vss vdd vdd late1    sky130_fd_sc_hd__clkdlybuf4s15_1 $ second stage, about 1 ns in all
XINP1DB  late1    vss vss vdd vdd p1db     sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time
XINP1D   p1db     vss vss vdd vdd p1d      sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time

* --- Integrating phase, clk low ----------------------------------------------
XNOR2    clk p1d pd  vss vss vdd vdd start2 sky130_fd_sc_hd__nor3_1    $ minimum size, pd holds p2 open
XINP2B   start2   vss vss vdd vdd p2b      sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time
XINP2    p2b      vss vss vdd vdd p2       sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time
XDLY2A   p2       vss vss vdd vdd mid2     sky130_fd_sc_hd__clkdlybuf4s15_1 $ bottom-plate delay, L=0.15 only
XDLY2B   mid2     vss vss vdd vdd late2    sky130_fd_sc_hd__clkdlybuf4s15_1 $ second stage, about 1 ns in all
XINP2DB  late2    vss vss vdd vdd p2db     sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time
XINP2D   p2db     vss vss vdd vdd p2d      sky130_fd_sc_hd__inv_1        $ minimum size, soft edges save CPU time

* --- Comparator clock --------------------------------------------------------
* The comparator fires with p1d, after every integrating switch has opened.
XINCMP   p1db     vss vss vdd vdd cmp_clk  sky130_fd_sc_hd__inv_1        $ minimum size, five gate loads

.ends clkgen
