// Third-order MASH 1-1-1 modulator for the fractional divider.

`timescale 1ns / 1ps

module mash111 (
    input  logic        clk,    // divider output, rising edge
    input  logic        reset,  // active high, asynchronous assert
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    output logic [3:0]  p       // modulus minus 16
);

    // ACCUMULATORS
    logic [15:0] acc1, acc2, acc3;
    logic [16:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;

    assign sum1   = {1'b0, acc1} + {1'b0, frac};
    assign sum2   = {1'b0, acc2} + {1'b0, sum1[15:0]};
    assign sum3   = {1'b0, acc3} + {1'b0, sum2[15:0]};
    assign carry1 = sum1[16];
    assign carry2 = sum2[16];
    assign carry3 = sum3[16];

    // ERROR CANCELLATION
    logic              carry2_d, carry3_d, carry3_dd;
    logic signed [3:0] offset;                            // -3 to +4
    logic [3:0]        p_next;

    assign offset = $signed({3'b0, carry1})
                  + $signed({3'b0, carry2}) - $signed({3'b0, carry2_d})
                  + $signed({3'b0, carry3}) - $signed({2'b0, carry3_d, 1'b0}) + $signed({3'b0, carry3_dd});
    assign p_next = 4'(nint + 5'(offset) - 5'd16);

    // STATE
    // The reset is asynchronous because the divider clock may not run until the
    // oscillator has started. Its release must be synchronised to clk outside.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            p         <= 4'd8;                             // modulus 24
        end else begin
            acc1      <= sum1[15:0];
            acc2      <= sum2[15:0];
            acc3      <= sum3[15:0];
            carry2_d  <= carry2;
            carry3_d  <= carry3;
            carry3_dd <= carry3_d;
            p         <= p_next;
        end
    end

endmodule
