* Flat string as Magic extracts it, with the reference pins on either end of a unit
.subckt trim_dac vdd vss refp refn b0 b1 b2 b3 b4 b5 b6 b7 dac mid
X34 net_79 refp vss sky130_fd_pr__res_high_po_0p35 l=2.2
X35 net_79 coarse16 vss sky130_fd_pr__res_high_po_0p35 l=2.2
X36 refp top2 vss sky130_fd_pr__res_high_po w=1.41 l=4
X392 net_1 refn vss sky130_fd_pr__res_high_po_0p35 l=2.2
X7 dac b0 refn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
Cw539 coarse0 refn 1.81e-18
Cw951 fine10 refp 4.877e-17
.ends trim_dac
