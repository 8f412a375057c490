Bias alone: start-up from all nodes at 0 V into the MOP's and the OTA's ib inputs
* =============================================================================
* bias_startup.sp  start-up of the bias alone into copies of its loads
* =============================================================================

.param vdd=1.62

* --- Supply ramp from 0 V, power-down held low ------------------------------------
* The load copies' drains sit on one source that ramps with the supply.
vvdd     vdd      0        dc {vdd}  pwl(0 0 1u {vdd})
vdrain   drain    0        dc 0.9    pwl(0 0 1u 0.9)
vpd      pd       0        0

* --- Current probes ----------------------------------------------------------------
vibmop   ib_mop_b ib_mop   0
vibota   ib_ota_b ib_ota   0

xbias    vdd 0 ib_mop_b ib_ota_b pd bias

* --- MOP core's ib input --------------------------------------------------------------
* Every device of the core with its gate on ib, finger by finger as its layout draws them
XMB0     ib_mop   ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4
XMB1     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XMB3     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMB7     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=11.7 nf=1 ad=3.393  as=3.393  pd=23.98 ps=23.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XMT0     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMT1     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMT2     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMT3     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XAT0     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8.75 nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XAT1     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8.75 nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XAT2     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8.75 nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XAT3     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8.75 nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XAR4     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8.75 nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XAR5     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8.75 nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMC4     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=7.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMC5     drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=7.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMC12    drain    ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=11.6 nf=1 ad=3.364  as=3.364  pd=23.78 ps=23.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* --- OTA's ib input -------------------------------------------------------------------
XMB      ib_ota   ib_ota   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMT      drain    ib_ota   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XMC      drain    ib_ota   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM7      drain    ib_ota   0  0  sky130_fd_pr__nfet_01v8 L=4 W=12   nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4
XM8      drain    ib_ota   0  0  sky130_fd_pr__nfet_01v8 L=4 W=12   nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4

.control
op
let ib_mop = i(vibmop)
let ib_ota = i(vibota)
wrdata bias_startup_op.data ib_mop ib_ota

save v(vdd) i(vibmop) i(vibota)
tran 20n 100u 0 50n uic
let vdd = v(vdd)
let ib_mop = i(vibmop)
let ib_ota = i(vibota)
wrdata bias_startup.data vdd ib_mop ib_ota
.endc
.end
