// Reset test of sar_logic in Icarus, counting output bits that are ever unknown once reset is held.

`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF_PERIOD = 31.25;
    localparam int  OUTPUT_BITS = 48;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_p = 1'b0;
    logic       test = 1'b0;
    logic       trim_load = 1'b0;
    logic [5:0] trim_value = 6'b100101;

    logic       sample, cal, comp_enable, comp_clr, valid, cal_done;
    logic [4:0] dac_pa, dac_pb, dac_na, dac_nb, trim_p, trim_n;
    logic [5:0] code, trim_word;

    sar_logic dut (.*);

    // OUTPUTS UNDER TEST
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;

    assign outputs = {sample, cal, comp_enable, comp_clr, dac_pa, dac_pb, dac_na, dac_nb,
                      trim_p, trim_n, code, valid, cal_done, trim_word};

    string names [OUTPUT_BITS];

    initial begin
        int index;
        index = OUTPUT_BITS - 1;
        foreach (names[i]) names[i] = "";
        names[index--] = "sample";
        names[index--] = "cal";
        names[index--] = "comp_enable";
        names[index--] = "comp_clr";
        for (int bit_index = 4; bit_index >= 0; bit_index--) names[index--] = $sformatf("dac_pa[%0d]", bit_index);
        for (int bit_index = 4; bit_index >= 0; bit_index--) names[index--] = $sformatf("dac_pb[%0d]", bit_index);
        for (int bit_index = 4; bit_index >= 0; bit_index--) names[index--] = $sformatf("dac_na[%0d]", bit_index);
        for (int bit_index = 4; bit_index >= 0; bit_index--) names[index--] = $sformatf("dac_nb[%0d]", bit_index);
        for (int bit_index = 4; bit_index >= 0; bit_index--) names[index--] = $sformatf("trim_p[%0d]", bit_index);
        for (int bit_index = 4; bit_index >= 0; bit_index--) names[index--] = $sformatf("trim_n[%0d]", bit_index);
        for (int bit_index = 5; bit_index >= 0; bit_index--) names[index--] = $sformatf("code[%0d]", bit_index);
        names[index--] = "valid";
        names[index--] = "cal_done";
        for (int bit_index = 5; bit_index >= 0; bit_index--) names[index--] = $sformatf("trim_word[%0d]", bit_index);
    end

    // CLOCK AND DECISIONS
    // cmp_p follows a fixed 16-bit LFSR, changing 25 ns after each falling edge as the comparator would.
    always #(HALF_PERIOD) clk = ~clk;

    logic [15:0] pattern = 16'hACE1;

    always @(negedge clk) begin
        #25;
        cmp_p   <= pattern[0];
        pattern <= {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[15:1]};
    end

    // CHECKS
    // Checking starts after two rising edges with rst_n low, so the synchroniser has reset the core,
    // and then runs 5 ns after every edge.
    logic checking = 1'b0;

    always @(posedge clk or negedge clk) begin
        #5;
        if (checking)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
    end

    // SEQUENCE
    initial begin
        repeat (2) @(posedge clk);
        checking = 1'b1;
        repeat (4) @(posedge clk);

        // release between edges, then calibration and three frames
        @(negedge clk);
        #10 rst_n = 1'b1;
        repeat (12 + 3 * 16) @(posedge clk);

        // production test mode, a trim load, and back to conversion
        #10 test = 1'b1;
        repeat (6) @(posedge clk);
        #10 trim_load = 1'b1;
        @(posedge clk);
        #10 trim_load = 1'b0;
        test = 1'b0;
        repeat (2 * 16) @(posedge clk);

        // reset again in the middle of a frame
        #10 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (12 + 16) @(posedge clk);

        for (int i = OUTPUT_BITS - 1; i >= 0; i--)
            if (unknown[i])
                $display("unknown output: %s", names[i]);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
