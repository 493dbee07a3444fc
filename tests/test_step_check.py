from pathlib import Path

import pytest

from daufrac import step_check

LIMITS = {"edge": (None, 3.0, False), "window": (0.8, 1.6, False), "wish": (None, 1.0, True)}


def run(folder, name, lines):
    path = folder / name / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return folder / name


def test_change_against_the_margin_of_the_fine_run():
    table = step_check.compare({("edge", "ss"): 2.9}, {("edge", "ss"): 2.5}, LIMITS)
    assert table == [("edge", "ss", 2.9, 2.5, pytest.approx(0.5), pytest.approx(0.8))]


def test_two_sided_row_takes_its_nearer_limit_in_either_order():
    assert step_check.margin(0.9, 0.8, 1.6) == pytest.approx(0.1)
    assert step_check.margin(1.5, 0.8, 1.6) == pytest.approx(0.1)
    assert step_check.margin(1.7, 0.8, 1.6) == pytest.approx(-0.1)


def test_missed_row_has_no_share():
    (_, _, _, _, room, share), = step_check.compare({("edge", "ff"): 3.2}, {("edge", "ff"): 3.1}, LIMITS)
    assert room == pytest.approx(-0.1)
    assert share is None


def test_runs_with_different_rows_fail():
    with pytest.raises(step_check.StepCheckError):
        step_check.compare({("edge", "ss"): 2.9}, {("edge", "tt"): 2.9}, LIMITS)


def test_unknown_row_fails():
    with pytest.raises(step_check.StepCheckError):
        step_check.compare({("other", "ss"): 2.9}, {("other", "ss"): 2.9}, LIMITS)


def test_values_read_and_garbled_values_fail(tmp_path):
    good = run(tmp_path, "good", ["edge,ss,2.9,GHz,schematic", "window,ss,1.1,MHz,schematic"])
    assert step_check.values(good) == {("edge", "ss"): 2.9, ("window", "ss"): 1.1}
    with pytest.raises(step_check.StepCheckError):
        step_check.values(run(tmp_path, "garbled", ["edge,ss,,GHz,schematic"]))
    with pytest.raises(step_check.StepCheckError):
        step_check.values(run(tmp_path, "empty", []))
    with pytest.raises(step_check.StepCheckError):
        step_check.values(tmp_path / "missing")


def test_table_prints_the_worst_share_and_a_missing_run_fails(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "edge"\nfigure = "b.f"\nmax = 3.0\n'
                      '[[spec]]\nname = "window"\nfigure = "b.g"\nmin = 0.8\nmax = 1.6\n')
    run(tmp_path, "b-tt-own", ["edge,tt,2.95,GHz,schematic", "window,tt,1.2,MHz,schematic"])
    run(tmp_path, "b-tt-200", ["edge,tt,2.9,GHz,schematic", "window,tt,1.19,MHz,schematic"])
    step_check.main(tmp_path, config)
    printed = capsys.readouterr().out
    assert "worst change over margin: 0.500" in printed
    assert "over 0.1 of the margin: edge at tt" in printed
    run(tmp_path, "c-ss-own", ["edge,ss,2.9,GHz,schematic"])
    with pytest.raises(step_check.StepCheckError):
        step_check.main(tmp_path, config)


def test_figure_on_its_limit_holds_only_unchanged():
    limits = {"lock": (1, None, False)}
    assert step_check.compare({("lock", "ss"): 1}, {("lock", "ss"): 1}, limits)[0][5] == 0.0
    assert step_check.compare({("lock", "ss"): 0}, {("lock", "ss"): 1}, limits)[0][5] == float("inf")
