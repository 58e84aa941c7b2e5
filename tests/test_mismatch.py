"""The offset report of `make mc`, on sample folders written here and on one short signoff run."""
import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from rhizogrid import mismatch

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tia.limits.toml"
HEADER = "row,where,value,unit,netlist\n"


def runs(folder, values, corner="tt", csv_text=None):
    """A `signoff sim --out` folder, each sample a float for its vos_mv line or a str for its whole log."""
    for k, value in enumerate(values, 1):
        log = mismatch.sample_folder(folder, corner, k) / "run.log"
        log.parent.mkdir(parents=True)
        text = value if isinstance(value, str) else f"Doing analysis at TEMP = 27\nvos_mv = {value!r}\n"
        log.write_text(text)
    (folder / "spec" / "values.csv").write_text(
        csv_text if csv_text is not None
        else HEADER + f'offset,"{corner}, 3sigma of {len(values)} samples",-4.4,mV,schematic\n')
    return folder


def test_summary_against_the_formula():
    stats = mismatch.summary([(1, 1.0), (2, 2.0), (3, 3.0), (4, 4.0)])
    sigma = math.sqrt(((1.5 ** 2) * 2 + (0.5 ** 2) * 2) / 3)
    assert stats["mean"] == 2.5 and stats["sigma"] == pytest.approx(sigma, rel=1e-12, abs=0)
    assert stats["low"] == pytest.approx(2.5 - 3 * sigma, rel=1e-12, abs=0)
    assert stats["high"] == pytest.approx(2.5 + 3 * sigma, rel=1e-12, abs=0)


@pytest.mark.parametrize("values, worst", [
    ([(1, -3.0), (2, 2.0)], (1, -3.0)),
    ([(1, 2.0), (2, -3.0)], (2, -3.0)),
    ([(1, 3.0), (2, -2.0)], (1, 3.0)),
    ([(1, -2.0), (2, 3.0)], (2, 3.0)),
])
def test_worst_is_farthest_from_zero_in_either_order(values, worst):
    assert mismatch.summary(values)["worst"] == worst


def test_one_value_has_no_sigma_two_have():
    with pytest.raises(mismatch.ReportError, match="two or more"):
        mismatch.summary([(1, 1.0)])
    assert mismatch.summary([(1, 1.0), (2, 2.0)])["sigma"] == pytest.approx(math.sqrt(0.5), abs=0)


def test_voided_and_stepped_samples_are_counted(tmp_path):
    log = ("Note: Starting dynamic gmin stepping\n"
           "Error: 1.76116e+272, 2 out of range for ^\n")
    stepped = "Note: Starting true gmin stepping\nvos_mv = 0.5\n"
    values, voided, steps = mismatch.read_corner(runs(tmp_path, [1.0, log, stepped, -1.0]), "tt", 4)
    assert values == [(1, 1.0), (3, 0.5), (4, -1.0)]
    assert voided == [(2, "Error: 1.76116e+272, 2 out of range for ^")]
    assert steps == 2


@pytest.mark.parametrize("text, message", [
    ("vos_mv = 1.2 mV\n", "is not vos_mv = number"),
    ("vos_mv = abc\n", "is not vos_mv = number"),
    ("vos_mv = nan\n", "is not vos_mv = number"),
    ("vos_mv =\n", "is not vos_mv = number"),
    ("vos_mv = 1.0\nvos_mv = 2.0\n", "printed 2 times"),
])
def test_garbled_sample_stops(tmp_path, text, message):
    with pytest.raises(mismatch.ReportError, match=message):
        mismatch.read_corner(runs(tmp_path, [1.0, text]), "tt", 2)


def test_missing_or_extra_sample_stops(tmp_path):
    folder = runs(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(mismatch.ReportError, match="more than 2 samples"):
        mismatch.read_corner(folder, "tt", 2)
    with pytest.raises(mismatch.ReportError, match="missing"):
        mismatch.read_corner(folder, "tt", 4)
    with pytest.raises(mismatch.ReportError, match="missing"):
        mismatch.read_corner(folder, "ss_hot", 3)


def test_netlist_from_values_and_garbled_values(tmp_path):
    folder = runs(tmp_path, [1.0, 2.0])
    assert mismatch.netlist(folder, "tt", 2) == "schematic"
    assert mismatch.netlist(folder, "tt", 3).startswith("not stated")
    (folder / "spec" / "values.csv").write_text("row;where;value\n")
    with pytest.raises(mismatch.ReportError, match="not signoff's table"):
        mismatch.netlist(folder, "tt", 2)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(mismatch.ReportError, match="missing"):
        mismatch.netlist(folder, "tt", 2)


def test_row_samples_from_the_limits(tmp_path):
    assert mismatch.row_samples(LIMITS) == 40
    (tmp_path / "bad.toml").write_text('[[spec]]\nname = "offset"\nsamples = "forty"\n')
    for path in (tmp_path / "bad.toml", tmp_path / "none.toml"):
        with pytest.raises(mismatch.ReportError, match="no sample count"):
            mismatch.row_samples(path)


def _report(tmp_path, folder, count, corners="tt"):
    out = tmp_path / "report.md"
    result = subprocess.run([sys.executable, "-m", "rhizogrid.mismatch", "--runs", str(folder), "--corners",
                             corners, "--samples", str(count), "--limits", str(LIMITS), "--command",
                             f"make mc N={count}", "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out


@pytest.mark.parametrize("count, first", [(39, False), (40, True)])
def test_report_gives_the_rows_samples_only_when_there_are_enough(tmp_path, count, first):
    folder = runs(tmp_path / "runs", [float(k % 7 - 3) for k in range(count)])
    result, out = _report(tmp_path, folder, count)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ("first 40: mean - 3 sigma" in text) == first
    assert "Samples that gave no value: none." in text and f"`make mc N={count}`" in text


@pytest.mark.parametrize("count, refused", [(1, True), (2, False)])
def test_one_sample_a_corner_is_refused_and_two_are_reported(tmp_path, count, refused):
    folder = runs(tmp_path / "runs", [1.0, 2.0][:count])
    result, out = _report(tmp_path, folder, count)
    if refused:
        assert result.returncode == 2 and "--samples must be 2 or more" in result.stderr and not out.exists()
    else:
        assert result.returncode == 0, result.stderr
        assert out.exists()


def test_report_gives_no_first_figure_when_one_of_the_rows_samples_is_void(tmp_path):
    folder = runs(tmp_path / "runs", [1.0, "Error: no convergence\n"] + [float(k % 5) for k in range(39)])
    result, out = _report(tmp_path, folder, 41)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "first 40: mean - 3 sigma" not in text and "the figure of the first 40 is not given" in text


def test_report_lists_a_void_sample_and_stops_on_a_missing_one(tmp_path):
    folder = runs(tmp_path / "runs", [1.0, "Error: no convergence\n", 2.0, 3.0])
    result, out = _report(tmp_path, folder, 4)
    assert result.returncode == 0, result.stderr
    assert "- tt sample 2: Error: no convergence" in out.read_text()
    result, _ = _report(tmp_path, folder, 5)
    assert result.returncode == 1 and "missing" in result.stderr


def test_report_against_signoffs_own_figure(tmp_path):
    # signoff's mean +- 3 sigma, on the schematic: no layout exists before the unit tests
    folder = tmp_path / "runs"
    result = subprocess.run(["signoff", "sim", "signoff/tia.toml", "offset", "--corner", "tt", "--samples",
                             "5", "--schematic", "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values, voided, stepped = mismatch.read_corner(folder, "tt", 5)
    assert not voided and stepped == 0
    stats = mismatch.summary(values)
    rows = list(csv.reader((folder / "spec" / "values.csv").read_text().splitlines()))
    bounds = sorted(float(row[2]) for row in rows[1:] if row[0] == "offset")
    assert [stats["low"], stats["high"]] == pytest.approx(bounds, abs=1e-6)
