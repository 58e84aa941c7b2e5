# Passive primitives

The two passive primitives of the library, what they draw and what their variants read after
extraction. The TIA's R_f, C_f and the op-amp's Miller capacitor C_c are to be drawn from them.

- `rhizogrid prim capmim`: an array of equal cap_mim_m3_1 units (bottom plates met3, top plates
  met4 through one via3 a unit), ratio groups dealt on one centroid, rings of dummy units with both
  plates on `tie`. Ports top1 bot1 top2 bot2 ... tie; `tie` exists only when the array has a dummy.
- `rhizogrid prim resarray`: equal straight res_xhigh_po segments of one of the kit's widths, joined
  in met1 at alternate ends, a dummy segment at each end on `sub`, a P+ tap ring on `sub`. The segment
  length comes from the kit's card at tt and 25 C (sheet and head resistance, `rhizogrid.passives`),
  snapped to 5 nm.

## Run

`signoff run signoff/prims.toml` at commit e96ef10, 2026-12-25, on this machine (ngspice-45, Magic's
extraction with parasitics "c", the kit sky130A): SIGNOFF PASS, 13 cells through drc, lvs and pex, 14
spec rows met. Area and wiring are that run's figures (report.json); the values are its spec/values.csv
and the benches' logs (benches capmim_value and resarray_value on the extracted netlists).

| variant | drawn | area, um2 | wiring, fF | value at tt | error tt / ss_hot / ff_cold, % | ratio error, worst, % |
|---|---|---:|---:|---|---|---:|
| mim_11_u10 | 10 x 10 um units, groups 2,2, one dummy ring | 3092.8 | 93.2 | 412.33, 412.33 fF | c1 0.059 / 0.052 / 0.068; c2 0.058 / 0.051 / 0.067 | -0.001 |
| mim_14_u10 | 10 x 10 um units, groups 1,4, one dummy ring | 4736.8 | 131.7 | 206.16, 824.82 fF | c1 0.054 / 0.047 / 0.062; c2 0.077 / 0.068 / 0.089 | 0.026 |
| mim_11_u2 | 2 x 2 um units (the kit generator's least), groups 2,2, one ring | 541.15 | 28.1 | 18.71, 18.70 fF | c1 1.19 / 0.98 / 1.47; c2 1.15 / 0.94 / 1.41 | -0.057 |
| mim_cc_u10 | 10 x 10 um units, one group of 7 (C_c of *Sizing of the TIA*), one ring | 4113.0 | 117.7 | 1443.9 fF | 0.112 / 0.099 / 0.128 | |
| rf_500k | 8 segments of 0.69 x 19.815 um, one dummy each end | 349.25 | 7.8 | 500.04 kOhm | 0.008 / not run / not run | |
| rpo_20k_w141 | 2 segments of 1.41 x 6.735 um, one dummy each end | 118.52 | 3.2 | 19.994 kOhm | -0.031 / not run / not run | |

Limits (prims.toml's own rows): each group within 2 % of the kit's formula ca (w + dw)(l + dw) times
its count, and the ratio within 0.5 %, at every corner; a resistor within 1 % of its request at tt.
The resistors are held at tt alone because the request is a value at tt: the kit's res corners move
the value by design (their spread and R_f's temperature coefficient are the subject of *R_f's
temperature coefficient in the noise and loop benches*).

The error of a group is its wiring: the bench drives one group's top plate with every other port at
0 V, so what it reads is plate to plate, device and the group's own top-to-bottom wiring. The 2 um
unit carries about 0.11 fF of that wiring a unit on 9.2 fF, hence its 1.2 % against under 0.13 % for
the 10 um arrays. The ratio is held far tighter than each value because every group has the same
wiring a unit.

## Layout choices and the drafts behind them

These figures are from drafts of capmim run through `signoff run` with a scratch configuration
during the same work, before commit e96ef10; the drafts were not kept, and the figures are not
reproduced at that commit.

- A met4 top plate drawn over the whole capm: 8.8 fF of extra top-to-bottom capacitance a 10 um unit
  (4.3 %), since Magic's extraction counts met4 over met3 under the capm (its overlap and side-overlap
  terms for met4 to met3) besides the device. The committed unit keeps met4 to the via3 and a tab.
- A via3 with its tab at the middle of a 2 um unit's edge: 1.74 / 1.81 % at tt, 2.14 / 2.23 % at
  ff_cold (over the limit). The via3 in the capm's lower left corner: 1.57 / 1.67 % at tt, 2.05 % at
  ff_cold (over).
- All collectors at one side let a group's top and bottom collectors run side by side; top plates'
  collectors at the left and bottom plates' at the right gave the committed 1.19 / 1.15 % at tt and
  1.47 / 1.41 % at ff_cold.

## Tests

`make unit` runs tests/test_capmim.py and tests/test_resarray.py: the resistor's formula written out
at one point (20 kOhm as 2 segments of 1.41 um: a missed head is 1.4 % off), the drawn array by ngspice
against the request and the card; the MiM unit against the formula written out (9.245 fF for 2 x 2
um at tt) and against ngspice's simulation of one kit unit, a group of two against twice that unit;
the centroid check refusing a cross with one B moved a cell (its centroid a quarter cell off A's),
in the module and through the command; two groups in both orders giving one layout up to
naming; the views of a 1:4 array, of an array without dummies (no tie port) and of the R_f array.
tests/test_cli_input.py holds the bad inputs of both commands (exit 2, the reason, no file).

## Not run

- Mismatch: prims.toml runs no mismatch samples on these cells (signoff notes "mismatch was not
  simulated").
- Wire resistance: parasitics are "c" only, as `signoff help drawn` advises for cells with no MOS; the
  resistor's met1 joints are a few squares each against 62.5 kOhm a segment and are not extracted.
- The resistors at ss_hot and ff_cold, and at temperatures other than 25 C.
- The value benches on the variants with a guard ring (mim_11_u2_gp, rpo_20k_w141_gn, added after
  this run with `--ring`): they pass drc, lvs and pex in prims.toml, and no bench reads their values.
- Density rules: no cell in prims.toml sets density, so signoff does not run them on these cells.
