import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|unknown subckt|unable to open|too (few|many) parameters|could not find",
                     re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def corner():
    """The corner that signoff gives a command bench: header, cell netlist, run folder and supply."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
            "process": os.environ.get("SIGNOFF_PROCESS", ""),
            "name": os.environ.get("SIGNOFF_CORNER", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this bench through signoff") from None


def run(setting, name, body, levels=("vco",)):
    """Write and run one deck in the corner's folder; return the log's text."""
    folder = setting["folder"]
    includes = [f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"']
    includes += [f'.include "{ROOT / "spice" / level}.spice"' for level in levels]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", *includes, body.strip(), ".end", ""]))
    log = folder / f"{name}.log"
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "cpu.csv", "a") as table:
        table.write(f"{name},{now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime:.1f}\n")
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        cause = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name}: {cause}; see {log}")
    return text


def values(text):
    """{name: value} of the log's 'name = number' lines; the last one of a name wins."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}
