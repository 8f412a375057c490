* =============================================================================
* bias.spice  beta-multiplier current reference with start-up
* =============================================================================

.subckt bias vdd vss ib_mop ib_ota pd

* --- Reference core ----------------------------------------------------------
* The wide side is eight copies of the reference unit, and its degeneration
* resistor sets 5 uA in each branch. The resistor is n+ diffusion, whose
* temperature coefficient (+1.4e-3/K against +0.5e-3/K for res_high_po) and
* narrower spread hold the current down at ff and 125 C, where the MOP's
* folding sources would otherwise leave saturation.
XMref     gate_n gate_n vss    vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ W/L=8 keeps VGS low at ss and -40 C
XMwide1   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XMwide2   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XMwide3   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XMwide4   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XMwide5   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XMwide6   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XMwide7   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XMwide8   gate_p gate_n degen  vss sky130_fd_pr__nfet_01v8     L=1  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit of the 1:8 ratio
XRdegen   degen  vss    vss        sky130_fd_pr__res_generic_nd W=1  L=138 mult=1 m=1                                                                    $ about 16 kOhm for 5 uA at tt
XMpdiode  gate_p gate_p vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=4  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt and L=4 leave 0.6 V for the wide side at 1.62 V
XMpmirror gate_n gate_p vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=4  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ equal to the diode

* --- Outputs -----------------------------------------------------------------
XMmop1    ib_mop gate_p vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=4  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ two mirror units give 10 uA
XMmop2    ib_mop gate_p vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=4  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ two mirror units give 10 uA
XMota1    ib_ota gate_p vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=4  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ two mirror units give 10 uA
XMota2    ib_ota gate_p vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=4  W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ two mirror units give 10 uA

* --- Start-up ----------------------------------------------------------------
* While gate_n is low the weak pull-up raises kick and XMstart draws current
* from gate_p into gate_n. Once the core runs, XMsense holds kick near vss,
* XMstart is reverse biased and carries no current, and only the pull-up's
* 0.06 uA (0.3 uA at ff and 125 C) remains.
XMpull    kick   gate_n pullsrc vdd sky130_fd_pr__pfet_01v8    L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak, standard VT so it nearly shuts when gate_n is up
XMsense   kick   gate_n vss    vss sky130_fd_pr__nfet_01v8     L=1  W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ ten times stronger than the pull-up
XMstart   gate_p kick   gate_n vss sky130_fd_pr__nfet_01v8     L=1  W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ start-up injector, microamps while kick is high

* --- Power-down ----------------------------------------------------------------
* pd pulls gate_n to vss and gate_p to vdd, which stops both branches and every
* mirror. The pull-up's path opens in series, because clamping kick alone would
* leave it drawing about 0.5 uA at full VSG, and kick is held low so that the
* injector stays off. When pd falls, kick rises and the injector restarts the core.
XMpdinvp  pdb    pd     vdd    vdd sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ local inverter, static in both states
XMpdinvn  pdb    pd     vss    vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ local inverter, static in both states
XMpdgn    gate_n pd     vss    vss sky130_fd_pr__nfet_01v8     L=1  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ outpulls a 5 uA branch, L=1 for low leakage at ff and 125 C
XMpdgp    gate_p pdb    vdd    vdd sky130_fd_pr__pfet_01v8     L=1  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds every mirror off, L=1 for low leakage
XMpdkick  kick   pd     vss    vss sky130_fd_pr__nfet_01v8     L=1  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ keeps the injector off while gate_n is low
XMpdpull  pullsrc pd    vdd    vdd sky130_fd_pr__pfet_01v8     L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series switch, drops microvolts at the pull-up's 0.06 uA

.ends bias
