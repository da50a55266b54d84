"""One ngspice run of a bench deck for each value of its parameters, or a single run"""

import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from jinpeak.runlog import check_operating_points

# Lines of a run's log passed on: figures, points and the deck's own messages
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = \S+$")
POINT = re.compile(r"^[a-z][a-z0-9_]* -?[0-9.]")


def parse_sweeps(arguments):
    """Turn NAME=V1,V2 arguments into (name, [values]) pairs."""
    sweeps = []
    for argument in arguments:
        name, _, values = argument.partition("=")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not values:
            raise ValueError(f"expected NAME=V1,V2,..., got {argument!r}")
        items = values.split(",")
        for item in items:
            float(item)
        sweeps.append((name, items))
    return sweeps


def build_deck(text, values, root, header, netlist):
    """The deck with the sign-off header and cells, its parameters set to values."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    missing = set(values)
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.param\s+([a-z][a-z0-9_]*)\s*=", line, re.IGNORECASE)
        if match and match.group(1) in values:
            line = f".param {match.group(1)} = {values[match.group(1)]}"
            missing.discard(match.group(1))
        body.append(line.replace("$ROOT", root))
    if missing:
        raise ValueError(f"the deck sets no .param {', '.join(sorted(missing))}")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    return "\n".join(head + body) + "\n"


def kept(line, stem):
    """Whether a log line is a figure, a point or a message of the deck."""
    return bool(FIGURE.match(line) or POINT.match(line) or line.startswith(stem + ":"))


def run_one(deck_text, values, stem, root, header, netlist, folder):
    """Run one deck, fail on an ngspice error or a transient operating point."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(build_deck(deck_text, values, root, header, netlist))
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RuntimeError(f"ngspice ended with status {status}, see {log_path}")
    check_operating_points(log_path)
    with open(log_path) as handle:
        return [line.rstrip() for line in handle if kept(line.rstrip(), stem)]


def parse_jobs(arguments):
    """Split off a leading --jobs N, the number of runs at a time."""
    if arguments[:1] != ["--jobs"]:
        return 1, arguments
    if len(arguments) < 2 or not arguments[1].isdigit() or int(arguments[1]) < 1:
        raise ValueError("--jobs takes a whole number of at least 1")
    return int(arguments[1]), arguments[2:]


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m jinpeak.sweep [--jobs N] DECK [NAME=V1,V2,...]...", file=sys.stderr)
        return 2
    try:
        jobs, arguments = parse_jobs(argv[1:])
        if not arguments:
            raise ValueError("no deck given")
        deck = arguments[0]
        sweeps = parse_sweeps(arguments[1:])
        root = os.getcwd()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ["SIGNOFF_DIR"]
        with open(deck) as handle:
            deck_text = handle.read()
    except (KeyError, OSError, ValueError) as error:
        print(f"sweep: cannot start: {error}")
        return 2

    stem = os.path.splitext(os.path.basename(deck))[0]
    names = [name for name, _ in sweeps]
    runs = [dict(zip(names, combination))
            for combination in itertools.product(*[items for _, items in sweeps])]

    # Run each point in a folder of its own, a few at a time
    def run_point(number, values):
        label = " ".join(f"{name}={value}" for name, value in values.items())
        folder = os.path.join(work, "_".join([stem] + [f"{name}{value}" for name, value in values.items()]))
        print(f"sweep: {stem} run {number} of {len(runs)} {label}".rstrip(), flush=True)
        try:
            return label, run_one(deck_text, values, stem, root, header, netlist, folder), None
        except (OSError, RuntimeError, ValueError) as error:
            return label, [], error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run_point, range(1, len(runs) + 1), runs))

    # Print the figures in the order of the runs, and fail on any failed run
    status = 0
    for label, lines, error in results:
        if error is not None:
            print(f"sweep: {stem} {label} failed: {error}")
            status = 1
            continue
        for line in lines:
            print(line, flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
