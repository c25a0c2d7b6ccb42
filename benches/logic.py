import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402

MODULE = "tests.logic.cases"
CASES = ("cold_start", "cal_fail", "cw", "triangle", "sawtooth", "loss_of_lock", "writes_during_chirp",
         "saturated_block")
FITS = ROOT / "tests" / "cases" / "fits_tt.json"
RESET_BENCH = ROOT / "tests" / "logic" / "reset_test.sv"


class Crash(RuntimeError):
    pass


def case_outcome(path, case):
    """passed or failed from a cocotb results file, or None when the case is not in it."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Crash(f"{path} is garbled: {error}") from None
    for test in root.iter("testcase"):
        if test.get("name") == case:
            if test.find("skipped") is not None:
                return None
            failed = test.find("failure") is not None or test.find("error") is not None
            return "failed" if failed else "passed"
    return None


def figure(text, name):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise Crash(f"{name} is printed {len(found)} times, not once")
    try:
        return int(found[0])
    except ValueError:
        raise Crash(f"{name} = {found[0]} is not a whole number") from None


def run_case(directory, case, fits):
    environment = {"LOGIC_FITS": str(fits)}
    try:
        cosim.run(directory, MODULE, case, environment)
        return "passed"
    except RuntimeError as error:
        outcome = case_outcome(Path(directory) / case / "results.xml", case)
        if outcome is None:
            raise Crash(f"case {case} has no result: {error}") from None
        return outcome


def reset_test(directory, sources=None):
    """Runs madrona_ctrl through reset in Icarus and counts the outputs that were ever unknown."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Crash(f"{tool} is not on PATH")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / "reset_test.vvp"
    sources = [RESET_BENCH, *(sources or sorted((ROOT / "rtl").glob("*.sv")))]
    built = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0 or (built.stdout + built.stderr).strip():
        raise Crash("the reset test failed to build: " + built.stdout + built.stderr)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=directory)
    (directory / "reset_test.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise Crash("the reset test failed to run: " + ran.stdout + ran.stderr)
    if figure(ran.stdout, "reset_samples") <= 0:
        raise Crash("the reset test sampled no output")
    return figure(ran.stdout, "reset_unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description="logic bench: madrona_ctrl around the loop model, and its reset test")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--fits", type=Path, default=FITS)
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated cases to run")
    arguments = parser.parse_args()

    cases = [case for case in arguments.cases.split(",") if case]
    unknown = sorted(set(cases) - set(CASES))
    if unknown or not cases:
        print(f"no such case: {', '.join(unknown) or 'none given'}", file=sys.stderr)
        return 2
    if not arguments.fits.is_file():
        print(f"the loop model's fits {arguments.fits} are missing", file=sys.stderr)
        return 1

    started = time.process_time()
    directory = arguments.out.resolve() / "logic"
    try:
        cosim.build(directory)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1

    crashed = []
    outcomes = {}
    for case in cases:
        begun = time.time()
        try:
            outcomes[case] = run_case(directory, case, arguments.fits.resolve())
        except Crash as error:
            crashed.append(case)
            print(error, file=sys.stderr)
            continue
        print(f"case {case} {outcomes[case]} in {time.time() - begun:.0f} s")

    try:
        reset_unknown = reset_test(arguments.out.resolve() / "reset")
    except Crash as error:
        print(error, file=sys.stderr)
        crashed.append("reset")
        reset_unknown = None

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"failures = {sum(outcome == 'failed' for outcome in outcomes.values())}")
    print(f"cases = {len(outcomes)}")
    if reset_unknown is not None:
        print(f"reset_unknown_outputs = {reset_unknown}")
    print(f"logic_cpu_s = {cpu:.0f}")
    if crashed:
        print("no result from " + ", ".join(crashed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
