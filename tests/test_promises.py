"""Promise files (NAME.json) and what they refuse."""
import json

import pytest

from rhizogrid.layout.promises import PromiseError, read, write


def sample():
    return {"cell": "diffpair", "prim": "diffpair",
            "params": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 1.0, "nf": 2, "pattern": "ABBA",
                       "dummies": 2, "name": "diffpair"},
            "ports": ["da", "db", "ga", "gb", "s", "b"],
            "promises": {"dummies": [{"kind": "mos", "place": "left end",
                                      "box_um": [0.145, 0.0, 1.025, 1.0], "count": 2, "tie": "s"},
                                     {"kind": "mos", "place": "right end",
                                      "box_um": [11.745, 0.0, 12.625, 1.0], "count": 2, "tie": "s"}],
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


@pytest.mark.parametrize("count, refused", [(0, True), (1, False)])
def test_dummy_of_no_gate_refused(tmp_path, count, refused):
    data = sample()
    data["promises"]["dummies"][0]["count"] = count
    path = tmp_path / "diffpair.json"
    path.write_text(json.dumps(data))
    if refused:
        with pytest.raises(PromiseError, match="count"):
            read(path)
    else:
        assert read(path)["promises"]["dummies"][0]["count"] == 1


def test_write_refuses(tmp_path):
    data = sample()
    data["promises"]["rings"][0]["net"] = "vss"
    with pytest.raises(PromiseError, match="net"):
        write(tmp_path / "diffpair.json", data)
    assert not (tmp_path / "diffpair.json").exists()


def boxed():
    return {"cell": "rf", "prim": "resarray",
            "params": {"r": 500e3, "w": 0.69, "segments": 8, "l": 19.815, "dummies": 1, "name": "rf"},
            "ports": ["a", "b", "sub"],
            "promises": {"dummies": [{"kind": "poly", "place": "left end",
                                      "box_um": [0.0, 2.08, 0.69, 21.895], "tie": "sub"},
                                     {"kind": "mim", "place": "ring row 0 col 0",
                                      "box_um": [0.0, 0.0, 10.0, 10.0], "tie": "sub"}],
                         "rings": [{"kind": "ptap", "net": "sub", "box_um": [-1.0, -1.0, 12.0, 25.0]}]}}


def test_boxed_dummies_round_trip(tmp_path):
    path = write(tmp_path / "rf.json", boxed())
    assert read(path) == boxed()


@pytest.mark.parametrize("change,says", [
    (lambda d: d.update(kind="via"), "kind"),
    (lambda d: d.pop("box_um"), "box_um"),
    (lambda d: d.update(box_um=[0.69, 2.08, 0.0, 21.895]), "x0 < x1"),
    (lambda d: d.update(x_um=1.0), "unknown key x_um"),
])
def test_boxed_dummy_refused(tmp_path, change, says):
    data = boxed()
    change(data["promises"]["dummies"][0])
    path = tmp_path / "rf.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PromiseError, match=says):
        read(path)
    assert not write_ok(tmp_path / "w.json", data)


def write_ok(path, data):
    try:
        write(path, data)
    except PromiseError:
        return path.exists()
    return True
