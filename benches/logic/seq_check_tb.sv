// =============================================================================
// seq_check_tb.sv   Self-checking bench of the sequencer and its model
// =============================================================================

`timescale 1ns / 1ps

module seq_check_tb;

    localparam real PERIOD  = 15625.0;
    localparam real VIN     = 10e-3;
    localparam real GAIN    = 7.0;
    localparam int  STROBES = 1000;

    logic        clk    = 1'b0;
    logic        en;
    logic        pol    = 1'b0;
    logic        test   = 1'b0;
    logic        strobe = 1'b0;
    real         vin    = VIN;
    real         vout;
    real         vavg;
    logic [47:0] ctl,  model_ctl;
    logic        pols, model_pols;
    logic        polx, model_polx;

    integer seed     = 20240611;
    int     failures = 0;
    int     checks   = 0;
    int     edges    = 0;
    bit     lockstep = 1'b1;
    bit     watching = 1'b0;
    int     illegal  = 0;

    // Register values forced by start_from
    logic [2:0] forced_state, forced_start, forced_strobe_sync;
    logic [7:0] forced_onehot;
    logic [1:0] forced_pol_sync, forced_test_sync;
    logic       forced_toggle, forced_pol;

    vitora_seq dut (.clk, .en, .pol, .test, .strobe, .ctl, .pols, .polx);

    // The model is held in reset while the RTL is forced out of step.
    logic model_en;
    assign model_en = en & lockstep;

    vitora_model model (
        .clk, .en(model_en), .pol, .test, .strobe, .vin, .vout, .vavg,
        .ctl(model_ctl), .pols(model_pols), .polx(model_polx)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) edges++;

    // =========================================================================
    // Checks
    // =========================================================================

    task automatic check(bit pass, string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("failed at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Node offset of each switch type, in the order f1 sp s1 s2 f2 sn
    function automatic int offset(int switch_type);
        case (switch_type)
            2:       return 3;
            3:       return 4;
            4, 5:    return 7;
            default: return 0;
        endcase
    endfunction

    // Switch of type t closed at node k + offset in state k
    function automatic logic [47:0] controls(int state);
        logic [47:0] lines;
        lines = '0;
        for (int t = 0; t < 6; t++)
            lines[8 * t + (state + offset(t)) % 8] = 1'b1;
        return lines;
    endfunction

    logic [47:0] closed [8];

    initial
        for (int k = 0; k < 8; k++)
            closed[k] = controls(k);

    // The state whose controls are set, or -1 for any other pattern
    function automatic int state_of(logic [47:0] lines);
        for (int k = 0; k < 8; k++)
            if (lines === closed[k]) return k;
        return -1;
    endfunction

    function automatic bit adjacent(logic [47:0] lines);
        return (lines[7:0] & {lines[6:0], lines[7]}) != 8'b0;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int state_now();
        return state_of(ctl);
    endfunction

    function automatic int ahead(int state, int steps);
        return (state + steps) % 8;
    endfunction

    // The model must give the RTL's outputs at every falling edge.
    always @(negedge clk)
        if (lockstep)
            check(model_ctl === ctl && model_pols === pols && model_polx === polx,
                  "model's controls or polarity differ from the RTL's");

    // Controls that are not one state's, or that close adjacent lines
    always @(ctl)
        if (watching && (state_of(ctl) < 0 || adjacent(ctl)))
            illegal++;

    // =========================================================================
    // Stimulus
    // =========================================================================

    function automatic int pick(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // A phase within a period, 100 ns clear of both clock edges
    function automatic real clear_phase();
        int step;
        step = $unsigned($random(seed)) % (int'(PERIOD / 2) - 200);
        return 100.0 + step + (($random(seed) & 1) ? PERIOD / 2 : 0.0);
    endfunction

    // Any phase within a period, to the picosecond
    function automatic real any_phase();
        return ($unsigned($random(seed)) % int'(PERIOD * 1000.0)) / 1000.0;
    endfunction

    task automatic after_edges(int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic release_with(logic level);
        en = 1'b0;
        #1 lockstep = 1'b1;
        pol = level;
        repeat (2) @(posedge clk);
        #(clear_phase());
        en = 1'b1;
    endtask

    task automatic pulse(real width);
        strobe = 1'b1;
        #(width);
        strobe = 1'b0;
    endtask

    function automatic real strobe_width();
        case (pick(0, 2))
            0:       return 20.0;
            1:       return PERIOD / 2;
            default: return 3 * PERIOD;
        endcase
    endfunction

    // =========================================================================
    // Release and first rotations
    // =========================================================================

    // The state holds at 0 for two clocks, then the polarity is loaded and
    // the first rotation starts at the third rising edge after release.
    // The model's average is taken at every second rotation boundary, so
    // from the 27th edge on it spans two rotations after release.
    task automatic first_rotations(logic level);
        int  expected;
        bit  loaded;
        real wanted;
        release_with(level);
        for (int count = 1; count <= 36; count++) begin
            after_edges(1);
            expected = count < 3 ? 0 : (count - 3) % 8;
            loaded   = count >= 3 ? level : 1'b0;
            check(state_now() == expected,
                  $sformatf("state %0d, expected %0d, %0d clocks after release with pol %0d",
                            state_now(), expected, count, level));
            check(polx === loaded && pols === !loaded,
                  $sformatf("polx %b pols %b, expected %0d and %0d, %0d clocks after release",
                            polx, pols, loaded, !loaded, count));

            // The model's output is brought up to date at each clock edge, so
            // it is read a nanosecond after the falling edge.
            @(negedge clk);
            #1;
            check(state_now() == expected, "controls changed between rising edges");
            wanted = (loaded ? -GAIN : GAIN) * VIN;
            check(magnitude(vout - wanted) < 0.01 * GAIN * VIN,
                  $sformatf("model output %g V, expected %g V, %0d clocks after release",
                            vout, wanted, count));
            if (count >= 27)
                check(magnitude(vavg - wanted) < 0.01 * GAIN * VIN,
                      $sformatf("model average %g V, expected %g V, %0d clocks after release",
                                vavg, wanted, count));
        end
    endtask

    // =========================================================================
    // Reset at any clock phase
    // =========================================================================

    task automatic reset_at(int phase_case);
        string label;
        release_with(pick(0, 1));
        after_edges(pick(4, 30));

        // Cases 0 and 1 fall in the time step of a rising edge, after and
        // before clk itself rises.
        case (phase_case)
            0: begin label = "at a rising edge, after clk"; @(posedge clk); end
            1: begin label = "at a rising edge, before clk"; @(posedge clk); #(PERIOD); end
            2: begin label = "1 ns after a rising edge"; @(posedge clk); #1; end
            3: begin label = "1 ns before a rising edge"; @(posedge clk); #(PERIOD - 1); end
            4: begin label = "at a falling edge"; @(negedge clk); end
            5: begin label = "a quarter period after"; @(posedge clk); #(PERIOD / 4); end
            6: begin label = "three quarters after"; @(posedge clk); #(PERIOD * 3 / 4); end
            default: begin label = "at a random phase"; @(posedge clk); #(any_phase()); end
        endcase
        en = 1'b0;

        #0.001;
        check(ctl === controls(0) && pols === 1'b1 && polx === 1'b0,
              $sformatf("state %0d, polx %b 1 ps after en fell %s", state_now(), polx, label));
        check(model_ctl === controls(0) && model_pols === 1'b1 && model_polx === 1'b0,
              $sformatf("model not reset 1 ps after en fell %s", label));
        for (int count = 1; count <= 2; count++) begin
            after_edges(1);
            check(ctl === controls(0) && polx === 1'b0,
                  $sformatf("state %0d %0d clocks after en fell %s", state_now(), count, label));
        end
    endtask

    // =========================================================================
    // Start from any register value
    // =========================================================================

    // The registers are forced without reset, with en high and the clock
    // running; a released variable keeps its forced value until the next
    // clock edge.
    task automatic start_from(int state, int lines);
        string label;
        label = $sformatf("state %0d one-hot %b", state, lines[7:0]);
        forced_state       = state;
        forced_onehot      = lines;
        forced_start       = $random(seed);
        forced_pol_sync    = $random(seed);
        forced_test_sync   = $random(seed);
        forced_strobe_sync = $random(seed);
        forced_toggle      = $random(seed);
        forced_pol         = $random(seed);

        @(negedge clk);
        lockstep = 1'b0;
        force dut.state         = forced_state;
        force dut.onehot        = forced_onehot;
        force dut.start         = forced_start;
        force dut.pol_sync      = forced_pol_sync;
        force dut.test_sync     = forced_test_sync;
        force dut.strobe_sync   = forced_strobe_sync;
        force dut.strobe_toggle = forced_toggle;
        force dut.pol_q         = forced_pol;
        #1;
        release dut.state;
        release dut.onehot;
        release dut.start;
        release dut.pol_sync;
        release dut.test_sync;
        release dut.strobe_sync;
        release dut.strobe_toggle;
        release dut.pol_q;

        after_edges(1);
        check(state_now() >= 0 && !adjacent(ctl),
              $sformatf("controls %h not legal one clock after a start from %s", ctl, label));
        illegal  = 0;
        watching = 1'b1;
        after_edges(8);
        watching = 1'b0;
        check(illegal == 0,
              $sformatf("%0d illegal or adjacent controls within 8 clocks of a start from %s",
                        illegal, label));
    endtask

    // =========================================================================
    // Test mode and strobes
    // =========================================================================

    // test passes two synchronising flip-flops, so the state steps twice
    // more and then holds.
    task automatic enter_test();
        int origin;
        @(posedge clk);
        #(clear_phase());
        origin = state_now();
        test   = 1'b1;
        after_edges(3);
        check(state_now() == ahead(origin, 2),
              $sformatf("state %0d, expected %0d, 3 clocks after test rose", state_now(),
                        ahead(origin, 2)));
    endtask

    task automatic leave_test();
        @(posedge clk);
        #(clear_phase());
        test = 1'b0;
        after_edges(3);
    endtask

    task automatic hold(int count);
        int held;
        held = state_now();
        for (int clock = 1; clock <= count; clock++) begin
            after_edges(1);
            check(state_now() == held,
                  $sformatf("state %0d, held %0d, %0d clocks into test mode", state_now(), held,
                            clock));
        end
    endtask

    // Strobes keep the plan's spacing: the next one rises at least three
    // clocks after this one.
    task automatic strobe_steps(int count);
        int  origin;
        real phase, width;
        for (int index = 0; index < count; index++) begin
            origin = state_now();
            phase  = any_phase();
            width  = strobe_width();
            @(posedge clk);
            #(phase);
            pulse(width);
            after_edges(3);
            check(state_now() == ahead(origin, 1),
                  $sformatf("state %0d, expected %0d, after a %0.1f ns strobe at phase %0.3f ns",
                            state_now(), ahead(origin, 1), width, phase));
        end
    endtask

    // With test low every clock steps once, strobe or not.
    task automatic strobes_running(int count);
        int origin, start;
        real width;
        for (int index = 0; index < count; index++) begin
            after_edges(1);
            origin = state_now();
            start  = edges;
            width  = strobe_width();
            #(any_phase());
            pulse(width);
            after_edges(pick(1, 4));
            check(state_now() == ahead(origin, edges - start),
                  $sformatf("state %0d, expected %0d, after a %0.1f ns strobe with test low",
                            state_now(), ahead(origin, edges - start), width));
        end
    endtask

    // A strobe with test low, a clock or more before test rises, gives no
    // step once test mode holds.
    task automatic strobe_before_test();
        int  origin;
        real width;
        width = strobe_width();
        @(posedge clk);
        #(clear_phase());
        fork
            pulse(width);
            begin
                #(PERIOD * (1.0 + pick(0, 1000) / 2000.0));
                origin = state_now();
                test   = 1'b1;
            end
        join
        after_edges(4);
        check(state_now() == ahead(origin, 2),
              $sformatf("state %0d, expected %0d, with a %0.1f ns strobe a clock before test rose",
                        state_now(), ahead(origin, 2), width));
        hold(4);
        leave_test();
    endtask

    // A strobe soon after test rises is counted once, on top of the two
    // steps that test's synchroniser lets through.
    task automatic strobe_after_test(real delay);
        int origin;
        @(posedge clk);
        #(clear_phase());
        origin = state_now();
        test   = 1'b1;
        #(delay);
        pulse(20.0);
        after_edges(5);
        check(state_now() == ahead(origin, 3),
              $sformatf("state %0d, expected %0d, with a strobe %0.1f ns after test rose",
                        state_now(), ahead(origin, 3), delay));
        hold(4);
        leave_test();
    endtask

    // =========================================================================
    // Polarity while running
    // =========================================================================

    // Counted in rising edges after the change: at a rotation boundary,
    // edge 3 to 10, when rotating; at edge 3 in test mode.
    task automatic pol_change(bit holding);
        int  count;
        real wanted;
        @(posedge clk);
        #(clear_phase());
        pol = ~pol;
        count = 0;
        do begin
            after_edges(1);
            count++;
        end while (polx !== pol && count < 12);

        if (holding)
            check(count == 3 && pols === !polx,
                  $sformatf("pol applied %0d clocks after its edge in test mode", count));
        else
            check(count >= 3 && count <= 10 && state_now() == 0 && pols === !polx,
                  $sformatf("pol applied %0d clocks after its edge, in state %0d", count,
                            state_now()));

        @(negedge clk);
        #1;
        wanted = (polx ? -GAIN : GAIN) * VIN;
        check(magnitude(vout - wanted) < 0.01 * GAIN * VIN,
              $sformatf("model output %g V, expected %g V, after a pol change", vout, wanted));
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        #1 en = 1'b0;

        first_rotations(1'b0);
        first_rotations(1'b1);
        // en falls after a random count of clocks, at any state and any
        // count of rotations
        for (int index = 0; index < 16; index++) begin
            first_rotations(pick(0, 1));
            after_edges(pick(1, 12));
        end

        for (int phase_case = 0; phase_case < 16; phase_case++)
            reset_at(phase_case);

        release_with(pick(0, 1));
        after_edges(pick(4, 12));
        enter_test();
        hold(64);
        strobe_steps(STROBES);
        leave_test();
        strobes_running(200);
        for (int index = 0; index < 20; index++)
            strobe_before_test();
        for (int index = 0; index < 20; index++)
            strobe_after_test(1000.0);
        for (int index = 0; index < 20; index++)
            strobe_after_test(3 * PERIOD);

        release_with(pick(0, 1));
        after_edges(4);
        for (int index = 0; index < 40; index++) begin
            pol_change(1'b0);
            after_edges(pick(0, 8));
        end
        enter_test();
        for (int index = 0; index < 20; index++) begin
            pol_change(1'b1);
            after_edges(pick(0, 3));
        end
        leave_test();

        release_with(pick(0, 1));
        after_edges(4);
        for (int state = 0; state < 8; state++)
            for (int lines = 0; lines < 256; lines++)
                start_from(state, lines);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
