// ---------------------------------------------------------------------------
// tap_step_tb.sv  one input step into the real-number model, taps read back
// ---------------------------------------------------------------------------
// Plusargs: +params=FILE, +from=V and +to=V (differential input, volts),
// +vcm=V. The input holds FROM for 100 ns, steps to TO at once, and every
// tap's voltage is printed at 0, T/2 and T after the step (T = 1/300 MHz):
//   tap K T_PS VOLTS
// The clock stays low, so only the taps move.

`timescale 1ps / 1fs

module tap_step_tb;

    localparam real PERIOD_PS = 1.0e12 / 300.0e6;

    real  vinp, vinn, from_v, to_v, vcm;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [14:0] therm;
    logic [3:0]  code;

    adc_model dut (.vinp(vinp), .vinn(vinn), .clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    task automatic show(input real after_ps);
        dut.advance();
        for (int k = 0; k < 16; k++) $display("tap %0d %.3f %.12e", k, after_ps, dut.tap_v[k]);
    endtask

    initial begin
        if (!$value$plusargs("from=%f", from_v) || !$value$plusargs("to=%f", to_v) || !$value$plusargs("vcm=%f", vcm))
            $fatal(1, "tap_step_tb: needs +from=V +to=V +vcm=V");
        vinp = vcm + 0.5 * from_v;
        vinn = vcm - 0.5 * from_v;
        #100000;
        show(0.0);
        vinp = vcm + 0.5 * to_v;
        vinn = vcm - 0.5 * to_v;
        #(0.5 * PERIOD_PS) show(0.5 * PERIOD_PS);
        #(0.5 * PERIOD_PS) show(PERIOD_PS);
        $finish;
    end

endmodule
