* tia_fb: R_f parallel C_f, from a (in) to b (out)
* written by `rhizogrid size tia --rf 500k --cs 5p --vb 0.9`; do not edit, rerun the command
.subckt tia_fb a b sub
XRf_0 a r1 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_1 r1 r2 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_2 r2 r3 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_3 r3 r4 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_4 r4 r5 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_5 r5 r6 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_6 r6 r7 sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XRf_7 r7 b sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815
XCf_0 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCf_1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCf_2 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCf_3 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCf_4 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
