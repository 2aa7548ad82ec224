#!/usr/bin/env python3

import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground",
               "VDD": "supply", "VSS": "ground"}
SAFE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Outputs that a netlist may leave open: a tie cell drives only the level it is used for
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


class NetlistError(Exception):
    pass


# KIT CELLS
# Pins are written in the order of the kit's own .subckt lines. Yosys's
# write_spice uses the Liberty order, which differs.

def read_kit(path, what="kit SPICE file"):
    """Return {cell: (pins, transistors)} from the .subckt blocks of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: {what} not found")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins_of = {}
    parts_of = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            current = words[1]
            pins_of[current] = [word for word in words[2:] if "=" not in word]
            parts_of[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm":
            model = [word for word in words[1:] if "=" not in word][-1]
            parts_of[current].append(model if keyword[0] == "x" else None)
    if not pins_of:
        raise NetlistError(f"{path}: no .subckt found")

    # Some kit cells are built from other kit cells, so count through them.
    counts = {}

    def transistors(name, depth=0):
        if name not in counts:
            if depth > 20:
                raise NetlistError(f"{path}: {name} nests too deep")
            counts[name] = sum(transistors(part, depth + 1) if part in pins_of else 1
                               for part in parts_of[name])
        return counts[name]

    return {name: (pins, transistors(name)) for name, pins in pins_of.items()}


# NET NAMES

def spice_name(name):
    """Turn a Yosys net name such as \\A[3] or $abc$12$n7 into a plain SPICE name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    if not name:
        name = "n"
    if not SAFE_NAME.fullmatch(name):
        name = "n" + name
    return name


def bit_names(base, width, offset=0, upto=False):
    """Flat names of a bus, bit 0 of the bits list first (A[0] becomes A0)."""
    if width == 1:
        return [spice_name(base)]
    indices = [offset + width - 1 - i for i in range(width)] if upto else [offset + i for i in range(width)]
    return [spice_name(f"{base}{index}") for index in indices]


class Namer:
    def __init__(self, reserved):
        self.used = set(reserved)
        self.by_bit = {}

    def claim(self, bit, name):
        if bit in self.by_bit:
            return
        unique = name
        suffix = 1
        while unique in self.used:
            unique = f"{name}_{suffix}"
            suffix += 1
        self.used.add(unique)
        self.by_bit[bit] = unique


# NETLIST

def attribute_set(module, name):
    value = module.get("attributes", {}).get(name, 0)
    if isinstance(value, str):
        return set(value) <= set("01") and "1" in value
    return bool(value)


def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} not found in the JSON netlist")
        return top
    marked = [name for name, module in modules.items() if attribute_set(module, "top")]
    if len(marked) == 1:
        return marked[0]
    plain = [name for name, module in modules.items() if not attribute_set(module, "blackbox")]
    if len(plain) == 1:
        return plain[0]
    raise NetlistError("cannot tell the top module; give --top")


def convert(netlist, kit, top=None, port_order=None, supply="VDD", ground="VSS",
            header="* Generated. Do not edit.", drop=()):
    """Return (text, cell count, transistor count) of the top module as a .subckt."""
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the JSON netlist")
    top = pick_top(modules, top)
    module = modules[top]

    # PORTS
    port_bits = []
    for name, port in module.get("ports", {}).items():
        bits = port.get("bits", [])
        names = bit_names(name, len(bits), port.get("offset", 0), bool(port.get("upto", 0)))
        port_bits.extend(zip(names, bits))
    names_seen = [name for name, _ in port_bits]
    for rail in (supply, ground):
        if rail in names_seen:
            raise NetlistError(f"port {rail} clashes with the supply name")
    duplicate = {name for name in names_seen if names_seen.count(name) > 1}
    if duplicate:
        raise NetlistError(f"port names collide after flattening: {' '.join(sorted(duplicate))}")

    if port_order is None:
        port_order = names_seen + [supply, ground]
    else:
        known = set(names_seen) | {supply, ground}
        unknown = [name for name in port_order if name not in known]
        if unknown:
            raise NetlistError(f"unknown port {' '.join(unknown)} (module {top} has {' '.join(names_seen)})")
        missing = [name for name in sorted(known) if name not in port_order]
        if missing:
            raise NetlistError(f"port {' '.join(missing)} of module {top} is missing from the port order")
        repeated = {name for name in port_order if port_order.count(name) > 1}
        if repeated:
            raise NetlistError(f"port {' '.join(sorted(repeated))} appears twice in the port order")

    namer = Namer([supply, ground] + [name for name, _ in port_bits])
    for name, bit in port_bits:
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to the constant {bit}; a port needs a net of its own")
        if bit in namer.by_bit:
            raise NetlistError(f"ports {namer.by_bit[bit]} and {name} are the same net")
        namer.by_bit[bit] = name

    # INTERNAL NETS
    # Yosys's own names ($abc$...) are long and change from run to run, so
    # those nets are numbered instead.
    netnames = sorted((item for item in module.get("netnames", {}).items()
                       if not item[1].get("hide_name") and not item[0].startswith("$")),
                      key=lambda item: (len(item[0]), item[0]))
    for name, net in netnames:
        bits = net.get("bits", [])
        for flat, bit in zip(bit_names(name, len(bits), net.get("offset", 0), bool(net.get("upto", 0))), bits):
            if isinstance(bit, int):
                namer.claim(bit, flat)

    def net(bit, where):
        if isinstance(bit, str) and bit.startswith("open "):
            namer.claim(bit, "open" + "_".join(bit.split()[1:]))
            return namer.by_bit[bit]
        if isinstance(bit, int):
            if bit not in namer.by_bit:
                namer.claim(bit, f"n{bit}")
            return namer.by_bit[bit]
        if bit == "0":
            return ground
        if bit == "1":
            return supply
        raise NetlistError(f"{where} is connected to {bit!r}, which is no net and no 0 or 1")

    # CELLS
    lines = [header, "", f".subckt {top} {' '.join(port_order)}"]
    rails = {"supply": supply, "ground": ground}
    instance_names = set()
    transistors = 0
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    kept = 0
    for number, (name, cell) in enumerate(cells.items(), start=1):
        kind = cell.get("type", "")
        if any(fnmatch.fnmatchcase(kind, pattern) for pattern in drop):
            continue
        kept += 1
        if kind not in kit:
            raise NetlistError(f"cell {name} is of type {kind}, which is not in the kit SPICE or a --cells file")
        pins, count = kit[kind]
        connections = cell.get("connections", {})

        unknown = [pin for pin in connections if pin not in pins]
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) connects {' '.join(unknown)}, "
                               f"which the kit cell does not have (pins: {' '.join(pins)})")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS and pin not in connections:
                nodes.append(rails[SUPPLY_PINS[pin]])
                continue
            bits = connections.get(pin)
            if not bits and pin in OPEN_OUTPUTS.get(kind, ()):
                nodes.append(net(f"open {number} {pin}", f"pin {pin} of cell {name}"))
                continue
            if bits is None:
                raise NetlistError(f"cell {name} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {name} ({kind}) pin {pin} has {len(bits)} bits")
            nodes.append(net(bits[0], f"pin {pin} of cell {name}"))

        instance = "X" + (spice_name(name) if not name.startswith("$") else str(number))
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
        transistors += count

    if not kept:
        raise NetlistError(f"module {top} has no cells left after dropping {' '.join(drop)}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", kept, transistors


# VERILOG INPUT
# A placed and routed netlist comes as structural Verilog. Yosys reads it, with every
# cell left as an unknown module, and writes the same JSON as synthesis does.

def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: Verilog netlist not found")
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "netlist.json"
        script = f"read_verilog -noautowire {path}; write_json {output}"
        try:
            run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                 env={**os.environ, "TMPDIR": "/tmp"})
        except FileNotFoundError:
            raise NetlistError("yosys not found, which reads a Verilog netlist") from None
        if run.returncode != 0 or not output.is_file():
            message = (run.stderr or run.stdout).strip().splitlines()
            raise NetlistError(f"{path}: yosys cannot read it ({message[-1] if message else 'no message'})")
        return json.loads(output.read_text())


# COMMAND LINE

def main(argv=None):
    default_kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist mapped to sky130_fd_sc_hd as one SPICE .subckt. "
                    "Cell pins follow the kit SPICE, or the .subckt line of a hand-written cell given "
                    "with --cells, supply pins go to the supply and ground nets, "
                    "and constant 0 and 1 go to ground and supply.")
    parser.add_argument("json", help="netlist written by Yosys write_json, or a structural Verilog "
                                     "netlist (.v), which Yosys reads first")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit-spice", default=str(default_kit),
                        help="kit cell netlist that gives each cell's pin order (default: %(default)s)")
    parser.add_argument("--cells", action="append", default=[], metavar="SPICE",
                        help="hand-written cells that the netlist instantiates as black boxes (repeatable)")
    parser.add_argument("--top", help="module to write (default: the one Yosys marked top)")
    parser.add_argument("--ports",
                        help="subcircuit port order as one string of flat names (A[3] is A3); every port "
                             "of the module must appear; default: the JSON order with supply and ground last")
    parser.add_argument("--supply", default="VDD", help="net for VPWR and VPB (default: %(default)s)")
    parser.add_argument("--ground", default="VSS", help="net for VGND and VNB (default: %(default)s)")
    parser.add_argument("--drop", action="append", default=[], metavar="PATTERN",
                        help="leave out cells whose type matches, such as physical-only taps and fill (repeatable)")
    parser.add_argument("--source", default="rtl/inibit_ctrl.sv",
                        help="RTL file named in the first line of the output (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        source = Path(args.json)
        if source.suffix == ".v":
            netlist = read_verilog(source)
        elif not source.is_file():
            raise NetlistError(f"{source}: JSON netlist not found")
        else:
            try:
                netlist = json.loads(source.read_text())
            except (json.JSONDecodeError, UnicodeDecodeError) as error:
                raise NetlistError(f"{source}: not valid JSON ({error})") from None
        kit = read_kit(args.kit_spice)
        for path in args.cells:
            own = read_kit(path, "cell SPICE file")
            clash = sorted(set(own) & set(kit))
            if clash:
                raise NetlistError(f"{path}: {' '.join(clash)} is defined twice")
            kit.update(own)
        port_order = args.ports.split() if args.ports is not None else None
        header = f"* Generated by tools/yosys_to_spice.py from {args.source}. Do not edit."
        try:
            text, cells, transistors = convert(netlist, kit, args.top, port_order,
                                               args.supply, args.ground, header, args.drop)
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise NetlistError(f"{source}: not a Yosys netlist of the expected shape "
                               f"({type(error).__name__}: {error})") from None
    except NetlistError as error:
        print(f"yosys_to_spice: error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    try:
        output.write_text(text)
    except OSError as error:
        print(f"yosys_to_spice: error: cannot write {output}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"{output}: {cells} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
