// kea_therm2bin: thermometer to binary with bubble correction, one word of 16 samples.
//
// Thermometer bit i is 1 when the sample exceeds (i-3)*50 mV.  The level is counted
// from the ones, level = 2*ones - 7 (-7..+7, odd, 4-bit two's complement, unit 25 mV),
// so a bubble (a 0 below a 1) moves the level by at most one step instead of
// producing a wrong code as a priority encoder would.
module kea_therm2bin (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             in_valid,
    input  logic [55:0]      word_a,   // A sample c at [7c+6:7c]
    input  logic [55:0]      word_b,   // B sample c at [7c+6:7c]
    output logic             out_valid,
    output logic [15:0][3:0] x         // x[2c] = A_c, x[2c+1] = B_c
);
    function automatic logic [3:0] level(input logic [6:0] q);
        logic [3:0] ones;
        ones = 4'd0;
        for (int i = 0; i < 7; i++) ones = ones + {3'd0, q[i]};
        return {ones[2:0], 1'b0} - 4'd7;
    endfunction

    always_ff @(posedge clk) begin
        for (int c = 0; c < 8; c++) begin
            x[2*c]   <= level(word_a[7*c +: 7]);
            x[2*c+1] <= level(word_b[7*c +: 7]);
        end
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) out_valid <= 1'b0;
        else        out_valid <= in_valid;
endmodule
