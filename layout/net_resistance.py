"""Wire resistance of cg_stage's RF nets in an rc extraction by Magic."""

import sys
from pathlib import Path

import numpy as np


class NetlistError(Exception):
    pass


def net_of(node):
    return node.split("__")[0].upper()


def read_netlist(text):
    resistors = []
    devices = []
    ports = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "Rr":
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif fields[0][0] in "Xx":
            nodes = [field for field in fields[1:] if "=" not in field]
            devices.append((nodes[-1], nodes[:-1]))
    if ports is None:
        raise NetlistError("no .subckt line")
    return ports, resistors, devices


def resistance(resistors, sources, sinks):
    """Resistance between the nodes of sources joined and the nodes of sinks joined."""
    sources, sinks = set(sources), set(sinks)
    if not sources or not sinks:
        raise NetlistError("an empty end")
    if sources & sinks:
        return 0.0
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    for node in sources | sinks:
        if node not in neighbours:
            raise NetlistError(f"{node} is on no resistor")
    # Only the resistors that the sources reach take part, so that other nets leave the matrix regular.
    reached = set(sources)
    frontier = list(sources)
    while frontier:
        for node in neighbours[frontier.pop()]:
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    if not sinks & reached:
        raise NetlistError("the two ends are not joined by resistors")
    resistors = [r for r in resistors if r[0] in reached]
    index = {}
    for a, b, _ in resistors:
        for node in (a, b):
            index.setdefault(node, len(index))
    # Fold every source node into one and every sink node into another, then solve for 1 V across them.
    merged = {}
    for node, number in index.items():
        merged[node] = "source" if node in sources else "sink" if node in sinks else number
    names = sorted({value for value in merged.values() if value not in ("source", "sink")})
    position = {name: k for k, name in enumerate(names)}
    size = len(names)
    matrix = np.zeros((size, size))
    right = np.zeros(size)
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise NetlistError(f"resistor of {ohms} ohm")
        conductance = 1.0 / ohms
        ends = [merged[a], merged[b]]
        if ends[0] == ends[1]:
            continue
        for this, other in (ends, ends[::-1]):
            if this in ("source", "sink"):
                continue
            k = position[this]
            matrix[k, k] += conductance
            if other == "source":
                right[k] += conductance
            elif other != "sink":
                matrix[k, position[other]] -= conductance
    voltage = np.linalg.solve(matrix, right) if size else np.zeros(0)
    current = 0.0
    for a, b, ohms in resistors:
        ends = [merged[a], merged[b]]
        if "source" in ends and ends[0] != ends[1]:
            other = ends[1] if ends[0] == "source" else ends[0]
            level = 0.0 if other == "sink" else voltage[position[other]]
            current += (1.0 - level) / ohms
    if current <= 0:
        raise NetlistError("the two ends are not joined by resistors")
    return 1.0 / current


def transistors(devices, gate_net, channel_net):
    found = []
    for model, nodes in devices:
        if "fet" in model and len(nodes) == 4:
            drain, gate, source, _ = nodes
            if net_of(gate) == gate_net and channel_net in (net_of(drain), net_of(source)):
                found.append(nodes)
    if not found:
        raise NetlistError(f"no transistor with its gate on {gate_net} and a channel end on {channel_net}")
    return found


def top_plates(devices, net):
    plates = [nodes[0] for model, nodes in devices if "cap_mim" in model and net_of(nodes[0]) == net]
    if not plates:
        raise NetlistError(f"no MIM top plate on {net}")
    return plates


def bottom_plates(devices):
    return [nodes[1] for model, nodes in devices if "cap_mim" in model and net_of(nodes[1]) == "VSS"]


def finger_ends(resistors, devices, terminals, limit=1e4):
    """Wire nodes one resistor from the given device terminals. Longer resistors are the extractor's ties between far pieces."""
    every = {node for _, nodes in devices for node in nodes}
    ends = set()
    for a, b, ohms in resistors:
        if (a in terminals) != (b in terminals) and ohms < limit:
            end = b if a in terminals else a
            if end not in every:
                ends.add(end)
    if not ends:
        raise NetlistError("no wire node next to the terminals")
    return ends


def figures(text):
    ports, resistors, devices = read_netlist(text)
    for port in ("RFIN", "VCAS", "OUTS", "VSS"):
        if port not in ports:
            raise NetlistError(f"no port {port}")
    inputs = transistors(devices, "VG", "RFIN")
    cascodes = transistors(devices, "VCAS", "OUTS")
    gates = {nodes[1] for nodes in inputs}
    cascode_gates = {nodes[1] for nodes in cascodes}
    sources = {node for nodes in inputs for node in (nodes[0], nodes[2]) if net_of(node) == "RFIN"}
    vg_plates = top_plates(devices, "VG")
    vcas_plates = top_plates(devices, "VCAS")
    return {
        "vg_wiring_ohm": resistance(resistors, vg_plates, finger_ends(resistors, devices, gates)),
        "vg_ohm": resistance(resistors, vg_plates, gates),
        "vcas_wiring_ohm": resistance(resistors, vcas_plates, finger_ends(resistors, devices, cascode_gates)),
        "vcas_ohm": resistance(resistors, vcas_plates, cascode_gates),
        "rfin_wiring_ohm": resistance(resistors, ["RFIN"], finger_ends(resistors, devices, sources)),
        "rfin_ohm": resistance(resistors, ["RFIN"], sources),
        "mim_plane_ohm": resistance(resistors, bottom_plates(devices), ["VSS"]),
        "m1_fingers": len(inputs),
    }


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: net_resistance.py EXTRACTED.spice")
    try:
        values = figures(Path(arguments[0]).read_text())
    except (OSError, ValueError, NetlistError) as error:
        sys.exit(f"net_resistance: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
