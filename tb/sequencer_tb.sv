// ============================================================================
// sequencer_tb.sv       Self-checking bench of the hop-and-chop sequencer
// ============================================================================

`timescale 1ps/1fs

module sequencer_tb;

    localparam real TCLK    = 3906.25;
    localparam real SLACK   = 0.1 * TCLK;
    localparam int  CYCLES  = 4000;
    localparam int  SETTLE  = 32;
    localparam int  HOLDOFF = 64;
    localparam int  NOTCH_A = 2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic [1:0]  hop_sel;
    logic        chop_en;
    logic [14:0] unit;
    logic [3:0]  lsb;
    logic        up;
    logic        chop;
    logic        notch;
    logic        run;

    always #(TCLK / 2) clk = ~clk;

    sequencer dut (.*);

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL %0t: %s", $time, what);
    endtask

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    function automatic int code_of(input int n);
        return (2448 + n / 2) / n;
    endfunction

    function automatic logic [14:0] thermometer_of(input int n);
        logic [14:0] cells;
        for (int i = 0; i < 15; i++) cells[i] = (code_of(n) >> 4) > i;
        return cells;
    endfunction

    function automatic bit in_set(input int n, input logic [1:0] mode);
        case (mode)
            2'b00:   return n == 16;
            2'b01:   return n == 15 || n == 16;
            default: return n >= 15 && n <= 18;
        endcase
    endfunction

    // The spur-elimination condition f_M/f_i = (n_i + m_i)/n_i with f_M at
    // N = 15 holds when every other period differs from 15 by a non-integer
    // multiple of 15 clock periods in ratio and every run is one cycle long.
    function automatic bit breaks_elimination(input int n, input int previous,
                                              input logic [1:0] mode);
        if (mode == 2'b00) return 1'b0;
        if (n == previous) return 1'b1;
        if (n != 15 && ((n - 15) % 15) == 0) return 1'b1;
        return 1'b0;
    endfunction

    // The sequencer's own draws, replayed from its seed
    localparam logic [22:0] LFSR_SEED  = 23'h5a3c96;
    localparam int          LFSR_STEPS = 5;

    function automatic logic [22:0] lfsr_advance(input logic [22:0] state);
        repeat (LFSR_STEPS) state = {state[21:0], state[22] ^ state[17]};
        return state;
    endfunction

    function automatic int period_draw(input int previous, input logic [22:0] state,
                                       input logic [1:0] select);
        int others [3];
        if (select == 2'b00) return 16;
        if (select == 2'b01) return previous == 15 ? 16 : 15;

        // The period held is replaced by 18 in its own place
        for (int k = 0; k < 3; k++)
            others[k] = (15 + k == previous) ? 18 : 15 + k;
        return others[(state[3:0] * 3) >> 4];
    endfunction

    // Two-stage enable synchroniser, read by the cycle-rate registers at
    // every cycle start. The value is taken on the falling edge before it.
    logic en_meta, en_sync, en_seen;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) {en_sync, en_meta} <= 2'b00;
        else        {en_sync, en_meta} <= {en_meta, en};

    always @(negedge clk) en_seen = en_sync;

    // ------------------------------------------------------------------------
    // Edges inside the cycle
    // ------------------------------------------------------------------------

    realtime up_rise;
    realtime notch_rise;
    realtime notch_fall;
    realtime slow_change = -1;
    int      up_rises;
    int      notch_pulses;

    always @(posedge up) begin
        up_rise = $realtime;
        up_rises++;
    end

    always @(posedge notch) begin
        notch_rise = $realtime;
        notch_pulses++;
    end

    always @(negedge notch) notch_fall = $realtime;

    // Outputs that may change only at the cycle start
    always @(unit or lsb or chop or run) slow_change = $realtime;

    // ------------------------------------------------------------------------
    // Cycle checker
    // ------------------------------------------------------------------------

    realtime     cycle_start = -1;
    int          previous_n;
    int          cycle_count;
    int          run_cycles;
    int          en_cycles;
    int          chop_high;
    int          notch_cycles;
    int          draw_n;
    logic [22:0] draw_state;
    int          transitions [15:18][15:18];
    logic [14:0] cycle_unit;
    logic [3:0]  cycle_lsb;
    logic        cycle_chop;
    logic        cycle_run;
    logic        cycle_chop_en;
    logic        previous_chop;
    logic        expect_run;
    logic [1:0]  mode;

    initial begin
        previous_n    = 0;
        cycle_count   = 0;
        run_cycles    = 0;
        en_cycles     = 0;
        chop_high     = 0;
        notch_cycles  = 0;
        draw_n        = 16;
        draw_state    = LFSR_SEED;
        previous_chop = 1'b0;
        foreach (transitions[i, j]) transitions[i][j] = 0;
    end

    task automatic check_cycle(input int n);
        realtime half;
        realtime notch_at;
        bit      notch_expected;

        // Turn
        half = (up_rise - cycle_start) / TCLK;
        if (up_rises != 1)
            fail($sformatf("%0d rises of up in one cycle", up_rises));
        if (half < n / 2.0 - SLACK / TCLK || half > n / 2.0 + SLACK / TCLK)
            fail($sformatf("turn at %0.3f of %0d clock periods", half, n));

        // DAC code
        if (cycle_unit !== thermometer_of(n))
            fail($sformatf("unit %b for period %0d", cycle_unit, n));
        if (cycle_lsb !== 4'(code_of(n)))
            fail($sformatf("lsb %b for period %0d", cycle_lsb, n));
        if (slow_change > cycle_start + SLACK && slow_change < $realtime - SLACK)
            fail($sformatf("code, chop or run changed %0.3f clock periods into the cycle",
                           (slow_change - cycle_start) / TCLK));

        // Draws
        if (n != draw_n)
            fail($sformatf("period %0d where the LFSR draws %0d", n, draw_n));

        // Run and chop. The cycle in which run rises and the HOLDOFF cycles
        // after it are all A.
        if (cycle_run !== expect_run)
            fail($sformatf("run %b with en seen high at %0d cycle starts", cycle_run, en_cycles));
        if (cycle_chop && !cycle_chop_en)
            fail("chop high with chop_en low");
        if (cycle_chop && run_cycles <= HOLDOFF)
            fail($sformatf("chop high %0d cycles after run", run_cycles - 1));
        if (cycle_chop !== (cycle_chop_en && run_cycles > HOLDOFF + 1 && draw_state[4]))
            fail($sformatf("chop %b %0d cycles after run where the LFSR draws %b",
                           cycle_chop, run_cycles - 1, draw_state[4]));

        // Notch: one in every cycle that starts fewer than two pulses
        notch_expected = cycle_run && !(cycle_chop && !previous_chop);
        notch_at       = cycle_chop ? up_rise : cycle_start + NOTCH_A * TCLK;
        if (notch_expected) begin
            notch_cycles++;
            if (notch_pulses != 1)
                fail($sformatf("%0d notches in a cycle that needs one (chop %b after %b)",
                               notch_pulses, cycle_chop, previous_chop));
            else if (notch_rise < notch_at - SLACK || notch_rise > notch_at + SLACK)
                fail($sformatf("notch at %0.3f of %0d clock periods, expected %0.3f",
                               (notch_rise - cycle_start) / TCLK, n,
                               (notch_at - cycle_start) / TCLK));
            else if (notch_fall < notch_rise || notch_fall - notch_rise > TCLK + SLACK
                     || notch_fall - notch_rise < TCLK - SLACK)
                fail($sformatf("notch lasts %0.3f clock periods",
                               (notch_fall - notch_rise) / TCLK));
        end else if (notch_pulses != 0) begin
            fail($sformatf("%0d notches in a cycle that needs none (chop %b after %b, run %b)",
                           notch_pulses, cycle_chop, previous_chop, cycle_run));
        end
    endtask

    int skip = 0;

    always @(negedge up) begin
        if (!rst_n) begin
            cycle_start = -1;
        end else if (cycle_start >= 0) begin
            int n;
            n = $rtoi(($realtime - cycle_start) / TCLK + 0.5);

            // Set and elimination condition
            if (skip > 0) begin
                skip--;
                previous_n = 0;
            end else begin
                if (!in_set(n, mode))
                    fail($sformatf("period %0d outside the set of mode %b", n, mode));
                if (previous_n != 0 && breaks_elimination(n, previous_n, mode))
                    fail($sformatf("period %0d after %0d breaks the elimination condition", n, previous_n));
                if (previous_n >= 15 && previous_n <= 18 && n >= 15 && n <= 18)
                    transitions[previous_n][n]++;
                previous_n = n;
            end

            check_cycle(n);
            if (cycle_chop) chop_high++;
            previous_chop = cycle_chop;
            cycle_count++;
        end

        if (rst_n) begin
            draw_state    = lfsr_advance(draw_state);
            draw_n        = period_draw(draw_n, draw_state, hop_sel);
            cycle_start   = $realtime;
            up_rises      = 0;
            notch_pulses  = 0;
            cycle_chop_en = chop_en;
            en_cycles     = en_seen ? en_cycles + 1 : 0;
            expect_run    = en_cycles > SETTLE;
        end

        #(TCLK / 4);
        cycle_unit = unit;
        cycle_lsb  = lsb;
        cycle_chop = chop;
        cycle_run  = run;
        run_cycles = run ? run_cycles + 1 : 0;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    task automatic check_known(input string when);
        if ((^{unit, lsb, up, chop, notch, run}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0t %s: unit=%b lsb=%b up=%b chop=%b notch=%b run=%b",
                     $time, when, unit, lsb, up, chop, notch, run);
        end
    endtask

    always @(negedge clk) if (rst_n) check_known("after reset");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // The period after a mode change was drawn in the old mode, so the set
    // and the elimination condition are not judged for the next two cycles.
    // Inputs change half a clock after the cycle edge to stay clear of the
    // checker.
    task automatic run_mode(input logic [1:0] select, input int cycles);
        #(TCLK / 2);
        mode    = select;
        hop_sel = select;
        skip    = 2;
        repeat (cycles) @(negedge up);
    endtask

    task automatic set_enable(input logic level, input int cycles);
        #(TCLK / 2);
        en = level;
        repeat (cycles) @(negedge up);
    endtask

    task automatic check_uniform(input int cycles);
        for (int i = 15; i <= 18; i++)
            for (int j = 15; j <= 18; j++) begin
                real share;
                int  row;
                row = 0;
                for (int k = 15; k <= 18; k++) row += transitions[i][k];
                if (i == j) continue;
                share = row ? real'(transitions[i][j]) / row : 0.0;
                if (row < cycles / 8 || share < 1.0 / 3 - 1.0 / 16 - 0.03 || share > 1.0 / 3 + 1.0 / 16 + 0.03)
                    fail($sformatf("draw %0d to %0d has share %0.3f of %0d", i, j, share, row));
            end
    endtask

    initial begin
        int notches_before;

        $timeformat(-9, 3, " ns", 12);
        rst_n   = 1'b0;
        en      = 1'b0;
        hop_sel = 2'b10;
        mode    = 2'b10;
        chop_en = 1'b1;
        #(10 * TCLK + 100);
        check_known("in reset");
        #(TCLK);
        rst_n = 1'b1;
        #(200 * TCLK);
        if (run) fail("run high with en low");
        en = 1'b1;

        // Four frequencies with the chop, then the other modes
        run_mode(2'b10, CYCLES);
        foreach (transitions[i, j]) transitions[i][j] = 0;
        chop_high = 0;
        run_mode(2'b11, CYCLES);
        check_uniform(CYCLES);
        if (chop_high < CYCLES / 3 || chop_high > 2 * CYCLES / 3 + 400)
            fail($sformatf("chop high in %0d cycles", chop_high));
        run_mode(2'b01, 200);
        run_mode(2'b00, 200);

        // Chop off: every cycle is A and carries a notch
        #(TCLK / 2);
        chop_en = 1'b0;
        notches_before = notch_cycles;
        run_mode(2'b10, 200);
        if (notch_cycles - notches_before < 199)
            fail($sformatf("notch in %0d of 200 cycles with the chop off",
                           notch_cycles - notches_before));

        // Enable shorter than the run delay, then restarts through the
        // hold-off with the chop on
        set_enable(1'b0, 4);
        if (run) fail("run still high after en fell");
        set_enable(1'b1, SETTLE - 8);
        set_enable(1'b0, 8);
        #(TCLK / 2);
        chop_en = 1'b1;
        for (int i = 0; i < 8; i++) begin
            set_enable(1'b1, SETTLE + HOLDOFF + 20 + 7 * i);
            set_enable(1'b0, 3);
            if (run) fail("run still high after en fell");
        end

        $display("cycles = %0d", cycle_count);
        $display("notch_cycles = %0d", notch_cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
