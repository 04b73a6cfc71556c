import re

from brovtmeas import MeasureError

PREFIX = "sky130_fd_pr__"
# extraction names a net of a lower level after its path, x1/n or x1_n
LOWER = re.compile(r"^(?:xptat|xout|xcore)[_/.]")
MOS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
FIXED_NODES = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "k": 0}
BREAKS = {
    "a": "source of nf from bq",
    "b": "gates of p1 and p2 from pg",
    "c": "gates of n4 and n4c from vref",
    "d": "gate of nf from nb",
}
DRAIN, GATE, SOURCE = 0, 1, 2


class Element:
    def __init__(self, line, tokens, nodes, model):
        self.line = line
        self.tokens = tokens
        self.name = tokens[0]
        self.nodes = nodes
        self.model = model
        self.kind = kind_of(tokens[0][0], model)
        self.count = multiplier(tokens)

    def channel(self):
        return {self.nodes[DRAIN], self.nodes[SOURCE]}


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.end = None
        self.elements = []

    def of_kind(self, *kinds):
        return [element for element in self.elements if element.kind in kinds]

    def nets(self):
        return {node for element in self.elements for node in element.nodes} | set(self.ports)


class Netlist:
    def __init__(self, text):
        self.lines = logical_lines(text)
        self.subckts = {}
        self.top = []
        current = None
        for index, line in enumerate(self.lines):
            tokens = split(line)
            if not tokens:
                continue
            word = tokens[0]
            if word == ".subckt":
                if current or len(tokens) < 2:
                    raise MeasureError(f"cannot read subcircuit line {line.strip()!r}")
                ports = [token for token in tokens[2:] if "=" not in token]
                current = Subckt(tokens[1], ports)
            elif word == ".ends":
                if not current:
                    raise MeasureError(f".ends without .subckt at line {index + 1}")
                current.end = index
                if current.name in self.subckts:
                    raise MeasureError(f"subcircuit {current.name} is defined twice")
                self.subckts[current.name] = current
                current = None
            elif not word.startswith("."):
                (current.elements if current else self.top).append(element(index, tokens))
        if current:
            raise MeasureError(f"subcircuit {current.name} has no .ends")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(raw)
    return lines


def split(line):
    line = line.split(";")[0].split(" $ ")[0].strip().lower()
    if not line or line.startswith("*"):
        return []
    return re.sub(r"\s*=\s*", "=", line).split()


def element(line, tokens):
    letter = tokens[0][0]
    if letter in "xmqd":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise MeasureError(f"cannot read element {' '.join(tokens)!r}")
        return Element(line, tokens, positional[:-1], positional[-1])
    if letter not in FIXED_NODES or len(tokens) <= FIXED_NODES[letter]:
        raise MeasureError(f"cannot read element {' '.join(tokens)!r}")
    count = FIXED_NODES[letter]
    return Element(line, tokens, tokens[1:count + 1], "")


def kind_of(letter, model):
    name = model.removeprefix(PREFIX)
    if letter in "xm" and name in MOS:
        return name
    if letter in "xq" and name.startswith("pnp_"):
        return "pnp"
    if letter == "c" or name.startswith("cap_"):
        return "capacitor"
    return "other"


def multiplier(tokens):
    count = 1
    for token in tokens[1:]:
        key, _, value = token.partition("=")
        if key in ("m", "mult") and value:
            try:
                count *= float(value)
            except ValueError:
                raise MeasureError(f"{tokens[0]}: multiplier {value!r} is not a number") from None
    return count


def one(values, what):
    values = set(values)
    if len(values) != 1:
        raise MeasureError(f"expected one {what}, found {sorted(values) or 'none'}")
    return values.pop()


def core_subckt(netlist, within=None):
    holders = [
        subckt
        for subckt in netlist.subckts.values()
        if subckt.of_kind("pnp") and (within is None or subckt.name in within)
    ]
    if len(holders) != 1:
        names = sorted(subckt.name for subckt in holders)
        raise MeasureError(f"expected the pnp devices in one subcircuit, found {len(names)} {names}")
    for device in holders[0].of_kind(*MOS):
        if len(device.nodes) != 4:
            raise MeasureError(f"{device.name} has {len(device.nodes)} terminals, expected d g s b")
    return holders[0]


def pnp_groups(subckt):
    groups = {}
    for device in subckt.of_kind("pnp"):
        if len(device.nodes) != 3:
            raise MeasureError(f"pnp {device.name} has {len(device.nodes)} terminals, expected c b e")
        groups.setdefault(device.nodes[1], []).append(device)
    if len(groups) != 2:
        raise MeasureError(f"expected two pnp groups by base net, found {len(groups)}: {sorted(groups)}")

    emitters = {base: sum(device.count for device in devices) for base, devices in groups.items()}
    large, small = sorted(groups, key=emitters.get, reverse=True)
    if emitters[large] == emitters[small]:
        raise MeasureError(f"pnp groups on {large} and {small} have equal emitter counts")
    large_devices, small_devices = groups[large], groups[small]
    vss = one((device.nodes[0] for device in large_devices + small_devices), "pnp collector net")
    ed = one((device.nodes[2] for device in large_devices), f"emitter net of the pnp group on {large}")
    ea = one((device.nodes[2] for device in small_devices), f"emitter net of the pnp group on {small}")
    return {"bq": large, "bc": small, "ed": ed, "ea": ea, "vss": vss}


def triode_chain(subckt, start, vss, label):
    # dummies have their gates on vss
    nfets = [device for device in subckt.of_kind("nfet_01v8") if device.nodes[GATE] != vss]
    chain, inner, frontier = [], set(), [start]
    reached = False
    while frontier:
        net = frontier.pop()
        for device in nfets:
            if device in chain or net not in device.channel():
                continue
            chain.append(device)
            other = (device.channel() - {net} or {net}).pop()
            if other == vss:
                reached = True
            elif other != start and other not in inner:
                inner.add(other)
                frontier.append(other)
    if not chain:
        raise MeasureError(f"no nfet_01v8 chain ({label}) starts on {start}")
    if not reached:
        raise MeasureError(f"the nfet_01v8 chain ({label}) from {start} does not reach {vss}")

    # inner nets may carry wire capacitance but nothing else
    for other in subckt.elements:
        if other in chain or other.kind == "capacitor":
            continue
        if shared := inner & set(other.nodes):
            raise MeasureError(f"{other.name} joins the {label} chain at {sorted(shared)[0]}")
    return chain, one((device.nodes[GATE] for device in chain), f"gate net of the {label} chain")


def find_breaks(netlist, within=None):
    subckt = core_subckt(netlist, within)
    nets = pnp_groups(subckt)
    bq, vss = nets["bq"], nets["vss"]

    injector = [device for device in subckt.of_kind("nfet_01v8_lvt") if bq in device.channel()]
    if not injector:
        raise MeasureError(f"no nfet_01v8_lvt (nf) has a channel terminal on {bq}")
    nets["nb"] = one((device.nodes[GATE] for device in injector), "gate net of nf")
    nets["pg"] = one(((device.channel() - {bq}).pop() for device in injector), "drain net of nf")

    n4, nets["vref"] = triode_chain(subckt, bq, vss, "n4")
    n4c, vref_copy = triode_chain(subckt, nets["bc"], vss, "n4c")
    if vref_copy != nets["vref"]:
        raise MeasureError(f"n4 gates are on {nets['vref']} but n4c gates on {vref_copy}")

    legs = {}
    for label, emitter in (("p1", nets["ea"]), ("p2", nets["ed"])):
        legs[label] = [
            device
            for device in subckt.of_kind("pfet_01v8", "pfet_01v8_lvt")
            if device.nodes[GATE] == nets["pg"] and emitter in device.channel()
        ]
        if not legs[label]:
            raise MeasureError(f"no pfet ({label}) with its gate on {nets['pg']} feeds the emitter net {emitter}")

    if len(set(nets.values())) != len(nets):
        raise MeasureError(f"the core nets are not distinct: {nets}")

    source = [(device, next(index for index in (DRAIN, SOURCE) if device.nodes[index] == bq)) for device in injector]
    moves = {
        "a": (bq, source),
        "b": (nets["pg"], [(device, GATE) for device in legs["p1"] + legs["p2"]]),
        "c": (nets["vref"], [(device, GATE) for device in n4 + n4c]),
        "d": (nets["nb"], [(device, GATE) for device in injector]),
    }
    return subckt, nets, moves


def insert_probes(text, within=None):
    netlist = Netlist(text)
    subckt, nets, moves = find_breaks(netlist, within)
    used = subckt.nets() | {element.name for element in subckt.elements}

    probes, lines = {}, list(netlist.lines)
    edits = {}
    for key, (net, terminals) in moves.items():
        cut, source, current = f"loops_cut_{key}", f"vloops_{key}", f"iloops_{key}"
        if used & {cut, source, current}:
            raise MeasureError(f"{subckt.name} already holds a name of the probe at break {key}")
        for device, index in terminals:
            edits.setdefault(device, dict(tokens=list(device.tokens), nodes=list(device.nodes)))
            edits[device]["nodes"][index] = cut
        probes[key] = dict(net=net, cut=cut, source=source, current=current, devices=len(terminals))

    for device, edit in edits.items():
        tokens, position = edit["tokens"], 1
        for node in edit["nodes"]:
            tokens[position] = node
            position += 1
        lines[device.line] = " ".join(tokens)

    # current goes into the cut side and its voltage is read there, because the cut net is
    # never a port and so has a known hierarchical name; tian's ratio is the same from either side
    inserted = []
    for key, probe in probes.items():
        inserted += [
            f"* tian probe, break {key}: {BREAKS[key]}",
            f"{probe['source']} {probe['cut']} {probe['net']} dc 0 ac 0",
            f"{probe['current']} 0 {probe['cut']} dc 0 ac 0",
        ]
    lines[subckt.end:subckt.end] = inserted
    return "\n".join(lines) + "\n", subckt.name, nets, probes


def instances(netlist):
    found = []

    def walk(elements, path, models):
        for instance in elements:
            if instance.name[0] != "x" or instance.model not in netlist.subckts:
                continue
            if instance.model in models:
                raise MeasureError(f"subcircuit {instance.model} contains itself")
            found.append((path + [instance.name], instance.model))
            walk(netlist.subckts[instance.model].elements, path + [instance.name], models + [instance.model])

    walk(netlist.top, [], [])
    return found


def instance_path(netlist, target):
    paths = [path for path, model in instances(netlist) if model == target]
    if len(paths) != 1:
        raise MeasureError(f"expected one instance of {target} below the top level, found {len(paths)}")
    return ".".join(paths[0])


def local(net):
    while LOWER.match(net):
        net = LOWER.sub("", net, count=1)
    return net


def leaves(netlist, elements, name_net, path=(), mapping=None, models=()):
    """Each element at or below elements that is no subcircuit instance, as (instance path, element, nodes).
    name_net(path, mapping, node) names a node of the level at path, where mapping takes that level's ports
    to the nodes of its instance."""
    mapping = mapping or {}
    for element in elements:
        nodes = [name_net(list(path), mapping, node) for node in element.nodes]
        child = netlist.subckts.get(element.model) if element.name[0] == "x" else None
        if child is None:
            yield list(path), element, nodes
            continue
        if child.name in models:
            raise MeasureError(f"subcircuit {child.name} contains itself")
        if len(nodes) != len(child.ports):
            raise MeasureError(f"{'.'.join(path + (element.name,))} gives {len(nodes)} nodes to {child.name}, "
                               f"which has {len(child.ports)} ports")
        yield from leaves(netlist, child.elements, name_net, path + (element.name,), dict(zip(child.ports, nodes)),
                          models + (child.name,))


def flatten(netlist, name):
    """Every element of subcircuit name and of the levels below it, in one Subckt whose nets carry local names."""
    if name not in netlist.subckts:
        raise MeasureError(f"no subcircuit {name}")
    top = netlist.subckts[name]
    flat = Subckt(name, [local(port) for port in top.ports])
    owners = {}

    def resolve(path, mapping, node):
        if node in mapping:
            return mapping[node]
        net = local(node)
        owner = owners.setdefault(net, (path, node))
        if owner != (path, node):
            raise MeasureError(f"net {net} stands for {node} in {'.'.join(path) or name} and in {'.'.join(owner[0]) or name}")
        return net

    for path, item, nodes in leaves(netlist, top.elements, resolve, mapping={port: local(port) for port in top.ports},
                                    models=(name,)):
        copy = Element(item.line, item.tokens, nodes, item.model)
        copy.name = "/".join(path + [item.name])
        flat.elements.append(copy)
    return flat
