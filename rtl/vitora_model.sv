// =============================================================================
// vitora_model.sv   Real-number model of the vitora amplifier
// =============================================================================

`timescale 1ns / 1ps

module vitora_model (
    input  logic        clk,
    input  logic        en,
    input  logic        pol,
    input  logic        test,
    input  logic        strobe,
    input  real         vin,
    output real         vout,
    output real         vavg,
    output logic [47:0] ctl,
    output logic        pols,
    output logic        polx
);

    localparam int STATES = 8;

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------

    // Held state k settles to offset[k] + gain[k] u + square[k] u^2 +
    // cubic[k] u^3, where u is the input as the polarity multiplexer passes
    // it. The gains were measured at the given polarity, so u is vin with the
    // sign flipped when the multiplexer differs from that polarity.
    real gain   [STATES];
    real offset [STATES];
    real square [STATES];
    real cubic  [STATES];
    real tau;
    real area;
    int  polarity;

    task automatic load_parameters();
        string path;
        string line;
        string name;
        real   value;
        int    file;
        logic [34:0] found;
        logic [34:0] seen;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "vitora_model: no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "vitora_model: cannot open %s", path);
        seen = '0;

        while ($fgets(line, file) != 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "vitora_model: unreadable line in %s: %s", path, line);
            found = '0;
            for (int k = 0; k < STATES; k++) begin
                if (name == $sformatf("gain_%0d", k)) begin
                    gain[k] = value;
                    found   = 35'd1 << k;
                end else if (name == $sformatf("offset_%0d", k)) begin
                    offset[k] = value;
                    found     = 35'd1 << (k + 8);
                end else if (name == $sformatf("square_%0d", k)) begin
                    square[k] = value;
                    found     = 35'd1 << (k + 16);
                end else if (name == $sformatf("cubic_%0d", k)) begin
                    cubic[k] = value;
                    found    = 35'd1 << (k + 24);
                end
            end
            if (name == "tau") begin
                tau   = value;
                found = 35'd1 << 32;
            end else if (name == "area") begin
                area  = value;
                found = 35'd1 << 33;
            end else if (name == "polarity") begin
                polarity = int'(value);
                found    = 35'd1 << 34;
            end
            if (found == 0)
                $fatal(1, "vitora_model: unknown parameter %s in %s", name, path);
            seen |= found;
        end
        $fclose(file);

        if (seen != {35{1'b1}})
            $fatal(1, "vitora_model: parameters missing in %s (found mask %h)", path, seen);
        if (tau <= 0.0)
            $fatal(1, "vitora_model: tau must be positive in %s", path);
    endtask

    initial load_parameters();

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    vitora_seq seq (
        .clk    (clk),
        .en     (en),
        .pol    (pol),
        .test   (test),
        .strobe (strobe),
        .ctl    (ctl),
        .pols   (pols),
        .polx   (polx)
    );

    // The force switch F1 of node k closes in state k alone.
    function automatic int ring_state(logic [47:0] controls);
        for (int k = 0; k < STATES; k++)
            if (controls[k])
                return k;
        return -1;
    endfunction

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------

    // Between events the output relaxes to the held value y with the loop's
    // time constant: vout = y + deviation exp(-(t - t0) / tau). Each state
    // change adds area u to the integral of vout, as a kick of area u / tau
    // on the deviation.
    real    seconds;
    real    last_time;
    real    target;
    real    deviation;
    real    integral;
    real    mark_integral;
    real    mark_time;
    int     state;
    int     rotations;

    function automatic real input_seen(real v, logic straight, logic crossed);
        real sign;
        sign = straight ? 1.0 : (crossed ? -1.0 : 0.0);
        return (polarity != 0) ? -sign * v : sign * v;
    endfunction

    function automatic real held_value(int k, real u);
        if (k < 0)
            return 0.0;
        return offset[k] + gain[k] * u + square[k] * u * u + cubic[k] * u * u * u;
    endfunction

    // Advance the exact solution from last_time to now.
    task automatic advance();
        real span;
        real decay;
        seconds = $realtime * 1e-9;
        span = seconds - last_time;
        if (span > 0.0) begin
            decay = $exp(-span / tau);
            integral  += target * span + deviation * tau * (1.0 - decay);
            deviation *= decay;
            last_time  = seconds;
        end
        vout = target + deviation;
    endtask

    task automatic settle_to(real next_target);
        deviation = vout - next_target;
        target    = next_target;
    endtask

    initial begin
        last_time     = 0.0;
        target        = 0.0;
        deviation     = 0.0;
        integral      = 0.0;
        mark_integral = 0.0;
        mark_time     = 0.0;
        state         = -1;
        rotations     = 0;
        vout          = 0.0;
        vavg          = 0.0;
    end

    always @(clk or en or ctl or pols or polx or vin) begin : update
        int  next_state;
        real u;

        advance();
        next_state = ring_state(ctl);
        u = input_seen(vin, pols, polx);

        // en low starts the averaging afresh
        if (!en) begin
            rotations = 0;
            vavg      = 0.0;
        end

        settle_to(held_value(next_state, u));
        if (next_state != state) begin
            if (state >= 0)
                deviation += area * u / tau;

            // mean over the last two rotations, taken as state 0 starts
            if (en && next_state == 0 && state == STATES - 1) begin
                rotations++;
                if (rotations == 1) begin
                    mark_integral = integral;
                    mark_time     = seconds;
                end else if (rotations % 2 == 1) begin
                    vavg          = (integral - mark_integral) / (seconds - mark_time);
                    mark_integral = integral;
                    mark_time     = seconds;
                end
            end
            state = next_state;
        end
        vout = target + deviation;
    end

endmodule
