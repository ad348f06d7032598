// =============================================================================
// model_tb.sv   Average gain of the real-number model at two inputs
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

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

    real vin_high;
    real vin_low;
    real out_high;
    real out_low;

    vitora_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("vin_high=%f", vin_high) || !$value$plusargs("vin_low=%f", vin_low))
            $fatal(1, "model_tb: give +vin_high= and +vin_low=");
        pol = $test$plusargs("pol");
        vin = vin_high;

        // release, two hold clocks, then rotations in pairs
        #(2 * PERIOD) en = 1'b1;
        repeat (2 + 6 * 8) @(posedge clk);
        out_high = vavg;

        vin = vin_low;
        repeat (6 * 8) @(posedge clk);
        out_low = vavg;

        $display("model_out_high = %.12e", out_high);
        $display("model_out_low = %.12e", out_low);
        $display("model_gain = %.12e", (out_high - out_low) / (vin_high - vin_low));
        $finish;
    end

endmodule
