// imshift_iso: isolation clamp, X = A & EN, A and EN in the VDDH domain
`timescale 1ns / 1ps

module imshift_iso (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDH,
    inout VSS,
`endif
    input A,
    input EN,
    output X
);
    assign X = A & EN;
endmodule
