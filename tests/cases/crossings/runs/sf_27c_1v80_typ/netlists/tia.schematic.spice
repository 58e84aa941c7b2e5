* tia
.subckt ota inp inn out ibias vdd vss
XM1_0 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM1_1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM1_2 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM1_3 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM1_4 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM1_5 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM1_6 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM1_7 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_0 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_1 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_3 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_4 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_5 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_6 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM2_7 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=9.275 l=4 nf=1
XM3_0 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.795 l=4 nf=1
XM4_0 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.795 l=4 nf=1
XM5_0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XM5_1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XM5_2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XM5_3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XM6_0 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.73 l=1 nf=1
XM6_1 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.73 l=1 nf=1
XM7_0 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_2 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_3 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_4 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_5 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_6 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_7 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_8 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_9 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_10 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_11 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_12 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_13 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_14 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_15 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_16 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_17 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_18 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_19 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_20 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_21 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_22 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_23 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_24 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_25 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_26 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_27 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_28 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_29 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_30 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_31 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_32 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_33 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_34 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_35 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_36 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_37 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_38 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_39 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_40 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_41 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_42 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_43 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_44 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_45 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_46 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_47 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_48 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_49 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_50 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_51 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_52 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_53 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_54 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM7_55 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=9.885 l=2 nf=1
XM8_0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XM8_1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XM8_2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XM8_3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8.74 l=2 nf=1
XCc_0 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_1 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_2 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_3 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_4 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_5 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_6 d2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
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
.ends tia_fb

.subckt tia in vb out fb ibias vdd vss
Xota vb in out ibias vdd vss ota
Xfb in fb vss tia_fb
.ends tia
