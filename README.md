# rhizogrid

rhizogrid designs readout front ends for MEMS capacitive sensors on SKY130 (sky130A), from a reusable
Python library of layout primitives. Its first block is a transimpedance amplifier (TIA) after
*Cryogenic transimpedance amplifier for micromechanical capacitive sensors* (Fig. 2 and Fig. 4). The
next release adds a programmable charge integrator with a comparator, after *Design of Programmable
Electron Counter for Charge Sensing Applications*, built from the same primitives.

## The TIA

The TIA holds the sensor plate (`in`) at a fixed bias V_b and turns the plate's displacement current
near 50 kHz into a voltage at `out`. A two-stage Miller op-amp (`ota`) has its non-inverting input on
V_b and its inverting input on the plate. The feedback network (`tia_fb`) is R_f of 500 kOhm in
parallel with C_f, so the transimpedance is R_f up to the pole of R_f and C_f. The sensor itself
(C_s, 5 pF) hangs on `in`, and we load `out` with 2 pF. Every figure holds with V_b from an ideal,
noiseless source. A resistance at vb lowers the loop margin, because the pair's gate capacitance then
moves vb, and V_b's own noise adds to the input noise through the sensor.

The op-amp is that of Fig. 4 of the paper. A pfet_01v8_lvt pair (M1, M2) drives an nfet_01v8_lvt
mirror (M3, M4). The second stage M6 is compensated by C_c from its gate to `out`, with the Miller zero
pushed up by M6's current. The PMOS current sources M5 and M7 mirror the diode M8, through which the
bias current of 12 uA is sunk at `ibias`. The sizes below are those that `rhizogrid size tia --rf 500k
--cs 5p --vb 0.9` wrote into cells/ota.spice and cells/tia_fb.spice. *Sizing of the TIA* gives the
procedure and its predictions. The pair is short (L 1 um) and wide, so it runs in weak inversion and its
V_SG leaves the tail M5 room at 1.62 V and -40 C.

| device | role | model | W per finger, um | L, um | fingers |
|---|---|---|---:|---:|---:|
| M1, M2 | input pair | pfet_01v8_lvt | 8.865 | 1 | 32 |
| M3, M4 | first-stage mirror load | nfet_01v8_lvt | 1.375 | 4 | 4 |
| M5 | tail current source | pfet_01v8 | 8.74 | 2 | 8 |
| M6 | second stage | nfet_01v8_lvt | 7.705 | 1 | 6 |
| M7 | second-stage load | pfet_01v8 | 8.74 | 2 | 88 |
| M8 | bias diode | pfet_01v8 | 8.74 | 2 | 8 |
| C_c | Miller capacitor | cap_mim_m3_1 | 10 x 10 unit | | 9 units |
| R_f | feedback resistor | res_xhigh_po_0p69 | 0.69 x 19.815 segment | | 8 segments |
| C_f | feedback capacitor | cap_mim_m3_1 | 10 x 10 unit | | 5 units |

Each finger is written with the junction areas and perimeters of the row that draws it. The finger
counts are those the rows can draw, and M5, M7 and M8 share one finger width, so that M7's current is
a count of fingers (*The op-amp's device rows*).

The cells, each a subcircuit in cells/:

| cell | port | function |
|---|---|---|
| ota | inp, inn | non-inverting and inverting inputs |
| ota | out | output |
| ota | ibias | bias input, 12 uA sunk |
| ota | vdd, vss | 1.8 V supply and ground |
| tia_fb | a, b | R_f parallel C_f, from `in` (a) to `out` (b) |
| tia_fb | sub | body terminal of R_f, tied to vss in the TIA |
| tia | in | sensor plate, held at V_b |
| tia | vb | bias voltage V_b (0.9 V), from a low-impedance, low-noise source or bypassed to vss |
| tia | out | output |
| tia | fb | output end of tia_fb, joined to `out` by the level above |
| tia | ibias, vdd, vss | as in ota |

The fb pin exists so that the loop bench can break the loop between `out` and tia_fb inside the cell
as drawn. Every other bench joins fb to `out`.

The op-amp's devices are drawn in five groups, each a primitive with its own subcircuit taken from
cells/ota.spice: ota_pair (M1, M2), ota_mirror (M3, M4), ota_m6, ota_bias (M8, M5 and M7 in one row)
and ota_cc. The op-amp is laid out as one block of the five, with an N-well ring around its PMOS rows
and a ptap ring around its NMOS rows, and passes drc, lvs and pex (*The op-amp's layout*). The
feedback network tia_fb is laid out as one block, R_f and C_f placed and routed in one
cell, and passes drc, lvs and pex, with R_f and C_f held after extraction by its own bench (*The
feedback network's layout*). The TIA places both blocks whole, tia_fb mirrored left of the op-amp with
the sensor node run above it to the inverting input, and a ptap ring on vss around both. It passes
drc, lvs and pex, and its benches simulate its extracted netlist (*The TIA's layout*).

Every binding row of the specification is met on the extracted netlists at tt, ss_hot and ff_cold
(*Benches on the schematic and after extraction*), and at the 87 crossings of process, temperature,
supply and passives where Z_t also holds on the schematic, which signoff/tia.toml adds as corners
(*Crossings of the TIA*). At the other 45 crossings Z_t misses, because R_f's temperature and res
corner do not cancel there. The op-amp's three rows (DC gain, UGF, its own margin) are judged on the
extracted ota, which is the very cell that the TIA places. Two stretch rows miss: the area (40252 um2
against 20000) and PSRR at sf, -40 C and 1.62 V. signoff/pending lists what is open, with its reason.
The three crossings where PSRR misses have rows there. The area has none, because the locked pending
list holds no row that it could narrow, so signoff's own line on each run is its record.

## Set up, build, test

On a fresh machine, from the clone's root, two commands:

    make tia
    make test

`make tia` is the main job. It writes every layout and netlist that exists into build/: the op-amp ota
with its five device groups, drawn from cells/ota.spice, the feedback network tia_fb, drawn from
cells/tia_fb.spice, and then the TIA, which places both from build/blocks as cells/tia.spice joins
them, all by `rhizogrid block`. The first time, it makes the project's venv in .venv (Python 3.11,
then `pip install -e ".[test]"` from the registry). Later runs reuse it, and a changed pyproject.toml
installs again. Nothing needs to be activated.

`make test` is the test command that CI runs. It runs the unit tests first (each builds its inputs in
a temporary folder, so none reads a stale build/), then `make tia` and `signoff run signoff/tia.toml`,
then `make prims` and `signoff run signoff/prims.toml`, then `make check`. CI (`.ci/run`) checks the
machine's tools, runs `make test` with an empty HOME and prints signoff/pending.

`signoff` is a tool that the project needs and does not contain. It is on the machine's PATH, with
ngspice, Magic, Netgen and KLayout, and the sky130A PDK is in `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0, so `make test` passes) means that every failing
item is listed on signoff/pending with its reason. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail `make test`.

In the unit tests, `pytest.approx` is replaced by a guard (tests/conftest.py) that refuses a figure
under 1e-9 compared without an absolute tolerance. pytest keeps an absolute tolerance of 1e-12 beside
the relative one, so 8 fF would otherwise pass against 9.245 fF. Such figures are compared in fF, pA
or uS, or with `abs=0`.

## The flow

| step | command | reads | writes |
|---|---|---|---|
| device fit | `make fit` | the PDK's models | build/fit/DEVICE.json and .png, doc/fit.md |
| sizing | `make size` | build/fit (fitted first when missing) | cells/*.spice, doc/sizing.md, build/size/tia.json |
| the op-amp | `make ota` (and `make tia`) | cells/ota.spice | build/prims (its five groups: GDS, subcircuit, promise file), build/blocks (GDS, promise file) |
| the feedback network | `make tia_fb` (and `make tia`) | cells/tia_fb.spice | build/prims (its two primitives), build/blocks (GDS, promise file) |
| the TIA | `make top` (and `make tia`, after the two blocks) | cells/tia.spice, build/blocks/ota.* and tia_fb.* | build/blocks (GDS, promise file) |
| primitive variants | `make prims` | the command lines in the Makefile | build/sweep (GDS, netlist, promise file) |
| promises rule | `make check` | build/prims, build/sweep, build/blocks | a line a promise |
| sign-off | `make signoff` | signoff/tia.toml, cells/, benches/, build/ | build/signoff/ |
| offset over mismatch | `make mc [N=200] [CORNERS=tt]` | the offset bench | build/mc, doc/offset_mismatch.md |
| crossings | `make crossings [SCHEMATIC=1]` | signoff/crossings.toml, every bench, the layouts (built first) unless SCHEMATIC=1 | build/crossings, or build/crossings-schematic with SCHEMATIC=1, doc/crossings.md (that kind's generated part) |

`make fit`, `make size`, `make mc` and `make crossings` are not part of `make test`. The sizing's tests run it on the
fits committed in tests/cases/fit.

## Stage times on 2 CPUs

The budget is the whole of CI within 50 minutes on 2 CPUs, the smallest machine CI may get. The whole
CI below comes from one run of `.ci/run` on a fresh clone of commit 2a68657 with an empty HOME and
every process pinned by `taskset -c 0,1`. The stages come from a second clone of the same commit, each
stage alone in turn (build/ absent at the start), pinned by `taskset -c 2,3` while that CI ran on CPUs
0 and 1. The venv was made in a third clone afterwards, on the same two CPUs, and `make unit`'s figure
is pytest's own. Each fault's build ran in the second clone's venv on a copy of the commit with the
fault's patch applied. The three rows not in CI are from the clone of commit 0dc9e27 and were not
rerun here. They are a benchmark, not a test.

| stage | seconds |
|---|---:|
| venv and `pip install -e ".[test]"` (from the registry, no cache) | 16 |
| `make unit` (875 tests, of which 4 are listed misses; 874 when timed) | 285 |
| `make tia` (the op-amp with its five groups, tia_fb, and the TIA from both) | 9.3 |
| `signoff run signoff/tia.toml` (benches at 90 corners, 40 offset samples) | 924 |
| `make prims` (25 variants) | 20 |
| `signoff run signoff/prims.toml` | 8.7 |
| `make check` (32 primitives and three blocks) | 9.5 |
| the build of the fault cc_quarter, `make ota top` on a copy with its patch | 7.5 |
| the build of the fault pair_lmin, `make ota top` on a copy with its patch | 7.6 |
| the build of the fault rf_short_zt, `make tia_fb top` on a copy with its patch | 2.5 |
| the build of the fault rf_short_lvs, `make tia_fb top` on a copy with its patch | 2.4 |
| whole CI (`.ci/run`) | 1275 |
| not in CI: `make fit` (three devices, four or six corners) | 71 |
| not in CI: `make size`, with the fits in build/fit | 2.8 |
| not in CI: `make mc N=200` | 49 |

`signoff run signoff/tia.toml` in that stage, check by check, as it prints them:

| check | what it ran | seconds |
|---|---|---:|
| drc | ten cells: the TIA, the op-amp and its five groups, tia_fb and its two primitives | 16 |
| lvs | the same ten | 23 |
| pex | the same ten | 22 |
| spec | every bench at 90 corners, fb_value among them, the TIA's on its extracted netlist | 602 |
| faults | pair_cut_spacing (drc), rf_short_lvs (lvs), cc_quarter (spec:pm_ol), pair_lmin (spec:dc_gain) and rf_short_zt (spec:zt), each on its own copy | 321 |

The 87 crossings that signoff/tia.toml holds as corners take most of `signoff run`: it was 24 s with
the specification's three corners alone, before the TIA was laid out.

## Device fit

    .venv/bin/rhizogrid fit --device pfet_01v8_lvt --corners tt,ss,ff [--l 0.5,1,2,4] [--w 10] [--out build/fit]

This sweeps one of the PDK's 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt,
pfet_01v8_hvt) in ngspice at each corner and fits the square law of *Cryogenic transimpedance
amplifier for micromechanical capacitive sensors* (Sec. III.A, eq. 1).

| corner | process | temperature |
|---|---|---|
| tt, sf, fs | as named | 27 C |
| ss | ss | 125 C |
| ff | ff | -40 C |
| ss_cold, sf_cold | ss, sf | -40 C |
| ff_hot | ff | 125 C |

`make fit` fits the two PMOS at all six of tt, ss, ff, ff_hot, ss_cold and sf_cold, and the NMOS at the
first four, because its fit does not settle at ss, -40 C and 0.5 um.

V_t and K come from sqrt(I_DS) against V_GS at |V_DS| = 0.9 V, over a window from V_t + 0.1 V to
V_t + 0.5 V found by iteration. V_A comes from the tangent to I_DS against V_DS between 0.6 and 1.2 V,
at |V_t| + 0.2 V. The command prints the table and writes OUT/DEVICE.json (every figure per corner and
L, units in the key names) and OUT/DEVICE.png. Each corner runs in its own folder under OUT/runs, one
ngspice thread each, in a pool as wide as the CPUs the process may use.

## Sizing

    .venv/bin/rhizogrid size tia --rf 500k --cs 5p --vb 0.9 [--cl 2p] [--gbw 5M]

This reads the fits of pfet_01v8_lvt, nfet_01v8_lvt and pfet_01v8 from build/fit and sizes the op-amp
by Allen and Holberg's two-stage procedure, in the steps that *Sizing of the TIA* numbers. The pair's
gm and V_SG take the EKV interpolation, since it runs in weak inversion. Besides tt, ss and ff, the
procedure holds the tail's headroom at 1.62 V at ss_cold and sf_cold, and the loop margin at ff_hot. It prints the sizes, the input common-mode range per corner, and p1 (eq. 3), p2 (eq. 4) and
z against a two-pole, one-zero fit of ngspice's AC response of the written op-amp. Values take SPICE
suffixes (M is mega). A V_b outside the input range is refused with the range (exit 2). Each netlist
it writes is headed with the command that wrote it.

## Benches

benches/ holds one ngspice deck a bench of the specification (ol, loop, op, zt, noise, offset, slew,
psrr), each printing its figures as `name = value`, and fb_value, which holds tia_fb's R_f and C_f
after extraction. signoff/tia.toml lists them with the cells ota, tia_fb and tia, each with its
layout, and judges every row on the extracted netlists. To print one bench, on the extracted netlists
or with `--schematic` on the schematics:

    signoff sim signoff/tia.toml BENCH --corner tt [--schematic]

*Benches on the schematic and after extraction* describes each bench, gives the figures of one run and names the second
measurement that holds it (tests/test_benches.py). The kit's res_xhigh_po has neither a temperature
coefficient nor thermal noise in ngspice, so loop, zt and noise correct for both through
benches/rf_temperature.inc (*R_f's temperature coefficient in the noise and loop benches*).

`make mc` runs the offset bench over N mismatch samples at each corner, into build/mc, on the
extracted TIA. It writes *Offset over mismatch samples*.

`make crossings` runs every bench at the 135 crossings of process (tt, ss, ff, sf, fs), temperature
(-40, 27, 125 C), supply (1.62, 1.8, 1.98 V) and passives (typical, low, high), one `signoff sim` a
crossing in a pool as wide as the CPUs. It builds the layouts first and runs the extracted netlists into
build/crossings. The rows of a cell with no layout would be judged on its schematic, marked so in the
table, and hold no crossing on the extracted TIA. `make crossings SCHEMATIC=1` runs the schematic
instead, into build/crossings-schematic. Each rewrites its own generated part of *Crossings of the
TIA*. The run on the schematic took 10 minutes on 7 CPUs, and the run on the extracted TIA 22 minutes
on 4 CPUs, about 38 s a crossing. Neither is part of CI.

The subcommands of `python -m rhizogrid.crossings` also write the held crossings as corners (`held`),
the configuration of the rest (`config`) and a pending row for each crossing not held or with a
stretch row missed (`pending`), with its missed rows or why it was not decided. The mends tried are
said once for the binding rows (`--mends`) and once for the stretch rows (`--stretch-mends`). `held`
and `pending` read build/crossings, or build/crossings-schematic with `--schematic`.

## Layout

laygo2 0.6.9 supplies the layout objects (Design, templates, grids, Instance, Rect, Pin). Every module
takes them from `rhizogrid.layout`, the one module that loads laygo2, so that a backend on klayout.db
alone can stand in there later. laygo2 declares no dependencies, so pyproject.toml pins numpy, pyyaml
and matplotlib beside it. When laygo2 does not import, rhizogrid says so and stops.

The sky130A technology is in rhizogrid/layout/tech/sky130a: layers, MOS, tap and via templates, grids,
and rules.py, where every number carries the name of the PDK rule it comes from. Coordinates are
integer nm on the 5 nm manufacturing grid. GDS is written through klayout.db, with every port labelled
on metal in the top cell, where Magic's extraction finds the port names.

| primitive | command | ports |
|---|---|---|
| common-centroid pair | `rhizogrid prim diffpair --device D --w W --l L --nf NF --pattern ABBA --dummies N` | da db ga gb s b |
| interdigitated mirror | `rhizogrid prim mirror --device D --w W --l L --nf NF --ratio 1:2 --dummies N` | din dout s b |
| one device's fingers in a row | `rhizogrid prim row --device D --w W --l L --nf NF --dummies N` | d g s b |
| MiM capacitor array | `rhizogrid prim capmim --unit 10x10 --groups 1,4 --dummies N` | top1 bot1 top2 bot2 ... tie |
| poly resistor array | `rhizogrid prim resarray --r 500k --w 0.69 --segments 8 --dummies N` | a b sub |
| guard ring | `rhizogrid prim guardring --kind ptap\|ntap --box X0,Y0,X1,Y1 [--width 0.29]` | sub (ptap) or well (ntap) |

Each command writes NAME.gds, NAME.spice and NAME.json (its parameters, ports and promised dummies and
rings). The MOS primitives draw nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt. Another device of
the kit, such as pfet_01v8_hvt, is refused with exit 2, and an lvt gate must be 0.35 um long or more
(poly.1b), though the nfet_01v8_lvt models start at 0.15 um. W and L are in um per finger. nf is
even, so that each unit starts and ends on a source and neighbours share diffusion. For `prim row`, nf
is the device's whole finger count. `--dummies N` puts N dummy fingers, units or segments at each end (rings of
units for capmim), tied off to s, `tie` or `sub`. capmim places its groups on a common centroid, or as
`--pattern ".B./BAB/.B."` gives them, checked. The MiM unit may be 2 to 30 um a side. resarray makes
each segment as long as the PDK's card asks at tt, and its width is one of 0.35, 0.69, 1.41, 2.85 and
5.73 um. The MOS rows, capmim and resarray take `--ring ptap|ntap` for a guard ring around all they
draw. A ptap ring around an NMOS row or a resistor array is on its substrate net (b, sub), because two
nets on one substrate would be shorted, and a met1 strap joins it to the body or substrate ring
inside. Any other ring is a port of its own, placed last. A guard ring keeps the same room on all four
sides of what it holds.
*Passive primitives* gives each passive variant's area, wiring capacitance and value error.

`rhizogrid groups cells/ota.spice [--only pair|mirror|m6|bias|cc] [--out build/prims]` draws the
op-amp's device groups with these primitives, unplaced (`make pair` draws the pair so). It reads the finger counts, widths and lengths from the
netlist, chooses each row's pattern, and writes each group's subcircuit from the netlist's own lines,
with every terminal on the primitive's port. A netlist it cannot draw is refused with the reason and
no file (*The op-amp's device rows*).

`rhizogrid block ota|tia_fb|tia NETLIST [--prims build/prims] [--out build/blocks]` draws a block.
It reads the block's parts from its netlist, draws each as a primitive (one cell for each set of
parameters, into the primitives' folder), places them by their bounding boxes and joins them on the
block grid: met2 and met4 rows and met3 columns 680 nm apart, with via2 and via3 wherever the metal
changes. A net leaves a primitive by a via stack on its pin and a stub out past the primitive's halo,
clear of the primitive's metal and of the block's wires on other nets. A route gets a via wherever it
meets a wire of its own net on another metal. Guard rings go around chosen instances (ptap on the
substrate net, ntap on another) or around the whole block. The block's ports are labelled on metal in
its top cell, every ptap ring is on its one substrate net, and its promise file lists each instance
with its transform and nets. tia places ota and tia_fb whole, read back from the GDS and promise files
in --out, and copies their cells into its own file. A netlist it cannot draw is refused with the reason
and no file (*The feedback network's layout*, *The op-amp's layout*, *The TIA's layout*).

`rhizogrid check promises GDS JSON` is the promises rule, and `make check` runs it on every primitive
built. It finds in the GDS every ring and dummy that NAME.json promises. A ring must be a closed loop
of its tap, under its implant, in (ntap) or out of (ptap) N-well, with contacts along every side, on
its port's net. A MOS dummy must have its count of gates over diffusion, with gates, sources and
drains on the tie net. A poly dummy is a resistor body with both heads on the tie, and a MiM dummy is
capm over met3 with both plates on the tie. A block's file lists its own rings and its instances (cell,
promise file, transform, nets), and each instance is checked where it is placed. An instance may be a
block itself, whose own rings and instances are then checked through it. The rule prints one line a promise and exits
1 if one is missing, 2 if a file cannot be read. It checks presence, closure and tie only, because
spacing and matching are signoff's.

## Documents

| document | contents |
|---|---|
| *Design review table* | each finding of the design reviews, its severity, fix, test or run, and state |
| *Square-law fit of the TIA's devices* | K, V_t and V_A per corner (generated by `make fit`) |
| *Sizing of the TIA* | the procedure, sizes, predictions against ngspice (generated by `make size`) |
| *Benches on the schematic and after extraction* | each bench, the figures of one sign-off run on each, the second measurements |
| *The op-amp's device rows* | the five groups as drawn, the sizes the rows take, junction areas and their effect, the pair's symmetry |
| *The feedback network's layout* | tia_fb as placed and routed, its values and wiring capacitance after extraction |
| *The TIA's layout* | tia as placed from its two blocks, the sensor node, its rows after extraction, the fault rf_short_zt |
| *The op-amp's layout* | ota as placed and routed, its rows after extraction, its wiring capacitance and what it costs, the faults cc_quarter and pair_lmin |
| *Offset over mismatch samples* | the offset's statistics over mismatch (generated by `make mc`) |
| *Crossings of the TIA* | every bench at 135 crossings on the schematic and on the extracted TIA (tables generated by `make crossings SCHEMATIC=1` and `make crossings`), the mends, R_f's trim and composite |
| *Passive primitives* | the MiM and resistor arrays' variants after extraction |
| *R_f's temperature coefficient in the noise and loop benches* | the correction for R_f in ngspice, and where it holds |
| *Test cases that fail against the product* | the unit tests that fail against the product, listed so that CI stays green |
