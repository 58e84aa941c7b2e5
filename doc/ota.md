# The op-amp's layout

ota is the TIA's two-stage Miller op-amp, laid out whole. `make ota` reads cells/ota.spice, the
netlist that `make size` writes, draws its five device groups as primitives (*The op-amp's device
rows*) and places and routes them in one cell. signoff/tia.toml lists ota with its layout, so drc,
lvs and pex hold it to cells/ota.spice, and the specification's three op-amp rows are judged on its
extracted netlist.

| instance | cell | nets | place |
|---|---|---|---|
| bias | ota_bias | din ibias, dout1 tail, dout2 out, s and b vdd | top, 249.7 um long |
| pair | ota_pair | da d1, db d2, ga inn, gb inp, s and b tail | under the bias column's left end, in its own N-well |
| mirror | ota_mirror | din d1, dout d2, s and b vss | under the pair's middle |
| m6 | ota_m6 | d out, g d2, s and b vss | right of the mirror, tops level |
| cc | ota_cc | top1 d2, bot1 out, tie vss | right of the NMOS rows, below the PMOS ring |

An N-well ring on vdd goes around the bias column and the pair, and a ptap ring on vss around the
mirror and M6. A ptap ring on vss around the whole block holds the substrate and is the pin vss. The
pair's well keeps nwell.2a's 1.27 um from the ring's, and between the PMOS and the NMOS rows lie both
rings and eight tracks. vss is the one substrate net: the rows' body rings, the NMOS ring, C_c's 16
dummy units and the outer ring are joined in metal. The block is 255.5 x 114.9 um, 29439 um2 by
signoff's figure. The bias column's 104 fingers (M7 alone has 88) set its width, and C_c's 5 x 5
units its height. The stretch row on the TIA's area, at most 20000 um2, is therefore out of reach
with this op-amp, and most of the block right of C_c is empty.

| pin | metal | where |
|---|---|---|
| inp | met2 | left of the pair, at the end of the stub from its lower gate strip |
| inn | met2 | left of the pair, at the end of the stub from its upper gate strip |
| out | met2 | right of C_c, at the end of the stub from its bottom plates |
| ibias | met3 | above M8's end of the bias column |
| vdd | met1 | the N-well ring's top strip |
| vss | met1 | the outer ptap ring's top strip |

## Routing

- tail leaves M5's bus on the pair's centre column and drops to the pair's source bus, and its well
  ring joins two columns over.
- d1 and d2 drop from the pair's drain buses to the mirror's on the columns either side of the
  tail's, the same length each. d2 goes on over the mirror to M6's gate and down the gap to C_c's top
  plates on their left side.
- out leaves M7's bus twice: right of the pair down to M6's drain, and at the far right down to C_c's
  bottom plates, so the bottom plates, which carry the larger capacitance to the substrate, are on
  the driven node. No out wire comes within 2 um of the pair, the inputs or d1.
- inp and inn leave the pair's gate strips to the left, away from out.

The block layer grew three things for the op-amp. An access keeps clear of the block's own wires and
vias on other nets, as it already kept clear of its instance's metal. A route puts a via at each of
its points where a wire of its net drawn earlier meets it on another metal. `guard` draws a ring
around chosen instances, ptap on the substrate net or ntap on another, and its pin may be the block's
port.

## Values after extraction

The op-amp rows, from the ol bench on the schematic and on the extracted ota. The schematic's figure
is from `signoff sim signoff/tia.toml ol --corner tt --schematic`, and the extracted ones from the
`signoff run signoff/tia.toml` of CI on a clean clone of 205f429, as are the area above and the
faults below.

| row | limit | schematic, tt | extracted, tt | extracted, ss_hot | extracted, ff_cold | extracted, least of 90 corners |
|---|---|---:|---:|---:|---:|---:|
| dc_gain, V/V | >= 3000 | 3800 | 3800 | 4009 | 3613 | 3248 (fs, 125 C, 1.62 V, high) |
| ugf, MHz | >= 5 | 8.48 | 8.30 | 6.59 | 10.40 | 6.46 (fs, 125 C, 1.62 V, high) |
| pm_ol, deg | >= 60 | 70.8 | 67.6 | 67.5 | 67.2 | 64.6 (ss, 27 C, 1.98 V, low) |

The extraction costs pm_ol 3.2 deg and the UGF 2 % at tt, and leaves the gain as it was.

## Wiring capacitance

The capacitance from each node to every other net, summed from the extracted netlists (`signoff
extract signoff/tia.toml ota ota_pair ota_mirror ota_m6 ota_bias ota_cc` on the GDS of 205f429,
which `python -m rhizogrid.couplings` reads, with each group's ports mapped to the op-amp's nets and
its substrate to vss). The groups' part is the capacitance inside the
five primitives, the block's the rest. Beside it, pm_ol and the UGF of the schematic at tt with that
node's whole capacitance added as one capacitor to vss (`signoff sim ... ol --corner tt --schematic`
on copies of the tree, run once while writing this and not kept).

| node | in the groups, fF | the block's own, fF | whole, fF | pm_ol, deg | UGF, MHz |
|---|---:|---:|---:|---:|---:|
| none (the schematic) | | | | 70.84 | 8.476 |
| d2 | 91.7 | 11.7 | 103.4 | 70.43 | 8.462 |
| out | 201.5 | 6.8 | 208.3 | 70.42 | 8.468 |
| d1 | 69.9 | 2.3 | 72.1 | 69.44 | 8.377 |
| tail | 324.7 | -18.2 | 306.5 | 70.31 | 8.548 |
| all four | | | | 67.97 | 8.435 |

d1, the mirror's gate, sets the mirror pole, and its capacitance moves pm_ol the most though it is
the smallest of the four. At out the 208 fF stands beside the 2 pF load. The block's own wiring adds
under 12 fF at any node. The tail reads 18 fF less in the block than in ota_pair alone: the pair's
well to the substrate is 116.6 fF there against 143.5 fF alone, with the N-well ring and the guard
rings around it. The four lumped capacitors give 67.97 deg against the extracted 67.59. The rest is
coupling between the nodes (d2 to inp 17.6 fF, d2 to out 5.2 fF beside C_c's 1.86 pF), which a
capacitor to vss does not stand for.

## Second measurements

Both at tt in tests/test_benches.py, on ota drawn and extracted by signoff in a copy of the tree (the
figures printed once from those tests at 205f429):

| figure | second measurement | found | agreement asked |
|---|---|---|---|
| ugf_mhz | gm1/(2 pi C_c), gm1 summed over the extracted pair's inp side at the operating point (106.8 uS), C_c from the extracted MiM units by the card and the wiring between d2 and out (1859.6 fF) | 9.14 against 8.30 MHz | 20 % |
| pm_ol_deg | Middlebrook's double injection at out, on the extracted ota | 67.57 against 67.59 deg | 2 deg |

## Faults

Each is a patch of cells/ota.spice, so that `make ota` redraws both views and signoff extracts the
faulty layout and simulates it. The figures are from the faults' own runs in that CI:

| fault | change | caught by | tt | ss_hot | ff_cold | 90 corners |
|---|---|---|---:|---:|---:|---:|
| cc_quarter | C_c's units 5 x 5 um, a quarter of the area | spec:pm_ol, deg | 34.2 | 34.6 | 32.7 | 29.5 to 38.7 |
| pair_lmin | M1 and M2 at L 0.35 um | spec:dc_gain, V/V | 1224 | 990 | 1300 | 387 to 2021 |

A quarter of the area gives 25.7 % of C_c by the card's formula, because the perimeter term shrinks
by half only. The extracted C_c, with the wiring from d2 to out, is 482.3 fF against 1859.6 fF, or
25.9 % (the fault's extracted netlist in that CI, read as the second measurement of the UGF reads
it). Under cc_quarter the UGF rises to 22.6 MHz at tt. Each
fault's build, `make ota` on a copy with its patch, took under 7 s on 2 CPUs (the README's table).

## Tests and runs

- tests/test_ota_block.py draws ota from cells/ota.spice in a temporary folder: the promises rule
  finds all 31 promises (three rings of the block, each row's ring and end dummies, C_c's 16
  dummies), the ports come in the subcircuit's order, out keeps 2 um from the pair, the inputs and d1,
  and d1 and d2 drop either side of the tail. It holds the reader's refusals and the two patches.
- tests/test_blocks.py holds the block layer's new parts: an access stepping off another net's wire
  to the nearest free track (either side), a via where a route meets its net's earlier wire and none
  where it meets another's, and each guard ring's spacing and refusals.

Not run: the crossings on the extracted op-amp beyond the 90 corners of the configuration, and
mismatch on it.
