// ---------------------------------------------------------------------------
// encoder_reference.sv  reference model of the encoder's code
// ---------------------------------------------------------------------------
// The code of one thermometer word, as specified:
//   1. The word is read with a one below therm[0] (therm[-1] = 1) and a zero
//      above therm[14] (therm[15] = 0).
//   2. Each bit i = 0..14 is replaced by the majority of therm[i-1], therm[i]
//      and therm[i+1], which removes any single bubble or sparkle.
//   3. When the corrected word is a thermometer code (ones from bit 0 up,
//      zeros above), the code is its number of ones.
//   4. When two adjacent bubbles survive the majority, the corrected word
//      holds more than one run of ones. The one-hot to binary stage then gives
//      the OR of (top position + 1) over the runs; with a single run that is
//      the number of ones again (doc/blocks/clock-bias-encoder.md, section 4).
// The model works on whole numbers and counts, not on the encoder's signals,
// and is valid for known words only (no X or Z bits).

package encoder_reference;

    localparam int BITS = 15;

    // therm[i] with the fixed ends of rule 1
    function automatic int level(input logic [BITS - 1:0] therm, input int i);
        if (i < 0)     return 1;
        if (i >= BITS) return 0;
        return therm[i] ? 1 : 0;
    endfunction

    // rule 2: two or three votes of a bit and its neighbours make a one
    function automatic logic [BITS - 1:0] corrected(input logic [BITS - 1:0] therm);
        logic [BITS - 1:0] word;
        for (int i = 0; i < BITS; i++)
            word[i] = (level(therm, i - 1) + level(therm, i) + level(therm, i + 1)) >= 2;
        return word;
    endfunction

    function automatic int ones(input logic [BITS - 1:0] word);
        int count = 0;
        for (int i = 0; i < BITS; i++)
            count += word[i] ? 1 : 0;
        return count;
    endfunction

    // the thermometer word of code c: c ones from bit 0 up
    function automatic logic [BITS - 1:0] thermometer(input int c);
        logic [BITS - 1:0] word;
        for (int i = 0; i < BITS; i++)
            word[i] = i < c;
        return word;
    endfunction

    function automatic bit is_thermometer(input logic [BITS - 1:0] word);
        return word == thermometer(ones(word));
    endfunction

    // rules 3 and 4
    function automatic logic [3:0] code(input logic [BITS - 1:0] therm);
        logic [BITS - 1:0] word;
        int tops;
        word = corrected(therm);
        if (is_thermometer(word))
            return 4'(ones(word));
        tops = 0;
        for (int i = 0; i < BITS; i++)
            if (level(word, i) == 1 && level(word, i + 1) == 0)
                tops |= i + 1;
        return 4'(tops);
    endfunction

endpackage
