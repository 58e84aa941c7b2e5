* rhizogrid -- second review of the plan, case 2: loop phase margin and R_f's temperature coefficient.
* Macro-model study for the second review's cases, not a signed-off bench. The op-amp is a
* behavioural two-pole model of ideal elements; that is allowed here only because no block is
* signed off with it (the transistor ota does not exist yet).
*
* Question: at ss_hot (125 C, ss, res high) the kit's res_xhigh_po simulates as 574 kOhm with no tc
* (a behavioural resistor in ngspice 45); the real R_f is R_f(T) from the card's tc1/tc2. Does the loop bench,
* built with the kit value, read a higher margin than the circuit has, and does a noiseless
* G-element of 1/R_f(T) - 1/R_f,sim across tia_fb (the suggested fix) bring it to the real one?
*
* Five small circuits sit in one netlist, so one AC run gives every measurement:
*   ta, tb : Tian probe between the op-amp's output and tia_fb, voltage part on (ta) and
*            current part on (tb); T from the two, Tian's formula
*   br     : the loop broken at the op-amp's inverting input (exact here: the model's input draws
*            no current and its capacitance is in the 6 pF), T = -v(in_br)/v(x_br)
*   h, bt  : the second measurement of the margin on the whole TIA: AC on vb gives
*            H = v(out)/v(vb); beta = v(in)/v(out) of tia_fb and the 6 pF alone; T = H beta/(1 - H beta)
* Runs: R_f,sim; R_f(T); R_f,sim + G-element (also in the beta copy); R_f,sim + G-element in the
* H copy only; and 446 kOhm, the case's own figure for R_f(T).
* Run, in this folder: OMP_NUM_THREADS=1 ngspice -b loop_rf_tc.sp  (.spiceinit here sets num_threads=1)

.param pi = 3.141592653589793
* op-amp, as the case states: GBW 17 MHz; p2 at 35 MHz gives 2.0 deg of lag at a 1.22 MHz
* crossover; A0 7000 V/V, the low end of a schematic prototype's 6,900 to 8,500 over three corners
.param gbw = 17meg
.param p2 = 35meg
.param a0 = 7000
* R_f, the G-element in the loop copies (dg) and in the beta copy (dgb), set per run from .control
.param rf = 574k
.param dg = 0
.param dgb = 0

.subckt opamp2p inp inn out
* first pole: gm1 into r1 || c1; A0 = gm1 r1, GBW = gm1 / (2 pi c1)
G1 0 n1 inp inn {2*pi*gbw*1p}
R1 n1 0 {a0/(2*pi*gbw*1p)}
C1 n1 0 1p
* second pole: a unity-gain stage, 1 kOhm || C at p2
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 {1/(2*pi*p2*1k)}
* ideal output: the 2 pF load cannot move the model's poles (a transistor ota's p2 does move)
E1 out 0 n2 0 1
.ends

* tia_fb (R_f || C_f) with the fix's conductance across it
.subckt tiafb a b g=0
Rf a b {rf}
Cf a b 0.4p
Gfix a b a b {g}
.ends

Vb vb 0 dc 0.9

* ta: Tian probe, voltage part (vi from the op-amp's output oa to tia_fb's end x)
Xa_ta vb in_ta oa_ta opamp2p
CL_ta oa_ta 0 2p
Vi_ta oa_ta x_ta dc 0 ac 1
Ii_ta 0 x_ta dc 0 ac 0
Xf_ta in_ta x_ta tiafb g={dg}
Cin_ta in_ta 0 6p

* tb: the same, current part
Xa_tb vb in_tb oa_tb opamp2p
CL_tb oa_tb 0 2p
Vi_tb oa_tb x_tb dc 0 ac 0
Ii_tb 0 x_tb dc 0 ac 1
Xf_tb in_tb x_tb tiafb g={dg}
Cin_tb in_tb 0 6p

* br: loop broken at the inverting input; the op-amp senses x_br, the network ends at in_br
Vs_br x_br 0 dc 0.9 ac 1
Xa_br vb x_br o_br opamp2p
CL_br o_br 0 2p
Xf_br in_br o_br tiafb g={dg}
Cin_br in_br 0 6p

* h: the whole TIA, AC on vb
Vb_h vb_h 0 dc 0.9 ac 1
Xa_h vb_h in_h o_h opamp2p
CL_h o_h 0 2p
Xf_h in_h o_h tiafb g={dg}
Cin_h in_h 0 6p

* bt: beta, tia_fb and the 6 pF alone, driven at out
Vo_bt o_bt 0 dc 0 ac 1
Xf_bt in_bt o_bt tiafb g={dgb}
Cin_bt in_bt 0 6p

.temp 125

.control
* R_f as ngspice 45 gives the kit's res_xhigh_po (w 0.35, l 67.7) at res high: 574 kOhm, with
* no tc (its body value depends on v(t1,t2), so ngspice makes it behavioural)
let rfsim = 574e3
* the card's body coefficients (models_resistors.spice, .model resbody): tc1 = -1.47e-3 - 5e-7 rs,
* tc2 = 2.7e-6, tnom 25; rs at res high = 2000 + 300 Ohm/sq (parameters_res_high.spice)
let rs = 2000 + 300
let tc1 = -1.47e-3 - 5e-7*rs
let dt = 125 - 25
let rft = rfsim*(1 + tc1*dt + 2.7e-6*dt*dt)
let dgfix = 1/rft - 1/rfsim
let rft_kohm = rft/1e3
let dgfix_us = dgfix*1e6
echo "rf_sim_kohm = 574"
echo "rf_t_kohm = $&rft_kohm"
echo "g_fix_us = $&dgfix_us"
* R_f, dg, dgb per run
compose l_rf values 574e3 $&rft 574e3 574e3 446e3
compose l_dg values 0 0 $&dgfix $&dgfix 0
compose l_dgb values 0 0 $&dgfix 0 0
let k = 0
foreach tag sim rft fix fix_h_only case446
  let vrf = l_rf[k]
  let vdg = l_dg[k]
  let vdgb = l_dgb[k]
  alterparam rf = $&vrf
  alterparam dg = $&vdg
  alterparam dgb = $&vdgb
  reset
  ac dec 200 1e3 1e9
  * Tian's formula for this orientation (vi + at the op-amp's output, ii into tia_fb's end):
  * T = -1/(1 - 1/(2(i_a v_b - v_a i_b) - v_a - i_b)), a: voltage part on, b: current part on
  let ta_v = v(x_ta)
  let ta_i = i(vi_ta)
  let tb_v = v(x_tb)
  let tb_i = i(vi_tb)
  let tt = -1/(1 - 1/(2*(ta_i*tb_v - ta_v*tb_i) - ta_v - tb_i))
  let tmag = abs(tt)
  let tph = 180/pi*cph(tt)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  * the broken loop
  let tbr = -v(in_br)/v(x_br)
  let tbrmag = abs(tbr)
  let tbrph = 180/pi*cph(tbr)
  meas ac fcb when tbrmag=1 fall=1
  meas ac phb find tbrph at=fcb
  let pmb = 180 + phb
  * the whole-TIA cross-check
  let hb = v(o_h)*v(in_bt)/v(o_bt)
  let th = hb/(1 - hb)
  let thmag = abs(th)
  let thph = 180/pi*cph(th)
  meas ac fch when thmag=1 fall=1
  meas ac phh find thph at=fch
  let pmh = 180 + phh
  * the feedback zero 1/(2 pi R_f C_f), from the run's own R_f (and the G-element)
  let fz_mhz = (1/vrf + vdg)/(2*pi*0.4e-12)/1e6
  echo "fz_mhz_$tag = $&fz_mhz"
  echo "loop_ugf_mhz_$tag = $&fc_mhz"
  echo "pm_deg_$tag = $&pm"
  echo "pm_break_deg_$tag = $&pmb"
  echo "pm_tia_deg_$tag = $&pmh"
  destroy all
  let k = k + 1
end

* the op-amp alone: its UGF and its lag at 1.22 MHz beyond the first pole's
alterparam rf = 574e3
alterparam dg = 0
alterparam dgb = 0
reset
ac dec 200 1e3 1e9
let aol = -v(o_br)/v(x_br)
let amag = abs(aol)
let aph = 180/pi*cph(aol)
meas ac fu when amag=1 fall=1
meas ac ph122 find aph at=1.22e6
let ugf_mhz = fu/1e6
let lag_deg = -(ph122 + 180/pi*atan(1.22e6*7000/17e6))
echo "ugf_mhz = $&ugf_mhz"
echo "lag_at_1p22mhz_deg = $&lag_deg"
.endc
.end
