// =============================================================================
// vitora_seq.sv   Ring state sequencer of the vitora amplifier
// =============================================================================

module vitora_seq (
    input  logic        clk,
    input  logic        en,
    input  logic        pol,
    input  logic        test,
    input  logic        strobe,
    output logic [47:0] ctl,
    output logic        pols,
    output logic        polx
);

    // Node offset of each switch type, in the order f1 sp s1 s2 f2 sn
    localparam int TYPES = 6;

    function automatic int offset(int switch_type);
        case (switch_type)
            2:       return 3;
            3:       return 4;
            4, 5:    return 7;
            default: return 0;
        endcase
    endfunction

    logic [2:0] state;
    logic [7:0] onehot;
    logic [2:0] start;
    logic [1:0] pol_sync;
    logic [1:0] test_sync;
    logic [2:0] strobe_sync;
    logic       strobe_toggle;
    logic       pol_q;

    // -------------------------------------------------------------------------
    // Strobe toggle
    // -------------------------------------------------------------------------

    // Clocked by the strobe itself, so a strobe shorter than a clock period
    // is still counted once.
    always_ff @(posedge strobe or negedge en)
        if (!en) strobe_toggle <= 1'b0;
        else     strobe_toggle <= ~strobe_toggle;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            start       <= '0;
            pol_sync    <= '0;
            test_sync   <= '0;
            strobe_sync <= '0;
        end else begin
            start       <= {start[1:0], 1'b1};
            pol_sync    <= {pol_sync[0], pol};
            test_sync   <= {test_sync[0], test};
            strobe_sync <= {strobe_sync[1:0], strobe_toggle};
        end

    // -------------------------------------------------------------------------
    // State counter and one-hot lines
    // -------------------------------------------------------------------------

    logic       running;
    logic       holding;
    logic       step;
    logic       advance;
    logic [2:0] state_next;
    logic       boundary;

    assign running    = start[2];
    assign holding    = test_sync[1];
    assign step       = strobe_sync[2] ^ strobe_sync[1];
    assign advance    = running && (holding ? step : 1'b1);
    assign state_next = advance ? state + 3'd1 : state;
    assign boundary   = advance && (state == 3'd7);

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            state  <= '0;
            onehot <= 8'b0000_0001;
        end else begin
            state  <= state_next;
            onehot <= 8'b0000_0001 << state_next;
        end

    // -------------------------------------------------------------------------
    // Polarity
    // -------------------------------------------------------------------------

    // Loaded every clock until rotation starts, so the first rotation already
    // has the pin's polarity; after that only at a rotation boundary, or at
    // every clock in test mode.
    always_ff @(posedge clk or negedge en)
        if (!en)                               pol_q <= 1'b0;
        else if (!running || holding || boundary) pol_q <= pol_sync[1];

    assign pols = ~pol_q;
    assign polx = pol_q;

    // -------------------------------------------------------------------------
    // Switch controls
    // -------------------------------------------------------------------------

    // Switch of type t at node j closes in state (j - offset) mod 8.
    always_comb
        for (int t = 0; t < TYPES; t++)
            for (int j = 0; j < 8; j++)
                ctl[8 * t + j] = onehot[(j - offset(t) + 8) % 8];

endmodule
