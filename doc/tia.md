# The TIA's layout

tia is the whole transimpedance amplifier: the op-amp ota with its non-inverting input on vb, and the
feedback network tia_fb from `in` to fb. `make tia` draws ota and tia_fb (*The op-amp's layout*, *The
feedback network's layout*) and then `make top` reads cells/tia.spice and places both blocks whole,
from the GDS and promise files that their own commands wrote into build/blocks. signoff/tia.toml lists
tia with its layout, so drc, lvs and pex hold it to cells/tia.spice, and every row of the TIA's
benches is judged on its extracted netlist.

| instance | cell | nets | place |
|---|---|---|---|
| ota | ota | inp vb, inn in, out out, ibias ibias, vdd vdd, vss vss | at the origin, as drawn alone |
| fb | tia_fb | a in, b fb, sub vss | mirrored (MY) left of the op-amp, 3.46 um between the two blocks' boxes (both halos and a track), its top a track and a halo (2.07 um) under the row of the op-amp's inverting input |

A ptap ring on vss goes around both blocks and carries the pin vss. The outer ptap ring of each block
is strapped to it in met1 (1 um wide, across the side where the two rings lie closest), so that vss
and tia_fb's sub are one net in metal, not through the substrate alone. The TIA is 344.2 x 116.9 um,
40252 um2 by signoff's figure, against 29439 um2 for the op-amp and 5216 um2 for the feedback network
alone. The rest is the room under tia_fb, which is 63 um tall beside the op-amp's 115 um, and the ring.
The stretch row on area (at most 20000 um2) misses, as the op-amp's layout document foresaw.

| pin | metal | where |
|---|---|---|
| in | met2 | at the end of the sensor node's row, left of the op-amp's inverting input |
| vb | met2 | on the op-amp's pin inp |
| out | met2 | on the op-amp's pin out, right of C_c |
| fb | met3 | on tia_fb's pin b, at its lower left corner |
| ibias | met3 | on the op-amp's pin ibias |
| vdd | met1 | on the op-amp's N-well ring |
| vss | met1 | the TIA's own ptap ring |

Every pin but in and vss lies on a pin of one of the blocks, labelled again in the TIA's top cell.

## The sensor node

`in` is the node with the highest impedance in the TIA. Its capacitance to the substrate adds to the
sensor's 5 pF, and its capacitance to out or fb adds to C_f. tia_fb is mirrored so that R_f, not C_f,
faces the op-amp. In tia_fb the node a runs from R_f's first head across the gap to the collector of
C_f's top plates. The TIA takes it from there up on met3, through that gap and out past tia_fb's top,
then right on met2 along the row of the op-amp's inverting input, to the stub that the op-amp's own
layout ends there. That is 44 um of met3 and 21 um of met2. fb and out stay away from it: fb leaves
tia_fb at its lower left corner, and out is at the right of the op-amp, 160 um away.

Wiring capacitance at the sensor node, summed from the extracted netlists with `python -m
rhizogrid.couplings` (`signoff extract signoff/tia.toml tia tia_fb ota` on the GDS of 96c2f4b):

| net pair | tia, fF | in tia_fb (a), fF | in ota (inn), fF | the TIA's own wiring, fF |
|---|---:|---:|---:|---:|
| in to vss | 23.62 | 16.29 | 1.63 | 5.70 |
| in to fb | 1.07 | 1.07 | | 0.00 |
| in to out | 0.00 | | 0.00 | 0.00 |
| in to vb | 2.71 | | 2.71 | 0.00 |

The 23.6 fF to vss adds 0.5 % to the sensor's 5 pF, and the 1.07 fF to fb, all of it inside C_f's
array, adds 0.1 % to C_f. No capacitance from in to out was extracted.

## Rows after extraction

From the `signoff run signoff/tia.toml` of CI on a clean clone of 2a68657 (spec in 602 s on 2 CPUs,
every binding row met at all 90 corners of the configuration, SIGNOFF PASS for tia). The schematic's
figures are those of *Benches on the schematic and after extraction*, Figures.

| row | limit | schematic tt | extracted tt | extracted ss_hot | extracted ff_cold | extracted, worst of 90 |
|---|---|---:|---:|---:|---:|---:|
| pm, deg | >= 60 | 76.2 | 75.26 | 73.72 | 75.18 | 71.79 (fs, 27 C, 1.62 V, low) |
| idd, uA | <= 300 | 155.5 | 155.51 | 155.82 | 155.29 | 156.33 (fs, 125 C, 1.98 V, high) |
| noise, pA/rtHz | <= 0.3 | 0.195 | 0.1951 | 0.2408 | 0.1718 | 0.2415 (ff, 125 C, 1.62 V, high) |
| offset, mV, mean +- 3 sigma of 40 | -6 to 6 | -3.63 to 2.35 | -4.68 to 3.64 | | | at tt only |
| zt, kOhm | 400 to 600 | 493.2 | 493.20 | 435.99 | 490.71 | 421.26 and 578.62 (sf, 27 C, 1.98 V, low; and high) |
| psrr, dB (stretch) | >= 40 | 76.1 | 73.32 | 72.09 | 74.85 | 31.45 (sf, -40 C, 1.62 V, typical) |

The extraction moves pm by 1 deg and leaves idd, noise and Z_t where they were. The offset's 40
samples fall on the extracted netlist's devices in another order than on the schematic's, so its
samples are other draws. *Offset over mismatch samples* gives the statistics over more of them. PSRR
loses 3 dB at tt, and misses its stretch row at two crossings of sf, -40 C and 1.62 V, as on the
schematic (32.1 dB there), where the tail source is in triode.

## The loop margin, second measurement

tests/test_benches.py (`test_extracted_loop_margin_against_the_whole_tia`) draws and extracts ota,
tia_fb and tia in a copy of the tree and holds the Tian probe's margin on the extracted tia against the
whole-TIA method: AC on vb gives H = v(out)/v(vb) on the extracted tia, beta is the extracted tia_fb
with C_s and a biased extracted op-amp's inverting input, and T = H beta / (1 - H beta). It reads 77.78
deg against the probe's 75.26 deg at tt, 2.5 deg over, inside the 3 deg asked (printed once from the
test's decks at 96c2f4b). beta leaves out the TIA's own 5.7 fF at the sensor node.

## The fault rf_short_zt

The patch draws met1 from head to head over the first four of R_f's eight segments in the resarray
primitive, so that each of them is shorted in the layout and none in cells/tia_fb.spice. Its build,
`make tia_fb top`, redraws the feedback network and the TIA. The transimpedance row fails at all 90
corners, from 211.4 to 292.3 kOhm (the same CI run). The zt bench reads |v(out)| at 50 kHz with `find ... at=`, which a low R_f cannot leave
unresolved, and its bandwidth measure resolves too (833 kHz at tt). Note that signoff's lvs sees this
fault as well: it merges the series segments and compares their length, 79.26 um in the layout
against 158.52 um in the schematic. The fault is entered for spec:zt, which signoff simulates on the
extracted netlist whether or not lvs matches.

## Tests and runs

- tests/test_tia_block.py draws ota, tia_fb and tia by the command line into a temporary folder. The
  promises rule finds all 51 promises (the TIA's ring, 31 of the op-amp and 19 of the feedback network,
  each where its block places it). The ports come in the subcircuit's order, in, vb, out and fb are
  on their own nets, the three rings are one net in metal, the sensor node's own wires keep 8 um from
  any metal of fb or out and run above tia_fb. The copy of each block in tia.gds is that block's own
  GDS (XOR per layer, empty), and a template cell shared by both is written once. The reader and the
  drawing refuse a netlist they cannot draw (a wrong port list, a block missing or doubled, sub off the
  substrate net, tia_fb's a on no input or on both), and a block not drawn yet or given a primitive's
  or a garbled promise file. The promises rule refuses a block that places itself and a placed block
  or its primitive moved in a file, and finds a ring missing inside the placed op-amp.
- The strap's side is held in both orders of unequal gaps.
- rf_short_zt is held as a patch that says what it is, and its primitive as drawn: eight segments in
  the netlist, four bodies crossed by met1.
- Before closing, 15 bugs were planted one at a time in scratch copies of the tree (the strap's side,
  the feedback network's gap and halo, the refusals of the inputs and the substrate, the promises
  rule's order of transforms, its net names, its refusal of a block that places itself and its
  placements below the top, the merged file's shared cells, the widest ring, the pin's label, the
  mirror, and the headroom replica's width and gate). A test failed for each.

The crossings on the extracted TIA are in *Crossings of the TIA*, On the extracted TIA. Not run:
mismatch at any corner but tt, and a second measurement of the TIA's noise, Z_t or supply current on
the extracted netlist (those of *Benches on the schematic and after extraction* run on the
schematic).
