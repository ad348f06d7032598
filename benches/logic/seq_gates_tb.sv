// =============================================================================
// seq_gates_tb.sv   Gate netlist of the sequencer against its RTL
// =============================================================================

`timescale 1ns / 1ps

module seq_gates_tb;

    localparam real PERIOD   = 15625.0;
    localparam int  EPISODES = 16;

    logic        clk    = 1'b0;
    logic        en;
    logic        pol    = 1'b0;
    logic        test   = 1'b0;
    logic        strobe = 1'b0;
    logic [47:0] ctl_rtl,  ctl_gates;
    logic        pols_rtl, pols_gates;
    logic        polx_rtl, polx_gates;

    integer seed       = 20240611;
    int     mismatches = 0;
    int     checks     = 0;

    vitora_seq rtl (
        .clk, .en, .pol, .test, .strobe,
        .ctl(ctl_rtl), .pols(pols_rtl), .polx(polx_rtl)
    );

    vitora_seq_gates gates (
        .clk, .en, .pol, .test, .strobe,
        .ctl(ctl_gates), .pols(pols_gates), .polx(polx_gates)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Comparison
    // -------------------------------------------------------------------------

    task automatic compare(string when);
        logic [49:0] expected, seen;
        expected = {polx_rtl, pols_rtl, ctl_rtl};
        seen     = {polx_gates, pols_gates, ctl_gates};
        checks++;
        for (int bit_index = 0; bit_index < 50; bit_index++)
            if (seen[bit_index] !== expected[bit_index]) begin
                mismatches++;
                if (mismatches <= 20)
                    $display("mismatch on output bit %0d at %0.1f ns %s: rtl %b, gates %b",
                             bit_index, $realtime, when, expected[bit_index], seen[bit_index]);
            end
    endtask

    // Once a clock, a quarter period before the next rising edge
    always @(posedge clk) begin
        #(PERIOD * 3 / 4);
        compare("before a rising edge");
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // A phase inside one clock period that keeps 100 ns away from both edges,
    // so that the zero-delay models never see an input change on a clock edge.
    function automatic real phase();
        int step;
        step = $unsigned($random(seed)) % (int'(PERIOD / 2) - 200);
        return 100.0 + step + (($random(seed) & 1) ? PERIOD / 2 : 0.0);
    endfunction

    function automatic int pick(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic pulse_strobe();
        #(phase());
        strobe = 1'b1;
        #(pick(20, 3 * int'(PERIOD)));
        strobe = 1'b0;
    endtask

    task automatic rotate(int count);
        repeat (count) begin
            @(posedge clk);
            if (pick(0, 9) == 0) begin
                #(phase());
                pol = ~pol;
            end
        end
    endtask

    task automatic hold_and_step(int strobes);
        @(posedge clk);
        #(phase());
        test = 1'b1;
        clocks(3);
        repeat (strobes) begin
            pulse_strobe();
            if (pick(0, 3) == 0) begin
                #(phase());
                pol = ~pol;
            end
            clocks(pick(3, 6));
        end
        @(posedge clk);
        #(phase());
        test = 1'b0;
    endtask

    initial begin
        #1 en = 1'b0;
        clocks(2);
        for (int episode = 0; episode < EPISODES; episode++) begin
            @(posedge clk);
            #(phase());
            pol = pick(0, 1);
            @(posedge clk);
            #(phase());
            en = 1'b1;
            rotate(pick(12, 40));
            if (pick(0, 1)) pulse_strobe();
            hold_and_step(pick(1, 6));
            rotate(pick(4, 20));

            // en drops at a random clock phase and resets at once
            @(posedge clk);
            #(phase());
            en = 1'b0;
            #10;
            compare("10 ns after en fell");
            clocks(pick(1, 3));
        end
        $display("gate_checks = %0d", checks);
        $display("gate_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
