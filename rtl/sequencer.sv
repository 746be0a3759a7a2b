// ============================================================================
// sequencer.sv          Hop-and-chop sequencer for the Jaspur buck
// ============================================================================

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] hop_sel,
    input  logic       chop_en,
    output logic [7:0] code,
    output logic       up,
    output logic [1:0] sc,
    output logic       chop,
    output logic       run
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [22:0] LFSR_SEED   = 23'h5a3c96;
    localparam int          HOLDOFF     = 64;
    localparam int          LFSR_STEPS  = 5;

    function automatic logic [7:0] code_of(input logic [4:0] n);
        // K/N with K = 2448, rounded
        case (n)
            5'd15:   code_of = 8'd163;
            5'd17:   code_of = 8'd144;
            5'd18:   code_of = 8'd136;
            default: code_of = 8'd153;
        endcase
    endfunction

    // x^23 + x^18 + 1, several steps per cycle in parallel form
    function automatic logic [22:0] lfsr_advance(input logic [22:0] state);
        logic [22:0] s;
        s = state;
        for (int i = 0; i < LFSR_STEPS; i++)
            s = {s[21:0], s[22] ^ s[17]};
        return s;
    endfunction

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------

    logic en_meta, en_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {en_sync, en_meta} <= 2'b00;
        else        {en_sync, en_meta} <= {en_meta, en};

    // ------------------------------------------------------------------------
    // Period counter
    // ------------------------------------------------------------------------

    logic [4:0] count;
    logic [4:0] period;
    logic       cycle_end;

    assign cycle_end = (count == period - 5'd1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)         count <= 5'd0;
        else if (cycle_end) count <= 5'd0;
        else                count <= count + 5'd1;

    // ------------------------------------------------------------------------
    // Next period and chop draw
    // ------------------------------------------------------------------------

    logic [22:0] lfsr;
    logic [22:0] lfsr_next;
    logic [4:0]  period_next;
    logic [1:0]  pick;
    logic [4:0]  others [3];

    assign lfsr_next = lfsr_advance(lfsr);

    // 16 draws over three bins give 6, 5 and 5, uniform within 1/16
    assign pick = 2'((lfsr_next[3:0] * 3) >> 4);

    always_comb begin
        others[0] = 5'd15;
        others[1] = 5'd16;
        others[2] = 5'd17;
        if (period == 5'd15)      others[0] = 5'd18;
        else if (period == 5'd16) others[1] = 5'd18;
        else if (period == 5'd17) others[2] = 5'd18;

        case (hop_sel)
            2'b00:   period_next = 5'd16;
            2'b01:   period_next = (period == 5'd15) ? 5'd16 : 5'd15;
            default: period_next = others[pick];
        endcase
    end

    // ------------------------------------------------------------------------
    // Cycle-rate clock
    // ------------------------------------------------------------------------

    // The cycle-rate registers load only at the cycle end, so their clock is
    // gated there to spare the 256 MHz clock power. Synthesis takes the kit's
    // latch-based gate; simulation uses its behavioural equivalent.
    logic cycle_clk;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 cycle_gate (.CLK(clk), .GATE(cycle_end), .GCLK(cycle_clk));
`else
    logic gate_open;

    always_latch
        if (!clk) gate_open = cycle_end;

    assign cycle_clk = clk & gate_open;
`endif

    // ------------------------------------------------------------------------
    // Cycle-rate registers
    // ------------------------------------------------------------------------

    logic [6:0] holdoff;
    logic       chop_ready;

    assign chop_ready = (holdoff == 7'(HOLDOFF));

    always_ff @(posedge cycle_clk or negedge rst_n)
        if (!rst_n) begin
            lfsr    <= LFSR_SEED;
            period  <= 5'd16;
            code    <= code_of(5'd16);
            chop    <= 1'b0;
            run     <= 1'b0;
            holdoff <= 7'd0;
        end else begin
            lfsr    <= lfsr_next;
            period  <= period_next;
            code    <= code_of(period_next);
            run     <= en_sync;
            chop    <= chop_en && chop_ready && run && en_sync && lfsr_next[4];
            if (!run || !en_sync) holdoff <= 7'd0;
            else if (!chop_ready) holdoff <= holdoff + 7'd1;
        end

    // ------------------------------------------------------------------------
    // Ramp turn
    // ------------------------------------------------------------------------

    // The turn of an odd period falls in the middle of a clock period, so a
    // falling-edge register times it and the rising-edge mask bounds it.
    logic up_mask, up_fall;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                            up_mask <= 1'b0;
        else if (cycle_end)                    up_mask <= 1'b0;
        else if (count + 5'd1 == period >> 1)  up_mask <= 1'b1;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) up_fall <= 1'b0;
        else        up_fall <= up_mask;

    assign up = period[0] ? (up_mask & up_fall) : up_mask;

    // ------------------------------------------------------------------------
    // Switched-capacitor phases
    // ------------------------------------------------------------------------

    // Three clock periods high, one apart: 11.7 ns phases, 3.9 ns non-overlap
    logic [2:0] phase;
    logic [2:0] phase_next;

    assign phase_next = phase + 3'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= 3'd0;
            sc    <= 2'b00;
        end else begin
            phase <= phase_next;
            sc[0] <= (phase_next < 3'd3);
            sc[1] <= (phase_next >= 3'd4) && (phase_next != 3'd7);
        end

endmodule
