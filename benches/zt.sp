* zt: the TIA's transimpedance at 50 kHz and its bandwidth, 5 pF at in, 2 pF at out
.param dg = 0
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vb vb 0 0.9
Iin 0 in dc 0 ac 1
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
Gfix in out in out {dg}
CL out 0 2p

* Held at V_b, because after alterparam and reset ngspice can settle in another operating point
* (v(in) near 224 kV at ss, 27 C, 1.98 V).
.nodeset v(in)=0.9 v(out)=0.9

.include "$ROOT/benches/rf_temperature.inc"

.control
* as simulated; R_f,sim at 10 Hz
ac dec 100 10 100meg
meas ac rfsim find vm(out) at=10
meas ac zsim find vm(out) at=50k
let zt_sim_kohm = zsim/1e3

* ngspice 45 holds res_xhigh_po flat in temperature, so a noiseless G-element of 1/R_f(T) - 1/R_f,sim
* between in and out corrects it (*R_f's temperature coefficient in the noise and loop benches*).
let rft = rf_at_temp(rfsim, $rf_sheet, $rf_dt)
let dgfix = 1/rft - 1/rfsim
let rf_sim_kohm = rfsim/1e3
let rf_t_kohm = rft/1e3
echo "zt_sim_kohm = $&zt_sim_kohm"
echo "rf_sim_kohm = $&rf_sim_kohm"
echo "rf_t_kohm = $&rf_t_kohm"
alterparam dg = $&dgfix
reset

* R_f(T): -3 dB bandwidth
ac dec 100 10 100meg
meas ac z0 find vm(out) at=10
meas ac zt find vm(out) at=50k
let z3 = z0/sqrt(2)
meas ac f3 when vm(out)=z3 fall=1
let zt_kohm = zt/1e3
let bw_khz = f3/1e3
echo "zt_kohm = $&zt_kohm"
echo "bw_khz = $&bw_khz"
.endc
.end
