Clock generator phases into the integrator and the comparator, then power-down
* =============================================================================
* clkgen_gap.sp  phases of the clock generator under the chain's loads
* =============================================================================

.param vdd=1.8

* The phases' edges last about 100 ps. At the default trtol the solver stepped
* across them, and the 50% crossings came out up to 0.6 ns from those of a
* 5 ps fixed-step run. With these options they agree within 5 ps.
.options reltol=1e-4 trtol=1

* --- Supply, clock and power-down ---------------------------------------------
* pd comes through a kit buffer like every logic input, low for eight clocks and
* high for the last four.
vvdd     vdd      0        {vdd}
vclk     clk_in   0        pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk     clk_in   clk      50
vpd      pd_in    0        pwl(0 0 8.3u 0 8.302u {vdd})
xbufpd   pd_in    0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut     vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db cmp_clk pd clkgen

* --- Loads -------------------------------------------------------------------
* The integrator's switches and the comparator take the phases as in the
* modulator. Ideal sources hold the integrator's signal nodes and stand in for
* the OTA, and the comparator sees 20 mV, so it decides every clock.
xint     vdd 0 mp mn refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db
+        bit bitb rst ota_inp ota_inn ota_outp ota_outn sc_int
xcmp     vdd 0 ota_outp ota_outn cmp_clk bit bitb comparator
vmp      mp       0        0.90
vmn      mn       0        0.90
vrefp    refp     0        0.98
vrefn    refn     0        0.82
vvcm     vcm      0        0.90
vrst     rst      0        0
vinp     ota_inp  0        0.90
vinn     ota_inn  0        0.90
voutp    ota_outp 0        0.91
voutn    ota_outn 0        0.89

.control
save v(p1) v(p1d) v(p2) v(p2d) v(cmp_clk) v(pd)
tran 1n 12u
set wr_singlescale
wrdata clkgen_gap.data v(p1) v(p1d) v(p2) v(p2d) v(cmp_clk) v(pd)
.endc
.end
