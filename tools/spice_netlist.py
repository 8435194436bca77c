#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_netlist.py    Yosys JSON to a SPICE subcircuit of kit cells
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

POWER = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
SUPPLIES = ["vdd", "vss"]


class NetlistError(Exception):
    pass


# kit subcircuit ports

def read_kit(path):
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = ports
    if not cells:
        raise NetlistError(f"{path}: no .subckt line")
    return cells


# design loading

def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
        modules = design["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({error})")
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: 'modules' is not an object")
    if top is None:
        tops = [name for name, module in modules.items()
                if int(module.get("attributes", {}).get("top", 0) or 0)]
        if len(tops) != 1:
            raise NetlistError(f"{path}: give --top, {len(tops)} modules are marked top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"{path}: module {top} has a bad '{key}'")
    return top, module


# net naming

def bit_names(name, bits):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
    if len(bits) == 1:
        return [base]
    return [f"{base}{index}" for index in range(len(bits))]


def check_bit(bit, where):
    if isinstance(bit, int) and not isinstance(bit, bool):
        return
    if bit in ("0", "1"):
        raise NetlistError(f"{where}: constant {bit} left, map it to a tie cell")
    raise NetlistError(f"{where}: bit {bit!r} can't be mapped")


def name_nets(module):
    nets = {}
    ports = []
    for port, info in module.get("ports", {}).items():
        if info.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {port}: direction {info.get('direction')!r} is not supported")
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port}: no bits")
        for bit, net in zip(bits, bit_names(port, bits)):
            check_bit(bit, f"port {port}")
            if net in SUPPLIES:
                raise NetlistError(f"port {port}: name {net} clashes with a supply")
            if bit in nets:
                raise NetlistError(f"port {port}: net {net} is also port net {nets[bit]}, "
                                   "insert a buffer cell")
            nets[bit] = net
            ports.append(net)
    if len(set(ports)) != len(ports):
        raise NetlistError("two port bits get the same SPICE name")

    taken = set(ports) | set(SUPPLIES)
    for name, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for bit, net in zip(bits, bit_names(name, bits)):
            if isinstance(bit, int) and bit not in nets and net not in taken:
                nets[bit] = net
                taken.add(net)
    return nets, ports


def net_of(nets, bit, where):
    check_bit(bit, where)
    if bit not in nets:
        nets[bit] = f"n{bit}"
    return nets[bit]


# instances

def instances(module, kit, nets):
    lines = []
    for index, (name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell.get("type", "")
        if kind not in kit:
            raise NetlistError(f"cell {name}: {kind!r} is not a kit cell")
        connections = cell.get("connections", {})
        for pin in connections:
            if pin not in kit[kind]:
                raise NetlistError(f"cell {name}: {kind} has no port {pin}")
        nodes = []
        for pin in kit[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"cell {name}: {kind} port {pin} is not connected")
            if len(bits) != 1:
                raise NetlistError(f"cell {name}: {kind} port {pin} is {len(bits)} bits wide")
            nodes.append(net_of(nets, bits[0], f"cell {name} port {pin}"))
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    return lines


# writing

def wrap(words, width=78):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def netlist(json_path, kit_path, source, top=None, output_name=None):
    kit = read_kit(kit_path)
    top, module = load_module(json_path, top)
    nets, ports = name_nets(module)
    body = instances(module, kit, nets)
    if not body:
        raise NetlistError(f"module {top} has no cell")
    rule = "* " + "-" * 76
    title = output_name or f"{top}.sp"
    text = [rule,
            f"* {title}    Generated by tools/spice_netlist.py from {source}",
            rule,
            ""]
    text += wrap([".subckt", top] + ports + SUPPLIES)
    text += body
    text += [".ends", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON to a SPICE subcircuit of kit cells")
    parser.add_argument("json")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--source", required=True, help="design source named in the banner")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    options = parser.parse_args(argv)

    try:
        text = netlist(options.json, options.kit, options.source, options.top,
                       os.path.basename(options.output))
    except (NetlistError, OSError) as error:
        print(f"spice_netlist.py: error: {error}", file=sys.stderr)
        return 1

    # write whole file or nothing
    temporary = options.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
