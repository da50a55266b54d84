"""Long germanium spectrum from the channel model"""

import json
import math
import os
import random
import sys

from jinpeak.measure import best_line
from jinpeak.model import CHARGES_FC, ELECTRON_C, crrc_pulse, interpolate

# Gamma lines within full scale (Am-241, Co-57, Ba-133), in keV, of equal intensity
LINES_KEV = [59.54, 122.06, 356.01]
RATES_KHZ = [0.5, 2, 5, 10]
EVENTS = 100000
SEED = 1
BIN_KEV = 0.1

# Controller timing with HOLD_CYCLES = 40: peak 1 us after the charge, reset ending 4 us after
# the peak, then 1.4 us of blanking in TRACK
BUSY_S = 6.4e-6
PEAK_S = 1.0e-6
A_FLOOR_V = 0.4


def load(path):
    with open(path) as handle:
        record = json.load(handle)
    try:
        parameters = record["parameters"]
        held = record["curves"]["held"]
        return {
            "charges": held["charge_fc"],
            "held": held["held_mv"],
            "enc_e": record["figures"]["enc_e"],
            "fano": parameters["fano"],
            "pair_ev": parameters["pair_ev"],
            "recovery_a": parameters["recovery_current_pa"] * 1e-12,
            "tau_s": parameters["shaper_peaking_us"] * 1e-6 / 4,
            "window_fc": (parameters["a_dc_v"] - A_FLOOR_V) * 1000 / parameters["a_step_mv_per_fc"],
        }
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ValueError(f"{path}: not a model record ({error})") from error


def record_events(channel, rate_hz, generator):
    """Energies read from the held amplitudes of one record at an average rate."""
    pair_c = ELECTRON_C
    slope, offset = best_line(CHARGES_FC, [interpolate(channel["charges"], channel["held"], q) for q in CHARGES_FC])
    kev_per_fc = 1e-15 / pair_c * channel["pair_ev"] / 1000
    time_s = 0.0
    busy_until = -1.0
    stored_fc = 0.0
    last_time = 0.0
    recent = []
    energies = []
    lost = overloaded = 0
    for _ in range(EVENTS):
        time_s += generator.expovariate(rate_hz)
        line = generator.choice(LINES_KEV)

        # Drain the feedback capacitor at the recovery current
        stored_fc = max(0.0, stored_fc - channel["recovery_a"] * (time_s - last_time) * 1e15)
        last_time = time_s

        # Charge with pair statistics and electronic noise
        pairs = line * 1000 / channel["pair_ev"]
        pairs += generator.gauss(0, math.sqrt(channel["fano"] * pairs))
        charge_fc = (pairs + generator.gauss(0, channel["enc_e"])) * pair_c * 1e15
        true_fc = pairs * pair_c * 1e15
        window_full = stored_fc + true_fc > channel["window_fc"]
        stored_fc += true_fc

        # Tails of earlier pulses at this pulse's peak add to it
        recent = [(t, q) for t, q in recent if time_s - t < 10e-6]
        pileup_fc = sum(q * crrc_pulse(time_s + PEAK_S - t, channel["tau_s"]) / crrc_pulse(PEAK_S, channel["tau_s"])
                        for t, q in recent)
        recent.append((time_s, true_fc))

        if time_s < busy_until:
            lost += 1
            continue
        busy_until = time_s + BUSY_S
        if window_full:
            overloaded += 1
            continue
        held = interpolate(channel["charges"], channel["held"], charge_fc + pileup_fc)
        energies.append((held - offset) / slope * kev_per_fc)
    return energies, lost, overloaded


def line_fwhm(energies, centre, half_window=10.0, least=200):
    """FWHM and centre of a line from the median absolute deviation of the events near it.

    The median keeps the pile-up tail from widening the figure. Returns None when fewer
    than least events fall near the line.
    """
    near = sorted(e for e in energies if abs(e - centre) < half_window)
    if len(near) < least:
        return None
    median = near[len(near) // 2]
    deviations = sorted(abs(e - median) for e in near)
    sigma = 1.4826 * deviations[len(deviations) // 2]
    return 2.3548 * sigma, median


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jinpeak.spectrum MODEL_JSON OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        channel = load(argv[1])
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}")
        return 1
    os.makedirs(argv[2], exist_ok=True)
    generator = random.Random(SEED)
    summary = ["rate_khz line_kev peak_kev fwhm_kev accepted_pct overloaded_pct"]
    for rate in RATES_KHZ:
        print(f"spectrum: {EVENTS} events at {rate} kHz", flush=True)
        energies, lost, overloaded = record_events(channel, rate * 1e3, generator)

        # Write the histogram
        counts = {}
        for energy in energies:
            counts[int(energy / BIN_KEV)] = counts.get(int(energy / BIN_KEV), 0) + 1
        with open(os.path.join(argv[2], f"spectrum_{rate:g}khz.txt"), "w") as handle:
            handle.write("energy_kev counts\n")
            for index in sorted(counts):
                handle.write(f"{(index + 0.5) * BIN_KEV:.2f} {counts[index]}\n")

        # Measure each line
        for line in LINES_KEV:
            measured = line_fwhm(energies, line)
            if measured is None:
                summary.append(f"{rate:g} {line:g} none none {100 * len(energies) / EVENTS:.1f} "
                               f"{100 * overloaded / EVENTS:.2f}")
                print(f"spectrum: {rate:g} kHz, {line:g} keV line lost", flush=True)
                continue
            width, peak = measured
            summary.append(f"{rate:g} {line:g} {peak:.2f} {width:.3f} "
                           f"{100 * len(energies) / EVENTS:.1f} {100 * overloaded / EVENTS:.2f}")
            print(f"spectrum: {rate:g} kHz, {line:g} keV line at {peak:.2f} keV, FWHM {width:.3f} keV", flush=True)
    with open(os.path.join(argv[2], "summary.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    print(f"spectrum: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
