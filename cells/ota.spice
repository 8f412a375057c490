* =============================================================================
* ota.spice  two-stage fully differential integrator OTA
* =============================================================================

.subckt ota vdd vss inp inn outp outn vcm ib sensep sensen

* --- Bias --------------------------------------------------------------------
XMB    ib     ib     vss    vss  sky130_fd_pr__nfet_01v8      L=2   W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 10 uA diode, unit of every sink

* --- First stage -------------------------------------------------------------
XMT    tail   ib     vss    vss  sky130_fd_pr__nfet_01v8      L=2   W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ 20 uA tail, Vdsat near 0.13 V under the pair
XM1    x1     inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt  L=2   W=3   nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4 $ lvt for headroom, 24 um2 for about 1 mV rms
XM2    x2     inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt  L=2   W=3   nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4 $ lvt for headroom, 24 um2 for about 1 mV rms
XM3    x1     cmc    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  L=1   W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=5 $ 12.5 uA, 5 unit fingers of the diode's width, so 5:2 holds in every model bin
XM4    x2     cmc    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  L=1   W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=5 $ 12.5 uA, 5 unit fingers of the diode's width, so 5:2 holds in every model bin

* --- Output stage ------------------------------------------------------------
* The output devices are wide lvt pfets because their source-gate voltage sets
* the drain voltage of the input pair, which has little room at ss and 1.62 V.
XM5    outp   x1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  L=2   W=10  nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=8 $ wide lvt, low VSG, L=2 for gain at ff
XM6    outn   x2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  L=2   W=10  nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=8 $ wide lvt, low VSG, L=2 for gain at ff
XM7    outp   ib     vss    vss  sky130_fd_pr__nfet_01v8      L=2   W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=3 $ 30 uA sink, three units of the diode
XM8    outn   ib     vss    vss  sky130_fd_pr__nfet_01v8      L=2   W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=3 $ 30 uA sink, three units of the diode

* --- Miller compensation -----------------------------------------------------
XRZ1   x1     z1     vss    sky130_fd_pr__res_high_po W=1.41 L=10.31 mult=1 m=1 $ about 2.65 kOhm at a generator width, zero into the left half plane
XRZ2   x2     z2     vss    sky130_fd_pr__res_high_po W=1.41 L=10.31 mult=1 m=1 $ about 2.65 kOhm at a generator width, zero into the left half plane
XCC1A  z1     outp   sky130_fd_pr__cap_mim_m3_1 W=21.88 L=21.88 MF=1 m=1 $ half of 1.94 pF, CM crossover below the CMFB mirror pole
XCC1B  z1     outp   sky130_fd_pr__cap_mim_m3_1 W=21.88 L=21.88 MF=1 m=1 $ two units, since the generator stops at 30 um
XCC2A  z2     outn   sky130_fd_pr__cap_mim_m3_1 W=21.88 L=21.88 MF=1 m=1 $ half of 1.94 pF, CM crossover below the CMFB mirror pole
XCC2B  z2     outn   sky130_fd_pr__cap_mim_m3_1 W=21.88 L=21.88 MF=1 m=1 $ two units, since the generator stops at 30 um

* --- Common-mode feedback ----------------------------------------------------
* The pairs sense the outputs through sense ports that are tied to the outputs
* outside the cell, so a break at the output port opens this loop too. The vcm
* side sinks straight from x1 and x2 while the sensing side drives the loads, so
* outputs resting at 0 V turn the loads off and pull the first stage down, and
* the OTA cannot hold that state.
XMC    ctail  ib     vss    vss  sky130_fd_pr__nfet_01v8      L=2   W=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 10 uA CMFB tail
XM9    cmc    sensep ctail  vss  sky130_fd_pr__nfet_01v8_lvt  L=2   W=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ lvt, tail headroom at ss cold
XM10   x1     vcm    ctail  vss  sky130_fd_pr__nfet_01v8_lvt  L=2   W=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ lvt, tail headroom at ss cold
XM11   cmc    sensen ctail  vss  sky130_fd_pr__nfet_01v8_lvt  L=2   W=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ lvt, tail headroom at ss cold
XM12   x2     vcm    ctail  vss  sky130_fd_pr__nfet_01v8_lvt  L=2   W=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ lvt, tail headroom at ss cold
XM13   cmc    cmc    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  L=1   W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ 5 uA diode, 2 unit fingers of the loads' width, so 5:2 holds in every model bin

.ends ota
