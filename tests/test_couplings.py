"""Wiring capacitance between two nets of an extracted netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

from rhizogrid import couplings
from rhizogrid.fit import ngspice

CASE = Path(__file__).parent / "cases" / "couplings" / "pair.spice"


def figures(*pairs, path=CASE):
    result = subprocess.run([sys.executable, "-m", "rhizogrid.couplings", str(path), *pairs],
                            capture_output=True, text=True)
    return result


def test_sums_both_orders_and_suffixes():
    result = figures("da:s", "s:db", "ga:b", "gb:b", "ga:gb")
    assert result.returncode == 0, result.stderr
    # da:s 20.5 + 1.5, db:s 0.021 pF, no card between the gates
    assert result.stdout.splitlines() == ["c_da_s_ff = 22.000", "c_s_db_ff = 21.000", "c_ga_b_ff = 16.400",
                                          "c_gb_b_ff = 15.900", "c_ga_gb_ff = 0.000"]


def test_unequal_pairs_in_both_orders():
    caps, nets = couplings.read(CASE)
    assert couplings.between(caps, nets, "da", "s") > couplings.between(caps, nets, "db", "s")
    assert couplings.between(caps, nets, "s", "da") == couplings.between(caps, nets, "da", "s")


@pytest.mark.parametrize("pairs,says", [(["da:nokit"], "net nokit is not in the netlist"),
                                        (["da"], "is not A:B"), (["da:"], "is not A:B")])
def test_bad_pair(pairs, says):
    result = figures(*pairs)
    assert result.returncode == 2 and says in result.stderr and result.stdout == ""


@pytest.mark.parametrize("card,says", [("Cw9 da s", "C NAME A B VALUE"),
                                       ("Cw9 da s 3x", "as a capacitance")])
def test_garbled_card(tmp_path, card, says):
    path = tmp_path / "x.spice"
    path.write_text(CASE.read_text().replace(".ends", f"{card}\n.ends"))
    result = figures("da:s", path=path)
    assert result.returncode == 2 and says in result.stderr


def test_no_capacitor(tmp_path):
    path = tmp_path / "x.spice"
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("C")]
    path.write_text("\n".join(lines) + "\n")
    result = figures("da:s", path=path)
    assert result.returncode == 2 and "no capacitor card" in result.stderr


def test_missing_file(tmp_path):
    result = figures("da:s", path=tmp_path / "none.spice")
    assert result.returncode == 2 and "cannot read the netlist" in result.stderr


def test_against_ngspice(tmp_path):
    # 1 V at 1 MHz on da, every other net held at ground: the current into s is 2 pi f C(da, s)
    cards = [line for line in CASE.read_text().splitlines() if line.startswith("C")]
    nets = sorted({net for card in cards for net in card.split()[1:3]} - {"da", "s"})
    deck = (["* capacitors alone"] + cards + ["Vda da 0 dc 0 ac 1", "Vs s 0 dc 0"]
            + [f"V{net} {net} 0 dc 0" for net in nets]
            + [".control", "ac lin 1 1meg 1meg",
               "let c = mag(i(vs)) / (2 * 3.141592653589793 * 1e6) * 1e15",
               'echo "c_da_s_ff = $&c"', ".endc", ".end", ""])
    measured = ngspice.measure(tmp_path, "\n".join(deck), ["c_da_s_ff"], deck="couplings.sp")
    caps, found = couplings.read(CASE)
    summed_ff = couplings.between(caps, found, "da", "s") * 1e15
    assert measured["c_da_s_ff"] == pytest.approx(summed_ff, rel=1e-6)
