"""Finds the discriminator's devices by their nets, in a schematic or an extracted netlist.

Extraction renumbers the devices and may swap drain and source, so each device is named by its
model, its gate net and the set of its two channel nets, and every matching finger is probed.
"""

import os

from .waveform import MeasureError

DISC_PATH = "xch.xpix.xdisc"
# role: (model, gate, channel nets)
DISC_ROLES = {
    # folded cascode branches: a positive trim code sinks from ITRIM_N, under the mirror's cascode
    "branch_n": ("sg13_lv_nmos", "vcn", {"mirror", "itrim_n"}),
    "branch_p": ("sg13_lv_nmos", "vcn", {"cmp", "itrim_p"}),
    "follower_n": ("sg13_lv_nmos", "fb_in", {"follower_n", "cmp"}),
    "follower_p": ("sg13_lv_pmos", "drive_low", {"follower_p", "cmp"}),
    # the NMOS of the output inverter, whose Vds is DISC
    "output_nmos": ("sg13_lv_nmos", "decision", {"disc", "vss"}),
}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Subcircuits by lower-case name: (ports, [(instance, nodes, model)])."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                words = [field.lower() for field in fields[1:] if "=" not in field]
                if not words:
                    raise MeasureError(f"instance {fields[0]} has no model")
                subcircuits[current][1].append((keyword, words[:-1], words[-1]))
    return subcircuits


def subcircuit_devices(text, name):
    """(instance, drain, gate, source, model) of every MOS in one subcircuit, in lower case."""
    ports, instances = read_subcircuits([text]).get(name, ([], []))
    return [(instance, nodes[0], nodes[1], nodes[2], model) for instance, nodes, model in instances
            if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nodes) == 4]


def find(devices, model, gate, ends):
    return [instance for instance, drain, device_gate, source, device_model in devices
            if device_model == model and device_gate == gate and {drain, source} == ends]


def disc_probes(netlist_path, quantity="ids"):
    """Probe names of every role's fingers; MeasureError when a role has none."""
    if not netlist_path or not os.path.isfile(netlist_path):
        raise MeasureError(f"no netlist {netlist_path!r} to find the discriminator's devices in")
    with open(netlist_path) as handle:
        devices = subcircuit_devices(handle.read(), "discriminator")
    if not devices:
        raise MeasureError(f"{netlist_path} holds no discriminator")
    probes = {}
    for role, (model, gate, ends) in DISC_ROLES.items():
        found = find(devices, model, gate, ends)
        if not found:
            raise MeasureError(f"no {role} device ({model}, gate {gate}, {sorted(ends)}) in the discriminator")
        probes[role] = [f"@n.{DISC_PATH}.{instance}.n{model}[{quantity}]" for instance in found]
    return probes


def magnitude_sum(probes):
    """An ngspice expression for the sum of the fingers' magnitudes (extraction may swap drain and source)."""
    return " + ".join(f"abs({probe})" for probe in probes)
