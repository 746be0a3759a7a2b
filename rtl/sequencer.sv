// ============================================================================
// sequencer.sv          Hop-and-chop sequencer for the Jaspur buck
// ============================================================================

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [1:0]  hop_sel,
    input  logic        chop_en,
    output logic [14:0] unit,
    output logic [3:0]  lsb,
    output logic        up,
    output logic        chop,
    output logic        notch,
    output logic        run
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [22:0] LFSR_SEED   = 23'h5a3c96;
    localparam int          LFSR_STEPS  = 5;
    localparam int          SETTLE      = 32;
    localparam int          HOLDOFF     = 64;
    localparam int          NOTCH_A     = 2;

    function automatic logic [7:0] code_of(input logic [4:0] n);
        // K/N with K = 2448, rounded
        case (n)
            5'd15:   code_of = 8'd163;
            5'd17:   code_of = 8'd144;
            5'd18:   code_of = 8'd136;
            default: code_of = 8'd153;
        endcase
    endfunction

    function automatic logic [14:0] thermometer(input logic [3:0] level);
        for (int i = 0; i < 15; i++)
            thermometer[i] = (level > 4'(i));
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
    logic       turn_next;

    assign cycle_end = (count == period - 5'd1);
    assign turn_next = (count + 5'd1 == period >> 1);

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

    logic [5:0] settle;
    logic [6:0] holdoff;
    logic       settled;
    logic       chop_ready;
    logic [7:0] code_next;
    logic       run_next;
    logic       chop_next;
    logic       notch_due;

    assign settled    = (settle == 6'(SETTLE));
    assign chop_ready = (holdoff == 7'(HOLDOFF));
    assign code_next  = code_of(period_next);
    assign run_next   = en_sync && settled;
    assign chop_next  = chop_en && chop_ready && run && en_sync && lfsr_next[4];

    always_ff @(posedge cycle_clk or negedge rst_n)
        if (!rst_n) begin
            lfsr      <= LFSR_SEED;
            period    <= 5'd16;
            chop      <= 1'b0;
            run       <= 1'b0;
            notch_due <= 1'b0;
            settle    <= 6'd0;
            holdoff   <= 7'd0;
        end else begin
            lfsr      <= lfsr_next;
            period    <= period_next;
            run       <= run_next;
            chop      <= chop_next;

            // A B cycle after an A cycle starts two pulses and gets no
            // notch. Every other cycle starts one.
            notch_due <= run_next && !(chop_next && !chop);

            if (!en_sync)      settle <= 6'd0;
            else if (!settled) settle <= settle + 6'd1;

            if (!run || !en_sync) holdoff <= 7'd0;
            else if (!chop_ready) holdoff <= holdoff + 7'd1;
        end

    // ------------------------------------------------------------------------
    // DAC code
    // ------------------------------------------------------------------------

    localparam logic [18:0] CODE_RESET = {thermometer(4'(code_of(5'd16) >> 4)),
                                          4'(code_of(5'd16))};

    logic [18:0] code_d;
    logic [18:0] code_q;

    assign code_d = {thermometer(code_next[7:4]), code_next[3:0]};

`ifdef SYNTHESIS
    // Most bits hold one value over the four codes, and synthesis would tie
    // them off. Kit flip-flops are instanced so that every DAC switch is
    // driven by a register whatever the code table. A bit that resets high
    // is held inverted and taken from Q_N.
    for (genvar i = 0; i < 19; i++) begin : code_bit
        if (CODE_RESET[i]) begin : set
            sg13g2_dfrbp_1 register (.CLK(cycle_clk), .RESET_B(rst_n),
                                     .D(!code_d[i]), .Q(), .Q_N(code_q[i]));
        end else begin : clear
            sg13g2_dfrbpq_1 register (.CLK(cycle_clk), .RESET_B(rst_n),
                                      .D(code_d[i]), .Q(code_q[i]));
        end
    end
`else
    always_ff @(posedge cycle_clk or negedge rst_n)
        if (!rst_n) code_q <= CODE_RESET;
        else        code_q <= code_d;
`endif

    assign unit = code_q[18:4];
    assign lsb  = code_q[3:0];

    // ------------------------------------------------------------------------
    // Ramp turn
    // ------------------------------------------------------------------------

    // The turn of an odd period falls in the middle of a clock period, so a
    // falling-edge register times it and the rising-edge mask bounds it. The
    // period only changes while the mask is low, so up cannot glitch.
    logic up_mask, up_fall;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)         up_mask <= 1'b0;
        else if (cycle_end) up_mask <= 1'b0;
        else if (turn_next) up_mask <= 1'b1;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) up_fall <= 1'b0;
        else        up_fall <= up_mask;

    assign up = up_mask & (up_fall | !period[0]);

    // ------------------------------------------------------------------------
    // Notch command
    // ------------------------------------------------------------------------

    // The notch of an odd B cycle starts with the turn on a falling edge, so
    // it has its own falling-edge register. The two registers never pulse in
    // the same cycle, so their OR cannot glitch either.
    logic notch_rise, notch_fall;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    notch_rise <= 1'b0;
        else if (chop) notch_rise <= notch_due && turn_next && !period[0];
        else           notch_rise <= notch_due && (count == 5'(NOTCH_A - 1));

    // Odd turn: the mask has just risen and the falling-edge register not yet
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) notch_fall <= 1'b0;
        else        notch_fall <= notch_due && chop && period[0] && up_mask && !up_fall;

    assign notch = notch_rise | notch_fall;

endmodule
