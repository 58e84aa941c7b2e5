# Review table

One row for each finding of the design review (R1 to R9 and its two lower findings), with the test or run
that holds it (the architecture, section 13). A row is open until the part it guards exists and its test
passes in `make test`; the closing issue is the one that builds that part.

| id | finding | test or run that holds it | state | closing issue |
|---|---|---|---|---|
| R1 | Cutting C_c to a quarter cannot fail the TIA's loop margin: with 5 pF at `in` the loop crosses far below p2, so a faster op-amp raises that margin while the op-amp's own unity-gain margin collapses. | Locked row spec:pm_ol (ol.pm_ol_deg >= 60 deg, unity gain into 2 pF); `size` sets C_c from it; fault cc_quarter must fail spec:pm_ol, tried on the schematic first. | open | issue 4 (size tia) |
| R2 | The kit's res_xhigh_po in ngspice 45 has no thermal noise and no temperature coefficient, so the noise row would omit R_f's noise and Z_t at hot and cold would be off. | noise bench adds 4kT/R_f(T) in quadrature and zt prints the tc-corrected figure; a test holds the kit resistor's noise low against 4kT/R; one run against a noisy G-element injection. | open | issue 5 (benches) |
| R3 | CI on a 2-CPU machine would overrun: a pool of nproc workers is 4x slower there than on 8 cores, and each fault rebuilt everything. | README, "Stage times on 2 CPUs": one `.ci/run` on a fresh clone pinned by `taskset -c 0,1` took 67 s in all (2026-12-24); the fault pair_cut_spacing's `build` is `make pair`, which redraws the input pair alone. | closed by issue 2 (times to be taken again as cells are added) | issue 2 (layout library) |
| R4 | The project's own checks would run in pytest before build/ exists on a clean clone, and fail, skip or read stale files. | `make test` runs the unit tests, then `make tia`, then `signoff run signoff/tia.toml` whole, then prints signoff/pending; unit tests build their inputs in pytest's tmp_path; `make unit` fails when pytest collects no test. | closed by issue 2 | issue 2 (layout library) |
| R5 | laygo2 0.6.9 declares no dependencies but imports numpy, pyyaml and matplotlib; without them the backend chooser would fall back silently and CI would never run laygo2. | tests/test_deps.py: the installed package's requires() names the pins beside laygo2==0.6.9; with laygo2 blocked the chooser raises BackendError; with yaml blocked the ModuleNotFoundError for yaml is raised as it is, with no fallback. The XOR of both backends comes with the fallback. | closed by issue 2 | issue 2 (layout library) |
| R6 | A slew step of 0.6 to 1.2 V drives the lvt pair out of its input range at ff_cold, so the tail leaves saturation and the measure times a starved tail. | `size` prints the input common-mode range per corner and refuses V_b outside it; the slew bench steps 0.5 to 1.0 V, inside the range at every corner. | open | issue 4 (size tia) |
| R7 | Z_t peaking cannot serve as the second phase-margin measurement: Z_f's own pole lies at or below the loop crossover, so peaking hides a poor margin. | AC on vb of the whole TIA gives H = (1/beta) T/(1+T); T = H beta/(1 - H beta) with beta from tia_fb, C_s and the op-amp's input capacitance; its margin agrees with the Tian probe's within 3 deg. | open | issue 5 (benches) |
| R8 | The promises rule knew only MOS dummies, while resarray promises poly dummies and capmim MiM dummies, and a plain union of promises checks the wrong place and net inside a block. | checks/promises.py: one recogniser per dummy and ring kind; a block's promises built per instance with its transform and net mapping; a missing, broken or garbled promise fails. | open | later issue: the promises rule (the architecture, section 12, step 4) |
| R9 | The lvt pair's mismatch (10.89 mV um) puts 3 sigma over the offset budget at W/L = 40/1, and a longer L eats the tail's headroom. | `size` starts from the offset budget (W L >= about 120 um2 per side at L near 1 um) and checks tail headroom at ff_cold; row spec:offset (3 sigma of 40 samples); the Pelgrom estimate against the 40-sample figure. `make pair` already draws 120 um2 per side at L 1 um. | open | issue 4 (size tia) |
| V_A | Under eq. 1 of *Cryogenic transimpedance amplifier for micromechanical capacitive sensors* (Sec. III.A), I_D/g_ds = V_A + V_DS, so a V_A cross-check must subtract V_DS. | fit test: V_A against I_D/g_ds - \|V_DS\| from ngspice's operating point, within 25 %. | open | issue 3 (fit) |
| p2 fit | Reading p2 at the -135 deg point is biased by the Miller right-half-plane zero. | `size` fits a two-pole, one-zero model to the AC response: a synthetic response recovered within 1 %, and the written netlist's fit against ngspice's .pz within 5 % at tt. | open | issue 4 (size tia) |

Cases of the second review of the plan (its own document, *Second review of the plan: R_f's temperature
coefficient in the noise and loop benches*, holds the runs):

| id | case | test or run that holds it | state | closing issue |
|---|---|---|---|---|
| S1 | The noise bench refers the op-amp's noise through the simulated R_f (574 kOhm at ss_hot) instead of R_f(T) (about 439 kOhm), so a hot miss passes. | Macro-model run at ss_hot (the noise deck of the second review's cases): 0.306 pA/rtHz as planned against 0.327 with R_f(T); the G-element fix gives 0.327. Rule for the bench: a noiseless G-element of 1/R_f(T) - 1/R_f,sim between in and out in the in_sim run. | holds; the bench is not built yet, the rule stands in its pending row (spec:noise) | issue 5 (benches) |
| S2 | The loop bench measures the margin with the simulated R_f and reads high when hot. | Macro-model run at ss_hot (the loop deck of the second review's cases): 60.6 deg as planned against 55.5 with R_f(T), by Tian probe, broken loop and the whole-TIA method alike. Rule for the bench: the same G-element across tia_fb in the Tian run and in both whole-TIA runs. | holds; the bench is not built yet, the rule stands in its pending row (spec:pm) | issue 5 (benches) |

R4, R5 and R3 close with issue 2's `make test` passing in CI. The open rows' tests do not exist yet; none
of them was run.
