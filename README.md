# rhizogrid

rhizogrid designs readout front ends for MEMS capacitive sensors on SKY130 (sky130A), from a reusable
Python library of layout primitives. Its first block is a transimpedance amplifier (TIA) after *Cryogenic
transimpedance amplifier for micromechanical capacitive sensors* (Fig. 2 and Fig. 4): it holds a sensor
plate at a fixed bias V_b and turns the plate's displacement current near 50 kHz into a voltage, through a
two-stage op-amp with a pfet_01v8_lvt input pair and a feedback network of R_f (res_xhigh_po) and C_f (MiM).

The flow goes from measured devices to signed-off layout: `rhizogrid fit` extracts square-law K, V_t and
V_A per corner, `rhizogrid size tia` applies Allen and Holberg's two-stage procedure and writes the
schematic netlists, and `rhizogrid prim ...` draws the matched primitives (common-centroid pair,
interdigitated mirror, MiM array, poly resistor array, guard rings) from which the op-amp and the TIA are
placed and routed. Today `fit`, `size` (with the op-amp's and the TIA's schematics in cells/), every
bench of the specification (met on the schematics at every corner), the pair, the mirror, the MiM
capacitor array, the poly resistor array, the guard rings and the rule that finds every promised ring
and dummy in a layout exist; the op-amp's and TIA's layouts come next. The next release adds a programmable charge integrator with a
comparator, after *Design of Programmable Electron Counter for Charge Sensing Applications*, built from the
same primitives.

## Set up, build, test

On a fresh machine, from the clone's root, two commands:

    make tia
    make test

`make tia` is the main job: it writes every layout and netlist that exists (today the op-amp's input pair
and its mirror) into build/. The first time, it makes the project's venv in .venv (Python 3.11, then
`pip install -e ".[test]"` from the registry); later runs reuse it, and a changed pyproject.toml installs
again. Nothing needs to be activated.

`make test` is the test command, the one CI runs. It runs, in this order: the unit tests (each builds its
inputs in a temporary folder, so none reads a stale build/), `make tia`, `signoff run signoff/tia.toml`
whole, then `make prims` and `signoff run signoff/prims.toml` (the primitives over sizes, devices, patterns
and ratios: drc, lvs, pex, a 1:2 mirror's ratio, each MiM array's group values and ratios and each
resistor array's value, all on extracted netlists), then `make check`, the promises rule on every
primitive just built. `make signoff` runs the TIA's sign-off alone. CI (`.ci/run`) checks the machine's tools, runs `make test` and then prints
signoff/pending, the list of what is still open.

In the unit tests, `pytest.approx` is replaced by a guard (tests/conftest.py) that refuses a figure under
1e-9 compared without an absolute tolerance. pytest keeps an absolute tolerance of 1e-12 beside the
relative one, so 8 fF would pass against 9.245 fF. Such figures are compared in fF, pA or uS, or with
`abs=0`.

`signoff` is a tool the project needs and does not contain: it is on the machine's PATH, with ngspice,
Magic, Netgen and KLayout, and the sky130A kit in `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` (exit 0, so `make test` passes) means that every failing item is listed on
signoff/pending, with its reason; `SIGNOFF FAIL` and `SIGNOFF ERROR` fail `make test`.

## Stage times on 2 CPUs

The budget is whole CI within 50 minutes on 2 CPUs, the smallest machine CI may get. Times below come
from one run on 2026-12-24 of `.ci/run` on a fresh clone of commit 97e5b11, with every process pinned by
`taskset -c 0,1` and HOME empty, and then of each stage alone in that clone (venv and build/ removed
first), pinned the same way. They are a benchmark, not a test.

| stage | seconds |
|---|---|
| venv and `pip install -e ".[test]"` (made by `make tia` or `make test`; from the registry, no cache) | 18 |
| unit tests (`make unit`, 138 tests; the fit's second measurement runs ngspice on five devices) | 60 |
| `make tia` (pair and mirror) | 2 |
| `signoff run signoff/tia.toml` (drc, lvs, pex, the fault pair_cut_spacing) | 10 |
| `make prims` (7 variants) | 7 |
| `signoff run signoff/prims.toml` | 6 |
| whole CI (`.ci/run`) | 107 |
| not in CI: `rhizogrid fit --device pfet_01v8_lvt --corners tt,ss,ff` | 17 |
| not in CI: `make fit` (three devices, one after another) | 44 |

A later run of `.ci/run`, on a fresh clone of commit d5347e5 (with `rhizogrid size`), pinned the same way:
unit tests 83 s (204 tests, of which 2 are listed misses), whole CI 131 s. In that clone, pinned the same
way: `rhizogrid size tia --rf 500k --cs 5p --vb 0.9` took 61 s with no fit in build/fit (it runs the three
fits first) and 1.9 s once they were there.

A run of `.ci/run`, on a fresh clone of commit 128f578 (every bench on the schematic), pinned the
same way: unit tests 112 s (225 tests, of which 3 are listed misses; tests/test_benches.py calls
`signoff sim` eight times), whole CI 195 s; `signoff run signoff/tia.toml` alone in that clone, with the
benches at three corners and 40 offset samples, 41 s. The other stages were not timed alone again.

A run of `.ci/run`, on a fresh clone of commit 98b0148 (with capmim and resarray, 13 variants in
`make prims`), pinned the same way: unit tests 87 s (278 tests, of which 3 are listed misses), whole CI
147 s. No stage was timed alone in that clone.

A run of `.ci/run`, on a fresh clone of commit bed1aa1 (with the guard rings, 19 variants in
`make prims` and `make check` on all 21 primitives built), pinned the same way: unit tests 88 s (330
tests, of which 3 are listed misses), whole CI 155 s. No stage was timed alone in that clone.

A run of `.ci/run`, on a fresh clone of commit 72d9165 (the benches' repairs and `make mc`), pinned
the same way: unit tests 131 s (356 tests, of which 3 are listed misses), whole CI 214 s. In that
clone, pinned the same way, `make mc N=200` took 35 s. No other stage was timed alone.

The newest run of `.ci/run`, on a fresh clone of commit 652218c (the approx guard and the mutants'
cases), pinned the same way with an empty HOME: unit tests 118 s (416 tests, of which 3 are listed
misses), whole CI 190 s. No stage was timed alone in that clone.

## Device fit

    .venv/bin/rhizogrid fit --device pfet_01v8_lvt --corners tt,ss,ff [--l 0.5,1,2,4] [--w 10] [--out build/fit]

sweeps one of the kit's 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt)
in ngspice at each corner (tt at 27 C, ss at 125 C, ff at -40 C; sf and fs at 27 C) and fits the square
law of *Cryogenic transimpedance amplifier for micromechanical capacitive sensors* (Sec. III.A, eq. 1):
V_t and K from sqrt(I_DS) against V_GS at |V_DS| = 0.9 V, over a window from V_t + 0.1 V to V_t + 0.5 V
found by iteration; V_A from the tangent to I_DS against V_DS between 0.6 and 1.2 V at |V_t| + 0.2 V.
It prints the table and writes OUT/DEVICE.json (every figure per corner and L, units in the key names)
and OUT/DEVICE.png. Each corner runs in its own folder under OUT/runs, one ngspice thread each, in a
pool as wide as the CPUs the process may use. `make fit` fits the three devices the op-amp uses and
writes doc/fit.md from them, a generated report that names its run; `make test` does not run it.

## Sizing

    .venv/bin/rhizogrid size tia --rf 500k --cs 5p --vb 0.9 [--cl 2p] [--gbw 5M]

reads the fits of pfet_01v8_lvt, nfet_01v8_lvt and pfet_01v8 at tt, ss and ff from build/fit (and runs them
first when they are missing), sizes the two-stage op-amp by Allen and Holberg's procedure in this
order (the pair's area from the offset budget, I_bias and gm1, C_c from GBW at the slowest
corner, M6 and M7 from p2, the Miller zero and the balance condition, C_f for the loop margin with C_s,
then the noise with R_f's temperature coefficient), and prints the sizes, the input common-mode range
per corner and, per corner, p1 (eq. 3), p2 (eq. 4) and z against a two-pole, one-zero fit of ngspice's
AC response of the written op-amp, as ratios. Values take SPICE suffixes (M is mega). A V_b outside the
input range is refused with the range (exit 2). It writes cells/ota.spice (pins inp inn out ibias vdd
vss), cells/tia_fb.spice (a b sub: R_f in eight res_xhigh_po segments and C_f in MiM units; sub is the
resistor's body terminal, tied to vss in the TIA) and cells/tia.spice (in vb out fb ibias vdd vss: fb
is tia_fb's output end, which the level above joins to out), each headed with the command that
wrote it, then doc/sizing.md, the generated report, and build/size/tia.json. `make size` runs it as above; `make test` does not (its tests run it on the fits
committed in tests/cases/fit).

## Benches

benches/ holds one ngspice deck a bench of the specification (ol, loop, op, zt, noise, offset, slew,
psrr), each printing its figures as `name = value`; signoff/tia.toml lists them with the cells ota,
tia_fb and tia, whose layouts do not exist yet, so `signoff run signoff/tia.toml` holds every row to
the schematics (ROW/schematic) and leaves the rows on extracted netlists open in signoff/pending.
`signoff sim signoff/tia.toml BENCH --corner tt --schematic` prints one bench.

- Every bench but loop joins the TIA's fb pin to out. loop puts a Tian probe between out and fb of the
  tia cell itself, so the cell as drawn is in the margin.
- ol reads the DC gain with the loop closed only at DC, and the UGF and pm_ol in a closed follower
  with a Tian probe between out and inn.
- op and loop are void (an `Error:` line, no figure) unless the TIA holds out within 50 mV of vb.
- loop, zt and noise correct for R_f's temperature coefficient and noise, which the kit's resistor
  lacks in ngspice; the correction is written once, in benches/rf_temperature.inc, and stops the run
  when R_f as simulated moves by more than 0.5 % between 25 C and the corner.
- offset starts its operating point near the solution, so that every mismatch sample converges
  without gmin stepping.

*Benches on the schematic* (in doc/) gives the figures of one run and the second measurement that
holds each bench (tests/test_benches.py).

    make mc [N=200] [CORNERS=tt]

runs the offset bench over N mismatch samples at each corner (`signoff sim ... --samples N`, into
build/mc), on the extracted TIA once it is laid out and on its schematic until then, and writes
doc/offset_mismatch.md (*Offset over mismatch samples*): mean, sigma, mean +- 3 sigma, the worst
sample, the samples that gave no value or needed gmin stepping, and the first 40 samples, the ones
`signoff run` judges. `make test` does not run it.

## Layout

- laygo2 0.6.9 supplies the layout objects (Design, templates, grids, Instance, Rect, Pin), and every
  module takes them from `rhizogrid.layout`, the one module that loads laygo2: a backend on klayout.db
  alone, still to come, is to stand in there. laygo2 declares no dependencies, so pyproject.toml pins
  numpy, pyyaml and matplotlib beside it. When laygo2 does not import, rhizogrid says so and stops.
- The sky130A technology is in rhizogrid/layout/tech/sky130a: layers, MOS, tap and via templates, grids,
  and rules.py, where every number carries the name of the kit's rule it comes from. Coordinates are
  integer nm on the 5 nm manufacturing grid.
- `rhizogrid prim diffpair` and `rhizogrid prim mirror` take W per finger and L in um, nf fingers per
  unit (even, so that each unit starts and ends on a source and neighbours share diffusion) and
  `--dummies N`, the dummy fingers at each end of the row, tied off to s. Each writes NAME.gds,
  NAME.spice (ports da db ga gb s b for the pair; din dout s b for the mirror) and NAME.json (its
  parameters, ports and promised dummies and rings).
- `rhizogrid prim capmim --unit 10x10 --groups 1,4` draws cap_mim_m3_1 units of W x L um (the kit's
  generator allows 2 to 30 um), one group of units a capacitor, placed on a common centroid (or as
  `--pattern ".B./BAB/.B."` gives them, checked), with `--dummies N` rings of dummy units whose plates
  are tied to `tie`. Ports: top1 bot1 top2 bot2 ... tie, the top plate (capm, met4) first.
- `rhizogrid prim resarray --r 500k --w 0.69 --segments 8` draws res_xhigh_po as equal straight
  segments joined in met1, each as long as the kit's card asks at tt (sheet, width correction and
  heads), with `--dummies N` segments at each end tied to the ptap ring. Ports: a b sub. The width is
  one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 um.
- `rhizogrid prim guardring --kind ptap|ntap --box X0,Y0,X1,Y1 [--width 0.29]` draws a closed ring of
  P+ substrate taps, or of N-well taps in a loop of N-well at least nwell.1's 0.84 um wide, with li1,
  met1 and contacts all round and no shape inside the box (um). Port: sub (ptap) or well (ntap).
  diffpair, mirror, capmim and resarray take `--ring ptap|ntap` for one around all they draw, kept from
  it by the kit's spacings; a ptap ring around an NMOS row or a resistor array is on its substrate net
  (b, sub), since two nets on one substrate would be shorted, and any other is a port of its own, last.
- *Passive primitives* (in doc/) gives each variant's area, wiring capacitance and value error.
- `rhizogrid check promises GDS JSON` (the promises rule, `make check` on all that was built) finds
  in the GDS every ring and dummy that NAME.json promises: a ring as a closed loop of its tap, under
  its implant and in (ntap) or out of (ptap) N-well, with contacts along every side, on its port's
  net; a MOS dummy as its count of gates over diffusion, gates and sources and drains on the tie net;
  a poly dummy as a resistor body with both heads on the tie; a MiM dummy as capm over met3 with both
  plates on the tie. A block's file lists its instances (cell, promise file, transform, nets) and each
  is checked where it is placed, on its own wiring. One line a promise; exit 1 if one is missing, 2 if
  a file cannot be read. It checks presence, closure and tie only; spacing and matching are signoff's.
- GDS is written through klayout.db, with every port labelled on metal in the top cell, where Magic's
  extraction finds the port names.

## Documents

doc/ holds the *Design review table* (each finding of the design review, its severity, its fix and the
test or run that holds it) and the studies behind its rows, each its own short document.
