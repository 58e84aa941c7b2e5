"""Bad input to `rhizogrid prim`: exit 2, one line, no file or folder."""
import subprocess
import sys

import pytest

from rhizogrid import cli, kit, passives

GOOD = {"diffpair": ["--device", "pfet_01v8_lvt", "--w", "2", "--l", "1"],
        "mirror": ["--device", "nfet_01v8", "--w", "2", "--l", "1"],
        "row": ["--device", "nfet_01v8_lvt", "--w", "2", "--l", "1"],
        "capmim": ["--unit", "10x10", "--groups", "1,4"],
        "resarray": ["--r", "500k", "--w", "0.69", "--segments", "8"],
        "guardring": ["--kind", "ptap"]}


def run(tmp_path, prim, *extra):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", prim, *GOOD[prim], *extra,
                             "--out", str(out)], cwd=tmp_path, capture_output=True, text=True)
    return result, out


def refused(tmp_path, prim, *extra, says):
    result, out = run(tmp_path, prim, *extra)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("rhizogrid: error:"), result.stderr
    assert says in lines[0]
    assert not out.exists() and sorted(path.name for path in tmp_path.iterdir()) == []


def checked(tmp_path, prim, *extra):
    # checks alone, no build
    args = cli.parser().parse_args(["prim", prim, *GOOD[prim], *extra, "--out", str(tmp_path / "o")])
    params, out = args.check(args)
    assert list(tmp_path.iterdir()) == [] and out == tmp_path / "o"
    assert (params["nf"], params["dummies"], params["w"], params["l"]) == (2, 2, 2.0, 1.0)
    return params


def test_valid_pattern_passes(tmp_path):
    assert checked(tmp_path, "diffpair", "--pattern", "BAAB")["pattern"] == "BAAB"


def test_valid_ratio_passes(tmp_path):
    params = checked(tmp_path, "mirror", "--ratio", "1:2")
    # one odd term, so no doubling
    assert (params["ratio"], params["pattern"]) == ([1, 2], "BAB")


@pytest.mark.parametrize("pattern,says", [("AAB", "counts"), ("AABB", "centroid"), ("", "empty"),
                                          ("ABCA", "only A and B")])
def test_bad_pattern(tmp_path, pattern, says):
    refused(tmp_path, "diffpair", "--pattern", pattern, says=says)


def test_negative_dummies(tmp_path):
    refused(tmp_path, "diffpair", "--dummies", "-1", says="--dummies")


def test_w_just_below_minimum(tmp_path):
    w = kit.device("pfet_01v8_lvt").w_min_um - 0.01
    refused(tmp_path, "diffpair", "--w", f"{w:.4f}", says="minimum W")


@pytest.mark.parametrize("device", ["pfet_01v8", "nfet_01v8"])
def test_l_just_under_the_kit_bins(tmp_path, device):
    # pfet_01v8_lvt's bins end where poly.1b does, which the row refuses first
    refused(tmp_path, "diffpair", "--device", device, "--l", "0.145", says="minimum L of 0.15 um")


def test_unknown_device(tmp_path):
    refused(tmp_path, "diffpair", "--device", "nokit_pfet", says="nokit_pfet")


def test_odd_nf(tmp_path):
    refused(tmp_path, "mirror", "--nf", "3", says="share diffusion")


@pytest.mark.parametrize("value", ["0", "-2", "abc", "nan"])
def test_bad_w(tmp_path, value):
    refused(tmp_path, "diffpair", "--w", value, says="--w")


def test_bad_name(tmp_path):
    refused(tmp_path, "diffpair", "--name", "dp-1", says="identifier")


@pytest.mark.parametrize("ratio", ["1:0", "1:x", "2"])
def test_bad_ratio(tmp_path, ratio):
    refused(tmp_path, "mirror", "--ratio", ratio, says="ratio")


def test_help_lists_what_is_built():
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "--help"], capture_output=True,
                            text=True)
    assert result.returncode == 0
    assert all(command in result.stdout for command in ("prim", "fit", "size", "check"))
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", "--help"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert all(prim in result.stdout for prim in ("diffpair", "mirror", "row", "capmim", "resarray",
                                                  "guardring"))


@pytest.mark.parametrize("opt,value", [("--w", "2.003"), ("--l", "1.0025")])
def test_size_off_grid(tmp_path, opt, value):
    # 3 and 2.5 nm off grid
    refused(tmp_path, "diffpair", opt, value, says="5 nm")


def test_size_on_grid_passes(tmp_path):
    args = cli.parser().parse_args(["prim", "diffpair", "--device", "pfet_01v8_lvt", "--w", "2.005",
                                    "--l", "1", "--out", str(tmp_path / "o")])
    assert args.check(args)[0]["w"] == 2.005


# devices without a template, lvtn gates and the row

@pytest.mark.parametrize("prim", ["diffpair", "mirror", "row"])
@pytest.mark.parametrize("device,says", [("pfet_01v8_hvt", "pfet_01v8_hvt has no MOS template"),
                                         ("nokit", "unknown device 'nokit'")])
def test_device_without_a_template(tmp_path, prim, device, says):
    refused(tmp_path, prim, "--device", device, says=says)


def test_every_kit_device_without_a_template_is_refused(tmp_path):
    from rhizogrid.layout.tech.sky130a.templates import DEVICES
    missing = [name for name in kit.DEVICES if name not in DEVICES]
    assert missing == ["pfet_01v8_hvt"]
    for name in missing:
        refused(tmp_path, "row", "--device", name, says=f"{name} has no MOS template")


@pytest.mark.parametrize("prim", ["diffpair", "mirror", "row"])
@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_lvtn_gate_just_under_poly_1b(tmp_path, prim, device):
    # The nfet_01v8_lvt bins start at L 0.15 um, so only the kit's poly.1b refuses this one.
    refused(tmp_path, prim, "--device", device, "--l", "0.345", says="poly.1b")


def test_lvtn_gate_at_poly_1b_passes(tmp_path):
    args = cli.parser().parse_args(["prim", "row", "--device", "nfet_01v8_lvt", "--w", "0.42",
                                    "--l", "0.35", "--dummies", "0", "--out", str(tmp_path / "o")])
    params, _ = args.check(args)
    assert (params["device"], params["w"], params["l"], params["nf"], params["dummies"]) == \
        ("nfet_01v8_lvt", 0.42, 0.35, 2, 0)
    assert list(tmp_path.iterdir()) == []


def test_row_defaults(tmp_path):
    params = checked(tmp_path, "row")
    assert set(params) == {"device", "w", "l", "nf", "dummies", "name"} and params["name"] == "row"


@pytest.mark.parametrize("extra,says", [
    (("--w", "0.415"), "minimum W"),
    (("--nf", "3"), "share diffusion"),
    (("--nf", "0"), "--nf"),
    (("--dummies", "-1"), "--dummies"),
    (("--ring", "nwell"), "--ring"),
    (("--nf", "two"), "not an integer"),
    (("--w", "abc"), "--w"),
    (("--l", "0.3525"), "5 nm"),
])
def test_row_just_past_a_limit_or_garbled(tmp_path, extra, says):
    refused(tmp_path, "row", *extra, says=says)


@pytest.mark.parametrize("option", ["--device", "--w", "--l"])
def test_row_missing_a_required_option(tmp_path, option):
    words = list(GOOD["row"])
    del words[words.index(option):words.index(option) + 2]
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", "row", *words,
                             "--out", str(tmp_path / "out")], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2 and result.stderr.startswith("rhizogrid: error:")
    assert option in result.stderr and list(tmp_path.iterdir()) == []


# capmim

@pytest.mark.parametrize("unit", ["1.995x10", "10x1.995", "30.005x10"])
def test_mim_unit_just_outside_the_kit(tmp_path, unit):
    refused(tmp_path, "capmim", "--unit", unit, says="outside the kit's cap_mim_m3_1")


def test_mim_unit_at_the_kit_minimum_passes(tmp_path):
    args = cli.parser().parse_args(["prim", "capmim", "--unit", "2x2", "--groups", "2,2",
                                    "--out", str(tmp_path / "o")])
    params, _ = args.check(args)
    assert (params["w"], params["l"], params["pattern"]) == (2.0, 2.0, "AB/BA")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("unit,says", [("10", "W x L"), ("10x", "W x L"), ("ax10", "not a number"),
                                       ("10.003x10", "5 nm")])
def test_mim_unit_garbled(tmp_path, unit, says):
    refused(tmp_path, "capmim", "--unit", unit, says=says)


@pytest.mark.parametrize("groups,says", [("1,0", "one or more"), ("1;4", "unit counts"),
                                         ("", "unit counts"), ("1,1", "odd count")])
def test_mim_bad_groups(tmp_path, groups, says):
    refused(tmp_path, "capmim", "--groups", groups, says=says)


def test_mim_pattern_just_off_centroid(tmp_path):
    # one B off the cross
    refused(tmp_path, "capmim", "--pattern", "..B/BAB/.B.", says="centroid")


@pytest.mark.parametrize("pattern,says", [(".B./BAB/.B", "lengths"), ("BBB/BAB/...", "5 B"),
                                          (".B./BCB/.B.", "'C'"), ("BAB//BAB", "empty row")])
def test_mim_bad_pattern(tmp_path, pattern, says):
    refused(tmp_path, "capmim", "--pattern", pattern, says=says)


def test_mim_negative_dummies(tmp_path):
    refused(tmp_path, "capmim", "--dummies", "-1", says="--dummies")


# resarray

@pytest.mark.parametrize("w", ["0.5", "0.7", "0.68", "x"])
def test_res_width_not_the_kits(tmp_path, w):
    refused(tmp_path, "resarray", "--w", w, says="--w")


@pytest.mark.parametrize("r,says", [("5x", "--r"), ("-5k", "--r"), ("0", "--r"), ("", "--r")])
def test_res_garbled_value(tmp_path, r, says):
    refused(tmp_path, "resarray", "--r", r, says=says)


def test_res_value_at_the_heads(tmp_path):
    # heads: 184.1 Ohm a segment
    heads = 8 * 2 * passives.head_ohm(0.69)
    refused(tmp_path, "resarray", "--r", f"{heads * 0.999:.3f}", says="Ohm a segment, not more than its two heads")


def test_res_segment_just_under_lmin(tmp_path):
    # far under lmin
    heads = 8 * 2 * passives.head_ohm(0.69)
    refused(tmp_path, "resarray", "--r", f"{heads * 1.01:.3f}", says="lmin")


def test_res_segment_under_lmin_though_the_whole_is_over_it(tmp_path):
    # Each body is 0.30 um, under the kit's lmin of 0.5 um, while the 8 together (2.4 um) would pass
    # a check of the whole length.
    refused(tmp_path, "resarray", "--r", "7.5k", "--segments", "8", says="lmin")


@pytest.mark.parametrize("r, says", [
    ("150", "--r 150 over 1 segment is 150 Ohm a segment, not more than its two heads"),
    ("937", "--r 937 over 1 segment needs l = "),
])
def test_res_one_segment_reads_as_one(tmp_path, r, says):
    refused(tmp_path, "resarray", "--r", r, "--segments", "1", says=says)
    result, _ = run(tmp_path, "resarray", "--r", r, "--segments", "1")
    assert "segments" not in result.stderr.replace("--segments", "")
    assert "fewer" not in result.stderr


@pytest.mark.parametrize("w", passives.RES_FIXED_WIDTHS_UM[:-1])
def test_res_single_segment_under_lmin_offers_a_wider_w(tmp_path, w):
    # every width but the widest has a wider one
    heads = 2 * passives.head_ohm(w)
    result, _ = run(tmp_path, "resarray", "--r", f"{heads * 1.01:.3f}", "--w", f"{w:g}", "--segments", "1")
    assert result.returncode == 2 and "under the kit's lmin of" in result.stderr
    assert result.stderr.rstrip().endswith("; use a wider --w")


def test_res_widest_single_segment_under_lmin_offers_no_remedy(tmp_path):
    refused(tmp_path, "resarray", "--r", "200", "--w", "5.73", "--segments", "1",
            says="under the kit's lmin of")
    result, _ = run(tmp_path, "resarray", "--r", "200", "--w", "5.73", "--segments", "1")
    assert result.stderr.rstrip().endswith(" um")


def test_res_segments_zero(tmp_path):
    refused(tmp_path, "resarray", "--segments", "0", says="--segments")


# guardring

def test_ring_box_on_grid_passes(tmp_path):
    # leading '-' as main reads it
    args = cli.parser().parse_args(cli._signed(["prim", "guardring", "--kind", "ntap", "--box",
                                                "-1,0,2.005,3", "--width", "0.295",
                                                "--out", str(tmp_path / "o")]))
    params, _ = args.check(args)
    assert params["box"] == [-1.0, 0.0, 2.005, 3.0] and params["width"] == 0.295
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("box,says", [("0,0,10", "X0,Y0,X1,Y1"), ("0,0,10,10,1", "X0,Y0,X1,Y1"),
                                      ("0,0,a,10", "not a number"), ("0,0,10.002,10", "grid"),
                                      ("10,0,0,10", "X0 < X1"), ("0,10,10,10", "Y0 < Y1"),
                                      ("0,0,nan,10", "finite")])
def test_ring_bad_box(tmp_path, box, says):
    refused(tmp_path, "guardring", "--box", box, says=says)


def test_ring_width_just_under_the_least(tmp_path):
    refused(tmp_path, "guardring", "--box", "0,0,5,5", "--width", "0.285", says="least")


def test_ring_width_off_grid(tmp_path):
    refused(tmp_path, "guardring", "--box", "0,0,5,5", "--width", "0.292", says="grid")


def test_ring_unknown_kind(tmp_path):
    refused(tmp_path, "guardring", "--box", "0,0,5,5", "--kind", "nokit", says="--kind")


@pytest.mark.parametrize("prim", ["diffpair", "mirror", "row", "capmim", "resarray"])
def test_prim_unknown_ring(tmp_path, prim):
    refused(tmp_path, prim, "--ring", "nwell", says="--ring")


def test_check_promises_missing_files(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "check", "promises", "a.gds",
                             "a.json"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("rhizogrid: error: GDS a.gds does not exist")
