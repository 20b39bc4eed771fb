// imshift_tap: tap and fill slice, no logic
`timescale 1ns / 1ps

module imshift_tap (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDH,
    inout VSS
`endif
);
endmodule
