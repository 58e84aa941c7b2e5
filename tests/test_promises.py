"""Promise files NAME.json: round trip and every kind of refusal."""
import json

import pytest

from rhizogrid.layout.promises import PromiseError, read, write


def sample():
    return {"cell": "diffpair", "prim": "diffpair",
            "params": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 1.0, "nf": 2, "pattern": "ABBA",
                       "dummies": 2, "name": "diffpair"},
            "ports": ["da", "db", "ga", "gb", "s", "b"],
            "promises": {"dummies": [{"kind": "mos", "place": "left end", "x_um": 0.0, "count": 2,
                                      "tie": "s"},
                                     {"kind": "mos", "place": "right end", "x_um": 12.5, "count": 2,
                                      "tie": "s"}],
                         "rings": [{"kind": "ntap", "net": "b", "box_um": [-1.0, -1.0, 14.0, 5.0]}]}}


def test_round_trip(tmp_path):
    path = write(tmp_path / "diffpair.json", sample())
    assert read(path) == sample()


def test_missing_file(tmp_path):
    with pytest.raises(PromiseError, match="cannot read"):
        read(tmp_path / "none.json")


def test_garbled(tmp_path):
    path = tmp_path / "diffpair.json"
    path.write_text(json.dumps(sample())[:-7])
    with pytest.raises(PromiseError, match="not JSON"):
        read(path)


def test_missing_key(tmp_path):
    data = sample()
    del data["promises"]["rings"][0]["box_um"]
    path = tmp_path / "diffpair.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PromiseError, match="box_um"):
        read(path)


def test_tie_not_a_port(tmp_path):
    data = sample()
    data["promises"]["dummies"][1]["tie"] = "vdd"
    path = tmp_path / "diffpair.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PromiseError, match="tie"):
        read(path)


def test_wrong_type(tmp_path):
    data = sample()
    data["promises"]["dummies"][0]["count"] = "2"
    path = tmp_path / "diffpair.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PromiseError, match="count"):
        read(path)


def test_write_refuses(tmp_path):
    data = sample()
    data["promises"]["rings"][0]["net"] = "vss"
    with pytest.raises(PromiseError, match="net"):
        write(tmp_path / "diffpair.json", data)
    assert not (tmp_path / "diffpair.json").exists()
