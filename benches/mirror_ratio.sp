* mirror_ratio: current ratio of the extracted 1:2 mirror mr_nfet_12
.param iin = 10u
Vdd vdd 0 {vdd}
Iin vdd din {iin}
* ideal follower, equal V_DS
Eout dout 0 din 0 1
Xm din dout 0 0 mr_nfet_12
.control
op
let iout = -i(eout)
let ratio = iout / 10u
let ratio_err_pct = (ratio / 2 - 1) * 100
print ratio
print ratio_err_pct
.endc
.end
