Comparator decisions on a differential staircase, climbed then descended, one level a clock
* =============================================================================
* comparator_offset.sp  staircase input for the comparator's offset
* =============================================================================

.param vdd=1.8
.param vcm=0.90
.param clock=1u

* The latch decides within 1 ns of its clock edge. At the default reltol of
* 1e-3 its decisions were erratic over the whole staircase.
.options reltol=1e-5

* --- Supply and clock --------------------------------------------------------
* The clock comes through a kit inverter, as cmp_clk does in the chain. It
* starts low, so the latch starts in precharge. Each clock precharges for its
* first half and decides at its middle.
vvdd     vdd      0        {vdd}
vclk     clk_in   0        pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
rclk     clk_in   clk_src  50
xclkinv  clk_src  0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* --- Staircase ---------------------------------------------------------------
* 241 levels of inp - inn: 1 mV apart from -25 to -6 mV, 0.05 mV apart from -5
* to +5 mV, and 1 mV apart from 6 to 25 mV. Clocks 0 to 240 climb them and
* clocks 241 to 481 come back down. A level moves to the next over 10 ns,
* 100 ns into the clock's precharge half.
.param levels=241
.func position(k) {k < levels ? max(k, 0) : 2 * levels - 1 - k}
.func level(n) {n < 20 ? (n - 25) * 1e-3 : (n < 221 ? (n - 120) * 50e-6 : (n - 215) * 1e-3)}
.func step(k) {level(position(k))}
.func phase(t) {(t - 0.1u) / clock}
bdiff    diff     0        v = step(floor(phase(time)) - 1)
+                          + (step(floor(phase(time))) - step(floor(phase(time)) - 1))
+                          * min(1, max(0, 100 * (phase(time) - floor(phase(time)))))
binp     inp      0        v = {vcm} + v(diff) / 2
binn     inn      0        v = {vcm} - v(diff) / 2

* --- Comparator and its loads ------------------------------------------------
* bit and bitb drive the reference selectors of the integrator as in the chain,
* and bit also the converter's output buffer.
xdut     vdd 0 inp inn clk bit bitb comparator
xselhi   vdd bit  0 0 vdd vdd ref_hib sky130_fd_sc_hd__nand2_1
xsello   vdd bitb 0 0 vdd vdd ref_lob sky130_fd_sc_hd__nand2_1
xinvhi   ref_hib  0 0 vdd vdd ref_hi  sky130_fd_sc_hd__inv_1
xinvlo   ref_lob  0 0 vdd vdd ref_lo  sky130_fd_sc_hd__inv_1
xbitload bit      0 0 vdd vdd bit_out sky130_fd_sc_hd__buf_2

* --- Decisions ---------------------------------------------------------------
* The waveforms are put on a 100 ns grid, which holds every clock's decision
* at 0.9 us into the clock, after the latch has settled.
.control
save v(diff) v(bit)
tran 100n 482u
linearize v(diff) v(bit)
set wr_singlescale
wrdata comparator_offset.data v(diff) v(bit)
.endc
.end
