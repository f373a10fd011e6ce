// ---------------------------------------------------------------------------
// encoder_cosim.sv  encoder wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
// vlnggen reorders ports, so the wrapper has one input and one output
// vector. d_cosim numbers vector bits from the MSB: A-device input 0 is
// in[16] (rst_n), 1 is clk, 2..16 are therm[14..0]; output 0 is code[3].

`timescale 1ps / 1ps

module encoder_cosim (
    input  logic [16:0] in,
    output logic [3:0]  out
);

    encoder core (
        .clk   (in[15]),
        .rst_n (in[16]),
        .therm (in[14:0]),
        .code  (out)
    );

endmodule
