// Register block for control, taps, DCC codes, status and wait times.
module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    output logic        start,
    output logic [1:0]  mode,
    output logic        ffe_off,
    output logic        dcc_manual,
    output logic [1:0]  pre,
    output logic [4:0]  main,
    output logic [3:0]  post,
    output logic [6:0]  manual_code,
    output logic [5:0]  manual_trim,
    output logic [9:0]  bias_wait,
    output logic [5:0]  settle,
    output logic [15:0] cal_wait,
    output logic [31:0] fixed,
    output logic        recalibrate,   // legal TAPS write or ffe_off change

    input  logic [6:0]  code,
    input  logic [5:0]  trim,
    input  logic [6:0]  code_run,       // run-tap search alone, rounded
    input  logic [6:0]  code_ffe_off,   // FFE-off search alone, rounded
    input  logic        ready,
    input  logic        dcc_done,
    input  logic        dcc_fail,
    input  logic        timeout,
    input  logic [2:0]  state
);

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_TAPS   = 3'd1;
    localparam logic [2:0] ADDR_DCC    = 3'd2;
    localparam logic [2:0] ADDR_STATUS = 3'd3;
    localparam logic [2:0] ADDR_WAITS  = 3'd4;
    localparam logic [2:0] ADDR_FIXED  = 3'd5;

    logic       tap_error;
    logic [5:0] unit_sum;
    logic       taps_legal;

    // TAP RULE
    // 32 units enabled, or main 31 alone with the FFE off.
    assign unit_sum   = {4'd0, write_data[1:0]} + {1'b0, write_data[6:2]} + {2'd0, write_data[10:7]};
    assign taps_legal = (unit_sum == 6'd32) ||
                        (write_data[1:0] == 2'd0 && write_data[10:7] == 4'd0 && write_data[6:2] == 5'd31);

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start       <= 1'b0;
            mode        <= 2'd0;
            ffe_off     <= 1'b0;
            dcc_manual  <= 1'b0;
            pre         <= 2'd3;
            main        <= 5'd21;
            post        <= 4'd8;
            manual_code <= '0;
            manual_trim <= '0;
            bias_wait   <= 10'd800;
            settle      <= 6'd32;
            cal_wait    <= 16'd8192;
            fixed       <= 32'h00ff_00ff;
            recalibrate <= 1'b0;
            tap_error   <= 1'b0;
        end else begin
            recalibrate <= 1'b0;
            if (write) begin
                case (address)
                    ADDR_CTRL: begin
                        start       <= write_data[0];
                        mode        <= write_data[2:1];
                        ffe_off     <= write_data[3];
                        dcc_manual  <= write_data[4];
                        recalibrate <= write_data[3] != ffe_off;
                    end
                    ADDR_TAPS: begin
                        if (taps_legal) begin
                            pre         <= write_data[1:0];
                            main        <= write_data[6:2];
                            post        <= write_data[10:7];
                            recalibrate <= 1'b1;
                        end else begin
                            tap_error   <= 1'b1;
                        end
                    end
                    ADDR_DCC: begin
                        if (dcc_manual) begin
                            manual_code <= write_data[6:0];
                            manual_trim <= write_data[13:8];
                        end
                    end
                    ADDR_WAITS: begin
                        bias_wait <= write_data[9:0];
                        settle    <= write_data[15:10];
                        cal_wait  <= write_data[31:16];
                    end
                    ADDR_FIXED: fixed <= write_data;
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        case (address)
            ADDR_CTRL:   read_data = {27'd0, dcc_manual, ffe_off, mode, start};
            ADDR_TAPS:   read_data = {21'd0, post, main, pre};
            ADDR_DCC:    read_data = {1'b0, code_ffe_off, 1'b0, code_run, 2'd0, trim, 1'b0, code};
            ADDR_STATUS: read_data = {21'd0, state, 3'd0, tap_error, timeout, dcc_fail, dcc_done, ready};
            ADDR_WAITS:  read_data = {cal_wait, settle, bias_wait};
            ADDR_FIXED:  read_data = fixed;
            default:     read_data = '0;
        endcase
    end

endmodule
