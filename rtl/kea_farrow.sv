// kea_farrow: quadratic (3-point) Farrow interpolator, up to 17 interpolants a word.
//
// For basepoint m with neighbours p[m-1], p[m], p[m+1] and fractional delay
// mu = mu6/64 in [0, 1):
//     y = p[m] + mu*(c1 + mu*c2),  c1 = (p[m+1] - p[m-1])/2,
//                                  c2 = (p[m+1] + p[m-1])/2 - p[m]
// (at mu = 0.5 the weights on p[m-1], p[m], p[m+1] are -0.125, 0.75, 0.375).
// The basepoint is the sample at or before the interpolant, so y passes through
// p[m] at mu = 0 and through p[m+1] as mu -> 1: the interpolant is continuous as mu
// wraps, and so is the timing detector's S-curve.  (A centred basepoint, mu in
// [-1/2, 1/2), is symmetric but jumps at mu = +-1/2; on 3-bit codes at 2 samples a
// UI those jumps set the loop's lock point, so it was not kept.)
// In integers, with c1' = 2*c1, c2' = 2*c2:
//     t  = 64*c1' + mu6*c2'                      (stage B)
//     y2 = floor((8192*p[m] + mu6*t) / 4096)     (stage C), i.e. y2 = 2*y
// so y2 is in units of 25/16 mV (|y2| <= 2*1.25*140 = 350 for |p| <= 140; 12 bits).
//
// The word being interpolated needs p[-1] (previous word) and p[16] (next word): it
// is interpolated when the next word arrives; that is when the NCO steps.
// Pipeline: stage A (basepoint select) -> B -> C; out is stage C.
module kea_farrow (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    input  logic [15:0][8:0]  p_in,
    output logic              step,        // to the NCO: the word in hand is taken now
    input  logic [16:0][1:0]  sel,         // from the NCO, for the word in hand
    input  logic [16:0][5:0]  mu,
    input  logic [4:0]        nslots,
    input  logic              par,
    output logic              out_valid,
    output logic [16:0][11:0] y2,          // slot j; slots >= out_n are not valid
    output logic [4:0]        out_n,
    output logic              out_par
);
    // word in hand and its left neighbour
    logic [15:0][8:0] pc;
    logic [8:0]       plast;
    logic             pc_valid;
    always_ff @(posedge clk) begin
        pc    <= p_in;
        plast <= pc[15];
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pc_valid <= 1'b0;
        else        pc_valid <= in_valid;
    assign step = in_valid & pc_valid;

    // coefficients at basepoint m = 0..15 (ext[i] = p[i-1])
    logic signed [8:0]  ext [18];
    logic signed [8:0]  b_p0 [16];
    logic signed [9:0]  b_c1 [16];
    logic signed [10:0] b_c2 [16];
    always_comb begin
        ext[0] = $signed(plast);
        for (int i = 0; i < 16; i++) ext[i+1] = $signed(pc[i]);
        ext[17] = $signed(p_in[0]);
        for (int m = 0; m < 16; m++) begin
            b_p0[m] = ext[m+1];
            b_c1[m] = 10'(ext[m+2]) - 10'(ext[m]);
            b_c2[m] = 11'(ext[m+2]) + 11'(ext[m]) - 11'sd2 * 11'(ext[m+1]);
        end
    end

    // stage A: select each slot's basepoint
    logic signed [8:0]  a_p0 [17];
    logic signed [9:0]  a_c1 [17];
    logic signed [10:0] a_c2 [17];
    logic signed [6:0]  a_mu [17];      // mu6, 0..63
    logic [4:0]         a_n;
    logic               a_par, a_valid;
    always_ff @(posedge clk) begin
        for (int j = 0; j < 17; j++) begin
            int m;
            m = j + int'(sel[j]) - 1;
            if (m < 0)  m = 0;      // such a slot is never used (s0 >= 0)
            if (m > 15) m = 15;     // such a slot lies beyond this word (not valid)
            a_p0[j] <= b_p0[m];
            a_c1[j] <= b_c1[m];
            a_c2[j] <= b_c2[m];
            a_mu[j] <= $signed({1'b0, mu[j]});
        end
        a_n   <= nslots;
        a_par <= par;
    end

    // stage B: t = 64*c1' + mu6*c2'
    logic signed [16:0] t_b [17];
    logic signed [8:0]  p0_b [17];
    logic signed [6:0]  mu_b [17];
    logic [4:0]         n_b;
    logic               par_b, valid_b;
    always_ff @(posedge clk) begin
        for (int j = 0; j < 17; j++) begin
            t_b[j]  <= (17'(a_c1[j]) <<< 6) + 17'(a_c2[j]) * 17'(a_mu[j]);
            p0_b[j] <= a_p0[j];
            mu_b[j] <= a_mu[j];
        end
        n_b   <= a_n;
        par_b <= a_par;
    end

    // stage C: y2 = (8192*p0 + mu6*t) >>> 12
    always_ff @(posedge clk) begin
        for (int j = 0; j < 17; j++) begin
            y2[j] <= 12'(((24'(p0_b[j]) <<< 13) + 24'(t_b[j]) * 24'(mu_b[j])) >>> 12);
        end
        out_n   <= n_b;
        out_par <= par_b;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_valid   <= 1'b0;
            valid_b   <= 1'b0;
            out_valid <= 1'b0;
        end else begin
            a_valid   <= step;
            valid_b   <= a_valid;
            out_valid <= valid_b;
        end
endmodule
