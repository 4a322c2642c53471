// Sequencer, offset calibration and successive-approximation register of the 6-bit converter.

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,           // asynchronous, released through two flops
    input  logic       cmp_p,           // comparator decision, captured on the rising edge
    input  logic       test,
    input  logic       trim_load,
    input  logic [5:0] trim_value,
    output logic       sample,
    output logic       cal,
    output logic       comp_enable,     // latched by the comparator's clock gate while clk is high
    output logic       comp_clr,
    output logic [4:0] dac_pa,
    output logic [4:0] dac_pb,
    output logic [4:0] dac_na,
    output logic [4:0] dac_nb,
    output logic [4:0] trim_p,
    output logic [4:0] trim_n,
    output logic [5:0] code,
    output logic       valid,
    output logic       cal_done,
    output logic [5:0] trim_word        // {P array holds the trim, magnitude}
);

    // RESET SYNCHRONISER
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    assign comp_clr = ~reset_sync_n;

    // CALIBRATION SCHEDULE
    localparam int CAL_SIGN = 5;
    localparam int CAL_LAST = 11;

    localparam int FRAME_SAMPLE_END = 8;
    localparam int FRAME_CODE       = 14;
    localparam int FRAME_LENGTH     = 16;

    typedef enum logic [1:0] {CALIBRATE, CONVERT, COMPARE} mode_t;

    mode_t      mode;
    logic [3:0] step;                   // cycle within calibration or frame
    logic       sign;
    logic [4:0] magnitude;
    logic [4:0] trial;                  // one-hot bit under test
    logic       trim_side_p;
    logic [4:0] trim_magnitude;
    logic       decision_kept;
    logic       searching;              // calibration steps that try a trim bit

    logic [4:0] final_magnitude;

    assign decision_kept   = (cmp_p == sign);
    assign final_magnitude = decision_kept ? (magnitude | trial) : magnitude;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode           <= CALIBRATE;
            step           <= 4'd1;
            comp_enable    <= 1'b0;
            sign           <= 1'b0;
            magnitude      <= 5'd0;
            trial          <= 5'd0;
            trim_side_p    <= 1'b0;
            trim_magnitude <= 5'd0;
            searching      <= 1'b0;
            sample         <= 1'b1;
            cal            <= 1'b1;
            cal_done       <= 1'b0;
            code           <= 6'd0;
            valid          <= 1'b0;
        end else begin
            valid <= 1'b0;

            unique case (mode)

                // offset search on the trim arrays, inputs tied to VCM
                CALIBRATE: begin
                    step <= step + 4'd1;

                    if (step == 4'(CAL_SIGN - 1))
                        comp_enable <= 1'b1;

                    if (step == 4'(CAL_SIGN)) begin
                        trim_side_p    <= cmp_p;
                        sign           <= cmp_p;
                        trim_magnitude <= 5'b10000;
                        trial          <= 5'b10000;
                        searching      <= 1'b1;
                    end

                    if (searching) begin
                        trim_magnitude <= (decision_kept ? trim_magnitude : trim_magnitude & ~trial)
                                          | (trial >> 1);
                        trial <= trial >> 1;
                    end

                    if (step == 4'(CAL_LAST - 1)) begin
                        comp_enable <= 1'b0;
                        cal         <= 1'b0;
                        cal_done    <= 1'b1;
                        trial       <= 5'd0;
                        searching   <= 1'b0;
                    end

                    if (step == 4'(CAL_LAST)) begin
                        step        <= 4'd0;
                        mode        <= CONVERT;
                        comp_enable <= test;
                        if (test)
                            mode <= COMPARE;
                    end
                end

                // 16-cycle conversion frame
                CONVERT: begin
                    step <= step + 4'd1;

                    if (step == 4'(FRAME_SAMPLE_END - 1)) begin
                        sample      <= 1'b0;
                        comp_enable <= 1'b1;
                    end

                    if (step == 4'(FRAME_SAMPLE_END)) begin
                        sign      <= cmp_p;
                        magnitude <= 5'd0;
                        trial     <= 5'b10000;
                    end

                    if (step > 4'(FRAME_SAMPLE_END) && step < 4'(FRAME_CODE - 1)) begin
                        if (decision_kept)
                            magnitude <= magnitude | trial;
                        trial <= trial >> 1;
                    end

                    // last decision: register the code and return the DAC to mid
                    if (step == 4'(FRAME_CODE - 1)) begin
                        code        <= sign ? {1'b1, final_magnitude} : {1'b0, ~final_magnitude};
                        valid       <= 1'b1;
                        magnitude   <= 5'd0;
                        trial       <= 5'd0;
                        comp_enable <= 1'b0;
                    end

                    if (step == 4'(FRAME_LENGTH - 1)) begin
                        sample <= 1'b1;
                        step   <= 4'd0;
                    end

                    if (test) begin
                        mode        <= COMPARE;
                        step        <= 4'd0;
                        sample      <= 1'b1;
                        trial       <= 5'd0;
                        comp_enable <= 1'b1;
                    end
                end

                // production test: one decision a cycle with the held trim
                COMPARE: begin
                    code  <= {6{cmp_p}};
                    valid <= 1'b1;

                    if (!test) begin
                        mode        <= CONVERT;
                        step        <= 4'd0;
                        comp_enable <= 1'b0;
                    end
                end

                default: mode <= CALIBRATE;

            endcase

            if (trim_load && mode != CALIBRATE) begin
                trim_side_p    <= trim_value[5];
                trim_magnitude <= trim_value[4:0];
            end
        end
    end

    // DAC CONTROLS
    // A trial moves its weight down on the side that is above and up on the other.
    logic [4:0] applied;

    assign applied = (mode == CONVERT) ? (magnitude | trial) : 5'd0;

    always_comb begin
        dac_pa = ~applied;
        dac_pb = 5'd0;
        dac_na = ~applied;
        dac_nb = 5'd0;
        if (sign) begin
            dac_na = 5'b11111;
            dac_nb = applied;
        end else begin
            dac_pa = 5'b11111;
            dac_pb = applied;
        end
    end

    // TRIM
    assign trim_p    = trim_side_p ? trim_magnitude : 5'd0;
    assign trim_n    = trim_side_p ? 5'd0 : trim_magnitude;
    assign trim_word = {trim_side_p, trim_magnitude};

endmodule
