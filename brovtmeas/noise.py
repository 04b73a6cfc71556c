"""Output noise of the reference at one frequency, and the share of it that each role's devices make."""

import copy
import math
import re
from pathlib import Path

from brovtmeas import MeasureError
from brovtmeas.checks import NUMBER, number, scalar
from brovtmeas.netlist import GATE, MOS, Netlist, Subckt, core_of, find_breaks, leaves, one, triode_chain

ROLES = (
    "sensing pair", "q2 and q3", "p1 and p2", "pf", "nf", "n4 and n4c", "n6", "output legs",
    "pair sinks and bias", "cascode bias", "start-up", "outlets",
)
OTHER = "other"
GROUND = ("0", "gnd")
SPECTRUM = "onoise_spectrum"
SOURCE = re.compile(r"^onoise[._](.+)$")
VALUE = re.compile(r"\t" + NUMBER.pattern)


def flatten(netlist):
    """Every element below the top level in one subcircuit, named by its instance path, on nets named by theirs."""
    flat = Subckt("flat", [])

    def name_net(path, mapping, node):
        return "0" if node in GROUND else mapping.get(node, ".".join(path + [node]))

    for path, element, nodes in leaves(netlist, netlist.top, name_net):
        leaf = copy.copy(element)
        leaf.name = ".".join(path + [element.name])
        leaf.nodes = nodes
        flat.elements.append(leaf)
    return flat


def reach(seeds, devices, stop, channel_only=False):
    """The seeds and every device joined to them through nets outside stop."""
    found, nets = list(seeds), set()
    frontier = list(seeds)
    while frontier:
        device = frontier.pop()
        terminals = device.channel() if channel_only else set(device.nodes)
        for net in terminals - stop - nets:
            nets.add(net)
            for other in devices:
                touched = other.channel() if channel_only else set(other.nodes)
                if other not in found and net in touched:
                    found.append(other)
                    frontier.append(other)
    return found


def core_elements(netlist, flat, scope):
    """Paths of the core's elements: those under the core's instance, or in one flat extraction of brovt those
    that core_of keeps."""
    core, path = core_of(netlist)
    if path:
        return {element.name for element in flat.elements if element.name.startswith(f"{scope}{path}.")}
    return {scope + element.name for element in core.elements}


def device_roles(text):
    """The role of every element of a bench netlist, keyed by instance path; an element that fits no role is 'other'."""
    netlist = Netlist(text)
    flat = flatten(netlist)
    holder = Netlist("")
    holder.subckts[flat.name] = flat
    _, nets, moves = find_breaks(holder)
    pg, nb, vref, vss = nets["pg"], nets["nb"], nets["vref"], nets["vss"]

    pnps = flat.of_kind("pnp")
    scope = one((device.name.split(".")[0] + "." for device in pnps), "instance holding the pnp devices")
    # the start-up's power-down switches hang on vref and nb, so n6 and the pair's sinks are sought in the core alone
    core_names = core_elements(netlist, flat, scope)
    core_devices = Subckt(flat.name, flat.ports)
    core_devices.elements = [element for element in flat.elements if element.name in core_names]
    # pins of the reference (pd reaches the start-up and the outlets alike) bound every block's reach
    pins = {net for element in flat.elements for net in element.nodes if "." not in net}
    legs = [device for device, _ in moves["b"][1]]
    vdd = one((net for device in legs for net in device.channel() - {nets["ea"], nets["ed"]}), "supply net of p1 and p2")

    # shorted dummies and the bench's own devices take no role
    mos = [device for device in flat.elements
           if device.kind in MOS and device.name.startswith(scope) and len(device.channel()) == 2]
    roles = {}

    def free(*kinds):
        return [device for device in mos if device.name not in roles and (not kinds or device.kind in kinds)]

    def assign(role, devices):
        if not devices:
            raise MeasureError(f"no device found for the role {role}")
        for device in devices:
            roles.setdefault(device.name, role)

    pfets, nfets = ("pfet_01v8", "pfet_01v8_lvt"), ("nfet_01v8", "nfet_01v8_lvt")

    # core devices found by the loop breaks
    assign("q2 and q3", pnps)
    assign("nf", [device for device, _ in moves["a"][1]])
    assign("p1 and p2", legs)
    assign("n4 and n4c", [device for device, _ in moves["c"][1]])
    assign("n6", triode_chain(core_devices, vref, vss, "n6")[0])
    assign("pf", [device for device in free(*pfets) if device.nodes[GATE] == pg and device.channel() == {pg, vdd}])

    # sensing pair, lower halves on the emitters and upper halves on the pair's gate net
    emitters = {nets["ea"], nets["ed"]}
    lower = [device for device in free(*pfets) if device.channel() & emitters]
    gate = one((device.nodes[GATE] for device in lower), "gate net of the sensing pair")
    middle = {net for device in lower for net in device.channel() - emitters}
    upper = [device for device in free(*pfets) if device.nodes[GATE] == gate and device.channel() & middle]
    assign("sensing pair", lower + upper)
    drains = {net for device in upper for net in device.channel() - middle}

    sinks = [device for device in free(*nfets) if device.channel() & drains and device.name in core_names]
    bias = one((device.nodes[GATE] for device in sinks), "gate net of the pair's sinks")
    assign("pair sinks and bias", sinks + [device for device in free() if bias in device.nodes[:3]])

    # output legs with their cascodes, switches and switch drivers
    core = set(nets.values()) | {vdd, gate, bias} | pins
    output = reach([device for device in free(*pfets) if vref in device.channel()], free(*pfets), core, channel_only=True)
    feeds = {net for device in output if device.nodes[GATE] == pg for net in device.channel() - {vdd}}
    cascodes = [device for device in output if device.nodes[GATE] != pg and device.channel() & feeds]
    cascode_gate = one((device.nodes[GATE] for device in cascodes), "gate net of the output cascodes")
    switches = {device.nodes[GATE] for device in output} - {pg, cascode_gate}
    assign("output legs", output + [device for device in free() if device.channel() & switches])

    # blocks beyond the output, each grown from its own seeds
    assign("cascode bias", reach([device for device in free() if cascode_gate in device.channel()], free(), core))
    assign("start-up", reach([device for device in free() if nb in device.nodes[:3] or pg in device.channel()], free(), core))
    assign("outlets", reach([device for device in free() if device.nodes[GATE] == pg], free(), core))

    return {element.name: roles.get(element.name, OTHER) for element in flat.elements}


def element_of(source, paths):
    """The netlist element behind an ngspice noise source (m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8 is xdut.xcore.x12)."""
    name = source.lower()
    if re.match(r"^[a-z]\.", name):
        name = name[2:]
    parts = name.split(".")
    for end in range(len(parts), 0, -1):
        path = ".".join(parts[:end])
        if path in paths:
            return path
    raise MeasureError(f"noise source {source} is no element of the netlist")


def noise_shares(contributions, text):
    """Each role's share of the output noise power, largest first, from each device's output noise density at one frequency."""
    if not isinstance(contributions, dict) or not contributions:
        raise MeasureError("no noise contributions given")
    roles = device_roles(text)

    powers = dict.fromkeys(ROLES + (OTHER,), 0.0)
    for source, density in contributions.items():
        density = scalar(density, f"noise density of {source}")
        if density < 0:
            raise MeasureError(f"noise density of {source} is negative: {density:g}")
        powers[roles[element_of(source, roles)]] += density**2

    total = sum(powers.values())
    if total <= 0:
        raise MeasureError("the noise contributions are all zero")
    return sorted(((role, power / total) for role, power in powers.items()), key=lambda item: (-item[1], item[0]))


def read_raw(path):
    """Vector names and points of an ngspice ASCII raw file holding one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    header, row = {}, 0
    while row < len(lines) and lines[row] != "Variables:":
        key, colon, value = lines[row].partition(":")
        if not colon:
            raise MeasureError(f"{path}:{row + 1}: cannot read header line {lines[row]!r}")
        header[key.strip()] = value.strip()
        row += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header gives no variable and point counts") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: expected a real plot, flags are {header.get('Flags')!r}")
    # every point is a block of one line a vector and a blank line
    if row + count + 2 + points * (count + 1) != len(lines) or count < 1 or points < 1:
        raise MeasureError(f"{path}: {len(lines)} lines do not hold {count} vectors of {points} points")

    names = []
    for index in range(count):
        row += 1
        fields = lines[row].split()
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{path}:{row + 1}: cannot read variable line {lines[row]!r}")
        names.append(fields[1].lower())
    if len(set(names)) != count:
        raise MeasureError(f"{path}: vector names repeat")
    row += 1
    if lines[row] != "Values:":
        raise MeasureError(f"{path}:{row + 1}: expected 'Values:', found {lines[row]!r}")

    values = []
    for point in range(points):
        row += 1
        fields = lines[row].split()
        if len(fields) != 2 or fields[0] != str(point):
            raise MeasureError(f"{path}:{row + 1}: expected point {point} and its scale, found {lines[row]!r}")
        block = [number(fields[1], f"{path}:{row + 1}")]
        for line in lines[row + 1:row + count]:
            row += 1
            if not VALUE.fullmatch(line):
                raise MeasureError(f"{path}:{row + 1}: expected one value, found {line!r}")
            block.append(float(line))
        values.append(block)
        row += 1
        if lines[row].strip():
            raise MeasureError(f"{path}:{row + 1}: expected a blank line after point {point}, found {lines[row]!r}")
    return header.get("Plotname", ""), names, values


def read_noise(path, frequency):
    """Total output noise density and each device's own, in V/rtHz, at one frequency of a noise1 raw file."""
    plot, names, values = read_raw(path)
    if not plot.startswith("Noise Spectral Density"):
        raise MeasureError(f"{path}: plot {plot!r} is not a noise spectral density")
    if names[0] != "frequency" or SPECTRUM not in names:
        raise MeasureError(f"{path}: expected frequency first and {SPECTRUM} among the vectors")

    matches = [block for block in values if math.isclose(block[0], frequency, rel_tol=1e-6)]
    if len(matches) != 1:
        raise MeasureError(f"{path}: expected one point at {frequency:g} Hz, found {len(matches)}")
    point = dict(zip(names, matches[0]))

    # a device's total is the vector that its parts (.id, .1overf, _ic ...) extend
    sources = {}
    for name in names:
        if name != SPECTRUM and (match := SOURCE.match(name)):
            sources[match.group(1)] = point[name]
    if not sources:
        raise MeasureError(f"{path}: no per-device noise vectors, so the noise analysis had no points per summary")
    parents = {}
    for name in sources:
        for index in range(len(name) - 1, 0, -1):
            if name[index] in "._" and name[:index] in sources:
                parents[name] = name[:index]
                break
    totals = sources.keys() - parents.keys()
    if alone := totals - set(parents.values()):
        raise MeasureError(f"{path}: noise vector {sorted(alone)[0]} has no parts, so it belongs to no device")

    total = point[SPECTRUM]
    contributions = {name: sources[name] for name in sorted(totals)}
    found = math.sqrt(sum(density**2 for density in contributions.values()))
    if not math.isclose(found, total, rel_tol=1e-6, abs_tol=1e-30):
        raise MeasureError(f"{path}: devices add up to {found:.6g} V/rtHz, {SPECTRUM} is {total:.6g}")
    return total, contributions
