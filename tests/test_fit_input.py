"""Input checks of `rhizogrid fit`, its tables and reports, and its worst-corner pick."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from rhizogrid.fit import ngspice, report

FITS = Path(__file__).parent / "cases" / "fit"


def fit(tmp_path, *args):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "fit", *args, "--out", str(out)],
                            cwd=tmp_path, capture_output=True, text=True)
    return result, out


@pytest.mark.parametrize("args, says", [
    (["--device", "nokit"], "unknown device 'nokit'"),
    (["--device", "pfet_01v8_lvt", "--corners", "tt,xx"], "unknown corner 'xx'"),
    (["--device", "pfet_01v8_lvt", "--corners", "tt,tt"], "names a corner twice"),
    (["--device", "pfet_01v8_lvt", "--corners", "tt,"], "not a comma-separated list"),
    (["--device", "pfet_01v8_lvt", "--corners", "tt,nokit_cold"], "unknown corner 'nokit_cold'"),
    (["--device", "pfet_01v8_lvt", "--corners", "ss_cld"], "unknown corner 'ss_cld'"),
    (["--device", "pfet_01v8_lvt", "--l", "0.34"], "below pfet_01v8_lvt's minimum L of 0.35 um"),
    (["--device", "pfet_01v8_lvt", "--l", "1,0.34"], "below pfet_01v8_lvt's minimum L of 0.35 um"),
    (["--device", "pfet_01v8_lvt", "--l", "1,1"], "names a length twice"),
    (["--device", "pfet_01v8_lvt", "--l", "1,x"], "'x' is not a number"),
    (["--device", "pfet_01v8_lvt", "--w", "0"], "--w '0' must be a positive number"),
    (["--device", "nfet_01v8", "--w", "0.41"], "below nfet_01v8's minimum W of 0.42 um"),
    (["--device", "nfet_01v8", "--w", "10.001"], "off the 5 nm manufacturing grid"),
    (["--corners", "tt"], "--device"),
])
def test_bad_input_exits_2_and_writes_nothing(tmp_path, args, says):
    result, out = fit(tmp_path, *args)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("rhizogrid: error:") and says in lines[0], result.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_least_l_is_taken(tmp_path):
    from rhizogrid import cli
    args = cli.parser().parse_args(["fit", "--device", "pfet_01v8_lvt", "--l", "0.35,1",
                                    "--out", str(tmp_path / "o")])
    params, _ = args.check(args)
    assert params["lengths"] == [0.35, 1.0] and params["corners"] == ["tt", "ss", "ff"]
    assert list(tmp_path.iterdir()) == []


def test_fit_decks_load_each_crossing_from_its_process_section(tmp_path):
    from rhizogrid import cli, kit
    from rhizogrid.fit import deck
    args = cli.parser().parse_args(["fit", "--device", "pfet_01v8", "--corners", "ss_cold,sf_cold,ff_hot",
                                    "--out", str(tmp_path / "o")])
    params, _ = args.check(args)
    assert params["corners"] == ["ss_cold", "sf_cold", "ff_hot"]
    for corner, section in zip(params["corners"], ("ss", "sf", "ff")):
        for text, _ in (deck.transfer(params["device"], corner, 10.0, [1.0]),
                        deck.output(params["device"], corner, 10.0, [(1.0, 0.6)])):
            assert f".lib {kit.model_library()} {section}" in text.splitlines(), corner


TABLE = (" v-sweep         i(vm0)          i(vm1)\n"
         " 0.00000000e+00  1.0e-09  2.0e-09\n"
         " 5.00000000e-03  1.1e-09  2.1e-09\n")


def table(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    return path


def test_table_read(tmp_path):
    columns = ngspice.read(table(tmp_path, TABLE), ["i(vm0)", "i(vm1)"], 2)
    assert columns == [[0.0, 0.005], [1e-9, 1.1e-9], [2e-9, 2.1e-9]]


@pytest.mark.parametrize("text, rows, says", [
    (TABLE, 3, "2 rows, expected 3"),
    (TABLE.replace("2.1e-09", ""), 2, "2 columns, expected 3"),
    (TABLE.replace("2.1e-09", "2.1e-0x"), 2, "'2.1e-0x' is not a number"),
    (TABLE.replace("2.1e-09", "nan"), 2, "'nan' is not a finite number"),
    (TABLE.replace("i(vm1)", "i(vm2)"), 2, "names other vectors"),
    ("", 2, "is empty"),
])
def test_garbled_table_is_an_error(tmp_path, text, rows, says):
    with pytest.raises(ngspice.RunError, match=r".*" + says.replace("(", r"\(").replace(")", r"\)")):
        ngspice.read(table(tmp_path, text), ["i(vm0)", "i(vm1)"], rows)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(ngspice.RunError, match="is missing"):
        ngspice.read(tmp_path / "none.txt", ["i(vm0)"], 1)


@pytest.mark.parametrize("worst, corner", [(min, "ss"), (max, "ff")])
def test_worst_corner_does_not_depend_on_order(worst, corner):
    forward = {"tt": 2.0, "ss": 1.0, "ff": 3.0}
    backward = dict(reversed(list(forward.items())))
    assert list(forward) != list(backward)
    assert report.pick(forward, worst) == report.pick(backward, worst) == corner


def test_tie_goes_to_the_first_name():
    assert report.pick({"tt": 1.0, "ff": 1.0}, min) == report.pick({"ff": 1.0, "tt": 1.0}, min) == "ff"


def test_worst_corners_per_l_and_vt_by_magnitude():
    records = [{"corner": corner, "l_um": 1.0, "k_a_per_v2": k, "vt_v": vt, "va_v": va}
               for corner, k, vt, va in (("tt", 50e-6, -0.45, 7.0), ("ss", 33e-6, -0.35, 7.3),
                                         ("ff", 67e-6, -0.50, 6.9))]
    for order in (records, records[::-1]):
        worst = report.worst_corners(order)
        # |V_t| greatest at ff, not ss
        assert worst == {"k_a_per_v2": {"1": "ss"}, "vt_v": {"1": "ff"}, "va_v": {"1": "ff"}}


def _doc_json(tmp_path, name="nfet_01v8"):
    record = {"corner": "tt", "temp_c": 27.0, "l_um": 1.0, "w_um": 10.0, "vt_v": 0.56,
              "k_a_per_v2": 212e-6, "va_v": 15.8, "lambda_per_v": 1 / 15.8, "r2": 0.9999,
              "window_points": 80}
    doc = {"run_utc": "2026-12-24 23:00", "ngspice": "ngspice-45", "kit": "sky130A", "model_library": "lib",
           "generator": f"written by `rhizogrid fit --device {name}`; do not edit, rerun the command",
           "device": name, "transfer_vds_v": 0.9, "window_above_vt_v": [0.1, 0.5],
           "tangent_vds_v": [0.6, 1.2], "va_overdrive_v": 0.2, "corner_temp_c": {"tt": 27.0},
           "worst": report.worst_corners([record]), "points": [record]}
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(doc))
    return path, doc


def test_printed_table_row():
    record = {"corner": "tt", "temp_c": 27.0, "l_um": 1.0, "vt_v": 0.56, "k_a_per_v2": 212e-6,
              "va_v": 15.8, "lambda_per_v": 1 / 15.8, "r2": 0.9999, "window_points": 80}
    lines = report.table([record]).splitlines()
    assert "K uA/V2" in lines[0]
    assert lines[1].split() == ["tt", "27", "1", "0.560", "212.0", "15.80", "0.0633", "0.99990", "80"]


def test_fit_report_written(tmp_path):
    from rhizogrid.fit import doc
    path, _ = _doc_json(tmp_path)
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), str(path)]) == 0
    text = out.read_text()
    assert text.startswith("# Square-law fit") and "Generated by `make fit`" in text
    assert "2026-12-24 23:00 UTC" in text and "`rhizogrid fit --device nfet_01v8`" in text
    assert "| tt | 27 | 1 | 0.560 | 212.0 | 15.80 | 0.0633 | 0.99990 | 80 |" in text
    assert f"plotted in {path.with_suffix('.png')}" in text


@pytest.mark.parametrize("spoil", ["missing", "not json", "no points"])
def test_fit_report_refuses_a_bad_json(tmp_path, spoil, capsys):
    from rhizogrid.fit import doc
    path, content = _doc_json(tmp_path)
    if spoil == "missing":
        path.unlink()
    elif spoil == "not json":
        path.write_text("{ points: ")
    else:
        del content["points"]
        path.write_text(json.dumps(content))
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), str(path)]) == 2
    assert "rhizogrid.fit.doc: error:" in capsys.readouterr().err and not out.exists()


def _two_fits(tmp_path, change):
    """An nfet_01v8 and a pfet_01v8 fit, the second changed by change(doc)."""
    first, _ = _doc_json(tmp_path, "nfet_01v8")
    second, content = _doc_json(tmp_path, "pfet_01v8")
    change(content)
    second.write_text(json.dumps(content))
    return first, second


def _width(width):
    def change(content):
        for point in content["points"]:
            point["w_um"] = width
    return change


@pytest.mark.parametrize("order", [1, -1])
def test_fit_report_gives_each_fit_its_own_w(tmp_path, order):
    from rhizogrid.fit import doc
    paths = _two_fits(tmp_path, _width(5.0))[::order]
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), *map(str, paths)]) == 0
    text = out.read_text()
    assert "| nfet_01v8 |  | 10 | tt |" in text
    assert "| pfet_01v8 | tail (M5), load (M7), bias diode (M8) | 5 | tt |" in text
    assert "W = " not in text


@pytest.mark.parametrize("order", [1, -1])
def test_fit_report_gives_each_fit_its_own_corners(tmp_path, order):
    from rhizogrid.fit import doc
    paths = [FITS / "nfet_01v8_lvt.json", FITS / "pfet_01v8_lvt.json"][::order]
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), *map(str, paths)]) == 0
    text = out.read_text()
    assert "| nfet_01v8_lvt | mirror (M3, M4), second stage (M6) | 10 | tt, ss, ff, ff_hot |" in text
    assert "| pfet_01v8_lvt | input pair (M1, M2) | 10 | tt, ss, ff, ff_hot, ss_cold, sf_cold |" in text


def _window(content):
    content["window_above_vt_v"] = [0.1, 0.4]


def _corner_hot(content):
    content["corner_temp_c"] = {"tt": 125.0}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("change, says", [
    (_window, "window_above_vt_v is [0.1, "),
    (lambda content: content.update(va_overdrive_v=0.3), "va_overdrive_v is 0."),
    (lambda content: content.update(transfer_vds_v=0.8), "transfer_vds_v is 0."),
    (lambda content: content.update(ngspice="ngspice-44"), "ngspice is ngspice-4"),
    (_corner_hot, "gives tt at "),
])
def test_fit_report_refuses_fits_of_two_sweeps(tmp_path, capsys, order, change, says):
    from rhizogrid.fit import doc
    paths = _two_fits(tmp_path, change)[::order]
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), *map(str, paths)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("rhizogrid.fit.doc: error:") and says in err and not out.exists()


def test_fit_report_takes_a_pmos_sweep_as_its_magnitude(tmp_path):
    from rhizogrid.fit import doc
    paths = _two_fits(tmp_path, lambda content: content.update(transfer_vds_v=-0.9))
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), *map(str, paths)]) == 0
    assert "|V_DS| = 0.9 V" in out.read_text()


@pytest.mark.parametrize("width", ["missing", "10", None, 0, -10.0, float("nan"), True])
def test_fit_report_refuses_a_missing_or_garbled_w(tmp_path, capsys, width):
    from rhizogrid.fit import doc
    path, content = _doc_json(tmp_path)
    if width == "missing":
        del content["points"][0]["w_um"]
    else:
        content["points"][0]["w_um"] = width
    path.write_text(json.dumps(content))
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), str(path)]) == 2
    err = capsys.readouterr().err
    assert "w_um" in err and "not a positive number" in err and not out.exists()


def test_fit_report_refuses_one_fit_of_two_w(tmp_path, capsys):
    from rhizogrid.fit import doc
    path, content = _doc_json(tmp_path)
    content["points"].append(dict(content["points"][0], corner="ss", w_um=5.0))
    path.write_text(json.dumps(content))
    out = tmp_path / "fit.md"
    assert doc.main(["--out", str(out), str(path)]) == 2
    assert "a fit holds one W" in capsys.readouterr().err and not out.exists()


def test_plot_titles_follow_the_sweep(monkeypatch):
    from rhizogrid.fit import deck, run
    assert report.transfer_title("pfet_01v8", 1.0) == \
        "pfet_01v8, L 1 um: transfer at |V_DS| 0.9 V, fit dashed"
    assert report.output_title() == "output at |V_t| + 0.1, 0.2 (bold), 0.3 V; tangent dashed"
    monkeypatch.setattr(deck, "VDS_SAT_V", 0.8)
    monkeypatch.setattr(run, "OVERDRIVES_V", (0.15, 0.25))
    monkeypatch.setattr(run, "VA_OVERDRIVE_V", 0.25)
    assert "|V_DS| 0.8 V" in report.transfer_title("pfet_01v8", 1.0)
    assert report.output_title() == "output at |V_t| + 0.15, 0.25 (bold) V; tangent dashed"
