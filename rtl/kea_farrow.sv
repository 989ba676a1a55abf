// kea_farrow: piecewise-parabolic interpolator with its precompensation folded into the taps, up to 17 slots a word.
//
// Slot j has basepoint m = j + sel - 1 and the word's one mu = mu6/64 in [0, 1).  The
// precompensation [-c, 1 + 2c, -c] (c = k/16, k from kea_regs) ahead of the four-point
// parabola (alpha = 1/2) gives six taps, quadratic in mu.  With t = mu - 1/2,
// a = mu(1 - mu)/2 and the codes u = (x + 7)/2,
//     y_u = e0/2 + B0 d0 + A1 g1 + B1 d1 + A2 g2
//     B0 = (1 + 3c) t,  A1 = -(1 + 3c) a - c/2,  B1 = -c t,  A2 = c a
// on the pairs about the interval: e0 = u[m] + u[m+1], d0 = u[m+1] - u[m],
// d1 = u[m+2] - u[m-1], g1 = u[m-1] + u[m+2] - e0, g2 = u[m-2] + u[m+3] - e0.
// k = 0 is the plain parabola, which passes through x[m] and x[m+1].
module kea_farrow (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0][3:0]  x_in,        // levels, -7..+7 odd; bit 0 is always 1
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [1:0]        precomp,     // k
    output logic              step,        // to the NCO: the word in hand is taken now
    input  logic [1:0]        sel,         // from the NCO, for the word in hand
    input  logic [0:0][5:0]   mu,
    input  logic [4:0]        nslots,
    input  logic              par,
    output logic              out_valid,
    output logic [16:0][5:0]  y,           // unit 1/2 level; slots >= out_n are not valid
    output logic [6:0]        slope,       // the parabola's slope summed over the word's mid slots, codes a sample
    output logic [4:0]        out_n,
    output logic              out_par
);
    // WORD IN HAND, as 3-bit codes u = (x + 7)/2
    logic [15:0][2:0] uin, uc;
    logic [2:0][2:0]  ulast;               // u[-3], u[-2], u[-1]
    logic             uc_valid;
    always_comb
        for (int j = 0; j < 16; j++) uin[j] = 3'(x_in[j] >> 1) + 3'd4;
    always_ff @(posedge clk) begin
        uc    <= uin;
        ulast <= uc[15:13];
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) uc_valid <= 1'b0;
        else        uc_valid <= in_valid;
    assign step = in_valid & uc_valid;

    // STAGE A: pair sums and differences of every slot, around m = j + sel - 1
    logic [23:0][2:0] win;                 // win[i] = u[i-3]
    assign win = {uin[4:0], uc, ulast};

    logic [16:0][3:0] e0;
    logic [16:0][2:0] d0m, d1m;            // magnitudes
    logic [16:0][3:0] g1m, g2m;
    logic [16:0]      d0n, d1n, g1n, g2n;  // signs
    logic [5:0]       a_mu;
    logic [1:0]       a_k;
    logic [4:0]       a_n;
    logic             a_par, a_valid;
    always_ff @(posedge clk) begin
        for (int j = 0; j < 17; j++) begin
            logic [2:0]        um2, um1, u0, u1, u2, u3;
            logic signed [3:0] d0s, d1s;
            logic signed [4:0] g1s, g2s;
            logic [3:0]        e0s;
            um2 = win[j + 32'(sel)];
            um1 = win[j + 32'(sel) + 1];
            u0  = win[j + 32'(sel) + 2];
            u1  = win[j + 32'(sel) + 3];
            u2  = win[j + 32'(sel) + 4];
            u3  = win[j + 32'(sel) + 5];
            e0s = 4'(u0) + 4'(u1);
            d0s = 4'(u1) - 4'(u0);
            d1s = 4'(u2) - 4'(um1);
            g1s = 5'(um1) + 5'(u2) - 5'(e0s);
            g2s = 5'(um2) + 5'(u3) - 5'(e0s);
            e0[j]  <= e0s;
            d0n[j] <= d0s[3];
            d1n[j] <= d1s[3];
            g1n[j] <= g1s[4];
            g2n[j] <= g2s[4];
            d0m[j] <= 3'(d0s[3] ? -d0s : d0s);
            d1m[j] <= 3'(d1s[3] ? -d1s : d1s);
            g1m[j] <= 4'(g1s[4] ? -g1s : g1s);
            g2m[j] <= 4'(g2s[4] ? -g2s : g2s);
        end
        a_mu  <= mu[0];
        a_k   <= precomp;
        a_n   <= nslots;
        a_par <= par;
    end

    // TAPS OF THE WORD, in 1/256 code, and their multiples
    // The taps are a table of mu and k, built at elaboration, because computing them
    // in the word's cycle left no time for the slots' sums.
    function automatic logic [22:0] taps_of(input int mu6, input int k);
        int tm, q, r0;
        tm = (mu6 < 32) ? 32 - mu6 : mu6 - 32;
        q  = mu6 * (64 - mu6);
        r0 = 16 + 3 * k;
        return {8'((r0 * tm + 2) >> 2), 7'((r0 * q + 4096 * k + 256) >> 9), 5'((k * tm + 2) >> 2),
                3'((k * q + 256) >> 9)};
    endfunction

    function automatic logic [256*23-1:0] tap_table();
        for (int i = 0; i < 256; i++) tap_table[23*i +: 23] = taps_of(i % 64, i / 64);
    endfunction

    localparam logic [256*23-1:0] TAPS = tap_table();

    logic        tneg;                     // t = mu - 1/2 < 0
    logic [7:0]  b0;                       // |B0|
    logic [6:0]  a1;                       // |A1|
    logic [4:0]  b1;                       // |B1|
    logic [2:0]  a2;
    logic [10:0] b0k [8];
    logic [10:0] a1k [15];
    logic [7:0]  b1k [8];
    logic [6:0]  a2k [15];
    always_comb begin
        tneg = a_mu[5] == 1'b0;
        {b0, a1, b1, a2} = TAPS[23 * {a_k, a_mu} +: 23];
        for (int k = 0; k < 8; k++) begin
            b0k[k] = 11'(b0) * 11'(k);
            b1k[k] = 8'(b1) * 8'(k);
        end
        for (int k = 0; k < 15; k++) begin
            a1k[k] = 11'(a1) * 11'(k);
            a2k[k] = 7'(a2) * 7'(k);
        end
    end

    // STAGE B: y of every slot, rounded to 1/2 level.  A slot selects each term from the
    // word's multiples by its operand's magnitude and applies the sign after.
    always_ff @(posedge clk)
        for (int j = 0; j < 17; j++) begin
            logic signed [12:0] p0, p1, p2, p3;
            logic signed [12:0] acc;       // y_u in 1/256 code
            p0  = 13'(b0k[d0m[j]]);
            p1  = 13'(a1k[g1m[j]]);
            p2  = 13'(b1k[d1m[j]]);
            p3  = 13'(a2k[g2m[j]]);
            acc = 13'({e0[j], 7'd0})
                + ((tneg ^ d0n[j]) ? -p0 : p0)
                + (g1n[j] ? p1 : -p1)
                + ((tneg ^ d1n[j]) ? p2 : -p2)
                + (g2n[j] ? -p3 : p3);
            y[j] <= 6'((acc - 13'sd864) >>> 6);
        end

    // DETECTOR SLOPE
    // The parabola's slope at a mid slot is d0 + t g1 a sample.  Summed over the word's
    // mid slots with the sign of d0 it is S1 + t S2, S1 the sum of |d0| and S2 that of
    // g1 signed by d0: the odd slots when slot 0 is a symbol, else the even ones.  Slots
    // 15 and 16 count only in longer words.
    logic [16:0]             mid;
    logic [5:0]              s1_odd, s1_even;
    logic signed [7:0]       s2_odd, s2_even;
    always_comb begin
        logic [3:0]        pair [8];
        logic [4:0]        quad [4];
        logic signed [4:0] g [17];
        logic signed [5:0] gp [8];
        logic signed [6:0] gq [4];
        for (int j = 0; j < 17; j++) begin
            mid[j] = (j[0] != a_par) && (5'(j) < a_n);
            g[j]   = !mid[j] ? 5'sd0 : (d0n[j] == g1n[j]) ? 5'(g1m[j]) : -5'(g1m[j]);
        end
        for (int i = 0; i < 4; i++) begin
            pair[i]     = 4'(mid[4*i + 1] ? d0m[4*i + 1] : 3'd0) + 4'(mid[4*i + 3] ? d0m[4*i + 3] : 3'd0);
            pair[4 + i] = 4'(mid[4*i] ? d0m[4*i] : 3'd0) + 4'(mid[4*i + 2] ? d0m[4*i + 2] : 3'd0);
            gp[i]       = 6'(g[4*i + 1]) + 6'(g[4*i + 3]);
            gp[4 + i]   = 6'(g[4*i]) + 6'(g[4*i + 2]);
        end
        for (int i = 0; i < 4; i++) begin
            quad[i] = 5'(pair[2*i]) + 5'(pair[2*i + 1]);
            gq[i]   = 7'(gp[2*i]) + 7'(gp[2*i + 1]);
        end
        s1_odd  = 6'(quad[0]) + 6'(quad[1]);
        s1_even = 6'(quad[2]) + 6'(quad[3]) + 6'(mid[16] ? d0m[16] : 3'd0);
        s2_odd  = 8'(gq[0]) + 8'(gq[1]);
        s2_even = 8'(gq[2]) + 8'(gq[3]) + 8'(g[16]);
    end

    // the product t S2 is left to the next stage, which takes slope with y
    logic              [5:0] s1_q;
    logic signed       [7:0] s2_q;
    logic signed       [6:0] t_q;          // mu - 1/2 in 1/64
    always_ff @(posedge clk) begin
        s1_q <= a_par ? s1_even : s1_odd;
        s2_q <= a_par ? s2_even : s2_odd;
        t_q  <= 7'(a_mu) - 7'sd32;
    end
    always_comb begin
        logic signed [14:0] ts;
        logic signed [8:0]  sl;
        ts    = 15'(t_q) * 15'(s2_q);
        sl    = 9'(s1_q) + 9'(ts >>> 6);
        slope = sl[8] ? 7'd0 : sl[7] ? 7'd127 : sl[6:0];
    end

    always_ff @(posedge clk) begin
        out_n   <= a_n;
        out_par <= a_par;
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_valid   <= 1'b0;
            out_valid <= 1'b0;
        end else begin
            a_valid   <= step;
            out_valid <= a_valid;
        end
endmodule
