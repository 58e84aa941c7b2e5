# Passive primitives

The library draws two passive primitives, from which the TIA's R_f and C_f and the op-amp's Miller
capacitor C_c will be drawn.

`rhizogrid prim capmim` draws an array of equal cap_mim_m3_1 units. Each unit has its bottom plate in
met3 and its top plate in met4, reached through one via3. The units of each ratio group are dealt on
one centroid, and rings of dummy units with both plates on `tie` surround them. The ports are top1
bot1 top2 bot2 ... tie, and `tie` exists only when the array has a dummy.

`rhizogrid prim resarray` draws equal straight res_xhigh_po segments of one of the PDK's widths,
joined in met1 at alternate ends. A dummy segment at each end and a P+ tap ring are on `sub`. The
segment length comes from the card at tt and 25 C (sheet and head resistance, in `rhizogrid.passives`),
snapped to 5 nm.

## Variants after extraction

The figures come from `signoff run signoff/prims.toml` at commit e96ef10 (ngspice-45, Magic's
extraction with parasitics "c", sky130A), which gave SIGNOFF PASS with 13 cells through drc, lvs and
pex and 14 rows met. Area and wiring are from that run's report.json. The values are from its
spec/values.csv and the logs of the benches capmim_value and resarray_value, which run on the
extracted netlists.

| variant | drawn | area, um2 | wiring, fF | value at tt | error tt / ss_hot / ff_cold, % | ratio error, worst, % |
|---|---|---:|---:|---|---|---:|
| mim_11_u10 | 10 x 10 um units, groups 2,2, one dummy ring | 3092.8 | 93.2 | 412.33, 412.33 fF | c1 0.059 / 0.052 / 0.068; c2 0.058 / 0.051 / 0.067 | -0.001 |
| mim_14_u10 | 10 x 10 um units, groups 1,4, one dummy ring | 4736.8 | 131.7 | 206.16, 824.82 fF | c1 0.054 / 0.047 / 0.062; c2 0.077 / 0.068 / 0.089 | 0.026 |
| mim_11_u2 | 2 x 2 um units (the kit generator's least), groups 2,2, one ring | 541.15 | 28.1 | 18.71, 18.70 fF | c1 1.19 / 0.98 / 1.47; c2 1.15 / 0.94 / 1.41 | -0.057 |
| mim_cc_u10 | 10 x 10 um units, one group of 7 (C_c of *Sizing of the TIA*), one ring | 4113.0 | 117.7 | 1443.9 fF | 0.112 / 0.099 / 0.128 | |
| rf_500k | 8 segments of 0.69 x 19.815 um, one dummy each end | 349.25 | 7.8 | 500.04 kOhm | 0.008 / not run / not run | |
| rpo_20k_w141 | 2 segments of 1.41 x 6.735 um, one dummy each end | 118.52 | 3.2 | 19.994 kOhm | -0.031 / not run / not run | |

The rows of the primitives' own sign-off hold each group within 2 % of the card's formula
ca (w + dw)(l + dw) times its count, and the ratio within 0.5 %, at every corner. A resistor is held
within 1 % of its request at tt alone, because the request is a value at tt and the PDK's res corners
move the value by design. Their spread and R_f's temperature coefficient are the subject of *R_f's
temperature coefficient in the noise and loop benches*.

The error of a group is its wiring. The bench drives one group's top plate with every other port at
0 V, so it reads the device together with the group's own top-to-bottom wiring. The 2 um
unit carries about 0.11 fF of that wiring a unit on 9.2 fF, hence its 1.2 % against under 0.13 % for
the 10 um arrays. The ratio is held far tighter than each value because every group has the same
wiring a unit.

## Layout choices and the drafts behind them

The drafts below were run through `signoff run` with a scratch configuration during the same work,
before commit e96ef10. They were not kept, and their figures are not reproduced at that commit.

| draft | figure | outcome |
|---|---|---|
| met4 top plate over the whole capm, 10 um unit | 8.8 fF (4.3 %) of extra top-to-bottom capacitance a unit | Magic counts met4 over met3 under the capm besides the device, so the committed unit keeps met4 to the via3 and a tab |
| via3 and its tab at the middle of a 2 um unit's edge | 1.74 / 1.81 % at tt, 2.14 / 2.23 % at ff_cold | over the limit |
| via3 in the capm's lower left corner, 2 um unit | 1.57 / 1.67 % at tt, 2.05 % at ff_cold | over the limit |
| every collector at one side | not recorded | a group's top and bottom collectors run side by side |
| top plates' collectors at the left, bottom plates' at the right (committed) | 1.19 / 1.15 % at tt, 1.47 / 1.41 % at ff_cold | within the limit |

## Tests

`make unit` holds the passives with these tests (tests/test_capmim.py, tests/test_resarray.py and
tests/test_cli_input.py).

| part | held against |
|---|---|
| resistor formula | written out at one point (20 kOhm as 2 segments of 1.41 um, where a missed head is 1.4 % off) |
| drawn resistor array | ngspice, against the request and the card |
| MiM unit | the formula written out (9.245 fF for 2 x 2 um at tt), and ngspice's simulation of one kit unit |
| MiM group of two | twice that unit |
| centroid check | a cross with one B moved a cell (its centroid a quarter cell off A's) refused, in the module and through the command |
| group order | two groups in both orders give one layout up to naming |
| views | a 1:4 array, an array without dummies (no tie port) and the R_f array |
| bad inputs | exit 2, the reason, no file written, for both commands |

## Not run

- Mismatch. The primitives' sign-off runs no mismatch samples on these cells (signoff notes "mismatch
  was not simulated").
- Wire resistance. Parasitics are "c" only, as `signoff help drawn` advises for cells with no MOS. The
  resistor's met1 joints are a few squares each against 62.5 kOhm a segment, and they are not extracted.
- The resistors at ss_hot and ff_cold, and at temperatures other than 25 C.
- The value benches on the variants with a guard ring (mim_11_u2_gp, rpo_20k_w141_gn and
  rpo_20k_w141_gp), added after this run with `--ring`. They pass drc, lvs and pex in the primitives'
  sign-off, and no bench reads their values.
- Density rules. No cell of the primitives' sign-off sets density, so signoff does not run them.
