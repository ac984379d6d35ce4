// Donresi real-number model
//
// The converter's analog part is modelled with real numbers around the
// product logic (donresi_control). Each group of the array is a capacitance,
// and on every cycle the charge on the floating nodes vtop and vx is kept
// while the bottom plates follow the control outputs. vhold follows a share
// of each vtop step through the preamp's pair. The comparator takes vtop
// against vhold with an offset and seeded Gaussian noise. The reset's
// injection and kT/C noise are added to vtop and vhold when they are
// released at the sampling edge.
module donresi_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  real        vin,
    output logic [9:0] data,
    output logic       valid
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real FEMTO = 1.0e-15;
    localparam real UNIT = 19.8;

    // Parameters, capacitances in fF
    real c_coarse [3];
    real c_terminator;
    real c_fine [8];
    real c_bridge;
    real c_hold;
    real c_top_ground;
    real c_x_ground;
    real c_x_top;
    real vref;
    real vcm;
    real offset;
    real injection;
    real hold_follows;
    real hold_square;
    real noise_rms;
    real temperature;
    int  ktc_noise;
    int  seed;
    logic [63:0] random_state;

    function automatic real plusarg_real(input string name, input real fallback);
        real value;
        string format;
        format = {name, "=%f"};
        if ($value$plusargs(format, value))
            return value;
        return fallback;
    endfunction

    initial begin
        c_coarse[2]   = plusarg_real("c_coarse2", 32 * UNIT);
        c_coarse[1]   = plusarg_real("c_coarse1", 16 * UNIT);
        c_coarse[0]   = plusarg_real("c_coarse0", 8 * UNIT);
        c_terminator  = plusarg_real("c_terminator", 8 * UNIT);
        c_fine[7]     = plusarg_real("c_fine7", 8 * UNIT);
        c_fine[6]     = plusarg_real("c_fine6", 4 * UNIT);
        c_fine[5]     = plusarg_real("c_fine5", 2 * UNIT);
        c_fine[4]     = plusarg_real("c_fine4", 1 * UNIT);
        c_fine[3]     = plusarg_real("c_fine3", 8 * UNIT);
        c_fine[2]     = plusarg_real("c_fine2", 4 * UNIT);
        c_fine[1]     = plusarg_real("c_fine1", 2 * UNIT);
        c_fine[0]     = plusarg_real("c_fine0", 1 * UNIT);
        c_bridge      = plusarg_real("c_bridge", 1 * UNIT);
        c_hold        = plusarg_real("c_hold", 32 * UNIT);
        c_top_ground  = plusarg_real("c_top_ground", 0.0);
        c_x_ground    = plusarg_real("c_x_ground", 0.0);
        c_x_top       = plusarg_real("c_x_top", 0.0);
        vref          = plusarg_real("vref", 1.2);
        vcm           = plusarg_real("vcm", 0.6);
        offset        = plusarg_real("offset", 0.0);
        injection     = plusarg_real("injection", 0.0);
        hold_follows  = plusarg_real("hold_follows", 0.0);
        hold_square   = plusarg_real("hold_square", 0.0);
        noise_rms     = plusarg_real("noise_rms", 0.0);
        temperature   = plusarg_real("temperature", 300.0);
        ktc_noise     = $rtoi(plusarg_real("ktc_noise", 0.0));
        seed          = $rtoi(plusarg_real("seed", 1.0));
        random_state  = 64'h9E37_79B9_7F4A_7C15 ^ 64'(seed);

        vtop = vcm;
        vhold = vcm;
        vx = 0.0;
        released = 1'b0;
    end

    // Seeded Gaussian source
    // xorshift64 and Box-Muller, so that a run repeats exactly on every
    // simulator and host.

    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 7);
        random_state = random_state ^ (random_state << 17);
        return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.14159265358979 * uniform();
        return radius * $cos(angle);
    endfunction

    // Logic
    logic       sample;
    logic       boost;
    logic       reset;
    logic       vcm_en;
    logic       preamp_en;
    logic       compare;
    logic [2:0] cbit;
    logic [7:0] fbit;
    logic       cmp;

    donresi_control control (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .cmp      (cmp),
        .sample   (sample),
        .boost    (boost),
        .reset    (reset),
        .vcm_en   (vcm_en),
        .preamp_en(preamp_en),
        .compare  (compare),
        .cbit     (cbit),
        .fbit     (fbit),
        .data     (data),
        .valid    (valid)
    );

    // Bottom plates
    // The coarse groups and the terminator sit on vin while sample is high.
    // Fine bits 7..4 face vtop, bits 3..0 face vx.
    real coarse_bottom [3];
    real terminator_bottom;
    real fine_bottom [8];

    always_comb begin
        for (int bit_index = 0; bit_index < 3; bit_index++)
            coarse_bottom[bit_index] = sample ? vin : (cbit[bit_index] ? vref : 0.0);
        terminator_bottom = sample ? vin : 0.0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            fine_bottom[bit_index] = fbit[bit_index] ? vref : 0.0;
    end

    // Node capacitances
    real c_top_total;
    real c_x_total;
    real c_coupling;

    always_comb begin
        c_coupling  = c_bridge + c_x_top;
        c_top_total = c_coarse[2] + c_coarse[1] + c_coarse[0] + c_terminator
                    + c_fine[7] + c_fine[6] + c_fine[5] + c_fine[4]
                    + c_top_ground + c_coupling;
        c_x_total   = c_fine[3] + c_fine[2] + c_fine[1] + c_fine[0]
                    + c_x_ground + c_coupling;
    end

    // Node voltages
    real vtop;
    real vx;
    logic forcing = 1'b0;
    logic forced_cmp = 1'b0;
    real vhold;
    real top_released;
    real hold_released;
    logic released;

    real last_coarse [3];
    real last_terminator;
    real last_fine [8];

    // Charge redistribution
    // Bottom-plate steps inject charge into vtop and vx:
    //   c_top_total * dvtop - c_coupling * dvx = q_top
    //   c_x_total * dvx - c_coupling * dvtop = q_x
    // vhold follows vtop's move from its release level through the preamp's pair,
    // by hold_follows of it less hold_square times its square.
    // Updates run on the falling edge, after the control outputs have moved
    // and before the comparator decides.
    always @(negedge clk) begin
        real q_top;
        real q_x;
        real determinant;

        if (reset) begin
            vtop = vcm;
            vhold = vcm;
            vx = 0.0;
            released = 1'b0;
        end else begin
            if (!released) begin
                vtop = vtop + injection;
                if (ktc_noise != 0) begin
                    vtop = vtop + gaussian() * $sqrt(BOLTZMANN * temperature / (c_top_total * FEMTO));
                    vhold = vhold + gaussian() * $sqrt(BOLTZMANN * temperature / (c_hold * FEMTO));
                end
                top_released = vtop;
                hold_released = vhold;
                released = 1'b1;
            end

            q_top = c_terminator * (terminator_bottom - last_terminator);
            for (int bit_index = 0; bit_index < 3; bit_index++)
                q_top += c_coarse[bit_index] * (coarse_bottom[bit_index] - last_coarse[bit_index]);
            for (int bit_index = 4; bit_index < 8; bit_index++)
                q_top += c_fine[bit_index] * (fine_bottom[bit_index] - last_fine[bit_index]);

            q_x = 0.0;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                q_x += c_fine[bit_index] * (fine_bottom[bit_index] - last_fine[bit_index]);

            determinant = c_top_total * c_x_total - c_coupling * c_coupling;
            vtop = vtop + (c_x_total * q_top + c_coupling * q_x) / determinant;
            vhold = hold_released + hold_follows * (vtop - top_released)
                  - hold_square * (vtop - top_released) * (vtop - top_released);
            vx = vx + (c_coupling * q_top + c_top_total * q_x) / determinant;
        end

        last_coarse = coarse_bottom;
        last_terminator = terminator_bottom;
        last_fine = fine_bottom;

        // Comparator, or a decision handed in by the testbench
        if (compare)
            cmp = forcing ? forced_cmp : vtop - vhold + offset + noise_rms * gaussian() > 0.0;
    end

endmodule
