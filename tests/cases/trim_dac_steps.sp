trim_dac steps: dac - mid at every code
* =============================================================================
* trim_dac_steps.sp  trim DAC transfer over all codes
* =============================================================================

* --- Corner ------------------------------------------------------------------
* ss  -40 C 1.62 V and ff 125 C 1.98 V are run by editing these three lines.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/trim_dac.spice

* --- Supply and references ---------------------------------------------------
Vdd     vdd      0  {vdd}
Vrefp   refp_src 0  0.98
Vrefn   refn_src 0  0.82
Rrefp   refp_src refp 100
Rrefn   refn_src refn 100
Crefp   refp     0  10n
Crefn   refn     0  10n

* --- Code inputs through kit buffers ----------------------------------------
* The bits of the swept code voltage are formed by ideal sources ahead of the
* buffers, so one DC sweep visits every code.
Vcode   code     0  0
Bbit0   code0    0  V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bbit1   code1    0  V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bbit2   code2    0  V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bbit3   code3    0  V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bbit4   code4    0  V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bbit5   code5    0  V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bbit6   code6    0  V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Bbit7   code7    0  V = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
Xbuf0 code0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbuf1 code1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf2 code2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf3 code3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf4 code4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xbuf5 code5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf6 code6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
Xbuf7 code7 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2

Xdac    vdd 0 refp refn b0 b1 b2 b3 b4 b5 b6 b7 dac mid trim_dac

* --- Code sweep --------------------------------------------------------------
.control
set num_threads=1
op
let string_ua = -i(Vrefp) * 1e6
echo "string_ua = $&string_ua"
dc Vcode 0 255 1
let lsb = (v(refp)[128] - v(refn)[128]) / 256
let offset = v(dac) - v(mid)
let error_lsb = (offset - (v(code) - 128) * lsb) / lsb
let steps = offset[1,255] - offset[0,254]
let worst_error_lsb = vecmax(abs(error_lsb))
let worst_step_error_lsb = vecmax(abs(steps / lsb - 1))
let smallest_step_lsb = vecmin(steps / lsb)
let code0_mv = offset[0] * 1e3
let code127_mv = offset[127] * 1e3
let code128_mv = offset[128] * 1e3
let code255_mv = offset[255] * 1e3
echo "code0_mv = $&code0_mv"
echo "code127_mv = $&code127_mv"
echo "code128_mv = $&code128_mv"
echo "code255_mv = $&code255_mv"
echo "worst_error_lsb = $&worst_error_lsb"
echo "worst_step_error_lsb = $&worst_step_error_lsb"
echo "smallest_step_lsb = $&smallest_step_lsb"
wrdata trim_dac_steps.data offset
rusage time
.endc
.end
