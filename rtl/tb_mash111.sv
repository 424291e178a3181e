// Self-checking testbench of mash111 for Icarus Verilog.

`timescale 1ns / 1ps

module tb_mash111;

    logic        clk = 1'b0;
    logic        reset = 1'b0;
    logic [4:0]  nint;
    logic [15:0] frac;
    logic [3:0]  p;

    mash111 dut (.clk(clk), .reset(reset), .nint(nint), .frac(frac), .p(p));

    integer cycles, code, file, cycle, failures, sum, low, high;
    real    mean, target;
    reg [1023:0] out_path;

    always #4 clk = ~clk;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 10)
            $display("FAIL %s", message);
    endtask

    initial begin
        failures = 0;
        if (!$value$plusargs("nint=%d", code)) code = 24;
        nint = code[4:0];
        if (!$value$plusargs("frac=%d", code)) code = 24314;
        frac = code[15:0];
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 65536;
        file = 0;
        if ($value$plusargs("out=%s", out_path)) begin
            file = $fopen(out_path, "w");
            if (file == 0) fail("cannot open the sequence file");
        end
        low  = nint - 19;
        high = nint - 12;

        // ASYNCHRONOUS RESET
        // Reset is asserted between clock edges and p is read before the next
        // edge, so a synchronous reset would leave p unknown here.
        #1 reset = 1'b1;
        #1 if (p !== 4'd8) fail($sformatf("p is %b in reset before any clock edge", p));
        repeat (3) @(negedge clk);
        if (p !== 4'd8) fail($sformatf("p is %b in reset after three edges", p));
        reset = 1'b0;

        // SEQUENCE
        sum = 0;
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            @(negedge clk);
            if ($isunknown(p))
                fail($sformatf("p unknown in cycle %0d", cycle));
            else if (p < low || p > high)
                fail($sformatf("p %0d outside %0d to %0d in cycle %0d", p, low, high, cycle));
            sum = sum + p;
            if (file != 0) $fdisplay(file, "%0d", p);
        end
        if (file != 0) $fclose(file);

        mean   = 1.0 * sum / cycles + 16.0;
        target = nint + frac / 65536.0;
        $display("mean %.6f target %.6f error %.3e over %0d cycles", mean, target, mean - target, cycles);
        if (cycles >= 65536 && (mean - target > 1e-4 || target - mean > 1e-4))
            fail("mean of p + 16 is more than 1e-4 from NINT + FRAC/65536");

        if (failures == 0)
            $display("PASS tb_mash111");
        else
            $display("FAIL tb_mash111 with %0d failures", failures);
        $finish;
    end

endmodule
