// Bring-up sequencer: driver bias, tap load, DCC calibration and run, with a time-out on every wait.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bias_ok,        // synchronised
    input  logic        ffe_off,
    input  logic        dcc_manual,
    input  logic [1:0]  pre,
    input  logic [4:0]  main,
    input  logic [3:0]  post,
    input  logic        recalibrate,
    input  logic [9:0]  bias_wait,
    input  logic [15:0] cal_wait,
    input  logic        loop_done,
    input  logic        loop_fail,
    output logic        loop_start,
    output logic        loop_abort,
    output logic        en,
    output logic        taps_on,
    output logic [1:0]  run_pre,
    output logic [4:0]  run_main,
    output logic [3:0]  run_post,
    output logic        calibrating,
    output logic        ready,
    output logic        dcc_done,
    output logic        dcc_fail,
    output logic        timeout,
    output logic [2:0]  state
);

    localparam logic [2:0] STATE_IDLE  = 3'd0;
    localparam logic [2:0] STATE_BIAS  = 3'd1;
    localparam logic [2:0] STATE_LOAD  = 3'd2;
    localparam logic [2:0] STATE_CAL   = 3'd3;
    localparam logic [2:0] STATE_RUN   = 3'd4;
    localparam logic [2:0] STATE_ERROR = 3'd5;

    logic [15:0] count;
    logic        pending;          // taps or ffe_off changed since the last tap load

    assign calibrating = (state == STATE_CAL);
    assign ready       = (state == STATE_RUN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= STATE_IDLE;
            en         <= 1'b0;
            count      <= '0;
            pending    <= 1'b0;
            loop_start <= 1'b0;
            loop_abort <= 1'b0;
            taps_on    <= 1'b0;
            run_pre    <= '0;
            run_main   <= '0;
            run_post   <= '0;
            dcc_done   <= 1'b0;
            dcc_fail   <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            loop_start <= 1'b0;
            loop_abort <= 1'b0;

            if (recalibrate) begin
                pending  <= 1'b1;
                dcc_done <= 1'b0;
            end

            case (state)

                // WAIT FOR START
                // en comes from a flop, because a decode of the state could glitch the driver bias.
                STATE_IDLE: begin
                    count <= '0;
                    if (start) begin
                        state <= STATE_BIAS;
                        en    <= 1'b1;
                    end
                end

                // DRIVER BIAS
                STATE_BIAS: begin
                    count <= count + 16'd1;
                    if (bias_ok) begin
                        state <= STATE_LOAD;
                    end else if (count[9:0] == bias_wait) begin
                        // Time-out: the driver stays on with the taps as written.
                        timeout <= 1'b1;
                        state   <= STATE_ERROR;
                        taps_on <= 1'b1;
                        {run_pre, run_main, run_post} <= ffe_off ? {2'd0, 5'd31, 4'd0} : {pre, main, post};
                    end
                end

                // TAP LOAD
                STATE_LOAD: begin
                    taps_on  <= 1'b1;
                    {run_pre, run_main, run_post} <= ffe_off ? {2'd0, 5'd31, 4'd0} : {pre, main, post};
                    if (!recalibrate) pending <= 1'b0;
                    dcc_done <= 1'b0;
                    count    <= '0;
                    state    <= STATE_CAL;
                    loop_start <= !dcc_manual;
                end

                // DCC CALIBRATION
                STATE_CAL: begin
                    count <= count + 16'd1;
                    if (dcc_manual && count == 16'd0) begin
                        state <= STATE_RUN;
                    end else if (loop_done) begin
                        dcc_done <= !loop_fail && !recalibrate;
                        if (loop_fail) dcc_fail <= 1'b1;
                        state <= STATE_RUN;
                    end else if (count == cal_wait) begin
                        // Time-out: the loop puts back the codes it started from.
                        loop_abort <= 1'b1;
                        timeout    <= 1'b1;
                        state      <= STATE_ERROR;
                    end
                end

                // RUN
                STATE_RUN: begin
                    if (pending || recalibrate) state <= STATE_LOAD;
                end

                default: ;
            endcase
        end
    end

endmodule
