MOP differential and common-mode loop gain by double injection
* =============================================================================
* mop_loop.sp  MOP loop gain at the core outputs
* =============================================================================

.include ../cells/mop.spice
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
* The leaves are placed here instead of the mop parent, so that the break can
* sit between the core outputs and everything they drive.
xcore    vdd 0 inp inn magp magn auxp auxn ap an vcm ib bp bn 0 mop_core
xfb      bp bn inp inn vcm 0 mop_fb
xdac     vdd 0 refp refn 0 0 0 0 0 0 0 vdd auxp auxn trim_dac

* --- Break points ---------------------------------------------------------------
* Driver side ap, an; load side bp, bn. vinj* is the series voltage injection,
* iinj* the current injection, vma* and vmb* measure the two branch currents.
vmap     xp       ap       0
vmbp     xp       yp       0
vinjp    bp       yp       dc 0 ac 0
iinjp    0        xp       dc 0 ac 0
vman     xn       an       0
vmbn     xn       yn       0
vinjn    bn       yn       dc 0 ac 0
iinjn    0        xn       dc 0 ac 0

* --- Output loads ---------------------------------------------------------------
* The integrator itself loads the outputs, held in its sampling phase: Rf into Cb
* and Cin, as in phase 1 of every clock. Its OTA nodes rest at vcm.
vhigh    high     0        {vdd}
xload    vdd 0 bp bn refp refn vcm high 0 high 0 0 high 0 high 0 high 0 vcm vcm vcm vcm sc_int

.control
save v(ap) v(an) v(bp) v(bn) i(vmap) i(vman) i(vmbp) i(vmbn)

* Differential loop
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 1 1e9
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
wrdata loop_dm_v.data va vb

alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 1 1e9
let ia = i(vmap) - i(vman)
let ib = i(vmbp) - i(vmbn)
wrdata loop_dm_i.data ia ib

* Common-mode loop
alter iinjp acmag=0
alter iinjn acmag=0
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=0
ac dec 20 1 1e9
let va = v(ap) + v(an)
let vb = v(bp) + v(bn)
wrdata loop_cm_v.data va vb

alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=0
ac dec 20 1 1e9
let ia = i(vmap) + i(vman)
let ib = i(vmbp) + i(vmbn)
wrdata loop_cm_i.data ia ib
.endc
.end
