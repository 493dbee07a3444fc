import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# top level: its cocotb module and the cases that run on it
SUITES = {
    "harness": ("cases", None),
    "band_search": ("arithmetic", "search_arithmetic"),
    "gain_calibration": ("arithmetic", "gain_arithmetic"),
}


class ResultError(Exception):
    pass


def results(path):
    """(cases, failures, failed names) from a cocotb results file. A missing or unreadable file, or
    one without a single case, raises."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ResultError(f"unreadable results file {path}: {error}") from error
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise ResultError(f"no case in {path}")
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), len(failed), failed


def run(top, work, name, test_filter=None):
    """Compile the controller with one top level in Icarus and run its cases, in work/name; returns
    the results file."""
    from cocotb_tools.runner import get_runner

    module, only = SUITES[top]
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if top == "harness":
        sources.append(HERE / "harness.sv")
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "results.xml"
    if path.exists():
        path.unlink()
    environment = {"PYTHONPATH": os.pathsep.join(filter(None, [str(HERE), str(ROOT), os.environ.get("PYTHONPATH")]))}
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_dir=folder, always=True, timescale=("1ps", "1ps"),
                 log_file=folder / "build.log")
    runner.test(hdl_toplevel=top, test_module=module, build_dir=folder, test_dir=folder, results_xml=str(path),
                extra_env=environment, test_filter=test_filter or only, seed=1, log_file=folder / "run.log")
    return path


def main():
    parser = argparse.ArgumentParser(description="Run some of the controller's cocotb cases while working.")
    parser.add_argument("--work", default=str(ROOT / "build/logic"))
    parser.add_argument("--top", choices=sorted(SUITES), action="append")
    parser.add_argument("--filter", help="regular expression on the case names")
    arguments = parser.parse_args()
    total = failed_total = 0
    for top in arguments.top or sorted(SUITES):
        cases, failures, failed = results(run(top, arguments.work, top, arguments.filter))
        total += cases
        failed_total += failures
        for name in failed:
            print(f"failed: {name}")
    print(f"cases = {total}")
    print(f"failures = {failed_total}")


if __name__ == "__main__":
    sys.exit(main())
