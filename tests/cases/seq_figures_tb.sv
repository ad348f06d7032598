// =============================================================================
// seq_figures_tb.sv   A sequencer bench that prints set figures
// =============================================================================

module seq_figures_tb;

    initial begin
        if ($test$plusargs("garbled")) begin
            $display("checks = 12");
            $display("failures = 0x");
        end else if ($test$plusargs("no_checks")) begin
            $display("checks = 0");
            $display("failures = 0");
        end else if ($test$plusargs("twice")) begin
            $display("checks = 12");
            $display("failures = 0");
            $display("failures = 0");
        end else if ($test$plusargs("fatal")) begin
            $display("checks = 12");
            $display("failures = 0");
            $fatal(1, "parameter file incomplete");
        end else begin
            $display("checks = 12");
            $display("failures = 3");
        end
        $finish;
    end

endmodule
