// ---------------------------------------------------------------------------
// adc_model.sv  real-number model of the eggshell-ladder converter
// ---------------------------------------------------------------------------
// Simulator: Icarus Verilog 13 (iverilog -g2012, vvp). It takes real ports
// and real arithmetic with $exp, reads the parameter file with $fscanf at
// time 0, and compiles in a fraction of a second, so each bench run builds the
// model afresh; a 4096-sample record with 16 input steps a period runs in
// under a minute (51 s on the loaded 8-core machine, 37 s with the former
// one pole a tap), enough for the long records. Verilator would run faster, but
// compiles C++ for every build and needs --timing for the delays below.
//
// Equations, for the parameters that the bench writes from its block runs at
// the same corner and range (measure/blockruns.py):
//
//   DC tap     L_k(v) = g_k,j * v + o_k,j      for v in piece j of the tap's
//                                              sweep (v: the tap's own pin,
//                                              INP for p0..p7, INN for n0..n7)
//   tap        H_k(s) = (1 + s tauz_k) e^(-s D_k) / ((1 + s tau1_k)(1 + s tau2_k)),
//              fitted to the tap's response with its preamps attached:
//              tau1 the tap's own pole; a lag beyond it (the chain's spread
//              RC, the wiring) is the second pole tau2 or the delay D; a lead
//              is the zero tauz < tau1, the follower's feed-through through its C_gs
//              (phi = tauz / tau1 of a step passes at once). Any of tau2,
//              tauz, D may be 0. The tap's level follows its pin D late,
//              L_k(t) = L_k(v(t - D_k)), through two first-order states:
//                tau1 du/dt = L - u                  (the pole and the zero:
//                w = phi L + (1 - phi) u              w = (1 + s tauz)/(1 + s tau1) L)
//                tau2 dV/dt = w - V                  (the second pole)
//              L holds between the (delayed) input changes, so over a span t
//              at a held L, with d1 = u(t0) - L, d2 = V(t0) - L, c = (1 - phi) d1,
//                u(t0+t) = L + d1 e^-t/tau1
//                V(t0+t) = L + A e^-t/tau1 + (d2 - A) e^-t/tau2,
//                          A = c tau1 / (tau1 - tau2)
//              V = w for tau2 = 0, and V = L + (d2 + c t/tau) e^-t/tau for
//              tau1 = tau2 = tau.
//   comparator q_t = (V_Pa - V_Nb) + (V_Pc - V_Nd) + offset_t > 0
//                                              at each rising clk edge
//                                              (StrongARM), held to the next
//                                              (SR latch); a b c d from the
//                                              bank's tap map
//   encoder    rtl/encoder.sv itself: falling-edge capture, majority bubble
//              correction, output register; the code changes on the third
//              rising edge after the sampling edge
//
// Parameter file (one run, not kept): a header line, then in this order
//   corner NAME / range_mv R / vcm V / lsb V / points N,
//   16 x { tap NAME TAU1_S TAU2_S TAUZ_S DELAY_S, N pin volts ascending, N tap volts },
//   15 x { comparator T A B C D OFFSET_V }, end.
// Anything else in its place stops the simulation with $fatal.

`timescale 1ps / 1fs

module adc_model #(
    parameter int POINTS_MAX = 256
) (
    input  real         vinp,
    input  real         vinn,
    input  logic        clk,
    input  logic        rst_n,
    output logic [14:0] therm,
    output logic [3:0]  code
);

    localparam int TAPS = 16;          // p0..p7 are 0..7, n0..n7 are 8..15
    localparam int COMPARATORS = 15;   // t = -7..+7 at index t + 7

    // ---- parameters ----------------------------------------------------------
    int  points;
    real vcm, lsb, range_mv;
    real pin_at   [TAPS][POINTS_MAX];  // sweep points of each tap's DC transfer
    real gain     [TAPS][POINTS_MAX];  // g_k,j of piece j (pin_at[j] .. pin_at[j+1])
    real offset   [TAPS][POINTS_MAX];  // o_k,j
    real tau1     [TAPS];              // the slower pole's time constant, seconds
    real tau2     [TAPS];              // the faster one's, 0 for none
    real phi      [TAPS];              // tauz / tau1, the share of a step that passes at once
    real delay    [TAPS];              // D_k, seconds
    int  tap_a [COMPARATORS], tap_b [COMPARATORS], tap_c [COMPARATORS], tap_d [COMPARATORS];
    real comparator_offset [COMPARATORS];

    // ---- state ---------------------------------------------------------------
    real inner_v [TAPS];               // u_k, the first pole's state, at time last_time
    real tap_v [TAPS];                 // V_k at time last_time
    // the pins' changes, oldest first: each holds from its time to the next;
    // tap k follows entry applied[k], D_k late
    real change_time [$], change_p [$], change_n [$];
    int  applied [TAPS];
    real last_time;                    // seconds
    logic loaded = 1'b0;

    // ---- DC transfer of tap k: its piece of the swept line ----------------
    // piece[k] remembers the last piece, so a slow input moves it a step at most
    int piece [TAPS];

    function automatic real dc_level(input int k, input real v);
        int j;
        j = piece[k];
        while (j > 0 && v < pin_at[k][j]) j--;
        while (j < points - 2 && v > pin_at[k][j + 1]) j++;
        piece[k] = j;
        return gain[k][j] * v + offset[k][j];
    endfunction

    function automatic real pin_of(input int k, input int entry);
        return k < 8 ? change_p[entry] : change_n[entry];
    endfunction

    // ---- two poles per tap over a span at a held level ------------------------
    task automatic settle(input int k, input real span, input real level);
        real d1, d2, c, e1, e2, a;
        d1 = inner_v[k] - level;
        d2 = tap_v[k] - level;
        c  = (1.0 - phi[k]) * d1;
        e1 = $exp(-span / tau1[k]);
        if (tau2[k] == 0.0)
            tap_v[k] = level + c * e1;
        else if (tau1[k] - tau2[k] < 1e-6 * tau1[k])
            tap_v[k] = level + (d2 + c * span / tau1[k]) * e1;
        else begin
            a  = c * tau1[k] / (tau1[k] - tau2[k]);
            e2 = $exp(-span / tau2[k]);
            tap_v[k] = level + a * e1 + (d2 - a) * e2;
        end
        inner_v[k] = level + d1 * e1;
    endtask

    // ---- every tap advanced to now, through its delayed input changes --------
    task automatic advance();
        real now, from, at;
        now = $realtime * 1e-12;
        if (now > last_time) begin
            for (int k = 0; k < TAPS; k++) begin
                from = last_time;
                while (applied[k] + 1 < change_time.size()
                       && change_time[applied[k] + 1] + delay[k] <= now) begin
                    at = change_time[applied[k] + 1] + delay[k];
                    if (at > from) settle(k, at - from, dc_level(k, pin_of(k, applied[k])));
                    from = at;
                    applied[k]++;
                end
                settle(k, now - from, dc_level(k, pin_of(k, applied[k])));
            end
            last_time = now;
        end
    endtask

    // ---- parameter file --------------------------------------------------------
    function automatic int tap_index(input string name);
        int k;
        if (name.len() != 2 || (name[0] != "p" && name[0] != "n") || name[1] < "0" || name[1] > "7")
            return -1;
        k = name[1] - "0";
        return name[0] == "p" ? k : k + 8;
    endfunction

    task automatic expect_key(input int fd, input string key);
        string found;
        if ($fscanf(fd, "%s", found) != 1 || found != key)
            $fatal(1, "adc_model: parameter file: expected '%s', found '%s'", key, found);
    endtask

    task automatic read_real(input int fd, input string what, output real value);
        if ($fscanf(fd, "%f", value) != 1)
            $fatal(1, "adc_model: parameter file: %s is not a number", what);
    endtask

    task automatic load(input string path);
        int fd, t, a, b, c, d;
        string name, header;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "adc_model: can't open the parameter file '%s'", path);
        expect_key(fd, "eggshell-ladder-model-parameters");
        if ($fscanf(fd, "%d", t) != 1 || t != 3) $fatal(1, "adc_model: parameter file of an unknown version");
        expect_key(fd, "corner");
        if ($fscanf(fd, "%s", name) != 1) $fatal(1, "adc_model: parameter file: no corner name");
        expect_key(fd, "range_mv"); read_real(fd, "range_mv", range_mv);
        expect_key(fd, "vcm");      read_real(fd, "vcm", vcm);
        expect_key(fd, "lsb");      read_real(fd, "lsb", lsb);
        expect_key(fd, "points");
        if ($fscanf(fd, "%d", points) != 1 || points < 2 || points > POINTS_MAX)
            $fatal(1, "adc_model: parameter file: points must be 2..%0d", POINTS_MAX);
        for (int n = 0; n < TAPS; n++) begin
            int k;
            real levels [POINTS_MAX];
            expect_key(fd, "tap");
            if ($fscanf(fd, "%s", name) != 1 || tap_index(name) != n)
                $fatal(1, "adc_model: parameter file: tap %0d out of order ('%s')", n, name);
            k = n;
            read_real(fd, "a tap time constant", value);
            if (!(value > 0.0)) $fatal(1, "adc_model: tap %s: tau1 %g s is not positive", name, value);
            tau1[k] = value;
            read_real(fd, "a tap time constant", value);
            if (!(value >= 0.0 && value <= tau1[k]))
                $fatal(1, "adc_model: tap %s: tau2 %g s is not within 0..tau1", name, value);
            tau2[k] = value;
            read_real(fd, "a tap zero", value);
            if (!(value >= 0.0 && value < tau1[k]))
                $fatal(1, "adc_model: tap %s: tauz %g s is not within 0..tau1", name, value);
            phi[k] = value / tau1[k];
            read_real(fd, "a tap delay", value);
            if (!(value >= 0.0 && value <= 1e-9))
                $fatal(1, "adc_model: tap %s: delay %g s is not within 0..1 ns", name, value);
            delay[k] = value;
            // read through a scalar: Icarus 13 faults on an array element as a task output
            for (int j = 0; j < points; j++) begin
                read_real(fd, "a pin voltage", value);
                pin_at[k][j] = value;
            end
            for (int j = 0; j < points; j++) begin
                read_real(fd, "a tap voltage", value);
                levels[j] = value;
            end
            for (int j = 0; j + 1 < points; j++) begin
                if (!(pin_at[k][j + 1] > pin_at[k][j]))
                    $fatal(1, "adc_model: tap %s: pin voltages do not rise", name);
                gain[k][j]   = (levels[j + 1] - levels[j]) / (pin_at[k][j + 1] - pin_at[k][j]);
                offset[k][j] = levels[j] - gain[k][j] * pin_at[k][j];
            end
        end
        for (int n = 0; n < COMPARATORS; n++) begin
            expect_key(fd, "comparator");
            if ($fscanf(fd, "%d %d %d %d %d", t, a, b, c, d) != 5 || t != n - 7)
                $fatal(1, "adc_model: parameter file: comparator %0d out of order", n - 7);
            if (a < 0 || a > 7 || b < 0 || b > 7 || c < 0 || c > 7 || d < 0 || d > 7)
                $fatal(1, "adc_model: comparator %0d: a tap index is outside 0..7", t);
            tap_a[n] = a; tap_b[n] = b + 8; tap_c[n] = c; tap_d[n] = d + 8;
            read_real(fd, "a comparator offset", value);
            comparator_offset[n] = value;
        end
        expect_key(fd, "end");
        $fclose(fd);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "adc_model: no +params=FILE");
        load(path);
        // start settled at the inputs that the bench sets at time 0
        #1;
        last_time = $realtime * 1e-12;
        change_time.push_back(last_time);
        change_p.push_back(vinp);
        change_n.push_back(vinn);
        for (int k = 0; k < TAPS; k++) begin
            applied[k] = 0;
            piece[k] = 0;
            tap_v[k] = dc_level(k, pin_of(k, 0));
            inner_v[k] = tap_v[k];
        end
        therm  = '0;
        loaded = 1'b1;
    end

    // ---- inputs: advance over the old values, then record the new ones ------
    // entries that every tap has passed are dropped
    always @(vinp or vinn) if (loaded) begin
        int oldest;
        advance();
        change_time.push_back($realtime * 1e-12);
        change_p.push_back(vinp);
        change_n.push_back(vinn);
        oldest = applied[0];
        for (int k = 1; k < TAPS; k++) if (applied[k] < oldest) oldest = applied[k];
        repeat (oldest) begin
            void'(change_time.pop_front());
            void'(change_p.pop_front());
            void'(change_n.pop_front());
        end
        for (int k = 0; k < TAPS; k++) applied[k] -= oldest;
    end

    // ---- comparators: StrongARM decision at the rising edge, SR latch hold --
    always @(posedge clk) if (loaded) begin
        advance();
        for (int n = 0; n < COMPARATORS; n++)
            therm[n] <= (tap_v[tap_a[n]] - tap_v[tap_b[n]]) + (tap_v[tap_c[n]] - tap_v[tap_d[n]])
                        + comparator_offset[n] > 0.0;
    end

    // ---- encoder: the RTL itself ---------------------------------------------
    encoder u_encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

endmodule
