* rhizogrid -- second review of the plan, case 1: noise bench and R_f's temperature coefficient.
* Macro-model study for the second review's cases, not a signed-off bench. The op-amp is a
* behavioural two-pole model of ideal elements; that is allowed here only because no block is
* signed off with it (the transistor ota does not exist yet).
*
* Question: at ss_hot (125 C, ss, res high) the kit's res_xhigh_po simulates as 574 kOhm with no tc
* and no thermal noise (a behavioural resistor in ngspice 45). If the noise bench corrects only R_f's own noise,
* is the op-amp's part of in_sim referred through the wrong R_f, and does the suggested G-element
* (conductance 1/R_f(T) - 1/R_f,sim, noiseless, between in and out) put it right?
*
* Runs, each .noise at 50 kHz, input a current source into in:
*   plan : R_f = R_f,sim (noiseless), no G-element       -> in_sim as the planned bench would print it
*   real : R_f = R_f(T)  (noiseless)                       -> op-amp's part through the real R_f
*   fix  : R_f = R_f,sim (noiseless) + G-element           -> the suggested fix
*   noisy: R_f = R_f(T) as a plain resistor, with noise   -> the whole answer in one run, to hold the
*          quadrature sum of the fix run against
*   plan and fix again at e_n = 72 nV/rtHz, inside the band where the two disagree on pass/fail
* in_pa = sqrt(in_sim^2 + 4kT/R_f(T)), as the noise bench is to print it.
* Run, in this folder: OMP_NUM_THREADS=1 ngspice -b noise_rf_tc.sp  (.spiceinit here sets num_threads=1)

.param pi = 3.141592653589793
* op-amp, as the case states: GBW 17 MHz; p2 at 35 MHz gives 2.0 deg of lag at the 1.22 MHz loop
* crossover; A0 7000 V/V, the low end of a schematic prototype's 6,900 to 8,500 over three corners
.param gbw = 17meg
.param p2 = 35meg
.param a0 = 7000
* e_n 78.6 nV/rtHz at 50 kHz (the case's figure), made by the thermal noise of rn at 125 C
.param kb = 1.380649e-23
.param tk = 398.15
.param en = 78.6n
.param rn = {en*en/(4*kb*tk)}
* R_f and the G-element's conductance, set per run from .control
.param rf = 574k
.param dg = 0
.param rfn = 1e15

.subckt opamp2p inp inn out
* first pole: gm1 into r1 || c1; A0 = gm1 r1, GBW = gm1 / (2 pi c1). Resistors noiseless: the
* op-amp's noise is e_n alone, placed outside.
G1 0 n1 inp inn {2*pi*gbw*1p}
R1 n1 0 {a0/(2*pi*gbw*1p)} noisy=0
C1 n1 0 1p
* second pole: a unity-gain stage, 1 kOhm || C at p2
G2 0 n2 n1 0 1m
R2 n2 0 1k noisy=0
C2 n2 0 {1/(2*pi*p2*1k)}
* ideal output: the 2 pF load cannot move the model's poles (a transistor ota's p2 does move)
E1 out 0 n2 0 1
.ends

Vb vb 0 dc 0.9 ac 1
* e_n: rn's thermal noise in series with the non-inverting input (the input draws no current)
Rn vb inp {rn}
Xa inp in out opamp2p
* C_s + C_in at in, 6 pF in all (the case's figure)
Cin in 0 6p
Iin 0 in dc 0 ac 1
* tia_fb: R_f (noiseless, like the kit's resistor in ngspice 45) parallel to C_f
Rf in out {rf} noisy=0
Cf in out 0.4p
* the suggested fix: a noiseless conductance across the feedback network
Gfix in out in out {dg}
* a plain, noisy R_f for the cross-check run (1e15 Ohm otherwise: its noise is about 5e-18 A/rtHz)
Rfn in out {rfn}
CL out 0 2p

.temp 125

.control
* R_f as ngspice 45 gives the kit's res_xhigh_po (w 0.35, l 67.7) at res high: 574 kOhm,
* the same at 25 C and 125 C (its body value depends on v(t1,t2), so ngspice makes it behavioural)
let rfsim = 574e3
* the card's body coefficients (models_resistors.spice, .model resbody): tc1 = -1.47e-3 - 5e-7 rs,
* tc2 = 2.7e-6, tnom 25; rs at res high = 2000 + 300 Ohm/sq (parameters_res_high.spice)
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

* e_n as the run makes it: noise at inp, the op-amp's input, which draws no current
noise v(inp) vb lin 1 50e3 50e3
let vn_nv = onoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
destroy all

* plan: kit value, no correction of the op-amp's part
alterparam rf = $&rfsim
alterparam dg = 0
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_plan = "$&v"
destroy all
let insim_plan = $s_plan
* real: R_f(T) in the circuit
alterparam rf = $&rft
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_real = "$&v"
destroy all
let insim_real = $s_real
* fix: kit value with the G-element
alterparam rf = $&rfsim
alterparam dg = $&dgfix
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_fix = "$&v"
destroy all
let insim_fix = $s_fix
* noisy: R_f(T) as a plain resistor with its thermal noise, no other R_f
alterparam rf = 1e15
alterparam dg = 0
alterparam rfn = $&rft
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_noisy = "$&v"
destroy all
let in_noisy = $s_noisy

let in_sim_plan_pa = insim_plan*1e12
let in_sim_real_pa = insim_real*1e12
let in_sim_fix_pa = insim_fix*1e12
let in_plan_pa = sqrt(insim_plan^2 + inrf^2)*1e12
let in_real_pa = sqrt(insim_real^2 + inrf^2)*1e12
let in_fix_pa = sqrt(insim_fix^2 + inrf^2)*1e12
let in_noisy_pa = in_noisy*1e12
echo "in_sim_plan_pa = $&in_sim_plan_pa"
echo "in_sim_real_pa = $&in_sim_real_pa"
echo "in_sim_fix_pa = $&in_sim_fix_pa"
echo "in_plan_pa = $&in_plan_pa"
echo "in_real_pa = $&in_real_pa"
echo "in_fix_pa = $&in_fix_pa"
echo "in_noisy_pa = $&in_noisy_pa"

* the same figure in closed form: e_n |1/R_f + j w (C_s + C_in + C_f)|, C_f included
let y_sim = sqrt(1/rfsim^2 + (w*6.4e-12)^2)
let y_t = sqrt(1/rft^2 + (w*6.4e-12)^2)
let y_sim_us = y_sim*1e6
let y_t_us = y_t*1e6
let in_sim_plan_calc_pa = en*y_sim*1e12
let in_sim_real_calc_pa = en*y_t*1e12
echo "y_sim_us = $&y_sim_us"
echo "y_t_us = $&y_t_us"
echo "in_sim_plan_calc_pa = $&in_sim_plan_calc_pa"
echo "in_sim_real_calc_pa = $&in_sim_real_calc_pa"

* one e_n inside that band, 72 nV/rtHz: the planned bench and the fix, side by side
alterparam en = 72n
alterparam rfn = 1e15
alterparam rf = $&rfsim
alterparam dg = 0
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_plan72 = "$&v"
destroy all
alterparam dg = $&dgfix
reset
noise v(out) iin lin 1 50e3 50e3
let v = inoise_spectrum
set s_fix72 = "$&v"
destroy all
let in_plan_en72_pa = sqrt($s_plan72^2 + inrf^2)*1e12
let in_fix_en72_pa = sqrt($s_fix72^2 + inrf^2)*1e12
echo "in_plan_en72_pa = $&in_plan_en72_pa"
echo "in_fix_en72_pa = $&in_fix_en72_pa"

* the band of e_n a hot miss passes in: the planned bench passes up to en_plan_max_nv,
* the real circuit only up to en_real_max_nv (in_sim scales with e_n)
let room = sqrt(lim^2 - inrf^2)
let en_plan_max_nv = en*room/insim_plan*1e9
let en_real_max_nv = en*room/insim_real*1e9
echo "en_plan_max_nv = $&en_plan_max_nv"
echo "en_real_max_nv = $&en_real_max_nv"
.endc
.end
