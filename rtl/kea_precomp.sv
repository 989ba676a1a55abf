// kea_precomp: 3-tap symmetric precompensation FIR ahead of the quadratic interpolator.
//
//   p[n] = 8*x[n] + k*(2*x[n] - x[n-1] - x[n+1])      (p in units of 25/8 mV)
//
// i.e. taps (-k, 8+2k, -k)/8: unity at DC and a gain of (8+4k)/8 at half the sample
// rate, raising the band the quadratic interpolator droops in between samples.
// k = 0 bypasses it; k = 1 (taps -1/8, 10/8, -1/8) is the reset value.
// A word n = 0..15 needs x[-1] of the previous word and x[16] of the next one, so the
// output word is the word before the input word (one word of latency).
module kea_precomp (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       k,
    input  logic             in_valid,
    input  logic [15:0][3:0] x,
    output logic             out_valid,
    output logic [15:0][8:0] p          // two's complement, |p| <= 140
);
    logic [15:0][3:0] xc;      // the word being filtered
    logic [3:0]       xlast;   // its x[-1]
    logic             xc_valid;

    always_ff @(posedge clk) begin
        xc    <= x;
        xlast <= xc[15];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            xc_valid  <= 1'b0;
            out_valid <= 1'b0;
        end else begin
            xc_valid  <= in_valid;
            out_valid <= in_valid & xc_valid;
        end

    always_ff @(posedge clk) begin
        for (int n = 0; n < 16; n++) begin
            logic signed [8:0] xm, x0, xp;    // |8*x0| <= 56, |2*x0-xm-xp| <= 28, |p| <= 140
            xm  = (n == 0)  ? 9'(signed'(xlast)) : 9'(signed'(xc[n-1]));
            x0  = 9'(signed'(xc[n]));
            xp  = (n == 15) ? 9'(signed'(x[0]))  : 9'(signed'(xc[n+1]));
            p[n] <= 9'sd8 * x0 + $signed({7'd0, k}) * (9'sd2 * x0 - xm - xp);
        end
    end
endmodule
