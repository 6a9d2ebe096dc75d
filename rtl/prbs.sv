// Word source for the gearbox: PRBS7, the 1010 pattern, a fixed word or user data.
module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,      // 0 data, 1 PRBS7, 2 1010, 3 fixed word
    input  logic        phase,     // 1010 pattern starts with a 0
    input  logic [31:0] fixed,
    input  logic [31:0] data,
    output logic [31:0] word       // bit 0 leaves first
);

    localparam logic [1:0] MODE_DATA = 2'd0;
    localparam logic [1:0] MODE_PRBS = 2'd1;
    localparam logic [1:0] MODE_1010 = 2'd2;
    localparam logic [6:0] SEED = 7'h7f;

    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [31:0] bits;

    // THIRTY-TWO LFSR STEPS
    // x^7 + x^6 + 1 as in model/prbs.py: each step emits b7 xor b6 and shifts it in at b1.
    function automatic logic [38:0] advance(input logic [6:0] from);
        logic [6:0]  lfsr;
        logic [31:0] out;
        lfsr = from;
        for (int index = 0; index < 32; index++) begin
            out[index] = lfsr[6] ^ lfsr[5];
            lfsr = {lfsr[5:0], out[index]};
        end
        return {lfsr, out};
    endfunction

    assign {next_state, bits} = advance(state);

    // STATE AND WORD
    // The LFSR waits at the seed outside PRBS mode, so every PRBS run starts with the same bits.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
            word  <= '0;
        end else begin
            state <= (mode == MODE_PRBS) ? next_state : SEED;
            case (mode)
                MODE_DATA: word <= data;
                MODE_PRBS: word <= bits;
                MODE_1010: word <= phase ? 32'haaaa_aaaa : 32'h5555_5555;
                default:   word <= fixed;
            endcase
        end
    end

endmodule
