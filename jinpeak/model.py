"""Behavioural model of the Jinpeak channel"""

import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from jinpeak.measure import best_line, inl_pct, read_log
from jinpeak.runlog import one_figure, read_figures
from jinpeak.sweep import run_one

CHARGES_FC = [0.5, 1, 2, 4, 8, 12, 16, 20]
FULL_SCALE_FC = 20.0
GAIN_CHARGE_FC = 10.0
ELECTRON_C = 1.602176634e-19
BENCH_LEAKAGE_A = 50e-12
HOLD_US = 10.0
SHAPER_ORDER = 4

# Germanium: energy per electron-hole pair, and the Fano factor taken as the upper limit
# (0.059 to 0.083 at 2.96 eV per pair) of T. Papp et al., "A new approach to the
# determination of the Fano factor for semiconductor detectors", X-Ray Spectrometry 34 (2005).
PAIR_EV = 2.96
FANO = 0.083
SIGMA_TO_FWHM = 2.0 * math.sqrt(2.0 * math.log(2.0))


# Reading block results

def read_points(lines, key, columns, count):
    """The 'key v1 v2 ...' lines of a run, as tuples; a garbled line or a wrong count fails."""
    points = []
    for line in lines:
        fields = line.split()
        if fields[:1] != [key]:
            continue
        if len(fields) != columns + 1:
            raise ValueError(f"garbled {key} line {line.strip()!r}")
        values = tuple(float(field) for field in fields[1:])
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{key} line with a value that is not finite: {line.strip()!r}")
        points.append(values)
    if len(points) != count:
        raise ValueError(f"{len(points)} {key} lines, expected {count}")
    return points


def read_columns(path, vectors):
    """An ngspice wrdata file of the given number of vectors, as (x, y1, y2, ...) rows."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise ValueError(f"{path}:{number}: expected {2 * vectors} columns")
            values = [float(field) for field in fields]
            rows.append(tuple([values[0]] + values[1::2]))
    if len(rows) < 3:
        raise ValueError(f"{path}: too few rows")
    return rows


# Curves

def interpolate(xs, ys, x):
    """Straight-line interpolation in a table sorted by x, extended from its end segments."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("need at least two points, as many x as y")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("x must rise")
    index = 1
    while index < len(xs) - 1 and x > xs[index]:
        index += 1
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def trapezoid(xs, ys):
    return sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))


def crrc_peak_factor(order):
    """Peak of the CR-RC^n step response per unit of its midband gain: n^n e^-n / n!."""
    return order ** order * math.exp(-order) / math.factorial(order)


def crrc_pulse(t, tau, order=SHAPER_ORDER):
    """CR-RC^n step response of unit midband gain: (t/tau)^n e^(-t/tau) / n!."""
    if t <= 0:
        return 0.0
    x = t / tau
    return x ** order * math.exp(-x) / math.factorial(order)


def shaper_shape(times, values, start, step):
    """Gain, peaking time, peak factor and area to the peak of a measured step response.

    values falls from its baseline for a falling step of the given size at start. The
    response per volt is g(t); the gain K is its area over the time constant tau, and for
    CR-RC^n tau is the peaking time over n. The peak factor is the peak of g over K.
    """
    response = [(t - start, (values[0] - v) / step) for t, v in zip(times, values) if t >= start]
    if len(response) < 3:
        raise ValueError("no response after the step")
    peak_index = max(range(len(response)), key=lambda i: response[i][1])
    peaking = response[peak_index][0]
    peak = response[peak_index][1]
    if peak <= 0 or peaking <= 0 or peak_index == len(response) - 1:
        raise ValueError("the step response has no peak")
    ts = [t for t, _ in response]
    gs = [g for _, g in response]
    tau = peaking / SHAPER_ORDER
    gain = trapezoid(ts, gs) / tau
    area_to_peak = trapezoid(ts[:peak_index + 1], gs[:peak_index + 1])
    return {"gain": gain, "peaking_s": peaking, "tau_s": tau, "peak_factor": peak / gain,
            "peak_per_volt": peak, "area_to_peak_s": area_to_peak}


# Noise

def fit_noise(frequencies, densities, low=1e4, high=2e6):
    """Coefficients of S_i(f) = c0 + c1 f + c2 f^2, in A^2/Hz, from an input current spectrum.

    c0 is the parallel white noise, c1 = (2 pi C)^2 A_f the series 1/f noise and
    c2 = (2 pi C)^2 e_w^2 the series white noise, C being the total input capacitance.
    The fit weighs each point by its own size, so every decade counts alike. A term that
    comes out negative has no physical meaning, so it is set to zero and the rest refitted.
    """
    points = [(f, s * s) for f, s in zip(frequencies, densities) if low <= f <= high]
    if len(points) < 6:
        raise ValueError("too few points of the spectrum in the fitted band")
    terms = [0, 1, 2]
    while terms:
        matrix = [[0.0] * len(terms) for _ in terms]
        vector = [0.0] * len(terms)
        for f, s in points:
            basis = [f ** power / s for power in terms]
            for row in range(len(terms)):
                vector[row] += basis[row]
                for column in range(len(terms)):
                    matrix[row][column] += basis[row] * basis[column]
        solution = solve(matrix, vector)
        negative = [power for power, value in zip(terms, solution) if value < 0]
        if not negative:
            coefficients = [0.0, 0.0, 0.0]
            for power, value in zip(terms, solution):
                coefficients[power] = value
            return coefficients
        terms.remove(negative[0])
    raise ValueError("no positive noise coefficient fits the spectrum")


def solve(matrix, vector):
    """Solve a small linear system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if rows[pivot][column] == 0:
            raise ValueError("singular noise fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            rows[i] = [a - factor * b for a, b in zip(rows[i], rows[column])]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][j] * result[j] for j in range(i + 1, size))) / rows[i][i]
    return result


def enc_electrons(c0, c1, c2, tau, order=SHAPER_ORDER):
    """ENC of an ideal CR-RC^n shaper of time constant tau for S_i(f) = c0 + c1 f + c2 f^2.

    ENC^2 = (1 / (q pf)^2) * integral of tau^2 S_i(f) / (1 + (2 pi f tau)^2)^(n+1) df,
    integrated numerically in x = 2 pi f tau on a logarithmic grid.
    """
    if tau <= 0:
        raise ValueError("the time constant must be positive")
    xs = [10 ** (-6 + 0.01 * k) for k in range(1001)]
    integrand = []
    for x in xs:
        f = x / (2 * math.pi * tau)
        density = c0 + c1 * f + c2 * f * f
        integrand.append(tau * tau * density / (1 + x * x) ** (order + 1) / (2 * math.pi * tau) * x)
    # integral in ln x, hence the factor x above
    logs = [math.log(x) for x in xs]
    variance = trapezoid(logs, integrand)
    if variance < 0:
        raise ValueError("the noise coefficients give a negative variance")
    return math.sqrt(variance) / (ELECTRON_C * crrc_peak_factor(order))


def amplifier_capacitance(series_5p, series_10p):
    """Input capacitance of the amplifier from the series white coefficient at 5 and 10 pF."""
    if series_5p <= 0 or series_10p <= series_5p:
        raise ValueError("the series noise must rise with the detector capacitance")
    ratio = math.sqrt(series_10p / series_5p)
    return (10e-12 - 5e-12 * ratio) / (ratio - 1)


# Line width

def fwhm_kev(charge_fc, enc_e, slope_ratio, fano=FANO, pair_ev=PAIR_EV):
    """Germanium line width in keV FWHM at a charge.

    The electronic noise (ENC) and the pair statistics (F N) add in quadrature, and both
    are scaled by the local gain over the calibration slope, which is how the held error's
    change with amplitude and the nonlinearity widen a line. A fixed held error or offset
    only shifts the line, which the energy calibration removes.
    """
    if charge_fc <= 0 or enc_e < 0 or slope_ratio <= 0:
        raise ValueError("charge, noise and slope ratio must be positive")
    pairs = charge_fc * 1e-15 / ELECTRON_C
    sigma_e = slope_ratio * math.sqrt(enc_e ** 2 + fano * pairs)
    return SIGMA_TO_FWHM * sigma_e * pair_ev / 1000


def energy_kev(charge_fc, pair_ev=PAIR_EV):
    return charge_fc * 1e-15 / ELECTRON_C * pair_ev / 1000


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


# Leakage and rate

def window_leakage(rows, floor=0.83, headroom=0.4):
    """First leakage of a sweep at which node A leaves its window, or None.

    rows are (leakage, A, VDDA). The window, 0.83 V to VDDA - 0.4 V, leaves room for a
    20 fC swing of A, as the amplifier's loop bench checks it.
    """
    for leakage, level, supply in rows:
        if level < floor or level > supply - headroom:
            return leakage
    return None


class Channel:
    """The channel's held amplitude against charge, built from its block runs."""

    def __init__(self, csa, shaper, pdh, noise):
        # Charge amplifier
        self.csa_points = sorted(csa["points"])
        self.recovery_s = csa["recovery_us"] * 1e-6
        self.recovery_a = csa["recovery_pa"] * 1e-12
        self.leakage_sweep = csa["leakage"]
        self.rout = csa["rout_ohm"]

        # Shaper
        self.shaper_points = sorted(shaper["points"])
        self.shape = shaper["shape"]
        self.baseline_v = shaper["baseline_v"]

        # Peak detect and hold, absent while its run is being set up
        if pdh is not None:
            self.hold_offset_mv = pdh["hold_offset_mv"]
            self.pdh_points = sorted(pdh["points"])

        # Noise
        self.noise = noise

    def b_step_mv(self, charge_fc):
        """Step of B, the charge over Cf less the charge lost to finite loop gain."""
        charges = [p[0] for p in self.csa_points]
        return interpolate(charges, [p[1] for p in self.csa_points], charge_fc)

    def b_return_mv_us(self, charge_fc):
        """Rate at which B returns after the step, set by the feedback MOS."""
        charges = [p[0] for p in self.csa_points]
        return interpolate(charges, [p[2] for p in self.csa_points], charge_fc)

    def shaper_peak_per_volt(self, step_mv):
        """Shaper peak per volt of B step, K times the peak factor, at that step."""
        steps = [p[0] for p in self.shaper_points]
        return interpolate(steps, [p[1] / p[0] for p in self.shaper_points], step_mv)

    def shaper_amplitude_mv(self, charge_fc):
        """Shaper peak: B step times K pf, less B's return rate times the area up to the peak."""
        step = self.b_step_mv(charge_fc)
        deficit = self.b_return_mv_us(charge_fc) * self.shape["area_to_peak_s"] * 1e6
        return step * self.shaper_peak_per_volt(step) - deficit

    def held_error_mv(self, amplitude_mv):
        """Held minus shaper minimum, in the peak detector's run, at that amplitude."""
        amplitudes = [p[0] for p in self.pdh_points]
        return interpolate(amplitudes, [p[1] for p in self.pdh_points], amplitude_mv)

    def held_mv(self, charge_fc):
        """Held amplitude against OUT in reset, which sits one hold offset below the baseline."""
        amplitude = self.shaper_amplitude_mv(charge_fc)
        return amplitude - self.hold_offset_mv - self.held_error_mv(amplitude)

    def gain_mv_fc(self, charge_fc=GAIN_CHARGE_FC):
        return self.held_mv(charge_fc) / charge_fc

    def inl_pct(self):
        return inl_pct(CHARGES_FC, [self.held_mv(q) for q in CHARGES_FC], FULL_SCALE_FC)

    def worst_held_error_mv(self):
        return worst([self.held_error_mv(self.shaper_amplitude_mv(q)) for q in CHARGES_FC])

    def droop_mv(self):
        """Worst drift of OUT over a 10 us hold, from the held levels of the run."""
        return worst([p[2] * HOLD_US for p in self.pdh_points])

    def slope_ratio(self, charge_fc, step_fc=0.05):
        """Local gain at a charge over the calibration slope through the eight charges."""
        slope, _ = best_line(CHARGES_FC, [self.held_mv(q) for q in CHARGES_FC])
        low = max(charge_fc - step_fc, CHARGES_FC[0])
        high = min(charge_fc + step_fc, CHARGES_FC[-1])
        local = (self.held_mv(high) - self.held_mv(low)) / (high - low)
        return local / slope

    def enc_e(self, detector_f=5e-12):
        """ENC of CR-RC^4 at the measured time constant with the three noise coefficients, and
        the out-of-band part in quadrature. The series terms are scaled with the total input
        capacitance squared; the out-of-band part is kept as simulated at 5 pF."""
        c0, c1, c2 = self.noise["coefficients"]
        scale = ((detector_f + self.noise["amplifier_f"]) / (5e-12 + self.noise["amplifier_f"])) ** 2
        in_band = enc_electrons(c0, c1 * scale, c2 * scale, self.shape["tau_s"])
        return math.hypot(in_band, self.noise["out_of_band_e"])

    def line_widths(self, charges_fc):
        enc = self.enc_e()
        return [fwhm_kev(q, enc, self.slope_ratio(q)) for q in charges_fc]

    def rate_khz(self, leakage_a=BENCH_LEAKAGE_A):
        """Largest average rate of full-scale pulses whose charge the feedback carries away."""
        feedback_a = self.recovery_a + BENCH_LEAKAGE_A
        return max(feedback_a - leakage_a, 0.0) / (FULL_SCALE_FC * 1e-15) / 1e3

    def leakage_limit_pa(self):
        """Leakage at which node A leaves its window, from the sweep, and the feedback's most."""
        swept = window_leakage(self.leakage_sweep)
        feedback = (self.recovery_a + BENCH_LEAKAGE_A) * 1e12
        if swept is None:
            return feedback, feedback
        return min(swept * 1e12, feedback), swept * 1e12


# Block runs

def parse_csa(lines, folder):
    figures = read_figures(lines)
    return {
        "points": read_points(lines, "csa_point", 4, len(CHARGES_FC)),
        "b_dc_v": one_figure(figures, "b_dc_v"),
        "a_dc_v": one_figure(figures, "a_dc_v"),
        "rout_ohm": one_figure(figures, "rout_ohm"),
        "recovery_us": one_figure(figures, "recovery_us"),
        "recovery_pa": one_figure(figures, "recovery_pa"),
        "leakage": read_columns(os.path.join(folder, "leakage.txt"), 2),
        "recovery": read_columns(os.path.join(folder, "recovery.txt"), 2),
    }


SHAPER_STEPS_MV = [10, 25, 50, 100, 200, 300, 400, 500, 600]
SHAPE_STEP_MV = 100


def parse_shaper(lines, folder):
    figures = read_figures(lines)
    points = read_points(lines, "shaper_point", 3, len(SHAPER_STEPS_MV))
    pulses = {}
    for step in SHAPER_STEPS_MV:
        rows = read_columns(os.path.join(folder, f"pulse_{step}"), 1)
        pulses[step] = rows
    rows = pulses[SHAPE_STEP_MV]
    shape = shaper_shape([r[0] for r in rows], [r[1] for r in rows], 1.025e-6, SHAPE_STEP_MV / 1000)
    return {"points": [(p[0], p[1], p[2]) for p in points], "shape": shape,
            "baseline_v": one_figure(figures, "baseline_v"), "pulses": pulses}


def parse_pdh(lines):
    figures = read_figures(lines)
    return {"hold_offset_mv": one_figure(figures, "hold_offset_mv"),
            "points": read_points(lines, "pdh_point", 3, len(CHARGES_FC))}


FIT_LOW_HZ = 1e4
FIT_HIGH_HZ = 2e6


def out_of_band_e(frequencies, output_densities, peak_v_per_e, low=FIT_LOW_HZ, high=FIT_HIGH_HZ):
    """Output noise below and above the fitted band over the peak per electron.

    Below the band the amplifier's feedback and above it the Sallen-Key stages' own wideband
    noise leave the ideal CR-RC^4 description, so that part is carried as it was simulated.
    """
    below = [(f, v * v) for f, v in zip(frequencies, output_densities) if f <= low]
    above = [(f, v * v) for f, v in zip(frequencies, output_densities) if f >= high]
    if len(below) < 2 or len(above) < 2 or peak_v_per_e <= 0:
        raise ValueError("the spectrum does not cover both sides of the fitted band")
    variance = (trapezoid([f for f, _ in below], [p for _, p in below])
                + trapezoid([f for f, _ in above], [p for _, p in above]))
    return math.sqrt(variance) / peak_v_per_e


def parse_noise(lines, folder):
    figures = read_figures(lines)
    spectra = {}
    for name, vectors in (("spectrum_5p", 2), ("spectrum_10p", 1)):
        spectra[name] = read_columns(os.path.join(folder, name), vectors)
    rows = spectra["spectrum_5p"]
    frequencies = [r[0] for r in rows]
    c5 = fit_noise(frequencies, [r[1] for r in rows], FIT_LOW_HZ, FIT_HIGH_HZ)
    c10 = fit_noise([r[0] for r in spectra["spectrum_10p"]], [r[1] for r in spectra["spectrum_10p"]],
                    FIT_LOW_HZ, FIT_HIGH_HZ)
    peak_v_per_e = one_figure(figures, "peak_mv_fc") * 1e-3 / (1e-15 / ELECTRON_C)
    return {"coefficients": c5, "amplifier_f": amplifier_capacitance(c5[2], c10[2]),
            "out_of_band_e": out_of_band_e(frequencies, [r[2] for r in rows], peak_v_per_e),
            "enc_reference_e": one_figure(figures, "enc_reference_e"), "spectrum": rows}


class Runner:
    """Runs the model's decks through the sign-off header and netlist, each in its own folder."""

    def __init__(self, root, header, netlist, work):
        self.root, self.header, self.netlist, self.work = root, header, netlist, work

    def run(self, deck, values=None, name=None):
        stem = os.path.splitext(os.path.basename(deck))[0]
        folder = os.path.join(self.work, name or stem)
        with open(os.path.join(self.root, deck)) as handle:
            text = handle.read()
        start = time.time()
        report(f"model: running {deck}")
        lines = run_one(text, values or {}, stem, self.root, self.header, self.netlist, folder)
        report(f"model: {deck} done in {time.time() - start:.0f} s")
        return lines, folder


def report(message):
    """Print a whole line at once, because the runs report from several threads."""
    sys.stdout.write(message + "\n")
    sys.stdout.flush()


def run_blocks(runner):
    """The amplifier, then the shaper at its output impedance, then the peak detector at the
    shaper's amplitudes; this chain runs beside the noise run."""
    csa_lines, folder = runner.run("benches/model/csa.sp")
    csa = parse_csa(csa_lines, folder)

    shaper_lines, folder = runner.run("benches/model/shaper.sp",
                                      {"b_dc": f"{csa['b_dc_v']:.6g}", "rout": f"{csa['rout_ohm']:.6g}"})
    shaper = parse_shaper(shaper_lines, folder)

    partial = Channel(csa, shaper, None, None)
    values = {"vbl": f"{shaper['baseline_v']:.6g}", "tau": f"{shaper['shape']['tau_s']:.6g}"}
    for index, charge in enumerate(CHARGES_FC, 1):
        values[f"a{index}"] = f"{partial.shaper_amplitude_mv(charge) / 1000:.6g}"
    pdh_lines, _ = runner.run("benches/model/pdh.sp", values)
    return csa, shaper, parse_pdh(pdh_lines)


def run_noise(runner):
    lines, folder = runner.run("benches/model/noise.sp")
    return parse_noise(lines, folder)


def run_transistors(runner):
    """Held amplitude of the transistor channel with its controller at 10 fC."""
    _, folder = runner.run("benches/linearity.sp", {"qfc": f"{GAIN_CHARGE_FC:g}"}, "channel_10fc")
    (charge, held), = read_log(os.path.join(folder, "run.log"), "held_point", 1)
    return held / charge


def curves(channel, csa, shaper):
    """Curves of the model for the datasheet's plots."""
    charges = [0.5 * k for k in range(1, 41)]
    widths = channel.line_widths(charges)
    recovery = csa["recovery"]
    every = max(1, len(recovery) // 300)
    c0, c1, c2 = channel.noise["coefficients"]
    spectrum = channel.noise["spectrum"]
    pulse = shaper["pulses"][SHAPE_STEP_MV]
    stride = max(1, len(pulse) // 800)
    shape = normalised(pulse)[::stride]
    return {
        "shaper_pulses": {
            "time_us": [round(r[0] * 1e6, 4) for r in pulse[::stride]],
            "charges_fc": CHARGES_FC,
            "output_v": {
                f"{q:g}": [round(shaper["baseline_v"] - g * channel.shaper_amplitude_mv(q) / 1000, 6)
                           for g in shape]
                for q in CHARGES_FC},
        },
        "held": {
            "charge_fc": charges,
            "shaper_amplitude_mv": [channel.shaper_amplitude_mv(q) for q in charges],
            "held_mv": [channel.held_mv(q) for q in charges],
            "held_error_mv": [channel.held_error_mv(channel.shaper_amplitude_mv(q)) for q in charges],
        },
        "pdh_run": {
            "amplitude_mv": [p[0] for p in channel.pdh_points],
            "held_error_mv": [p[1] for p in channel.pdh_points],
            "droop_mv_per_us": [p[2] for p in channel.pdh_points],
        },
        "noise": {
            "frequency_hz": [r[0] for r in spectrum],
            "input_a2_hz": [r[1] ** 2 for r in spectrum],
            "output_v2_hz": [r[2] ** 2 for r in spectrum],
            "parallel_a2_hz": [c0 for _ in spectrum],
            "series_1f_a2_hz": [c1 * r[0] for r in spectrum],
            "series_white_a2_hz": [c2 * r[0] ** 2 for r in spectrum],
        },
        "enc_vs_detector": {
            "detector_pf": list(range(1, 11)),
            "enc_e": [channel.enc_e(c * 1e-12) for c in range(1, 11)],
        },
        "line_width": {
            "energy_kev": [energy_kev(q) for q in charges],
            "charge_fc": charges,
            "fwhm_kev": widths,
        },
        "recovery": {
            "time_us": [recovery[k][0] * 1e6 for k in range(0, len(recovery), every)],
            "b_v": [recovery[k][1] for k in range(0, len(recovery), every)],
            "a_v": [recovery[k][2] for k in range(0, len(recovery), every)],
        },
        "rate_vs_leakage": {
            "leakage_pa": [10 * k for k in range(0, 21)],
            "rate_khz": [channel.rate_khz(10e-12 * k) for k in range(0, 21)],
        },
    }


def normalised(rows):
    """A measured pulse scaled to a peak of one."""
    base = rows[0][1]
    depth = max(base - r[1] for r in rows)
    return [(base - r[1]) / depth for r in rows]


def figures(channel):
    """The model's own figures, in the order they are printed."""
    enc = channel.enc_e()
    widths = channel.line_widths([0.5 * k for k in range(1, 41)])
    leakage, swept = channel.leakage_limit_pa()
    return [
        ("gain_mv_fc", channel.gain_mv_fc()),
        ("inl_pct", channel.inl_pct()),
        ("enc_e", enc),
        ("held_error_mv", channel.worst_held_error_mv()),
        ("hold_offset_mv", channel.hold_offset_mv),
        ("droop_mv", channel.droop_mv()),
        ("fwhm_kev", max(widths)),
        ("recovery_us", channel.recovery_s * 1e6),
        ("recovery_pa", channel.recovery_a * 1e12),
        ("rate_khz", channel.rate_khz()),
        ("leakage_limit_pa", leakage),
        ("leakage_swept_pa", swept),
    ]


def main(argv):
    with_channel = argv[1:] == ["--channel"]
    if argv[1:] not in ([], ["--channel"]):
        print("usage: python3 -m jinpeak.model [--channel]", file=sys.stderr)
        return 2
    try:
        runner = Runner(os.getcwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"model: cannot start, {error} is not set")
        return 2

    # Run the block chain, the noise and the transistor channel side by side
    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            blocks = pool.submit(run_blocks, runner)
            noise = pool.submit(run_noise, runner)
            transistors = pool.submit(run_transistors, runner) if with_channel else None
            csa, shaper, pdh = blocks.result()
            noise_model = noise.result()
            transistor_gain = transistors.result() if transistors else None
        channel = Channel(csa, shaper, pdh, noise_model)
        results = figures(channel)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model: failed: {error}")
        return 1

    # Print the parameters and the figures
    shape = shaper["shape"]
    print(f"model: B step {channel.b_step_mv(10) / 10:.3f} mV/fC at 10 fC, output impedance {channel.rout:.0f} ohm")
    print(f"model: shaper K {shape['gain']:.3f}, peaking {shape['peaking_s'] * 1e6:.3f} us, "
          f"peak factor {shape['peak_factor']:.4f} (ideal {crrc_peak_factor(SHAPER_ORDER):.4f})")
    c0, c1, c2 = noise_model["coefficients"]
    print(f"model: noise c0 {c0:.3e} A2/Hz, c1 {c1:.3e} A2/Hz2, c2 {c2:.3e} A2/Hz3, "
          f"amplifier {noise_model['amplifier_f'] * 1e12:.2f} pF, out of band {noise_model['out_of_band_e']:.1f} e")
    enc = dict(results)["enc_e"]
    reference = noise_model["enc_reference_e"]
    print(f"model: ENC {enc:.1f} e against {reference:.1f} e from .noise and the channel's pulse "
          f"({100 * (enc - reference) / reference:+.1f} %)")
    for name, value in results:
        print(f"{name} = {value:.6g}")
    if transistor_gain is not None:
        error = 100 * (dict(results)["gain_mv_fc"] - transistor_gain) / transistor_gain
        print(f"transistor_gain_mv_fc = {transistor_gain:.6g}")
        print(f"gain_error_pct = {error:.4f}")

    # Write the parameters and curves for the datasheet
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "parameters": {
            "b_step_mv_per_fc": {f"{p[0]:g}": p[1] / p[0] for p in channel.csa_points},
            "b_return_mv_per_us": {f"{p[0]:g}": p[2] for p in channel.csa_points},
            "b_output_impedance_ohm": channel.rout,
            "recovery_current_pa": channel.recovery_a * 1e12,
            "a_dc_v": csa["a_dc_v"],
            "a_step_mv_per_fc": channel.csa_points[-1][3] / channel.csa_points[-1][0],
            "shaper_gain": shape["gain"],
            "shaper_peaking_us": shape["peaking_s"] * 1e6,
            "shaper_peak_factor": shape["peak_factor"],
            "shaper_peak_per_volt": {f"{p[0]:g}": p[1] / p[0] for p in channel.shaper_points},
            "shaper_baseline_v": channel.baseline_v,
            "hold_offset_mv": channel.hold_offset_mv,
            "noise_parallel_a2_hz": c0,
            "noise_series_1f_a2_hz2": c1,
            "noise_series_white_a2_hz3": c2,
            "amplifier_capacitance_pf": noise_model["amplifier_f"] * 1e12,
            "noise_out_of_band_e": noise_model["out_of_band_e"],
            "noise_fit_band_hz": [FIT_LOW_HZ, FIT_HIGH_HZ],
            "fano": FANO,
            "pair_ev": PAIR_EV,
        },
        "figures": dict(results),
        "reference": {"enc_noise_run_e": reference, "transistor_gain_mv_fc": transistor_gain},
        "curves": curves(channel, csa, shaper),
    }
    with open(os.path.join(runner.work, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"model: wrote {os.path.join(runner.work, 'model.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
