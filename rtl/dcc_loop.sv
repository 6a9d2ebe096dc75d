// DCC calibration on the duty detector: offset null, then the code search at the run taps and with the FFE off.
module dcc_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [5:0] settle,        // word clocks from a new setting to its read
    input  logic       decision,      // detector out, synchronised
    output logic       busy,
    output logic       done,          // one cycle, at the end of a calibration
    output logic       fail,          // with done: a search met the end of its range
    output logic [6:0] code,
    output logic [5:0] trim,
    output logic       swap,
    output logic       cal,
    output logic       phase,         // 0101 on the pads
    output logic       ffe_off,       // main 31 alone on the banks
    output logic [6:0] code_run,
    output logic [6:0] code_ffe_off
);

    localparam logic [1:0] STAGE_TRIM = 2'd0;
    localparam logic [1:0] STAGE_RUN  = 2'd1;
    localparam logic [1:0] STAGE_OFF  = 2'd2;

    localparam logic [1:0] STEP_SET    = 2'd0;
    localparam logic [1:0] STEP_WAIT   = 2'd1;
    localparam logic [1:0] STEP_READ   = 2'd2;
    localparam logic [1:0] STEP_FINISH = 2'd3;

    logic [1:0] stage;
    logic [1:0] step;
    logic [1:0] track;
    logic [2:0] bit_index;
    logic       checking;
    logic [5:0] count;

    // Search positions are offset binary (code + 64, trim + 32), so the successive approximation runs
    // upward from zero for both fields.
    logic [6:0] highest_low [4];      // highest position read low, one a track
    logic [6:0] trial;
    logic [8:0] flip_sum;
    logic [8:0] run_sum;              // flip sum of the run-tap search
    logic       low_end;
    logic       high_end;
    logic [6:0] saved_code;
    logic [5:0] saved_trim;

    logic       last_track;
    logic [6:0] top;
    logic [6:0] next_trial;
    logic       positive;
    logic [7:0] flip;
    logic [6:0] mean_position;
    logic [5:0] trim_position;
    logic [9:0] both_sums;

    // SEARCH GEOMETRY
    // The trim needs only the plain and the swapped read. Each DCC step reads both swap states on both
    // pattern phases, so what is left of the comparator offset and the pulse-width distortion cancel in the mean.
    assign last_track = (stage == STAGE_TRIM) ? (track == 2'd1) : (track == 2'd3);
    assign top        = (stage == STAGE_TRIM) ? 7'd63 : 7'd127;
    assign next_trial = checking ? highest_low[track] : (highest_low[track] | (7'd1 << bit_index));
    assign positive   = (stage == STAGE_TRIM) ? decision : (decision ^ swap ^ phase);
    assign flip       = positive ? {1'b0, highest_low[track]} : {1'b0, highest_low[track]} + 8'd1;

    // Both fields put the zero crossing at the mean of the flips less half a step.
    assign mean_position = flip_sum[8:2];
    assign trim_position = (flip_sum[7:1] > 7'd63) ? 6'd63 : flip_sum[6:1];

    // The final code is rounded once from all eight flips. Taking the mean of the two rounded search codes
    // would add up to another half step to the duty residual.
    assign both_sums = {1'b0, run_sum} + {1'b0, flip_sum};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage        <= STAGE_TRIM;
            step         <= STEP_SET;
            track        <= '0;
            bit_index    <= '0;
            checking     <= 1'b0;
            count        <= '0;
            for (int index = 0; index < 4; index++) highest_low[index] <= '0;
            trial        <= '0;
            flip_sum     <= '0;
            run_sum      <= '0;
            low_end      <= 1'b0;
            high_end     <= 1'b0;
            saved_code   <= '0;
            saved_trim   <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            code         <= '0;
            trim         <= '0;
            swap         <= 1'b0;
            cal          <= 1'b0;
            phase        <= 1'b0;
            ffe_off      <= 1'b0;
            code_run     <= '0;
            code_ffe_off <= '0;
        end else begin
            done <= 1'b0;

            // START AND ABORT
            if (abort) begin
                busy    <= 1'b0;
                code    <= saved_code;
                trim    <= saved_trim;
                swap    <= 1'b0;
                cal     <= 1'b0;
                phase   <= 1'b0;
                ffe_off <= 1'b0;
            end else if (start) begin
                busy         <= 1'b1;
                fail         <= 1'b0;
                saved_code   <= code;
                saved_trim   <= trim;
                stage        <= STAGE_TRIM;
                step         <= STEP_SET;
                track        <= '0;
                bit_index    <= 3'd5;
                checking     <= 1'b0;
                for (int index = 0; index < 4; index++) highest_low[index] <= '0;
                flip_sum     <= '0;
                run_sum      <= '0;
                low_end      <= 1'b0;
                high_end     <= 1'b0;
                code_run     <= '0;
                code_ffe_off <= '0;
            end else if (busy) begin
                case (step)

                    // APPLY TRIAL
                    STEP_SET: begin
                        trial <= next_trial;
                        swap  <= track[0];
                        if (stage == STAGE_TRIM) begin
                            cal   <= 1'b1;
                            phase <= 1'b0;
                            trim  <= next_trial[5:0] ^ 6'h20;
                        end else begin
                            cal   <= 1'b0;
                            phase <= track[1];
                            code  <= next_trial ^ 7'h40;
                        end
                        count <= settle;
                        step  <= STEP_WAIT;
                    end

                    // DETECTOR SETTLE
                    STEP_WAIT: begin
                        if (count == 6'd0) step <= STEP_READ;
                        else               count <= count - 6'd1;
                    end

                    // READ AND ADVANCE
                    STEP_READ: begin
                        if (!checking) begin
                            if (!positive) highest_low[track] <= trial;
                        end else begin
                            flip_sum <= flip_sum + {1'b0, flip};
                            if (positive && highest_low[track] == 7'd0) low_end <= 1'b1;
                            if (!positive && highest_low[track] == top) high_end <= 1'b1;
                        end

                        step <= STEP_SET;
                        if (last_track) begin
                            track <= '0;
                            if (checking)                step <= STEP_FINISH;
                            else if (bit_index == 3'd0)  checking <= 1'b1;
                            else                         bit_index <= bit_index - 3'd1;
                        end else begin
                            track <= track + 2'd1;
                        end
                    end

                    // STAGE RESULT
                    STEP_FINISH: begin
                        for (int index = 0; index < 4; index++) highest_low[index] <= '0;
                        flip_sum  <= '0;
                        low_end   <= 1'b0;
                        high_end  <= 1'b0;
                        track     <= '0;
                        bit_index <= 3'd6;
                        checking  <= 1'b0;
                        step      <= STEP_SET;
                        swap      <= 1'b0;
                        phase     <= 1'b0;
                        cal       <= 1'b0;

                        case (stage)
                            STAGE_TRIM: begin
                                trim  <= trim_position ^ 6'h20;
                                stage <= STAGE_RUN;
                            end
                            default: begin
                                if (low_end || high_end) begin
                                    // End stop: the clock error is beyond the DCC range.
                                    code    <= high_end ? 7'h3f : 7'h40;
                                    fail    <= 1'b1;
                                    done    <= 1'b1;
                                    busy    <= 1'b0;
                                    ffe_off <= 1'b0;
                                end else if (stage == STAGE_RUN) begin
                                    code_run <= mean_position ^ 7'h40;
                                    code     <= mean_position ^ 7'h40;
                                    run_sum  <= flip_sum;
                                    stage    <= STAGE_OFF;
                                    ffe_off  <= 1'b1;
                                end else begin
                                    code_ffe_off <= mean_position ^ 7'h40;
                                    code         <= both_sums[9:3] ^ 7'h40;
                                    done         <= 1'b1;
                                    busy         <= 1'b0;
                                    ffe_off      <= 1'b0;
                                end
                            end
                        endcase
                    end

                endcase
            end
        end
    end

endmodule
