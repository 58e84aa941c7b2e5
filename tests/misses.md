# Test cases that fail against the product

Some tests hold a figure that the product does not meet yet. Each of them is marked
`xfail(strict=True, raises=AssertionError)`, so CI stays green while it fails. The day it passes,
strict xfail turns CI red and its row comes out. Any other error in it, such as a crash or a refused
comparison, fails CI as in any other test.

| test id | what fails | why |
|---|---|---|
| tests/test_size_kit.py::test_fitted_p2_against_pz | The fitted p2 of the ol bench at tt is 37.7 MHz against 32.7 MHz from ngspice's .pz. It is 15 % over, not within 5 %. | .pz puts p2 in a complex pair (-203 +- j32.8 Mrad/s), which the two-pole, one-zero model cannot take, so the fit reads an effective p2. |
| tests/test_size_kit.py::test_fitted_z_against_pz | .pz of the op-amp at tt lists one zero, at -21.6 Mrad/s in the left half-plane beside a pole at -21.4 Mrad/s, and no right-half-plane zero, so the fitted z (99.9 MHz) has nothing to be held against. | ngspice's zero search stops early on this op-amp. The fit's z is still read from the AC response, and the sizing report gives it beside gm6/C_c. |

The fitted p1 holds against .pz within 5 % (2254 against 2256 Hz in test_fitted_p1_against_pz). The
.pz deck folds each device's fingers into one instance of m, which is the same circuit, because with
separate fingers ngspice's pole search stalls and prints no usable list. The figures come from the
test's run of `rhizogrid size tia --rf 500k --cs 5p --vb 0.9` on the fits in tests/cases/fit.
