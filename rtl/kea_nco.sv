// kea_nco: numerically controlled oscillator of the interpolant grid, one word a step.
//
// Positions are in ADC samples counted from sample 0 of the word being interpolated,
// with 28 fractional bits.  Interpolant slot j of the word sits at
//     s_j = s0 + j*(1 + e),   j = 0, 1, ...
// Its basepoint is m_j = floor(s_j) (the interpolator uses samples m_j-1, m_j, m_j+1)
// and its fractional delay mu_j = the top 6 fractional bits of s_j, in [0, 1).
// The slots with m_j <= 15 belong to this word: 15, 16 or 17 of them (nslots),
// because e is held within +-2^-5 by the loop filter and s0 lies in [0, 1+e).  When
// floor(s0 + j*e) steps, a sample is skipped (m_j = j+1) or repeated (m_j = j-1).
// The next word starts at s0' = s0 + J*(1+e) - 16, J = nslots.
//
// Strobe: slots alternate symbol / mid (a modulo-2 counter); par = 0 means slot 0 of
// this word is a symbol.  par' = par xor J[0].
module kea_nco (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,          // hold the presets (datapath not running)
    input  logic [28:0]       phase_pre,     // s0 preset, 1 integer + 28 fractional bits
    input  logic              parity_pre,
    input  logic              step,          // this word's slots are taken: advance
    input  logic signed [23:0] e,            // step offset, units 2^-28 sample per slot
    output logic [16:0][1:0]  sel,           // m_j = j + sel[j] - 1
    output logic [16:0][5:0]  mu,            // mu = mu6/64
    output logic [4:0]        nslots,
    output logic              par,
    output logic [28:0]       s0             // s0 of this word
);
    logic signed [31:0] u [18];       // s0 + j*e, 3 integer bits + 28 fractional bits
    logic [17:0]        in_word;

    always_comb begin
        for (int j = 0; j < 18; j++) begin
            logic signed [31:0] fl;
            u[j]   = $signed({3'b000, s0}) + 32'(j) * 32'(e);
            fl     = u[j] >>> 28;                       // -1, 0 or +1
            in_word[j] = (32'(j) + fl) <= 32'sd15;
        end
        for (int j = 0; j < 17; j++) begin
            sel[j] = 2'(u[j][29:28] + 2'd1);             // fl + 1: 0, 1 or 2
            mu[j]  = u[j][27:22];
        end
        nslots = 5'd0;
        for (int j = 0; j < 17; j++) nslots = nslots + {4'd0, in_word[j]};
    end

    // next word start: u[J] + J - 16, in [0, 1+e): bits 31..29 are zero by construction
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [31:0] s_next;
    /* verilator lint_on UNUSEDSIGNAL */
    always_comb begin
        case (nslots)
            5'd15:   s_next = u[15] - 32'sh1000_0000;
            5'd16:   s_next = u[16];
            default: s_next = u[17] + 32'sh1000_0000;
        endcase
    end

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
