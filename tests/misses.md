# Test cases that fail against the product

Some tests hold a figure that the product does not meet yet. Each of them is marked
`xfail(strict=True, raises=AssertionError)`, so CI stays green while it fails. The day it passes,
strict xfail turns CI red and its row comes out. Any other error in it, such as a crash or a refused
comparison, fails CI as in any other test.

| test id | what fails | why |
|---|---|---|
| tests/test_size_kit.py::test_fitted_p2_against_pz | The fitted p2 of the ol bench at tt is 41.3 MHz against 64.4 MHz from ngspice's .pz. It is 36 % under, not within 5 %. | .pz puts a third pole at 84.7 MHz, close to p2. Up to the UGF the two lag like one lower pole, so the two-pole, one-zero fit reads an effective p2. |
| tests/test_benches.py::test_loop_margin_whole_tia_with_the_opamp_input_in_beta | With beta from tia_fb, C_s and a biased copy of ota loading tia_fb's end, the whole-TIA margin at tt reads 73.1 deg against the Tian probe's 69.5 deg. The two are 3.6 deg apart, over the 3 deg the test allows. | In the H run vb drives the pair's tail, which bootstraps the pair's gate capacitance, so the op-amp's input does not load `in` as the copy in beta does. Beta from tia_fb and C_s alone agrees within 0.1 deg (test_loop_margin_against_the_whole_tia). |
| tests/test_size_kit.py::test_fitted_z_against_pz | The fitted z at tt is 37.3 MHz against 46.3 MHz, the lowest right-half-plane zero from .pz. It is 20 % under. | The fit's one zero also takes up the phase of that third pole and of a second right-half-plane zero at 134.5 MHz. |

The fitted p1 holds against .pz within 5 % (749.7 against 751.4 Hz in test_fitted_p1_against_pz). The
.pz deck folds each device's fingers into one instance of m, which is the same circuit, because with
separate fingers ngspice's pole search stalls and prints no usable list. The figures come from the
test's run of `rhizogrid size tia --rf 500k --cs 5p --vb 0.9` on the fits in tests/cases/fit.
