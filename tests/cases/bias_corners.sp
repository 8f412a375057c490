bias corners: currents, output resistance and start-up
* =============================================================================
* bias_corners.sp  bias currents, output resistance and start-up
* =============================================================================

* --- Corner ------------------------------------------------------------------
* ss  -40 C 1.62 V and ff 125 C 1.98 V are run by editing these three lines.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include ../../cells/bias.spice

* --- Supply ramp from all nodes at 0 V ---------------------------------------
Vdd     vdd     0  PWL(0 0 1u {vdd})

* --- Bias into diode loads ---------------------------------------------------
Xload   vdd 0 ib_mop ib_ota 0 bias
Vmop    ib_mop  load_mop 0
Vota    ib_ota  load_ota 0
XMdmop  load_mop load_mop 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMdota  load_ota load_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* --- Bias into fixed sinks --------------------------------------------------
Vdd2    vdd2    0  PWL(0 0 1u {vdd})
Xsink   vdd2 0 sink_low sink_high 0 bias
Vlow    sink_low  0 0.6
Vhigh   sink_high 0 1.2

.control
set num_threads=1
tran 10n 40u uic
meas tran ib_mop_a     avg i(Vmop) from=35u to=40u
meas tran ib_ota_a     avg i(Vota) from=35u to=40u
meas tran supply_a     avg i(Vdd)  from=35u to=40u
meas tran sink_low_a   avg i(Vlow)  from=35u to=40u
meas tran sink_high_a  avg i(Vhigh) from=35u to=40u
let target = 0.9 * ib_mop_a
meas tran t90_mop when i(Vmop)=target rise=1
let ib_mop_ua      = ib_mop_a * 1e6
let ib_ota_ua      = ib_ota_a * 1e6
let bias_own_ua    = (-supply_a - ib_mop_a - ib_ota_a) * 1e6
let sink_0v6_ua    = sink_low_a * 1e6
let sink_1v2_ua    = sink_high_a * 1e6
let startup_us     = t90_mop * 1e6
echo "ib_mop_ua = $&ib_mop_ua"
echo "ib_ota_ua = $&ib_ota_ua"
echo "bias_own_ua = $&bias_own_ua"
echo "sink_0v6_ua = $&sink_0v6_ua"
echo "sink_1v2_ua = $&sink_1v2_ua"
echo "startup_us = $&startup_us"
.endc
.end
