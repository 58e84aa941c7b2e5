# The feedback network's layout

tia_fb is the TIA's feedback network, R_f parallel C_f from a (the TIA's input node) to b (its
output end, fb at the TIA). It is the first block that the block layer assembles. `make tia_fb` reads
the two parts from cells/tia_fb.spice, the netlist that `make size` writes, draws each as a primitive
and places and routes them in one cell. signoff/tia.toml lists the block and both primitives, so drc,
lvs and pex hold each layout to its schematic.

| cell | part | primitive | drawn as | area, um2 |
|---|---|---|---|---:|
| tia_fb_rf | R_f | resarray | 8 segments of res_xhigh_po, w 0.69 um, l 19.815 um, a dummy segment at each end, ptap body ring | 349.3 |
| tia_fb_cf | C_f | capmim | 5 units of 10 x 10 um on a common centroid (AAA over .AA), one ring of dummy units: 20 units | 3456.1 |
| tia_fb | both | block | R_f left of C_f, ptap guard ring around both | 5216.2 |

The areas are signoff's figures (`signoff run signoff/tia.toml --only drc,lvs,pex` at 3f89ff1).

## Placement and routing

R_f is mirrored so that a faces the MiM array, and placed beside it with room for both halos and
one track between them. a, the high-impedance node, runs straight across that gap on met2 from R_f's
first head to the collector of C_f's top plates. b, which the op-amp drives, goes around below both
parts on met2 and up the far side on met3 to the collector of the bottom plates. The bottom plates,
whose capacitance to the substrate is the larger, are therefore on b. The MiM dummies, R_f's body ring
and dummies and a ptap guard ring around the whole block are on sub, joined in metal through the MiM
dummies' collector.

Every net leaves a primitive through an access: a via stack on the pin's metal and a stub along a
grid track out past the primitive's halo. Between accesses, wires run on the block grid, met2 and met4
along rows and met3 along columns, 680 nm apart, with square 380 nm via pads. The halo is 1.39 um,
because a MiM bottom plate's tab asks 1.2 um of any other met3 (capm.2b). The pins a (met2), b (met3)
and sub (met1, on the guard ring) are labelled in the top cell.

## Values after extraction

The fb_value bench applies 10 mV from a to b for R_f and 1 V of AC at 1 MHz for C_f, and reads the
current out of b alone, so the capacitance from a and b to the substrate does not enter C_f.

| figure | extracted | schematic | row |
|---|---:|---:|---|
| R_f at tt, kOhm | 500.04 | 500.04 | within 1 % of 500 (fb_rf) |
| C_f at tt, fF | 1028.6 | 1028.3 | within 2 % of 5 units by the kit's formula, 1030.2 (fb_cf) |

The figures come from `signoff sim signoff/tia.toml fb_value --corner tt`, with and without
`--schematic`, at 3f89ff1. `signoff run` holds fb_rf at tt and fb_cf at every corner of the
configuration, where C_f lies 0.134 to 0.166 % under the card (90 corners, `signoff run
signoff/tia.toml --only spec` on the work tree after 3f89ff1, with the same GDS). The extracted C_f is
0.3 fF above the schematic's. That is the wiring from a to b.

## Wiring capacitance at a and b

The capacitance to the substrate and between the ends, summed from the extracted netlists with
`python -m rhizogrid.couplings` (`signoff extract signoff/tia.toml tia_fb tia_fb_rf tia_fb_cf` at
3f89ff1). C_f's own column adds the capacitance to its dummies (tie) and to the substrate, which the
block joins.

| net pair | tia_fb_rf alone, fF | tia_fb_cf alone, fF | block, fF | the block's own wiring, fF |
|---|---:|---:|---:|---:|
| a to sub | 0.55 | 14.86 (10.26 to tie, 4.60 to the substrate) | 16.29 | 0.88 |
| b to sub | 0.55 | 23.98 (10.47 to tie, 13.51 to the substrate) | 38.04 | 13.51 |
| a to b | 0 | 1.07 | 1.07 | 0.00 |

At a, 16.3 fF adds 0.3 % to the 5 pF of the sensor, and from a to b 1.07 fF adds 0.1 % to C_f. At
b, 38 fF lies on the op-amp's output beside its 2 pF load. Most of the block's own wiring at b is
its route around C_f (about 145 um of met2 and met3).

The TIA's benches now simulate the extracted tia_fb inside the schematic TIA. At tt the change is
small (`signoff sim signoff/tia.toml zt loop noise --corner tt`, with and without `--schematic`, at
3f89ff1):

| figure | extracted tia_fb | schematic |
|---|---:|---:|
| zt_kohm | 493.17 | 493.16 |
| pm_deg | 76.21 | 76.24 |
| loop_ugf_mhz | 1.4415 | 1.4452 |
| in_pa | 0.19497 | 0.19493 |

## Tests and runs

- tests/test_blocks.py holds the block layer in temporary folders: one primitive placed twice is one
  subcell, a route lands on the grid with vias where the metal changes, and a port named twice or a
  pin off metal is refused, with the reader's refusals of a netlist it cannot draw. A C_f of 1 or 2
  units, in one row, cannot be drawn yet and is refused with its reason. That case is a listed miss.
- The fault rf_short_lvs is a patch that draws met2 from b's access over R_f's heads to a's, in the
  layout only. `make tia_fb` redraws the block alone, and lvs fails it with "the ports a and b are
  shorted" (`signoff run signoff/tia.toml --only faults` at 3f89ff1, in 18 s).
- `make check` finds every promise of tia_fb per instance: the guard ring, R_f's ring and two dummy
  segments, and C_f's 15 dummy units.

Not run: the crossings on the extracted tia_fb, and any bench on an extracted op-amp or TIA, which
are not laid out yet.
