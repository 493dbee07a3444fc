"""Results tables from the last `signoff run` of each configuration:
python3 -m daufrac.results readme [README.md]  and  python3 -m daufrac.results datasheet [doc/datasheet.rst].
python3 -m daufrac.results aac [doc/datasheet.rst] writes the AAC's set point against the tail sweep's best.
python3 -m daufrac.results longest prints the CPU minutes, bench and corner of the longest bench run."""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]
KINDS = ("oscillator", "loop", "block")

# configuration files and the run folder that signoff leaves
CONFIGURATIONS = {
    "daufrac": ([Path("signoff/daufrac.limits.toml"), Path("signoff/daufrac.toml")], Path("build/signoff/daufrac")),
    "vco_tank": ([Path("signoff/vco_tank.limits.toml"), Path("signoff/vco_tank.toml")], Path("build/signoff/vco_tank")),
}

# Benches whose figures come from the loop model (fitted to the blocks' transistors), the RTL or the
# routed controller rather than from a transistor netlist.
SOURCES = {"model": "model", "logic": "RTL and model", "flow": "routed controller"}

# Figures that compare two runs, neither of which is the bench's transistor netlist alone.
FIGURE_SOURCES = {"loop.model_error_pct": "model against the transistors (every block, tank extracted)"}

MARKERS = {
    "readme": ("<!-- results: written by daufrac/results.py from the last signoff run; do not edit by hand -->",
               "<!-- end of results -->"),
    "datasheet": (".. results: written by daufrac/results.py from the last signoff run; do not edit by hand",
                  ".. end of results"),
    "aac": (".. aac set point: written by daufrac/results.py from the last signoff run; do not edit by hand",
            ".. end of aac set point"),
}

# aac_sweep's figures for the set-point table: (heading, printed name, format)
AAC_COLUMNS = [("Best (Vth)", "swing_to_vth_best", "{:.3f}"), ("AAC (Vth)", "swing_to_vth_aac", "{:.3f}"),
               ("AAC / best", "swing_aac_to_best", "{:.3f}"), ("Penalty (dB)", "pn_penalty_db", "{:.2f}"),
               ("Lock gear (kHz)", "aac_lock_ugf_khz", "{:.1f}"),
               ("AAC's share (dBc/Hz)", "est_pn_aac_point_aac_1mhz_dbc", "{:.1f}"),
               ("AAC margin (dB)", "aac_margin_db", "{:.1f}"), ("Gears' offset (mV)", "aac_gear_offset_mv", "{:.2f}")]
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)


def drawn_benches(config):
    """Benches that hold a cell with a drawn layout, whose extraction they simulate."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    found = set()
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        if drawn & set([cells] if isinstance(cells, str) else cells):
            found.add(bench["name"])
    return found


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def values(folder):
    table = defaultdict(list)
    with open(folder / "spec" / "values.csv") as file:
        for entry in csv.DictReader(file):
            corner = entry["where"].split()[0]
            table[entry["row"], corner].append((entry["where"], float(entry["value"]), entry["netlist"]))
    return table


def margin(row, value):
    """Distance from the limit, positive inside it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, entries):
    return min(entries, key=lambda entry: margin(row, entry[1]))


def source(row, bench, netlists, drawn, name):
    if bench in SOURCES:
        text = SOURCES[bench]
    elif not netlists:
        return "not run"
    elif row["figure"] in FIGURE_SOURCES:
        return FIGURE_SOURCES[row["figure"]]
    elif name == "vco_tank":
        return "extracted layout"
    else:
        text = " and ".join(sorted(netlists))
    if bench in drawn:
        text += " (tank extracted)"
    return text


def results(name):
    """One entry a row of the configuration: the worst figure at each corner, the worst margin and
    its corner, status, source and bench."""
    paths, folder = CONFIGURATIONS[name]
    config = tomllib.loads(paths[1].read_text())
    drawn = drawn_benches(config)
    found = values(folder)
    entries = []
    for path in paths:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench = row["figure"].split(".")[0]
            cells, judged, netlists = {}, [], set()
            for corner in CORNERS:
                at = found.get((row["name"], corner))
                if not at:
                    continue
                cells[corner] = worst(row, at)
                judged += [(corner, value) for _, value, _ in at]
                netlists |= {netlist for _, _, netlist in at}
            if not judged:
                status, least = "not run", None
            else:
                least = min(judged, key=lambda entry: margin(row, entry[1]))
                status = "met" if margin(row, least[1]) >= 0 else "missed"
            entries.append({"row": row, "bench": bench, "cells": cells, "status": status,
                            "margin": None if least is None else (least[0], margin(row, least[1])),
                            "source": source(row, bench, netlists, drawn, name)})
    return entries


def figure(entry, corner):
    if corner not in entry["cells"]:
        return "—"
    where, value, _ = entry["cells"][corner]
    detail = where[len(corner):].strip()
    return f"{value:g}" + (f" ({detail})" if detail else "")


def margin_text(entry):
    if entry["margin"] is None:
        return "—"
    corner, distance = entry["margin"]
    unit = f" {entry['row']['unit']}" if "unit" in entry["row"] else ""
    return f"{distance:.4g}{unit} ({corner})"


def cpu_runs(folder):
    """{(bench, run folder): [(kind, time points, CPU seconds)]} of every ngspice run, from the cpu.csv
    that daufrac.ngspice writes in each run folder (deck benches write none)."""
    found = {}
    for table in sorted((folder / "spec").glob("*/*/cpu.csv")):
        entries = []
        for line in table.read_text().splitlines():
            fields = line.split(",")
            if len(fields) != 4 or fields[1] not in KINDS:
                raise ValueError(f"{table}: unreadable line {line!r}")
            entries.append((fields[1], int(fields[2]), float(fields[3])))
        found[table.parent.parent.name, table.parent.name] = entries
    return found


def step_costs(runs):
    """CPU seconds a time point of each kind of deck, over the whole sign-off run."""
    costs = {}
    for kind in KINDS:
        points = sum(entry[1] for entries in runs.values() for entry in entries if entry[0] == kind)
        spent = sum(entry[2] for entries in runs.values() for entry in entries if entry[0] == kind)
        if points:
            costs[kind] = spent / points
    return costs


def cpu_table(folder):
    """Per bench: CPU minutes at each corner, and its cap, the time points of its longest run at the
    whole run's cost of a point of each kind."""
    runs = cpu_runs(folder)
    costs = step_costs(runs)
    spent, count, longest = defaultdict(float), defaultdict(int), defaultdict(lambda: (0, 0.0, 0.0))
    for (bench, where), entries in runs.items():
        corner = where.split("_")[0]
        minutes = sum(entry[2] for entry in entries) / 60
        spent[bench, corner] += minutes
        count[bench, corner] += 1
        oscillator = sum(entry[1] for entry in entries if entry[0] == "oscillator")
        cap = sum(entry[1] * costs[entry[0]] for entry in entries if entry[0] in costs) / 60
        if cap > longest[bench][1]:
            longest[bench] = (oscillator, cap, minutes)
    lines = ["| Bench | tt | ss | ff | Oscillator steps, longest run | Cap, longest run | Measured, that run |",
             "|---|---|---|---|---|---|---|"]
    for bench in sorted({bench for bench, _ in spent}):
        cells = [f"{spent[bench, corner]:.1f}" + (f" ({count[bench, corner]})" if count[bench, corner] > 1 else "")
                 if (bench, corner) in spent else "—" for corner in CORNERS]
        steps, cap, minutes = longest[bench]
        lines.append(f"| `{bench}` | " + " | ".join(cells) + f" | {steps} | {cap:.1f} | {minutes:.1f} |")
    cost = ", ".join(f"{kind} {costs[kind] * 1e3:.2f} ms" for kind in KINDS if kind in costs)
    return lines, cost


def readme_table():
    lines = ["| Row | Limit | tt | ss | ff | Status | Source | Bench |", "|---|---|---|---|---|---|---|---|"]
    for entry in results("daufrac"):
        stretch = " (stretch)" if entry["row"].get("stretch") else ""
        lines.append(f"| {entry['row']['name']}{stretch} | {limit(entry['row'])} | "
                     + " | ".join(figure(entry, corner) for corner in CORNERS)
                     + f" | {entry['status']} | {entry['source']} | `{entry['bench']}` |")

    table, cost = cpu_table(CONFIGURATIONS["daufrac"][1])
    lines += ["", "CPU minutes of each command bench's ngspice runs at each corner (number of runs where more",
              "than one), and each bench's cap: the time points of its longest run times the cost of a time",
              f"point of that kind of deck over the whole run ({cost}).", ""] + table
    return "\n".join(lines)


def datasheet_table():
    header = ["Row", "Limit", "tt", "ss", "ff", "Worst margin", "Status", "Source", "Bench"]
    lines = ["", ".. list-table::", "   :header-rows: 1", "   :widths: 16 10 10 10 10 12 7 15 10", ""]
    lines += [("   * - " if index == 0 else "     - ") + text for index, text in enumerate(header)]
    for name in CONFIGURATIONS:
        for entry in results(name):
            row = entry["row"]
            title = row["name"] + (" (stretch)" if row.get("stretch") else "")
            cells = [title, limit(row)] + [figure(entry, corner) for corner in CORNERS] + [
                margin_text(entry), entry["status"], entry["source"], f"``{name}: {entry['bench']}``"]
            lines += [("   * - " if index == 0 else "     - ") + text for index, text in enumerate(cells)]
    return "\n".join(lines + [""])


def aac_table():
    """The AAC's held swing against the tail sweep's best, at each corner and temperature end, from
    aac_sweep's own lines in its runs' logs; the mismatch samples as a range."""
    folder = CONFIGURATIONS["daufrac"][1] / "spec" / "aac_sweep"
    rows = []
    for corner in CORNERS:
        for temperature in ("-40", "105"):
            runs = [folder / f"{corner}_temp_{temperature}"]
            samples = sorted(folder.glob(f"{corner}_temp_{temperature}_sample_*"))
            for label, group in ((f"{corner}, {temperature} °C", runs),
                                 (f"{corner}, {temperature} °C, {len(samples)} samples", samples)):
                if not group:
                    continue
                printed = []
                for run in group:
                    log = run / "command.log"
                    if not log.exists():
                        raise SystemExit(f"{log}: no aac_sweep log")
                    found = dict(PRINTED.findall(log.read_text()))
                    missing = [name for _, name, _ in AAC_COLUMNS if name not in found]
                    if missing:
                        raise SystemExit(f"{log}: aac_sweep printed no {', '.join(missing)}")
                    printed.append({name: float(found[name]) for _, name, _ in AAC_COLUMNS})
                cells = []
                for _, name, form in AAC_COLUMNS:
                    low, high = min(run[name] for run in printed), max(run[name] for run in printed)
                    cells.append(form.format(low) if low == high else f"{form.format(low)} to {form.format(high)}")
                rows.append([label] + cells)
    if not rows:
        raise SystemExit(f"{folder}: no aac_sweep runs")
    lines = ["", ".. list-table::", "   :header-rows: 1", "   :widths: 20 8 8 8 8 8 11 9 9", ""]
    for row in [["Corner"] + [heading for heading, _, _ in AAC_COLUMNS]] + rows:
        lines += [("   * - " if index == 0 else "     - ") + text for index, text in enumerate(row)]
    return "\n".join(lines + [""])


def rewrite(kind, path):
    begin, end = MARKERS[kind]
    text = Path(path).read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{path} holds no results markers")
    table = {"readme": readme_table, "datasheet": datasheet_table, "aac": aac_table}[kind]()
    Path(path).write_text(pattern.sub(lambda _: f"{begin}\n{table}\n{end}", text))


def longest_run(folder):
    """(bench, run folder, CPU minutes) of the command bench run that took the most CPU."""
    runs = cpu_runs(folder)
    if not runs:
        raise SystemExit(f"{folder}: no bench runs with CPU records")
    (bench, where), entries = max(runs.items(), key=lambda item: sum(entry[2] for entry in item[1]))
    return bench, where, sum(entry[2] for entry in entries) / 60


def main(kind="readme", path=None):
    if kind == "longest":
        bench, where, minutes = longest_run(CONFIGURATIONS["daufrac"][1])
        print(f"{minutes:.1f} {bench} {where}")
        return
    if kind not in MARKERS:
        raise SystemExit(f"unknown table {kind}: readme, datasheet, aac or longest")
    rewrite(kind, path or ("README.md" if kind == "readme" else "doc/datasheet.rst"))


if __name__ == "__main__":
    main(*sys.argv[1:])
