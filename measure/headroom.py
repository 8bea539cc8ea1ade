"""Headroom bench: Vds minus Vdsat of every current source and cascode at the balanced operating point."""

import os
import sys

from . import bias
from . import threshold
from . import waveform as wf
from .devices import read_subcircuits
from .waveform import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# gates of the current sources and cascodes, by block
BIAS_GATES = {
    "bias": {"vbp", "vbn", "vcp", "vcn", "sink_gate"},
    "csa": {"vbp_f", "vbn_f", "vcp_f", "vbk_f", "vcasn_f", "lgate"},
    "discriminator": {"vbp", "vbn", "vcp", "vcn"},
    "trim_dac": {"vbp", "reference"},
}
# The start-up sink pulls its drain to VSS once the reference runs, so it sits in triode by design.
TRIODE_BY_DESIGN = {("bias", "su_gate")}
# The leakage mirror's input XLD is a diode whose gate comes through the follower XLF, so it is
# left out like every other diode.
MIRROR_INPUTS = {("csa", "lcomp")}
# The hysteresis source feeds decision only through the switch XMPH, which is off while the pixel
# is not fired, so at the balanced point it carries the switch's leakage (0.7 nA at ff_hot, above
# OFF_CURRENT) with its drain at VDD; it conducts only while fired.
SWITCHED_SOURCES = {("discriminator", "hysteresis_source")}
# devices below this current are switched off at the operating point (DAC bits)
OFF_CURRENT = 0.5e-9
# trim codes at which the headroom is read: rest, and full scale on either side
CODES = (0, 31, -31)


def transistors(subcircuits, top, path, block=None):
    """Every MOS under a subcircuit, with its path, block and local drain, gate and source nets."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    found = []
    for instance, nodes, model in subcircuits[top][1]:
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MeasureError(f"{path}.{instance} has {len(nodes)} terminals")
            drain, gate, source, _ = nodes
            found.append({"path": f"{path}.{instance}", "block": block or top, "model": model,
                          "drain": drain, "gate": gate, "source": source})
        elif model in subcircuits:
            inner = model if model in BIAS_GATES else block
            found += transistors(subcircuits, model, f"{path}.{instance}", inner)
    return found


RAILS = {"vdd", "vss", "0"}


def current_sources(devices):
    """Devices whose gate is a bias net, less diodes, start-up sinks and the lower members of stacks.

    An extracted netlist may swap drain and source, so ends are taken as a pair. In a series stack
    of one gate, only the member with an end outside the stack (its output) is kept.
    """
    chosen = []
    for device in devices:
        gates = BIAS_GATES.get(device["block"], set())
        ends = {device["drain"], device["source"]}
        if device["gate"] not in gates or device["gate"] in ends:
            continue
        left_out = TRIODE_BY_DESIGN | MIRROR_INPUTS | SWITCHED_SOURCES
        if any((device["block"], end) in left_out for end in ends):
            continue
        parent = device["path"].rsplit(".", 1)[0]
        stack = [other for other in devices if other["path"].rsplit(".", 1)[0] == parent
                 and other["gate"] == device["gate"]]

        def inside_stack(node):
            users = [other for other in devices if other["path"].rsplit(".", 1)[0] == parent
                     and node in (other["drain"], other["source"], other["gate"])]
            return len(users) >= 2 and all(other in stack and node != other["gate"] for other in users)

        if any(end not in RAILS and not inside_stack(end) for end in ends):
            chosen.append(device)
    if not chosen:
        raise MeasureError("no current source or cascode found in the netlist")
    return chosen


def probe(device, quantity):
    return f"@n.{device['path']}.n{device['model']}[{quantity}]"


def smallest(listing, devices, codes, block=None):
    """(margin, device path, code) of the smallest Vds - Vdsat among the devices that conduct,
    in one block when a block is given."""
    worst = None
    for code in codes:
        for index, device in enumerate(devices):
            if block is not None and device["block"] != block:
                continue
            keys = [f"c{code}_d{index}_{name}" for name in ("vds", "vdss", "ids")]
            missing = [key for key in keys if key not in listing]
            if missing:
                raise MeasureError(f"no {missing[0]} for {device['path']}")
            vds, vdss, ids = (listing[key] for key in keys)
            if abs(ids) < OFF_CURRENT:
                continue
            # extraction may swap drain and source, which flips the sign of Vds
            margin = abs(vds) - vdss
            if worst is None or margin < worst[0]:
                worst = (margin, device["path"], code)
    if worst is None:
        raise MeasureError("no device conducts at the operating point")
    return worst


def trip_ramp(code, supply, centre):
    """Control lines that leave the trip level of one code in a control variable.

    VTH ramps down at 10 mV/us from 80 mV above the centre to 100 mV below it, which crosses the
    fold of the hysteresis loop cleanly, and the trip is where DISC leaves 90 % of the supply.
    """
    tag = threshold.code_tag(code)
    return f"""let top = {centre} + 0.08
let bottom = {centre} - 0.1
set ramp_top = "$&top"
set ramp_bottom = "$&bottom"
reset
{threshold.alter_trim(code, supply)}
alter vthreshold dc = $ramp_top
alter @vthreshold[pwl] = [ 0 $ramp_top 0.5u $ramp_top 18.5u $ramp_bottom 1 $ramp_bottom ]
tran 10n 18.6u 0 10n
meas tran {tag} find v(vth) when v(xch.xpix.disc)={0.9 * supply:.6f} fall=1
set {tag} = "$&{tag}"
"""


def control(devices, supply, centre):
    lines = ['echo "" > headroom.txt']
    for code in CODES:
        tag = threshold.code_tag(code)
        lines.append(trip_ramp(code, supply, centre))
        lines.append(f"""reset
{threshold.alter_trim(code, supply)}
let sweep_top = ${tag} + 0.02
let balanced = ${tag} + 1m
dc vthreshold $&sweep_top $&balanced -0.5m""")
        for index, device in enumerate(devices):
            for quantity in ("vds", "vdss", "ids"):
                lines.append(f"let q = {probe(device, quantity)}")
                lines.append(f'echo "c{code}_d{index}_{quantity} $&q" >> headroom.txt')
    return "\n".join(lines)


def run(folder, supply):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        raise MeasureError("SIGNOFF_NETLIST is not set or missing")
    texts = []
    for name in (netlist, "circuits/pixel.spice", "circuits/channel.spice"):
        with open(name) as handle:
            texts.append(handle.read())
    devices = current_sources(transistors(read_subcircuits(texts), "channel", "xch"))
    body = ""
    setup = """op
set baseline = "$&v(xch.xpix.csaout)"
let reference_drop = v(xch.xbias.nref)
let replica_current = -i(vreplica)
echo "supply_level {supply:.6g}" > setup.txt
echo "reference_drop $&reference_drop" >> setup.txt
echo "replica_current $&replica_current" >> setup.txt
""".replace("{supply:.6g}", f"{supply:.6g}")
    threshold.simulate(folder, "headroom", threshold.deck(body, setup + control(devices, supply, "$baseline")))
    listing = wf.read_values(os.path.join(folder, "headroom.txt"))
    margin, path, code = smallest(listing, devices, CODES)
    blocks = {block: smallest(listing, devices, CODES, block)[0]
              for block in sorted({device["block"] for device in devices})}
    return margin, path, code, len(devices), blocks


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if len(argv) != 1 or not folder or not supply or not temperature:
        print("usage: SIGNOFF_DIR=... SIGNOFF_VDD=... SIGNOFF_TEMP=... python3 -m measure.headroom",
              file=sys.stderr)
        return 2
    try:
        margin, path, code, count, blocks = run(folder, float(supply))
        values = wf.read_values(os.path.join(folder, "setup.txt"))
        print(f"iref_ua = {bias.check_reference(values, float(temperature)) * 1e6:.6g}")
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"devices = {count}")
    print(f"headroom_mv = {margin * 1e3:.6g}")
    for block, block_margin in blocks.items():
        print(f"headroom_{block}_mv = {block_margin * 1e3:.6g}")
    print(f"smallest: {path} at code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
