import re
from collections import namedtuple

from brovtmeas import MeasureError

PREFIX = "sky130_fd_pr__"
# extraction names a net of a lower level after its path, x1/n or x1_n
LOWER = re.compile(r"^(?:xptat|xout|xcore|xstart|xoutlets)[_/.]")
MOS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
FIXED_NODES = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "k": 0}
BREAKS = {
    "a": "source of nf from bq",
    "b": "gates of p1 and p2 from pg",
    "c": "gates of n4 and n4c from vref",
    "d": "every gate on nb from nb",
}
DRAIN, GATE, SOURCE = 0, 1, 2
Probed = namedtuple("Probed", "text nets probes injections sensed")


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
    def __init__(self, name, ports, start=None):
        self.name = name
        self.ports = ports
        self.start = start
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
                current = Subckt(tokens[1], ports, index)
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


def levels_of(netlist):
    """Every subcircuit instance below the top level by instance path, as (element, subcircuit, net of each port).
    A net is named by the highest level that holds it: (instance path of that level, its name there)."""
    levels = {}

    def walk(elements, path, ports, models):
        for element in elements:
            child = netlist.subckts.get(element.model) if element.name[0] == "x" else None
            if child is None:
                continue
            inner = path + (element.name,)
            if child.name in models:
                raise MeasureError(f"subcircuit {child.name} contains itself")
            if len(element.nodes) != len(child.ports):
                raise MeasureError(f"{'.'.join(inner)} gives {len(element.nodes)} nodes to {child.name}, "
                                   f"which has {len(child.ports)} ports")
            nets = {port: ports.get(node, (path, node)) for port, node in zip(child.ports, element.nodes)}
            levels[inner] = (element, child, nets)
            walk(child.elements, inner, nets, models + (child.name,))

    walk(netlist.top, (), {}, ())
    return levels


def net_of(levels, path, node):
    return levels[path][2].get(node, (path, node)) if path else ((), node)


def vector(path, name):
    return ".".join(path + (name,))


def single_level(levels, path):
    if not path:
        return None
    subckt = levels[path][1]
    count = sum(child.name == subckt.name for _, child, _ in levels.values())
    if count != 1:
        raise MeasureError(f"{subckt.name} holds a break or an injection but has {count} instances")
    return subckt


def gates_on(netlist, net):
    """Every MOS gate on a net, at every level, as (instance path, device, GATE)."""
    def name_net(path, mapping, node):
        return mapping.get(node, (tuple(path), node))

    found = []
    for path, device, nodes in leaves(netlist, netlist.top, name_net):
        if device.kind in MOS and len(nodes) == 4 and nodes[GATE] == net:
            found.append((tuple(path), device, GATE))
    return found


def carriers(levels, home, net, terminals):
    """The port that carries a break from its home level down to each terminal, by subcircuit."""
    ports = {}
    for path, device, _ in terminals:
        if path[:len(home)] != home:
            raise MeasureError(f"{device.name} lies outside {vector(home, net)}")
        for depth in range(len(home) + 1, len(path) + 1):
            _, child, nets = levels[path[:depth]]
            port = one((name for name, found in nets.items() if found == (home, net)), f"port of {child.name} on {net}")
            if ports.setdefault(child.name, port) != port:
                raise MeasureError(f"{child.name} meets {vector(home, net)} at {port} and at {ports[child.name]}")
    return ports


def insert_probes(text):
    """Tian's probe at each break and a current source on nb and on pg, in a whole bench netlist.
    Breaks a to c lie in the core's own level. nb crosses the core's ports, so break d moves every gate
    on nb at every level, and a level below nb's own carries the cut through a port of its own."""
    netlist = Netlist(text)
    levels = levels_of(netlist)
    subckt, nets, moves = find_breaks(netlist, {child.name for _, child, _ in levels.values()})
    core = one((path for path, (_, child, _) in levels.items() if child is subckt), f"instance of {subckt.name}")

    breaks = {key: (core, net, [(core, device, index) for device, index in terminals])
              for key, (net, terminals) in moves.items()}
    home, nb = net_of(levels, core, nets["nb"])
    breaks["d"] = (home, nb, gates_on(netlist, (home, nb)))
    if not {device for _, device, _ in breaks["d"][2]} >= {device for device, _ in moves["d"][1]}:
        raise MeasureError(f"the gates on {vector(home, nb)} leave out nf")

    moved, extra_nodes, extra_ports, inserted = {}, {}, {}, {}
    probes, injections = {}, {}

    def place(path, names, lines):
        level = single_level(levels, path)
        elements = level.elements if level else netlist.top
        held = {name for element in elements for name in [element.name, *element.nodes]}
        held |= set(level.ports if level else [])
        if taken := held & set(names):
            raise MeasureError(f"{level.name if level else 'the top level'} already holds {sorted(taken)[0]}")
        inserted.setdefault(level.end if level else len(netlist.lines), []).extend(lines)

    # current goes into the cut side and its voltage is read there, because the cut is a net of the home
    # level and so has a known hierarchical name; tian's ratio is the same from either side
    for key, (home, net, terminals) in sorted(breaks.items()):
        cut, source, current = f"loops_cut_{key}", f"vloops_{key}", f"iloops_{key}"
        ports = carriers(levels, home, net, terminals)
        place(home, [cut, source, current], [
            f"* tian probe, break {key}: {BREAKS[key]}",
            f"{source} {cut} {net} dc 0 ac 0",
            f"{current} 0 {cut} dc 0 ac 0",
        ])
        for path, device, index in terminals:
            moved.setdefault(device, {})[index] = cut

        carried = dict(ports)
        carried[levels[home][1].name if home else None] = net
        for path, (element, child, _) in levels.items():
            if child.name not in ports:
                continue
            if cut in child.nets():
                raise MeasureError(f"{child.name} already holds {cut}")
            parent = levels[path[:-1]][1].name if len(path) > 1 else None
            node = element.nodes[child.ports.index(ports[child.name])]
            extra_nodes.setdefault(element, {})[key] = cut if carried.get(parent) == node else node
            extra_ports.setdefault(child, {})[key] = cut
        probes[key] = dict(net=net, cut=cut, source=source, current=current, devices=len(terminals), where=".".join(home))

    for name in ("nb", "pg"):
        home, net = net_of(levels, core, nets[name])
        source = f"iinject_{name}"
        place(home, [source], [f"* injection at {name}", f"{source} 0 {net} dc 0 ac 0"])
        injections[name] = dict(source=source, where=".".join(home), node=vector(home, net))
    sensed = {name: vector(*net_of(levels, core, nets[name])) for name in ("vref", "nb")}

    lines = list(netlist.lines)
    for element in set(moved) | set(extra_nodes):
        tokens = split(lines[element.line])
        positions = [index for index, token in enumerate(tokens) if index and "=" not in token]
        for index, node in moved.get(element, {}).items():
            tokens[positions[index]] = node
        after = positions[len(element.nodes)] if len(positions) > len(element.nodes) else len(tokens)
        tokens[after:after] = [node for _, node in sorted(extra_nodes.get(element, {}).items())]
        lines[element.line] = " ".join(tokens)
    for level, added in extra_ports.items():
        tokens = split(lines[level.start])
        after = max(index for index, token in enumerate(tokens) if "=" not in token) + 1
        tokens[after:after] = [port for _, port in sorted(added.items())]
        lines[level.start] = " ".join(tokens)

    probed = []
    for index, line in enumerate(lines):
        probed += inserted.pop(index, [])
        probed.append(line)
    probed += inserted.pop(len(lines), [])
    return Probed("\n".join(probed) + "\n", nets, probes, injections, sensed)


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


# nets of the start-up and the outlets, and brovt's pins that only they reach, in one extraction of the whole
OTHER_BLOCKS = re.compile(r"^(?:xstart|xoutlets)[_/.]")
BEYOND_CORE = {"pd", "vsi", "isink1", "isink2"}


def flat_whole(netlist):
    """Whether the netlist holds brovt as one flat extraction, with no subcircuit core beside it."""
    return "core" not in netlist.subckts and "brovt" in netlist.subckts


def core_of(netlist):
    """The core's elements on local net names, with the instance path that reaches them from brovt: subcircuit
    core where the netlist holds one, else the core's part of a flat extraction of brovt."""
    if "core" in netlist.subckts:
        return flatten(netlist, "core"), "xcore"
    if not flat_whole(netlist):
        raise MeasureError("the netlist holds neither core nor brovt")
    whole = netlist.subckts["brovt"]
    core = Subckt("core", [local(port) for port in whole.ports if port not in BEYOND_CORE])
    for element in whole.elements:
        if element.name[0] == "x" and element.model in netlist.subckts:
            raise MeasureError(f"brovt holds the instance {element.name}, so it is no flat extraction")
        if any(node in BEYOND_CORE or OTHER_BLOCKS.match(node) for node in element.nodes):
            continue
        copy = Element(element.line, element.tokens, [local(node) for node in element.nodes], element.model)
        core.elements.append(copy)
    return core, ""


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
