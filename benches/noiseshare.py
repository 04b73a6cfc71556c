import os
import re
from pathlib import Path

from brovtmeas import MeasureError
from brovtmeas.noise import noise_shares, read_noise

from .session import Session, deck, fixture, netlist_text

FREQUENCY = 10e3
RAW = "noiseshare.raw"
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def noise_by_role():
    """Output noise density at vref at 10 kHz in uV/rtHz, and (role, share of the output noise power), largest first."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    # klu returns wrong noise densities, so the deck keeps the sparse solver
    body = fixture(trim_sources=False) + "\nvdd vdd 0 dc {vdd} ac 1\n.options sparse\n"
    (folder / RAW).unlink(missing_ok=True)

    session = Session(deck("brovt noise by role", body), "noiseshare")
    found = session.send("op")
    analysed = [float(value) for value in TEMP_LINE.findall(found)]
    if not analysed or any(abs(value - temp) > 1e-6 for value in analysed):
        raise MeasureError(f"operating point at TEMP {analysed}, expected {temp:g} C")
    # the sweep of benches/noise.sp, with one point per summary so that ngspice keeps each device's part
    session.send(f"noise v(vref) vdd dec 20 10 1meg 1\nsetplot noise1\nset filetype=ascii\nwrite {RAW}")
    session.close()

    total, contributions = read_noise(folder / RAW, FREQUENCY)
    return total * 1e6, noise_shares(contributions, netlist_text(body))
