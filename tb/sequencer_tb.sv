// ============================================================================
// sequencer_tb.sv       Self-checking bench of the hop-and-chop sequencer
// ============================================================================

`timescale 1ps/1fs

module sequencer_tb;

    localparam real TCLK   = 3906.25;
    localparam int  CYCLES = 4000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic [1:0] hop_sel;
    logic       chop_en;
    logic [7:0] code;
    logic       up;
    logic [1:0] sc;
    logic       chop;
    logic       run;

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

    // ------------------------------------------------------------------------
    // Cycle checker
    // ------------------------------------------------------------------------

    realtime cycle_start = -1;
    realtime up_rise;
    int      previous_n;
    int      cycle_count;
    int      run_cycles;
    int      chop_high;
    int      transitions [15:18][15:18];
    logic [7:0] cycle_code;
    logic       cycle_chop;
    logic [1:0] mode;

    initial begin
        previous_n  = 0;
        cycle_count = 0;
        run_cycles  = 0;
        chop_high   = 0;
        foreach (transitions[i, j]) transitions[i][j] = 0;
    end

    always @(posedge up) up_rise = $realtime;

    int skip = 0;

    always @(negedge up) begin
        if (!rst_n) begin
            cycle_start = -1;
        end else if (skip > 0) begin
            skip--;
            previous_n = 0;
        end else if (cycle_start >= 0) begin
            int n;
            realtime half;
            n    = $rtoi(($realtime - cycle_start) / TCLK + 0.5);
            half = (up_rise - cycle_start) / TCLK;

            if (!in_set(n, mode))
                fail($sformatf("period %0d outside the set of mode %b", n, mode));
            if (previous_n != 0 && breaks_elimination(n, previous_n, mode))
                fail($sformatf("period %0d after %0d breaks the elimination condition", n, previous_n));
            if (half < n / 2.0 - 0.01 || half > n / 2.0 + 0.01)
                fail($sformatf("turn at %0.3f of %0d clock periods", half, n));
            if (cycle_code != code_of(n))
                fail($sformatf("code %0d for period %0d", cycle_code, n));
            if (cycle_chop && !chop_en)
                fail("chop high with chop_en low");
            if (cycle_chop && run_cycles <= 64)
                fail($sformatf("chop high %0d cycles after run", run_cycles));
            if (cycle_chop) chop_high++;
            if (previous_n >= 15 && previous_n <= 18 && n >= 15 && n <= 18)
                transitions[previous_n][n]++;
            previous_n = n;
            cycle_count++;
        end
        if (rst_n) cycle_start = $realtime;
        #(TCLK / 4);
        cycle_code = code;
        cycle_chop = chop;
        run_cycles = run ? run_cycles + 1 : 0;
    end

    // Phases of the switched-capacitor reference never overlap
    always @(sc)
        if (sc == 2'b11) fail("sc phases overlap");

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    task automatic check_known(input string when);
        if ((^{code, up, sc, chop, run}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0t %s: code=%b up=%b sc=%b chop=%b run=%b",
                     $time, when, code, up, sc, chop, run);
        end
    endtask

    always @(negedge clk) if (rst_n) check_known("after reset");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // The period after a mode change was drawn in the old mode, so the next
    // two cycles are not judged. Inputs change half a clock after the cycle
    // edge to stay clear of the checker.
    task automatic run_mode(input logic [1:0] select, input int cycles);
        #(TCLK / 2);
        mode    = select;
        hop_sel = select;
        skip    = 2;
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

        run_mode(2'b10, CYCLES);
        foreach (transitions[i, j]) transitions[i][j] = 0;
        chop_high = 0;
        run_mode(2'b11, CYCLES);
        check_uniform(CYCLES);
        if (chop_high < CYCLES / 3 || chop_high > 2 * CYCLES / 3 + 400)
            fail($sformatf("chop high in %0d cycles", chop_high));
        run_mode(2'b01, 200);
        run_mode(2'b00, 200);

        #(TCLK / 2);
        chop_en = 1'b0;
        skip    = 2;
        run_mode(2'b10, 200);

        en = 1'b0;
        repeat (4) @(negedge up);
        if (run) fail("run still high after en fell");

        $display("cycles = %0d", cycle_count);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
