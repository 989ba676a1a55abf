// kea_farrow: four-point piecewise-parabolic interpolator (alpha = 1/2), up to 17 slots a word.
//
// Slot j has basepoint m = j + sel - 1 and the word's one mu = mu6/64 in [0, 1).  With
// h1 = (x[m+1] - x[m])/2 and h2 = (x[m-1] + x[m+2])/2 - x[m] (whole, as levels are odd)
//     y = x[m] + 2*w1(mu)*h1 - 2*a(mu)*h2,   w1 = mu(3 - mu)/2,  a = mu(1 - mu)/2
// which is x[m] + mu*(c1 + mu*c2) with c1 = (-x[m-1] - x[m] + 3x[m+1] - x[m+2])/2 and
// c2 = (x[m-1] - x[m] - x[m+1] + x[m+2])/2.  It passes through x[m] and x[m+1], so y is
// continuous as mu wraps from one word to the next.
//
// blind[j] marks a slot between two end codes of opposite sign: its y says only that a
// crossing lies between the samples, and the detector leaves it out.
module kea_farrow (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    input  logic [15:0][3:0]  x_in,        // levels, -7..+7 odd
    output logic              step,        // to the NCO: the word in hand is taken now
    input  logic [1:0]        sel,         // from the NCO, for the word in hand
    input  logic [0:0][5:0]   mu,
    input  logic [4:0]        nslots,
    input  logic              par,
    output logic              out_valid,
    output logic [16:0][7:0]  y,           // unit 1/8 level; slots >= out_n are not valid
    output logic [16:0]       blind,
    output logic [4:0]        out_n,
    output logic              out_par
);
    // WORD IN HAND
    logic [15:0][3:0] xc;
    logic [1:0][3:0]  xlast;               // x[-2], x[-1]
    logic             xc_valid;
    always_ff @(posedge clk) begin
        xc    <= x_in;
        xlast <= xc[15:14];
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) xc_valid <= 1'b0;
        else        xc_valid <= in_valid;
    assign step = in_valid & xc_valid;

    // STAGE A: the window shifted to the word's basepoints, xs[k] = x[k + sel - 2]
    logic [21:0][3:0] win;                 // win[i] = x[i-2]
    logic [19:0][3:0] xs;
    logic [5:0]       a_mu;
    logic [4:0]       a_n;
    logic             a_par, a_valid;
    assign win = {x_in[3:0], xc, xlast};
    always_ff @(posedge clk) begin
        case (sel)
            2'd0:    xs <= win[19:0];
            2'd1:    xs <= win[20:1];
            default: xs <= win[21:2];
        endcase
        a_mu  <= mu[0];
        a_n   <= nslots;
        a_par <= par;
    end

    // weights of the word, w1 in 1/512 and a in 1/1024, and their multiples
    logic [8:0]  w1;
    logic [7:0]  a;
    logic [11:0] w1k [8];                  // w1 * k, k = 0..7
    logic [10:0] ak [4];                   // a * k, k = 0..3
    always_comb begin
        w1 = 9'((16'(a_mu) * (16'd192 - 16'(a_mu)) + 16'd8) >> 4);
        a  = 8'((16'(a_mu) * (16'd64 - 16'(a_mu)) + 16'd4) >> 3);
        for (int k = 0; k < 8; k++)  w1k[k] = 12'(w1) * 12'(k);
        for (int k = 0; k < 4; k++)  ak[k]  = 11'(a) * 11'(k);
    end

    // STAGE B: y of every slot, rounded to 1/8 level.  A slot selects its two products
    // from the word's multiples by |h1| and |h2|.  a * |h2| is the sum of two choices
    // of four, which takes fewer cells than one choice of fifteen.  The signs go in as
    // inverted products and carries in the low bits of x[m] * 512, which are zero, and
    // so does the rounding constant.  y needs only bits 13:6 of the sum.
    always_ff @(posedge clk)
        for (int j = 0; j < 17; j++) begin
            logic signed [3:0]  x0;
            logic signed [5:0]  s1, s2;
            logic signed [4:0]  h1, h2;
            logic [2:0]         m1;
            logic [3:0]         m2;
            logic               n1, n2;
            logic [13:0]        p1, p2, base;        // y in 1/512 level, modulo 2^14
            x0   = signed'(xs[j+1]);
            s1   = 6'(signed'(xs[j+2])) - 6'(x0);
            s2   = 6'(signed'(xs[j])) + 6'(signed'(xs[j+3])) - 6'(x0) * 6'sd2;
            h1   = 5'(s1 >>> 1);
            h2   = 5'(s2 >>> 1);
            n1   = h1[4];
            n2   = !h2[4];                             // a is subtracted
            m1   = 3'(n1 ? -h1 : h1);
            m2   = 4'(h2[4] ? -h2 : h2);
            p1   = {1'b0, w1k[m1], 1'b0} ^ {14{n1}};
            p2   = ({3'd0, ak[m2[1:0]]} + {1'b0, ak[m2[3:2]], 2'b00}) ^ {14{n2}};
            base = {x0[3], x0, 9'b000100000} | {12'd0, n1 & n2, n1 ^ n2};
            y[j]     <= 8'((base + p1 + p2) >> 6);
            blind[j] <= (xs[j+1] == 4'sd7 && xs[j+2] == -4'sd7) ||
                        (xs[j+1] == -4'sd7 && xs[j+2] == 4'sd7);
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
