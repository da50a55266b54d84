"""Controller logic bench in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/jp_ctrl.sv"
BENCH = ["benches/logic/jp_ctrl_model.sv", "benches/logic/jp_ctrl_tb.sv"]
MISSES = "benches/logic/misses.txt"
TOP = "jp_ctrl_tb"

START = re.compile(r"case (\S+): start$")
SUMMARY = re.compile(r"case (\S+): (\d+) checks, (\d+) failures$")
NOTE = re.compile(r"case (\S+): \S.*$")
FAILURE = re.compile(r"FAIL (\S+)(?: cycle \d+)?: \S.*$")
MISS = re.compile(r"miss (\S+): (\d+) failures, \S.*$")
TOTAL = re.compile(r"failures = (\d+)$")


def compile_command(out_dir, pdk_root):
    """The iverilog call, with the kit's cell models for the clock gate."""
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", TOP,
            "-o", str(Path(out_dir) / "logic.vvp"), RTL, *BENCH,
            "-l", str(cells / "primitives.v"), "-l", str(cells / "sky130_fd_sc_hd.v")]


def read_log(lines):
    """Failures, checks and cases of a bench log, which must be whole and consistent."""
    started, cases, misses, printed = [], {}, {}, {}
    late_failures = 0
    total = None
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if total is not None:
            raise ValueError(f"line {number}: text after the final count: {line!r}")
        if match := START.match(line):
            if match[1] in started:
                raise ValueError(f"line {number}: case {match[1]} started twice")
            started.append(match[1])
        elif match := SUMMARY.match(line):
            if not started or started[-1] != match[1] or match[1] in cases:
                raise ValueError(f"line {number}: summary of a case that is not running: {line!r}")
            cases[match[1]] = (int(match[2]), int(match[3]))
        elif match := NOTE.match(line):
            if not started or started[-1] != match[1] or match[1] in cases:
                raise ValueError(f"line {number}: note of a case that is not running: {line!r}")
        elif match := FAILURE.match(line):
            if started and len(cases) == len(started):
                late_failures += 1
            elif started and match[1] == started[-1]:
                printed[match[1]] = printed.get(match[1], 0) + 1
            else:
                raise ValueError(f"line {number}: failure outside its case: {line!r}")
        elif match := MISS.match(line):
            if match[1] not in cases or cases[match[1]][1] != int(match[2]):
                raise ValueError(f"line {number}: miss that does not match its case: {line!r}")
            misses[match[1]] = int(match[2])
        elif match := TOTAL.match(line):
            total = int(match[1])
        else:
            raise ValueError(f"line {number}: unexpected line {line!r}")

    if total is None:
        raise ValueError("the bench did not reach its end (no final count)")
    if not cases or len(cases) != len(started):
        raise ValueError(f"{len(started)} cases started and {len(cases)} ended")
    for name, count in printed.items():
        if cases[name][1] == 0 or count > cases[name][1] + 1:
            raise ValueError(f"case {name} printed {count} failures and counted {cases[name][1]}")
    counted = sum(failures for name, (_, failures) in cases.items() if name not in misses)
    if total != counted + late_failures:
        raise ValueError(f"final count {total} against {counted + late_failures} from the cases")
    return {"failures": total, "checks": sum(checks for checks, _ in cases.values()),
            "cases": cases, "misses": misses}


def run_bench(command, log_path):
    """Run the simulation, echo its progress and keep its log; the final count is held back."""
    lines = []
    with open(log_path, "w") as log, subprocess.Popen(
            command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if not TOTAL.match(line.rstrip("\n")):
                print(line, end="", flush=True)
    return process.returncode, lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m jinpeak.logic")
    parser.add_argument("--out", default="build/logic", help="folder for the compiled bench and its log")
    parser.add_argument("--misses", default=MISSES, help="list of accepted failing cases")
    parser.add_argument("--rtl", default=RTL, help="controller source")
    args = parser.parse_args(argv[1:])

    # Compile the controller with the bench
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("logic: PDK_ROOT is not set")
        return 1
    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    command = compile_command(out_dir, pdk_root)
    command[command.index(RTL)] = args.rtl
    print("logic: " + " ".join(command), flush=True)
    try:
        built = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        print(f"logic: cannot run iverilog: {error}")
        return 1
    if built.returncode != 0 or not (out_dir / "logic.vvp").is_file():
        print(built.stdout + built.stderr, end="")
        print(f"logic: compilation failed with exit code {built.returncode}")
        return 1

    # Simulate and check the log
    try:
        code, lines = run_bench(["vvp", "-n", str(out_dir / "logic.vvp"), f"+misses={args.misses}"],
                                out_dir / "logic.log")
    except OSError as error:
        print(f"logic: cannot run vvp: {error}")
        return 1
    if code != 0:
        print(f"logic: the simulation ended with exit code {code}")
        return 1
    try:
        result = read_log(lines)
    except ValueError as error:
        print(f"logic: {error}")
        return 1
    print(f"logic: {result['checks']} checks in {len(result['cases'])} cases, "
          f"{len(result['misses'])} listed as misses")
    print(f"failures = {result['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
