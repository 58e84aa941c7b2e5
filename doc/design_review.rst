Design review table
===================

Each row is a finding of a review of the TIA's design: the plan's first review (R1 to R9, V_A and
p2 fit), its second review (S1, S2), the review of the layout step and the schematic's benches (L1 to
L5, B1 to B4, M1, C1 to C3), the crossings' own run (C4), the review of the project's own tests (T1 to
T3), the extraction of the op-amp's device rows (D1), the leftovers of the style pass (P1 to P5) and
the fifth review, of the code that came with the crossings and the device rows (F1 to F5), and the
TIA's extraction (X1 to X4).
A finding is *high*
where it lets a binding row or a fault pass that should fail, *medium* where a check or a budget
would fail, skip or run on the wrong thing with no wrong figure signed off, and *low* where a reported
figure that gates no row would be off. A row stays open until the part it guards is built and its
test or run passes in ``make test``. The study behind S1, S2 and B4 is *R_f's temperature coefficient
in the noise and loop benches*, and the run behind M1 is *Offset over mismatch samples*.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 23 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - C_c cut to a quarter cannot fail the TIA's loop margin: with 5 pF at ``in`` the loop crosses far
       below p2, so a faster op-amp raises that margin while its own unity-gain margin falls to about
       30 deg.
     - high
     - Locked row pm_ol (op-amp in unity gain into 2 pF, >= 60 deg). ``size`` sets C_c for GBW, then
       M6's current for p2 and z at multiples of GB (*Sizing of the TIA*, Procedure), refuses a design
       whose predicted margin is under 60 deg, and prints ngspice's margin at the ol bench beside it.
     - Fault cc_quarter must fail spec:pm_ol. Tried on the schematic with ``signoff sim`` (ol and
       loop, three corners) on a copy whose seven C_c units were cut to a quarter of their
       capacitance each (10 um squares to 4.925 um): pm_ol_deg fell from 67.7 / 67.9 / 66.5 deg to
       15.6 / 19.0 / 9.2 deg (tt, ss_hot, ff_cold), while the loop's pm_deg rose from 69.5 / 67.3 /
       69.5 to 72.8 / 71.3 / 73.1 deg. The [[fault]] entry cc_quarter patches cells/ota.spice to
       units of 5 x 5 um, and on the extracted op-amp pm_ol falls to 29.5 to 38.7 deg over the 90
       corners (*The op-amp's layout*).
     - holds
   * - R2
     - The kit's res_xhigh_po in ngspice 45 has no thermal noise and no temperature coefficient: the
       noise row would leave out R_f's 0.18 to 0.22 pA/rtHz, and Z_t is off when hot or cold.
     - high
     - noise adds 4kT/R_f(T) in quadrature, and zt prints the tc-corrected figure, R_f(T) from the card's
       tc1 and tc2.
     - ``tests/test_benches.py``: ``test_kit_resistor_makes_no_thermal_noise`` (tia_fb under a tenth of
       sqrt(4kTR) at 1 kHz); ``test_in_pa_against_a_noisy_plain_resistor`` (in_pa within 3 % of one
       .noise run with R_f(T)'s noise from a plain resistor through a G-element);
       ``test_zt_against_rf_and_cf_by_formula``.
     - holds on the schematic (``make unit``). On the extracted TIA the same correction runs in
       ``signoff run`` at every corner, with no second measurement there
   * - R3
     - CI on 2 CPUs would run past 60 min: a pool of nproc workers is 4x slower there than on 8 cores,
       and each fault rebuilt everything.
     - medium
     - Budgets are set on 2 CPUs, and each fault's build remakes only what its patch touches (pair_cut_spacing:
       ``make pair``).
     - README, stage times: ``.ci/run`` on a fresh clone pinned to 2 CPUs.
     - holds for the pair and mirror, and is taken again as cells are added
   * - R4
     - The project's own checks would run in pytest before build/ exists on a clean clone, and fail,
       skip or read stale files.
     - medium
     - ``make test`` runs the unit tests (inputs built in temporary folders), then ``make tia``, then
       ``signoff run``; own checks on built views come after it.
     - ``make test`` in ``.ci/run`` on a clean clone. ``make unit`` fails when pytest collects nothing.
     - holds (no own check on built views exists yet)
   * - R5
     - laygo2 0.6.9 declares no dependencies but imports numpy, pyyaml and matplotlib: without them the
       chooser would fall back silently and CI would never run laygo2.
     - medium
     - numpy, pyyaml and matplotlib are pinned beside laygo2, and only laygo2 itself missing counts as an
       absent backend.
     - ``tests/test_deps.py``: requirements, laygo2 blocked gives BackendError, yaml blocked is raised
       as it is. The XOR of both backends comes with the fallback.
     - holds. The XOR is open until the fallback exists
   * - R6
     - A slew step of 0.6 to 1.2 V drives the lvt pair out of its input range at ff_cold: the tail
       leaves saturation and the measure times a starved tail.
     - medium
     - ``size`` prints the input common-mode range per corner and refuses V_b outside it. The slew step
       is 0.5 to 1.0 V.
     - ``tests/test_size_input.py``, ``test_vb_above_the_input_range_refused_with_the_range`` (1.2 V
       refused with the range, nothing written); ``tests/test_size_kit.py``,
       ``test_written_tia_in_saturation_inside_the_range`` (every finger saturated and ``in`` inside
       the printed range at tt, ss and ff); the slew bench steps 0.5 to 1.0 V, inside the range at
       every corner, and ``tests/test_benches.py``, ``test_slew_against_tail_current_over_cc``.
     - holds on the schematic
   * - R7
     - Z_t peaking cannot be the second phase-margin measurement: Z_f's own pole lies at or below the
       crossover, so a 47 deg loop shows no peaking.
     - high
     - Second measurement on the whole TIA: H = v(out)/v(vb), beta from tia_fb with C_s and the op-amp's
       input capacitance, T = H beta / (1 - H beta).
     - ``tests/test_benches.py``, ``test_loop_margin_against_the_whole_tia``: within 3 deg of the
       Tian probe at tt, with beta from tia_fb and C_s alone. With the op-amp's input in beta too (a
       biased copy of ota loading tia_fb's end), the method reads about 4 deg
       over the probe: a listed miss (``test_loop_margin_whole_tia_with_the_opamp_input_in_beta``),
       since in the H run vb drives the pair's tail and so bootstraps its gate capacitance.
     - holds on the schematic without the op-amp's input in beta, and on the extracted TIA with it:
       ``test_extracted_loop_margin_against_the_whole_tia`` reads 77.8 against the probe's 75.3 deg
       at tt (beta from the extracted tia_fb, C_s and an extracted op-amp's input, *The TIA's layout*)
   * - R8
     - The promises rule knew only MOS dummies, while resarray promises poly dummies and capmim MiM
       dummies, and a plain union of promises checks the wrong place and net inside a block.
     - medium
     - One recogniser per dummy and ring kind (``rhizogrid check promises``). Every promise carries
       a box, and a block's file lists its instances, whose transform moves the boxes and whose own
       port labels give the nets, so a primitive placed twice is checked twice.
     - ``tests/test_promises_rule.py``: each kind found as drawn; a ring with a 5 nm gap, of the
       wrong implant, in or out of the wrong well, or bare of contacts on a side; a MOS dummy with
       its gate cut off or removed; a poly dummy with a head untied or removed; a MiM dummy with its
       top plate floating or removed; a diffpair placed twice, once mirrored, with the dummy removed
       from either instance; a missing GDS, a missing or garbled file, a kind not known. ``make
       check`` runs the rule on every primitive that ``make tia`` and ``make prims`` build.
     - holds (``make unit``, ``make check``). A block placed in a block is read through it: ``make
       check`` finds the TIA's 51 promises, and ``tests/test_tia_block.py`` finds a ring missing inside
       the placed op-amp and refuses a placed block or its primitive moved in a file. The twice-placed
       case is the test's own
   * - R9
     - The lvt pair's mismatch (10.89 mV um) puts 3 sigma over the offset budget at W/L = 40/1, and a
       longer L eats the tail's headroom.
     - high
     - The pair's area comes first, from an offset budget for the pair and the mirror together, at
       L = 4 um, the longest fitted L (at a fixed GB it needs the least gm1, so the least second-stage
       current for the Miller zero). ``size`` checks the tail's headroom at every corner through the
       input range. The budget and the area it gives are in *Sizing of the TIA*, Procedure.
     - ``tests/test_size_design.py``, ``test_design_pair_meets_the_offset_budget_by_pelgrom``; the
       offset row (3 sigma of 40 samples) met on the schematic at every corner, and
       ``tests/test_benches.py``, ``test_offset_sigma_against_pelgrom`` (within a factor of 2). ``make
       pair`` still draws the guess from before the sizing, to be redrawn with the op-amp's layout.
     - holds on the schematic and on the extracted TIA (-4.68 to 3.64 mV over 40 samples at tt, *The
       TIA's layout*)
   * - V_A
     - Under eq. 1 of *Cryogenic transimpedance amplifier for micromechanical capacitive sensors*
       (Sec. III.A), I_D/g_ds = V_A + V_DS, so a V_A cross-check that does not subtract V_DS is off.
     - low
     - The cross-check subtracts \|V_DS\|.
     - ``tests/test_fit_kit.py``, ``test_va_against_id_over_gds``: the V_A of ``rhizogrid fit`` against
       I_D/g_ds - \|V_DS\| from ngspice's operating point at the tangent's bias, within 25 %, for each of
       the five devices at tt and L = 1 um.
     - holds (``make unit``)
   * - p2 fit
     - Reading p2 at the -135 deg point is biased by the Miller right-half-plane zero.
     - low
     - ``size`` fits a two-pole, one-zero model to the AC response.
     - ``tests/test_size_design.py``, ``test_pole_fit_recovers_synthetic_response`` (within 1 %);
       ``tests/test_size_kit.py``, the written netlist's fit against ngspice's .pz within 5 % at tt:
       p1 holds, p2 and z are listed misses (*Test cases that fail against the product*: .pz has a
       third pole close to p2, which a two-pole, one-zero model lumps with it).
     - p1 holds. p2 and z are listed misses
   * - S1
     - The noise bench refers the op-amp's noise through the simulated R_f (574 kOhm at ss_hot), not
       R_f(T) (about 439 kOhm), so a hot miss passes: 0.306 pA/rtHz uncorrected against 0.327.
     - high
     - The in_sim run carries a noiseless G-element of 1/R_f(T) - 1/R_f,sim between in and out.
     - Macro-model run at ss_hot (``tests/cases/review7/noise_rf_tc.sp``). The noise bench carries the
       rule (its .noise run has the G-element, R_f,sim from its own low-frequency Z_t);
       ``test_in_pa_against_a_noisy_plain_resistor`` holds it at tt.
     - holds on the schematic
   * - S2
     - The loop bench measures the margin with the simulated R_f and reads 5 deg high when hot: 60.6 deg
       uncorrected against 55.5.
     - high
     - The same G-element across tia_fb in the Tian run and in both runs of the whole-TIA method.
     - Macro-model run at ss_hot (``tests/cases/review7/loop_rf_tc.sp``). The loop bench carries the
       rule in both Tian copies, and ``test_loop_margin_against_the_whole_tia`` puts the same
       G-element in its H and beta runs.
     - holds on the schematic
   * - L1
     - nfet_01v8_lvt, which the sized op-amp uses for M3, M4 and M6, has no layout template:
       ``rhizogrid prim mirror --device nfet_01v8_lvt`` stops in a KeyError traceback (exit 1).
     - medium
     - The nfet_01v8_lvt template, with lvtn over its gates and L of 0.35 um or more (poly.1b, though
       its models start at 0.15 um). A kit device with no template, such as pfet_01v8_hvt, is refused
       with exit 2 and no file.
     - ``test_cli_input.py`` and ``test_row.py``; the variants mr_nlvt_11, row_nlvt, row_nlvt_min and
       row_nlvt_gp in ``signoff run signoff/prims.toml``, and ota_mirror and ota_m6 in
       ``signoff/tia.toml``.
     - holds
   * - L2
     - No primitive draws M7 (56 fingers of 9.885 um at L 2 um), M6 or the bias column. M3 and M4 are
       written with one finger while the row primitive refuses an odd nf, so the schematic and the
       layout cannot agree device for device.
     - medium
     - ``rhizogrid prim row``. ``size`` writes finger counts the rows draw, M5, M7 and M8 at one finger
       width, and each finger's junction areas, and ``rhizogrid groups`` draws the five groups from
       cells/ota.spice with their own subcircuits (*The op-amp's device rows*). ``make ota`` places
       and routes them as the op-amp (*The op-amp's layout*).
     - ``test_groups.py``, ``test_row.py``, ``test_ota_block.py``; drc, lvs and pex of ota_pair,
       ota_mirror, ota_m6, ota_bias, ota_cc and ota in ``signoff run signoff/tia.toml``.
     - holds
   * - D1
     - The sized pair, extracted, coupled da to s with 27.2 fF and db to s with 19.4 fF: both drain
       buses lay on one side of the source bus. ABBA repeated also gave A's gate strip two units more
       than B's (ga to b 16.4 against 15.9 fF).
     - low
     - The row puts the source bus between the drains, each beside its own gate's bar, and the pair is
       drawn in blocks of ABBABAAB, which end on B. Now 27.01 against 27.01 fF and 16.25 against
       16.30 fF.
     - ``signoff extract`` of ota_pair and ``python -m rhizogrid.couplings`` (*The op-amp's device
       rows*), run once.
     - holds
   * - L3
     - Nothing assembles a block: export places only templates of rectangles, via stacks stop at met3,
       routing grids exist per row, and there are no top-level pins or ties.
     - medium
     - rhizogrid/layout/blocks/: primitives placed as subcells, a block grid on met2 to met4 with via2
       and via3, pins and substrate ties in the top cell; the promises rule per instance. tia_fb is
       the first block (*The feedback network's layout*).
     - ``tests/test_blocks.py``; ``signoff run signoff/tia.toml`` passes tia_fb in drc, lvs and pex
       and holds its R_f and C_f after extraction (fb_rf, fb_cf), and passes ota and judges its three
       rows on its extracted netlist; ``make check`` finds every promise of tia_fb and ota per
       instance.
     - holds for tia_fb and ota. tia is not placed yet
   * - L4
     - A fault that must fail a specification row needs an extracted netlist, and signoff extracts none
       when a layout's ports are shorted (R_f with a and b shorted), or may refuse one whose sizes
       differ from the schematic.
     - high
     - ota, tia_fb and tia are drawn from the committed ``cells/*.spice``. cc_quarter and pair_lmin patch
       that source and remake both views. On the schematic, C_c of 2 units gives pm_ol 18.5 to
       25.4 deg and L 0.35 um gives 555 to 887 V/V (the review's runs).
     - The [[fault]] entries cc_quarter (caught by spec:pm_ol, 29.5 to 38.7 deg) and pair_lmin
       (caught by spec:dc_gain, 387 to 2021 V/V), whose build ``make ota top`` redraws both views of the
       op-amp and the TIA that places it; ``signoff run signoff/tia.toml --only faults``.
     - holds
   * - L5
     - rf_short_zt as a full a-b short cannot fail Z_t, for the reason of L4.
     - high
     - rf_short_lvs shorts a to b in the layout (lvs fails), and rf_short_zt straps half of R_f's segments
       in the layout only (Z_t about 250 kOhm), which lvs does not see and zt does.
     - The [[fault]] entries rf_short_lvs (with tia_fb's layout: caught by lvs, "the ports a and b are
       shorted") and rf_short_zt (with the TIA's layout, built by ``make tia_fb top``).
     - holds. rf_short_zt fails spec:zt at all 90 corners (211.4 to 292.3 kOhm, *The TIA's layout*).
       The premise that lvs does not see it is wrong (X2), which leaves the catch by Z_t as it is
   * - B1
     - The loop bench built its loop from ota and tia_fb and never used the tia cell: a copy of
       cells/tia.spice with the op-amp's inputs swapped (positive feedback) still printed pm_deg =
       69.5 at tt.
     - high
     - ``size`` writes tia with the pin fb, tia_fb's output end. The loop bench puts its Tian probe
       between out and fb of two tia copies, and every other bench joins fb to out. The loop is void
       unless both copies hold out within 50 mV of vb. The locked rows name the cell their bench must
       hold, and signoff refuses a bench that does not.
     - ``tests/test_benches.py``, ``test_tia_with_swapped_inputs_fails_loop_and_op`` (the patch
       ``tests/cases/tia_inputs_swapped.patch`` on a copy: loop and op void, and without it pm is 69.5 deg);
       ``test_loop_margin_against_the_whole_tia``; ``tests/test_tia_block.py``,
       ``test_draw_takes_swapped_inputs`` (the layout joins the inputs as cells/tia.spice does).
     - holds on the schematic, and the loop bench runs on the extracted tia as drawn
   * - B2
     - The op bench passed idd with the output at the rail: 23.8 uA on the miswired copy of B1.
     - high
     - op is void (an error line, no figure) unless \|V(out) - V(vb)\| < 50 mV.
     - ``test_tia_with_swapped_inputs_fails_loop_and_op``.
     - holds on the schematic
   * - B3
     - pm_ol was read with the loop broken at inn, where out does not drive inn's gate: 67.7 / 67.9 /
       66.5 deg against 66.6 / 66.7 / 65.3 deg from a closed follower with a probe.
     - high
     - ugf_mhz and pm_ol_deg are read in a closed follower with a Tian probe between out and inn. The
       DC gain is measured as before.
     - ``tests/test_benches.py``, ``test_pm_ol_against_middlebrook`` (Middlebrook's double injection
       at tt, within 2 deg: 66.56 against 66.58 deg); ``test_ugf_against_gm1_over_cc``.
     - holds on the schematic
   * - B4
     - The R_f temperature correction rests on the combined library, which puts res_xhigh_po's tc1 and
       tc2 on a .model card that ngspice ignores for an r= expression. Under libs.tech/ngspice the
       same resistor moves 12 % from 25 to 125 C, so a change of library would apply the coefficient
       twice.
     - high
     - The correction is written once (``benches/rf_temperature.inc``, included by loop, zt and noise),
       and the run stops with an error when R_f,sim at the corner and at 25 C differ by more than
       0.5 %. The reason is corrected in *R_f's temperature coefficient in the noise and loop
       benches*.
     - ``tests/test_benches.py``, ``test_rf_correction_stops_when_the_library_moves_rf`` (tia_fb's
       segments as plain resistors with tc1: 26 % and 0.55 % stop loop, zt and noise at ss_hot,
       0.45 % runs); ``test_rf_correction_runs_on_the_kit_resistor`` (zt at ss_hot and ff_cold).
     - holds
   * - M1
     - Offset at 300 samples: 298 operating points needed gmin stepping and sample 245 ended in an
       Error line in a resistor body's expression, so signoff voided the whole row.
     - medium
     - The offset bench starts its operating point near the solution (.nodeset on in, out and the
       op-amp's tail, d1 and d2), so every sample converges directly. Its reltol is 1e-5: at the
       default, a sample's offset landed up to 0.12 mV from the solution, depending on the start.
       ``make mc N=200`` runs the bench over N samples and writes *Offset over mismatch samples*.
     - ``make mc N=300`` at tt, not in CI: 300 values, no operating point stepped.
       ``tests/test_mismatch.py`` holds the report's reader and statistics.
     - holds on the schematic, and on the extracted TIA, whose netlist keeps the op-amp's labelled
       tail, d1 and d2 (xota_tail, xota_d1, xota_d2), so the .nodeset reaches them: signoff's 40
       samples at tt gave 40 values
   * - C1
     - R_f(T) spreads 2.0:1 over the crossings against the Z_t row's 1.5:1: 338 kOhm at 125 C with res
       low, 670 kOhm at -40 C with res high, 390 kOhm at tt and 125 C.
     - high
     - No nominal res_xhigh_po value fits, and no mend of the op-amp moves R_f. *Crossings of the
       TIA* weighs a trim (no value fits a res-high die) and a composite with the kit's n+
       diffusion resistor (422 to 581 kOhm over the crossings with an ideal op-amp). The composite is
       favoured but not built, because the benches' R_f correction and noise sum must first split R_f
       into its two parts. The 45 crossings that miss Z_t are rows of signoff/pending.
     - ``make crossings`` (*Crossings of the TIA*, On the schematic): Z_t misses at every crossing
       of -40 C with res high (662.9 to 663.5 kOhm), 125 C with res typical (388.0 kOhm) and 125 C
       with res low (337.0 kOhm), and at no other. On the extracted TIA (On the extracted TIA) the
       same 45 miss, within 0.08 kOhm of those figures.
     - open: listed with its numbers
   * - C2
     - The loop margin falls to 56.5 to 58.8 deg at 125 C with res and cap low (C_c low, and R_f(T)
       low moves the feedback zero up), and to 57.2 deg at ff, 125 C and 1.62 V.
     - high
     - ``size`` holds the loop margin at ff, 125 C with res and cap low too (*Sizing of the TIA*, step
       6), which takes C_f at 5 units. The pair's higher gm1 (C3's mend) moves the loop's crossing
       up, where C_f's zero leads more.
     - ``make crossings``: the loop margin is at least 68.0 deg over all 135 crossings, 68.1 deg at
       1.8 V and 68.2 deg at ff, 125 C, 1.62 V with cap low. ``test_cf_for_the_hot_corner``.
     - holds on the schematic and on the extracted TIA (at least 66.7 deg over all 135 crossings, 71.8
       deg over the 90 held). Each crossing where every row holds is a corner of signoff/tia.toml
   * - C3
     - At 1.62 V, -40 C and slow PMOS the tail source leaves saturation (V_DS 11 to 67 mV against
       V_dsat 117 mV): UGF down to 1.95 MHz, loop margin 48 deg, PSRR 18.7 dB.
     - high
     - ``size`` checks the tail's headroom, V_DD - V_b - V_SG1 - V_dsat5, at 1.62 V at ss and sf at
       -40 C, and shortens and widens the pair and widens M5 until it holds (*Sizing of the TIA*,
       step 1): the pair at L 1 um in weak inversion, M5 at 8 fingers, the mirror at 0.2 V for the
       gain. At sf it cannot hold, by 45 mV by the formula, and the step says so.
     - ``test_tail_headroom_against_the_operating_point_at_ss_cold`` (the formula against ngspice's
       V_SG1, V_DS5 and V_dsat5). ``make crossings``: headroom 37.4 mV at ss, -40 C, 1.62 V and -10.6
       mV at sf, where PSRR (stretch) reads 31.2 to 33.6 dB and every binding row holds (UGF 7.31 MHz
       or more).
     - holds at ss. At sf the tail is in triode by 10.6 mV (10.8 mV extracted), a stretch miss only
   * - C4
     - At ss, 27 C and 1.98 V the zt bench read 0.005 kOhm and the loop bench found no crossing: after
       ``alterparam`` and ``reset`` the operating point settled with ``in`` near 224 kV. The same deck
       converged without signoff's ngspice start-up file.
     - medium
     - zt, loop and noise set a ``.nodeset`` at V_b on ``in`` and ``out`` of each TIA copy.
     - ``test_benches_hold_their_operating_point_after_reset_at_ss_27c_1v98``, which fails on the
       decks without the ``.nodeset``.
     - holds
   * - T1
     - pytest.approx keeps an absolute tolerance of 1e-12 beside the relative one, so the tests'
       comparisons of a MiM unit, of e_n^2 and of the TIA's noise current passed whatever the value
       (8 fF against 9.245 fF at 1e-4).
     - medium
     - Those figures are compared in fF, pA, pA^2/Hz and nV^2/Hz. A guard in place of pytest.approx
       refuses any comparison of a figure under 1e-9 without an absolute tolerance, and the listed
       misses now count only an AssertionError as their miss.
     - ``tests/test_approx_guard.py``. Every test in ``make unit`` runs through the guard.
     - holds
   * - T2
     - A mutation run on 9def853: 9 of 20 mutants survived ``make unit`` and 2 were killed only by an
       error in a fixture. Among them were the output sweep's column per L, the worst op-amp margin
       picked by max, the offset budget's factor of 2, omega taken as f in the TIA's noise, the MiM
       dw without its m-to-um factor, ss and ff passives swapped, the ring's top contacts, a MOS
       dummy with more gates than promised, an unlabelled port, resarray's lmin against the whole
       length and ``size --cl`` not held positive.
     - medium
     - A test for each, on the figure or message that changes.
     - ``test_each_length_reads_its_own_output_columns``, ``test_design_worst_margins_are_the_least``,
       ``test_design_pair_meets_the_offset_budget_by_pelgrom``, ``test_tia_noise_with_the_opamp_by_hand``,
       ``test_group_value_by_card_by_formula_and_by_ngspice``,
       ``test_unit_at_the_slow_and_fast_corners_by_hand``, ``test_ring_without_contacts_on_one_side_fails``,
       ``test_mos_dummy_with_more_gates_than_promised_fails``, ``test_ring_whose_port_has_no_label_fails``,
       ``test_res_segment_under_lmin_though_the_whole_is_over_it`` and the ``--cl`` rows of
       ``test_bad_input_exit_2_nothing_written``. Each failed once on a copy with its mutant.
     - holds
   * - T3
     - A second mutation run, 26 new mutants on the work tree after T2's tests: 6 killed by an
       assertion, 1 only by a crash, 19 survived. The survivors were boundary checks (a repeated
       voltage step, a zero current in saturation, the pair's overdrive under the fit window, one
       mismatch sample, V_b at or under 0 V, a dummy of no gate), figures nothing compared (the fit
       table's K column, the UGF between grid points, C_f in the noise sum, the saturation margins,
       a corner's .temp, the G suffix, the C_c floor's unit) and the promises rule's MiM bottom plate,
       MOS source tie, mirror flag and source/drain split.
     - medium
     - A test for each, and the pole fit's garbled-response test now matches each refusal's message.
       The pair's fit-window check went with the sizing's move to a weak-inversion pair (C3), and its
       test with it.
     - In ``test_squarelaw.py``, ``test_fit_input.py``, ``test_size_design.py``, ``test_kit.py``,
       ``test_size_input.py``, ``test_mismatch.py``, ``test_cli_input.py``, ``test_promises.py`` and
       ``test_promises_rule.py``. Each failed once on a copy with its mutant.
     - holds
   * - P1
     - The side strips of every ring took a bare 200 nm cut inset that no rule set, while the long
       strips took theirs from licon.7 and li.5.
     - low
     - The inset is the one the cut spacing asks across the seam with a long strip: ct.2 and licon.2
       less the two 60 nm enclosures (m1.5, licon.5c), 70 nm. Every ring with side strips gains cuts
       at their ends. No other layer changes.
     - ``test_side_strip_inset_from_the_rules`` and
       ``test_side_strip_cuts_sit_the_inset_from_the_long_strips``. ``signoff run
       signoff/prims.toml`` (drc) and ``signoff run signoff/tia.toml`` (drc, lvs, pex).
     - holds
   * - P2
     - The fit plots' titles typed \|V_DS\| 0.9 V and the overdrives 0.1, 0.2 and 0.3 V.
     - low
     - The titles take the sweep's constants.
     - ``test_plot_titles_follow_the_sweep``
     - holds
   * - P3
     - The fit report took W, the sweep, the corners and the run from the first fit only, so it listed
       the PMOS fits' cold corners for the NMOS fit too.
     - low
     - Each fit's W and corners go in its own row. Fits of two sweeps or two runs are refused (exit 2,
       no file).
     - ``test_fit_report_gives_each_fit_its_own_w`` and the refusal tests beside it
     - holds
   * - P4
     - The sizing's I6 loop returned the value from before its convergence test, within 1e-9 of the
       settled one.
     - low
     - It returns the settled value. The cells are unchanged.
     - ``test_m6_current_by_hand``
     - holds
   * - P5
     - ``prim resarray`` said "over 1 segments" and offered fewer segments for one, and the review decks
       named their uncorrected figures after the plan.
     - low
     - One segment reads as one and is offered a wider --w. The deck figures are named for R_f flat in
       temperature.
     - ``test_res_one_segment_reads_as_one``. Both decks run before and after, their values equal.
     - holds
   * - F1
     - The row imported the views writer inside a function, because the writer imported the row.
     - low
     - The writer keeps what every primitive shares (subcircuit, header, the three files). The MOS
       row's netlist and view writing moved into the row. The op-amp's groups, which imported the
       primitives inside five functions for no circle, import them at the top, so no import in the
       layout sits in a function.
     - ``test_no_import_inside_a_function_of_the_layout``
     - holds
   * - F2
     - The box that a guard ring is drawn around moved each instance by its origin but did not turn
       it, so the body ring's rotated side strips were placed wrong in the box. The guard ring stood
       2.7 to 12.1 um farther out on the right than on the other three sides.
     - low
     - The box turns each instance as the GDS places it. dp_nfet_min_gn goes from 74.94 to 55.81 um2,
       mr_pfet_112_gp from 213.34 to 194.71, row_nlvt_gp from 61.74 to 47.40 and rpo_20k_w141_gn from
       361.11 to 176.24. mim_11_u2_gp has no rotated instance inside its guard ring and is unchanged.
     - ``test_design_box_turns_a_rotated_instance`` and ``test_guard_ring_gap_equal_on_four_sides``
       (every ``make prims`` variant with ``--ring``). ``signoff run signoff/prims.toml`` (drc, lvs,
       pex).
     - holds
   * - F3
     - The command line repeated the row's two refusals (no template, an lvtn gate under poly.1b) in
       its own words.
     - low
     - The command line calls the row's check before W and L are checked against the kit's bins, and
       the tests hold the row's wording.
     - ``test_device_without_a_template``, ``test_every_kit_device_without_a_template_is_refused``,
       ``test_lvtn_gate_just_under_poly_1b`` and ``test_l_just_under_the_kit_bins``
     - holds
   * - F4
     - A ptap guard ring around the resistor array met the array's substrate ring only through the
       substrate, so the promises rule found its tap off the port's net (a listed miss).
     - medium
     - A met1 strap joins the two rings, as in the one-device row. The new variant rpo_20k_w141_gp
       draws it in the primitives' sign-off.
     - ``test_ptap_guard_ring_on_the_substrate_net``, no longer a listed miss. ``make check`` and
       ``signoff run signoff/prims.toml`` on rpo_20k_w141_gp.
     - holds
   * - F5
     - Mutants of the code that came with the crossings and the device rows passed every unit test:
       an output's bulk on another net than the diode's, a corner of the configuration taken as a
       crossing at another temperature, a crossing with a binding row not printed or not measured
       counted as held, M6 and C1 from the first guess of I6, a headroom shortfall printed with its
       sign, junction values under swapped keys, every fit with the first fit's corners, a wider
       --w offered only below the narrowest width, and a fit corner looked up by its own name. The
       probe also found that a crossing with a void or missing binding row, or not run, was neither
       held nor given a pending row.
     - medium
     - A test for each. The pending rows now list every crossing that is not held, a void or missing
       row or a crossing not run as not decided.
     - ``test_command_refuses_an_output_on_another_bulk``,
       ``test_config_refuses_a_chain_corner_named_as_a_crossing_at_other_conditions``,
       ``test_held_needs_each_binding_row_printed_but_no_stretch_row``,
       ``test_a_binding_row_not_measured_by_a_bench_that_ran_is_void_and_unmet``,
       ``test_pending_rows_list_each_crossing_not_decided``,
       ``test_m6_width_and_c1_follow_the_settled_i6``,
       ``test_m6_current_settles_with_c1_of_its_own_width``,
       ``test_report_prints_a_headroom_shortfall_as_a_positive_figure``,
       ``test_written_junctions_by_name``, ``test_fit_report_gives_each_fit_its_own_corners``,
       ``test_res_single_segment_under_lmin_offers_a_wider_w``,
       ``test_fit_decks_load_each_crossing_from_its_process_section`` and
       ``test_corner_header_loads_its_passives_at_its_temperature``. Each failed once with its mutant.
     - holds
   * - X1
     - The headroom bench read M5's V_dsat from its first finger by device name. An extracted netlist
       numbers its devices anew, so on the extracted TIA the bench stopped with "no such device" at
       every crossing, and the crossings could not give the tail's headroom.
     - medium
     - The bench biases a replica of one finger of M5 at the V_SG and V_SD that the TIA's labelled
       nets ibias and tail give, and reads its V_dsat.
     - ``tests/test_benches.py``, ``test_headroom_replica_is_a_finger_of_m5`` (the replica's line is
       M5's first finger in cells/ota.spice) and ``test_headroom_replica_vdsat_against_m5_itself``
       (on the schematic, within 0.1 % of M5's own probe: 0.10284 V and 244.08 mV of headroom at
       1.62 V either way).
     - holds
   * - X2
     - L5's fix rests on lvs not seeing rf_short_zt. signoff's lvs merges R_f's series segments and
       compares the merged length, so it fails the patched layout too (79.26 against 158.52 um).
     - low
     - None needed: the fault is entered for spec:zt, which signoff simulates on the extracted netlist
       whether or not lvs matches, and Z_t fails there. *The TIA's layout* says so.
     - ``signoff run signoff/tia.toml --only faults``: rf_short_zt caught by spec:zt.
     - holds
   * - X3
     - The stretch rows missed on the extracted TIA (area, and PSRR at sf, -40 C, 1.62 V) were given
       rows of their own, rhizogrid:stretch:area and rhizogrid:stretch:psrr. Neither is on the locked
       pending list nor narrows a row of it, so signoff's lock check failed and CI with it. The
       clean clones of the runs here sat where no locked list is, so signoff read the lock as not
       applicable there and the runs were green.
     - medium
     - The PSRR misses are misses at crossings, so ``python -m rhizogrid.crossings pending`` now lists
       a crossing that misses a stretch row too, with the mends said for stretch rows
       (``--stretch-mends``). The three crossings of sf, -40 C and 1.62 V have rows under
       rhizogrid:crossings. The area's row is dropped, because no locked row fits it. signoff prints
       its miss on every run, and the README says so. A clean clone for a run here now sits beside
       the locked list, as CI's does.
     - ``tests/test_crossings.py``, ``test_pending_rows_list_each_miss_with_the_mends_of_its_kind``
       and ``test_pending_rows_refuse_a_stretch_miss_without_its_mends``, and ``signoff lock``.
     - holds
   * - X4
     - Nothing said what drives vb. Through the pair's gate capacitance, a resistance there costs loop
       margin.
     - low
     - The README asks for a quiet, low-impedance V_b. *Benches on the schematic and after
       extraction* names the ideal sources.
     - documents only
     - closed

The runs behind this table:

==================  ==========================================================================  =========
rows                run                                                                         in CI
==================  ==========================================================================  =========
S1, S2              the macro-model decks at ss_hot                                             no
every row           ``make test`` in ``.ci/run`` (``make unit`` holds the tests named above,    yes
                    ``signoff run signoff/tia.toml`` every row on the schematic)
R1                  ``signoff sim`` of the ol and loop benches on a copy with C_c cut to a      no
                    quarter, run once
M1                  ``make mc N=300``                                                           no
C1 to C4            ``make crossings`` at 2ff5a1b, 135 crossings on the schematic, and again    no
                    on the cells of e8fa49a
C1 to C3            ``signoff sim`` of five benches at 12 crossings on a copy with the cells    no
                    of e40d702, run once
T2, T3              each mutant on its own copy, with the test files that hold its case         no
D1                  ``signoff extract`` of ota_pair at three layouts of the row, run once       no
P1                  KLayout XOR per layer of ``make prims`` and ``make tia`` against b2aafbe,   no
                    and ``signoff extract`` of ota_pair (couplings equal), run once
P5                  both review decks with ngspice-45 before and after, run once                no
F2                  ``make prims`` and ``make tia`` before and after: KLayout XOR per layer,    no
                    and the guard rings' gaps on the tap layer, run once
F5                  each mutant on its own copy, or in the work tree and restored after         no
C1 to C3, X1        ``make crossings`` on the extracted TIA, 135 crossings, on the work tree    no
                    after ee88825 (*Crossings of the TIA*, On the extracted TIA)
X2                  ``signoff run signoff/tia.toml`` in CI on a clean clone of 2a68657          yes
X3                  ``signoff lock``, and ``.ci/run`` on a clean clone after 91a1eb2, beside    yes
                    the locked list
==================  ==========================================================================  =========

The figures of L4 and L5, and the failing cases of C1 to C3, are the review's own runs and were not
run again here. The op-amp, the feedback network and the TIA are laid out, and signoff judges every
row on their extracted netlists.
