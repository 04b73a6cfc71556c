"""The model's blocks, cut out of the reference's netlist by connectivity, so they hold the extracted devices too."""

from brovtmeas import MeasureError
from brovtmeas.netlist import GATE, MOS, Netlist, core_of, one, pnp_groups, triode_chain
from model.equations import EMITTER_RATIO

TRIM_BITS = 5

# The derivation's counts, kept here and never taken from the generator, so that a slip in the typed-out
# netlist shows as a difference rather than moving the model with it.
SERIES = {"n4": 3, "n4c": 3, "n6": 3}
EMITTERS = {"q2": 1, "q3": EMITTER_RATIO}


def series_units(chain, start, vss):
    """Units in series in a chain: its inner nets plus one, so parallel fingers of one unit count once."""
    inner = {net for device in chain for net in device.channel()} - {start, vss}
    return len(inner) + 1


def count_slips(found):
    """A line for each device whose count in the netlist differs from the derivation's."""
    expected = {**SERIES, **EMITTERS}
    if set(found) != set(expected):
        raise MeasureError(f"counts given for {sorted(found)}, the derivation has {sorted(expected)}")
    slips = []
    for device, count in found.items():
        if count != expected[device]:
            what = "emitters" if device in EMITTERS else "units in series"
            slips.append(f"{device} has {count:g} {what} in the netlist, the derivation {expected[device]}")
    return slips


class Blocks:
    def __init__(self, text):
        self.core, self.path = core_of(Netlist(text))
        self.nets = nets = pnp_groups(self.core)
        devices = [device for device in self.core.elements if device.kind in MOS]
        bq, vss = nets["bq"], nets["vss"]

        self.injector = [device for device in devices if device.kind == "nfet_01v8_lvt" and bq in device.channel()]
        if not self.injector:
            raise MeasureError(f"no nfet_01v8_lvt (nf) has a channel terminal on {bq}")
        nets["nb"] = one((device.nodes[GATE] for device in self.injector), "gate net of nf")
        nets["pg"] = one(((device.channel() - {bq}).pop() for device in self.injector), "drain net of nf")

        self.n4, nets["vref"] = triode_chain(self.core, bq, vss, "n4")
        self.n4c, _ = triode_chain(self.core, nets["bc"], vss, "n4c")
        self.n6, gate = triode_chain(self.core, nets["vref"], vss, "n6")
        if gate != nets["vref"] or _ != nets["vref"]:
            raise MeasureError("n4, n4c and n6 do not share one gate net")

        pg = nets["pg"]
        self.pf = [device for device in devices if device.nodes[GATE] == pg and device.nodes[0] != device.nodes[2] and pg in device.channel()]
        if not self.pf:
            raise MeasureError(f"no diode-connected pfet on {pg}")
        nets["vdd"] = one(((device.channel() - {pg}).pop() for device in self.pf), "source net of pf")
        self.legs = {}
        for label, emitter in (("p1", nets["ea"]), ("p2", nets["ed"])):
            self.legs[label] = [device for device in devices if device.nodes[GATE] == pg and device.channel() == {nets["vdd"], emitter}]
            if not self.legs[label]:
                raise MeasureError(f"no pfet ({label}) with its gate on {pg} feeds {emitter}")

        # the sensing pair's gate net, and the sink halves on its two drains
        pair = [device for device in devices if device.kind.startswith("pfet") and device.nodes[GATE] != pg
                and nets["ea"] in device.channel() and device.nodes[GATE] not in device.channel()]
        nets["sg"] = one((device.nodes[GATE] for device in pair), "gate net of the sensing pair")
        self.sinks = {}
        for label, drain in (("a", nets["nb"]), ("d", nets["sg"])):
            self.sinks[label] = [device for device in devices if device.kind == "nfet_01v8" and drain in device.channel()]
            if not self.sinks[label]:
                raise MeasureError(f"no sink nfet_01v8 on {drain}")
        self.pnp = {
            "small": [device for device in self.core.of_kind("pnp") if device.nodes[1] == nets["bc"]],
            "large": [device for device in self.core.of_kind("pnp") if device.nodes[1] == nets["bq"]],
        }
        self.emitters = {label: len(group) for label, group in self.pnp.items()}

    def counts(self):
        """Series units of n4, n4c and n6 and emitters of q2 and q3, as the netlist has them."""
        nets = self.nets
        return {"n4": series_units(self.n4, nets["bq"], nets["vss"]), "n4c": series_units(self.n4c, nets["bc"], nets["vss"]),
                "n6": series_units(self.n6, nets["vref"], nets["vss"]),
                "q2": sum(device.count for device in self.pnp["small"]), "q3": sum(device.count for device in self.pnp["large"])}

    def lines(self, devices, mapping, prefix, nodes=None, index=0):
        """Each device with its nets renamed, vss on ground, and its own parameters."""
        vss = self.nets["vss"]
        text = []
        for offset, device in enumerate(devices):
            named = nodes or [mapping.get(node, f"{prefix}_{node}") if node != vss else "vss" for node in device.nodes]
            named = ["0" if node == "vss" else node for node in named]
            parameters = [token for token in device.tokens[1:] if "=" in token]
            text.append(" ".join([f"x{prefix}{index + offset}", *named, device.model, *parameters]))
        return text

    def chain(self, chain, top, gate, count, prefix):
        """count units in series from the chain's top device, as the derivation has them."""
        unit = next(device for device in chain if self.nets[top] in device.channel())
        lines = []
        for index in range(count):
            upper = gate if top == "vref" and index == 0 else (f"{prefix}d" if index == 0 else f"{prefix}_{index}")
            lower = "vss" if index == count - 1 else f"{prefix}_{index + 1}"
            lines += self.lines([unit], {}, prefix, nodes=[upper, gate, lower, "vss"], index=index)
        return lines

    def n6_deck(self):
        return "\n".join(["* n6: diode-connected chain", "vg6 g6 0 0", *self.chain(self.n6, "vref", "g6", SERIES["n6"], "n6")])

    def n4_deck(self):
        return "\n".join(["* n4 and n4c: triode chains on one gate, n4c's drain follows n4's",
                          "vg4 g4 0 0", "vd4 n4d 0 0", "vd4c n4cd n4d 0",
                          *self.chain(self.n4, "bq", "g4", SERIES["n4"], "n4"),
                          *self.chain(self.n4c, "bc", "g4", SERIES["n4c"], "n4c")])

    def pnp_deck(self):
        small, large = self.pnp["small"][0], self.pnp["large"][0]
        return "\n".join(["* q2 and q3 from one unit each, one and eight emitters: emitter current forced, base and collector on ground",
                          "ie2 0 e2 dc 1u", "vb2 b2 0 0", "ie3 0 e3 dc 1u", "vb3 b3 0 0",
                          *self.lines([small], {}, "q2", nodes=["vss", "b2", "e2"]),
                          *(line for index in range(EMITTERS["q3"])
                            for line in self.lines([large], {}, "q3", nodes=["vss", "b3", "e3"], index=index))])

    def injector_deck(self):
        nets = self.nets
        return "\n".join(["* nf: drain near pg, source held at v(bq)", "vdnf dnf 0 1.2", "vgnf gnf 0 0", "vsnf snf 0 0",
                          *self.lines(self.injector, {nets["pg"]: "dnf", nets["nb"]: "gnf", nets["bq"]: "snf"}, "nf")])

    def mirror_deck(self, vdd, code, vref, pair=False):
        """The core less nf and n6, with pg's current forced, vref held, and ammeters on the legs and the sinks.

        For the pair, nb is held where nf's gate sits and ea and ed are driven, so the offset between them
        that balances sa against its sink can be swept."""
        nets = self.nets
        cut = set(self.injector) | set(self.n6)
        kept = [device for device in self.core.elements if device.kind in MOS + ("pnp",) and device not in cut]
        mapping = {net: net for net in self.core.nets()}
        lines = []
        for device in kept:
            metered = {"p1": (nets["ea"], "ea_p1"), "p2": (nets["ed"], "ed_p2"),
                       "a": (nets["nb"], "nb_sink"), "d": (nets["sg"], "sg_sink")}
            renamed = dict(mapping)
            for label, group in {**self.legs, **self.sinks}.items():
                if device in group:
                    net, meter = metered[label]
                    renamed[net] = meter
            lines += self.lines([device], renamed, f"m{len(lines)}_")
        pins = [f"vtrim{bit} trim{bit} 0 {((code >> bit) & 1) * vdd:g}" for bit in range(TRIM_BITS)]
        held = ([f"vnb {nets['nb']} 0 0", f"vea {nets['ea']} 0 0", f"voffset {nets['ea']} {nets['ed']} 0"] if pair
                else [f"vnb {nets['nb']} {nets['sg']} 0"])
        return "\n".join(["* pg mirror: pf's current forced, vref held", f"vsupply {nets['vdd']} 0 {vdd:g}", *pins,
                          f"ipg {nets['pg']} 0 dc 1u", f"vvref {nets['vref']} 0 {vref:g}", *held,
                          f"vmp1 ea_p1 {nets['ea']} 0", f"vmp2 ed_p2 {nets['ed']} 0",
                          f"vmsa {nets['nb']} nb_sink 0", f"vmsd {nets['sg']} sg_sink 0", *lines])
