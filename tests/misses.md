# Test cases that fail against the product

Each row: test id, what fails, why. A missed case is marked `xfail(strict=True)` so CI stays green
and the day it passes, strict xfail turns it red and the row comes out.

| test id | what fails | why |
|---|---|---|
| tests/test_size_kit.py::test_fitted_p2_against_pz | the fitted p2 of the ol bench at tt, 40.0 MHz, against 68.1 MHz from ngspice's .pz: 41 % under, not within 5 % | .pz puts the second stage's pole and the mirror's together as a pair at 68.1 MHz (-4.28e8 +- 1.3e7j rad/s); two poles there lag like one lower pole up to the UGF, so the two-pole, one-zero fit reads an effective p2. ngspice also warns that its pole-zero iteration limit was reached, so the list may be short |
| tests/test_size_kit.py::test_fitted_z_against_pz | the fitted z at tt, 42.9 MHz, against .pz's lowest right-half-plane zero, 51.7 MHz: 17 % under | the fit's one zero also takes up the phase of that pole pair and of a second right-half-plane zero near 199 MHz |

The fitted p1 holds against .pz within 5 % (test_fitted_p1_against_pz). Figures from the test's run of
`rhizogrid size tia --rf 500k --cs 5p --vb 0.9` on the fits of tests/cases/fit.
