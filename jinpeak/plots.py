"""Datasheet plots from the benches' own output"""

import json
import os
import subprocess
import sys

from jinpeak import measure, wakeup

CORNERS = ["tt_1v80_27C", "ss_1v62_m20C", "ff_1v98_85C"]
COLOURS = {"tt_1v80_27C": "tab:blue", "ss_1v62_m20C": "tab:green", "ff_1v98_85C": "tab:red"}
FULL_SCALE_FC = 20.0
SIZE = (6.0, 3.6)
DPI = 100


def commit():
    """The short hash of the checked-out commit, marked when the tree has changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError("not in a git checkout, so the plots cannot name their run")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"]).returncode != 0
    return head.stdout.strip() + ("+changes" if dirty else "")


def bench_log(runs, bench, corner, name="sweep.log"):
    """The log a bench left for one corner in a signoff sim folder."""
    path = os.path.join(runs, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no {name} of the {bench} bench at {corner} under {runs}")
    return path


def read_held_errors(path):
    """Held minus shaper peak at each charge, from the linearity log."""
    charges, errors = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "held_point":
                charges.append(float(fields[1]))
            elif len(fields) == 3 and fields[:2] == ["held_error_mv", "="]:
                errors.append(float(fields[2]))
    if len(errors) != len(charges) or not charges:
        raise ValueError(f"{path}: {len(charges)} charges and {len(errors)} held errors")
    return charges, errors


def model_report(runs, corner="tt_1v80_27C"):
    """The model's parameters and curves, as the model bench wrote them."""
    with open(bench_log(runs, "model", corner, "model.json")) as handle:
        return json.load(handle)


def finish(figure, axes, caption, path):
    """Label the source run under the plot and write a small PNG."""
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    print(f"plots: wrote {path}", flush=True)


def plot_held_output(pyplot, runs, out, source):
    """Held amplitude and its deviation from the best line against charge."""
    figure, (amplitude, deviation) = pyplot.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        charges, held = zip(*measure.read_log(bench_log(runs, "linearity", corner)))
        slope, offset = measure.best_line(charges, held)
        residual = [100 * (value - (slope * charge + offset)) / abs(slope * FULL_SCALE_FC)
                    for charge, value in zip(charges, held)]
        amplitude.plot(charges, held, "o-", ms=3, color=COLOURS[corner], label=corner)
        deviation.plot(charges, residual, "o-", ms=3, color=COLOURS[corner], label=corner)
    amplitude.set_xlabel("charge (fC)")
    amplitude.set_ylabel("held amplitude (mV)")
    amplitude.legend(fontsize=7)
    deviation.set_xlabel("charge (fC)")
    deviation.set_ylabel("deviation from best line (% FS)")
    deviation.axhline(0, color="0.5", lw=0.8)
    deviation.grid(True, alpha=0.3)
    finish(figure, amplitude, f"linearity bench, signoff sim at tt, ss, ff, {source}", os.path.join(out, "held_output.png"))
    pyplot.close(figure)


def plot_held_error(pyplot, runs, out, source):
    """Held minus shaper peak against charge."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        charges, errors = read_held_errors(bench_log(runs, "linearity", corner))
        axes.plot(charges, errors, "o-", ms=3, color=COLOURS[corner], label=corner)
    axes.axhspan(-10, 10, color="tab:green", alpha=0.06)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("held minus shaper peak (mV)")
    axes.set_ylim(-12, 12)
    axes.legend(fontsize=7)
    finish(figure, axes, f"linearity bench, signoff sim at tt, ss, ff, {source}; band: the specification's +/-10 mV",
           os.path.join(out, "held_error.png"))
    pyplot.close(figure)


def plot_wakeup(pyplot, runs, out, source):
    """OUT from power-down release, and its level at the end of each reset."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        figures, marks, points, samples = wakeup.read_log(bench_log(runs, "wakeup", corner))
        release, level = marks["wake_release"], figures["op_out"]
        axes.plot([1e6 * (time - release) for time, _, _ in points],
                  [1e3 * (value - level) for _, value, _ in points],
                  lw=0.6, alpha=0.5, color=COLOURS[corner])
        axes.plot([1e6 * (time - release) for time, _ in samples],
                  [1e3 * (value - level) for _, value in samples],
                  "o", ms=3, color=COLOURS[corner], label=f"{corner}, end of each reset")
    axes.axhspan(-2, 2, color="tab:green", alpha=0.08)
    axes.set_xlabel("time after PD release (us)")
    axes.set_ylabel("OUT less its operating point (mV)")
    axes.set_ylim(-10, 10)
    axes.legend(fontsize=7)
    finish(figure, axes, f"wakeup bench, signoff sim at tt, ss, ff, {source}; band: +/-2 mV; OUT floats in track",
           os.path.join(out, "wakeup.png"))
    pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jinpeak.plots RUNS OUT", file=sys.stderr)
        return 2
    runs, out = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    source = f"extracted core, commit {commit()}"
    try:
        plot_held_output(pyplot, runs, out, source)
        plot_held_error(pyplot, runs, out, source)
        plot_wakeup(pyplot, runs, out, source)
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
