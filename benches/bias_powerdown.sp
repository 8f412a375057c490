Bias alone: own supply current with power-down asserted
* =============================================================================
* bias_powerdown.sp  supply current of the bias held in power-down
* =============================================================================

.param vdd=1.8

* --- Supply and power-down ramp together from 0 V -----------------------------------
* The outputs sink into copies of the MOP's and the OTA's ib diodes.
vvdd     vdd      0        dc {vdd}  pwl(0 0 1u {vdd})
vpd      pd       0        dc {vdd}  pwl(0 0 1u {vdd})

xbias    vdd 0 ib_mop ib_ota pd bias
XMdmop   ib_mop   ib_mop   0  0  sky130_fd_pr__nfet_01v8 L=2 W=10   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4
XMdota   ib_ota   ib_ota   0  0  sky130_fd_pr__nfet_01v8 L=2 W=8    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.control
tran 20n 20u 0 50n uic
meas tran idd_a avg i(vvdd) from=15u to=20u
let idd_pd_na = -idd_a * 1e9
print idd_pd_na
.endc
.end
