* =============================================================================
* merge_fingers.spice  extraction with parallel fingers and capacitors
* =============================================================================
.subckt switch_pair vdd vss in out gate gate_n
X0 out gate in vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.35
X1 in gate out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X2 out gate in vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29
+ w=6 l=0.35
X3 out gate_n in vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 out gate_n in vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=2
X8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 out gate in vss sky130_fd_pr__res_high_po_0p35 l=2.2
X6 out gate in vss sky130_fd_pr__res_high_po_0p35 l=2.2
C0 out in 1.5e-15
C1 in out 2.5e-15
C2 gate vss 1e-15
C3 out vss 3e-16
.ends switch_pair
