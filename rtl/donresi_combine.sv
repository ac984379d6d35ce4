// Donresi code from the coarse and fine registers
module donresi_combine (
    input  logic [2:0] coarse,
    input  logic [7:0] fine,
    output logic [9:0] code
);

    // code = 128 * coarse + fine - 64, range -64 .. 1087
    logic signed [11:0] sum;

    assign sum = $signed({2'b00, coarse, 7'b0000000}) + $signed({4'b0000, fine}) - 12'sd64;

    assign code = (sum < 0)          ? 10'd0
                : (sum > 12'sd1023) ? 10'd1023
                :                     sum[9:0];

endmodule
