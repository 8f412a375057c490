MOP saturation margin of every core device at its operating point
* =============================================================================
* mop_headroom.sp  MOP device saturation margins
* =============================================================================

.param vdd=1.8

* --- Supply, references and bias ---------------------------------------------
vvdd     vdd      0        {vdd}
vrefp    refp_in  0        0.98
rrefp    refp_in  refp     100
crefp    refp     0        10n
vrefn    refn_in  0        0.82
rrefn    refn_in  refn     100
crefn    refn     0        10n
vvcm     vcm_in   0        0.90
rvcm     vcm_in   vcm      100
cvcm     vcm      0        10n
xbias    vdd 0 ib ib_ota 0 bias
xotaload ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* --- Amplifier, network and trim at code 128 ---------------------------------
xcore    vdd 0 inp inn magp magn auxp auxn outp outn vcm ib outp outn 0 mop_core
xfb      outp outn inp inn vcm 0 mop_fb
xdac     vdd 0 refp refn 0 0 0 0 0 0 0 vdd auxp auxn trim_dac

.control
set num_threads=1
op
let magp_drop_mv = ({vdd} - v(magp)) * 1000
let out_cm_mv = (v(outp) + v(outn)) / 2 * 1000
print magp_drop_mv out_cm_mv
show m : vds vgs vdsat > devices.txt
.endc

.end
