# The op-amp's device rows

Every transistor and the Miller capacitor of the op-amp are drawn as five primitives, one for each group
of devices that must match. `make ota` reads the groups from cells/ota.spice, the netlist that `make
size` writes, and draws each into build/prims with a subcircuit of its own devices taken from that
netlist. signoff/tia.toml lists the five cells, so drc, lvs and pex hold each layout to the sized
schematic. No size is typed in the Makefile or in the sign-off files. `make ota` also places and
routes the groups as the op-amp (*The op-amp's layout*).

| cell | devices | primitive | fingers | W per finger, um | L, um | drawn as | area, um2 |
|---|---|---|---|---:|---:|---|---:|
| ota_pair | M1, M2 | diffpair | 32 a side | 8.865 | 1 | 32 units of 2 fingers, ABBABAAB four times | 1081.8 |
| ota_mirror | M3 (diode), M4 | mirror | 4 a side | 1.375 | 4 | 4 units of 2 fingers, BAAB | 208.9 |
| ota_m6 | M6 | row | 6 | 7.705 | 1 | one unit of 6 fingers | 155.1 |
| ota_bias | M8 (diode), M5, M7 | mirror | 8, 8, 88 | 8.74 | 2 | 52 units of 2 fingers, a palindrome at 4:4:44 | 2836.7 |
| ota_cc | C_c | capmim | 9 units | 10 x 10 | | 3 x 3, one ring of dummy units | 4312.6 |

Each MOS row has two dummy fingers at each end, tied to its source, and its body ring. The areas are
the figures of `signoff run signoff/tia.toml` on the work tree of this change (the run described in
*Benches on the schematic and after extraction*), where all five cells passed drc, lvs and pex.

## Sizes the rows can draw

A unit of a row is two fingers that start and end on a source, so that neighbouring units share
diffusion. `size` therefore writes finger counts that the rows can draw. The pair takes a multiple of
8 a side, which gives the ABBABAAB blocks below. The mirror and M5/M8 take a multiple of 4, because a
palindrome of two equal groups needs an even count of units in each. M6 takes an even count.

The bias column puts M8, M5 and M7 in one row at one finger width, so their currents are set by
finger counts. M7 was 76 fingers of 9.97 um. It is now 88 fingers of M5's 8.74 um, the next even count
over the 86.5 that p2 and z ask, so I6 is 88/8 x 12 uA = 132 uA, 1.73 % over the 129.8 uA that the
procedure needs (*Sizing of the TIA*, step 5). M6 is sized for the 132 uA it gets.

The reader (`rhizogrid groups`, rhizogrid/layout/opamp.py) refuses a netlist it cannot draw, with
its reason and exit 2, and writes nothing. That covers a line it cannot parse, a missing device, a
device in no group, fingers of one device that differ, pair sides of different sizes, a mirror or
bias column of two finger widths, devices whose shared nets are apart, and finger counts that the rows
cannot draw. tests/test_groups.py holds one case for each.

## Junction areas

`size` now writes every finger's ad, as, pd and ps as the row draws it. Before, the cards left them at
zero, so the schematic had no junction capacitance at all. A source/drain region of the row is 0.29 um
wide and W tall, and the fingers on its two sides share it. With dummies at both ends every finger
shares both its regions, so each gets ad = as = 0.145 W um2 and pd = ps = W + 0.29 um, the perimeter
with the gate edges in, as the kit's models count it (permod = 1). The test test_junctions_against_magic
draws a pair and holds these numbers against Magic's extraction of it, within 0.1 %.

The table gives the change at tt, from `signoff sim` of every bench at tt, ss_hot and ff_cold on the
schematic, in three copies of the tree: the cells of 3368617 (old sizes, no junctions), the new sizes
with the junctions stripped, and the new sizes as written.

| figure at tt | old sizes | new sizes, no junctions | new sizes, junctions |
|---|---:|---:|---:|
| dc_gain, V/V | 3893 | 3800 | 3800 |
| ugf, MHz | 8.52 | 8.51 | 8.48 |
| pm_ol, deg | 71.6 | 71.7 | 70.8 |
| pm, deg | 76.4 | 76.4 | 76.2 |
| idd, uA | 152.1 | 155.5 | 155.5 |
| noise, pA/rtHz | 0.195 | 0.195 | 0.195 |
| zt, kOhm | 493.2 | 493.2 | 493.2 |
| slew, V/us | 5.01 | 5.00 | 4.87 |
| psrr, dB | 76.2 | 76.1 | 76.1 |

The junctions cost 0.8 to 1.0 deg of pm_ol at the three corners and 2.7 % of slew rate at tt and
ff_cold, since M7's 88 drains and M6's 6 now load `out` and M2's and M4's drains load d2. The new sizes
cost 2.4 % of gain and add 3.4 uA of supply current (I6 of 132 uA against 130). We did not split the
gain's change between its causes (M6 and M7 at new widths, the mirror at four narrow fingers). Every
binding row still holds on the schematic at all 90 corners of the configuration.

## The pair's symmetry

The four coupling figures of the sized pair come from `signoff extract signoff/tia.toml ota_pair` and
`python -m rhizogrid.couplings build/extracted/ota_pair.spice da:s db:s ga:b gb:b`, which sums the
extracted capacitors between two nets (tests/test_couplings.py holds it against an ngspice AC run of
the same capacitors). We measured three versions of the row.

| layout | da to s, fF | db to s, fF | ga to b, fF | gb to b, fF |
|---|---:|---:|---:|---:|
| buses bottom to top s, da, db, units ABBA eight times | 27.17 | 19.35 | 16.38 | 15.87 |
| source bus between the drains | 27.35 | 26.68 | 16.38 | 15.87 |
| and units ABBABAAB four times (as drawn) | 27.01 | 27.01 | 16.25 | 16.30 |

With both drain buses on one side of the source, the inner drain ran beside the source for the row's
whole length and the outer one did not, so da took 40 % more coupling to s. The row now puts the
source bus between the drains, each drain on the side of its own gate's bar. ABBA repeated starts and
ends on A, so A's gate strip spanned two units more than B's and took 3 % more capacitance to the body.
ABBABAAB starts on A and ends on B and keeps the common centroid, so both strips span the same number of
units. The drawn pair agrees within 0.3 %. The old pair of the review (10.8 against 7.6 fF and 6.4
against 4.8 fF) was the guessed size of 6 fingers a side.

## What was run and what was not

- `make size`, `make tia`, `signoff run signoff/tia.toml` and `signoff run signoff/prims.toml` on the
  work tree, and `make crossings` on the schematic (*Crossings of the TIA*).
- The three-copy `signoff sim` above, run once and not kept.
- The extraction of the pair at each of the three layouts, run once. Only the last is in the tree.
- The groups are not placed or routed as one op-amp, so no figure of the op-amp comes from an
  extracted netlist yet, and the wiring between the groups is not known.
