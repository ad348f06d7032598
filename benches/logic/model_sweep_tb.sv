// =============================================================================
// model_sweep_tb.sv   Average output of the model over an input sweep
// =============================================================================

`timescale 1ns / 1ps

module model_sweep_tb;

    localparam real PERIOD = 15625.0;

    logic        clk    = 1'b0;
    logic        en     = 1'b0;
    logic        pol    = 1'b0;
    logic        test   = 1'b0;
    logic        strobe = 1'b0;
    real         vin;
    real         vout;
    real         vavg;
    logic [47:0] ctl;
    logic        pols;
    logic        polx;

    real vin_first;
    real vin_step;
    int  points;

    vitora_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("vin_first=%f", vin_first) || !$value$plusargs("vin_step=%f", vin_step)
                || !$value$plusargs("points=%d", points))
            $fatal(1, "model_sweep_tb: give +vin_first=, +vin_step= and +points=");
        if (points < 1)
            $fatal(1, "model_sweep_tb: points must be at least 1");
        pol = $test$plusargs("pol");
        vin = vin_first;

        // release and two hold clocks
        #(2 * PERIOD) en = 1'b1;
        repeat (2) @(posedge clk);

        // Six rotations at each input hold at least one whole two-rotation
        // average that starts after the step.
        for (int k = 0; k < points; k++) begin
            vin = vin_first + k * vin_step;
            repeat (6 * 8) @(posedge clk);
            $display("model_point %0d %.12e %.12e", k, vin, vavg);
        end
        $finish;
    end

endmodule
