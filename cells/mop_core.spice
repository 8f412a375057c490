* =============================================================================
* mop_core.spice  MAGFET-input folded-cascode amplifier core
* =============================================================================

.subckt mop_core vdd vss inp inn magp magn auxp auxn outp outn vcm ib sensep sensen pd

* --- Bias --------------------------------------------------------------------
XMB0     ib       ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4 $ ib diode, wide for low-VDSAT sinks
XMB1     pbias    ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ 5 uA into the pmos diode
XMB2     pbias    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 L=4    W=8     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pmos reference diode, 5 uA, L=4 for ro
XMB3     pcas     ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.5 uA for the pmos cascode bias
XMB4     pcas     pcas     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt L=8    W=1.5   nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt diode, holds magp about 70 mV below the sources' edge of saturation
XMB5     ncas     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 L=4    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.5 uA for the nmos cascode bias
XMB6     ncas     ncas     vss      vss  sky130_fd_pr__nfet_01v8 L=12   W=1     nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ long diode lifts the sinks to 0.3 V at ss for strong inversion

* Folding source bias
XMB7     psource  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=11.7  nf=1 ad=3.393 as=3.393 pd=23.98 ps=23.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ 5.85 uA into the source diode
XMB8     psource  psource  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt L=12   W=12.5  nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ half a folding source, so the sources copy it 2:1

* --- MAGFET main pair --------------------------------------------------------
* Four units per half, drains tied, kept separate for the common centroid.
XMP0     magp     inp      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 800 um2 per half for 0.17 mV rms, 4.7 uA
XMP1     magp     inp      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ MAGFET unit
XMP2     magp     inp      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ MAGFET unit
XMP3     magp     inp      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ MAGFET unit
XMN0     magn     inn      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 800 um2 per half for 0.17 mV rms, 4.7 uA
XMN1     magn     inn      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ MAGFET unit
XMN2     magn     inn      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ MAGFET unit
XMN3     magn     inn      tail     vss  sky130_fd_pr__nfet_01v8 L=20   W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ MAGFET unit

XMT0     tail     ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 9.3 uA tail, VDSAT 0.06 V keeps it saturated at ss
XMT1     tail     ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ tail unit
XMT2     tail     ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ tail unit
XMT3     tail     ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=10    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ tail unit

* --- Offset trim pair --------------------------------------------------------
* The pair has the main pair's L and current density at 0.875 of its width, so
* gm_aux/gm_main is 0.875 by geometry at every corner. The DAC swings the gates
* by only +-8 mV, which keeps the plain pair linear. The tail units are W=8.75
* because a W=5 unit falls in another model bin and carries 10% less current
* per um than the W=10 main tail units.
XAP0     magp     auxp     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 0.875 of a main unit, 2 uA
XAP1     magp     auxp     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux unit
XAP2     magp     auxp     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux unit
XAP3     magp     auxp     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux unit
XAN0     magn     auxn     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 0.875 of a main unit, 2 uA
XAN1     magn     auxn     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux unit
XAN2     magn     auxn     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux unit
XAN3     magn     auxn     auxtail  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux unit
XAT0     auxtail  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 0.875 of a main tail unit, 8.1 uA in all
XAT1     auxtail  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux tail unit
XAT2     auxtail  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux tail unit
XAT3     auxtail  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ aux tail unit

* --- Folded cascode ----------------------------------------------------------
XMFP0    magp     psource  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt L=12   W=12.5  nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ 11.7 uA, VDSAT 0.53 V at ff 125 C leaves 50 mV at 1.62 V
XMFP1    firstp   pcas     magp     vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt cascode leaves headroom at 1.62 V
XMFP2    firstp   ncas     sinkp    vss  sky130_fd_pr__nfet_01v8 L=1    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nmos cascode, 3 uA fold
XMFP3    sinkp    cmfb     vss      vss  sky130_fd_pr__nfet_01v8 L=14   W=5.6   nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 3 uA fold sink, shorter for VDSAT at ff, gm a quarter of the half pair
XMFN0    magn     psource  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt L=12   W=12.5  nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ 11.7 uA, VDSAT 0.53 V at ff 125 C leaves 50 mV at 1.62 V
XMFN1    firstn   pcas     magn     vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt cascode leaves headroom at 1.62 V
XMFN2    firstn   ncas     sinkn    vss  sky130_fd_pr__nfet_01v8 L=1    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nmos cascode, 3 uA fold
XMFN3    sinkn    cmfb     vss      vss  sky130_fd_pr__nfet_01v8 L=14   W=5.6   nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 3 uA fold sink, shorter for VDSAT at ff, gm a quarter of the half pair

* --- Common-mode feedback ----------------------------------------------------
* Two pairs compare each output with vcm. The sense side pulls current out of
* the cmfb diode, so a high output common mode starves the fold sinks and lifts
* the first stage. The sense gates are ports of their own, tied to the outputs
* by the parent, so that a loop-gain bench can break the common-mode loop.
* The diode is fed by a copy of one folding source less a main-half pull and an
* aux-half pull, so the sinks take what the sources leave over at every corner
* and the sense pairs only settle the balance.
XMC0     cmfb     sensep   cmtaila  vss  sky130_fd_pr__nfet_01v8 L=2    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ sense outp
XMC1     cmref    vcm      cmtaila  vss  sky130_fd_pr__nfet_01v8 L=2    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ reference side
XMC2     cmfb     sensen   cmtailb  vss  sky130_fd_pr__nfet_01v8 L=2    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ sense outn
XMC3     cmref    vcm      cmtailb  vss  sky130_fd_pr__nfet_01v8 L=2    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ reference side
XMC4     cmtaila  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=7.5   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 1.75 uA pair tail keeps the cm loop gain low
XMC5     cmtailb  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=7.5   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 1.75 uA pair tail keeps the cm loop gain low

* Diode feed
XMC6     cmfbtop  psource  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt L=12   W=12.5  nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ copy of a folding source
XMC13    cmfb     pcas     cmfbtop  vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=16    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2 $ wide, so the copy keeps its VSD at ff 125 C and 1.62 V
XMC7     cmfb     ncas     cmfbc    vss  sky130_fd_pr__nfet_01v8 L=1    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cascode copies the sink drain voltage
XMC8     cmfbc    cmfb     vss      vss  sky130_fd_pr__nfet_01v8 L=14   W=5.6   nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cmfb diode, sink geometry 1:1
XMC12    cmfb     ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=11.6  nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main half less the sense pull, W set for zero CM error

* Reference side
XMC9     cmref    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 L=4    W=8     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica source
XMC10    cmref    ncas     cmrefc   vss  sky130_fd_pr__nfet_01v8 L=1    W=4     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica cascode
XMC11    cmrefc   cmref    vss      vss  sky130_fd_pr__nfet_01v8 L=14   W=5.6   nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica diode matches the drain voltages

* Aux replica
* At power-up the trim DAC's string lifts the aux gates only slowly, and until then
* the aux pair is off and its share of the source current lands in the sinks. The
* replica sits on the same gates at the aux unit density, so its pull from the
* diode follows the aux pair and the sinks take up that share at once.
XAR0     cmfb     auxp     auxcopy  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica unit on auxp at the aux unit density
XAR1     cmfb     auxp     auxcopy  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica unit
XAR2     cmfb     auxn     auxcopy  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica unit on auxn
XAR3     cmfb     auxn     auxcopy  vss  sky130_fd_pr__nfet_01v8 L=20   W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica unit
XAR4     auxcopy  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica tail, same unit as the aux tail
XAR5     auxcopy  ib       vss      vss  sky130_fd_pr__nfet_01v8 L=2    W=8.75  nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ replica tail unit

* --- Power-down --------------------------------------------------------------
* With ib gone the first stage floats. Tying it low turns the output devices off,
* so they cannot pull outp and outn away from vcm, where the network holds them.
XMPDP    firstp   pd       vss      vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pulls no current in pd, L=1 keeps leakage off the gain node
XMPDN    firstn   pd       vss      vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pulls no current in pd, L=1 keeps leakage off the gain node

* --- Output stages -----------------------------------------------------------
XMOP0    outp     firstp   vss      vss  sky130_fd_pr__nfet_01v8 L=1    W=12    nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 38 uA common source
XMOP1    outp     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 L=4    W=8     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=8 $ 38 uA load, L=4 for gain
XRZP     outp     millp    vss sky130_fd_pr__res_high_po W=1.41 L=43.04 mult=1 m=1 $ 10 kOhm nulling resistor at a generator width
XCCP0    millp    firstp   sky130_fd_pr__cap_mim_m3_1 W=27.32 L=27.32 MF=1 m=1 $ half of the 3 pF Miller, 31 kHz crossover at gain 101
XCCP1    millp    firstp   sky130_fd_pr__cap_mim_m3_1 W=27.32 L=27.32 MF=1 m=1 $ two units, since the generator stops at 30 um
XMON0    outn     firstn   vss      vss  sky130_fd_pr__nfet_01v8 L=1    W=12    nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 38 uA common source
XMON1    outn     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 L=4    W=8     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=8 $ 38 uA load, L=4 for gain
XRZN     outn     milln    vss sky130_fd_pr__res_high_po W=1.41 L=43.04 mult=1 m=1 $ 10 kOhm nulling resistor at a generator width
XCCN0    milln    firstn   sky130_fd_pr__cap_mim_m3_1 W=27.32 L=27.32 MF=1 m=1 $ half of the 3 pF Miller, 31 kHz crossover at gain 101
XCCN1    milln    firstn   sky130_fd_pr__cap_mim_m3_1 W=27.32 L=27.32 MF=1 m=1 $ two units, since the generator stops at 30 um

.ends mop_core
