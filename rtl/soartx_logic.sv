// Logic of the soartx slice: registers, bring-up, DCC loop, word source and gearbox.
module soartx_logic (
    input  logic        wck,            // word clock, 781.25 MHz
    input  logic        ck1,            // CK1-rate CMOS clock for the gearbox output
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,

    input  logic [31:0] data,           // user data word, bit 0 first
    output logic [15:0] lane,

    input  logic        bias_ok,
    input  logic        det_out,
    output logic        en,
    output logic [6:0]  c,              // DCC code, two's complement
    output logic [1:0]  pre_en,
    output logic [4:0]  main_en,
    output logic [3:0]  post_en,
    output logic        swap,
    output logic        cal,
    output logic [5:0]  t               // detector trim, two's complement
);

    logic        start;
    logic [1:0]  mode;
    logic        ffe_off;
    logic        dcc_manual;
    logic [1:0]  pre;
    logic [4:0]  main;
    logic [3:0]  post;
    logic [6:0]  manual_code;
    logic [5:0]  manual_trim;
    logic [9:0]  bias_wait;
    logic [5:0]  settle;
    logic [15:0] cal_wait;
    logic [31:0] fixed;
    logic        recalibrate;

    logic        loop_start;
    logic        loop_abort;
    logic        loop_done;
    logic        loop_fail;
    logic [6:0]  loop_code;
    logic [5:0]  loop_trim;
    logic        loop_phase;
    logic        loop_ffe_off;
    logic [6:0]  code_run;
    logic [6:0]  code_ffe_off;

    logic        taps_on;
    logic [1:0]  run_pre;
    logic [4:0]  run_main;
    logic [3:0]  run_post;
    logic        calibrating;
    logic        ready;
    logic        dcc_done;
    logic        dcc_fail;
    logic        timeout;
    logic [2:0]  state;

    logic [1:0]  bias_sync;
    logic [1:0]  det_sync;
    logic [1:0]  word_mode;
    logic [31:0] word;

    // SYNCHRONISERS
    // The comparator can resolve late for an input near its threshold, so det_out gets two flops too.
    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            bias_sync <= '0;
            det_sync  <= '0;
        end else begin
            bias_sync <= {bias_sync[0], bias_ok};
            det_sync  <= {det_sync[0], det_out};
        end
    end

    regs registers (
        .clk(wck), .rst_n,
        .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
        .start, .mode, .ffe_off, .dcc_manual, .pre, .main, .post, .manual_code, .manual_trim,
        .bias_wait, .settle, .cal_wait, .fixed, .recalibrate,
        .code(c), .trim(t), .code_run, .code_ffe_off,
        .ready, .dcc_done, .dcc_fail, .timeout, .state
    );

    sequencer bring_up (
        .clk(wck), .rst_n, .start, .bias_ok(bias_sync[1]), .ffe_off, .dcc_manual, .pre, .main, .post,
        .recalibrate, .bias_wait, .cal_wait, .loop_done, .loop_fail, .loop_start, .loop_abort,
        .en, .taps_on, .run_pre, .run_main, .run_post, .calibrating, .ready,
        .dcc_done, .dcc_fail, .timeout, .state
    );

    dcc_loop loop (
        .clk(wck), .rst_n, .start(loop_start), .abort(loop_abort), .settle, .decision(det_sync[1]),
        .busy(), .done(loop_done), .fail(loop_fail), .code(loop_code), .trim(loop_trim),
        .swap, .cal, .phase(loop_phase), .ffe_off(loop_ffe_off), .code_run, .code_ffe_off
    );

    // SLICE CONTROLS
    assign c = dcc_manual ? manual_code : loop_code;
    assign t = dcc_manual ? manual_trim : loop_trim;

    always_comb begin
        if (!taps_on)          {pre_en, main_en, post_en} = '0;
        else if (loop_ffe_off) {pre_en, main_en, post_en} = {2'd0, 5'd31, 4'd0};
        else                   {pre_en, main_en, post_en} = {run_pre, run_main, run_post};
    end

    // WORD SOURCE
    // The 1010 pattern replaces the data while the loop calibrates.
    assign word_mode = calibrating ? 2'd2 : mode;

    prbs source (
        .clk(wck), .rst_n, .mode(word_mode), .phase(loop_phase), .fixed, .data, .word
    );

    gearbox lanes (
        .wck, .ck1, .rst_n, .word, .lane
    );

endmodule
