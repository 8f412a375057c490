* =============================================================================
* comparator.spice  StrongARM latch with SR output latch
* =============================================================================

.subckt comparator vdd vss inp inn clk bit bitb

* --- Input pair and tail -----------------------------------------------------
XMT    tail  clk   vss   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fast evaluation at ss cold
XM1    di_p  inp   tail  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small, low kickback on the integrator
XM2    di_n  inn   tail  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small, low kickback on the integrator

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

* --- Wire loads --------------------------------------------------------------
Cwire_lat_p  lat_p  vss  2f  $ wire load estimate
Cwire_lat_n  lat_n  vss  2f  $ wire load estimate
Cwire_bit    bit    vss  10f $ wire load estimate
Cwire_bitb   bitb   vss  10f $ wire load estimate

.ends comparator
