// Control outputs over two conversions, one line per rising clock edge, for the timing figure
`timescale 1ns / 1ps

module timing_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       cmp;
    logic       sample, boost, reset, vcm_en, preamp_en, compare, valid;
    logic [2:0] cbit;
    logic [7:0] fbit;
    logic [9:0] data;

    donresi_control control (.*);

    // vtop above vhold on every other decision, so both kinds of step show
    int edges = 0;
    assign cmp = edges[0];

    always #125 clk = ~clk;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (50) begin
            @(posedge clk);
            #1;
            edges++;
            $display("%0d sample %b boost %b reset %b vcm_en %b preamp_en %b compare %b cbit %0d fbit %0d valid %b",
                     edges, sample, boost, reset, vcm_en, preamp_en, compare, cbit, fbit, valid);
        end
        $finish;
    end

endmodule
