// =============================================================================
// seq_silent_tb.sv   A sequencer bench that prints no figure
// =============================================================================

module seq_silent_tb;
    initial $finish;
endmodule
