// =============================================================================
// seq_reset_tb.sv   Reset test of the sequencer: no unknown output
// =============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 15625.0;

    logic        clk    = 1'b0;
    logic        en;
    logic        pol    = 1'b1;
    logic        test   = 1'b0;
    logic        strobe = 1'b0;
    logic [47:0] ctl;
    logic        pols;
    logic        polx;

    int unknown = 0;
    int checks  = 0;

    vitora_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(string when);
        logic [49:0] outputs;
        outputs = {ctl, pols, polx};
        checks++;
        for (int bit_index = 0; bit_index < 50; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("unknown output bit %0d %s", bit_index, when);
            end
    endtask

    // Every register and en itself start unknown. en driven low must set
    // every output, without the clock, and rotation must keep them known.
    initial begin
        #1 en = 1'b0;
        #100;
        check("with en low, before any clock edge");
        #(3 * PERIOD);
        check("with en low, after three clocks");
        en = 1'b1;
        repeat (24) begin
            @(posedge clk);
            #(PERIOD / 4);
            check("while rotating");
        end
        test = 1'b1;
        repeat (4) @(posedge clk);
        strobe = 1'b1;
        #100 strobe = 1'b0;
        repeat (4) begin
            @(posedge clk);
            #(PERIOD / 4);
            check("in test mode");
        end
        en = 1'b0;
        #100;
        check("after en falls");
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
