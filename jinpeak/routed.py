"""Routed controller as SPICE"""

import argparse
import re
import sys
from pathlib import Path

SUBCKT = "jp_ctrl_routed"
SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}
CLOCK_GATE = "clock_gate"

# Pins of jp_ctrl_io, in its order
SCALAR_PINS = {
    "clk": "CLK", "rst_n": "RST_N", "enable": "ENABLE", "peak": "PEAK",
    "pd": "PD", "restore": "RESTORE", "gate": "GATE", "hold": "HOLD",
    "reset": "RESET", "arm": "ARM", "valid": "VALID",
}
BUS_PINS = {"hold_cycles": ("HC", 8), "wake_cycles": ("WC", 10)}
PORT_ORDER = (
    ["VDDD", "VSSD", "CLK", "RST_N", "ENABLE"]
    + [f"HC{bit}" for bit in range(7, -1, -1)]
    + [f"WC{bit}" for bit in range(9, -1, -1)]
    + ["PEAK", "PD", "RESTORE", "GATE", "HOLD", "RESET", "ARM", "VALID"]
)

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg", "supply0", "supply1"}


class NetlistError(ValueError):
    pass


def read_kit(paths):
    """Pin order of each kit cell, whether it holds any device, and its SPICE text."""
    cells = {}
    for path in paths:
        name = None
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                cells[name] = {"pins": [w for w in words[2:] if "=" not in w], "devices": 0, "text": [line]}
                continue
            if name:
                cells[name]["text"].append(line)
            if keyword == ".ends":
                name = None
            elif name and words[0][0].lower() in "xmdrcq":
                cells[name]["devices"] += 1
    if not cells:
        raise NetlistError("no kit cells read")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def port_name(net):
    """Subcircuit pin of a Verilog port bit, or None for an inner net."""
    if net in SCALAR_PINS:
        return SCALAR_PINS[net]
    if net in SUPPLIES:
        return SUPPLIES[net]
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match and match.group(1) in BUS_PINS:
        prefix, width = BUS_PINS[match.group(1)]
        bit = int(match.group(2))
        if bit >= width:
            raise NetlistError(f"bit {bit} of {match.group(1)} is outside its {width} bits")
        return f"{prefix}{bit}"
    return None


def parse(text):
    """Module name, its port bits and its instances from a flat gate-level netlist."""
    text = strip_comments(text)
    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise NetlistError("no module header")
    if len(re.findall(r"\bmodule\b", text)) != 1:
        raise NetlistError("the netlist must hold exactly one module")
    if re.search(r"^\s*assign\b", text, re.M):
        raise NetlistError("assign statements are not converted")
    body = text[header.end():text.index("endmodule")]

    ports = []
    for direction, width, names in re.findall(r"^\s*(input|output|inout)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body, re.M):
        for name in (n.strip() for n in names.split(",")):
            if width:
                high, low = (int(v) for v in re.findall(r"\d+", width))
                ports += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
            else:
                ports.append(name)

    instances = []
    for cell, name, connections in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        pins = {unescape(pin): unescape(net).strip() for pin, net in CONNECTION.findall(connections)}
        if not pins:
            raise NetlistError(f"instance {unescape(name)} has no named connections")
        instances.append((cell, unescape(name), pins))
    if not instances:
        raise NetlistError("no instances found")
    return header.group(1), ports, instances


class Namer:
    """SPICE-safe names, one for each distinct Verilog name."""

    def __init__(self, taken=()):
        self.names = {}
        self.used = set(n.lower() for n in taken)

    def __call__(self, name):
        if name not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
            # Node names must not read as numbers, since 000 would be ground
            if base[0].isdigit():
                base = "n" + base
            candidate, index = base, 1
            while candidate.lower() in self.used:
                candidate = f"{base}_{index}"
                index += 1
            self.used.add(candidate.lower())
            self.names[name] = candidate
        return self.names[name]


def convert(text, kit, separate_clock_gate=True):
    """SPICE subcircuit of the routed netlist, and counts of what went in and out."""
    _, ports, instances = parse(text)

    mapped = {port: port_name(port) for port in ports}
    unmapped = [port for port, pin in mapped.items() if pin is None]
    if unmapped:
        raise NetlistError(f"ports with no pin of {SUBCKT}: {', '.join(unmapped)}")
    missing = set(PORT_ORDER) - set(mapped.values())
    if missing:
        raise NetlistError(f"pins missing from the netlist: {', '.join(sorted(missing))}")

    nets = Namer(PORT_ORDER + ["vddd_clock_gate"])
    instance_names = Namer()
    lines, kept, dropped, constants = [], {}, {}, 0
    gate_found = False
    for cell, name, pins in instances:
        if cell not in kit:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's SPICE")
        if kit[cell]["devices"] == 0:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        kept[cell] = kept.get(cell, 0) + 1
        nodes = []
        for pin in kit[cell]["pins"]:
            net = pins.get(pin, "")
            if net in ("1'b0", "1'h0"):
                node, constants = "VSSD", constants + 1
            elif net in ("1'b1", "1'h1"):
                node, constants = "VDDD", constants + 1
            elif net == "":
                if pin in ("VPWR", "VGND", "VPB", "VNB"):
                    raise NetlistError(f"supply pin {pin} of {name} is unconnected")
                node = nets(f"{name}_{pin}_open")
            else:
                node = mapped.get(net) or port_name(net) or nets(net)
            nodes.append(node)
        extra = set(pins) - set(kit[cell]["pins"])
        if extra:
            raise NetlistError(f"{name} connects pins that {cell} lacks: {', '.join(sorted(extra))}")
        # Feed the clock gate's own supply through a 0 V source, so that the power bench can split its current
        if name == CLOCK_GATE:
            gate_found = True
            if separate_clock_gate:
                nodes = ["vddd_clock_gate" if node == "VDDD" and pin in ("VPWR", "VPB") else node
                         for pin, node in zip(kit[cell]["pins"], nodes)]
        lines.append(f"x{instance_names(name)} {' '.join(nodes)} {cell}")
    if not gate_found:
        raise NetlistError(f"no instance named {CLOCK_GATE}")

    body = [f".subckt {SUBCKT} " + " ".join(PORT_ORDER)]
    if separate_clock_gate:
        body.append("vclock_gate VDDD vddd_clock_gate 0")
    body += lines
    body.append(f".ends {SUBCKT}")
    return "\n".join(body) + "\n", kept, dropped, constants


def default_kit():
    root = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    return sorted(root.glob("*.spice"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jinpeak.routed")
    parser.add_argument("netlist", help="routed netlist with power pins (write_verilog -include_pwr_gnd)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", nargs="+", help="kit SPICE files (default: sky130_fd_sc_hd under PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        kit_files = args.kit or default_kit()
        kit = read_kit(kit_files)
        text = Path(args.netlist).read_text()
        spice, kept, dropped, constants = convert(text, kit)
    except (OSError, NetlistError) as error:
        print(f"routed: {error}")
        return 1

    cells = sum(kept.values())
    lines = [
        "* Jinpeak controller, routed, at transistor level",
        "",
        f"* Generated by python3 -m jinpeak.routed from {args.netlist}; do not edit.",
        f"* {cells} kit cells with devices; cells without devices left out:",
        "* " + (", ".join(f"{n} {c}" for c, n in sorted(dropped.items())) or "none"),
        "",
    ]
    # Carry the kit cells along, so that a bench needs no list of them
    library = ["", "* Kit cells used above, as in the kit's SPICE"]
    for cell in sorted(kept):
        library += kit[cell]["text"] + [""]
    Path(args.output).write_text("\n".join(lines) + spice + "\n".join(library))
    print(f"routed: {cells} cells of {len(kept)} kinds written to {args.output}, "
          f"{sum(dropped.values())} cells without devices left out, {constants} constant pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
