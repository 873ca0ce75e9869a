import os
import pathlib
import re
import subprocess

import pytest

from scripts.merge_fingers import NetlistError, main, merge

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            params = dict(item.split("=") for item in fields[6:])
            found[fields[0]] = (fields[1:5], {k: float(v) for k, v in params.items()})
    return found


def test_parallel_fingers_become_one_device():
    text, fingers, count = merge((CASES / "fingers_extracted.spice").read_text())
    assert (fingers, count) == (5, 3)
    merged = devices(text)
    nets, params = merged["X0"]
    assert nets == ["mid", "a", "out", "vss"]
    assert params["w"] == 5 and params["m"] == 3 and params["mult"] == 3 and params["l"] == 0.5
    # X1 was written with drain and source the other way round: its areas follow its own terminals
    assert params["ad"] == 2 and params["as"] == 1
    assert params["pd"] == 6 and params["ps"] == 4


def test_other_finger_widths_and_lone_devices_stay_apart():
    merged = devices(merge((CASES / "fingers_extracted.spice").read_text())[0])
    assert merged["X3"][1]["w"] == 10 and merged["X3"][1]["m"] == 1
    assert merged["X5"][1]["w"] == 3 and merged["X5"][1]["m"] == 1


def test_wiring_and_mims_are_kept():
    text = merge((CASES / "fingers_extracted.spice").read_text())[0]
    assert "Cw0 out mid 1e-15" in text and "Cw1 a vss 2e-15" in text
    assert "X4 out vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert text.rstrip().endswith(".ends pair")


def test_scale_suffixes_are_read():
    text = ".subckt pair a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=2.9 pd=1.01422k as=1.5 ps=500m w=10 l=0.25\n.ends\n"
    params = devices(merge(text)[0])["X0"][1]
    assert params["pd"] == pytest.approx(1014.22) and params["ps"] == pytest.approx(0.5)


@pytest.mark.parametrize(
    "broken",
    [
        "",
        ".subckt pair a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.5\n",
        ".subckt pair a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=one l=0.5\n.ends\n",
        ".subckt pair a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=2x l=0.5\n.ends\n",
        ".subckt pair a\nX0 a a a a sky130_fd_pr__nfet_01v8 l=0.5\n.ends\n",
        ".subckt pair a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2\n.ends\n",
        ".subckt pair a\nX0 a a a sky130_fd_pr__nfet_01v8 w=2 l=0.5\n.ends\n",
        ".subckt pair a\nC0 a 0 1f\n.ends\n",
        ".subckt one a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=2 l=0.5\n.ends\n.subckt two a\n.ends\n",
    ],
)
def test_garbled_netlists_fail(broken):
    with pytest.raises(NetlistError):
        merge(broken)


def test_parameter_that_the_merge_would_drop_fails(tmp_path):
    with pytest.raises(NetlistError, match="nrd would be lost"):
        merge((CASES / "fingers_nrd.spice").read_text())
    assert main([str(CASES / "fingers_nrd.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("key", ["nrs", "sa", "sb", "sd", "NRD"])
def test_every_parameter_not_carried_fails(key):
    text = f".subckt pair a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=2 l=0.5 {key}=0.3\n.ends\n"
    with pytest.raises(NetlistError, match="would be lost"):
        merge(text)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_merged_device_carries_its_fingers_current(tmp_path):
    # the kit's own models: a merged device must draw what its fingers draw, to well under a percent
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    assert pdk.exists(), f"no kit models at {pdk}"
    original = (CASES / "fingers_extracted.spice").read_text()
    merged = merge(original)[0].replace(".subckt pair ", ".subckt pair_merged ").replace(".ends pair", ".ends pair_merged")
    deck = tmp_path / "fingers.sp"
    deck.write_text(
        "* fingers against merged devices\n"
        f".lib {pdk} tt\n{original}{merged}"
        "vfingers vdd_f 0 1.8\nvmerged vdd_m 0 1.8\n"
        "xf vdd_f 0 a_f b out_f pair\nxm vdd_m 0 a_m b out_m pair_merged\n"
        "va_f a_f 0 0.8\nva_m a_m 0 0.8\nvb b 0 0.9\n"
        "rf vdd_f out_f 2k\nrm vdd_m out_m 2k\n"
        ".control\nop\nprint i(vfingers) i(vmerged)\n.endc\n.end\n"
    )
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    currents = dict(re.findall(r"i\((\w+)\) = (\S+)", run.stdout))
    assert set(currents) == {"vfingers", "vmerged"}, run.stdout + run.stderr
    fingers, merged_current = float(currents["vfingers"]), float(currents["vmerged"])
    assert abs(fingers) > 1e-5
    assert abs(merged_current / fingers - 1) < 1e-3
