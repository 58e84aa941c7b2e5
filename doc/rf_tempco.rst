R_f's temperature coefficient in the noise and loop benches
=============================================================

The TIA's R_f is eight res_xhigh_po segments, and three benches (noise, zt and loop) depend on its
value and its noise at each corner. In the PDK's combined model library, which the project loads, the
body of res_xhigh_po is an r= expression of v(t1,t2), and ngspice 45 turns such a resistor into a
behavioural one. It then makes no thermal noise, and it ignores the tc1 and tc2 of the .model card
(resbody) that its line names, so its value stays flat in temperature. At ss_hot it simulates as
574 kOhm. The card's own body coefficients give less. With tc1 = -1.47e-3 - 5e-7 rs and rs = 2300
Ohm/sq at res high, tc1 = -2.62e-3/K, and with tc2 = 2.7e-6 and tnom 25 C, R_f(T) at 125 C is
439.1 kOhm.

Each segment's two heads are plain resistors, so ngspice still gives R_f about 10 fA/rtHz of noise of
its own (27 C), against 0.18 pA/rtHz for the whole R_f. The noise bench adds 4kT/R_f(T) on top, so it
counts the heads' share twice, an error of about 0.3 % of the noise power (the study of *Crossings on
the schematic*, deck benches/study/switch.sp).

This study runs the two cases that follow from it (S1 and S2 of the *Design review table*) and gives
the rule each bench now carries.

Both cases were run at one corner, ss_hot (125 C, R_f at res high), on a behavioural op-amp. No
transistor op-amp exists yet. The op-amp is a two-pole macro-model with the case's numbers: GBW 17 MHz
(magnitude 1 at 15.5 MHz, because of the second pole); p2 35 MHz, which gives 2.0 deg of lag at 1.22 MHz;
A0 7000 V/V. The node ``in`` carries 6 pF to ground (C_s + C_in), C_f is 0.4 pF, and ``out`` carries a
2 pF load. The decks are in ``tests/cases/review7``. They are macro-model studies and not signed-off
benches. Not run: tt, ff_cold, the transistor op-amp, the kit resistor's parasitic capacitance in the
loop, and 1/f noise.

Case 1: the noise bench refers the op-amp's noise through the simulated R_f
------------------------------------------------------------------------------

Deck ``noise_rf_tc.sp``. It runs .noise at 50 kHz with a current source into ``in``. R_f is noiseless,
as the kit's resistor is. e_n is the thermal noise of a series resistor at the non-inverting input, and
the run measures it as 78.6 nV/rtHz. R_f(T)'s own noise, sqrt(4kT/R_f(T)), is 0.224 pA/rtHz.

============================================  =========  ============  ==========
run                                           R_f        in_sim_pa     in_pa
============================================  =========  ============  ==========
uncorrected (kit value)                       574 k      0.209         0.306
real R_f in the circuit                       439.1 k    0.239         0.327
kit value + G-element (0.535 uS)              574 k      0.239         0.327
plain noisy R_f(T), one run, no sum           439.1 k    (none)        0.327
============================================  =========  ============  ==========

- The case holds. The op-amp's part of in_sim is e_n times the magnitude of
  1/R_f + jw (C_s + C_in + C_f). Referred through 574 kOhm instead of 439 kOhm, it reads 12 % low: 2.66
  against 3.04 uS, and the run agrees with this closed form to the printed digits.
- The case's example numbers leave C_f out of the admittance (2.57 uS). With C_f in, the uncorrected
  bench already fails at 78.6 nV/rtHz (0.306 pA/rtHz). A hot miss still passes for any e_n between
  65.8 nV/rtHz (the real limit) and 75.1 nV/rtHz (the uncorrected bench's limit). At 72 nV/rtHz the
  uncorrected bench reads 0.295 pA/rtHz and the fixed one 0.313. This real limit matches the
  e_n budget of about 65 nV/rtHz that the design started from.
- The G-element fix gives the same in_sim as putting R_f(T) in the circuit. Its quadrature sum equals a
  single run with a plain, noisy R_f(T).

Rule for the noise bench: the run that gives in_sim carries a noiseless G-element (a VCCS, not a
resistor) between ``in`` and ``out`` of conductance 1/R_f(T) - 1/R_f,sim. R_f,sim is the run's
low-frequency Z_t. R_f(T) is R_f,sim times 1 + tc1 dT + tc2 dT^2, with tc1 taken from the corner's own
sheet resistance. Then in_pa = sqrt(in_sim^2 + 4kT/R_f(T)). At ff_cold the conductance comes out
negative; that corner was not run here.

Case 2: the loop margin is measured with the simulated R_f
------------------------------------------------------------

Deck ``loop_rf_tc.sp``. It measures the margin in three ways, and all three agree in every run:

- a Tian probe between the op-amp's output and tia_fb
- the loop broken at the op-amp's inverting input
- the whole-TIA method, T = H beta / (1 - H beta), with H = v(out)/v(vb) on the TIA and beta from
  tia_fb with the 6 pF alone

=========================================  ========  ==========  =============  =========
run                                        R_f       fz_mhz      loop_ugf_mhz   pm_deg
=========================================  ========  ==========  =============  =========
uncorrected (kit value)                    574 k     0.693       1.220          60.6
real R_f in the circuit                    439.1 k   0.906       1.295          55.5
kit value + G-element (0.535 uS)           574 k     0.906       1.295          55.5
the case's own R_f(T)                      446 k     0.892       1.290          55.8
=========================================  ========  ==========  =============  =========

- The case holds. With the kit value, the feedback zero sits too low and the loop crosses over early,
  so the margin reads 5.0 deg high: 60.6 deg, a pass, against 55.5 deg, under the 60 deg row.
- The G-element across tia_fb gives the margin of the real R_f in the Tian run, the broken loop and the
  whole-TIA method alike.
- If the G-element is put in the H run of the whole-TIA method but left out of its beta run, the method
  reads 62.8 deg against 55.5 deg from the probe, which is outside the 3 deg agreement asked of the second measurement.

Rule for the loop bench: the Tian run, the whole-TIA H run and its beta run each carry the same
noiseless G-element of 1/R_f(T) - 1/R_f,sim across tia_fb, with R_f(T) found as in the noise bench.
pm_deg is read with the G-element in place.

Where the correction holds
--------------------------

The correction is right only while the loaded library leaves R_f flat in temperature. The kit's
libs.tech/ngspice library writes the same body with tc1 and tc2 on the instance line, where ngspice
applies them, so under it the benches would apply the coefficients twice. One res_xhigh_po_0p69
segment of tia_fb (l = 19.815 um) with 0.1 V across, at tt, one ngspice deck a library and temperature
(run once on 2026-12-25 with ngspice-45; the decks were not kept):

=========================  ===========  ============  ========
library                    25 C         125 C         change
=========================  ===========  ============  ========
libs.tech/combined         62.505 k     62.473 k      -0.05 %
libs.tech/ngspice          58.002 k     51.048 k      -12.0 %
=========================  ===========  ============  ========

So the three benches share one file, ``benches/rf_temperature.inc``. It holds the formula for R_f(T),
and it measures a copy of tia_fb at the corner's temperature and at 25 C. When the two differ by more
than 0.5 %, the run stops with an error line and prints no figure. ``make unit`` holds the stop with
tia_fb's segments swapped for plain resistors with a tc1 (26 % and 0.55 % stop, 0.45 % runs at
ss_hot).

Where the cases stand
---------------------

Both benches carry their rule on the schematic (the *Design review table*, S1 and S2): the noise
bench's .noise run and both Tian copies of the loop bench hold the G-element, and the loop bench now
measures the tia cell itself, with the probe between its out and fb pins. The extracted TIA does not
exist yet.
