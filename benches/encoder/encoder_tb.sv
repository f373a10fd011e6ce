// ---------------------------------------------------------------------------
// encoder_tb.sv  self-checking bench: encoder against its reference model
// ---------------------------------------------------------------------------
// 300 MHz clock. Word n is driven RESOLVE after rising edge n (the
// comparators' sampling edge and their decision time), is captured on the
// falling edge, and its code must stand on code from just after the third
// rising edge after edge n until just before the fourth: it is checked
// EDGE_GAP after edge n + 3 and EDGE_GAP before edge n + 4, so a code one
// cycle early or late fails. A word fails if either check differs from the
// reference model (X or Z included). Words: every thermometer code up and
// down, all-zero and all-one steps, every single and double bit flip of
// every code, fixed-seed random words, then all 2^15 words.
// Prints per class its words and failures, then "words = N" and
// "failures = N".

`timescale 1ps / 1ps

module encoder_tb;

    import encoder_reference::*;

    localparam int PERIOD   = 3333;  // ps, 300 MHz
    localparam int HIGH     = 1667;  // rising edges at 1667 + k PERIOD
    localparam int RESOLVE  = 600;   // ps from the sampling edge to a settled word
    localparam int EDGE_GAP = 100;   // ps between a check and a rising edge
    localparam int LATENCY  = 3;     // rising edges from sampling to code
    localparam int RANDOM   = 6000;  // fixed-seed random words
    localparam int SEED     = 20240517;
    localparam int SHOWN    = 10;    // mismatches printed in full

    logic        clk;
    logic        rst_n;
    logic [14:0] therm;
    logic [3:0]  code;

    encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    initial begin
        clk = 1'b0;
        forever begin
            #HIGH clk = 1'b1;
            #(PERIOD - HIGH) clk = 1'b0;
        end
    end

    // ---- stimulus -------------------------------------------------------------
    localparam int CLASSES = 7;

    function automatic string class_name(input int class_index);
        case (class_index)
            0: return "thermometer_up_down";
            1: return "all_zero_all_one";
            2: return "single_flip";
            3: return "double_flip";
            4: return "random_near";
            5: return "random_uniform";
            default: return "exhaustive";
        endcase
    endfunction

    logic [14:0] words[$];
    int          word_class[$];
    logic [3:0]  expected_codes[$];  // the reference model's code of each word

    task automatic add(input logic [14:0] word, input int class_index);
        words.push_back(word);
        word_class.push_back(class_index);
    endtask

    // a module variable: Icarus 13 crashes when $random's seed is automatic
    int seed;

    task automatic build_words();
        int c;
        int flips;
        int at;
        logic [14:0] word;
        seed = SEED;
        for (c = 0; c <= 15; c++) add(thermometer(c), 0);
        for (c = 15; c >= 0; c--) add(thermometer(c), 0);
        for (int k = 0; k < 4; k++) begin
            add(15'h0000, 1);
            add(15'h7fff, 1);
        end
        for (c = 0; c <= 15; c++)
            for (int b = 0; b < 15; b++)
                add(thermometer(c) ^ (15'd1 << b), 2);
        for (c = 0; c <= 15; c++)
            for (int b1 = 0; b1 < 15; b1++)
                for (int b2 = b1 + 1; b2 < 15; b2++)
                    add(thermometer(c) ^ (15'd1 << b1) ^ (15'd1 << b2), 3);
        // half near a transition (a code and one to three flips within +-3
        // positions of it), half uniform
        for (int k = 0; k < RANDOM / 2; k++) begin
            c = $unsigned($random(seed)) % 16;
            word = thermometer(c);
            flips = 1 + $unsigned($random(seed)) % 3;
            for (int f = 0; f < flips; f++) begin
                at = c - 3 + $unsigned($random(seed)) % 7;
                if (at >= 0 && at < 15) word[at] = ~word[at];
            end
            add(word, 4);
            add(15'($random(seed)), 5);
        end
        for (int w = 0; w < 32768; w++) add(15'(w), 6);
    endtask

    // ---- checks ---------------------------------------------------------------
    int failures = 0;
    int checked = 0;
    int class_words[CLASSES];
    int class_not_count[CLASSES];  // words whose code is not the count of ones
    int class_failures[CLASSES];
    logic [3:0] after_edge;

    task automatic compare(input int n, input logic [3:0] after_edge, input logic [3:0] before_edge);
        logic [3:0] expected;
        expected = expected_codes[n];
        checked += 1;
        class_words[word_class[n]] += 1;
        if (after_edge !== expected || before_edge !== expected) begin
            if (failures < SHOWN)
                $display("mismatch word %0d (%s) therm %015b: code %b after edge %0d, %b before the next, expected %b",
                         n, class_name(word_class[n]), words[n], after_edge, n + LATENCY, before_edge, expected);
            failures += 1;
            class_failures[word_class[n]] += 1;
        end
    endtask

    // ---- run --------------------------------------------------------------------
    initial begin
        rst_n <= 1'b0;
        therm <= '0;
        for (int i = 0; i < CLASSES; i++) begin
            class_words[i] = 0;
            class_failures[i] = 0;
            class_not_count[i] = 0;
        end
        build_words();
        for (int n = 0; n < words.size(); n++) begin
            expected_codes.push_back(encoder_reference::code(words[n]));
            if (expected_codes[n] != 4'(ones(corrected(words[n]))))
                class_not_count[word_class[n]] += 1;
        end
        // reset over two edges, released mid-cycle away from both edges
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // edge k: word k - LATENCY is read just after it, word k is driven,
        // and word k - LATENCY is read again just before edge k + 1
        for (int k = 0; k < words.size() + LATENCY; k++) begin
            @(posedge clk);
            #EDGE_GAP after_edge = code;
            #(RESOLVE - EDGE_GAP) therm = k < words.size() ? words[k] : 15'd0;
            #(PERIOD - RESOLVE - EDGE_GAP);
            if (k >= LATENCY) compare(k - LATENCY, after_edge, code);
        end

        for (int i = 0; i < CLASSES; i++)
            $display("class %s: %0d words, %0d failures, %0d words coded by the OR of run tops, not the count of ones",
                     class_name(i), class_words[i], class_failures[i], class_not_count[i]);
        if (checked != words.size()) begin
            $display("error: %0d words checked of %0d", checked, words.size());
            $fatal(1);
        end
        $display("words = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // a run that stalls ends with an error, never a summary
    initial begin
        #(64'd60000 * PERIOD);
        $display("error: the bench did not finish");
        $fatal(1);
    end

endmodule
