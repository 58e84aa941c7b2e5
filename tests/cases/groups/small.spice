* small.spice: written by small.py; a test input of the op-amp's groups
.subckt ota inp inn out ibias vdd vss
XM1_0 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM1_1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM1_2 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM1_3 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM2_0 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM2_1 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM2_2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM2_3 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XM3_0 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM3_1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM3_2 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM3_3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM4_0 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM4_1 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM4_2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM4_3 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM5_0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM5_1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM5_2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM5_3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM6_0 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=1 nf=1
XM6_1 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=1 nf=1
XM7_0 out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM7_1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM7_2 out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM7_3 out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM7_4 out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM7_5 out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM8_0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM8_1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM8_2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM8_3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XCc_0 d2 out sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
