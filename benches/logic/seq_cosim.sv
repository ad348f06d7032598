// =============================================================================
// seq_cosim.sv   Sequencer RTL as an ngspice co-simulation
// =============================================================================

`timescale 1ns / 1ps

module seq_cosim (
    input  logic        clk,
    input  logic        en,
    input  logic        pol,
    input  logic        test,
    input  logic        strobe,
    output logic [31:0] ctl_low,
    output logic [17:0] ctl_high
);

    logic        en_late;
    logic [47:0] ctl;
    logic        pols;
    logic        polx;

    // en is low from time zero and has no edge there, so the RTL sees a copy
    // delayed by 1 ns and its asynchronous reset fires at power-up.
    assign #1 en_late = en;

    vitora_seq seq (
        .clk    (clk),
        .en     (en_late),
        .pol    (pol),
        .test   (test),
        .strobe (strobe),
        .ctl    (ctl),
        .pols   (pols),
        .polx   (polx)
    );

    // The ngspice shim passes at most 32 bits per port.
    assign ctl_low  = ctl[31:0];
    assign ctl_high = {polx, pols, ctl[47:32]};

endmodule
