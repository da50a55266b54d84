"""Arming threshold against the noise and the 0.5 fC peak"""

import sys

from jinpeak import runlog


def read_figures(path):
    """Collect the 'name = value' figures of a log, each name with all its values."""
    with open(path) as handle:
        return runlog.read_figures(handle)


def bounds(thresholds_mv, noise_mv, peak_mv):
    """Ratio of the lowest threshold to the noise, and the peak less the highest threshold."""
    if len(thresholds_mv) != 2:
        raise ValueError(f"expected the fresh and idle thresholds, got {len(thresholds_mv)}")
    if noise_mv <= 0 or peak_mv <= 0:
        raise ValueError("the noise and the peak must be positive")
    return min(thresholds_mv) / noise_mv, peak_mv - max(thresholds_mv)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jinpeak.threshold LOG", file=sys.stderr)
        return 2
    try:
        figures = read_figures(argv[1])
        noise = figures.get("noise_mv", [])
        peak = figures.get("peak_mv", [])
        if len(noise) != 1 or len(peak) != 1:
            raise ValueError("expected one noise_mv and one peak_mv")
        ratio, margin = bounds(figures.get("threshold_mv", []), noise[0], peak[0])
    except (OSError, ValueError) as error:
        print(f"threshold: {error}")
        return 1
    print(f"ratio = {ratio:.4f}")
    print(f"margin_mv = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
