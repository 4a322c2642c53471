// Testbench that drives the converter model from a stimulus file and writes its codes.

`timescale 1ns / 1ps

module model_tb;

    localparam real HALF_CYCLE_NS = 31.25;
    localparam real FIRST_EDGE_NS = 30.5;
    localparam real STEP_NS       = 0.25;
    localparam int  POINTS        = 256;
    localparam real FRAME_NS      = 1000.0;

    // STIMULUS
    real    vref = 1.0, reset_ns = 620.5, common_mode = 0.5;
    real    sine_amplitude = 0.0, sine_hz = 0.0, sine_phase = 0.0, sine_skip_ns = 0.0;
    integer conversions = 0, sampled_edges = 0;
    real    point_ns [POINTS], point_p [POINTS], point_n [POINTS];
    integer points = 0;

    string  stimulus_path, codes_path;
    integer codes_file;

    initial begin : read_stimulus
        string  name;
        integer file;
        real    first, second, third;

        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "no +stimulus file");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no +codes file");
        file = $fopen(stimulus_path, "r");
        if (file == 0)
            $fatal(1, "cannot open stimulus %s", stimulus_path);

        while ($fscanf(file, "%s", name) == 1) begin
            if (name == "point") begin
                if ($fscanf(file, "%f %f %f\n", first, second, third) != 3 || points == POINTS)
                    $fatal(1, "bad point %0d in %s", points, stimulus_path);
                point_ns[points] = first;
                point_p[points]  = second;
                point_n[points]  = third;
                points = points + 1;
            end else begin
                if ($fscanf(file, "%f\n", first) != 1)
                    $fatal(1, "no value for %s in %s", name, stimulus_path);
                if (name == "vref") vref = first;
                else if (name == "reset_ns") reset_ns = first;
                else if (name == "conversions") conversions = integer'(first);
                else if (name == "common_mode") common_mode = first;
                else if (name == "sine_amplitude") sine_amplitude = first;
                else if (name == "sine_hz") sine_hz = first;
                else if (name == "sine_phase") sine_phase = first;
                else if (name == "sine_skip_ns") sine_skip_ns = first;
                else if (name == "sampled_edges") sampled_edges = integer'(first);
                else $fatal(1, "unknown stimulus %s", name);
            end
        end
        $fclose(file);
        if (conversions < 1 && sampled_edges < 1)
            $fatal(1, "%s asks for no conversions", stimulus_path);
        if (sampled_edges > 0 && sine_hz <= 0.0)
            $fatal(1, "%s samples no sine", stimulus_path);

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "cannot write %s", codes_path);
    end

    // CLOCK AND RESET
    logic clk = 1'b0, rst_n = 1'b0;

    initial begin
        #(FIRST_EDGE_NS) clk = 1'b1;
        forever #(HALF_CYCLE_NS) clk = ~clk;
    end

    initial begin
        #1;
        #(reset_ns - 1.0) rst_n = 1'b1;
    end

    // INPUT
    // A sine about the common mode, or straight lines between the points, whichever is given.
    // The sine's own time runs sine_shift_ns ahead of the clock.
    real inp = 0.5, inn = 0.5;
    real sine_shift_ns = 0.0;

    function automatic real sine_angle(input real now);
        return 2.0 * 3.14159265358979 * sine_hz * (now + sine_shift_ns) * 1e-9 + sine_phase;
    endfunction

    function automatic real between(input real now, input bit side);
        int index;
        if (points == 0) return common_mode;
        if (now <= point_ns[0]) return side ? point_n[0] : point_p[0];
        for (index = 1; index < points; index++)
            if (now <= point_ns[index])
                return side ? point_n[index - 1] + (point_n[index] - point_n[index - 1])
                                  * (now - point_ns[index - 1]) / (point_ns[index] - point_ns[index - 1])
                            : point_p[index - 1] + (point_p[index] - point_p[index - 1])
                                  * (now - point_ns[index - 1]) / (point_ns[index] - point_ns[index - 1]);
        return side ? point_n[points - 1] : point_p[points - 1];
    endfunction

    always #(STEP_NS) begin : input_source
        real now, swing;
        now = $realtime;
        if (sine_hz > 0.0) begin
            swing = 0.5 * sine_amplitude * $sin(sine_angle(now));
            inp = common_mode + swing;
            inn = common_mode - swing;
        end else begin
            inp = between(now, 0);
            inn = between(now, 1);
        end
    end

    // CONVERTER
    logic [5:0] code, trim_word;
    logic       valid, cal_done;

    sar_adc_model converter (
        .INP (inp), .INN (inn), .VREF (vref),
        .clk, .rst_n, .test (1'b0), .trim_load (1'b0), .trim_value (6'd0),
        .code, .valid, .cal_done, .trim_word
    );

    // RECORD
    integer recorded = 0;

    always @(posedge cal_done)
        $fdisplay(codes_file, "cal_done_ns %.3f\ntrim_word %0d", $realtime, trim_word);

    // SAMPLED PLATES
    // With sampled_edges set, the first sampling edge after calibration puts sine_phase on the
    // next edge, and every edge after it moves the sine on by sine_skip_ns while the plates
    // hold. The edges then see the phases of a sampling period of FRAME_NS plus sine_skip_ns.
    // Each line holds the edge, the sine's angle there and the plates' difference in volts. The
    // plates are read 1 ps after the edge, once the model has added its pedestal.
    integer sampled = 0;
    bit     anchored = 1'b0;
    real    edge_ns;

    always @(negedge converter.sample) begin
        if (sampled_edges > 0 && cal_done === 1'b1) begin
            if (!anchored) begin
                sine_shift_ns = -($realtime + FRAME_NS);
                anchored = 1'b1;
            end else begin
                edge_ns = $realtime;
                #0.001;
                $fdisplay(codes_file, "sampled %.3f %.12f %.12f", edge_ns, sine_angle(edge_ns),
                          converter.top_p - converter.top_n);
                sine_shift_ns = sine_shift_ns + sine_skip_ns;
                sampled = sampled + 1;
                if (sampled == sampled_edges) begin
                    $fclose(codes_file);
                    $finish;
                end
            end
        end
    end

    always @(negedge clk) begin
        if (sampled_edges == 0 && valid === 1'b1 && cal_done === 1'b1) begin
            $fdisplay(codes_file, "code %.3f %0d", $realtime, code);
            recorded = recorded + 1;
            if (recorded == conversions) begin
                $fclose(codes_file);
                $finish;
            end
        end
    end

    initial begin
        #1;
        #(reset_ns + 2000.0 + 1100.0 * (conversions + sampled_edges + 1));
        $fatal(1, "%0d of %0d conversions and %0d of %0d sampling edges before the time limit",
               recorded, conversions, sampled, sampled_edges);
    end

endmodule
