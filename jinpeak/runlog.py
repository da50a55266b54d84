"""Run-log checks shared by the benches"""

import math
import sys

FALLBACK = "Transient op started"


def read_figures(lines):
    """The 'name = value' figures of a log, each name with every value it printed."""
    figures = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            figures.setdefault(fields[0], []).append(float(fields[2]))
    return figures


def one_figure(figures, name):
    """The single finite value printed under name; none, two or a non-finite one fails."""
    values = figures.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ValueError(f"expected one finite {name}, got {values}")
    return values[0]


def read_edges(path, key, names):
    """The one 'key t1 t2 ...' line of a run log, in ns, by the given edge names."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == [key]:
                rows.append(fields[1:])
    if len(rows) != 1 or len(rows[0]) != len(names):
        raise ValueError(f"expected one {key} of {len(names)} times")
    return {name: float(value) * 1e9 for name, value in zip(names, rows[0])}


def check_operating_points(path):
    """Fail when ngspice fell back to a transient operating point, or the log is empty."""
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise ValueError(f"{path}: empty run log")
    count = text.count(FALLBACK)
    if count:
        raise ValueError(f"{path}: {count} operating point(s) fell back to a transient one")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jinpeak.runlog RUN_LOG", file=sys.stderr)
        return 2
    try:
        check_operating_points(argv[1])
    except (OSError, ValueError) as error:
        print(f"runlog: {error}")
        return 1
    print("runlog: every operating point converged without the transient fallback")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
