"""Results table of the README, from the last `signoff run`: python3 -m daufrac.results [README.md [RUN]]."""
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

RUN = Path("build/signoff/daufrac")
CONFIGS = [Path("signoff/daufrac.limits.toml"), Path("signoff/daufrac.toml")]
CORNERS = ["tt", "ss", "ff"]
BEGIN = "<!-- results: written by daufrac/results.py from the last signoff run; do not edit by hand -->"
END = "<!-- end of results -->"

# Benches whose figures come from the loop model (fitted to the blocks' transistors) or the RTL.
SOURCES = {"model": "model", "logic": "RTL and model"}


def drawn_benches():
    """Benches that hold a cell with a drawn layout, whose extraction they simulate."""
    config = tomllib.loads(CONFIGS[1].read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    found = set()
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        if drawn & set([cells] if isinstance(cells, str) else cells):
            found.add(bench["name"])
    return found


def rows():
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get("spec", [])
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


def worst(row, entries):
    if "max" in row and "min" not in row:
        return max(entries, key=lambda entry: entry[1])
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: entry[1])
    middle = (row["min"] + row["max"]) / 2
    return max(entries, key=lambda entry: abs(entry[1] - middle))


def cpu_minutes(folder):
    """CPU minutes of each command bench at each corner, from the per-run cpu.csv that daufrac.ngspice
    writes (ngspice's own CPU time; deck benches have none)."""
    spent, runs = defaultdict(float), defaultdict(int)
    for table in (folder / "spec").glob("*/*/cpu.csv"):
        bench, where = table.parent.parent.name, table.parent.name.split("_")[0]
        with open(table) as file:
            spent[bench, where] += sum(float(line.split(",")[-1]) for line in file if line.strip()) / 60
        runs[bench, where] += 1
    return spent, runs


def table(folder=RUN):
    folder = Path(folder)
    found = values(folder)
    drawn = drawn_benches()
    lines = ["| Row | Limit | tt | ss | ff | Status | Source | Bench |", "|---|---|---|---|---|---|---|---|"]
    for row in rows():
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            entries = found.get((row["name"], corner))
            if not entries:
                cells.append("—")
                continue
            where, value, _ = worst(row, entries)
            detail = where[len(corner):].strip()
            cells.append(f"{value:g}" + (f" ({detail})" if detail else ""))
        netlists = {entry[2] for corner in CORNERS for entry in found.get((row["name"], corner), [])}
        source = SOURCES.get(bench, " and ".join(sorted(netlists)) or "not run")
        if bench in drawn and source != "not run":
            source += " (tank extracted)"
        stretch = " (stretch)" if row.get("stretch") else ""
        judged = [entry[1] for corner in CORNERS for entry in found.get((row["name"], corner), [])]
        if not judged:
            status = "not run"
        elif all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for value in judged):
            status = "met"
        else:
            status = "missed"
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | " + " | ".join(cells)
                     + f" | {status} | {source} | `{bench}` |")

    spent, runs = cpu_minutes(folder)
    lines += ["", "CPU minutes of each command bench's ngspice runs at each corner (number of runs where more",
              "than one):", "", "| Bench | tt | ss | ff |", "|---|---|---|---|"]
    for bench in sorted({bench for bench, _ in spent}):
        cells = [f"{spent[bench, corner]:.1f}" + (f" ({runs[bench, corner]})" if runs[bench, corner] > 1 else "")
                 if (bench, corner) in spent else "—" for corner in CORNERS]
        lines.append(f"| `{bench}` | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(readme="README.md", folder=RUN):
    text = Path(readme).read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{readme} holds no results markers")
    Path(readme).write_text(pattern.sub(lambda _: f"{BEGIN}\n{table(folder)}\n{END}", text))


if __name__ == "__main__":
    main(*sys.argv[1:])
