// ---------------------------------------------------------------------------
// encoder_reset_tb.sv  reset test: unknown and wrong codes through reset
// ---------------------------------------------------------------------------
// The encoder as the front end gives it at power-up: rst_n low from time 0,
// clk undriven (Z) for the first two cycles while the clock buffer starts,
// therm unknown (X) until the comparators' first decision after the first
// rising edge. rst_n is released mid-cycle after edge 5. A second reset
// comes in the middle of the run, mid-cycle, while therm is unknown again.
// code is read every SAMPLE ps; a cycle (one nominal period) with any X or Z
// bit on code in any sample counts once in unknown_outputs. code is also
// checked EDGE_GAP after and before each rising edge: 0 while rst_n is low
// or while the word it stands for was captured in reset, else the reference
// model's code of the word sampled three rising edges earlier.
// Prints "cycles = N", "unknown_outputs = N" and "failures = N".

`timescale 1ps / 1ps

module encoder_reset_tb;

    import encoder_reference::*;

    localparam int PERIOD      = 3333;  // ps, 300 MHz
    localparam int HIGH        = 1667;  // edge k rises at HIGH + k PERIOD, falls at (k + 1) PERIOD
    localparam int RESOLVE     = 600;   // ps from a sampling edge to a settled word
    localparam int EDGE_GAP    = 100;   // ps between a value check and a rising edge
    localparam int SAMPLE      = 50;    // ps between X/Z reads of code
    localparam int LATENCY     = 3;     // rising edges from sampling to code
    localparam int CLOCK_EDGE  = 2;     // first rising edge the clock drives
    localparam int RELEASE     = 5;     // rst_n rises a quarter period after this edge
    localparam int RESET_AGAIN = 12;    // rst_n falls 1000 ps after this edge
    localparam int RELEASE_AGAIN = 14;  // and rises a quarter period after this one
    localparam int EDGES       = 26;    // edges run
    localparam int SEED        = 20240518;

    logic        clk;
    logic        rst_n;
    logic [14:0] therm;
    logic [3:0]  code;

    encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    function automatic longint rise(input int k);
        return HIGH + longint'(k) * PERIOD;
    endfunction

    function automatic longint fall(input int k);
        return longint'(k + 1) * PERIOD;
    endfunction

    // ---- clock: undriven, then 300 MHz ---------------------------------------
    initial begin
        clk = 1'bz;
        #(fall(CLOCK_EDGE - 1)) clk = 1'b0;
        forever begin
            #HIGH clk = 1'b1;
            #(PERIOD - HIGH) clk = 1'b0;
        end
    end

    // ---- reset ------------------------------------------------------------------
    // A nonblocking write at time 0, so the registers' processes see rst_n fall
    // from X whatever their start order.
    longint released_at = 0;  // last rising edge of rst_n

    initial begin
        rst_n <= 1'b0;
        #(rise(RELEASE) + PERIOD / 4) rst_n = 1'b1;
        released_at = $time;
        #(rise(RESET_AGAIN) + 1000 - $time) rst_n = 1'b0;
        #(rise(RELEASE_AGAIN) + PERIOD / 4 - $time) rst_n = 1'b1;
        released_at = $time;
    end

    // ---- words: unknown until a decision, unknown again in the second reset ---
    logic [14:0] words[EDGES];
    bit          known[EDGES];
    int          seed;
    int          c;

    initial begin
        seed = SEED;
        therm = 'x;
        for (int k = 0; k < EDGES; k++) begin
            c = $unsigned($random(seed)) % 16;
            words[k] = thermometer(c) ^ (($unsigned($random(seed)) % 4 == 0) ? 15'd1 << ($unsigned($random(seed)) % 15) : 15'd0);
            known[k] = k >= CLOCK_EDGE && !(k >= RESET_AGAIN && k < RELEASE_AGAIN);
        end
        for (int k = CLOCK_EDGE; k < EDGES; k++) begin
            #(rise(k) + RESOLVE - $time) therm = known[k] ? words[k] : 15'bx;
        end
    end

    // ---- the code each rising edge must give ------------------------------------
    // Word n is captured on fall(n) and reaches code on rise(n + LATENCY); a
    // reset at any time from the capture to the read clears it.
    function automatic logic [3:0] expected(input int n);
        if (!rst_n) return 4'd0;
        if (n < 0 || released_at > fall(n)) return 4'd0;
        if (!known[n]) return 4'bx;
        return encoder_reference::code(words[n]);
    endfunction

    // ---- X/Z reads: one flag a nominal cycle --------------------------------------
    int  unknown_outputs = 0;
    bit  cycle_unknown[EDGES + 1];

    initial begin
        for (longint t = SAMPLE; t < fall(EDGES - 1); t += SAMPLE) begin
            #(t - $time);
            if ($isunknown(code)) cycle_unknown[t / PERIOD] = 1'b1;
        end
    end

    // ---- value checks and the summary ---------------------------------------------
    int failures = 0;

    task automatic compare(input int k, input string where);
        logic [3:0] want;
        want = expected(k - LATENCY);
        if (!$isunknown(code) && code !== want) begin
            $display("mismatch at %0d ps, %s edge %0d: code %b, expected %b (rst_n %b)",
                     $time, where, k, code, want, rst_n);
            failures += 1;
        end
    endtask

    initial begin
        for (int k = 0; k < EDGES - 1; k++) begin
            #(rise(k) + EDGE_GAP - $time) compare(k, "after");
            #(rise(k + 1) - EDGE_GAP - $time) compare(k, "before");
        end
        #(fall(EDGES - 1) - $time);
        for (int k = 0; k < EDGES; k++) begin
            if (cycle_unknown[k]) $display("cycle %0d: code unknown", k);
            unknown_outputs += cycle_unknown[k];
        end
        $display("cycles = %0d", EDGES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
