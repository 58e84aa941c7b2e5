"""The op-amp's groups read from its netlist: refusals, the rows they draw and their junctions."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rhizogrid.layout import opamp
from rhizogrid.layout.prims import row
from rhizogrid.size import cells

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "groups" / "small.spice"


def edited(tmp_path, old, new):
    """small.spice with the first old replaced by new, written to tmp_path."""
    text = SMALL.read_text()
    assert old in text, old
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def without(tmp_path, pattern):
    """small.spice without the lines that match pattern, written to tmp_path."""
    path = tmp_path / "ota.spice"
    lines = [line for line in SMALL.read_text().splitlines() if not re.match(pattern, line)]
    path.write_text("\n".join(lines) + "\n")
    return path


def refused(path, says):
    with pytest.raises(opamp.GroupError) as error:
        devices = opamp.read(path)
        opamp.prepare(devices, "test")
    assert says in str(error.value), str(error.value)
    return str(error.value)


def test_small_groups():
    devices = opamp.read(SMALL)
    drawn = {group: params for group, params, _ in opamp.prepare(devices, "test")}
    assert drawn["pair"]["pattern"] == "ABBA" and drawn["pair"]["nf"] == 2
    assert (drawn["mirror"]["ratio"], drawn["mirror"]["pattern"]) == ([2, 2], "BAAB")
    assert drawn["bias"]["ratio"] == [2, 2, 3]
    assert drawn["bias"]["pattern"].count("C") == 3
    assert (drawn["m6"]["device"], drawn["m6"]["nf"], drawn["m6"]["w"]) == ("nfet_01v8_lvt", 2, 1.5)
    assert (drawn["cc"]["groups"], drawn["cc"]["w"]) == ([1], 5.0)


def test_committed_netlist_draws_every_group():
    devices = opamp.read(ROOT / "cells" / "ota.spice")
    groups = [group for group, _, _ in opamp.prepare(devices, "test")]
    assert groups == list(opamp.ROLES)


def test_subcircuit_puts_each_terminal_on_its_port():
    devices = opamp.read(SMALL)
    text = opamp.subcircuit("bias", devices, "test")
    lines = text.splitlines()
    assert lines[1] == ".subckt ota_bias din dout1 dout2 s b"
    assert "XM8_0 din din s b sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1" in lines
    assert "XM5_3 dout1 din s b sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1" in lines
    assert "XM7_5 dout2 din s b sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1" in lines
    assert sum(line.startswith("X") for line in lines) == 14
    cc = opamp.subcircuit("cc", devices, "test").splitlines()
    assert cc[1:3] == [".subckt ota_cc top1 bot1 tie", "XCc_0 top1 bot1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5"]


# refusals

def test_garbled_line(tmp_path):
    path = edited(tmp_path, "XM6_1 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=1 nf=1",
                  "XM6_1 out d2 vss vss W=1.5 L=1 nf=1")
    message = refused(path, "names no kit model")
    assert re.search(r"ota\.spice:\d+:", message)


# small.spice's text, its replacement everywhere, the refusal
EDITS = {
    "garbled number": ("W=1.5 L=1", "W=1.5x L=1", "KEY=NUMBER"),
    "line outside the subcircuit": (".ends", ".ends\nXM9_0 a b c d sky130_fd_pr__pfet_01v8 W=1 L=1",
                                    "outside the subcircuit"),
    "no end": (".ends", "", "no complete .subckt"),
    "device in no group": (".ends", "XM9_0 out d2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1\n.ends",
                           "M9 fits no group"),
    "folded": ("W=1.5 L=1 nf=1", "W=1.5 L=1 nf=1 m=2", "not one finger"),
    "fingers numbered with a gap": ("XM6_1 ", "XM6_2 ", "numbered [0, 2]"),
    "pair sides of another width": ("inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2 ",
                                    "inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 ",
                                    "M1 and M2 differ in size"),
    "pair sources apart": ("d2 inp tail tail", "d2 inp tail2 tail",
                           "M1's s is on tail and M2's s on tail2"),
    "mirror gate off the diode": ("d2 d1 vss vss", "d2 d2 vss vss", "M3's g is on d1 and M4's g on d2"),
    "bias column of two widths": ("out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 ",
                                  "out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 ",
                                  "M8 and M5 and M7 differ in model, finger width and length"),
    "M6 of odd fingers": (".ends", "XM6_2 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=1 nf=1\n.ends",
                          "M6 has 3 fingers"),
    "device without a template": ("nfet_01v8_lvt W=1.5", "pfet_01v8_hvt W=1.5",
                                  "ota_m6: pfet_01v8_hvt has no MOS template"),
    "lvt gate under poly.1b": ("W=1.5 L=1", "W=1.5 L=0.345", "(poly.1b)"),
}


@pytest.mark.parametrize("case", EDITS)
def test_refused(tmp_path, case):
    old, new, says = EDITS[case]
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(old, new))
    refused(path, says)


def test_missing_file(tmp_path):
    refused(tmp_path / "none.spice", "cannot read the netlist")


def test_missing_device(tmp_path):
    refused(without(tmp_path, r"XM6_"), "has no M6")


def test_one_pair_finger_of_another_width(tmp_path):
    path = edited(tmp_path, "XM2_3 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2 ",
                  "XM2_3 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 ")
    refused(path, "differs from its first")


def test_pair_of_odd_units(tmp_path):
    # 6 fingers a side: 3 units of 2, no ABBA
    extra = "\n".join(f"X{name}_{k} {nets} sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1"
                      for name, nets in (("M1", "d1 inn tail tail"), ("M2", "d2 inp tail tail"))
                      for k in (4, 5))
    refused(edited(tmp_path, ".ends", extra + "\n.ends"), "even count")


def test_mirror_of_two_odd_unit_counts(tmp_path):
    # 2 fingers a side: 1:1 units, which a palindrome doubles
    refused(without(tmp_path, r"XM[34]_[23] "), "at most one odd count")


def test_unknown_group():
    with pytest.raises(opamp.GroupError, match="unknown group 'tail'"):
        opamp.prepare(opamp.read(SMALL), "test", only="tail")


# junctions

def test_row_junctions_by_hand():
    # W 1 um, SD 0.29 um: a shared region gives each finger 0.145 um2 and (2 + 0.58) / 2 um
    spec = row.spec(dict(device="nfet_01v8_lvt", w=1, l=0.5, nf=4, dummies=2, name="x"))
    fingers = row.diffusions(spec)["A"]
    assert len(fingers) == 4
    for ad, as_, pd, ps in fingers:
        assert (ad, as_) == pytest.approx((0.145, 0.145), abs=1e-9)
        assert (pd, ps) == pytest.approx((1.29, 1.29), abs=1e-9)


def test_row_junctions_at_the_ends_without_dummies():
    # no dummies: the end fingers' sources are the row's end regions, whole
    spec = row.spec(dict(device="nfet_01v8_lvt", w=1, l=0.5, nf=4, dummies=0, name="x"))
    fingers = row.diffusions(spec)["A"]
    first, middle, last = fingers[0], fingers[1], fingers[-1]
    assert first[1] == pytest.approx(0.29, abs=1e-9) and first[3] == pytest.approx(2.58, abs=1e-9)
    assert last[1] == pytest.approx(0.29, abs=1e-9) and last[3] == pytest.approx(2.58, abs=1e-9)
    assert first[0] == pytest.approx(0.145, abs=1e-9) and middle[1] == pytest.approx(0.145, abs=1e-9)


def test_written_netlist_carries_the_rows_junctions():
    devices = opamp.read(ROOT / "cells" / "ota.spice")
    line = devices["M7"].lines[0]
    w = devices["M7"].w_um
    values = dict(re.findall(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)", line))
    assert float(values["ad"]) == pytest.approx(w * 0.29 / 2, rel=1e-5)
    assert float(values["pd"]) == pytest.approx(w + 0.29, rel=1e-5)


@pytest.mark.parametrize("dummies", [opamp.ROW_DUMMIES, 0])
def test_written_junctions_by_name(monkeypatch, dummies):
    # Without dummies the end fingers own the row's end regions whole, so their ad and as differ.
    monkeypatch.setattr(opamp, "ROW_DUMMIES", dummies)
    sizes = {name: {"device": device.model[len(opamp.KIT_PREFIX):], "w_finger_um": device.w_um,
                    "l_um": device.l_um, "m": device.fingers}
             for name, device in opamp.read(SMALL).items() if name != "Cc"}
    design = {"sizes": sizes, "cc_units": 1, "mim_unit_um": 5.0, "ibias_a": 10e-6}
    expected = opamp.junctions(sizes, 1, 5.0)
    sides_differ = any(ad != pytest.approx(as_, abs=1e-9)
                       for fingers in expected.values() for ad, as_, _, _ in fingers)
    assert sides_differ == (dummies == 0)

    written = {}
    for line in cells.ota(design, "test").splitlines():
        match = re.match(r"X(M\d)_(\d+) ", line)
        if match:
            values = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", line))
            written[f"{match[1]}_{match[2]}"] = {key: float(value) for key, value in values.items()}
    assert len(written) == sum(len(fingers) for fingers in expected.values())
    for name, fingers in expected.items():
        for k, values in enumerate(fingers):
            geometry = dict(zip(("ad", "as", "pd", "ps"), values))
            assert written[f"{name}_{k}"] == pytest.approx(geometry, rel=1e-5), f"X{name}_{k}"


def test_junctions_against_magic(tmp_path):
    # Magic's extraction of the drawn pair gives each finger its share of the row's regions
    devices = opamp.read(SMALL)
    [(group, params, netlist)] = opamp.prepare(devices, "test", only="pair")
    opamp.draw(group, params, netlist, tmp_path / "prims")
    (tmp_path / "c.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n'
        + "".join(f'[[corner]]\nname = "{n}"\nprocess = "{n}"\nvdd = 1.8\ntemp = {t}\n'
                  for n, t in (("tt", 27), ("ss", 125), ("ff", -40)))
        + f'[library]\ncells = ["ota_pair"]\nlayout = "{tmp_path}/prims/{{cell}}.gds"\n'
        + f'schematic = "{tmp_path}/prims/{{cell}}.spice"\n')
    result = subprocess.run(["signoff", "extract", str(tmp_path / "c.toml"), "ota_pair"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = (tmp_path / "build" / "extracted" / "ota_pair.spice").read_text()
    # dummies, all terminals on s, are left out: Magic lumps what remains of the s net on them
    found = [dict(re.findall(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)", line))
             for line in extracted.splitlines() if line.startswith("X") and line.split()[2] != "s"]
    assert len(found) == 8
    ours = row.diffusions(opamp.row_spec("pair", params))["A"][0]
    for values in found:
        assert [float(values[key]) for key in ("ad", "as", "pd", "ps")] == pytest.approx(ours, rel=1e-3)


# the command

def groups(tmp_path, netlist, *extra):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "groups", str(netlist), *extra,
                             "--out", str(out)], capture_output=True, text=True, cwd=tmp_path)
    return result, out


@pytest.mark.parametrize("case,says", [
    (("XM6_1 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt", "XM6_1 out d2 vss vss nokit"),
     "names no kit model"),
    ((".ends", "XM9_0 out d2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1\n.ends"), "fits no group"),
    (None, "has no M6")])
def test_command_refuses_with_no_file(tmp_path, case, says):
    netlist = edited(tmp_path, *case) if case else without(tmp_path, r"XM6_")
    result, out = groups(tmp_path, netlist)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("rhizogrid: error:") and says in lines[0]
    assert not out.exists()


@pytest.mark.parametrize("old,new,says", [
    ("d2 d1 vss vss", "d2 d1 vss d2", "M3's b is on vss and M4's b on d2"),
    ("tail ibias vdd vdd", "tail ibias vdd tail", "M8's b is on vdd and M5's b on tail")])
def test_command_refuses_an_output_on_another_bulk(tmp_path, old, new, says):
    # every finger moved, since one finger alone is refused as unlike its first
    text = SMALL.read_text()
    assert old in text
    netlist = tmp_path / "ota.spice"
    netlist.write_text(text.replace(old, new))
    result, out = groups(tmp_path, netlist)
    assert result.returncode == 2, result.stderr
    assert says in result.stderr and not out.exists()


@pytest.mark.parametrize("extra,says", [(("--only", "tail"), "--only 'tail'"), ((), "does not exist")])
def test_command_bad_arguments(tmp_path, extra, says):
    netlist = SMALL if extra else tmp_path / "none.spice"
    result, out = groups(tmp_path, netlist, *extra)
    assert result.returncode == 2 and says in result.stderr and not out.exists()


def test_command_draws_every_group(tmp_path):
    result, out = groups(tmp_path, SMALL)
    assert result.returncode == 0, result.stderr
    cells = [role.cell for role in opamp.ROLES.values()]
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{cell}.{kind}" for cell in cells
                                                                 for kind in ("gds", "spice", "json"))
    promised = json.loads((out / "ota_bias.json").read_text())
    assert promised["prim"] == "mirror" and promised["params"]["ratio"] == [2, 2, 3]
    assert [d["count"] for d in promised["promises"]["dummies"]] == [2, 2]
    for cell in cells:
        check = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "check", "promises",
                                str(out / f"{cell}.gds"), str(out / f"{cell}.json")], capture_output=True,
                               text=True)
        assert check.returncode == 0, check.stdout


def test_command_draws_one_group(tmp_path):
    result, out = groups(tmp_path, SMALL, "--only", "pair")
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in out.iterdir())
    assert names == ["ota_pair.gds", "ota_pair.json", "ota_pair.spice"]
    assert "generated by `rhizogrid groups" in (out / "ota_pair.spice").read_text()
