"""Each bench at tt against a second measurement, and against the broken copies it must not pass."""
import functools
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from rhizogrid import corners, kit, passives
from rhizogrid.fit import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
# the TIA's benches, as signoff/tia.toml lists them (the primitives' benches bias nothing)
BENCHES = sorted(ROOT / b["deck"]
                 for b in tomllib.loads((ROOT / "signoff" / "tia.toml").read_text())["bench"])
K_B = 1.380649e-23


def sim(root, names, corner="tt", met=True):
    """{bench: what `signoff sim` printed of it} at one corner, on the schematics of the tree at root;
    met: every row the benches print is met (exit 0), or some is not (exit 1), or either (None)."""
    r = subprocess.run(["signoff", "sim", "signoff/tia.toml", *names, "--corner", corner, "--schematic"],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode in {True: (0,), False: (1,), None: (0, 1)}[met], r.stdout + r.stderr
    printed = {}
    for name in names:
        line = next((ln for ln in r.stdout.splitlines() if ln.startswith(f"{name} {corner}:")), None)
        assert line is not None, r.stdout
        printed[name] = line.split(":", 1)[1].strip()
    return printed


@functools.lru_cache(maxsize=None)
def bench(name):
    """The figures of one bench at tt as signoff prints them (one run a bench in a session)."""
    return sim(ROOT, [name])[name]


def copy_tree(folder, patch=None):
    """The cells, benches and sign-off files in folder, with patch (for patch -p1) applied."""
    for part in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    return folder


def figures(text):
    out = {}
    for cell in text.split(", "):
        key, eq, value = cell.partition("=")
        try:
            out[key.strip()] = float(value)
        except ValueError:
            pytest.fail(f"{cell!r} is not name=number (a figure printed twice reads as a range)")
    return out


def ibias_a():
    m = re.search(r"^\* I_bias = ([0-9.]+) uA$", (CELLS / "ota.spice").read_text(), re.MULTILINE)
    assert m, "cells/ota.spice states no I_bias"
    return float(m.group(1)) * 1e-6


def sizes():
    """{device: (model, W per finger, L, fingers)} and the C_c units, read from cells/ota.spice."""
    text = (CELLS / "ota.spice").read_text()
    devs = {}
    for name, model, w, l in re.findall(r"^X(M\d)_\d+ \S+ \S+ \S+ \S+ (\S+) W=(\S+) L=(\S+)", text, re.MULTILINE):
        d = devs.setdefault(name, [model, float(w), float(l), 0])
        d[3] += 1
    cc = re.findall(r"^XCc_\d+ d2 out sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", text, re.MULTILINE)
    return devs, [(float(w), float(l)) for w, l in cc]


def run(folder, lines, names):
    text = "\n".join(["* second measurement"] + corners.header("tt")
                     + [f'.include "{CELLS / c}.spice"' for c in ("ota", "tia_fb", "tia")] + lines)
    return ngspice.measure(folder, text, names)


@pytest.mark.parametrize("deck", BENCHES, ids=lambda p: p.name)
def test_bench_sinks_the_designs_bias(deck):
    # every bias source of a bench is the design's I_bias, the same at every corner
    sources = re.findall(r"^Ib\S* \S+ 0 ([0-9.]+)u$", deck.read_text(), re.MULTILINE)
    assert sources and all(float(s) * 1e-6 == pytest.approx(ibias_a(), rel=1e-9) for s in sources)


def test_ugf_against_gm1_over_cc(tmp_path):
    # UGF = gm1 / (2 pi C_c): gm1 the pair's (every finger of M2) at the ol bench's operating point
    f = figures(bench("ol"))
    devs, cc = sizes()
    model = kit.PREFIX + "pfet_01v8_lvt"
    lines = ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vin inp 0 0.9",
             "Xota inp inn out ibias vdd 0 ota", "Rdc out inn 1G", "Cdc inn 0 1", "CL out 0 2p",
             ".control", "op"]
    names = []
    for k in range(devs["M2"][3]):
        names.append(f"gm_{k}")
        lines.append(f'echo "gm_{k} = $&@m.xota.xm2_{k}.m{model}[gm]"')
    v = run(tmp_path, lines + [".endc", ".end", ""], names)
    gm1 = sum(v.values())
    c_c = sum(passives.mim_f(w, l, "tt") for w, l in cc)
    assert f["ugf_mhz"] * 1e6 == pytest.approx(gm1 / (2 * math.pi * c_c), rel=0.2)


def test_slew_against_tail_current_over_cc():
    # both edges are set by I5 / C_c, I5 = I_bias (M8 = M5); slew_vus is the slower edge
    f = figures(bench("slew"))
    _, cc = sizes()
    c_c = sum(passives.mim_f(w, l, "tt") for w, l in cc)
    assert f["slew_vus"] == min(f["rise_vus"], f["fall_vus"])
    assert f["slew_vus"] * 1e6 == pytest.approx(ibias_a() / c_c, rel=0.25)


def test_zt_against_rf_and_cf_by_formula():
    # |Z_t| = R_f / sqrt(1 + (2 pi f R_f C_f)^2) at 50 kHz, R_f at 27 C from its card (tc1, tc2) and
    # C_f from the MiM formula: the loop's own error stays under 2 %
    f = figures(bench("zt"))
    text = (CELLS / "tia_fb.spice").read_text()
    segs = re.findall(r"sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)", text)
    cf = sum(passives.mim_f(float(w), float(l), "tt")
             for w, l in re.findall(r"cap_mim_m3_1 W=(\S+) L=(\S+)", text))
    rf = sum(passives.xhigh_po_ohm(0.69, float(l), "tt", corners.TEMP_C["tt"]) for l in segs)
    w = 2 * math.pi * 50e3
    assert f["zt_kohm"] * 1e3 == pytest.approx(rf / math.sqrt(1 + (w * rf * cf) ** 2), rel=0.02)
    # the correction moves R_f down at 27 C (2 K over tnom, tc1 < 0), by about 0.5 %
    assert f["zt_kohm"] < f["zt_sim_kohm"]


def test_idd_against_the_sum_of_branches(tmp_path):
    # all of I(vdd) is the bias diode's I_bias, the tail's I5 and the second stage's I6
    f = figures(bench("op"))
    devs, _ = sizes()
    lines = ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vb vb 0 0.9", "Cs in 0 5p",
             "Xtia in vb out out ibias vdd 0 tia", "CL out 0 2p", ".control", "op"]
    names = []
    for dev in ("M5", "M7", "M8"):
        model = devs[dev][0]
        for k in range(devs[dev][3]):
            names.append(f"{dev}_{k}")
            lines.append(f'echo "{dev}_{k} = $&@m.xtia.xota.x{dev.lower()}_{k}.m{model}[id]"')
    v = run(tmp_path, lines + [".endc", ".end", ""], names)
    assert f["idd_ua"] * 1e-6 == pytest.approx(sum(abs(x) for x in v.values()), rel=0.01)


def _tia_lines(dg, extra=()):
    return ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vb vb 0 dc 0.9", "Cs in 0 5p",
            "Xtia in vb out out ibias vdd 0 tia", f"Gfix in out in out {dg:.9g}", "CL out 0 2p", *extra]


def _rf_at_27():
    text = (CELLS / "tia_fb.spice").read_text()
    segs = [float(l) for l in re.findall(r"sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)", text)]
    return (sum(passives.xhigh_po_ohm(0.69, l, "tt") for l in segs),
            sum(passives.xhigh_po_ohm(0.69, l, "tt", corners.TEMP_C["tt"]) for l in segs))


def test_in_pa_against_a_noisy_plain_resistor(tmp_path):
    # in_pa adds 4kT/R_f(T) to the simulated noise in quadrature; here R_f(T)'s noise is instead made
    # by a plain resistor of R_f(T) (its own node, ground) and injected between in and out through a
    # noiseless G-element of 1/R_f(T), in one .noise run
    f = figures(bench("noise"))
    rsim, rt = _rf_at_27()
    lines = _tia_lines(1 / rt - 1 / rsim, ["Iin 0 in dc 0 ac 1", f"Rn n 0 {rt:.9g}",
                                           f"Gn in out n 0 {1 / rt:.9g}",
                                           ".control", "noise v(out) Iin lin 3 40k 60k", "setplot previous",
                                           "let v = inoise_spectrum", "let in_inj = v[1]*1e12",
                                           'echo "in_inj = $&in_inj"', ".endc", ".end", ""])
    v = run(tmp_path, lines, ["in_inj"])
    assert v["in_inj"] == pytest.approx(f["in_pa"], rel=0.03)


def test_kit_resistor_makes_no_thermal_noise(tmp_path):
    # the case that shows why in_pa adds R_f's noise: ngspice's res_xhigh_po reads far under 4kTR
    rsim, _ = _rf_at_27()
    v = run(tmp_path, ["Iin 0 a dc 0 ac 1", "X1 a 0 0 tia_fb", ".control",
                       "noise v(a) Iin lin 3 900 1.1k", "setplot previous", "let v = onoise_spectrum",
                       "let vr = v[1]", 'echo "vr = $&vr"', ".endc", ".end", ""], ["vr"])
    four_ktr = math.sqrt(4 * K_B * (corners.TEMP_C["tt"] + 273.15) * rsim)
    assert v["vr"] < 0.1 * four_ktr


def test_loop_margin_against_the_whole_tia(tmp_path):
    # the loop bench's Tian probe against T = H beta / (1 - H beta): H = v(out)/v(vb) on the whole tia
    # with AC on vb; beta = v(in)/v(out) of tia_fb driven at out with C_s; both carry the bench's
    # G-element. The op-amp's input is left out of beta: in the H run vb drives the pair's tail, so its
    # gate capacitance is bootstrapped (with it in beta, the next test, a listed miss)
    f = figures(bench("loop"))
    assert _h_beta_margin(tmp_path, []) == pytest.approx(f["pm_deg"], abs=3.0)


def _h_beta_margin(folder, beta_extra):
    rsim, rt = _rf_at_27()
    dg = 1 / rt - 1 / rsim
    lines = ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vb vb 0 dc 0.9 ac 1", "Cs in 0 5p",
             "Xtia in vb out out ibias vdd 0 tia", f"Gfix in out in out {dg:.9g}", "CL out 0 2p",
             "Vo ob 0 dc 0.9 ac 1", "Xfb inb ob 0 tia_fb", f"Gfb inb ob inb ob {dg:.9g}", "Csb inb 0 5p",
             *beta_extra,
             ".control", "ac dec 200 1e3 1e9", "let hb = v(out)*v(inb)/v(ob)", "let t = hb/(1 - hb)",
             "let tm = abs(t)", "let tp = 180/pi*cph(t)", "meas ac fc when tm=1 fall=1",
             "meas ac pc find tp at=fc", "let pm = 180 + pc", 'echo "pm_h = $&pm"', ".endc", ".end", ""]
    return run(folder, lines, ["pm_h"])["pm_h"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with the op-amp's input in beta, the whole-TIA method reads about "
                   "4 deg over the Tian probe")
def test_loop_margin_whole_tia_with_the_opamp_input_in_beta(tmp_path):
    # beta from tia_fb with C_s and the op-amp's input capacitance, here a biased copy of ota whose inn
    # loads tia_fb's end
    f = figures(bench("loop"))
    pm = _h_beta_margin(tmp_path, [f"Ib2 ibias2 0 {ibias_a():.6g}", "Vb2 vb2 0 dc 0.9",
                                   "Xota2 vb2 inb o2 ibias2 vdd 0 ota", "CL2 o2 0 2p"])
    assert pm == pytest.approx(f["pm_deg"], abs=3.0)


def test_offset_sigma_against_pelgrom(tmp_path):
    # 3 sigma of 40 samples against the kit's coefficients: the pair's A sqrt(2/(W L)) and the mirror's,
    # referred by gm3/gm1 at the operating point; the same order (within a factor of 2)
    r = subprocess.run(["signoff", "sim", "signoff/tia.toml", "offset", "--corner", "tt", "--schematic"],
                       cwd=ROOT, capture_output=True, text=True)
    m = re.search(r"offset tt mismatch: vos_mv=\S+\(sigma ([0-9.]+)\)", r.stdout)
    assert m, r.stdout
    sigma_mv = float(m.group(1))
    devs, _ = sizes()
    wl = {d: devs[d][1] * devs[d][2] * devs[d][3] for d in ("M1", "M3")}
    model1, model3 = (devs[d][0] for d in ("M1", "M3"))
    lines = _tia_lines(0, [".control", "op",
                           f'echo "gm1 = $&@m.xtia.xota.xm1_0.m{model1}[gm]"',
                           f'echo "gm3 = $&@m.xtia.xota.xm3_0.m{model3}[gm]"', ".endc", ".end", ""])
    v = run(tmp_path, lines, ["gm1", "gm3"])
    gm1 = v["gm1"] * devs["M1"][3]
    gm3 = v["gm3"] * devs["M3"][3]
    s1 = kit.avt_v_um("pfet_01v8_lvt") * math.sqrt(2 / wl["M1"])
    s3 = kit.avt_v_um("nfet_01v8_lvt") * math.sqrt(2 / wl["M3"]) * gm3 / gm1
    pelgrom_mv = 3 * math.hypot(s1, s3) * 1e3
    assert 0.5 < 3 * sigma_mv / pelgrom_mv < 2, (3 * sigma_mv, pelgrom_mv)


def test_tia_with_swapped_inputs_fails_loop_and_op(tmp_path):
    # the op-amp's inputs swapped in the TIA (positive feedback): loop gives no margin, op is void
    for name in ("loop", "op"):
        assert figures(bench(name))
    assert figures(bench("loop"))["pm_deg"] >= 60
    root = copy_tree(tmp_path, ROOT / "tests" / "cases" / "tia_inputs_swapped.patch")
    printed = sim(root, ["loop", "op"], met=False)
    assert "pm_deg" not in printed["loop"] and "does not hold its output" in printed["loop"]
    assert "idd_ua" not in printed["op"] and "does not hold its output" in printed["op"]


def _rf_with_tc(folder, tc1):
    """tia_fb's segments in the copy at folder as plain resistors of the kit's value at tt with the
    temperature coefficient tc1 (1/K), which the kit's resistor does not have in ngspice 45."""
    path = folder / "cells" / "tia_fb.spice"
    text = path.read_text()
    segment = re.compile(r"^XRf_(\d+) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)$", re.MULTILINE)
    assert len(segment.findall(text)) == 8
    path.write_text(segment.sub(lambda m: f"Rf_{m[1]} {m[2]} {m[3]} "
                                f"{passives.xhigh_po_ohm(0.69, float(m[4]), 'tt'):.6g} tc1={tc1:g}", text))


@pytest.mark.parametrize("tc1, moves", [(-2.62e-3, True), (5.5e-5, True), (4.5e-5, False)])
def test_rf_correction_stops_when_the_library_moves_rf(tmp_path, tc1, moves):
    # from 25 to 125 C: the card's own tc1 at res high moves R_f by 26 %, 5.5e-5 by 0.55 %, just past
    # the 0.5 % the correction allows; 4.5e-5 (0.45 %) runs
    root = copy_tree(tmp_path)
    _rf_with_tc(root, tc1)
    names = ["loop", "zt", "noise"] if moves else ["zt"]
    # the plain resistor keeps the tt value at ss_hot, so a zt that runs misses its row (at 384 kOhm)
    for name, text in sim(root, names, "ss_hot", met=False if moves else None).items():
        if moves:
            assert "R_f,sim moves by" in text and "pm_deg" not in text and "zt_kohm" not in text, text
            assert "in_pa" not in text, text
        else:
            assert "zt_kohm" in figures(text), text


def test_rf_correction_runs_on_the_kit_resistor():
    # the combined library's res_xhigh_po is flat in temperature, so every corner runs
    printed = {c: sim(ROOT, ["zt"], c)["zt"] for c in ("ss_hot", "ff_cold")}
    for text in printed.values():
        assert "zt_kohm" in text


def test_pm_ol_against_middlebrook(tmp_path):
    # Middlebrook's double injection at the follower's break between out and inn, one run each:
    # T_v = -v(o)/v(x) with a voltage in series, T_i = -i_d/i_l with a current into x, then
    # T = (T_v T_i - 1)/(T_v + T_i + 2)
    f = figures(bench("ol"))
    ib = f"{ibias_a():.6g}"
    lines = ["Vdd vdd 0 1.8", "Vin inp 0 0.9",
             f"Iba iba 0 {ib}", "Xa inp xa oa iba vdd 0 ota", "CLa oa 0 2p", "Vza xa oa dc 0 ac 1",
             f"Ibb ibb 0 {ib}", "Xb inp xb ob ibb vdd 0 ota", "CLb ob 0 2p", "Vsb ob xb dc 0",
             "Izb 0 xb dc 0 ac 1",
             ".control", "ac dec 200 1e3 1e9",
             "let tv = -v(oa)/v(xa)", "let id = i(vsb)", "let ti = -id/(id + 1)",
             "let t = (tv*ti - 1)/(tv + ti + 2)", "let tm = abs(t)", "let tp = 180/pi*cph(t)",
             "meas ac fu when tm=1 fall=1", "meas ac pu find tp at=fu", "let pm = 180 + pu",
             'echo "pm_mb = $&pm"', ".endc", ".end", ""]
    v = run(tmp_path, lines, ["pm_mb"])
    assert f["pm_ol_deg"] == pytest.approx(v["pm_mb"], abs=2.0)
