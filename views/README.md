# Views of brovt

brovt is handed to an integrator as its GDS (build/layout/brovt.gds), its SPICE subcircuit (cells/brovt.spice with the blocks it instantiates) and the three views in this folder. Every view lists the ports in the order of the subcircuit.

| File | Used by | Source |
|---|---|---|
| brovt.lef | placement and routing | written by views/lef.py from the GDS (`make views`) |
| brovt.v | a digital top level | hand-written stub |
| brovt.sym | an xschem schematic | hand-written symbol |

## Pins

| Pin | LEF direction and use | Verilog |
|---|---|---|
| vdd | INOUT POWER | inout, under USE_POWER_PINS |
| vss | INOUT GROUND | inout, under USE_POWER_PINS |
| vsi | INOUT GROUND | inout, under USE_POWER_PINS |
| vref | OUTPUT ANALOG | output |
| trim0 to trim4 | INPUT SIGNAL | input |
| isink1, isink2 | INOUT ANALOG | inout |
| pd | INPUT SIGNAL | input |

vsi is the return of the start-up injector and is tied to vss at the level above.

## LEF abstract

Each pin is the met3 under its port's label: vdd and vss are the rails along the cell's top and bottom edges, and the other ports are pads on the side edges. Every metal layer that the cell uses (li1 to met4) is one obstruction over the whole cell, less a clearance of one spacing around each pin, so a router reaches the pins only from outside the cell and runs no wire over the reference but on met5, which is left free.

The committed brovt.lef must equal the one that `make views` builds (signoff's rebuilt check), so after every change of the layout it is rebuilt and copied here. views/lef.py takes any drawn cell with its ports labelled on metal, for example `make build/views/core.lef`.

## Verilog stub

The supplies are behind the USE_POWER_PINS guard, as in the kit's SRAM macros. The module is marked as a black box because synthesis would otherwise flatten the empty module away.

## xschem symbol

The symbol is a primitive, so it netlists as one instance line (`x1 vdd vss vsi vref trim0 ... pd brovt`) and the testbench must include the subcircuit's SPICE files. tests/cases/xschemrc shows the library path that finds it.
