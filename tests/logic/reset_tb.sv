// Reset test: every output of the logic must be known after reset
`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        cmp = 1'bx;
    logic [27:0] out;
    int          unknown = 0;

    donresi_cosim dut (.in({clk, rst_n, pd, cmp}), .out(out));

    task automatic check(input string phase);
        for (int i = 0; i < 28; i++)
            if ($isunknown(out[i])) begin
                unknown++;
                $display("unknown: out[%0d] after %s", i, phase);
            end
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            #125 clk = 1'b1;
            #125 clk = 1'b0;
        end
    endtask

    initial begin
        // Reset with the clock stopped and cmp unknown
        #10 rst_n = 1'b0;
        #10 check("rst_n without clock");

        clocks(3);
        check("rst_n with clock");

        // Run a conversion with cmp known, then power down mid-conversion
        cmp = 1'b0;
        rst_n = 1'b1;
        clocks(14);
        cmp = 1'bx;
        #10 pd = 1'b1;
        #10 check("pd without clock");

        clocks(2);
        check("pd with clock");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
