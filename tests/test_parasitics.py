import pathlib

import pytest

from scripts import parasitics

CASES = pathlib.Path(__file__).parent / "cases"


def test_totals_count_a_coupling_on_both_nets():
    total = parasitics.totals(CASES / "parasitics_good.spice")
    assert total["inp"] == pytest.approx(6.1e-15)
    assert total["inn"] == pytest.approx(6.0e-15)
    assert total["fn"] == pytest.approx(6e-15)
    assert total["nbias"] == pytest.approx(0.1e-15)
    assert parasitics.totals(CASES / "parasitics_fn_heavy.spice")["fn"] == pytest.approx(10e-15)


def test_asymmetry_sign_in_both_orders():
    assert parasitics.asymmetry(6.1, 6.0) == pytest.approx(1.653, abs=1e-3)
    assert parasitics.asymmetry(6.0, 6.1) == pytest.approx(-1.653, abs=1e-3)


def test_values_with_and_without_suffix():
    assert parasitics.value("1.5f") == pytest.approx(1.5e-15)
    assert parasitics.value("2.5e-15") == pytest.approx(2.5e-15)
    assert parasitics.value("30aF") == pytest.approx(30e-18)
    with pytest.raises(ValueError):
        parasitics.value("3..1e-15")


def test_worst_pair_in_either_half():
    good = parasitics.totals(CASES / "parasitics_good.spice")
    _, worst = parasitics.table(good)
    assert worst[0] == pytest.approx(1.653, abs=1e-3) and worst[1] == "inp / inn"
    good["inn"], good["inp"] = good["inp"], good["inn"]
    _, worst = parasitics.table(good)
    assert worst[0] == pytest.approx(-1.653, abs=1e-3) and worst[1] == "inp / inn"


def test_worst_of_two_pairs_over_the_limit():
    total = parasitics.totals(CASES / "parasitics_fn_heavy.spice")
    total["outn"] += 0.25e-15
    _, worst = parasitics.table(total)
    assert worst[0] == pytest.approx(-50.0) and worst[1] == "fp / fn"


def test_pairs_within_the_limit_pass(capsys):
    assert parasitics.main([str(CASES / "parasitics_good.spice"), "--commit", "abc1234"]) == 0
    out = capsys.readouterr().out
    assert "| inp / inn (summing nodes) | 6.10 | 6.00 | +1.65 % | yes |" in out
    assert "| fp / fn (folding nodes) | 6.00 | 6.00 | +0.00 % | yes |" in out
    assert "on commit abc1234" in out
    assert "Every pair is within the limit." in out


@pytest.mark.parametrize("name, row", [
    ("parasitics_outn_heavy.spice", "| outp / outn (outputs) | 6.00 | 6.25 | -4.08 % | no |"),
    ("parasitics_fn_heavy.spice", "| fp / fn (folding nodes) | 6.00 | 10.00 | -50.00 % | no |")])
def test_any_pair_over_the_limit_fails(capsys, name, row):
    assert parasitics.main([str(CASES / name)]) == 1
    out = capsys.readouterr().out
    assert row in out
    assert "Over the limit: " + row.split(" (")[0].lstrip("| ") + "." in out


@pytest.mark.parametrize("name", ["parasitics_garbled.spice", "parasitics_no_sensen.spice",
                                  "parasitics_empty.spice", "no_such.spice"])
def test_bad_netlists_fail(name, capsys):
    assert parasitics.main([str(CASES / name)]) == 1
    assert "|" not in capsys.readouterr().out
