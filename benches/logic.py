import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/logic"))

import run as cocotb_cases  # noqa: E402

# The closed-loop cases run as two simulations at once, the calibrations from reset in one and the
# rest in the other; the arithmetic cases take a third.
HEAVY = "start_up|reset_in_sequence"
GROUPS = [("harness", "heavy", HEAVY), ("harness", "light", rf"^cases\.(?!{HEAVY})"),
          ("band_search", "search", None), ("gain_calibration", "gain", None)]


class BenchError(Exception):
    pass


def unknown_outputs(text):
    """The reset test's figure from its output; a missing or doubled line raises."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines")
    return int(found[0])


def reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    # the controller's files carry no timescale, so they take the testbench's
    commands = folder / "reset.cf"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "reset.vvp"
    sources = [ROOT / "tests/logic/reset_tb.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-c", str(commands), "-s", "reset_tb", "-o", str(image),
                    *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    return unknown_outputs(done.stdout)


def cocotb_run(work):
    with ThreadPoolExecutor(max_workers=3) as pool:
        paths = list(pool.map(lambda group: cocotb_cases.run(group[0], work, group[1], group[2]), GROUPS))
    cases = failures = 0
    for path in paths:
        count, failed, names = cocotb_cases.results(path)
        cases += count
        failures += failed
        for name in names:
            print(f"failed case: {name}", file=sys.stderr)
    return cases, failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    unknown = reset_test(work / "reset")
    cases, failures = cocotb_run(work / "cocotb")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cocotb_cases.ResultError, subprocess.CalledProcessError, ImportError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
