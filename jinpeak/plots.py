"""Datasheet plots from the benches' own output"""

import json
import os
import subprocess
import sys
import textwrap

from jinpeak import measure, wakeup

CORNERS = ["tt_1v80_27C", "ss_1v62_m20C", "ff_1v98_85C"]
COLOURS = {"tt_1v80_27C": "tab:blue", "ss_1v62_m20C": "tab:green", "ff_1v98_85C": "tab:red"}
FULL_SCALE_FC = 20.0
STEP_US = 1.0  # the model's shaper run steps B at 1 us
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
    with open(bench_log(runs, "channel_model", corner, "model.json")) as handle:
        return json.load(handle)


def finish(figure, axes, caption, path):
    """Label the source run under the plot and write a small PNG."""
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 110)), fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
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
    finish(figure, amplitude, f"linearity bench, signoff sim at tt, ss, ff, extracted core with schematic blocks, {source}", os.path.join(out, "held_output.png"))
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
    finish(figure, axes, f"linearity bench, signoff sim at tt, ss, ff, extracted core with schematic blocks, {source}; band: the specification's +/-10 mV",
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
    finish(figure, axes, f"wakeup bench, signoff sim at tt, ss, ff, extracted core with schematic blocks, {source}; band: +/-2 mV; OUT floats in track",
           os.path.join(out, "wakeup.png"))
    pyplot.close(figure)


def plot_shaper_pulse(pyplot, runs, out, source):
    """Shaper output after each charge, from the model bench's shaper run."""
    report = model_report(runs)
    pulses = report["curves"]["shaper_pulses"]
    figure, axes = pyplot.subplots(figsize=SIZE)
    for charge in pulses["charges_fc"]:
        trace = pulses["output_v"][str(charge)]
        axes.plot([time - STEP_US for time in pulses["time_us"]], trace, lw=0.9, label=f"{charge} fC")
    axes.set_xlabel("time after the step of B (us)")
    axes.set_ylabel("shaper output (V)")
    axes.legend(fontsize=6, ncol=2)
    finish(figure, axes, f"shaper run of the channel_model bench (a step of B for each charge through the amplifier's output impedance), signoff sim at tt, schematic shaper, {source}",
           os.path.join(out, "shaper_pulse.png"))
    pyplot.close(figure)


def plot_enc(pyplot, runs, out, source):
    """ENC against detector capacitance from the model's noise coefficients."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = model_report(runs, corner)["curves"]["enc_vs_detector"]
        axes.plot(curve["detector_pf"], curve["enc_e"], "o-", ms=3, color=COLOURS[corner], label=corner)
    axes.axhline(450, color="0.4", lw=0.8, ls="--")
    axes.axvline(5, color="0.6", lw=0.8, ls=":")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms, estimate)")
    axes.legend(fontsize=7)
    finish(figure, axes, f"channel_model bench, noise run and model, signoff sim at tt, ss, ff, extracted core with schematic blocks, {source}; an estimate from .noise",
           os.path.join(out, "enc_vs_detector.png"))
    pyplot.close(figure)


def plot_noise(pyplot, runs, out, source):
    """Input-referred noise current and its fitted terms, and the shaper output noise."""
    noise = model_report(runs)["curves"]["noise"]
    frequency = noise["frequency_hz"]
    figure, (inputs, output) = pyplot.subplots(1, 2, figsize=SIZE)
    root = lambda values, scale: [scale * max(value, 0.0) ** 0.5 for value in values]
    inputs.loglog(frequency, root(noise["input_a2_hz"], 1e15), color="k", lw=1.2, label="simulated")
    for key, label in (("parallel_a2_hz", "parallel"), ("series_1f_a2_hz", "series 1/f"),
                       ("series_white_a2_hz", "series white")):
        values = root(noise[key], 1e15)
        if any(values):
            inputs.loglog(frequency, values, lw=0.8, ls="--", label=label)
    inputs.set_xlabel("frequency (Hz)")
    inputs.set_ylabel("input noise current (fA/rtHz)")
    inputs.legend(fontsize=6)
    output.loglog(frequency, root(noise["output_v2_hz"], 1e9), color="tab:blue", lw=1.2)
    output.set_xlabel("frequency (Hz)")
    output.set_ylabel("shaper output noise (nV/rtHz)")
    output.grid(True, alpha=0.3, which="both")
    finish(figure, inputs, f"noise run of the channel_model bench (.noise, 5 pF detector), signoff sim at tt, extracted core with schematic blocks, {source}; an estimate",
           os.path.join(out, "noise_spectrum.png"))
    pyplot.close(figure)


def plot_line_width(pyplot, runs, out, source):
    """Germanium line width against energy from the model."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = model_report(runs, corner)["curves"]["line_width"]
        axes.plot(curve["energy_kev"], curve["fwhm_kev"], "-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("energy in germanium (keV)")
    axes.set_ylabel("line width, FWHM (keV)")
    axes.legend(fontsize=7)
    finish(figure, axes, f"channel_model bench, signoff sim at tt, ss, ff, from the model with its parameters from block runs, {source}",
           os.path.join(out, "line_width.png"))
    pyplot.close(figure)


def plot_recovery(pyplot, runs, out, source):
    """Amplifier output B returning after a full-scale charge."""
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = model_report(runs, corner)["curves"]["recovery"]
        axes.plot(curve["time_us"], curve["b_v"], lw=1.0, color=COLOURS[corner], label=corner)
    axes.set_xlabel("time after a 20 fC charge (us)")
    axes.set_ylabel("amplifier output B (V)")
    axes.legend(fontsize=7)
    finish(figure, axes, f"amplifier run of the channel_model bench, 5 pF and 50 pA detector, signoff sim at tt, ss, ff, schematic, {source}",
           os.path.join(out, "recovery.png"))
    pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jinpeak.plots RUNS OUT", file=sys.stderr)
        return 2
    runs, out = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    source = f"commit {commit()}"
    try:
        plot_held_output(pyplot, runs, out, source)
        plot_held_error(pyplot, runs, out, source)
        plot_wakeup(pyplot, runs, out, source)
        plot_shaper_pulse(pyplot, runs, out, source)
        plot_enc(pyplot, runs, out, source)
        plot_noise(pyplot, runs, out, source)
        plot_line_width(pyplot, runs, out, source)
        plot_recovery(pyplot, runs, out, source)
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
