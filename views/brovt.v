// the supplies are behind USE_POWER_PINS, as in the kit's SRAM macros, because synthesis
// and routing leave them out and lvs and power-aware simulation define it
// vsi is a ground, tied to vss at the level above

// synthesis would flatten an empty module away, so the stub is marked as a black box
(* blackbox *)
module brovt (
`ifdef USE_POWER_PINS
    inout  vdd,
    inout  vss,
    inout  vsi,
`endif
    output vref,
    input  trim0,
    input  trim1,
    input  trim2,
    input  trim3,
    input  trim4,
    inout  isink1,
    inout  isink2,
    input  pd
);
endmodule
