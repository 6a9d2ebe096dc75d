// Gearbox from the 32-bit word at 781.25 MHz to the 16 serialiser lanes at 1.5625 GHz.
module gearbox (
    input  logic        wck,      // word clock, CK1 divided by 2 in the slice
    input  logic        ck1,      // CK1-rate CMOS clock from the slice
    input  logic        rst_n,
    input  logic [31:0] word,     // bit 0 leaves first
    output logic [15:0] lane
);

    logic [31:0] held;

    // WORD REGISTER
    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) held <= '0;
        else        held <= word;
    end

    // HALF SELECT
    // wck rises a divider delay after a ck1 edge, so the next ck1 edge still sees it high and sends the
    // low half of the word just held; the edge after that sees it low and sends the high half.
    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) lane <= '0;
        else        lane <= wck ? held[15:0] : held[31:16];
    end

endmodule
