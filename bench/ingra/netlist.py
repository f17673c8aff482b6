"""Subcircuits of the cells under test: devices, capacitor nodes and threshold offsets."""
import math
import re

import numpy as np


class NetlistError(ValueError):
    """A netlist that does not hold what a bench needs from it."""


def subckt_body(text, name):
    """Lines between .subckt NAME and its .ends, continuation lines joined."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    lines = []
    for line in found.group(1).splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def transistors(text, name):
    """(device name, fin count) of every transistor of a subcircuit, in order."""
    found = []
    for line in subckt_body(text, name):
        fields = line.split("$")[0].split()
        if fields[0][0] not in "Nn":
            continue
        fins = [field.split("=", 1)[1] for field in fields[1:] if field.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise NetlistError(f"{name}: device {fields[0]} has no single nfin")
        try:
            count = int(fins[0])
        except ValueError as error:
            raise NetlistError(f"{name}: device {fields[0]} has nfin={fins[0]}") from error
        if count < 1:
            raise NetlistError(f"{name}: device {fields[0]} has {count} fins")
        found.append((fields[0].lower(), count))
    if not found:
        raise NetlistError(f"{name}: no transistors")
    return found


def capacitor_nodes(text, name):
    """Nodes, other than vss, of a subcircuit's own capacitors (wire loads left out)."""
    nodes = set()
    for line in subckt_body(text, name):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc" and not fields[0].lower().startswith("cw_"):
            nodes.update(node for node in fields[1:3] if node != "vss")
    return nodes


def offsets(devices, sigma_fin, seed):
    """Threshold offset of each device for one seed, sigma_fin divided by the root of its fins.

    devices is a list of (path, fins), for example ("n.xpump.nref", 57). The
    draws depend on the seed and the order of the list alone.
    """
    if not sigma_fin > 0:
        raise NetlistError(f"threshold sigma {sigma_fin} is not positive")
    if seed < 1:
        raise NetlistError("seed 0 is the nominal circuit and takes no offsets")
    draws = np.random.default_rng(seed).standard_normal(len(devices))
    return {path: float(sigma_fin / math.sqrt(fins) * draw) for (path, fins), draw in zip(devices, draws)}


def instance_devices(text, instances):
    """(path, fins) of every transistor under each instance, instances as {instance: subcircuit}."""
    return [(f"n.{instance}.{device}", fins)
            for instance, cell in instances.items() for device, fins in transistors(text, cell)]


def alter_lines(values):
    """ngspice control lines that set each device's threshold offset."""
    return [f"alter @{path}[delvtrand] = {value:.6e}" for path, value in values.items()]
