# Test cases that fail against the product

Some tests hold a figure that the product does not meet yet. Each of them is marked
`xfail(strict=True, raises=AssertionError)`, so CI stays green while it fails. The day it passes,
strict xfail turns CI red and its row comes out. Any other error in it, such as a crash or a refused
comparison, fails CI as in any other test.

| test id | what fails | why |
|---|---|---|
| tests/test_size_kit.py::test_fitted_p2_against_pz | The fitted p2 of the ol bench at tt is 35.2 MHz against 30.4 MHz from ngspice's .pz. It is 16 % over, not within 5 %. | .pz puts p2 in a complex pair (-185 +- j48.4 Mrad/s), which the two-pole, one-zero model cannot take, so the fit reads an effective p2. |
| tests/test_blocks.py::test_draw_takes_every_unit_count[1] and [2] | `tia_fb.draw` refuses a C_f of 1 or 2 units with "no free track from met3 ... to the left" (BlockError, so these two are marked `raises=BlockError`). `rhizogrid block` then exits 2 with that line and writes nothing. 3 to 9 units draw. | In one row of units the collector of the top plates spans a single channel, beside that channel's other tracks and its own via2. A new via2 on the collector would stand closer than via2.2 to that via2, and a met2 stub off it crosses the other tracks. Reaching the top plates through their own met2 track, with no new via, would draw it. The sizing gives 5 units, so tia_fb is not affected. |
| tests/test_size_kit.py::test_fitted_z_against_pz | The fitted z of the ol bench at tt is 102.7 MHz against .pz's first right-half-plane zero at 133.3 MHz (837 Mrad/s), 23 % under, not within 5 %. | .pz lists a second right-half-plane zero at 154.7 MHz (972 Mrad/s), close to the first, and the one-zero model lumps the two. Before the sizes of the device rows, .pz stopped with one zero in the left half-plane and no right-half-plane zero to hold the fit against. |

The fitted p1 holds against .pz within 5 % (2305 against 2307 Hz in test_fitted_p1_against_pz). The
.pz deck folds each device's fingers into one instance of m, which is the same circuit, because with
separate fingers ngspice's pole search stalls and prints no usable list. The figures come from the
test's run of `rhizogrid size tia --rf 500k --cs 5p --vb 0.9` on the fits in tests/cases/fit.
