from brovtmeas import MeasureError
from brovtmeas.checks import scalar


def least_margin(devices):
    if not devices:
        raise MeasureError("no devices given")

    # ngspice reports pmos vds and vdsat as negative
    margins = []
    for name, entry in devices.items():
        try:
            vds, vdsat = entry
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: expected (vds, vdsat), got {entry!r}") from None
        vds = scalar(vds, f"{name} vds")
        vdsat = scalar(vdsat, f"{name} vdsat")
        if vds * vdsat < 0:
            raise MeasureError(f"{name}: vds {vds:g} V and vdsat {vdsat:g} V have opposite signs")
        margins.append((abs(vds) - abs(vdsat), name))

    return min(margins, key=lambda item: item[0])
