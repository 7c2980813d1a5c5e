// HATSEL synthesis case (tests/test_synth_flops.sh): a 16-bit Fibonacci
// LFSR (taps 16, 14, 13, 11) stepping when en is high, beside an 8-bit
// counter that counts the LFSR's ones; 24 plain positive-edge flip-flops,
// no reset (the library's flip-flops have none; load seeds the LFSR).
module lfsr_counter (
    input  wire        clk,
    input  wire        en,
    input  wire        load,
    input  wire [15:0] seed,
    output wire [15:0] state,
    output wire [7:0]  ones
);
    reg [15:0] lfsr;
    reg [7:0]  cnt;
    wire fb = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];
    always @(posedge clk) begin
        if (load)
            lfsr <= seed;
        else if (en)
            lfsr <= {lfsr[14:0], fb};
        if (load)
            cnt <= 8'd0;
        else if (en && lfsr[0])
            cnt <= cnt + 8'd1;
    end
    assign state = lfsr;
    assign ones = cnt;
endmodule
