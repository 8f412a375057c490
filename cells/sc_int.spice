* =============================================================================
* sc_int.spice  switched-capacitor integrator with output filter
* =============================================================================

.subckt sc_int vdd vss mp mn refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db
+ bit bitb rst ota_inp ota_inn ota_outp ota_outn

* --- Output filter -----------------------------------------------------------
XRFP   mp    fp    vss   sky130_fd_pr__res_high_po   W=1.41  L=41.345  mult=1 m=1 $ about 10 kOhm at a generator width, tau near 50 ns with Cb
XRFN   mn    fn    vss   sky130_fd_pr__res_high_po   W=1.41  L=41.345  mult=1 m=1 $ about 10 kOhm at a generator width, tau near 50 ns with Cb
XCBP0  fp    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 1 of four, Cb about 5 pF keeps the kick of Cin under 10%
XCBP1  fp    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 2 of four, Cb about 5 pF
XCBP2  fp    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 3 of four, Cb about 5 pF
XCBP3  fp    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 4 of four, Cb about 5 pF
XCBN0  fn    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 1 of four, Cb about 5 pF keeps the kick of Cin under 10%
XCBN1  fn    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 2 of four, Cb about 5 pF
XCBN2  fn    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 3 of four, Cb about 5 pF
XCBN3  fn    vss   sky130_fd_pr__cap_mim_m3_1 W=24.93 L=24.93 MF=1 m=1 $ unit 4 of four, Cb about 5 pF

* --- Sampling and reference capacitors ---------------------------------------
* Cin and Cref of one side share the plate that meets the OTA input, so the
* switches to vcm and to the virtual ground serve both.
XCINP  sump  samp_p  sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ 0.5 pF unit
XCREFP sump  refs_p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ 0.5 pF unit, equal to Cin
XCINN  sumn  samp_n  sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ 0.5 pF unit
XCREFN sumn  refs_n sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ 0.5 pF unit, equal to Cin

* --- Integrating capacitors --------------------------------------------------
XCINTP1 ota_inn  ota_outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 1 of four, Ci = 2 pF
XCINTP2 ota_inn  ota_outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 2 of four, Ci = 2 pF
XCINTP3 ota_inn  ota_outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 3 of four, Ci = 2 pF
XCINTP4 ota_inn  ota_outp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 4 of four, Ci = 2 pF
XCINTN1 ota_inp  ota_outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 1 of four, Ci = 2 pF
XCINTN2 ota_inp  ota_outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 2 of four, Ci = 2 pF
XCINTN3 ota_inp  ota_outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 3 of four, Ci = 2 pF
XCINTN4 ota_inp  ota_outn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1 $ unit 4 of four, Ci = 2 pF

* --- Reference select --------------------------------------------------------
XSELHI   p2d bit  vss vss vdd vdd ref_hib  sky130_fd_sc_hd__nand2_1 $ minimum size, gates one phase
XSELLO   p2d bitb vss vss vdd vdd ref_lob  sky130_fd_sc_hd__nand2_1 $ minimum size, gates one phase
XINVHI   ref_hib  vss vss vdd vdd ref_hi  sky130_fd_sc_hd__inv_1 $ minimum size, drives two gates
XINVLO   ref_lob  vss vss vdd vdd ref_lo  sky130_fd_sc_hd__inv_1 $ minimum size, drives two gates
XINVRST  rst  vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1 $ minimum size, drives two gates

* --- Sampling phase ----------------------------------------------------------
* The plates at the OTA side open on p1 before the input side opens on p1d.
XNINP      fp       p1d    samp_p    vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPINP      fp       p1db   samp_p    vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNRVP      refs_p   p1d    vcm      vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPRVP      refs_p   p1db   vcm      vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNSVP      sump     p1     vcm      vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPSVP      sump     p1b    vcm      vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNINN      fn       p1d    samp_n    vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPINN      fn       p1db   samp_n    vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNRVN      refs_n   p1d    vcm      vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPRVN      refs_n   p1db   vcm      vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNSVN      sumn     p1     vcm      vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPSVN      sumn     p1b    vcm      vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold

* --- Integrating phase -------------------------------------------------------
XNIVP      samp_p    p2d    vcm      vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPIVP      samp_p    p2db   vcm      vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNSGP      sump     p2     ota_inn  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPSGP      sump     p2b    ota_inn  vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNIVN      samp_n    p2d    vcm      vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPIVN      samp_n    p2db   vcm      vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNSGN      sumn     p2     ota_inp  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPSGN      sumn     p2b    ota_inp  vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold

* --- Reference switches ------------------------------------------------------
* With bit high the p side takes refp and the n side refn, which subtracts Vref.
XNHP       refs_p   ref_hi     refp     vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPHP       refs_p   ref_hib    refp     vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNHN       refs_n   ref_hi     refn     vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPHN       refs_n   ref_hib    refn     vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNLP       refs_p   ref_lo     refn     vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPLP       refs_p   ref_lob    refn     vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold
XNLN       refs_n   ref_lo     refp     vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=2 for Ron at refn at ss cold
XPLN       refs_n   ref_lob    refp     vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, W=4 keeps Ron below 7.5k at ss cold

* --- Integrator reset --------------------------------------------------------
XNRSP      ota_inn  rst    ota_outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, clears Ci within a phase
XPRSP      ota_inn  rstb   ota_outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, clears Ci within a phase
XNRSN      ota_inp  rst    ota_outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, clears Ci within a phase
XPRSN      ota_inp  rstb   ota_outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, clears Ci within a phase

.ends sc_int
