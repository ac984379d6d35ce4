// Donresi conversion control
//
// A 20-cycle counter runs the conversion: acquisition in cycles 0 to 4, coarse
// decisions in 5 to 7, residue transfer in 8, fine decisions in 9 to 16 and
// spare cycles 17 to 19. Each decision takes cmp on the rising edge that ends
// a compare cycle, clears the bit under test when vtop was above vhold and
// sets the next lower bit. Every output is a flip-flop, so the analog side
// sees one clean edge per cycle.
module donresi_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       sample,
    output logic       boost,
    output logic       reset,
    output logic       vcm_en,
    output logic       preamp_en,
    output logic       compare,
    output logic [2:0] cbit,
    output logic [7:0] fbit,
    output logic [9:0] data,
    output logic       valid
);

    localparam logic [4:0] LAST_CYCLE  = 5'd19;
    localparam logic [4:0] SPARE_CYCLE = 5'd17;
    localparam logic [2:0] COARSE_MID  = 3'b100;
    localparam logic [7:0] FINE_ZERO   = 8'd64;
    localparam logic [7:0] FINE_START  = 8'd128;

    // Reset synchroniser
    // pd holds the logic in reset like rst_n. Assertion is asynchronous, and
    // release is taken through two flip-flops so that no register leaves
    // reset in the middle of a clock edge.
    logic reset_request_n;
    logic [1:0] reset_sync;
    logic core_rst_n;

    assign reset_request_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // Cycle counter
    logic [4:0] cycle;
    logic [4:0] next_cycle;

    assign next_cycle = (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n)
            cycle <= SPARE_CYCLE;
        else
            cycle <= next_cycle;
    end

    // Phase outputs, decoded from the next cycle
    // Reset comes on in cycle 17, before the fine DAC returns to its zero at
    // 17->18, so vtop sits on vcm when its plates move. After an overrange input
    // vtop ends low, and the step could otherwise take it below vss for reset
    // to close over.
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            sample    <= 1'b0;
            boost     <= 1'b0;
            reset     <= 1'b0;
            vcm_en    <= 1'b0;
            preamp_en <= 1'b0;
            compare   <= 1'b0;
        end else begin
            sample    <= next_cycle <= 5'd4;
            boost     <= next_cycle >= 5'd1 && next_cycle <= 5'd4;
            reset     <= next_cycle <= 5'd4 || next_cycle >= SPARE_CYCLE;
            vcm_en    <= next_cycle <= 5'd4 || next_cycle >= SPARE_CYCLE;
            // The preamp's turn-on kicks vtop and vhold by about 0.1 V, which the weak vcm
            // source needs most of the acquisition to take back, so it starts in cycle 1.
            preamp_en <= next_cycle >= 5'd1 && next_cycle <= 5'd16;
            compare   <= (next_cycle >= 5'd5 && next_cycle <= 5'd7)
                      || (next_cycle >= 5'd9 && next_cycle <= 5'd16);
        end
    end

    // Bits under test
    logic [2:0] coarse_trial;
    logic [7:0] fine_trial;
    logic [2:0] coarse_decided;
    logic [7:0] fine_decided;

    assign coarse_trial = COARSE_MID >> (cycle - 5'd5);
    assign fine_trial   = 8'b1000_0000 >> (cycle - 5'd9);

    assign coarse_decided = cmp ? (cbit & ~coarse_trial) : cbit;
    assign fine_decided   = cmp ? (fbit & ~fine_trial) : fbit;

    // Code of the finished conversion
    logic [9:0] code;

    donresi_combine combine (
        .coarse(cbit),
        .fine  (fine_decided),
        .code  (code)
    );

    // Coarse and fine search
    // The fine register keeps its final value through cycle 17 and returns
    // to the DAC zero at the 17->18 edge. The coarse register keeps its code
    // into acquisition and returns to mid-scale at 0->1, where its switches
    // are off and the plates sit on vin, so that no coarse plate moves at the
    // return.
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            cbit  <= COARSE_MID;
            fbit  <= FINE_ZERO;
            data  <= 10'd0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (cycle)
                5'd5, 5'd6, 5'd7:
                    cbit <= coarse_decided | (coarse_trial >> 1);

                5'd8:
                    fbit <= FINE_START;

                5'd9, 5'd10, 5'd11, 5'd12, 5'd13, 5'd14, 5'd15:
                    fbit <= fine_decided | (fine_trial >> 1);

                5'd16: begin
                    fbit  <= fine_decided;
                    data  <= code;
                    valid <= 1'b1;
                end

                5'd17:
                    fbit <= FINE_ZERO;

                5'd0:
                    cbit <= COARSE_MID;

                default: ;
            endcase
        end
    end

endmodule
