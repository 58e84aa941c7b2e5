# Benches on the schematic and after extraction

The TIA is measured by eight benches, one ngspice deck each in benches/. Every bench biases the TIA at
V_b = 0.9 V from an ideal voltage source, sinks I_bias = 12 uA from ibias with an ideal current source
and loads out with 2 pF. Where the TIA is measured, 5 pF at `in` stands for the sensor. A unit test
holds each bench's bias source to the value that the op-amp's netlist states. Every bench but loop
joins the TIA's fb pin to out. The op-amp and the TIA are laid out (*The op-amp's layout*, *The TIA's
layout*), so signoff judges the op-amp's three rows (dc_gain, ugf, pm_ol) on the extracted ota and the
TIA's five on the extracted tia, which holds that same ota cell.

| bench | cell | figures | method |
|---|---|---|---|
| ol | ota | gain_vv, ugf_mhz, pm_ol_deg | The DC gain with the op-amp's loop closed only at DC (1 GOhm and 1 F) and AC on inp, at 1 Hz. The UGF and margin in a closed follower, with a Tian probe between out and inn, so that out drives inn's gate as in unity gain. |
| loop | tia | pm_deg | A Tian probe between out and fb of the tia cell, in two copies (voltage and current parts), so the cell as drawn is in the margin. |
| op | tia | idd_ua | The operating point. All of the current from vdd, bias branch included. |
| offset | tia | vos_mv | V(out) - V(vb) at the operating point, once a mismatch sample. |
| zt | tia | zt_kohm | An AC current into `in`, \|v(out)\| at 50 kHz. |
| noise | tia, ota | in_pa, fc_khz | .noise with an AC current into `in` at 50 kHz. The op-amp's 1/f corner from a copy of ota as a follower. |
| slew | ota | slew_vus | The op-amp as a follower, stepped from 0.5 V to 1.0 V and back. The slower edge, from 20 % to 80 %. |
| psrr | tia | psrr_db | AC on vdd, \|v(out)/v(vdd)\| at 50 kHz. |

Three benches carry guards, so that a broken circuit gives no figure rather than a good one. op and
loop print an `Error:` line and no figure unless out holds within 50 mV of vb. With its inputs swapped,
the TIA sits at the rail and draws 23.9 uA, which the op bench would otherwise have passed. offset
starts its operating point near the solution (.nodeset on in, out and the op-amp's tail, d1 and d2)
with reltol 1e-5, so that every sample converges without gmin stepping and lands within about 10 uV.
zt, loop and noise set a .nodeset at V_b on in and out, because after the R_f correction's
alterparam and reset the operating point once settled far off (at ss, 27 C and 1.98 V zt read 0.005
kOhm).

The kit's res_xhigh_po has neither a temperature coefficient nor thermal noise in ngspice 45. loop, zt
and noise therefore measure R_f as simulated, compute R_f(T) from the card's tc1 and tc2 and the
corner's sheet resistance, and run again with a noiseless G-element of 1/R_f(T) - 1/R_f,sim across
it. noise then adds 4kT/R_f(T) in quadrature. The formula is written once, in
benches/rf_temperature.inc, which stops the run when R_f as simulated moves by more than 0.5 % between
25 C and the corner (*R_f's temperature coefficient in the noise and loop benches*).

## Figures

These are the figures of `signoff run signoff/tia.toml` on a tree whose cells, benches and sign-off
files are those of commit e8fa49a (ngspice-45, sky130A), taken from that run's spec/values.csv. That run
holds 90 corners, the specification's three and the 87 crossings where every binding row holds on
the schematic (*Crossings of the TIA*, On the schematic). The table gives the specification's three.
In `signoff run` the offset row runs 40 mismatch samples at tt only. *Offset over mismatch samples*
gives 300 samples at tt.

| row | figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---:|---:|---:|
| dc_gain | ol.gain_vv, V/V | >= 3000 | 3800 | 4009 | 3613 |
| ugf | ol.ugf_mhz | >= 5 | 8.48 | 6.72 | 10.64 |
| pm_ol | ol.pm_ol_deg | >= 60 | 70.8 | 70.6 | 70.7 |
| pm | loop.pm_deg | >= 60 | 76.2 | 74.7 | 76.2 |
| idd | op.idd_ua | <= 300 | 155.5 | 155.8 | 155.3 |
| noise | noise.in_pa, pA/rtHz | <= 0.3 | 0.195 | 0.241 | 0.172 |
| offset | offset.vos_mv, mean +- 3 sigma of 40 | -6 to 6 | -3.63 to 2.35 | | |
| zt | zt.zt_kohm | 400 to 600 | 493.2 | 435.9 | 490.7 |
| slew (stretch) | slew.slew_vus | >= 1 | 4.87 | 4.42 | 5.51 |
| psrr (stretch) | psrr.psrr_db | >= 40 | 76.1 | 74.9 | 77.6 |
| flicker_corner (stretch) | noise.fc_khz | <= 50 | 12.1 | 9.0 | 14.8 |
| area (stretch) | tia.area_um2 | <= 20000 | not measured, no layout | | |

Over all 90 corners the least figures are a gain of 3248 V/V (fs, 125 C, 1.62 V, res and cap high), a
UGF of 6.59 MHz at the same crossing, pm_ol of 68.3 deg (ss, 27 C, 1.98 V, low) and pm of 72.9 deg (fs,
27 C, 1.62 V, low). The misses are in a stretch row only: PSRR at sf, -40 C and 1.62 V, 32.1 dB with
passives typical and 33.4 dB with them low, where the tail source is in triode. Against the run at
79fe405 the cells now carry the sizes that the device rows draw and every finger's junction areas
(*The op-amp's device rows*), which lowered the gain by 2.4 % and pm_ol by about 0.8 deg and raised
the supply current by 3.4 uA.

### The op-amp extracted

The benches on ota alone now run on its extracted netlist. The schematic's figures are those of the
table above (e8fa49a), the extracted ones from the `signoff run signoff/tia.toml` of CI on a clean
clone of 205f429 (*The op-amp's layout*).

| row | figure | limit | schematic tt | extracted tt | schematic ss_hot | extracted ss_hot | schematic ff_cold | extracted ff_cold | extracted, least of 90 |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| dc_gain | ol.gain_vv, V/V | >= 3000 | 3800 | 3800 | 4009 | 4009 | 3613 | 3613 | 3248 |
| ugf | ol.ugf_mhz | >= 5 | 8.48 | 8.30 | 6.72 | 6.59 | 10.64 | 10.40 | 6.46 |
| pm_ol | ol.pm_ol_deg | >= 60 | 70.8 | 67.6 | 70.6 | 67.5 | 70.7 | 67.2 | 64.6 |
| slew (stretch) | slew.slew_vus | >= 1 | 4.87 | 4.38 | 4.42 | 4.03 | 5.51 | 4.87 | 3.80 |

The least gain and UGF are at fs, 125 C, 1.62 V with passives high, the least pm_ol at ss, 27 C,
1.98 V with passives low, and the least slew at sf, 27 C, 1.62 V with passives high. The wiring
capacitance behind the margin's 3.2 deg is in *The op-amp's layout*.

### The TIA extracted

The TIA's benches now run on the extracted tia. The schematic's figures are those of the first table
(e8fa49a), the extracted ones from the `signoff run signoff/tia.toml` of CI on a clean clone of 2a68657
(*The TIA's layout*, where the sensor node's wiring is given too).

| row | figure | limit | schematic tt | extracted tt | schematic ss_hot | extracted ss_hot | schematic ff_cold | extracted ff_cold | extracted, worst of 90 |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| pm | loop.pm_deg | >= 60 | 76.2 | 75.3 | 74.7 | 73.7 | 76.2 | 75.2 | 71.8 |
| idd | op.idd_ua | <= 300 | 155.5 | 155.5 | 155.8 | 155.8 | 155.3 | 155.3 | 156.3 |
| noise | noise.in_pa, pA/rtHz | <= 0.3 | 0.195 | 0.195 | 0.241 | 0.241 | 0.172 | 0.172 | 0.241 |
| offset | offset.vos_mv, mean +- 3 sigma of 40 | -6 to 6 | -3.63 to 2.35 | -4.68 to 3.64 | | | | | at tt only |
| zt | zt.zt_kohm | 400 to 600 | 493.2 | 493.2 | 435.9 | 436.0 | 490.7 | 490.7 | 421.3 and 578.6 |
| psrr (stretch) | psrr.psrr_db | >= 40 | 76.1 | 73.3 | 74.9 | 72.1 | 77.6 | 74.9 | 31.4 |
| flicker_corner (stretch) | noise.fc_khz | <= 50 | 12.1 | 12.1 | 9.0 | 9.0 | 14.8 | 14.8 | 16.0 |
| area (stretch) | tia.area_um2 | <= 20000 | | 40252 | | | | | |

The worst pm is at fs, 27 C, 1.62 V with passives low, the highest idd at fs, 125 C, 1.98 V with
passives high, the worst noise at ff, 125 C, 1.62 V with passives high, and Z_t's extremes at sf,
27 C, 1.98 V with passives low and high. The offset's samples fall on the extracted devices in
another order, so they are other draws than the schematic's (*Offset over mismatch samples*).

## Second measurements

Each bench is held at tt by a second measurement in tests/test_benches.py (`make unit`), against the
figure that `signoff sim` prints. ugf_mhz and pm_ol_deg are held so on the extracted op-amp too
(*The op-amp's layout*), and pm_deg on the extracted TIA (*The TIA's layout*).

| figure | second measurement | agreement asked |
|---|---|---|
| ugf_mhz | gm1/(2 pi C_c) from the operating point | 20 % |
| pm_ol_deg | Middlebrook's double injection at the follower's break (70.84 against 70.84 deg) | 2 deg |
| slew_vus | I5/C_c, and the slower edge picked | 25 % |
| zt_kohm | R_f/sqrt(1 + (2 pi f R_f C_f)^2) from the card's formulas | 2 % |
| idd_ua | the sum of the bias, tail and second-stage currents | 1 % |
| in_pa | one .noise run with R_f(T)'s noise injected from a plain resistor through a G-element | 3 % |
| in_pa | the kit resistor's own noise, under a tenth of sqrt(4kTR) | |
| pm_deg | the whole-TIA method, H beta / (1 - H beta), with beta from tia_fb and C_s, and again with the op-amp's input in beta too (78.6 against 76.2 deg); on the extracted tia, with beta from the extracted tia_fb, C_s and an extracted op-amp's input (77.8 against 75.3 deg) | 3 deg |
| vos_mv | 3 sigma against a Pelgrom estimate from the kit's coefficients | a factor of 2 |

With the op-amp's input capacitance in beta too, the whole-TIA method read 3.6 deg over the probe on
the op-amp before its pair was shortened, and now reads 2.3 deg over, inside the 3 deg asked. The
figures in brackets were read from the tests' own decks on the cells of e8fa49a. Two broken copies are
run as well. The TIA with its op-amp's inputs swapped must void loop and op, and tia_fb's segments as
plain resistors with a temperature coefficient must stop loop, zt and noise at ss_hot.

## The op-amp as the benches found it

The first sizing (nfet_01v8 mirror and second stage, I_bias 8 uA) missed the noise row at ss_hot with
0.344 pA/rtHz. Its e_n was 87 nV/rtHz at 50 kHz, and at tt nine tenths of e_n's power came from the
mirror, mostly as 1/f noise. It also missed the flicker corner, and later the offset row once the
mirror was lvt. We changed the NMOS to nfet_01v8_lvt (e_n 47 against 85 nV/rtHz at the same sizes, at
tt), the procedure's offset budget from 5 to 4 mV, and the pair's overdrive from 0.15 to 0.12 V. Those
runs were `signoff sim` and ngspice decks run once while designing, and they are not kept.

## Not run

- The 45 crossings outside the configuration's 90 corners, which are in *Crossings of the TIA*.
- Mismatch at ss_hot and ff_cold in `signoff run`.
