#---------------------------------------------------------------
# lna122_lvs.py         LVS netlist of the drawn LNA
#---------------------------------------------------------------
"""Writes cells/lna122_lvs.spice, the top level of cells/lna122.spice as LVS sees the drawn cell.

A drawn line or lead is metal from one net to another, so it joins them into one net, as the kit's
LVS practice treats a line (a short, never a 0 V source or a 0 ohm resistor, which LVS refuses).
A pad's capacitance is its drawn metal and drops out. The cascode-base network is not drawn in
lna122, so vcas1 and vcas2 leave it as pins, and vdig is a pad that nothing inside reaches yet.
A pin whose net a line joins to another pin's (rfin through the ESD stub to gnd) keeps the other
pin's name."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.lna122_model import ModelError, statements  # noqa: E402

TOP = ROOT / "cells/lna122.spice"
NETWORKS = ROOT / "cells/lna122_net.spice"
OUT = ROOT / "cells/lna122_lvs.spice"

SHORTS = ("lna122_tline",)            # drawn lines
SHORT_PREFIX = "lna122_lead_"         # drawn leads
UNDRAWN = {"lna122_casbias": "the cascode-base network, not drawn in lna122"}
EXTRA_PINS = ("vcas1", "vcas2", "vdig")
DEVICES = ("cap_rfcmim", "cap_cmim", "rsil", "rppd", "rhigh", "lna122_core")


def subckts(path):
    """{name: (pins, body)} of every subcircuit in a file."""
    found, name = {}, None
    for line in statements(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ModelError(f"{path}: .subckt {words[1]} inside {name}")
            name, pins, body = words[1], [w for w in words[2:] if "=" not in w], []
        elif head == ".ends":
            if name is None:
                raise ModelError(f"{path}: .ends without .subckt")
            found[name] = (pins, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise ModelError(f"{path}: {name} is never closed")
    return found


def split(line):
    """(name, nodes, model, params) of an X or C element line."""
    words = line.split()
    params = [w for w in words if "=" in w]
    plain = [w for w in words if "=" not in w]
    if plain[0][0].upper() == "X":
        return plain[0], plain[1:-1], plain[-1], params
    if plain[0][0].upper() in "CRL":
        return plain[0], plain[1:3], plain[0][0].upper(), params + plain[3:]
    raise ModelError(f"element {plain[0]} is neither a subcircuit nor a passive")


class Nets:
    """Union of nets, each named by its highest-ranked member."""

    def __init__(self, rank):
        self.parent, self.rank = {}, rank

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            keep, drop = sorted((a, b), key=lambda n: (self.rank.get(n, len(self.rank)), "_" in n, n))
            self.parent[drop] = keep


def flatten():
    """(pins, devices, joins, dropped) of the top level with the networks written in."""
    top = subckts(TOP)
    if "lna122" not in top:
        raise ModelError(f"{TOP}: no subcircuit lna122")
    pins, body = top["lna122"]
    networks = subckts(NETWORKS)
    devices, joins, dropped = [], [], []
    for line in body:
        name, nodes, model, params = split(line)
        if model in UNDRAWN:
            dropped.append((name, UNDRAWN[model]))
        elif model.startswith(SHORT_PREFIX):
            joins.append((name, nodes[0], nodes[1]))
        elif model in networks:
            inner_pins, inner = networks[model]
            if len(inner_pins) != len(nodes):
                raise ModelError(f"{name}: {len(nodes)} nodes on {model}, which has {len(inner_pins)} pins")
            outer = dict(zip(inner_pins, nodes))
            for element in inner:
                sub, sub_nodes, sub_model, sub_params = split(element)
                mapped = [outer.get(n, f"{name}_{n}") for n in sub_nodes]
                if sub_model in SHORTS:
                    joins.append((f"{name}.{sub}", mapped[0], mapped[1]))
                elif sub_model == "C" and sub.lower().startswith("cpad"):
                    dropped.append((f"{name}.{sub}", "a pad's capacitance, drawn metal"))
                elif sub_model in DEVICES:
                    devices.append((sub, mapped, sub_model, sub_params))
                else:
                    raise ModelError(f"{name}.{sub}: no LVS view for {sub_model}")
        elif model in DEVICES:
            devices.append((name, nodes, model, params))
        else:
            raise ModelError(f"{name}: no LVS view for {model}")
    return pins, devices, joins, dropped


def write(path=OUT):
    pins, devices, joins, dropped = flatten()
    core = next((nodes for _, nodes, model, _ in devices if model == "lna122_core"), [])
    order = ["gnd"] + [p for p in pins if p != "gnd"] + list(EXTRA_PINS) + core
    rank = {}
    for net in order:
        rank.setdefault(net, len(rank))
    nets = Nets(rank)
    for _, a, b in joins:
        nets.join(a, b)
    kept = []
    for pin in pins + list(EXTRA_PINS):
        if nets.find(pin) == pin:
            kept.append(pin)
    merged = [pin for pin in pins if nets.find(pin) != pin]
    names = [d[0] for d in devices]
    if len(set(names)) != len(names):
        raise ModelError("two devices of the flattened top level share a name")

    lines = ["*" + "-" * 63, "* lna122_lvs.spice     drawn LNA for LVS, lines as shorts", "*" + "-" * 63,
             "* Generated by layout/lna122_lvs.py from cells/lna122.spice and cells/lna122_net.spice.",
             "* Each drawn line and lead joins its two nets; the elements that drop out:"]
    lines += [f"*   {name:<12} {why}" for name, why in dropped]
    lines += [f"* Pin {pin} is joined to {nets.find(pin)} by a drawn line." for pin in merged]
    lines += [".include lna122_core.spice", "", f".subckt lna122 {' '.join(kept)}"]
    for name, nodes, model, params in devices:
        lines.append(" ".join([f"{name:<7}"] + [f"{nets.find(n):<6}" for n in nodes] + [model] + params).rstrip())
    lines += [".ends lna122", ""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()
    try:
        write(args.out)
    except ModelError as exc:
        raise SystemExit(f"lna122_lvs: {exc}")


if __name__ == "__main__":
    main()
