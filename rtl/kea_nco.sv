// kea_nco: numerically controlled oscillator of the interpolant grid, one word a step.
//
// Slot j of the word sits at s_j = s0 + j(1 + e) samples from the word's sample 0.
// The slots with floor(s_j) <= 15 belong to the word: 15, 16 or 17 of them, as
// |e| <= 2^-5 and s0 is in [0, 1 + e).  The next word starts at s0' = s0 + J(1 + e) - 16,
// J = nslots.  Slots alternate symbol and mid, and par' = par xor J[0].
//
// The interpolator takes one mu a word, that of slot 8, u8 = s0 + 8e: slot j is placed
// at j + u8, which is off its true place by (j - 8)e, at most 8|e| (0.0024 sample at
// 300 ppm).  The word's length and the next s0 stay exact, so the error does not build up.
module kea_nco (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,          // hold the presets
    input  logic [28:0]       phase_pre,     // s0 preset, 1 integer + 28 fractional bits
    input  logic              parity_pre,
    input  logic              step,
    input  logic signed [23:0] e,            // step offset, 2^-28 sample a slot
    output logic [1:0]        sel,           // floor(u8) + 1: basepoint of slot j is j + sel - 1
    output logic [0:0][5:0]   mu,            // frac(u8), mu = mu6/64
    output logic [4:0]        nslots,
    output logic              par,
    output logic [28:0]       s0
);
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [31:0] u8;                // bits 31..30 and 21..0 are not needed
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [31:0] u15, u16, u17;
    always_comb begin
        u8     = 32'(signed'({1'b0, s0})) + (32'(e) <<< 3);
        u16    = 32'(signed'({1'b0, s0})) + (32'(e) <<< 4);
        u15    = u16 - 32'(e);
        u17    = u16 + 32'(e);
        sel    = 2'(u8[29:28] + 2'd1);
        mu[0]  = u8[27:22];
        nslots = 5'd15 + {4'd0, u15 < 32'sh1000_0000} + {4'd0, u16[31]};
    end

    // next word start, in [0, 1 + e): bits 31..29 are zero by construction
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [31:0] s_next;
    /* verilator lint_on UNUSEDSIGNAL */
    always_comb
        case (nslots)
            5'd15:   s_next = u15 - 32'sh1000_0000;
            5'd16:   s_next = u16;
            default: s_next = u17 + 32'sh1000_0000;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            s0  <= 29'd0;
            par <= 1'b0;
        end else if (load) begin
            s0  <= phase_pre;
            par <= parity_pre;
        end else if (step) begin
            s0  <= s_next[28:0];
            par <= par ^ nslots[0];
        end
endmodule
