"""Shares of the output noise power from ngspice's noise summary"""

import argparse
import re
import sys

DEVICE = re.compile(r"onoise_total\.m\.(?P<path>.+)\.msky130_fd_pr__\w+")
KIT_RESISTOR = re.compile(r"onoise_total_r\.(?P<path>.+)\.(rbody|rhead)")
PLAIN = re.compile(r"onoise_total_(?P<path>[a-z][\w.]*)")
GENERATOR = re.compile(r"_(thermal|1overf)$")


def read_summary(path):
    """Each noisy element's rms output noise, by its instance path, and the total."""
    total = None
    elements = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split(" = ")
            if len(fields) != 2:
                continue
            name = fields[0].strip()
            if not name.startswith("onoise_total"):
                continue
            try:
                value = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled value in {line.strip()!r}") from None
            if name == "onoise_total":
                total = value
                continue
            for pattern in (DEVICE, KIT_RESISTOR):
                match = pattern.fullmatch(name)
                if match:
                    elements[match["path"]] = elements.get(match["path"], 0.0) + value**2
                    break
            else:
                match = PLAIN.fullmatch(name)
                if match and not GENERATOR.search(name) and not name.startswith("onoise_total_r."):
                    elements[match["path"]] = elements.get(match["path"], 0.0) + value**2
    if total is None or total <= 0:
        raise ValueError(f"{path}: no onoise_total")
    summed = sum(elements.values())
    if abs(summed / total**2 - 1) > 0.01:
        raise ValueError(f"{path}: the elements add up to {summed / total**2:.3f} of the total power")
    return total, {name: power / total**2 for name, power in elements.items()}


def block_shares(shares, blocks):
    """Sum the shares under each named instance prefix; the rest is 'other'."""
    result = {name: 0.0 for name in blocks}
    result["other"] = 0.0
    for path, share in shares.items():
        for name, prefix in blocks.items():
            if path == prefix or path.startswith(prefix + "."):
                result[name] += share
                break
        else:
            result["other"] += share
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m jinpeak.noise_share")
    parser.add_argument("summary", help="the integrated noise plot, printed with 'print all'")
    parser.add_argument("--input", required=True, help="instance path of the input device")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=PREFIX")
    args = parser.parse_args(argv[1:])
    try:
        blocks = dict(item.split("=", 1) for item in args.block)
        total, shares = read_summary(args.summary)
    except (OSError, ValueError) as error:
        print(f"noise_share: {error}")
        return 1
    if args.input not in shares:
        print(f"noise_share: no device {args.input} in {args.summary}")
        return 1

    # Print the largest devices and each block, then the input device's figure
    for path, share in sorted(shares.items(), key=lambda item: -item[1])[:8]:
        print(f"noise_share: {path} {100 * share:.1f} %")
    for name, share in block_shares(shares, blocks).items():
        print(f"noise_share: block {name} {100 * share:.1f} %")
    print(f"input_share = {shares[args.input]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
