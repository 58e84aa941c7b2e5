* a test input of the couplings reader: a pair's extraction cut down, values typed in
.subckt ota_pair da db ga gb s b
X0 da ga s b sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 db gb s b sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
Cw0 b da 3.81e-15
Cw1 da s 20.5e-15
Cw2 s da 1.5f
Cw3 db s 0.021p
Cw4 ga b 16.4e-15
Cw5 gb b 15.9e-15
Cw6 b untied_substrate 1.4342e-13
.ends
