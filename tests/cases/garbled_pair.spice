* ota_pair cut short in the middle of a line: a netlist written by a build that died
.subckt ota_pair da db ga gb s b
Xdummy0 s s s b sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1
Xdummy1 s s s b sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1
XA0 da ga s b sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1
XA1 da ga s b sky130_fd_pr__pfet_01v8_lvt W=10 L
