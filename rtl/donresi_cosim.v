// d_cosim wrapper: one input vector and one output vector
module donresi_cosim (
    input  [3:0]  in,
    output [27:0] out
);

    donresi_control control (
        .clk      (in[3]),
        .rst_n    (in[2]),
        .pd       (in[1]),
        .cmp      (in[0]),
        .sample   (out[16]),
        .boost    (out[15]),
        .reset    (out[14]),
        .vcm_en   (out[13]),
        .preamp_en(out[12]),
        .compare  (out[11]),
        .cbit     (out[10:8]),
        .fbit     (out[7:0]),
        .data     (out[27:18]),
        .valid    (out[17])
    );

endmodule
