"""The crossings' grid, configuration, runner and report, on runs kept from real `signoff sim` output."""
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from rhizogrid import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings" / "runs"
EXTRACTED_CASES = ROOT / "tests" / "cases" / "crossings" / "extracted"
MET, MISSED, VOIDED, REFUSED = "tt_27c_1v80_typ", "ss_m40c_1v62_high", "sf_27c_1v80_typ", "fs_125c_1v98_high"
SCHEMATIC = ["--schematic"]


def put(runs, case, name=None, edits=(), cases=CASES):
    """Copy a kept run into runs as crossing name, each (old, new) of edits made once in its files."""
    name = name or case
    texts = {f"{name}.out": (cases / f"{case}.out").read_text()}
    for path in sorted((cases / case).rglob("*")) if (cases / case).is_dir() else []:
        if path.is_file():
            texts[f"{name}/{path.relative_to(cases / case)}"] = path.read_text()
    for old, new in edits:
        hits = [path for path, text in texts.items() if old in text]
        assert hits, f"{old!r} is in no file of {case}"
        for path in hits:
            texts[path] = texts[path].replace(old, new)
    for path, text in texts.items():
        (runs / path).parent.mkdir(parents=True, exist_ok=True)
        (runs / path).write_text(text.replace(case, name))
    return runs


def zt_missed(value):
    """Edits that make signoff's zt row of the tt run a miss at value."""
    return [("row zt, met on the schematic: 495.88 kOhm", f"row zt, missed on the schematic: {value} kOhm"),
            ("| 495.88 | kOhm | tt_27c_1v80_typ | 495.88 | 495.88 | met on the schematic |",
             f"| {value} | kOhm | tt_27c_1v80_typ | {value} | {value} | missed on the schematic |"),
            ("# exit status: 0", "# exit status: 1")]


def zt_void():
    """Edits that leave zt_kohm out of the tt run's zt bench, as a deck whose measure found nothing."""
    reason = ("1 of 1 runs gave no value: at tt_27c_1v80_typ, no line 'zt_kohm = number' was printed (only: "
              "rfsim, zsim, zt_sim_kohm, rf_sim_kohm, rf_t_kohm, z0, zt, f3 and 1 more); see "
              "build/crossings/tt_27c_1v80_typ/spec/zt/tt_27c_1v80_typ/run.log")
    return [("zt_kohm=495.88, ", ""),
            ("row zt, met on the schematic: 495.88 kOhm (at least 400, at most 600) at tt_27c_1v80_typ",
             f"row zt, not measured: {reason}"),
            ("| 495.88 | kOhm | tt_27c_1v80_typ | 495.88 | 495.88 | met on the schematic |",
             "|  | kOhm |  |  |  | not measured |")]


def without_row(name):
    """Edits that drop row name from the tt run's output and from signoff's table."""
    out = (CASES / f"{MET}.out").read_text().splitlines(keepends=True)
    table = (CASES / MET / "spec" / "table.md").read_text().splitlines(keepends=True)
    line = next(line for line in out if line.startswith(f"row {name}, "))
    return [(line, ""), (table[2 + crossings.ROW_NAMES.index(name)], "")]


def doc(runs, names, tmp_path, capsys, kind=SCHEMATIC):
    out = tmp_path / "crossings.md"
    code = crossings.main(["doc", *kind, "--runs", str(runs), "--doc", str(out), "--corners", ",".join(names)])
    return code, out, capsys.readouterr()


def table_row(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][1:]


# ---- grid ----------------------------------------------------------------

def test_grid_has_135_unique_names_each_parsed_back():
    names = [crossing.name for crossing in crossings.GRID]
    assert len(names) == 135 and len(set(names)) == 135
    for crossing in crossings.GRID:
        assert crossings.parse_name(crossing.name) == crossing
        corner = crossing.corner()
        assert corner["temp"] in (-40, 27, 125) and corner["vdd"] in (1.62, 1.8, 1.98)
        assert corner.get("res") == corner.get("cap") == {"typ": None}.get(crossing.passives, crossing.passives)


@pytest.mark.parametrize("name, corner", [
    ("ss_m40c_1v62_high", {"name": "ss_m40c_1v62_high", "process": "ss", "temp": -40, "vdd": 1.62,
                           "res": "high", "cap": "high"}),
    ("tt_27c_1v80_typ", {"name": "tt_27c_1v80_typ", "process": "tt", "temp": 27, "vdd": 1.8}),
    ("fs_125c_1v98_low", {"name": "fs_125c_1v98_low", "process": "fs", "temp": 125, "vdd": 1.98,
                          "res": "low", "cap": "low"}),
])
def test_name_gives_its_corner(name, corner):
    assert crossings.parse_name(name).corner() == corner


def test_grid_is_ordered_process_temperature_supply_rc():
    names = [crossing.name for crossing in crossings.GRID]
    assert names[:4] == ["tt_m40c_1v62_typ", "tt_m40c_1v62_low", "tt_m40c_1v62_high", "tt_m40c_1v80_typ"]
    assert names[27] == "ss_m40c_1v62_typ" and names[-1] == "fs_125c_1v98_high"


# ---- corner lists --------------------------------------------------------

@pytest.mark.parametrize("corners, message", [
    ("tt_27c_1v80_typ,tt-27c", "is not PROCESS_TEMPERATURE_SUPPLY_RC"),
    ("tt_27c_1v80", "is not PROCESS_TEMPERATURE_SUPPLY_RC"),
    ("tt_27c_1v80_typ,,ss_125c_1v80_high", "an entry is empty"),
    ("nokit_27c_1v80_typ", "unknown process 'nokit'"),
    ("tt_25c_1v80_typ", "unknown temperature '25c'"),
    ("tt_27c_1v8_typ", "unknown supply '1v8'"),
    ("tt_27c_1v80_nom", "unknown rc 'nom'"),
    ("tt_27c_1v80_typ,ss_125c_1v80_high,tt_27c_1v80_typ", "tt_27c_1v80_typ named more than once"),
])
@pytest.mark.parametrize("command", ["run", "doc"])
def test_bad_corner_list_is_refused_before_anything_runs(tmp_path, monkeypatch, capsys, corners, message, command):
    def refuse(*args, **kwargs):
        raise AssertionError("a process was started")

    monkeypatch.setattr(crossings.subprocess, "run", refuse)
    monkeypatch.setattr(crossings, "ThreadPoolExecutor", refuse)
    out = tmp_path / "out"
    argv = {"run": ["run", "--out", str(out)], "doc": ["doc", "--runs", str(out), "--doc", str(out / "c.md")]}
    with pytest.raises(SystemExit) as exit_:
        crossings.main([*argv[command], "--corners", corners])
    assert exit_.value.code == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# ---- config --------------------------------------------------------------

def test_config_leaves_out_corners_of_the_chain(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tia.toml").write_text(
        'include = ["signoff/a.toml"]\n[[corner]]\nname = "ss_m40c_1v62_high"\nprocess = "ss"\ntemp = -40\n'
        'vdd = 1.62\nres = "high"\ncap = "high"\n')
    (tmp_path / "signoff" / "a.toml").write_text(
        'include = "signoff/b.toml"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n')
    (tmp_path / "signoff" / "b.toml").write_text(
        '[[corner]]\nname = "tt_27c_1v80_typ"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n')
    text = crossings.config_text("signoff/tia.toml", tmp_path, "python -m rhizogrid.crossings config")
    config = tomllib.loads(text)
    names = [corner["name"] for corner in config["corner"]]
    assert len(names) == 133 and "tt_27c_1v80_typ" not in names and "ss_m40c_1v62_high" not in names
    assert config["include"] == "signoff/tia.toml" and "name" not in config
    assert config["bench"] == [{"name": "headroom", "deck": "benches/headroom.sp"}]
    assert text.startswith("# generated by `python -m rhizogrid.crossings config`")


def test_config_refuses_a_chain_corner_of_the_same_name_and_other_conditions(tmp_path):
    (tmp_path / "tia.toml").write_text('[[corner]]\nname = "tt_27c_1v80_typ"\nprocess = "tt"\ntemp = 27\n'
                                       'vdd = 1.62\n')
    with pytest.raises(crossings.ConfigError, match="other conditions"):
        crossings.config_text("tia.toml", tmp_path, "python -m rhizogrid.crossings config")


CHAIN_CORNER = {"name": "tt_27c_1v80_high", "process": "tt", "temp": 27, "vdd": 1.8, "res": "high",
                "cap": "high"}


def chain_with(tmp_path, corner):
    """tia.toml holding the one corner, a key whose value is None left out."""
    lines = ["[[corner]]"] + [f"{key} = {json.dumps(value)}" for key, value in corner.items()
                              if value is not None]
    (tmp_path / "tia.toml").write_text("\n".join(lines) + "\n")


def test_config_takes_a_chain_corner_of_equal_conditions_as_its_crossing(tmp_path):
    chain_with(tmp_path, CHAIN_CORNER)
    text = crossings.config_text("tia.toml", tmp_path, "python -m rhizogrid.crossings config")
    names = [corner["name"] for corner in tomllib.loads(text)["corner"]]
    assert len(names) == 134 and CHAIN_CORNER["name"] not in names


@pytest.mark.parametrize("change", [
    {"temp": -40}, {"temp": 125}, {"vdd": 1.62}, {"vdd": 1.98}, {"process": "ss"},
    {"res": "low"}, {"cap": "low"}, {"res": None, "cap": None},
], ids=["colder", "hotter", "lower supply", "higher supply", "other process", "res low", "cap low",
        "typical rc"])
def test_config_refuses_a_chain_corner_named_as_a_crossing_at_other_conditions(tmp_path, change):
    chain_with(tmp_path, CHAIN_CORNER | change)
    says = "defines the corner tt_27c_1v80_high with other conditions"
    with pytest.raises(crossings.ConfigError, match=says):
        crossings.config_text("tia.toml", tmp_path, "python -m rhizogrid.crossings config")


def test_config_of_the_tree_is_what_the_command_writes():
    command = "python -m rhizogrid.crossings config"
    assert (ROOT / "signoff" / "crossings.toml").read_text() == \
        crossings.config_text("signoff/tia.toml", ROOT, command)


# ---- runner --------------------------------------------------------------

def refusing_signoff(monkeypatch, commit):
    """signoff, ngspice and the source commit stood in for, every bench run refused; returns the list of
    (command, OMP_NUM_THREADS) that each run appends to."""
    calls = []

    def fake(command, **kwargs):
        if command == ["signoff", "--version"]:
            return subprocess.CompletedProcess(command, 0, stdout="signoff 1.6c\n")
        calls.append((command, kwargs["env"]["OMP_NUM_THREADS"]))
        kwargs["stdout"].write("SIGNOFF ERROR: deck of bench headroom: there is no file benches/headroom.sp\n")
        return subprocess.CompletedProcess(command, 2)

    monkeypatch.setattr(crossings.subprocess, "run", fake)
    monkeypatch.setattr(crossings.shutil, "which", lambda name: "/bin/" + name)
    monkeypatch.setattr(crossings, "_ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(crossings.source, "commit", lambda: commit)
    return calls


def test_run_keeps_output_and_exit_status_beside_each_folder(tmp_path, monkeypatch):
    calls = refusing_signoff(monkeypatch, "e40d702")
    config = tmp_path / "crossings.toml"
    config.write_text("")
    out = tmp_path / "out"
    code = crossings.main(["run", "--schematic", "--config", str(config), "--out", str(out), "--jobs", "2",
                           "--corners", f"{MET},{MISSED}"])
    assert code == 1
    assert sorted(command[command.index("--corner") + 1] for command, _ in calls) == sorted([MET, MISSED])
    command = next(command for command, _ in calls if MET in command)
    assert command == ["signoff", "sim", str(config), "ol", "loop", "op", "zt", "noise", "offset", "slew", "psrr",
                       "headroom", "--corner", MET, "--schematic", "-j", "1", "--out", str(out / MET)]
    assert {threads for _, threads in calls} == {"1"}
    assert sorted(path.name for path in out.iterdir()) == sorted([f"{MET}.out", f"{MISSED}.out"])
    outcome = crossings.read_crossing(out, crossings.parse_name(MET))
    assert outcome.state == "refused" and outcome.header["signoff"] == "signoff 1.6c"
    assert outcome.kind == "schematic"


# ---- reading signoff's output --------------------------------------------

def test_kept_runs_are_read_as_signoff_printed_them(tmp_path):
    runs = put(put(tmp_path, MET), MISSED)
    met = crossings.read_crossing(runs, crossings.parse_name(MET))
    assert met.rows["dc_gain"].value == "10542.6" and met.rows["dc_gain"].status == "met"
    assert (met.rows["offset"].low, met.rows["offset"].high) == ("-4.1598", "3.7043")
    assert met.bench_figure("headroom", "headroom_mv") == "206.08"
    assert crossings.held(met)
    missed = crossings.read_crossing(runs, crossings.parse_name(MISSED))
    assert {row.name for row in crossings.binding_misses(missed)} == {"ugf", "zt"}
    assert missed.rows["psrr"].status == "missed" and missed.rows["psrr"].stretch


def test_missing_output_is_not_run_never_a_value_or_a_pass(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET)
    code, out, _ = doc(runs, [MET, MISSED], tmp_path, capsys)
    assert code == 0
    text = out.read_text()
    assert table_row(text, MISSED) == ["not run"] * 12
    assert "**" not in text.split(f"| {MISSED} |")[1].splitlines()[0]
    assert f"Crossings not run, with no output in the runs folder: {MISSED}." in text
    assert (runs / "held.txt").read_text() == f"{MET}\n"
    assert (runs / "missed.txt").read_text() == ""


def test_a_row_absent_from_the_output_is_not_run(tmp_path, capsys):
    edits = [("row psrr, met on the schematic: 63.4387 dB (at least 40) at tt_27c_1v80_typ\n", ""),
             ("| power-supply rejection of the TIA at 50 kHz | at least 40 | 63.439 | dB | tt_27c_1v80_typ | 63.439 "
              "| 63.439 | met on the schematic (stretch) |\n", "")]
    runs = put(tmp_path / "runs", MET, edits=edits)
    code, out, _ = doc(runs, [MET], tmp_path, capsys)
    assert code == 0
    cells = table_row(out.read_text(), MET)
    assert cells[crossings.ROW_NAMES.index("psrr")] == "not run" and cells[0] == "10542.6"


@pytest.mark.parametrize("value", ["600.01", "399.99"])
def test_a_miss_just_past_either_limit_is_marked_and_a_met_one_is_not(tmp_path, capsys, value):
    runs = put(put(tmp_path / "runs", MET), MET, "tt_27c_1v62_typ", edits=zt_missed(value))
    code, out, _ = doc(runs, [MET, "tt_27c_1v62_typ"], tmp_path, capsys)
    assert code == 0
    text = out.read_text()
    zt = crossings.ROW_NAMES.index("zt")
    assert table_row(text, "tt_27c_1v62_typ")[zt] == f"**{value}**"
    assert table_row(text, MET)[zt] == "495.88"
    assert table_row(text, "tt_27c_1v62_typ")[zt - 1] == "-4.1598, 3.7043"
    assert (f"- tt_27c_1v62_typ: {value} kOhm (at least 400, at most 600); rf_t_kohm = 497.29" in text)
    assert (runs / "missed.txt").read_text() == f"tt_27c_1v62_typ: zt {value} kOhm (at least 400, at most 600)\n"


def test_a_voided_bench_is_void_with_its_reason(tmp_path, capsys):
    runs = put(tmp_path / "runs", VOIDED)
    code, out, _ = doc(runs, [VOIDED], tmp_path, capsys)
    assert code == 0
    text = out.read_text()
    cells = table_row(text, VOIDED)
    for name in ("idd", "offset"):
        assert cells[crossings.ROW_NAMES.index(name)] == "void"
    assert cells[-1] == "void" and cells[0] == "10877.6"
    assert f"- {VOIDED}, idd: 1 of 1 runs gave no value: at {VOIDED}, ngspice: Error: planted failure" in text
    assert (runs / "held.txt").read_text() == "" and (runs / "missed.txt").read_text() == ""


def test_a_binding_row_not_measured_by_a_bench_that_ran_is_void_and_unmet(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET, edits=[*zt_void(), ("# exit status: 0", "# exit status: 1")])
    outcome = crossings.read_crossing(runs, crossings.parse_name(MET))
    assert all(isinstance(values, dict) for values in outcome.benches.values())
    assert not crossings.held(outcome)
    code, out, captured = doc(runs, [MET], tmp_path, capsys)
    assert code == 0, captured.err
    text = out.read_text()
    assert table_row(text, MET)[crossings.ROW_NAMES.index("zt")] == "void"
    assert f"- {MET}, zt: 1 of 1 runs gave no value: at {MET}, no line 'zt_kohm = number' was printed" in text
    assert (runs / "held.txt").read_text() == ""

    # signoff's exit status 0 would say every binding row met
    runs = put(tmp_path / "zero", MET, edits=zt_void())
    code, _, captured = doc(runs, [MET], tmp_path, capsys)
    assert code == 1 and "exit status 0, while its lines give a failed bench or an unmet row" in captured.err


def test_a_refused_crossing_is_not_run_with_signoffs_line(tmp_path, capsys):
    runs = put(tmp_path / "runs", REFUSED)
    code, out, _ = doc(runs, [REFUSED], tmp_path, capsys)
    assert code == 0
    text = out.read_text()
    assert table_row(text, REFUSED) == ["not run"] * 12
    assert f"- {REFUSED}: SIGNOFF ERROR: deck of bench headroom: there is no file benches/headroom.sp" in text


def _drop_last(count):
    return lambda text: "\n".join(text.splitlines()[:-count]) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row pm_ol,", "Traceback (most recent call last):\nrow pm_ol,"),
     r":\d+: not understood: 'Traceback"),
    (lambda text: text.replace("slew tt_27c_1v80_typ: t_r20", "slew tt_27c_1v80_typ t_r20"),
     r":\d+: not understood: 'slew tt_27c_1v80_typ t_r20"),
    (_drop_last(1), "truncated, the last line is not '# exit status: N'"),
    (_drop_last(5), "truncated, the last line is not '# exit status: N'"),
    (lambda text: text.replace("Not a sign-off.", "Not a sign-off"), r":\d+: not understood: 'Not a sign-off "),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Not a sign-off")) + "\n",
     "no closing line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("psrr ")) + "\n",
     "no line of the bench psrr"),
    (lambda text: text.replace("# exit status: 0", "# exit status: -9"), "signoff exited -9, a crash"),
    (lambda text: text.replace("# exit status: 0", "# exit status: 1"), "exit status 1, while its lines give"),
    (lambda text: text.replace("at tt_27c_1v80_typ\nrow idd", "at ss_hot\nrow idd"), r":\d+: row pm is at 'ss_hot'"),
    (lambda text: text.replace("headroom tt_27c_1v80_typ:", "headroom ss_hot:"), r":\d+: bench headroom ran at ss_hot"),
    (lambda text: text.replace("# started:", "# begun:"), r":2: expected the line '# started: \.\.\.'"),
])
def test_garbled_output_fails_naming_the_file_and_line(tmp_path, capsys, change, message):
    runs = put(tmp_path / "runs", MET)
    path = runs / f"{MET}.out"
    path.write_text(change(path.read_text()))
    code, out, captured = doc(runs, [MET], tmp_path, capsys)
    assert code == 1 and not out.exists()
    assert re.search(re.escape(str(path)) + ".*" + message, captured.err), captured.err


def test_a_missing_or_disagreeing_table_fails(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET)
    table = runs / MET / "spec" / "table.md"
    table.write_text(table.read_text().replace("met on the schematic (stretch) |", "met on the schematic |", 1))
    code, _, captured = doc(runs, [MET], tmp_path, capsys)
    assert code == 1 and "signoff has slew binding" in captured.err
    table.unlink()
    code, _, captured = doc(runs, [MET], tmp_path, capsys)
    assert code == 1 and f"{table} is missing" in captured.err


def test_crossings_run_on_other_netlists_fail(tmp_path, capsys):
    runs = put(put(tmp_path / "runs", MET), MISSED)
    netlist = runs / MISSED / "netlists" / "ota.schematic.spice"
    netlist.write_text(netlist.read_text().replace("l=4 ", "l=1 "))
    code, out, captured = doc(runs, [MET, MISSED], tmp_path, capsys)
    assert code == 1 and not out.exists()
    assert "the crossings ran on 2 sets of netlists" in captured.err
    for path in (runs / MISSED / "netlists").iterdir():
        path.unlink()
    code, _, captured = doc(runs, [MET, MISSED], tmp_path, capsys)
    assert code == 1 and "holds no netlist" in captured.err


# ---- held and missed -----------------------------------------------------

STRETCH_MISS = [("row psrr, met on the schematic: 63.4387 dB", "row psrr, missed on the schematic: 39.99 dB"),
                ("| 63.439 | dB | tt_27c_1v80_typ | 63.439 | 63.439 | met on the schematic (stretch) |",
                 "| 39.99 | dB | tt_27c_1v80_typ | 39.99 | 39.99 | missed on the schematic (stretch) |")]


def test_held_keeps_a_stretch_miss_and_drops_any_binding_miss(tmp_path, capsys):
    runs = put(put(tmp_path / "runs", MISSED), MET, "ff_27c_1v80_typ", edits=STRETCH_MISS)
    code, out, _ = doc(runs, [MISSED, "ff_27c_1v80_typ"], tmp_path, capsys)
    assert code == 0
    assert (runs / "held.txt").read_text() == "ff_27c_1v80_typ\n"
    assert (runs / "missed.txt").read_text() == (
        f"{MISSED}: ugf 3.69126 MHz (at least 5); zt 676.239 kOhm (at least 400, at most 600)\n")
    assert table_row(out.read_text(), "ff_27c_1v80_typ")[crossings.ROW_NAMES.index("psrr")] == "**39.99**"
    assert "psrr, dB (stretch)" in out.read_text()


@pytest.mark.parametrize("name", crossings.ROW_NAMES)
def test_held_needs_each_binding_row_printed_but_no_stretch_row(tmp_path, capsys, name):
    runs = put(tmp_path / "runs", MET, edits=without_row(name))
    outcome = crossings.read_crossing(runs, crossings.parse_name(MET))
    assert name not in outcome.rows and len(outcome.rows) == len(crossings.ROW_NAMES) - 1
    code, out, captured = doc(runs, [MET], tmp_path, capsys)
    assert code == 0, captured.err
    assert table_row(out.read_text(), MET)[crossings.ROW_NAMES.index(name)] == "not run"
    assert (runs / "held.txt").read_text() == (f"{MET}\n" if name in crossings.STRETCH else "")


def test_held_command_leaves_out_the_locks_corners(tmp_path):
    runs = tmp_path / "runs"
    for name in ("tt_27c_1v80_typ", "ss_125c_1v80_high", "ff_m40c_1v80_low", "sf_m40c_1v98_typ"):
        put(runs, MET, name)
    put(runs, MISSED)
    out = tmp_path / "tia.crossings.toml"
    assert crossings.main(["held", "--schematic", "--runs", str(runs), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# generated by `python -m rhizogrid.crossings held --schematic --runs ")
    assert "# crossings at which every binding row was met on the schematic, less" in text
    assert tomllib.loads(text)["corner"] == [crossings.parse_name("sf_m40c_1v98_typ").corner()]


def test_pending_rows_list_each_miss_with_the_mends_of_its_kind(tmp_path, capsys):
    runs = put(put(put(tmp_path / "runs", MISSED), MET, "ff_27c_1v80_typ", edits=STRETCH_MISS), MET)
    code = crossings.main(["pending", "--schematic", "--runs", str(runs), "--mends", "none yet",
                           "--stretch-mends", "none of the tail", "--corners", f"{MISSED},ff_27c_1v80_typ,{MET}"])
    rows = capsys.readouterr().out.splitlines()
    assert code == 0 and [row.split()[0] for row in rows] == [
        f"rhizogrid:crossings:{name}" for name in (MISSED, "ff_27c_1v80_typ")]
    assert "ugf 3.69126 MHz (at least 5), headroom_mv = " in rows[0]
    assert "zt 676.239 kOhm (at least 400, at most 600), rf_t_kohm = " in rows[0]
    assert "; mends tried: none yet; psrr (stretch) 20.2745 dB (at least 40), headroom_mv = " in rows[0]
    assert rows[0].endswith("; mends tried: none of the tail")
    assert rows[1].endswith(" psrr (stretch) 39.99 dB (at least 40), headroom_mv = 206.08, loop_ugf_mhz = "
                            "1.0884; mends tried: none of the tail")


def test_pending_rows_refuse_a_stretch_miss_without_its_mends(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET, "ff_27c_1v80_typ", edits=STRETCH_MISS)
    code = crossings.main(["pending", "--schematic", "--runs", str(runs), "--mends", "none yet",
                           "--corners", "ff_27c_1v80_typ"])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert "ff_27c_1v80_typ misses the stretch row psrr, and no mends were given for a stretch row" in captured.err


def test_the_locks_corners_are_those_crossings():
    lock = {corner["name"]: corner for corner in
            tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())["corner"]}
    for name, corner in crossings.LOCK_CORNERS.items():
        assert crossings.parse_name(name).corner() | {"name": corner} == lock[corner]


# ---- the document --------------------------------------------------------

def test_doc_rewrites_only_between_the_markers(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET)
    out = tmp_path / "crossings.md"
    start, end = crossings.MARKERS["schematic"]
    out.write_text(f"# Crossings\n\nBefore.\n\n{start}\nold\n{end}\n\nAfter.\n")
    assert crossings.main(["doc", "--schematic", "--runs", str(runs), "--doc", str(out), "--corners", MET]) == 0
    text = out.read_text()
    assert text.startswith("# Crossings\n\nBefore.\n\n" + start)
    assert text.endswith(end + "\n\nAfter.\n") and "\nold\n" not in text
    assert "Generated by `make crossings SCHEMATIC=1`" in text and "signoff 1.6c and ngspice-45" in text
    assert ("with `signoff sim --schematic` on the schematic netlists at source commit e40d702-dirty" in text
            and "Every crossing ran on the same schematic netlists (SHA-256 " in text)
    assert "(schematic)" not in text


def test_doc_without_file_or_markers_writes_the_title_and_part(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET)
    code, out, _ = doc(runs, [MET], tmp_path, capsys)
    assert code == 0
    text = out.read_text()
    start, end = crossings.MARKERS["schematic"]
    assert text.startswith(crossings.TITLE + "\n\n## On the schematic\n\n" + start + "\n")
    assert text.endswith(end + "\n")


# ---- the headroom bench, one real run ------------------------------------

def test_headroom_bench_prints_its_figures_on_the_schematic(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(crossings.config_text("signoff/tia.toml", ROOT, "python -m rhizogrid.crossings config"))
    result = subprocess.run(["signoff", "sim", str(config), "headroom", "--corner", MET, "--schematic", "-j", "1",
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"headroom {MET}:"))
    figures = crossings._bench_body(line.split(": ", 1)[1])
    assert set(figures) == {"tail_vsd_v", "m5_vdsat_v", "headroom_mv"}
    tail, vdsat, headroom = (float(figures[name]) for name in ("tail_vsd_v", "m5_vdsat_v", "headroom_mv"))
    assert vdsat > 0
    assert headroom == pytest.approx((tail - vdsat) * 1e3, rel=1e-3, abs=0)


def test_pending_rows_list_each_crossing_not_decided(tmp_path, capsys):
    runs = put(put(put(tmp_path / "runs", VOIDED), REFUSED), MET, "ff_27c_1v80_typ",
               edits=[*zt_void(), ("# exit status: 0", "# exit status: 1")])
    runs = put(runs, MET, edits=without_row("noise"))
    names = [VOIDED, REFUSED, "ff_27c_1v80_typ", "ss_27c_1v80_typ", MET]
    code = crossings.main(["pending", "--schematic", "--runs", str(runs), "--mends", "none yet",
                           "--corners", ",".join(names)])
    rows = capsys.readouterr().out.splitlines()
    assert code == 0 and [row.split()[0] for row in rows] == [f"rhizogrid:crossings:{name}" for name in names]
    assert " not decided: idd void, 1 of 1 runs gave no value: " in rows[0] and "; offset void, " in rows[0]
    assert " not decided: refused by signoff: SIGNOFF ERROR: " in rows[1]
    assert " not decided: zt void, 1 of 1 runs gave no value: " in rows[2] and "mends tried" not in rows[2]
    assert rows[3].endswith(" not decided: not run")
    assert rows[4].endswith(" not decided: noise not printed")


# ---- the extracted netlists ----------------------------------------------

ON_OTA = ("dc_gain", "ugf", "pm_ol", "slew")


def judged_on_schematic(names):
    """Edits that leave exactly the rows names judged on the schematic in the extracted tt run, with
    signoff's closing line to match."""
    out = (EXTRACTED_CASES / f"{MET}.out").read_text().splitlines(keepends=True)
    table = (EXTRACTED_CASES / MET / "spec" / "table.md").read_text().splitlines(keepends=True)
    edits = []
    for name in crossings.ROW_NAMES:
        line = next(line for line in out if line.startswith(f"row {name}, "))
        row = table[2 + crossings.ROW_NAMES.index(name)]
        there = " on the schematic: " in line
        if there and name not in names:
            edits += [(line, line.replace(" on the schematic: ", ": ")),
                      (row, row.replace("| met on the schematic", "| met"))]
        elif not there and name in names:
            edits += [(line, line.replace(", met: ", ", met on the schematic: ")),
                      (row, row.replace("| met |", "| met on the schematic |")
                       .replace("| met (stretch) |", "| met on the schematic (stretch) |"))]
    if not names:
        edits.append(("Not a sign-off. Schematic of tia;", "Not a sign-off. Extracted netlists;"))
    return edits


def part(text, kind):
    start, end = crossings.MARKERS[kind]
    return text[text.index(start):text.index(end) + len(end)]


def test_an_extracted_run_reads_both_row_forms(tmp_path):
    runs = put(tmp_path, MET, cases=EXTRACTED_CASES)
    outcome = crossings.read_crossing(runs, crossings.parse_name(MET))
    assert outcome.kind == "extracted" and outcome.on_schematic == ("tia",)
    assert {name: row.judged for name, row in outcome.rows.items()} == {
        name: "extracted" if name in ON_OTA else "schematic" for name in crossings.ROW_NAMES}
    assert outcome.rows["dc_gain"].value == "3800.02" and outcome.rows["pm"].value == "76.2079"
    assert (outcome.rows["offset"].low, outcome.rows["offset"].high) == ("-3.6298", "2.3533")
    assert all(row.status == "met" for row in outcome.rows.values())
    assert not crossings.held(outcome)


@pytest.mark.parametrize("name", crossings.ROW_NAMES)
def test_a_row_on_the_schematic_in_an_extracted_run_does_not_hold_it(tmp_path, capsys, name):
    runs = put(tmp_path / "runs", MET, edits=judged_on_schematic([name]), cases=EXTRACTED_CASES)
    outcome = crossings.read_crossing(runs, crossings.parse_name(MET))
    assert [row.name for row in outcome.rows.values() if row.judged == "schematic"] == [name]
    binding = name not in crossings.STRETCH
    assert crossings.held(outcome) is not binding
    code, out, captured = doc(runs, [MET], tmp_path, capsys, kind=[])
    assert code == 0, captured.err
    cells = table_row(out.read_text(), MET)
    assert [cell for cell in cells if cell.endswith(" (schematic)")] == [cells[crossings.ROW_NAMES.index(name)]]
    assert (runs / "held.txt").read_text() == ("" if binding else f"{MET}\n")
    assert crossings.main(["pending", "--runs", str(runs), "--mends", "none yet", "--corners", MET]) == 0
    assert capsys.readouterr().out.strip() == (
        f"rhizogrid:crossings:{MET:<20s} not decided: {name} met on the schematic only" if binding else "")


def test_an_extracted_run_with_every_row_extracted_is_held_and_named_so(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET, "sf_m40c_1v98_typ", edits=judged_on_schematic([]), cases=EXTRACTED_CASES)
    put(runs, MET, cases=EXTRACTED_CASES)
    code, out, captured = doc(runs, [MET, "sf_m40c_1v98_typ"], tmp_path, capsys, kind=[])
    assert code == 0, captured.err
    text = out.read_text()
    assert "(schematic)" not in "".join(table_row(text, "sf_m40c_1v98_typ"))
    assert "with `signoff sim` on the extracted netlists at source commit f1fe9de-dirty" not in text
    assert "with `signoff sim` on the extracted netlists (tia on its schematic, as it has no layout yet) " in text
    assert (runs / "held.txt").read_text() == "sf_m40c_1v98_typ\n"
    held = tmp_path / "tia.crossings.toml"
    assert crossings.main(["held", "--runs", str(runs), "--out", str(held)]) == 0
    text = held.read_text()
    assert text.startswith(f"# generated by `python -m rhizogrid.crossings held --runs {runs} --out {held}`")
    assert "# crossings at which every binding row was met on the extracted netlists, less" in text
    assert tomllib.loads(text)["corner"] == [crossings.parse_name("sf_m40c_1v98_typ").corner()]

    # alone, the opening names no cell on its schematic
    alone = put(tmp_path / "alone", MET, edits=judged_on_schematic([]), cases=EXTRACTED_CASES)
    code, out, _ = doc(alone, [MET], tmp_path, capsys, kind=[])
    assert code == 0
    assert "with `signoff sim` on the extracted netlists at source commit f1fe9de-dirty, " in out.read_text()


def test_an_extracted_table_marks_what_was_judged_on_the_schematic(tmp_path, capsys):
    runs = put(put(tmp_path / "runs", MET, cases=EXTRACTED_CASES), MISSED, cases=EXTRACTED_CASES)
    code, out, captured = doc(runs, [MET, MISSED], tmp_path, capsys, kind=[])
    assert code == 0, captured.err
    text = out.read_text()
    start, end = crossings.MARKERS["extracted"]
    assert text.startswith(f"{crossings.TITLE}\n\n## On the extracted TIA\n\n{start}\n")
    assert text.endswith(end + "\n")
    assert ("Generated by `make crossings` (the module rhizogrid.crossings) from the runs in "
            f"{runs}, which ran 2 of the 2 crossings with `signoff sim` on the extracted netlists (tia on its "
            "schematic, as it has no layout yet) at source commit f1fe9de-dirty, with signoff 1.6c and "
            "ngspice-45, on 2026-12-25 UTC. Rather than edit it, run `make crossings` again. Every crossing ran "
            "on the same netlists (SHA-256 ") in text
    cells = table_row(text, MISSED)
    index = crossings.ROW_NAMES.index
    assert cells[index("dc_gain")] == "3699.26" and cells[index("slew")] == "3.73097"
    assert cells[index("zt")] == "**663.056** (schematic)" and cells[index("pm")] == "80.4057 (schematic)"
    assert cells[index("offset")] == "-3.5935, 2.6207 (schematic)" and cells[-1] == "37.245"
    assert "- ss_m40c_1v62_high: 663.056 kOhm (at least 400, at most 600) on the schematic; rf_t_kohm = 678.92" in text
    assert (runs / "missed.txt").read_text() == (
        f"{MISSED}: zt 663.056 kOhm (at least 400, at most 600) on the schematic\n")
    assert (runs / "held.txt").read_text() == ""

    assert crossings.main(["pending", "--runs", str(runs), "--mends", "none yet",
                           "--corners", f"{MET},{MISSED}"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"rhizogrid:crossings:{MET:<20s} not decided: pm, idd, noise, offset, zt met on the schematic only",
        f"rhizogrid:crossings:{MISSED:<20s} zt 663.056 kOhm (at least 400, at most 600) on the schematic, "
        "rf_t_kohm = 678.92; mends tried: none yet"]


def test_a_miss_on_the_extracted_netlist_is_bold_and_not_marked(tmp_path, capsys):
    edits = [("row ugf, met: 8.29608 MHz", "row ugf, missed: 4.99 MHz"),
             ("| 8.2961 | MHz | tt_27c_1v80_typ | 8.2961 | 8.2961 | met |",
              "| 4.99 | MHz | tt_27c_1v80_typ | 4.99 | 4.99 | missed |"),
             ("# exit status: 0", "# exit status: 1")]
    runs = put(tmp_path / "runs", MET, edits=edits, cases=EXTRACTED_CASES)
    code, out, captured = doc(runs, [MET], tmp_path, capsys, kind=[])
    assert code == 0, captured.err
    assert table_row(out.read_text(), MET)[crossings.ROW_NAMES.index("ugf")] == "**4.99**"
    assert (runs / "missed.txt").read_text() == f"{MET}: ugf 4.99 MHz (at least 5)\n"
    assert crossings.main(["pending", "--runs", str(runs), "--mends", "none yet", "--corners", MET]) == 0
    assert capsys.readouterr().out.strip() == (
        f"rhizogrid:crossings:{MET:<20s} ugf 4.99 MHz (at least 5), headroom_mv = 423.78, loop_ugf_mhz = 1.4415; "
        "mends tried: none yet")


@pytest.mark.parametrize("other", [MISSED, REFUSED])
@pytest.mark.parametrize("first", ["extracted", "schematic"])
@pytest.mark.parametrize("command", ["doc", "held", "pending"])
def test_a_folder_of_both_kinds_is_refused(tmp_path, capsys, other, first, command):
    runs = put(put(tmp_path / "runs", MET, cases=EXTRACTED_CASES), other)
    names = [MET, other] if first == "extracted" else [other, MET]
    argv = {"doc": ["doc", "--doc", str(tmp_path / "crossings.md")],
            "held": ["held", "--out", str(tmp_path / "held.toml")],
            "pending": ["pending", "--mends", "none yet"]}[command]
    for kind in ([], SCHEMATIC):
        code = crossings.main([*argv, *kind, "--runs", str(runs), "--corners", ",".join(names)])
        captured = capsys.readouterr()
        assert code == 1 and captured.out == ""
        assert (f"{runs}: the crossings ran on both kinds of netlists, 1 ({MET}) on the extracted netlists and "
                f"1 ({other}) on the schematic. Rerun them") in captured.err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs"]
    assert not (runs / "held.txt").exists()


def test_a_folder_of_one_kind_read_as_the_other_is_refused(tmp_path, capsys):
    extracted = put(tmp_path / "extracted", MET, cases=EXTRACTED_CASES)
    code, out, captured = doc(extracted, [MET], tmp_path, capsys)
    assert code == 1 and not out.exists()
    assert "ran on the extracted netlists, not on the schematic (read them without --schematic)" in captured.err
    schematic = put(tmp_path / "schematic", MET)
    code, out, captured = doc(schematic, [MET], tmp_path, capsys, kind=[])
    assert code == 1 and not out.exists()
    assert "ran on the schematic, not on the extracted netlists (read them with --schematic)" in captured.err


@pytest.mark.parametrize("old, new, message", [
    ("row dc_gain, met: ", "row dc_gain, met : ", r":\d+: not understood: 'row dc_gain, met : "),
    ("row dc_gain, met: ", "row dc_gain, passed: ", r":\d+: not understood: 'row dc_gain, passed: "),
    ("row pm, met on the schematic: ", "row pm, met on the layout: ", r":\d+: not understood: 'row pm, met on the "),
    ("row pm, met on the schematic: ", "row pm, met on the  schematic: ", r":\d+: not understood: 'row pm, "),
    ("MHz (at least 5) at", "MHz at least 5 at", r":\d+: not understood: 'row ugf, met: "),
    ("# netlists: extracted", "# netlists: layout", r":6: netlists 'layout', neither extracted nor schematic"),
    ("# netlists: extracted\n", "", r":6: expected the line '# netlists: \.\.\.'"),
    ("-j 1 --out", "--schematic -j 1 --out", r":1: the command has --schematic, while the netlists are extracted"),
    ("Schematic of tia;", "Extracted netlists;",
     "closing line says extracted netlists, while pm, idd, noise, offset, zt, psrr, flicker_corner are judged"),
    ("Schematic of tia;", "Schematic of;", r":\d+: not understood: 'Not a sign-off\. Schematic of;"),
    ("| 76.208 | deg | tt_27c_1v80_typ | 76.208 | 76.208 | met on the schematic |",
     "| 76.208 | deg | tt_27c_1v80_typ | 76.208 | 76.208 | met |", r"table\.md:6: the row reads 'deg', 'met', "),
    ("| 3800 | V/V | tt_27c_1v80_typ | 3800 | 3800 | met |",
     "| 3800 | V/V | tt_27c_1v80_typ | 3800 | 3800 | met on the schematic |",
     r"table\.md:3: the row reads 'V/V', 'met on the schematic', "),
])
def test_a_garbled_extracted_run_fails_naming_the_file_and_line(tmp_path, capsys, old, new, message):
    runs = put(tmp_path / "runs", MET, edits=[(old, new)], cases=EXTRACTED_CASES)
    code, out, captured = doc(runs, [MET], tmp_path, capsys, kind=[])
    assert code == 1 and not out.exists()
    assert re.search(re.escape(str(runs / MET)) + ".*" + message, captured.err), captured.err


@pytest.mark.parametrize("old, new, message", [
    ("row dc_gain, met on the schematic: ", "row dc_gain, met: ",
     r":\d+: row dc_gain is judged on the extracted netlist in a run on the schematic"),
    ("Schematic of ota, tia, tia_fb;", "Extracted netlists;",
     "closing line says extracted netlists, while the run is on the schematic"),
    ("# netlists: schematic", "# netlists: extracted",
     r":1: the command has --schematic, while the netlists are extracted"),
    (" --schematic -j 1", " -j 1", r":1: the command lacks --schematic, while the netlists are schematic"),
])
def test_a_run_on_the_schematic_refuses_what_only_an_extracted_one_prints(tmp_path, capsys, old, new, message):
    runs = put(tmp_path / "runs", MET, edits=[(old, new)])
    code, out, captured = doc(runs, [MET], tmp_path, capsys)
    assert code == 1 and not out.exists()
    assert re.search(re.escape(str(runs / MET)) + ".*" + message, captured.err), captured.err


@pytest.mark.parametrize("order", [("extracted", "schematic"), ("schematic", "extracted")])
def test_each_kind_rewrites_its_own_part_only(tmp_path, capsys, order):
    runs = {"extracted": put(tmp_path / "extracted", MET, cases=EXTRACTED_CASES),
            "schematic": put(tmp_path / "schematic", MET)}
    flags = {"extracted": [], "schematic": SCHEMATIC}
    out = tmp_path / "crossings.md"
    for kind in order:
        assert crossings.main(["doc", *flags[kind], "--runs", str(runs[kind]), "--doc", str(out),
                               "--corners", MET]) == 0
    before = out.read_text()
    assert before.startswith(crossings.TITLE + "\n\n" + crossings.SECTION[order[0]] + "\n\n")
    assert before.index(crossings.SECTION[order[0]]) < before.index(crossings.SECTION[order[1]])
    assert table_row(part(before, "extracted"), MET)[0] == "3800.02"
    assert table_row(part(before, "schematic"), MET)[0] == "10542.6"

    # the first kind again, with another gain
    line = {"extracted": "row dc_gain, met: 3800.02 ", "schematic": "row dc_gain, met on the schematic: 10542.6 "}
    again = put(tmp_path / "again", MET, edits=[(line[order[0]], line[order[0]].replace(" 3800.02 ", " 3900.5 ")
                                                 .replace(" 10542.6 ", " 3900.5 "))],
                cases=EXTRACTED_CASES if order[0] == "extracted" else CASES)
    assert crossings.main(["doc", *flags[order[0]], "--runs", str(again), "--doc", str(out), "--corners", MET]) == 0
    after = out.read_text()
    assert table_row(part(after, order[0]), MET)[0] == "3900.5"
    assert after.replace(part(after, order[0]), "") == before.replace(part(before, order[0]), "")


def test_a_report_without_the_kinds_markers_gets_its_part_at_the_end(tmp_path, capsys):
    runs = put(tmp_path / "runs", MET, cases=EXTRACTED_CASES)
    out = tmp_path / "crossings.md"
    out.write_text(f"{crossings.TITLE}\n\nWe ran them.\n")
    assert crossings.main(["doc", "--runs", str(runs), "--doc", str(out), "--corners", MET]) == 0
    start, end = crossings.MARKERS["extracted"]
    text = out.read_text()
    assert text.startswith(f"{crossings.TITLE}\n\nWe ran them.\n\n## On the extracted TIA\n\n{start}\n")
    assert text.endswith(end + "\n")


@pytest.mark.parametrize("markers", [
    lambda start, end: f"{start}\nold\n{start}\nold\n{end}\n",
    lambda start, end: f"{start}\nold\n{end}\nold\n{end}\n",
    lambda start, end: f"{end}\nold\n{start}\n",
    lambda start, end: f"{start}\nold\n",
    lambda start, end: f"old\n{end}\n",
], ids=["two starts", "two ends", "end first", "no end", "no start"])
def test_garbled_markers_are_refused_and_the_report_kept(tmp_path, capsys, markers):
    runs = put(tmp_path / "runs", MET, cases=EXTRACTED_CASES)
    out = tmp_path / "crossings.md"
    text = f"{crossings.TITLE}\n\n" + markers(*crossings.MARKERS["extracted"]) + "\nAfter.\n"
    out.write_text(text)
    assert crossings.main(["doc", "--runs", str(runs), "--doc", str(out), "--corners", MET]) == 1
    assert "markers of the generated part on the extracted netlists" in capsys.readouterr().err
    assert out.read_text() == text


@pytest.mark.parametrize("flag, kind, folder", [([], "extracted", "build/crossings"),
                                                (SCHEMATIC, "schematic", "build/crossings-schematic")])
def test_run_is_on_the_extracted_netlists_unless_asked_and_each_kind_in_its_folder(tmp_path, monkeypatch,
                                                                                    flag, kind, folder):
    calls = refusing_signoff(monkeypatch, "f1fe9de")
    monkeypatch.chdir(tmp_path)
    Path("crossings.toml").write_text("")
    assert crossings.main(["run", *flag, "--config", "crossings.toml", "--jobs", "1", "--corners", MET]) == 1
    assert [command for command, _ in calls] == [
        ["signoff", "sim", "crossings.toml", *crossings.BENCHES, "--corner", MET, *flag, "-j", "1",
         "--out", f"{folder}/{MET}"]]
    assert sorted(path.name for path in Path(folder).iterdir()) == [f"{MET}.out"]
    assert Path(folder, f"{MET}.out").read_text().splitlines()[5] == f"# netlists: {kind}"
    outcome = crossings.read_crossing(folder, crossings.parse_name(MET))
    assert outcome.state == "refused" and outcome.kind == kind
    assert sorted(path.name for path in Path("build").iterdir()) == [Path(folder).name]


@pytest.mark.parametrize("schematic, words", [
    ("", ["run --out build/crossings", "doc --runs build/crossings"]),
    ("1", ["run --schematic --out build/crossings-schematic", "doc --schematic --runs build/crossings-schematic"]),
])
def test_make_crossings_runs_the_extracted_netlists_unless_schematic_is_set(schematic, words):
    result = subprocess.run(["make", "-n", "crossings", f"SCHEMATIC={schematic}", "PYTHON=python3"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for word in words:
        assert f"python3 -m rhizogrid.crossings {word}" in result.stdout
    assert ("--schematic" in result.stdout) is bool(schematic)


@pytest.mark.parametrize("schematic", ["yes", "0", "1 1"])
def test_make_crossings_refuses_any_other_choice(schematic):
    # PYTHON=false, so that a recipe that went on would fail with another message
    result = subprocess.run(["make", "crossings", f"SCHEMATIC={schematic}", "PYTHON=false"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SCHEMATIC is 1 or unset" in result.stderr
