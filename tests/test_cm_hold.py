import hashlib
import pathlib
import shutil

import pytest

from scripts import cm_hold
from scripts.cm_hold import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
INCLUDE = cm_hold.ROOT / "benches" / "cm_hold.inc"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder with the files that the record hashes, and signoff sim folders of both runs."""
    root = tmp_path / "project"
    for name in cm_hold.BENCHES + ["build/extracted/ota_merged.spice", "cells/ota.spice", "cells/bias.spice"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"* {name}\n")
    for corner in cm_hold.CORNERS:
        folder = tmp_path / "stage" / "spec" / "cm_hold" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"cm_hold_stage_{corner}.log", folder / "run.log")
    monkeypatch.setattr(cm_hold, "commit", lambda root: "commit 0123abc")
    return root


def gain_runs(tmp_path, include, log="cm_hold_gain_{corner}.log"):
    params = "\n".join(line for line in include.read_text().splitlines() if line.startswith(".param"))
    for corner in cm_hold.CORNERS:
        folder = tmp_path / "gain" / "spec" / "gain" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(f"* run at {corner}\n{params}\n.end\n")
        shutil.copy(CASES / log.format(corner=corner), folder / "run.log")
    return tmp_path / "gain"


# the hash

def test_digest_covers_paths_and_bytes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "b.spice").write_text("b\n")
    (tmp_path / "cells" / "a.spice").write_text("a\n")
    expected = hashlib.sha256(b"cells/a.spice\0a\n\0cells/b.spice\0b\n\0").hexdigest()
    assert cm_hold.digest(["cells/*.spice"], tmp_path) == expected
    assert cm_hold.digest(["cells/b.spice", "cells/a.spice"], tmp_path) == expected
    (tmp_path / "cells" / "b.spice").write_text("c\n")
    assert cm_hold.digest(["cells/*.spice"], tmp_path) != expected


def test_digest_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RecordError, match="ota_merged"):
        cm_hold.digest(["build/extracted/ota_merged.spice"], tmp_path)


# the two steps

def test_offsets_go_to_their_corners(project, tmp_path):
    output = tmp_path / "cm_hold.inc"
    cm_hold.write_offsets(tmp_path / "stage", "signoff sim cm_hold", output, project)
    text = output.read_text()
    assert ".param hold_amplify_tt=-3.50m hold_amplify_ss_hot=-6.00m hold_amplify_ss_cold=-2.25m " \
           "hold_amplify_ff_cold=-4.75m" in text
    assert ".param hold_sampling_tt=-20.25m hold_sampling_ss_hot=-19.00m hold_sampling_ss_cold=-17.50m " \
           "hold_sampling_ff_cold=-41.00m" in text
    assert ".func hold_amplify()" in text and ".func hold_sampling()" in text
    record = cm_hold.parse(text)
    assert record["table"]["ss_cold"] == [-2.25, -17.5, 12.0, 18.75, 0.6, None]
    assert record["commit"] == "commit 0123abc"
    assert record["stage_command"] == "signoff sim cm_hold"
    assert record["bench_command"] is None
    assert record["netlist"] == cm_hold.digest(cm_hold.NETLIST, project)
    assert cm_hold.problems(record) == [f"{corner}: no gain bench run with these offsets" for corner in cm_hold.CORNERS]


def test_benches_add_the_gain_runs_output_cm(project, tmp_path):
    output = tmp_path / "cm_hold.inc"
    cm_hold.write_offsets(tmp_path / "stage", "signoff sim cm_hold", output, project)
    cm_hold.add_benches(gain_runs(tmp_path, output), "signoff sim gain", output, project)
    record = cm_hold.parse(output.read_text())
    assert [record["table"][corner][-1] for corner in cm_hold.CORNERS] == [6.0, 8.5, 11.0, 12.25]
    assert record["table"]["tt"][:5] == [-3.5, -20.25, 6.9, 22.5, 0.4]
    assert record["bench_command"] == "signoff sim gain"
    assert cm_hold.problems(record) == []
    assert cm_hold.render(record) == output.read_text()


def test_gain_run_with_other_offsets_fails(project, tmp_path):
    output = tmp_path / "cm_hold.inc"
    cm_hold.write_offsets(tmp_path / "stage", "signoff sim cm_hold", output, project)
    runs = gain_runs(tmp_path, output)
    deck = runs / "spec" / "gain" / "ss_hot" / "run.sp"
    deck.write_text(deck.read_text().replace("hold_amplify_ss_hot=-6.00m", "hold_amplify_ss_hot=-9.60m"))
    with pytest.raises(RecordError, match="other offsets"):
        cm_hold.add_benches(runs, "signoff sim gain", output, project)


def test_netlist_changed_between_the_runs_fails(project, tmp_path):
    output = tmp_path / "cm_hold.inc"
    cm_hold.write_offsets(tmp_path / "stage", "signoff sim cm_hold", output, project)
    (project / "build/extracted/ota_merged.spice").write_text("* redrawn\n")
    with pytest.raises(RecordError, match="another netlist"):
        cm_hold.add_benches(gain_runs(tmp_path, output), "signoff sim gain", output, project)


def test_unsettled_gain_run_fails(project, tmp_path):
    output = tmp_path / "cm_hold.inc"
    cm_hold.write_offsets(tmp_path / "stage", "signoff sim cm_hold", output, project)
    with pytest.raises(RecordError, match="error"):
        cm_hold.add_benches(gain_runs(tmp_path, output, "cm_hold_gain_unsettled.log"), "signoff sim gain", output,
                            project)


def test_stage_run_missing_a_figure_or_a_corner_fails(project, tmp_path):
    log = tmp_path / "stage" / "spec" / "cm_hold" / "ff_cold" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "drift" not in line))
    with pytest.raises(RecordError, match="drift_last_30_mv"):
        cm_hold.stage_table(tmp_path / "stage")
    log.unlink()
    with pytest.raises(RecordError, match="ff_cold"):
        cm_hold.stage_table(tmp_path / "stage")


def test_command_fails_without_a_run(tmp_path, capsys):
    assert cm_hold.main(["offsets", str(tmp_path / "none"), "--command", "x",
                         "--output", str(tmp_path / "cm_hold.inc")]) == 1
    assert not (tmp_path / "cm_hold.inc").exists()


# the 10 mV check

def record_with(stage, bench):
    table = {corner: [0.0, 0.0, 7.0, 20.0, 0.1, 7.5] for corner in cm_hold.CORNERS}
    table["ss_cold"] = [0.0, 0.0, stage, 20.0, 0.1, bench]
    return {"table": table}


@pytest.mark.parametrize("stage, bench", [(6.9, 17.0), (17.0, 6.9), (-3.2, 6.9), (6.9, -3.2)])
def test_gap_over_10_mv_is_found_either_way(stage, bench):
    assert [problem.split(":")[0] for problem in cm_hold.problems(record_with(stage, bench))] == ["ss_cold"]


@pytest.mark.parametrize("stage, bench", [(6.9, 16.8), (16.8, 6.9), (6.9, 6.9)])
def test_gap_within_10_mv_passes(stage, bench):
    assert cm_hold.problems(record_with(stage, bench)) == []


def test_garbled_records_fail():
    record = record_with(6.9, 7.5)
    record.update(netlist="0" * 64, benches="1" * 64, commit="commit 0123abc", stage_command="a", bench_command="b")
    text = cm_hold.render(record)
    assert cm_hold.parse(text)["table"] == record["table"]
    with pytest.raises(RecordError, match="netlist"):
        cm_hold.parse(text.replace("* netlist sha256", "* netlist"))
    with pytest.raises(RecordError, match="ff_cold"):
        cm_hold.parse("\n".join(line for line in text.splitlines() if not line.startswith("* ff_cold")))
    with pytest.raises(RecordError):
        cm_hold.parse("")


# the offsets in use

def test_offsets_in_use_come_from_the_stage_built_now():
    text = INCLUDE.read_text()
    record = cm_hold.parse(text)
    assert cm_hold.render(record) == text, "benches/cm_hold.inc was edited by hand: run make cm-hold"
    assert cm_hold.digest(cm_hold.NETLIST) == record["netlist"], \
        "the stage's netlist changed since the offsets were measured: run make cm-hold"
    assert cm_hold.digest(cm_hold.BENCHES) == record["benches"], \
        "the benches changed since the offsets were measured: run make cm-hold"


def test_ac_benches_output_cm_within_10_mv_of_the_running_stage():
    assert cm_hold.problems(cm_hold.parse(INCLUDE.read_text())) == []
