// imshift_std: standard cross-coupled level-up shifter, X = A
`timescale 1ns / 1ps

module imshift_std (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDH,
    inout VSS,
`endif
    input A,
    output X
);
    assign X = A;
endmodule
