import pytest

from daufrac import results

LOW = {"name": "low", "figure": "b.x", "min": 0.8}
HIGH = {"name": "high", "figure": "b.x", "max": -110}
RANGE = {"name": "range", "figure": "b.x", "min": 0.8, "max": 1.6}


def test_margin_sign():
    assert results.margin(LOW, 0.9) == pytest.approx(0.1)
    assert results.margin(LOW, 0.7) == pytest.approx(-0.1)
    assert results.margin(HIGH, -115) == pytest.approx(5)
    assert results.margin(RANGE, 1.5) == pytest.approx(0.1)
    assert results.margin(RANGE, 0.85) == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    entries = [("tt", 1.04, "schematic"), ("tt temp=105", 0.81, "schematic"), ("tt temp=-40", 1.55, "schematic")]
    assert results.worst(RANGE, entries[::order])[0] == "tt temp=105"
    noise = [("ss", -115.4, "schematic"), ("ss coil_q=10", -112.0, "schematic")]
    assert results.worst(HIGH, noise[::order])[1] == -112.0


def test_source_names_the_compared_runs():
    agreement = {"name": "model_agreement", "figure": "loop.model_error_pct", "max": 20}
    lock = {"name": "lock", "figure": "loop.locked", "min": 1}
    drawn = {"loop"}
    assert results.source(agreement, "loop", {"schematic"}, drawn, "daufrac") == (
        "model against the transistors (every block, tank extracted)")
    assert results.source(lock, "loop", {"schematic"}, drawn, "daufrac") == "schematic (tank extracted)"
    assert results.source(lock, "loop", set(), drawn, "daufrac") == "not run"
    assert results.source(LOW, "model", {"schematic"}, drawn, "daufrac") == "model"


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.values(tmp_path)


def test_rewrite_needs_markers(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("no markers here\n")
    with pytest.raises(SystemExit):
        results.rewrite("datasheet", page)
