"""Input checks of `rhizogrid size`, on the committed fits (no ngspice)."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rhizogrid import units

FITS = Path(__file__).parent / "cases" / "fit"


@pytest.mark.parametrize("text, value", [("500k", 500e3), ("5p", 5e-12), ("0.9", 0.9), ("5M", 5e6),
                                         ("2.5meg", 2.5e6), ("1e3", 1e3), ("10m", 10e-3), (".5u", 0.5e-6),
                                         ("2G", 2e9), ("3n", 3e-9), ("7f", 7e-15), ("5K", 5e3),
                                         ("2MEG", 2e6)])
def test_value_parsed(text, value):
    assert math.isclose(units.value(text, "--x"), value, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["5x", "5pF", "", "k", "1e400", "nan", "5 p", "--5k"])
def test_garbled_value_refused(text):
    with pytest.raises(units.UnitError):
        units.value(text, "--x")


@pytest.mark.parametrize("text", ["-5k", "0", "0p"])
def test_value_not_positive_refused(text):
    with pytest.raises(units.UnitError, match="positive"):
        units.positive(text, "--rf")


def _size(tmp_path, *args):
    shutil.copytree(FITS, tmp_path / "fit")
    cmd = [sys.executable, "-m", "rhizogrid.cli", "size", *args, "--fit", str(tmp_path / "fit"),
           "--out", str(tmp_path / "out"), "--cells", str(tmp_path / "cells"),
           "--report", str(tmp_path / "doc" / "sizing.md")]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=tmp_path)


def _nothing_written(tmp_path):
    return not any((tmp_path / p).exists() for p in ("out", "cells", "doc"))


@pytest.mark.parametrize("args, reason", [
    (["tia", "--rf", "-5k", "--cs", "5p", "--vb", "0.9"], "--rf '-5k' must be positive"),
    (["tia", "--rf", "500k", "--cs", "5x", "--vb", "0.9"], "--cs '5x' is not a value"),
    (["tia", "--rf", "500k", "--cs", "5p", "--vb", "2.0"], "--vb 2.0 is outside the supply"),
    (["tia", "--rf", "500k", "--cs", "5p", "--vb", "0"], "--vb 0 is outside the supply"),
    (["tia", "--rf", "500k", "--cs", "5p", "--vb", "-0.1"], "--vb -0.1 is outside the supply"),
    (["tia", "--rf", "500k", "--cs", "5p", "--vb", "0.9", "--cl", "0"], "--cl '0' must be positive"),
    (["tia", "--rf", "500k", "--cs", "5p", "--vb", "0.9", "--cl", "-2p"], "--cl '-2p' must be positive"),
    (["tia", "--rf", "500k", "--cs", "5p", "--vb", "0.9", "--gbw", "5MHz"], "--gbw '5MHz' is not a value"),
    (["ota", "--rf", "500k", "--cs", "5p", "--vb", "0.9"], "unknown block 'ota'"),
    (["nokit", "--rf", "500k", "--cs", "5p", "--vb", "0.9"], "unknown block 'nokit'"),
])
def test_bad_input_exit_2_nothing_written(tmp_path, args, reason):
    result = _size(tmp_path, *args)
    assert result.returncode == 2, result.stderr
    assert reason in result.stderr
    assert _nothing_written(tmp_path)


def test_vb_above_the_input_range_refused_with_the_range(tmp_path):
    # top: V_DD - V_SG - V_SD,sat
    result = _size(tmp_path, "tia", "--rf", "500k", "--cs", "5p", "--vb", "1.4")
    assert result.returncode == 2, result.stderr
    assert "outside the input common-mode range" in result.stderr
    low, top = [float(v) for v in result.stderr.split("range ")[1].split(" V")[0].split(" to ")]
    assert 0.2 < low < 0.4 and 1.15 < top < 1.35, result.stderr
    assert _nothing_written(tmp_path)


def test_missing_fit_without_running_it_fails(tmp_path):
    from rhizogrid.size import fitdata
    with pytest.raises(fitdata.FitDataError, match="missing"):
        fitdata.load(tmp_path, "pfet_01v8_lvt", ["tt", "ss", "ff"], run_missing=False)


@pytest.mark.parametrize("text", ["", "{", '{"device": "pfet_01v8_lvt"}',
                                  '{"device": "pfet_01v8_lvt", "points": [{"corner": "tt"}]}'])
def test_garbled_fit_fails(tmp_path, text):
    from rhizogrid.size import fitdata
    (tmp_path / "pfet_01v8_lvt.json").write_text(text)
    with pytest.raises(fitdata.FitDataError):
        fitdata.load(tmp_path, "pfet_01v8_lvt", ["tt", "ss", "ff"], run_missing=False)


def test_fit_of_another_device_or_corner_set_fails(tmp_path):
    from rhizogrid.size import fitdata
    shutil.copy(FITS / "nfet_01v8_lvt.json", tmp_path / "pfet_01v8_lvt.json")
    with pytest.raises(fitdata.FitDataError, match="not pfet_01v8_lvt"):
        fitdata.load(tmp_path, "pfet_01v8_lvt", ["tt"], run_missing=False)
    with pytest.raises(fitdata.FitDataError, match="no fit at corner sf"):
        fitdata.load(FITS, "nfet_01v8_lvt", ["tt", "sf"], run_missing=False)
