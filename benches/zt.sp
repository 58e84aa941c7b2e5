* zt: the TIA's transimpedance at 50 kHz with an AC current into in, 5 pF at in (the sensor), 2 pF at
* out. zt_sim_kohm is |v(out)| as simulated; zt_kohm (the row's) with R_f at its temperature; bw_khz
* where the corrected |Z_t| falls 3 dB under its low-frequency value. R_f,sim is the run's own |Z_t| at
* 10 Hz; the second run carries a noiseless G-element of 1/R_f(T) - 1/R_f,sim between in and out, as
* the loop and noise benches do (*R_f's temperature coefficient in the noise and loop benches*).
* I_bias is the design's constant, 12 uA (*Sizing of the TIA*).
.param dg = 0
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vb vb 0 0.9
Iin 0 in dc 0 ac 1
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
Gfix in out in out {dg}
CL out 0 2p

.include "$ROOT/benches/rf_temperature.inc"

.control
ac dec 100 10 100meg
meas ac rfsim find vm(out) at=10
meas ac zsim find vm(out) at=50k
let zt_sim_kohm = zsim/1e3
let rft = rf_at_temp(rfsim, $rf_sheet, $rf_dt)
let dgfix = 1/rft - 1/rfsim
let rf_sim_kohm = rfsim/1e3
let rf_t_kohm = rft/1e3
echo "zt_sim_kohm = $&zt_sim_kohm"
echo "rf_sim_kohm = $&rf_sim_kohm"
echo "rf_t_kohm = $&rf_t_kohm"
alterparam dg = $&dgfix
reset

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
