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


def cpu_folder(tmp_path, tables):
    for (bench, where), lines in tables.items():
        folder = tmp_path / "spec" / bench / where
        folder.mkdir(parents=True)
        (folder / "cpu.csv").write_text("".join(f"{line}\n" for line in lines))
    return tmp_path


def test_caps_from_time_points_at_the_run_cost_of_a_point(tmp_path):
    folder = cpu_folder(tmp_path, {
        ("tune", "tt"): ["tune,oscillator,1000,1.0", "pump,block,100,0.5"],
        ("tune", "ss"): ["tune,oscillator,3000,6.0", "pump,block,100,0.5"],
        ("sweep", "tt_temp_105.0"): ["kicks,oscillator,2000,5.0"],
        ("sweep", "tt_temp_-40.0"): ["kicks,oscillator,2000,3.0"]})
    costs = results.step_costs(results.cpu_runs(folder))
    assert costs == {"oscillator": pytest.approx(15.0 / 8000), "block": pytest.approx(1.0 / 200)}
    lines, cost = results.cpu_table(folder)
    assert lines[2] == f"| `sweep` | 0.1 (2) | — | — | 2000 | {2000 * 15 / 8000 / 60:.1f} | 0.1 |"
    assert lines[3].startswith("| `tune` | 0.0 | 0.1 | — | 3000 |")
    assert "oscillator 1.88 ms" in cost


def test_garbled_cpu_line_fails(tmp_path):
    folder = cpu_folder(tmp_path, {("tune", "tt"): ["tune,1.0"]})
    with pytest.raises(ValueError):
        results.cpu_runs(folder)


AAC_FIGURES = {"swing_to_vth_best": 1.031, "swing_to_vth_aac": 1.057, "swing_aac_to_best": 1.026,
               "pn_penalty_db": 0.49, "aac_lock_ugf_khz": 45.6, "est_pn_aac_point_aac_1mhz_dbc": -131.2,
               "aac_margin_db": 10.3, "aac_gear_offset_mv": 0.34}


def aac_runs(tmp_path, monkeypatch, runs):
    for where, figures in runs.items():
        folder = tmp_path / "spec" / "aac_sweep" / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    monkeypatch.setitem(results.CONFIGURATIONS, "daufrac", (results.CONFIGURATIONS["daufrac"][0], tmp_path))


def test_aac_table_gives_each_end_and_the_samples_as_a_range(tmp_path, monkeypatch):
    ends = {f"{corner}_temp_{temperature}": AAC_FIGURES for corner in ("tt", "ss", "ff") for temperature in ("-40", "105")}
    aac_runs(tmp_path, monkeypatch, {
        **ends,
        "tt_temp_105_sample_1": {**AAC_FIGURES, "pn_penalty_db": 0.99},
        "tt_temp_105_sample_2": {**AAC_FIGURES, "pn_penalty_db": -0.14}})
    table = results.aac_table()
    assert "ff, -40 °C" in table and "0.49" in table and "10.3" in table
    assert "tt, 105 °C, 2 samples" in table and "-0.14 to 0.99" in table


def test_aac_table_fails_on_a_missing_run(tmp_path, monkeypatch):
    aac_runs(tmp_path, monkeypatch, {"ff_temp_-40": AAC_FIGURES})
    with pytest.raises(SystemExit):
        results.aac_table()


def test_aac_table_fails_on_a_missing_figure(tmp_path, monkeypatch):
    figures = dict(AAC_FIGURES)
    del figures["aac_margin_db"]
    aac_runs(tmp_path, monkeypatch, {"tt_temp_-40": figures})
    with pytest.raises(SystemExit):
        results.aac_table()
