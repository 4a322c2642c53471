// Real-number model of the self-calibrating 6-bit SAR converter around its own sequencer logic.

`timescale 1ns / 1ps

module sar_adc_model (
    input  real        INP,             // source voltages, behind source_ohm each
    input  real        INN,
    input  real        VREF,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       trim_load,
    input  logic [5:0] trim_value,
    output logic [5:0] code,
    output logic       valid,
    output logic       cal_done,
    output logic [5:0] trim_word
);

    // TRACKING STEP
    // Clock edges fall on multiples of 0.25 ns, so the sampling instant is exact.
    localparam real STEP_NS = 0.25;

    // PARAMETERS FROM THE BLOCK RUNS
    localparam int LEVELS = 41;
    localparam int PEDESTAL_LEVELS = 9;

    real source_ohm;
    real ron_level [LEVELS];            // V
    real ron_p [LEVELS];                // Ohm
    real ron_n [LEVELS];
    real cap_pa [5], cap_pb [5];        // fF, index is the weight's bit
    real cap_na [5], cap_nb [5];
    real cap_p_fixed, cap_n_fixed;      // dummy and top-plate stray
    real offset_mv;                     // flip point with zero trim
    real flip_p_mv [32];                // flip point against the P trim code
    real flip_n_mv [32];
    real pedestal_level_p [PEDESTAL_LEVELS];    // V
    real pedestal_p [PEDESTAL_LEVELS];          // mV
    real pedestal_level_n [PEDESTAL_LEVELS];
    real pedestal_n [PEDESTAL_LEVELS];
    integer pedestals = 0;
    real noise_uv;
    integer noise_seed;
    integer noise_state;

    initial begin : read_parameters
        string path, name;
        integer file, index, count;
        real value;

        if (!$value$plusargs("params=%s", path))
            path = "model.params";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open model parameters %s", path);

        count = 0;
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            count = count + 1;
            if (name == "source_ohm") source_ohm = value;
            else if (name == "cap_p_fixed_ff") cap_p_fixed = value;
            else if (name == "cap_n_fixed_ff") cap_n_fixed = value;
            else if (name == "offset_mv") offset_mv = value;
            else if (name == "noise_uv") noise_uv = value;
            else if (name == "noise_seed") noise_seed = integer'(value);
            else if ($sscanf(name, "ron_level_%d", index) == 1) ron_level[index] = value;
            else if ($sscanf(name, "pedestal_p_level_%d", index) == 1) begin
                pedestal_level_p[index] = value;
                pedestals = pedestals + 1;
            end
            else if ($sscanf(name, "pedestal_p_mv_%d", index) == 1) begin
                pedestal_p[index] = value;
                pedestals = pedestals + 1;
            end
            else if ($sscanf(name, "pedestal_n_level_%d", index) == 1) begin
                pedestal_level_n[index] = value;
                pedestals = pedestals + 1;
            end
            else if ($sscanf(name, "pedestal_n_mv_%d", index) == 1) begin
                pedestal_n[index] = value;
                pedestals = pedestals + 1;
            end
            else if ($sscanf(name, "ron_p_%d", index) == 1) ron_p[index] = value;
            else if ($sscanf(name, "ron_n_%d", index) == 1) ron_n[index] = value;
            else if ($sscanf(name, "cap_pa_%d", index) == 1) cap_pa[index] = value;
            else if ($sscanf(name, "cap_pb_%d", index) == 1) cap_pb[index] = value;
            else if ($sscanf(name, "cap_na_%d", index) == 1) cap_na[index] = value;
            else if ($sscanf(name, "cap_nb_%d", index) == 1) cap_nb[index] = value;
            else if ($sscanf(name, "flip_p_%d", index) == 1) flip_p_mv[index] = value;
            else if ($sscanf(name, "flip_n_%d", index) == 1) flip_n_mv[index] = value;
            else $fatal(1, "unknown model parameter %s", name);
        end
        $fclose(file);
        // The pedestal tables may be left out as a whole, for a sampler without a pedestal.
        if (pedestals != 0 && pedestals != 4 * PEDESTAL_LEVELS)
            $fatal(1, "%s holds %0d of the %0d pedestal parameters", path, pedestals,
                   4 * PEDESTAL_LEVELS);
        if (count != 6 + 3 * LEVELS + 20 + 2 * 31 + pedestals)
            $fatal(1, "%s holds %0d parameters", path, count);
        flip_p_mv[0] = offset_mv;
        flip_n_mv[0] = offset_mv;
        noise_state  = noise_seed;
    end

    // LOGIC
    logic       sample, cal, comp_enable, comp_clr, cmp_p;
    logic [4:0] dac_pa, dac_pb, dac_na, dac_nb, trim_p, trim_n;

    sar_logic logic_core (
        .clk, .rst_n, .cmp_p, .test, .trim_load, .trim_value,
        .sample, .cal, .comp_enable, .comp_clr,
        .dac_pa, .dac_pb, .dac_na, .dac_nb, .trim_p, .trim_n,
        .code, .valid, .cal_done, .trim_word
    );

    // COMPARATOR CLOCK GATE
    logic enable_latched, comp_clk;

    always_latch
        if (clk)
            enable_latched = comp_enable;

    assign comp_clk = ~clk & enable_latched;

    // PLATE CAPACITANCE
    function automatic real plate_total(input real a [5], input real b [5], input real fixed);
        real total = fixed;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            total += a[bit_index] + b[bit_index];
        return total;
    endfunction

    // Top-plate share of the bottom plates that sit on VREF.
    function automatic real dac_share(input logic [4:0] a_on, input logic [4:0] b_on,
                                      input real a [5], input real b [5], input real total);
        real share = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            share += (a_on[bit_index] ? a[bit_index] : 0.0) + (b_on[bit_index] ? b[bit_index] : 0.0);
        return share / total;
    endfunction

    // SAMPLER RESISTANCE AGAINST LEVEL
    function automatic real interpolate(input real levels [LEVELS], input real values [LEVELS],
                                        input real level);
        if (level <= levels[0]) return values[0];
        for (int index = 1; index < LEVELS; index++)
            if (level <= levels[index])
                return values[index - 1] + (values[index] - values[index - 1])
                       * (level - levels[index - 1]) / (levels[index] - levels[index - 1]);
        return values[LEVELS - 1];
    endfunction

    // SAMPLER PEDESTAL AGAINST LEVEL
    function automatic real pedestal_at(input real levels [PEDESTAL_LEVELS],
                                        input real values [PEDESTAL_LEVELS], input real level);
        if (level <= levels[0]) return values[0];
        for (int index = 1; index < PEDESTAL_LEVELS; index++)
            if (level <= levels[index])
                return values[index - 1] + (values[index] - values[index - 1])
                       * (level - levels[index - 1]) / (levels[index] - levels[index - 1]);
        return values[PEDESTAL_LEVELS - 1];
    endfunction

    // TOP PLATES
    // A bottom-plate move shifts a plate by its capacitive share, in hold and in tracking alike.
    // While SAMPLE is high each plate relaxes toward its source as a first-order lag.
    real top_p = 0.5, top_n = 0.5;
    real dac_p = 0.0, dac_n = 0.0;

    always @(dac_pa or dac_pb or dac_na or dac_nb or VREF) begin : dac_move
        real total_p, total_n, next_p, next_n;
        total_p = plate_total(cap_pa, cap_pb, cap_p_fixed);
        total_n = plate_total(cap_na, cap_nb, cap_n_fixed);
        next_p = VREF * dac_share(dac_pa, dac_pb, cap_pa, cap_pb, total_p);
        next_n = VREF * dac_share(dac_na, dac_nb, cap_na, cap_nb, total_n);
        top_p = top_p + next_p - dac_p;
        top_n = top_n + next_n - dac_n;
        dac_p = next_p;
        dac_n = next_n;
    end

    always #(STEP_NS) begin : tracking
        real tau_p, tau_n;
        if (sample === 1'b1) begin
            tau_p = (source_ohm + interpolate(ron_level, ron_p, INP))
                    * plate_total(cap_pa, cap_pb, cap_p_fixed) * 1e-15 * 1e9;
            tau_n = (source_ohm + interpolate(ron_level, ron_n, INN))
                    * plate_total(cap_na, cap_nb, cap_n_fixed) * 1e-15 * 1e9;
            top_p = top_p + (INP - top_p) * (1.0 - $exp(-STEP_NS / tau_p));
            top_n = top_n + (INN - top_n) * (1.0 - $exp(-STEP_NS / tau_n));
        end
    end

    // At the sampling edge each plate steps by the pedestal read at its own level.
    always @(negedge sample) begin : pedestal
        if (pedestals != 0) begin
            top_p = top_p + 1e-3 * pedestal_at(pedestal_level_p, pedestal_p, top_p);
            top_n = top_n + 1e-3 * pedestal_at(pedestal_level_n, pedestal_n, top_n);
        end
    end

    // COMPARATOR
    // CMPP is high when TOPP is above TOPN by more than the flip point of the applied trim.
    // With CAL high both latch inputs sit on VCM. The SR latch holds the decision until the
    // next evaluation, and the logic captures it on the next rising clock edge.
    real flip_mv, input_mv, noise_mv;

    initial cmp_p = 1'b0;

    always @(posedge comp_clr) cmp_p = 1'b0;

    always @(posedge comp_clk) begin
        flip_mv  = flip_p_mv[trim_p] + flip_n_mv[trim_n] - offset_mv;
        input_mv = cal ? 0.0 : 1e3 * (top_p - top_n);
        noise_mv = 1e-3 * real'($dist_normal(noise_state, 0, integer'(noise_uv)));
        cmp_p = (input_mv + noise_mv > flip_mv);
    end

endmodule
