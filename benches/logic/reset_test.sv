`timescale 1ps / 1ps

module reset_test;

    logic        wck = 1'b0;
    logic        ck1 = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic [31:0] data = '0;
    logic        bias_ok = 1'b0;
    logic        det_out = 1'b0;

    logic [31:0] reg_read_data;
    logic [15:0] lane;
    logic        en;
    logic [6:0]  c;
    logic [1:0]  pre_en;
    logic [4:0]  main_en;
    logic [3:0]  post_en;
    logic        swap;
    logic        cal;
    logic [5:0]  t;

    int unknown_outputs = 0;
    bit [9:0]  seen;            // one flag an output, counted once

    soartx_logic dut (.*);

    // CLOCKS
    always #320 ck1 = ~ck1;
    initial begin
        #50;
        forever #640 wck = ~wck;
    end

    // Each output alone: Icarus's $isunknown on a concatenation reads 1 on clean values.
    task automatic check(input string when);
        if ((^lane) === 1'bx)    mark(0, "lane", when);
        if ((^en) === 1'bx)      mark(1, "en", when);
        if ((^c) === 1'bx)       mark(2, "c", when);
        if ((^pre_en) === 1'bx)  mark(3, "pre_en", when);
        if ((^main_en) === 1'bx) mark(4, "main_en", when);
        if ((^post_en) === 1'bx) mark(5, "post_en", when);
        if ((^swap) === 1'bx)    mark(6, "swap", when);
        if ((^cal) === 1'bx)     mark(7, "cal", when);
        if ((^t) === 1'bx)       mark(8, "t", when);
        for (int address = 0; address < 8; address++) begin
            reg_address = address[2:0];
            #1;
            if ((^reg_read_data) === 1'bx) mark(9, $sformatf("reg_read_data at address %0d", address), when);
        end
        reg_address = '0;
    endtask

    task automatic mark(input int index, input string name, input string when);
        $display("unknown output %s %s", name, when);
        if (!seen[index]) begin
            seen[index] = 1'b1;
            unknown_outputs++;
        end
    endtask

    // RESET SEQUENCE
    initial begin
        repeat (3) @(posedge wck);
        #100 check("in reset");
        @(negedge wck) rst_n = 1'b1;
        repeat (40) @(posedge wck);
        #100 check("40 word clocks after reset");

        $display("reset_unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "%0d outputs unknown after reset", unknown_outputs);
        $finish;
    end

endmodule
