// Single-vector wrapper of mash111 for the d_cosim model in ngspice.

`timescale 1ns / 1ps

module mash111_cosim (
    input  logic [22:0] in,    // {reset, clk, nint[4:0], frac[15:0]}
    output logic [3:0]  out    // p[3:0]
);

    mash111 modulator (
        .clk   (in[21]),
        .reset (in[22]),
        .nint  (in[20:16]),
        .frac  (in[15:0]),
        .p     (out)
    );

endmodule
