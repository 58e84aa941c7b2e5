# Benches on the schematic

What each bench of the specification measures, and what the TIA's schematic reads on it. The layouts
do not exist yet, so signoff holds every row to the schematics that `rhizogrid size tia` wrote
(*Sizing of the TIA*); no row has been run on an extracted netlist.

Run: `signoff run signoff/tia.toml` at commit 2f8251c, 2026-12-25, on this machine (ngspice-45, the kit
sky130A). The table was made from that run's spec/values.csv. The offset row runs 40 mismatch samples at
tt only in `signoff run`; *Offset over mismatch samples* gives 300 samples at tt (`make mc N=300`).
Against the earlier run at 157f8bd, ugf and pm_ol moved, because ol now reads them in a closed
follower, and the offset's upper figure went from 3.71 to 3.70 mV (the bench's start and tolerance);
every other figure came out the same to the digits printed.

| row | figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---:|---:|---:|
| dc_gain | ol.gain_vv, V/V | >= 3000 | 10543 | 9133 | 11301 |
| ugf | ol.ugf_mhz | >= 5 | 7.85 | 6.10 | 10.22 |
| pm_ol | ol.pm_ol_deg | >= 60 | 66.6 | 66.8 | 65.3 |
| pm | loop.pm_deg | >= 60 | 69.5 | 67.3 | 69.5 |
| idd | op.idd_ua | <= 300 | 211.5 | 212.3 | 210.8 |
| noise | noise.in_pa, pA/rtHz | <= 0.3 | 0.207 | 0.255 | 0.182 |
| offset | offset.vos_mv, mean +- 3 sigma of 40 | -6 to 6 | -4.16 to 3.70 | | |
| zt | zt.zt_kohm | 400 to 600 | 495.9 | 438.5 | 492.7 |
| slew (stretch) | slew.slew_vus | >= 1 | 6.99 | 5.98 | 8.18 |
| psrr (stretch) | psrr.psrr_db | >= 40 | 63.4 | 63.2 | 65.0 |
| flicker_corner (stretch) | noise.fc_khz | <= 50 | 31.2 | 25.4 | 34.8 |
| area (stretch) | tia.area_um2 | <= 20000 | not measured: no layout | | |

## The benches

Every bench feeds the TIA at V_b = 0.9 V with I_bias = 12 uA sunk from ibias (the design's constant; a
test holds each bench's source to the value the op-amp's netlist states), 2 pF on out and, where the
TIA is measured, 5 pF at in. Every bench but loop joins the TIA's fb pin to out.

- ol: the DC gain with the op-amp's loop closed only at DC (1 GOhm and 1 F), AC on inp, at 1 Hz. The
  UGF and pm_ol in a closed follower, with a Tian probe between out and inn, so that out drives inn's
  gate as it does in unity gain. Read with the loop broken at inn, the margin was about 1 deg higher
  (67.7, 67.9 and 66.5 deg).
- loop: a Tian probe between out and fb of the tia cell (two copies, voltage and current parts), so the
  cell as drawn is in the margin. With the op-amp's inputs swapped in tia, the earlier loop bench,
  built from ota and tia_fb, still printed 69.5 deg; this one gives no figure.
- op, offset: the TIA's operating point; offset is V(out) - V(vb). op and loop are void (an `Error:`
  line and no figure) unless out is within 50 mV of vb: with its inputs swapped the TIA sits at the
  rail and drew 23.8 uA. offset starts its operating point near the solution (.nodeset) with reltol
  1e-5, so every sample converges directly and lands within about 10 uV.
- zt, noise: an AC current into in; .noise for the noise.
- slew: the op-amp as a follower, 0.5 V to 1.0 V and back, the slower edge from 20 % to 80 %.
- psrr: AC on vdd, |v(out)/v(vdd)| at 50 kHz.
- R_f's temperature coefficient and noise: the kit's res_xhigh_po has neither in ngspice 45. loop, zt
  and noise measure R_f as simulated, compute R_f(T) from the card's tc1 and tc2 and the corner's sheet
  resistance, and run again with a noiseless G-element of 1/R_f(T) - 1/R_f,sim across it; noise adds
  4kT/R_f(T) in quadrature. The formula is in benches/rf_temperature.inc, which stops the run when R_f
  moves by more than 0.5 % between 25 C and the corner (*R_f's temperature coefficient in the noise and
  loop benches*).

## Second measurements (``make unit``, at tt)

In tests/test_benches.py, each against the figure `signoff sim` prints: UGF against gm1/(2 pi C_c)
from the operating point (within 20 %); pm_ol against Middlebrook's double injection at the follower's
break (within 2 deg; 66.56 against 66.58 deg); slew against I5/C_c (within 25 %), and slew_vus as the
slower edge; Z_t against R_f/sqrt(1 + (2 pi f R_f C_f)^2) from the card formulas (within 2 %); idd
against the sum of the bias, tail and second-stage currents (within 1 %); in_pa against one .noise run
with R_f(T)'s noise injected from a plain resistor through a G-element (within 3 %); the kit resistor's
noise under a tenth of sqrt(4kTR); the loop margin against the whole-TIA method, H beta / (1 - H beta)
(within 3 deg, with beta from tia_fb and C_s; with the op-amp's input in beta too it is 3.6 deg over, a
listed miss); 3 sigma of the offset against a Pelgrom estimate from the kit's coefficients (within a
factor of 2). Broken copies: the TIA with its op-amp's inputs swapped voids loop and op; tia_fb's
segments as plain resistors with a temperature coefficient stop loop, zt and noise at ss_hot.

## The op-amp as the benches found it

The first sizing (nfet_01v8 mirror and second stage, I_bias 8 uA) missed the noise row at ss_hot
(0.344 pA/rtHz: e_n 87 nV/rtHz at 50 kHz; at tt nine tenths of e_n's power came from the mirror,
mostly its 1/f noise) and the flicker
corner, and later the offset row once the mirror was lvt. The NMOS became nfet_01v8_lvt (e_n 47 against
85 nV/rtHz at the same sizes, at tt), the offset budget of the procedure went from 5 to 4 mV, and the
pair's overdrive from 0.15 to 0.12 V, which made the pair 297 um2 a side at the same 12 uA. Those runs
were `signoff sim` and ngspice decks run once while designing; they are not kept.

Not run: any corner but the three of the specification (the crossings are their own pending row), the
extracted netlists, and mismatch at ss_hot and ff_cold in `signoff run`.
