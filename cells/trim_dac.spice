* =============================================================================
* trim_dac.spice  Two-stage resistor-string trim DAC
* =============================================================================

* --- Coarse segment -----------------------------------------------------------
.subckt trim_dac_segment low high low_bus high_bus select_n well vss
XRunit0    high        low         vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ 3 kOhm unit, three in parallel make R_c = 1 kOhm
XRunit1    high        low         vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRunit2    high        low         vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XMlow      low_bus     select_n    low         well      sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=6 $ 0.47 kOhm at ss and -40 C, two thirds of the span path
XMhigh     high_bus    select_n    high        well      sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=6 $ as the low switch
.ends trim_dac_segment

* --- End string ---------------------------------------------------------------
.subckt trim_dac_end top bottom vss
XRend0     top         end1        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ 24 coarse units, 72 R_c by count
XRend1     end1        end2        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend2     end2        end3        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend3     end3        end4        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend4     end4        end5        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend5     end5        end6        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend6     end6        end7        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend7     end7        end8        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend8     end8        end9        vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend9     end9        end10       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend10    end10       end11       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend11    end11       end12       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend12    end12       end13       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend13    end13       end14       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend14    end14       end15       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend15    end15       end16       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend16    end16       end17       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend17    end17       end18       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend18    end18       end19       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend19    end19       end20       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend20    end20       end21       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend21    end21       end22       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend22    end22       end23       vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
XRend23    end23       bottom      vss sky130_fd_pr__res_high_po_0p35 L=2.2   mult=1 m=1 $ coarse unit
.ends trim_dac_end

.subckt trim_dac vdd vss refp refn b0 b1 b2 b3 b4 b5 b6 b7 dac mid

* --- Coarse string ------------------------------------------------------------
* The span and group switches are PMOS only, because at ss, -40 C and 1.62 V an
* lvt NMOS with its source at 0.9 V conducts about 0.4 MOhm um against 16 kOhm um
* for the PMOS. They share one n-well tied to coarse8, which lies within 8 mV of
* every coarse node, so their junctions leak almost nothing into the string at
* ff and 125 C and the body effect stays small.
Xupper     refp        coarse16    vss trim_dac_end $ 72 kOhm
Xsegment0  coarse0     coarse1     low_group0  high_group0 segment_n0  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment1  coarse1     coarse2     low_group0  high_group0 segment_n1  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment2  coarse2     coarse3     low_group0  high_group0 segment_n2  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment3  coarse3     coarse4     low_group0  high_group0 segment_n3  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment4  coarse4     coarse5     low_group1  high_group1 segment_n0  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment5  coarse5     coarse6     low_group1  high_group1 segment_n1  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment6  coarse6     coarse7     low_group1  high_group1 segment_n2  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment7  coarse7     coarse8     low_group1  high_group1 segment_n3  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment8  coarse8     coarse9     low_group2  high_group2 segment_n0  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment9  coarse9     coarse10    low_group2  high_group2 segment_n1  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment10 coarse10    coarse11    low_group2  high_group2 segment_n2  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment11 coarse11    coarse12    low_group2  high_group2 segment_n3  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment12 coarse12    coarse13    low_group3  high_group3 segment_n0  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment13 coarse13    coarse14    low_group3  high_group3 segment_n1  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment14 coarse14    coarse15    low_group3  high_group3 segment_n2  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xsegment15 coarse15    coarse16    low_group3  high_group3 segment_n3  coarse8 vss trim_dac_segment $ 1 mV, 16 codes at 1 uA
Xlower     coarse0     refn        vss trim_dac_end $ 72 kOhm

* --- Group switches -----------------------------------------------------------
XMglow0    fine_low    group_n0    low_group0  coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ 0.23 kOhm at ss and -40 C, a third of the span path
XMglow1    fine_low    group_n1    low_group1  coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ group switch
XMglow2    fine_low    group_n2    low_group2  coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ group switch
XMglow3    fine_low    group_n3    low_group3  coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ group switch
XMghigh0   fine_high   group_n0    high_group0 coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ group switch
XMghigh1   fine_high   group_n1    high_group1 coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ group switch
XMghigh2   fine_high   group_n2    high_group2 coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ group switch
XMghigh3   fine_high   group_n3    high_group3 coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ group switch

* --- Fine string --------------------------------------------------------------
XRfine0    fine1       fine_low    vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ 150 kOhm R_u, 0.4 nA through the string
XRfine1    fine2       fine1       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine2    fine3       fine2       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine3    fine4       fine3       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine4    fine5       fine4       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine5    fine6       fine5       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine6    fine7       fine6       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine7    fine8       fine7       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine8    fine9       fine8       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine9    fine10      fine9       vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine10   fine11      fine10      vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine11   fine12      fine11      vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine12   fine13      fine12      vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine13   fine14      fine13      vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine14   fine15      fine14      vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit
XRfine15   fine_high   fine15      vss sky130_fd_pr__res_high_po_0p35 L=135   mult=1 m=1 $ fine unit

* --- Fine selector ------------------------------------------------------------
* The selector's n-well is tied to fine_low, within 1 mV of every tap. A well at
* vdd leaks about 1.3 pA a junction at ff and 125 C, and the 150 kOhm taps turn
* that into several percent of a step.
XMt0_0     tree1_0     b0          fine_low    fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum lvt, carries no DC current
XMt0_1     tree1_0     b0_n        fine1       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_2     tree1_1     b0          fine2       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_3     tree1_1     b0_n        fine3       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_4     tree1_2     b0          fine4       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_5     tree1_2     b0_n        fine5       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_6     tree1_3     b0          fine6       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_7     tree1_3     b0_n        fine7       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_8     tree1_4     b0          fine8       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_9     tree1_4     b0_n        fine9       fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_10    tree1_5     b0          fine10      fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_11    tree1_5     b0_n        fine11      fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_12    tree1_6     b0          fine12      fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_13    tree1_6     b0_n        fine13      fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_14    tree1_7     b0          fine14      fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt0_15    tree1_7     b0_n        fine15      fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch

XMt1_0     tree2_0     b1          tree1_0     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt1_1     tree2_0     b1_n        tree1_1     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt1_2     tree2_1     b1          tree1_2     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt1_3     tree2_1     b1_n        tree1_3     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt1_4     tree2_2     b1          tree1_4     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt1_5     tree2_2     b1_n        tree1_5     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt1_6     tree2_3     b1          tree1_6     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt1_7     tree2_3     b1_n        tree1_7     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch

XMt2_0     tree3_0     b2          tree2_0     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt2_1     tree3_0     b2_n        tree2_1     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt2_2     tree3_1     b2          tree2_2     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt2_3     tree3_1     b2_n        tree2_3     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch

XMt3_0     dac         b3          tree3_0     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch
XMt3_1     dac         b3_n        tree3_1     fine_low  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ selector switch

* --- Mid-scale path -----------------------------------------------------------
XMmid0     mid_group   vss         coarse8     coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=6 $ as a span switch
XMmid1     mid_low     vss         mid_group   coarse8   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6     nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=12 $ as a group switch
XMmid2     mid1        vss         mid_low     mid_low   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as a selector switch
XMmid3     mid2        vss         mid1        mid_low   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as a selector switch
XMmid4     mid3        vss         mid2        mid_low   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as a selector switch
XMmid5     mid         vss         mid3        mid_low   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ as a selector switch

* --- Bit complements ----------------------------------------------------------
XMinvp0    b0_n        b0          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static gate load only
XMinvn0    b0_n        b0          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum
XMinvp1    b1_n        b1          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ complement
XMinvn1    b1_n        b1          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum
XMinvp2    b2_n        b2          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ complement
XMinvn2    b2_n        b2          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum
XMinvp3    b3_n        b3          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ complement
XMinvn3    b3_n        b3          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum
XMinvp4    b4_n        b4          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ complement
XMinvn4    b4_n        b4          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum
XMinvp5    b5_n        b5          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ complement
XMinvn5    b5_n        b5          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum
XMinvp6    b6_n        b6          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ complement
XMinvn6    b6_n        b6          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum
XMinvp7    b7_n        b7          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ complement
XMinvn7    b7_n        b7          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum

* --- Segment and group decoders -----------------------------------------------
* Each line is low for one value of b5 b4 (segment) or b7 b6 (group).
XMsp0a     segment_n0  b5_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives about 1 pF of span switch gates
XMsp0b     segment_n0  b4_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMsn0a     segment_n0  b5_n        segment_stack0     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMsn0b     segment_stack0     b4_n        vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair
XMsp1a     segment_n1  b5_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMsp1b     segment_n1  b4          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMsn1a     segment_n1  b5_n        segment_stack1     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMsn1b     segment_stack1     b4          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair
XMsp2a     segment_n2  b5          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMsp2b     segment_n2  b4_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMsn2a     segment_n2  b5          segment_stack2     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMsn2b     segment_stack2     b4_n        vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair
XMsp3a     segment_n3  b5          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMsp3b     segment_n3  b4          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMsn3a     segment_n3  b5          segment_stack3     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMsn3b     segment_stack3     b4          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair

XMgp0a     group_n0    b7_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives about 1 pF of span switch gates
XMgp0b     group_n0    b6_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMgn0a     group_n0    b7_n        group_stack0     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMgn0b     group_stack0     b6_n        vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair
XMgp1a     group_n1    b7_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMgp1b     group_n1    b6          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMgn1a     group_n1    b7_n        group_stack1     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMgn1b     group_stack1     b6          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair
XMgp2a     group_n2    b7          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMgp2b     group_n2    b6_n        vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMgn2a     group_n2    b7          group_stack2     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMgn2b     group_stack2     b6_n        vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair
XMgp3a     group_n3    b7          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMgp3b     group_n3    b6          vdd         vdd       sky130_fd_pr__pfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pull-up
XMgn3a     group_n3    b7          group_stack3     vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ twice minimum for the series pair
XMgn3b     group_stack3     b6          vss         vss       sky130_fd_pr__nfet_01v8 L=0.15 W=0.84  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair

.ends trim_dac
