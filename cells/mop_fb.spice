* =============================================================================
* mop_fb.spice  MOP gain-setting resistor network
* =============================================================================

.subckt mop_fb outp outn inp inn vcm vss

* Every resistor is the same 20 kOhm unit, so R2/R1 = 100 holds by count.

* --- R2 from outp to inn -----------------------------------------------------
XR2p0    outp     r2p_1    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ 20 kOhm at a generator width, R2 = 10 units in series
XR2p1    r2p_1    r2p_2    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p2    r2p_2    r2p_3    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p3    r2p_3    r2p_4    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p4    r2p_4    r2p_5    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p5    r2p_5    r2p_6    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p6    r2p_6    r2p_7    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p7    r2p_7    r2p_8    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p8    r2p_8    r2p_9    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2p9    r2p_9    inn      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit

* --- R1 from inn to vcm ------------------------------------------------------
XR1p0    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ 20 kOhm at a generator width, R1 = 10 units in parallel
XR1p1    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p2    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p3    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p4    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p5    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p6    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p7    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p8    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1p9    inn      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit

* --- R2 from outn to inp -----------------------------------------------------
XR2n0    outn     r2n_1    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ 20 kOhm at a generator width, R2 = 10 units in series
XR2n1    r2n_1    r2n_2    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n2    r2n_2    r2n_3    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n3    r2n_3    r2n_4    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n4    r2n_4    r2n_5    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n5    r2n_5    r2n_6    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n6    r2n_6    r2n_7    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n7    r2n_7    r2n_8    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n8    r2n_8    r2n_9    vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit
XR2n9    r2n_9    inp      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R2 unit

* --- R1 from inp to vcm ------------------------------------------------------
XR1n0    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ 20 kOhm at a generator width, R1 = 10 units in parallel
XR1n1    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n2    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n3    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n4    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n5    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n6    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n7    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n8    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit
XR1n9    inp      vcm      vss sky130_fd_pr__res_high_po W=1.41 L=85.64 mult=1 m=1 $ R1 unit

.ends mop_fb
