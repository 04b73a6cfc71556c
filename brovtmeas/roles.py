"""Finds devices of the reference by what they connect, so benches probe the schematic and the extracted core alike."""

from brovtmeas import MeasureError
from brovtmeas.netlist import MOS, PREFIX, Netlist, instances, local


def find(netlist, pattern):
    """Every device that matches (model, drain, gate, source), channel terminals in either order, as (path, model)."""
    model, drain, gate, source = pattern
    paths = {}
    for path, name in [([], None)] + instances(netlist):
        subckt = netlist.subckts.get(name) if name else None
        elements = subckt.elements if subckt else netlist.top
        for device in elements:
            if device.kind not in MOS or device.kind != model:
                continue
            nodes = [local(node) for node in device.nodes]
            if nodes[1] == gate and {nodes[0], nodes[2]} == {drain, source} and drain != source:
                paths.setdefault(".".join(path + [device.name]), model)
    return paths


def role_devices(text, roles):
    """One device for each role: the first match in file order; a role that matches nothing fails."""
    netlist = Netlist(text)
    found = {}
    for role, pattern in roles.items():
        matches = find(netlist, pattern)
        if not matches:
            raise MeasureError(f"no device connects as {role}: {pattern}")
        path, model = next(iter(matches.items()))
        found[role] = (path, model)
    return found


def probe(path, model, quantity):
    return f"@m.{path}.m{PREFIX}{model}[{quantity}]"
