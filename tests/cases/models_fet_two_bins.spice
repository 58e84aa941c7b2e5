* Two bins of one device, in the form of the kit's continuous/models_fet.spice, for the parser test.
* The smaller lmin is in the second card and the smaller wmin in the first, so that each minimum
* must come from a different bin.
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}

.model plowvt_model.1 pmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5

.model plowvt_model.2 pmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.ends sky130_fd_pr__pfet_01v8_lvt

* a card outside every .subckt is not a bin of any device
.model plowvt_model.9 pmos
+ level = 54 lmin = 1E-8 lmax = 5E-7 wmin = 1E-8
