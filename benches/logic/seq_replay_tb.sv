// =============================================================================
// seq_replay_tb.sv   Sequencer RTL replaying a stimulus file
// =============================================================================

`timescale 1ps / 1ps

module seq_replay_tb;

    logic        clk;
    logic        en;
    logic        pol;
    logic        test;
    logic        strobe;
    logic [47:0] ctl;
    logic        pols;
    logic        polx;

    vitora_seq dut (.*);

    string  stimulus_path;
    string  samples_path;
    integer stimulus_file;
    integer samples_file;
    longint at;
    logic   [4:0] pins;
    integer sample;
    int     lines = 0;

    // Each line is: time in ps, the pins clk en pol test strobe as five bits,
    // and 1 to write the outputs at that time instead of setting the pins.
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)
            || !$value$plusargs("samples=%s", samples_path))
            $fatal(1, "give +stimulus=FILE and +samples=FILE");
        stimulus_file = $fopen(stimulus_path, "r");
        samples_file  = $fopen(samples_path, "w");
        if (stimulus_file == 0 || samples_file == 0)
            $fatal(1, "cannot open the stimulus or the samples file");

        // The first line is applied 1 ps in, so that en falling from unknown
        // is an edge that the asynchronous reset sees.
        #1;
        while ($fscanf(stimulus_file, "%d %b %d", at, pins, sample) == 3) begin
            lines++;
            if (at > $time) #(at - $time);
            if (sample) $fdisplay(samples_file, "%0d %b", at, {polx, pols, ctl});
            else        {clk, en, pol, test, strobe} = pins;
        end
        if (!$feof(stimulus_file))
            $fatal(1, "unreadable stimulus line after line %0d", lines);
        $fclose(samples_file);
        $display("stimulus_lines = %0d", lines);
        $finish;
    end

endmodule
