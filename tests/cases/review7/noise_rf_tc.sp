* noise_rf_tc: the TIA's input noise at ss_hot with R_f flat in temperature, on a macro-model op-amp
* A study, not a signed-off bench: no block is signed off with its ideal-element op-amp.
* Run in this folder: OMP_NUM_THREADS=1 ngspice -b noise_rf_tc.sp (.spiceinit here sets num_threads=1)

.param pi = 3.141592653589793
* op-amp
* p2 at 35 MHz gives 2.0 deg of lag at the 1.22 MHz loop crossover. A0 is the low end of a schematic
* prototype's 6,900 to 8,500 V/V over three corners.
.param gbw = 17meg
.param p2 = 35meg
.param a0 = 7000
* e_n at 50 kHz, as rn's noise
.param kb = 1.380649e-23
.param tk = 398.15
.param en = 78.6n
.param rn = {en*en/(4*kb*tk)}
* R_f and G-element, set per run
.param rf = 574k
.param dg = 0
.param rfn = 1e15

.subckt opamp2p inp inn out
* first pole, A0 and GBW
* Noiseless resistors, so the op-amp's noise is e_n alone, placed outside.
G1 0 n1 inp inn {2*pi*gbw*1p}
R1 n1 0 {a0/(2*pi*gbw*1p)} noisy=0
C1 n1 0 1p
* second pole, unity gain
G2 0 n2 n1 0 1m
R2 n2 0 1k noisy=0
C2 n2 0 {1/(2*pi*p2*1k)}
* Ideal output, so the 2 pF load cannot move the model's poles as it moves a transistor ota's p2.
E1 out 0 n2 0 1
.ends

Vb vb 0 dc 0.9 ac 1
* e_n at the non-inverting input
Rn vb inp {rn}
Xa inp in out opamp2p
* C_s + C_in
Cin in 0 6p
Iin 0 in dc 0 ac 1
* tia_fb, noiseless as in ngspice 45
Rf in out {rf} noisy=0
Cf in out 0.4p
* G-element
Gfix in out in out {dg}
* plain noisy R_f, 1e15 Ohm (5e-18 A/rtHz) when unused
Rfn in out {rfn}
CL out 0 2p

.temp 125

.control
* R_f,sim: res_xhigh_po w 0.35, l 67.7 at res high, flat in ngspice 45
let rfsim = 574e3
* R_f(T) by .model resbody (models_resistors.spice), rs from parameters_res_high.spice
let rs = 2000 + 300
let tc1 = -1.47e-3 - 5e-7*rs
let tc2 = 2.7e-6
let dt = 125 - 25
let rft = rfsim*(1 + tc1*dt + tc2*dt*dt)
let dgfix = 1/rft - 1/rfsim
let kt4 = 4*1.380649e-23*398.15
let inrf = sqrt(kt4/rft)
let lim = 0.3e-12
let w = 2*pi*50e3
let en = 78.6e-9
echo "rs_ohm_sq = $&rs"
echo "tc1_per_k = $&tc1"
let rfsim_kohm = rfsim/1e3
let rft_kohm = rft/1e3
let dgfix_us = dgfix*1e6
let inrf_pa = inrf*1e12
echo "rf_sim_kohm = $&rfsim_kohm"
echo "rf_t_kohm = $&rft_kohm"
echo "g_fix_us = $&dgfix_us"
echo "in_rf_t_pa = $&inrf_pa"

* e_n as made, at inp
noise v(inp) vb lin 1 50e3 50e3
let vn_nv = onoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
destroy all

* uncorrected: kit value, flat in temperature
alterparam rf = $&rfsim
alterparam dg = 0
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_flat = "$&v"
destroy all
let insim_flat = $s_flat
* R_f(T) in the circuit
alterparam rf = $&rft
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_real = "$&v"
destroy all
let insim_real = $s_real
* kit value with the G-element
alterparam rf = $&rfsim
alterparam dg = $&dgfix
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_fix = "$&v"
destroy all
let insim_fix = $s_fix
* plain noisy R_f(T) alone
alterparam rf = 1e15
alterparam dg = 0
alterparam rfn = $&rft
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_noisy = "$&v"
destroy all
let in_noisy = $s_noisy

let in_sim_flat_pa = insim_flat*1e12
let in_sim_real_pa = insim_real*1e12
let in_sim_fix_pa = insim_fix*1e12
let in_flat_pa = sqrt(insim_flat^2 + inrf^2)*1e12
let in_real_pa = sqrt(insim_real^2 + inrf^2)*1e12
let in_fix_pa = sqrt(insim_fix^2 + inrf^2)*1e12
let in_noisy_pa = in_noisy*1e12
echo "in_sim_flat_pa = $&in_sim_flat_pa"
echo "in_sim_real_pa = $&in_sim_real_pa"
echo "in_sim_fix_pa = $&in_sim_fix_pa"
echo "in_flat_pa = $&in_flat_pa"
echo "in_real_pa = $&in_real_pa"
echo "in_fix_pa = $&in_fix_pa"
echo "in_noisy_pa = $&in_noisy_pa"

* closed form, e_n |1/R_f + j w (C_s + C_in + C_f)|
let y_sim = sqrt(1/rfsim^2 + (w*6.4e-12)^2)
let y_t = sqrt(1/rft^2 + (w*6.4e-12)^2)
let y_sim_us = y_sim*1e6
let y_t_us = y_t*1e6
let in_sim_flat_calc_pa = en*y_sim*1e12
let in_sim_real_calc_pa = en*y_t*1e12
echo "y_sim_us = $&y_sim_us"
echo "y_t_us = $&y_t_us"
echo "in_sim_flat_calc_pa = $&in_sim_flat_calc_pa"
echo "in_sim_real_calc_pa = $&in_sim_real_calc_pa"

* at e_n = 72 nV/rtHz
alterparam en = 72n
alterparam rfn = 1e15
alterparam rf = $&rfsim
alterparam dg = 0
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_flat72 = "$&v"
destroy all
alterparam dg = $&dgfix
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_fix72 = "$&v"
destroy all
let in_flat_en72_pa = sqrt($s_flat72^2 + inrf^2)*1e12
let in_fix_en72_pa = sqrt($s_fix72^2 + inrf^2)*1e12
echo "in_flat_en72_pa = $&in_flat_en72_pa"
echo "in_fix_en72_pa = $&in_fix_en72_pa"

* highest e_n within lim
let room = sqrt(lim^2 - inrf^2)
let en_flat_max_nv = en*room/insim_flat*1e9
let en_real_max_nv = en*room/insim_real*1e9
echo "en_flat_max_nv = $&en_flat_max_nv"
echo "en_real_max_nv = $&en_real_max_nv"
.endc
.end
