Supply current in power-down and wake-up of the bias, MOP and modulator
* =============================================================================
* powerdown.sp  power-down current and wake-up with the clock running
* =============================================================================

.include ../cells/mop.spice
.include ../cells/modulator.spice

* --- Supplies ------------------------------------------------------------------
* The IP's three supply branches are probed apart. The bench's buffers run from
* vbench and the references feed only the trim DAC's string, so neither counts.
vvdd     vdd      0        {vdd}
vbench   vbench   0        {vdd}
vsupbias vdd      vdd_bias 0
vsupmop  vdd      vdd_mop  0
vsupmod  vdd      vdd_mod  0

* --- Clock from a 50 ohm source -----------------------------------------------
vclk     clk_in   0        pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk     clk_in   clk      50

* --- References through 100 ohm with board decoupling ----------------------------
vrefp    refp_in  0        0.98
rrefp    refp_in  refp     100
crefp    refp     0        10n
vrefn    refn_in  0        0.82
rrefn    refn_in  refn     100
crefn    refn     0        10n
vvcm     vcm_in   0        0.90
rvcm     vcm_in   vcm      100
cvcm     vcm      0        10n

* --- Bias current probes ----------------------------------------------------------
vibmop   ib_mop_b ib_mop   0
vibota   ib_ota_b ib_ota   0

* --- Pins through kit buffers ---------------------------------------------------------
* pd is low in the operating point (its dc value) and high from the start of the
* transient. It falls at 30.25 us, between clock edges, so that the current is
* averaged over whole clocks that end before it.
vpd      pd_in    0        dc 0     pwl(0 {vdd} 30.25u {vdd} 30.252u 0)
xbufpd   pd_in    0 0 vbench vbench pd      sky130_fd_sc_hd__buf_2
xbuf7    vbench   0 0 vbench vbench b7      sky130_fd_sc_hd__buf_2
xbuf0    0        0 0 vbench vbench b0      sky130_fd_sc_hd__buf_2
xbufrst  vbench   0 0 vbench vbench rst     sky130_fd_sc_hd__buf_2
xbitload bit      0 0 vbench vbench bit_out sky130_fd_sc_hd__buf_2

* --- Circuit -----------------------------------------------------------------------
xbias    vdd_bias 0 ib_mop_b ib_ota_b pd bias
xmop     vdd_mop 0 ib_mop refp refn b0 b0 b0 b0 b0 b0 b0 b7 vcm magp magn outp outn pd mop
xmod     vdd_mod 0 clk rst ib_ota outp outn refp refn vcm bit bitb pd modulator

.control
op
let ib_mop = i(vibmop)
let ib_ota = i(vibota)
let i_mop = i(vsupmop)
wrdata powerdown_op.data ib_mop ib_ota i_mop

save v(pd) v(outp) v(outn) v(vcm) v(xmod.ota_outp) v(xmod.ota_outn)
+ i(vibmop) i(vibota) i(vsupbias) i(vsupmop) i(vsupmod)
tran 20n 91u 0 50n
let pd = v(pd)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
let ota_outp = v(xmod.ota_outp)
let ota_outn = v(xmod.ota_outn)
let ib_mop = i(vibmop)
let ib_ota = i(vibota)
let i_bias = i(vsupbias)
let i_mop = i(vsupmop)
let i_mod = i(vsupmod)
wrdata powerdown.data pd outp outn vcm ota_outp ota_outn ib_mop ib_ota i_bias i_mop i_mod
.endc
.end
