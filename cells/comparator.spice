* =============================================================================
* comparator.spice  StrongARM latch with SR output latch
* =============================================================================

.subckt comparator vdd vss inp inn clk bit bitb

* --- Input pair and tail -----------------------------------------------------
* Each device is drawn as units in a common centroid (the pair as two W=0.5
* units each, the tail as two W=1 units), the same total width as one device.
XMTA   tail  clk   vss   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fast evaluation at ss cold, W=2 in all
XMTB   tail  clk   vss   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ second unit
XM1A   di_p  inp   tail  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small, low kickback on the integrator, W=1 in all
XM1B   di_p  inp   tail  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ second unit
XM2A   di_n  inn   tail  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small, low kickback on the integrator, W=1 in all
XM2B   di_n  inn   tail  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ second unit

* --- Regenerative latch -------------------------------------------------------
XM3    lat_p lat_n di_p  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum practical, speed not critical
XM4    lat_n lat_p di_n  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum practical, speed not critical
XM5    lat_p lat_n vdd   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice the nfet for mobility
XM6    lat_n lat_p vdd   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice the nfet for mobility

* --- Precharge ----------------------------------------------------------------
XM7    lat_p clk   vdd   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small, 480 ns to precharge
XM8    lat_n clk   vdd   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small, 480 ns to precharge
XM9    di_p  clk   vdd   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ clears the memory of the last decision
XM10   di_n  clk   vdd   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ clears the memory of the last decision

* --- Output latch -------------------------------------------------------------
* Both latch nodes sit high during precharge, so the NAND pair holds the last
* decision until the next evaluation. A higher inp pulls lat_p low and sets bit.
XSR1   lat_p bitb  vss vss vdd vdd bit   sky130_fd_sc_hd__nand2_1 $ minimum size, light load on the latch
XSR2   lat_n bit   vss vss vdd vdd bitb  sky130_fd_sc_hd__nand2_1 $ minimum size, light load on the latch

.ends comparator
