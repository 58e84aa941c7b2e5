"""Each bench at tt against a second measurement, and against the broken copies it must not pass."""
import functools
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from drawing import draw_block
from rhizogrid import corners, kit, passives, units
from rhizogrid.fit import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
# biased benches: the op-amp's and the TIA's
BENCHES = sorted(deck for deck in (ROOT / bench["deck"] for bench in
                                   tomllib.loads((ROOT / "signoff" / "tia.toml").read_text())["bench"])
                 if re.search(r"^X\S+ .* (ota|tia)$", deck.read_text(), re.MULTILINE))
K_B = 1.380649e-23


def sim(root, names, corner="tt", met=True, schematic=True):
    """{bench: what `signoff sim` printed of it} on the schematics at root, or on the extracted
    netlists of the layouts there; met: every row, some or None."""
    result = subprocess.run(["signoff", "sim", "signoff/tia.toml", *names, "--corner", corner]
                            + (["--schematic"] if schematic else []), cwd=root, capture_output=True, text=True)
    assert result.returncode in {True: (0,), False: (1,), None: (0, 1)}[met], result.stdout + result.stderr
    printed = {}
    for name in names:
        line = next((candidate for candidate in result.stdout.splitlines()
                     if candidate.startswith(f"{name} {corner}:")), None)
        assert line is not None, result.stdout
        printed[name] = line.split(":", 1)[1].strip()
    return printed


@functools.lru_cache(maxsize=None)
def bench(name):
    """One bench's figures at tt, run once a session."""
    return sim(ROOT, [name])[name]


def copy_tree(folder, patch=None):
    """The cells, benches and sign-off files in folder, with patch (for patch -p1) applied."""
    for part in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def figures(text):
    out = {}
    for cell in text.split(", "):
        key, _, value = cell.partition("=")
        try:
            out[key.strip()] = float(value)
        except ValueError:
            pytest.fail(f"{cell!r} is not name=number (a figure printed twice reads as a range)")
    return out


def ibias_a():
    match = re.search(r"^\* I_bias = ([0-9.]+) uA$", (CELLS / "ota.spice").read_text(), re.MULTILINE)
    assert match, "cells/ota.spice states no I_bias"
    return float(match.group(1)) * 1e-6


def sizes():
    """{device: [model, W per finger, L, fingers]} and the C_c units, from cells/ota.spice."""
    text = (CELLS / "ota.spice").read_text()
    devices = {}
    for name, model, w, l in re.findall(r"^X(M\d)_\d+ \S+ \S+ \S+ \S+ (\S+) W=(\S+) L=(\S+)", text, re.MULTILINE):
        device = devices.setdefault(name, [model, float(w), float(l), 0])
        device[3] += 1
    cc_units = re.findall(r"^XCc_\d+ d2 out sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", text, re.MULTILINE)
    return devices, [(float(w), float(l)) for w, l in cc_units]


def run(folder, lines, names, ota=None, netlists=None):
    """A deck at tt on the cells' netlists; ota: an extracted op-amp in place of its schematic;
    netlists: every cell's netlist in place of the schematics."""
    includes = netlists or [ota or CELLS / "ota.spice"] + [CELLS / f"{cell}.spice" for cell in ("tia_fb", "tia")]
    text = "\n".join(["* second measurement"] + corners.header("tt")
                     + [f'.include "{path}"' for path in includes] + lines)
    return ngspice.measure(folder, text, names)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """A copy of the tree with every block drawn, ota, tia_fb and tia extracted by signoff, and ol and
    loop run on them at tt."""
    folder = copy_tree(tmp_path_factory.mktemp("extracted"))
    cells = ("ota", "tia_fb", "tia")
    for block in cells:
        draw_block(block, f"cells/{block}.spice", "build", cwd=folder)
    result = subprocess.run(["signoff", "extract", "signoff/tia.toml", *cells, "--out", "build/signoff/extract"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = {cell: folder / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    for path in netlists.values():
        assert path.is_file(), result.stdout + result.stderr
    printed = sim(folder, ["ol", "loop"], schematic=False)
    return {"netlist": netlists["ota"], "netlists": netlists, "ol": figures(printed["ol"]),
            "loop": figures(printed["loop"])}


def extracted_devices(path):
    """(name, nets, model, {key: value}) of each device line of an extracted subcircuit."""
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        at = next((i for i, word in enumerate(words) if word.startswith(kit.PREFIX)), None)
        assert at is not None, f"{path}: {line!r} names no kit model"
        params = dict(word.lower().split("=", 1) for word in words[at + 1:])
        devices.append((words[0], words[1:at], words[at], {key: units.value(value, key) for key, value in params.items()}))
    return devices


def extracted_cc(path):
    """The extracted C_c between out and the pair's d2: its MiM units by the card's formula and the
    wiring between the two nets."""
    devices = extracted_devices(path)
    mims = [(nets, params) for _, nets, model, params in devices if model == kit.PREFIX + "cap_mim_m3_1"]
    plates = [nets for nets, _ in mims if "out" in nets and len(set(nets)) == 2]
    assert plates, f"{path}: no MiM unit on out"
    (d2,) = {net for nets in plates for net in nets} - {"out"}
    farad = sum(passives.mim_farad(params["w"], params["l"], "tt") for nets, params in mims if set(nets) == {d2, "out"})
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and set(words[1:3]) == {d2, "out"}:
            farad += units.value(words[3], "C")
    return farad


@pytest.mark.parametrize("deck", BENCHES, ids=lambda p: p.name)
def test_bench_sinks_the_designs_bias(deck):
    sources = re.findall(r"^Ib\S* \S+ 0 ([0-9.]+)u$", deck.read_text(), re.MULTILINE)
    assert sources and all(float(s) * 1e-6 == pytest.approx(ibias_a(), rel=1e-9) for s in sources)


def test_ugf_against_gm1_over_cc(tmp_path):
    # UGF = gm1/(2 pi C_c)
    ol = figures(bench("ol"))
    devices, cc_units = sizes()
    model = kit.PREFIX + "pfet_01v8_lvt"
    lines = ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vin inp 0 0.9",
             "Xota inp inn out ibias vdd 0 ota", "Rdc out inn 1G", "Cdc inn 0 1", "CL out 0 2p",
             ".control", "op"]
    names = []
    for k in range(devices["M2"][3]):
        names.append(f"gm_{k}")
        lines.append(f'echo "gm_{k} = $&@m.xota.xm2_{k}.m{model}[gm]"')
    values = run(tmp_path, lines + [".endc", ".end", ""], names)
    gm1 = sum(values.values())
    c_c = sum(passives.mim_farad(w, l, "tt") for w, l in cc_units)
    assert ol["ugf_mhz"] * 1e6 == pytest.approx(gm1 / (2 * math.pi * c_c), rel=0.2)


def test_extracted_ugf_against_gm1_over_cc(tmp_path, extracted):
    # UGF = gm1/(2 pi C_c), both from the extracted op-amp
    netlist = extracted["netlist"]
    pair = [name for name, nets, model, _ in extracted_devices(netlist)
            if model == kit.PREFIX + "pfet_01v8_lvt" and nets[1] == "inp"]
    assert pair, f"{netlist}: no pfet_01v8_lvt with its gate on inp"
    lines = ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vin inp 0 0.9",
             "Xota inp inn out ibias vdd 0 ota", "Rdc out inn 1G", "Cdc inn 0 1", "CL out 0 2p",
             ".control", "op"]
    names = []
    for name in pair:
        names.append(f"gm_{name}")
        lines.append(f'echo "gm_{name} = $&@m.xota.{name.lower()}.m{kit.PREFIX}pfet_01v8_lvt[gm]"')
    values = run(tmp_path, lines + [".endc", ".end", ""], names, ota=netlist)
    gm1 = sum(values.values())
    c_c = extracted_cc(netlist)
    assert extracted["ol"]["ugf_mhz"] * 1e6 == pytest.approx(gm1 / (2 * math.pi * c_c), rel=0.2)


def test_slew_against_tail_current_over_cc():
    # SR = I5/C_c, I5 = I_bias
    slew = figures(bench("slew"))
    _, cc_units = sizes()
    c_c = sum(passives.mim_farad(w, l, "tt") for w, l in cc_units)
    assert slew["slew_vus"] == min(slew["rise_vus"], slew["fall_vus"])
    assert slew["slew_vus"] * 1e6 == pytest.approx(ibias_a() / c_c, rel=0.25)


def test_zt_against_rf_and_cf_by_formula():
    # single-pole |Z_t| at 50 kHz
    zt = figures(bench("zt"))
    text = (CELLS / "tia_fb.spice").read_text()
    segments = re.findall(r"sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)", text)
    cf = sum(passives.mim_farad(float(w), float(l), "tt")
             for w, l in re.findall(r"cap_mim_m3_1 W=(\S+) L=(\S+)", text))
    rf = sum(passives.xhigh_po_ohm(0.69, float(l), "tt", corners.TEMP_C["tt"]) for l in segments)
    w = 2 * math.pi * 50e3
    assert zt["zt_kohm"] * 1e3 == pytest.approx(rf / math.sqrt(1 + (w * rf * cf) ** 2), rel=0.02)
    # 27 C lowers R_f 0.5 %
    assert zt["zt_kohm"] < zt["zt_sim_kohm"]


def test_idd_against_the_sum_of_branches(tmp_path):
    # I(vdd) = I_bias + I5 + I6
    op = figures(bench("op"))
    devices, _ = sizes()
    lines = ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vb vb 0 0.9", "Cs in 0 5p",
             "Xtia in vb out out ibias vdd 0 tia", "CL out 0 2p", ".control", "op"]
    names = []
    for device in ("M5", "M7", "M8"):
        model = devices[device][0]
        for k in range(devices[device][3]):
            names.append(f"{device}_{k}")
            lines.append(f'echo "{device}_{k} = $&@m.xtia.xota.x{device.lower()}_{k}.m{model}[id]"')
    values = run(tmp_path, lines + [".endc", ".end", ""], names)
    assert op["idd_ua"] * 1e-6 == pytest.approx(sum(abs(x) for x in values.values()), rel=0.01)


def _tia_lines(dg, extra=()):
    return ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vb vb 0 dc 0.9", "Cs in 0 5p",
            "Xtia in vb out out ibias vdd 0 tia", f"Gfix in out in out {dg:.9g}", "CL out 0 2p", *extra]


def _rf_at_27():
    text = (CELLS / "tia_fb.spice").read_text()
    segments = [float(l) for l in re.findall(r"sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)", text)]
    return (sum(passives.xhigh_po_ohm(0.69, l, "tt") for l in segments),
            sum(passives.xhigh_po_ohm(0.69, l, "tt", corners.TEMP_C["tt"]) for l in segments))


def test_in_pa_against_a_noisy_plain_resistor(tmp_path):
    # plain R_f(T) noise through Gn
    noise = figures(bench("noise"))
    rsim, rt = _rf_at_27()
    lines = _tia_lines(1 / rt - 1 / rsim, ["Iin 0 in dc 0 ac 1", f"Rn n 0 {rt:.9g}",
                                           f"Gn in out n 0 {1 / rt:.9g}",
                                           ".control", "noise v(out) Iin lin 3 40k 60k", "setplot previous",
                                           "let v = inoise_spectrum", "let in_inj = v[1]*1e12",
                                           'echo "in_inj = $&in_inj"', ".endc", ".end", ""])
    values = run(tmp_path, lines, ["in_inj"])
    assert values["in_inj"] == pytest.approx(noise["in_pa"], rel=0.03)


def test_kit_resistor_makes_no_thermal_noise(tmp_path):
    # why in_pa adds R_f's noise
    rsim, _ = _rf_at_27()
    values = run(tmp_path, ["Iin 0 a dc 0 ac 1", "X1 a 0 0 tia_fb", ".control",
                            "noise v(a) Iin lin 3 900 1.1k", "setplot previous", "let v = onoise_spectrum",
                            "let vr = v[1]", 'echo "vr = $&vr"', ".endc", ".end", ""], ["vr"])
    four_ktr = math.sqrt(4 * K_B * (corners.TEMP_C["tt"] + 273.15) * rsim)
    assert values["vr"] < 0.1 * four_ktr


def test_loop_margin_against_the_whole_tia(tmp_path):
    # Tian probe against T = H beta / (1 - H beta), with beta of tia_fb and C_s alone. The op-amp's
    # input stays out of beta because vb drives the pair's tail in the H run and so bootstraps its
    # gate capacitance.
    loop = figures(bench("loop"))
    assert _h_beta_margin(tmp_path, []) == pytest.approx(loop["pm_deg"], abs=3.0)


def _h_beta_margin(folder, beta_extra, netlists=None):
    rsim, rt = _rf_at_27()
    dg = 1 / rt - 1 / rsim
    lines = ["Vdd vdd 0 1.8", f"Ib ibias 0 {ibias_a():.6g}", "Vb vb 0 dc 0.9 ac 1", "Cs in 0 5p",
             "Xtia in vb out out ibias vdd 0 tia", f"Gfix in out in out {dg:.9g}", "CL out 0 2p",
             "Vo ob 0 dc 0.9 ac 1", "Xfb inb ob 0 tia_fb", f"Gfb inb ob inb ob {dg:.9g}", "Csb inb 0 5p",
             *beta_extra,
             ".control", "ac dec 200 1e3 1e9", "let hb = v(out)*v(inb)/v(ob)", "let t = hb/(1 - hb)",
             "let tm = abs(t)", "let tp = 180/pi*cph(t)", "meas ac fc when tm=1 fall=1",
             "meas ac pc find tp at=fc", "let pm = 180 + pc", 'echo "pm_h = $&pm"', ".endc", ".end", ""]
    return run(folder, lines, ["pm_h"], netlists=netlists)["pm_h"]


def test_loop_margin_whole_tia_with_the_opamp_input_in_beta(tmp_path):
    # beta loaded by a biased ota
    loop = figures(bench("loop"))
    margin = _h_beta_margin(tmp_path, [f"Ib2 ibias2 0 {ibias_a():.6g}", "Vb2 vb2 0 dc 0.9",
                                       "Xota2 vb2 inb o2 ibias2 vdd 0 ota", "CL2 o2 0 2p"])
    assert margin == pytest.approx(loop["pm_deg"], abs=3.0)


def test_extracted_loop_margin_against_the_whole_tia(tmp_path, extracted):
    # all extracted, the op-amp's input in beta
    netlists = extracted["netlists"]
    margin = _h_beta_margin(tmp_path, [f"Ib2 ibias2 0 {ibias_a():.6g}", "Vb2 vb2 0 dc 0.9",
                                       "Xota2 vb2 inb o2 ibias2 vdd 0 ota", "CL2 o2 0 2p"],
                            netlists=[netlists[cell] for cell in ("ota", "tia_fb", "tia")])
    assert margin == pytest.approx(extracted["loop"]["pm_deg"], abs=3.0)


def test_headroom_replica_is_a_finger_of_m5():
    # M5's first finger
    text = (CELLS / "ota.spice").read_text()
    (m5,) = re.findall(r"^XM5_0 tail ibias vdd vdd (.+)$", text, re.MULTILINE)
    (replica,) = re.findall(r"^Xrep rep_d rep_g vdd vdd (.+)$", (ROOT / "benches" / "headroom.sp").read_text(),
                            re.MULTILINE)
    assert replica == m5


def test_headroom_replica_vdsat_against_m5_itself(tmp_path):
    # on the schematic, where M5's own finger can be probed
    result = subprocess.run(["signoff", "sim", "signoff/crossings.toml", "headroom", "--corner", "tt", "--schematic",
                             "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("headroom tt:"))
    headroom = figures(line.split(":", 1)[1].strip())
    devices, _ = sizes()
    lines = _tia_lines(0, [".control", "op", "let vd = abs(@m.xtia.xota.xm5_0.m{}[vdsat])".format(devices["M5"][0]),
                           "let vsd = v(vdd) - v(xtia.xota.tail)", 'echo "vd = $&vd"', 'echo "vsd = $&vsd"',
                           ".endc", ".end", ""])
    values = run(tmp_path, lines, ["vd", "vsd"])
    assert headroom["m5_vdsat_v"] == pytest.approx(values["vd"], rel=1e-3)
    assert headroom["tail_vsd_v"] == pytest.approx(values["vsd"], rel=1e-3)


def test_offset_sigma_against_pelgrom(tmp_path):
    # 40-sample sigma against Pelgrom
    result = subprocess.run(["signoff", "sim", "signoff/tia.toml", "offset", "--corner", "tt", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"offset tt mismatch: vos_mv=\S+\(sigma ([0-9.]+)\)", result.stdout)
    assert match, result.stdout
    sigma_mv = float(match.group(1))
    devices, _ = sizes()
    area = {d: devices[d][1] * devices[d][2] * devices[d][3] for d in ("M1", "M3")}
    model1, model3 = (devices[d][0] for d in ("M1", "M3"))
    lines = _tia_lines(0, [".control", "op",
                           f'echo "gm1 = $&@m.xtia.xota.xm1_0.m{model1}[gm]"',
                           f'echo "gm3 = $&@m.xtia.xota.xm3_0.m{model3}[gm]"', ".endc", ".end", ""])
    values = run(tmp_path, lines, ["gm1", "gm3"])
    gm1 = values["gm1"] * devices["M1"][3]
    gm3 = values["gm3"] * devices["M3"][3]

    # A sqrt(2/(W L)), mirror times gm3/gm1
    sigma_pair = kit.avt_v_um("pfet_01v8_lvt") * math.sqrt(2 / area["M1"])
    sigma_mirror = kit.avt_v_um("nfet_01v8_lvt") * math.sqrt(2 / area["M3"]) * gm3 / gm1
    pelgrom_mv = 3 * math.hypot(sigma_pair, sigma_mirror) * 1e3
    assert 0.5 < 3 * sigma_mv / pelgrom_mv < 2, (3 * sigma_mv, pelgrom_mv)


def test_tia_with_swapped_inputs_fails_loop_and_op(tmp_path):
    # positive feedback
    for name in ("loop", "op"):
        assert figures(bench(name))
    assert figures(bench("loop"))["pm_deg"] >= 60
    root = copy_tree(tmp_path, ROOT / "tests" / "cases" / "tia_inputs_swapped.patch")
    printed = sim(root, ["loop", "op"], met=False)
    assert "pm_deg" not in printed["loop"] and "does not hold its output" in printed["loop"]
    assert "idd_ua" not in printed["op"] and "does not hold its output" in printed["op"]


def _rf_with_tc(folder, tc1):
    """tia_fb's segments at folder as plain resistors of the kit's tt value, with tc1 (1/K)."""
    path = folder / "cells" / "tia_fb.spice"
    text = path.read_text()
    segment = re.compile(r"^XRf_(\d+) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)$", re.MULTILINE)
    assert len(segment.findall(text)) == 8
    path.write_text(segment.sub(lambda m: f"Rf_{m[1]} {m[2]} {m[3]} "
                                f"{passives.xhigh_po_ohm(0.69, float(m[4]), 'tt'):.6g} tc1={tc1:g}", text))


@pytest.mark.parametrize("tc1, moves", [(-2.62e-3, True), (5.5e-5, True), (4.5e-5, False)])
def test_rf_correction_stops_when_the_library_moves_rf(tmp_path, tc1, moves):
    # From 25 to 125 C the card's own tc1 at res high moves R_f 26 % and 5.5e-5 moves it 0.55 %, just
    # past the 0.5 % the correction allows. 4.5e-5 (0.45 %) runs.
    root = copy_tree(tmp_path)
    _rf_with_tc(root, tc1)
    names = ["loop", "zt", "noise"] if moves else ["zt"]
    # The plain resistor keeps its tt value at ss_hot, so a zt that runs misses its row (384 kOhm).
    for name, text in sim(root, names, "ss_hot", met=False if moves else None).items():
        if moves:
            assert "R_f,sim moves by" in text and "pm_deg" not in text and "zt_kohm" not in text, text
            assert "in_pa" not in text, text
        else:
            assert "zt_kohm" in figures(text), text


def test_rf_correction_runs_on_the_kit_resistor():
    # kit res_xhigh_po is flat in temperature
    printed = {corner: sim(ROOT, ["zt"], corner)["zt"] for corner in ("ss_hot", "ff_cold")}
    for text in printed.values():
        assert "zt_kohm" in text


def middlebrook(tmp_path, ota=None):
    """The op-amp's margin as a follower into 2 pF by Middlebrook's double injection at out."""
    ibias = f"{ibias_a():.6g}"
    lines = ["Vdd vdd 0 1.8", "Vin inp 0 0.9",
             f"Iba iba 0 {ibias}", "Xa inp xa oa iba vdd 0 ota", "CLa oa 0 2p", "Vza xa oa dc 0 ac 1",
             f"Ibb ibb 0 {ibias}", "Xb inp xb ob ibb vdd 0 ota", "CLb ob 0 2p", "Vsb ob xb dc 0",
             "Izb 0 xb dc 0 ac 1",
             ".control", "ac dec 200 1e3 1e9",
             "let tv = -v(oa)/v(xa)", "let id = i(vsb)", "let ti = -id/(id + 1)",
             "let t = (tv*ti - 1)/(tv + ti + 2)", "let tm = abs(t)", "let tp = 180/pi*cph(t)",
             "meas ac fu when tm=1 fall=1", "meas ac pu find tp at=fu", "let pm = 180 + pu",
             'echo "pm_mb = $&pm"', ".endc", ".end", ""]
    return run(tmp_path, lines, ["pm_mb"], ota=ota)["pm_mb"]


def test_pm_ol_against_middlebrook(tmp_path):
    assert figures(bench("ol"))["pm_ol_deg"] == pytest.approx(middlebrook(tmp_path), abs=2.0)


def test_extracted_pm_ol_against_middlebrook(tmp_path, extracted):
    assert extracted["ol"]["pm_ol_deg"] == pytest.approx(middlebrook(tmp_path, extracted["netlist"]), abs=2.0)


def test_benches_hold_their_operating_point_after_reset_at_ss_27c_1v98():
    # Without the .nodeset, the zt bench read 0.005 kOhm here and the loop bench found no crossing,
    # because the op after alterparam and reset settled with in near 224 kV.
    result = subprocess.run(["signoff", "sim", "signoff/crossings.toml", "zt", "loop", "noise", "--corner",
                             "ss_27c_1v98_typ", "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, _, rest = line.partition(" ss_27c_1v98_typ: ")
        if rest:
            printed[name] = figures(rest)
    assert printed["zt"]["zt_kohm"] == pytest.approx(figures(bench("zt"))["zt_kohm"], rel=0.02)
    assert printed["loop"]["pm_deg"] == pytest.approx(figures(bench("loop"))["pm_deg"], abs=2)
    assert printed["noise"]["in_pa"] == pytest.approx(figures(bench("noise"))["in_pa"], rel=0.05)
