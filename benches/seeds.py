import os
from pathlib import Path

from brovtmeas import largest_distance, op_route, read_table, read_values, settled_level

from .session import Session, deck, fixture, inner_net, set_code

CODES = (0, 16, 31)
RAMP = 10e-6
RECORD = 200e-6
WINDOW = 20e-6
TOLERANCE = 50e-6

vdd = float(os.environ["SIGNOFF_VDD"])
folder = Path(os.environ["SIGNOFF_DIR"])

# seeded nets, named from the top of the bench; high is the state once met at tt and code 30,
# and power_down is the state that pd leaves behind, solved here with pd at vss
SEEDS = {
    "high": {"vref": 1.1, "xdut.pg": vdd - 0.75},
    "vref_0v": {"vref": 0.0},
    "vref_1v2": {"vref": 1.2},
    "nb_vss": {"xdut.nb": 0.0},
    "nb_vdd": {"xdut.nb": vdd},
    "power_down": {"xdut.pg": vdd, "xdut.nb": 0.0, "vref": 0.0, inner_net("xoutlets.od"): 0.0, inner_net("xstart.sx"): 0.0},
}

# running vref from a supply ramp, as the part powers up, since any operating point could itself land in a wrong state
session = Session(deck("brovt seeds, supply ramp", fixture() + f"\nvdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})\n"), "seeds_ramp")
running = {}
for code in CODES:
    session.send(f"{set_code(code)}\ntran 0.2u {RECORD:g}\nwrdata ramp_{code}.txt v(vref)")
    record = read_table(folder / f"ramp_{code}.txt", ["vref"])
    running[code] = settled_level(record["x"], record["vref"], WINDOW, TOLERANCE)
session.close()

# seeded operating points
# Source stepping is off because it scales every seed towards 0 V. Dynamic gmin stepping still starts from the
# seeded nets, and any later fallback (true gmin stepping, transient op) fails the bench through op_route.
# reltol is tightened because the default lets Newton stop up to 0.8 mV short of the solution at vref.
solutions, notes = {}, []
for seed, nets in SEEDS.items():
    nodeset = ".nodeset " + " ".join(f"v({net})={volts:.4g}" for net, volts in nets.items())
    body = fixture() + f"\nvdd vdd 0 {{vdd}}\n{nodeset}\n.options srcsteps=0 itl1=1000 reltol=1e-4\n"
    session = Session(deck(f"brovt seeds, {seed}", body), f"seeds_{seed}")
    for code in CODES:
        # printing the seeded nets fails the run when one of them does not exist
        probes = " ".join(f"v({net})" for net in nets)
        text = session.send(f"{set_code(code)}\nop\nlet vref_seed = v(vref)\nlet idd_seed = -i(vdd)\n"
                            f"print vref_seed idd_seed {probes}")
        route = op_route(text)
        found = read_values(text, ["vref_seed", "idd_seed"])
        solutions[code, seed] = found["vref_seed"]
        notes.append(f"* code {code}, seed {seed}: vref {found['vref_seed']:.4f} V, idd {found['idd_seed'] * 1e6:.2f} uA, {route}")
    session.close()

distance, code, seed = largest_distance(running, solutions)
for code_now in CODES:
    print(f"* running vref at code {code_now}: {running[code_now]:.4f} V")
print("\n".join(notes))
print(f"* largest distance at code {code}, seed {seed}")
print(f"distance_mv = {distance * 1e3:.6g}")
