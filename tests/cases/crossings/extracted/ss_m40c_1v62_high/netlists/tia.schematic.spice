* tia
.subckt ota inp inn out ibias vdd vss
XM1_0 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_2 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_3 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_4 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_5 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_6 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_7 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_8 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_9 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_10 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_11 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_12 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_13 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_14 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_15 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_16 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_17 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_18 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_19 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_20 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_21 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_22 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_23 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_24 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_25 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_26 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_27 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_28 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_29 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_30 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM1_31 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_0 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_1 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_3 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_4 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_5 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_6 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_7 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_8 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_9 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_10 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_11 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_12 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_13 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_14 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_15 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_16 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_17 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_18 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_19 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_20 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_21 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_22 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_23 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_24 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_25 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_26 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_27 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_28 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_29 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_30 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM2_31 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.865 l=1 nf=1 ad=1.28543 as=1.28543 pd=9.155 ps=9.155
XM3_0 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM3_1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM3_2 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM3_3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM4_0 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM4_1 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM4_2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM4_3 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=4 nf=1 ad=0.199375 as=0.199375 pd=1.665 ps=1.665
XM5_0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM5_1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM5_2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM5_3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM5_4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM5_5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM5_6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM5_7 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM6_0 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.705 l=1 nf=1 ad=1.11722 as=1.11722 pd=7.995 ps=7.995
XM6_1 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.705 l=1 nf=1 ad=1.11722 as=1.11722 pd=7.995 ps=7.995
XM6_2 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.705 l=1 nf=1 ad=1.11722 as=1.11722 pd=7.995 ps=7.995
XM6_3 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.705 l=1 nf=1 ad=1.11722 as=1.11722 pd=7.995 ps=7.995
XM6_4 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.705 l=1 nf=1 ad=1.11722 as=1.11722 pd=7.995 ps=7.995
XM6_5 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.705 l=1 nf=1 ad=1.11722 as=1.11722 pd=7.995 ps=7.995
XM7_0 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_2 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_3 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_4 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_5 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_6 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_7 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_8 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_9 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_10 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_11 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_12 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_13 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_14 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_15 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_16 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_17 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_18 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_19 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_20 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_21 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_22 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_23 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_24 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_25 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_26 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_27 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_28 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_29 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_30 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_31 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_32 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_33 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_34 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_35 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_36 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_37 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_38 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_39 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_40 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_41 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_42 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_43 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_44 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_45 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_46 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_47 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_48 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_49 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_50 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_51 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_52 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_53 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_54 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_55 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_56 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_57 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_58 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_59 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_60 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_61 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_62 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_63 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_64 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_65 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_66 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_67 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_68 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_69 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_70 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_71 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_72 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_73 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_74 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_75 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_76 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_77 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_78 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_79 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_80 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_81 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_82 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_83 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_84 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_85 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_86 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM7_87 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_5 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XM8_7 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03
XCc_0 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_1 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_2 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_3 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_4 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_5 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_6 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_7 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_8 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ota

.subckt tia_fb a b sub
XRf_0 a r1 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_1 r1 r2 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_2 r2 r3 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_3 r3 r4 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_4 r4 r5 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_5 r5 r6 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_6 r6 r7 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_7 r7 b sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XCf_0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_3 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_4 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tia_fb

.subckt tia in vb out fb ibias vdd vss
Xota vb in out ibias vdd vss ota
Xfb in fb vss tia_fb
.ends tia
