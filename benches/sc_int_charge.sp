Integrator charge through Cin and then through Cref, one step each, with bit high and with bit low
* =============================================================================
* sc_int_charge.sp  charge steps through Cin and Cref into Ci
* =============================================================================

.param vdd=1.8
.param bit_high=1
.param side={2 * bit_high - 1}
.options reltol=1e-5

* --- Supply and references ---------------------------------------------------
* Both steps are 80 mV a side, as from the MOP at full scale and from the
* reference. refp and refn sit at vcm until the last reset, so Cref carries no
* charge before then, and their step couples into Ci only while it is shorted.
* The input steps positive with bit high and negative with bit low, the sign
* that each decision opposes in the loop.
vvdd     vdd      0        {vdd}
vvcm     vcm      0        0.90
vmp      mp       0        pwl(0 0.90 0.985u 0.90 0.986u {0.90 + 0.08 * side} 2.985u {0.90 + 0.08 * side} 2.986u 0.90)
vmn      mn       0        pwl(0 0.90 0.985u 0.90 0.986u {0.90 - 0.08 * side} 2.985u {0.90 - 0.08 * side} 2.986u 0.90)
vrefp    refp     0        pwl(0 0.90 3.1u 0.90 3.101u 0.98)
vrefn    refn     0        pwl(0 0.90 3.1u 0.90 3.101u 0.82)

* --- Phases, decision and reset ----------------------------------------------
* p1 falls 10 ns before p1d and p2 10 ns before p2d, as from the clock generator.
vp1      p1       0        pulse(0 {vdd} 20n 1n 1n 440n 1u)
vp1b     p1b      0        pulse({vdd} 0 20n 1n 1n 440n 1u)
vp1d     p1d      0        pulse(0 {vdd} 30n 1n 1n 440n 1u)
vp1db    p1db     0        pulse({vdd} 0 30n 1n 1n 440n 1u)
vp2      p2       0        pulse(0 {vdd} 520n 1n 1n 440n 1u)
vp2b     p2b      0        pulse({vdd} 0 520n 1n 1n 440n 1u)
vp2d     p2d      0        pulse(0 {vdd} 530n 1n 1n 440n 1u)
vp2db    p2db     0        pulse({vdd} 0 530n 1n 1n 440n 1u)
vbit     bit      0        {vdd * bit_high}
vbitb    bitb     0        {vdd * (1 - bit_high)}
vrst     rst      0        pwl(0 {vdd} 0.3u {vdd} 0.301u 0 1.05u 0 1.051u {vdd} 2.3u {vdd} 2.301u 0
+                           3.05u 0 3.051u {vdd} 4.3u {vdd} 4.301u 0)

* --- Integrator --------------------------------------------------------------
* Ideal single-pole amplifiers, one a side, stand in for the OTA: a DC gain of
* 1e6 (1 mS into 1 GOhm) and 160 MHz of gain-bandwidth on 1 pF, so that the
* ratio holds only the capacitors, the switches and the wiring. A bare
* controlled source of that gain stops the transient when a switch closes.
xdut     vdd 0 mp mn refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db
+        bit bitb rst ota_inp ota_inn ota_outp ota_outn sc_int
gampp    ota_outp vcm      ota_inn  vcm      1m
rampp    ota_outp vcm      1G
campp    ota_outp vcm      1p
gampn    ota_outn vcm      ota_inp  vcm      1m
rampn    ota_outn vcm      1G
campn    ota_outn vcm      1p

* --- Samples -----------------------------------------------------------------
* Clock 1 moves no charge on purpose, clock 3 reads the Cin step and clock 5
* the Cref step. Each follows a reset that ends in its own p1 and is read over
* its own p2, from before p2 closes to after p2d opens, so that every window
* starts from the same state and holds the same leakage. mp and mn step a clock
* ahead of their window, so that the filter has settled to well under 0.01%,
* and just after the previous window closes, because their wiring couples into
* the summing nodes. The whole run is repeated with bit low, and each run
* writes its samples to sc_int_charge_bit1.data or sc_int_charge_bit0.data.
.control
save v(ota_outp) v(ota_outn)
foreach level 1 0
  alterparam bit_high = $level
  reset
  tran 1n 5.05u 0 1n
  let out = v(ota_outp) - v(ota_outn)
  meas tran before_null find out at=0.5u
  meas tran after_null  find out at=0.98u
  meas tran before_cin  find out at=2.5u
  meas tran after_cin   find out at=2.98u
  meas tran before_cref find out at=4.5u
  meas tran after_cref  find out at=4.98u
  set sample0 = $&before_null
  set sample1 = $&after_null
  set sample2 = $&before_cin
  set sample3 = $&after_cin
  set sample4 = $&before_cref
  set sample5 = $&after_cref
  setplot new
  let samples = vector(6)
  let samples[0] = $sample0
  let samples[1] = $sample1
  let samples[2] = $sample2
  let samples[3] = $sample3
  let samples[4] = $sample4
  let samples[5] = $sample5
  wrdata sc_int_charge_bit{$level}.data samples
end
.endc
.end
