Bias and MOP start-up from all nodes at 0 V
* =============================================================================
* startup.sp  bias and MOP start-up from a supply ramp
* =============================================================================

.include ../cells/mop.spice
.include ../cells/modulator.spice
.param vdd=1.62

* --- Supply and references ramp together from 0 V ----------------------------
vvdd     vdd      0        dc {vdd}  pwl(0 0 1u {vdd})
vbench   vbench   0        dc {vdd}  pwl(0 0 1u {vdd})
vrefp    refp_in  0        dc 0.98   pwl(0 0 1u 0.98)
rrefp    refp_in  refp     100
crefp    refp     0        10n
vrefn    refn_in  0        dc 0.82   pwl(0 0 1u 0.82)
rrefn    refn_in  refn     100
crefn    refn     0        10n
vvcm     vcm_in   0        dc 0.90   pwl(0 0 1u 0.90)
rvcm     vcm_in   vcm      100
cvcm     vcm      0        10n

* --- Current probes ---------------------------------------------------------------
* The MOP has its own supply branch, so its whole current (output stages
* included) is seen.
vsupmop  vdd      vdd_mop  0
vibmop   ib_mop_b ib_mop   0
vibota   ib_ota_b ib_ota   0

* --- Trim at mid-code, clock held, integrator in reset ----------------------------------
xbuf7    vbench   0 0 vbench vbench b7  sky130_fd_sc_hd__buf_2
xbuf0    0        0 0 vbench vbench b0  sky130_fd_sc_hd__buf_2
xbufrst  vbench   0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
rclk     clk      0        50

* --- Circuit -----------------------------------------------------------------------------
xbias    vdd 0 ib_mop_b ib_ota_b 0 bias
xmop     vdd_mop 0 ib_mop refp refn b0 b0 b0 b0 b0 b0 b0 b7 vcm magp magn outp outn 0 mop
xmod     vdd 0 clk rst ib_ota outp outn refp refn vcm bit bitb 0 modulator

.control
op
let ib_mop = i(vibmop)
let ib_ota = i(vibota)
let i_mop = i(vsupmop)
wrdata startup_op.data ib_mop ib_ota i_mop

save v(vdd) v(outp) v(outn) v(vcm) i(vibmop) i(vibota) i(vsupmop) v(xmod.ota_outp) v(xmod.ota_outn)
tran 20n 100u 0 50n uic
let vdd = v(vdd)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
let ib_mop = i(vibmop)
let ib_ota = i(vibota)
let i_mop = i(vsupmop)
let ota_outp = v(xmod.ota_outp)
let ota_outn = v(xmod.ota_outn)
wrdata startup.data vdd outp outn vcm ib_mop ib_ota i_mop ota_outp ota_outn
.endc
.end
