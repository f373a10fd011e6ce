// ---------------------------------------------------------------------------
// encoder.sv  bubble-correcting thermometer to binary encoder
// ---------------------------------------------------------------------------
// Latency: the comparators sample on a rising clk edge and the word is
// captured on the falling edge half a cycle later. code changes on the third
// rising clk edge after the sampling edge (2.5 cycles after the falling-edge
// capture).

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code
);

    logic [14:0] therm_fall;
    logic [14:0] therm_rise;
    logic [14:0] one_hot;
    logic [16:0] padded;
    logic [15:0] corrected;
    logic [14:0] one_hot_next;
    logic [3:0]  code_next;

    // ---- capture on the falling edge ----------------------------------------
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) therm_fall <= '0;
        else        therm_fall <= therm;
    end

    // ---- retime to the rising edge ------------------------------------------
    // No logic here: this stage has only half a cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) therm_rise <= '0;
        else        therm_rise <= therm_fall;
    end

    // ---- majority bubble correction and transition detect -------------------
    // therm[-1] reads as 1 and therm[15] as 0.
    assign padded = {1'b0, therm_rise, 1'b1};

    always_comb begin
        for (int i = 0; i < 15; i++)
            corrected[i] = (padded[i] & padded[i + 1]) | (padded[i + 1] & padded[i + 2])
                         | (padded[i] & padded[i + 2]);
        corrected[15] = 1'b0;

        for (int i = 0; i < 15; i++)
            one_hot_next[i] = corrected[i] & ~corrected[i + 1];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) one_hot <= '0;
        else        one_hot <= one_hot_next;
    end

    // ---- one-hot to binary ----------------------------------------------------
    // one_hot[i] marks code i + 1; an all-zero word is code 0.
    always_comb begin
        code_next = '0;
        for (int i = 0; i < 15; i++)
            if (one_hot[i]) code_next = code_next | 4'(i + 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else        code <= code_next;
    end

endmodule
