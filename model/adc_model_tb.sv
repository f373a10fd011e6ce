// ---------------------------------------------------------------------------
// adc_model_tb.sv  drives the real-number model and records its codes
// ---------------------------------------------------------------------------
// Plusargs: +params=FILE (model parameters), +stimulus=FILE, +codes=FILE,
// +steps=N input updates a clock period (default 16).
//
// Stimulus file, differential input in volts, one of
//   levels COUNT LEAD  then COUNT levels: sample n's level holds from half a
//                      period before its edge to half a period after; LEAD
//                      holds before sample 0
//   ramp COUNT START STOP  a straight line through START at sample 0 and
//                      STOP at sample COUNT-1, START before
//   sine COUNT AMPLITUDE FREQ_HZ PHASE_RAD  phase taken at sample 0
// INP = VCM + v/2 and INN = VCM - v/2. The input is held in steps of T/N,
// each centred on the time whose value it holds, so every clock edge sits in
// the middle of a step that holds the input at the edge.
//
// The clock runs at 300 MHz with rising edges at m T; reset is released
// before the first. Sample n is taken at edge LEAD_IN + n + 1, and its code
// read 3.75 periods later (the encoder's code changes on the third rising
// edge after the sampling edge). One line a sample: its code.

`timescale 1ps / 1fs

module adc_model_tb;

    localparam real PERIOD_PS = 1.0e12 / 300.0e6;
    localparam int  LEAD_IN   = 8;
    localparam int  LATENCY   = 3;

    real  vinp, vinn;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [14:0] therm;
    logic [3:0]  code;

    adc_model dut (.vinp(vinp), .vinn(vinn), .clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    string kind;
    int    count, steps;
    real   lead, start, stop, amplitude, frequency, phase, vcm;
    real   levels [$];

    function automatic real edge_ps(input int sample);
        return (LEAD_IN + sample + 1) * PERIOD_PS;
    endfunction

    // differential input at time t (ps)
    function automatic real stimulus(input real t);
        real from_first;
        int  n;
        from_first = t - edge_ps(0);
        // (Icarus 13 can't take a case on a string, hence the if chain)
        if (kind == "levels") begin
            if (from_first <= -0.5 * PERIOD_PS) return lead;
            n = $rtoi($floor(from_first / PERIOD_PS + 0.5));
            if (n >= count) n = count - 1;
            return levels[n];
        end
        if (kind == "ramp") begin
            if (from_first <= 0) return start;
            return start + (stop - start) * from_first / ((count - 1) * PERIOD_PS);
        end
        return amplitude * $sin(2.0 * 3.141592653589793 * frequency * from_first * 1e-12 + phase);
    endfunction

    task automatic read_stimulus(input string path);
        int fd;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "adc_model_tb: can't open the stimulus '%s'", path);
        if ($fscanf(fd, "%s %d", kind, count) != 2 || count < 1)
            $fatal(1, "adc_model_tb: the stimulus has no kind and sample count");
        if (kind == "levels") begin
            if ($fscanf(fd, "%f", lead) != 1) $fatal(1, "adc_model_tb: levels: no lead-in level");
            repeat (count) begin
                if ($fscanf(fd, "%f", value) != 1) $fatal(1, "adc_model_tb: levels: fewer levels than %0d", count);
                levels.push_back(value);
            end
        end else if (kind == "ramp") begin
            if (count < 2 || $fscanf(fd, "%f %f", start, stop) != 2)
                $fatal(1, "adc_model_tb: ramp: needs two samples or more, a start and a stop");
        end else if (kind == "sine") begin
            if ($fscanf(fd, "%f %f %f", amplitude, frequency, phase) != 3)
                $fatal(1, "adc_model_tb: sine: needs amplitude, frequency and phase");
        end else
            $fatal(1, "adc_model_tb: unknown stimulus '%s'", kind);
        $fclose(fd);
    endtask

    // ---- set-up ----------------------------------------------------------------
    string stimulus_path, codes_path;
    int    codes_fd;
    real   end_ps;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "adc_model_tb: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "adc_model_tb: no +codes=FILE");
        if (!$value$plusargs("steps=%d", steps)) steps = 16;
        if (steps < 2) $fatal(1, "adc_model_tb: +steps must be 2 or more");
        read_stimulus(stimulus_path);
        codes_fd = $fopen(codes_path, "w");
        if (codes_fd == 0) $fatal(1, "adc_model_tb: can't write '%s'", codes_path);
        end_ps = edge_ps(count - 1) + (LATENCY + 1) * PERIOD_PS;
    end

    // ---- input: held steps of T/steps, each at its centre's value ----------------
    // The first step starts half a step after 0, when the model has read its
    // common mode from the parameter file; the lead-in settles its taps.
    initial begin
        real step_ps, t, v;
        vinp = 0.0;
        vinn = 0.0;
        #1;
        step_ps = PERIOD_PS / steps;
        for (int i = 0; ; i++) begin
            t = (i + 0.5) * step_ps;
            if (t > end_ps) break;
            #(t - $realtime);
            v = stimulus(t + 0.5 * step_ps);
            vinp = dut.vcm + 0.5 * v;
            vinn = dut.vcm - 0.5 * v;
        end
    end

    // ---- clock and reset -----------------------------------------------------------
    initial begin
        #(0.5 * PERIOD_PS) rst_n = 1'b1;
        for (int m = 1; ; m++) begin
            #(m * PERIOD_PS - $realtime) clk = 1'b1;
            #(0.5 * PERIOD_PS) clk = 1'b0;
        end
    end

    // ---- codes ---------------------------------------------------------------------
    initial begin
        #1;
        for (int n = 0; n < count; n++) begin
            #(edge_ps(n) + (LATENCY + 0.75) * PERIOD_PS - $realtime);
            if ($isunknown(code)) $fatal(1, "adc_model_tb: sample %0d: the code is unknown", n);
            $fwrite(codes_fd, "%0d\n", code);
        end
        $fclose(codes_fd);
        $finish;
    end

endmodule
