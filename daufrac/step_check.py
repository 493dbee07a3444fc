import csv
import sys
import tomllib
from pathlib import Path

STEPS = ("own", "200")        # the benches' own steps, and every frequency read at 200 a cycle
SHARE = 0.1          # largest change allowed, as a share of the row's margin


class StepCheckError(RuntimeError):
    """A run of the step check that is missing or unreadable."""


def rows(config):
    """{row: (min, max, stretch)} of the [[spec]] rows of a configuration and the files it includes."""
    found, pending = {}, [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            pending.append(Path(name))
        for spec in data.get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
    return found


def values(folder):
    """{(row, where): value} of the values.csv that a signoff sim run leaves."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise StepCheckError(f"{path}: no values")
    found = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StepCheckError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                found[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise StepCheckError(f"{path}: {line['row']} at {line['where']} has no number") from None
    if not found:
        raise StepCheckError(f"{path}: no rows")
    return found


def margin(value, low, high):
    """Distance of value inside its limits, negative where it lies outside."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise StepCheckError("a row without a limit has no margin")
    return min(sides)


def compare(coarse, fine, limits):
    """[(row, where, coarse, fine, margin at the fine step, change over margin)] of every row that both
    runs give. The share is None where the fine run misses the row."""
    if set(coarse) != set(fine):
        raise StepCheckError(f"the runs give different rows: {sorted(set(coarse) ^ set(fine))}")
    table = []
    for (row, where), value in sorted(coarse.items()):
        if row not in limits:
            raise StepCheckError(f"{row} is not a row of the configuration")
        low, high, _ = limits[row]
        room = margin(fine[(row, where)], low, high)
        change = abs(value - fine[(row, where)])
        if room > 0:
            share = change / room
        elif room == 0:
            # A pass-or-fail figure on its limit holds only if it does not change.
            share = 0.0 if change == 0 else float("inf")
        else:
            share = None
        table.append((row, where, value, fine[(row, where)], room, share))
    return table


def main(folder, config="signoff/daufrac.toml"):
    limits = rows(config)
    runs = sorted({path.name.rsplit("-", 1)[0] for path in Path(folder).glob("*-*-*") if path.is_dir()})
    if not runs:
        raise StepCheckError(f"{folder}: no runs")
    print(f"{'Row':<36} {'Where':<16} {'Own step':>10} {'200 steps':>10} {'Change':>9} {'Margin':>9} "
          f"{'Change/margin':>14}")
    worst, over = 0.0, []
    for run in runs:
        coarse, fine = (values(Path(folder) / f"{run}-{steps}") for steps in STEPS)
        for row, where, value, reference, room, share in compare(coarse, fine, limits):
            stretch = " (stretch)" if limits[row][2] else ""
            shown = f"{share:.3f}" if share is not None else "missed"
            print(f"{row + stretch:<36} {where:<16} {value:>10.5g} {reference:>10.5g} {value - reference:>9.3g} "
                  f"{room:>9.4g} {shown:>14}")
            if share is not None and not limits[row][2]:
                worst = max(worst, share)
                if share > SHARE:
                    over.append(f"{row} at {where}")
    print(f"worst change over margin: {worst:.3f}")
    print(f"over {SHARE:g} of the margin: {', '.join(over) if over else 'none'}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except StepCheckError as error:
        sys.exit(f"step check: {error}")
