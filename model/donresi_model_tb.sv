// Model testbench: converts the levels of +inputs=FILE and prints each code,
// with +residues=FILE writes vtop - vhold before every decision, and with
// +decisions=FILE takes every decision from that file (0 or 1 each)
`timescale 1ns / 1ps

module donresi_model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    real        vin = 0.0;
    logic [9:0] data;
    logic       valid;

    donresi_model model (.clk(clk), .rst_n(rst_n), .pd(pd), .vin(vin), .data(data), .valid(valid));

    always #125 clk = ~clk;

    real levels [$];
    real level;
    string path;
    int file;
    int count;
    int power_down_after = -1;
    string residue_path;
    int residue_file = 0;

    // Handed-in decisions are set up after the rising edge that raises compare.
    logic decisions [$];
    string decision_path;
    int decision_file;
    int decision;
    always @(posedge clk) begin
        #1;
        if (model.forcing && model.compare) begin
            if (decisions.size() == 0) begin
                $display("error: more decisions than %s holds", decision_path);
                $fatal(1);
            end
            model.forced_cmp = decisions.pop_front();
        end
    end

    // The model moves vtop on the falling edge, so the residue is read just after it.
    always @(negedge clk) begin
        #1;
        if (residue_file != 0 && model.compare)
            $fdisplay(residue_file, "residue %.9f", model.vtop - model.vhold);
    end

    initial begin
        if (!$value$plusargs("inputs=%s", path)) begin
            $display("error: no +inputs=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        while ($fscanf(file, "%f", level) == 1)
            levels.push_back(level);
        $fclose(file);
        if (levels.size() == 0) begin
            $display("error: no levels in %s", path);
            $fatal(1);
        end

        void'($value$plusargs("power_down_after=%d", power_down_after));
        if ($value$plusargs("decisions=%s", decision_path)) begin
            decision_file = $fopen(decision_path, "r");
            if (decision_file == 0) begin
                $display("error: cannot open %s", decision_path);
                $fatal(1);
            end
            while ($fscanf(decision_file, "%d", decision) == 1)
                decisions.push_back(decision != 0);
            $fclose(decision_file);
            model.forcing = 1'b1;
        end
        if ($value$plusargs("residues=%s", residue_path)) begin
            residue_file = $fopen(residue_path, "w");
            if (residue_file == 0) begin
                $display("error: cannot write %s", residue_path);
                $fatal(1);
            end
        end

        vin = levels[0];
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // vin moves only after valid, well away from the next sampling edge
        for (int index = 0; index < levels.size(); index++) begin
            count = 0;
            while (!valid) begin
                @(negedge clk);
                count++;
                if (count > 100) begin
                    $display("error: no valid for level %0d", index);
                    $fatal(1);
                end
            end
            $display("level %0d vin %.9f code %0d", index, vin, data);
            if (index + 1 < levels.size())
                vin = levels[index + 1];
            @(negedge clk);

            // Power-down in the middle of one acquisition
            if (index == power_down_after) begin
                repeat (4) @(negedge clk);
                pd = 1'b1;
                repeat (8) @(negedge clk);
                pd = 1'b0;
            end
        end
        $display("done %0d", levels.size());
        if (residue_file != 0)
            $fclose(residue_file);
        $finish;
    end

endmodule
