// kea_farrow: four-point piecewise-parabolic interpolator (alpha = 1/2), up to 17 slots a word.
//
// Slot j has basepoint m = j + sel - 1 and the word's one mu = mu6/64 in [0, 1).  With
// h1 = (x[m+1] - x[m])/2 and h2 = (x[m-1] + x[m+2])/2 - x[m] (whole, as levels are odd)
//     y = x[m] + 2*w1(mu)*h1 - 2*a(mu)*h2,   w1 = mu(3 - mu)/2,  a = mu(1 - mu)/2
// which is x[m] + mu*(c1 + mu*c2) with c1 = (-x[m-1] - x[m] + 3x[m+1] - x[m+2])/2 and
// c2 = (x[m-1] - x[m] - x[m+1] + x[m+2])/2.  It passes through x[m] and x[m+1], so y is
// continuous as mu wraps from one word to the next.
module kea_farrow (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0][3:0]  x_in,        // levels, -7..+7 odd; bit 0 is always 1
    /* verilator lint_on UNUSEDSIGNAL */
    output logic              step,        // to the NCO: the word in hand is taken now
    input  logic [1:0]        sel,         // from the NCO, for the word in hand
    input  logic [0:0][5:0]   mu,
    input  logic [4:0]        nslots,
    input  logic              par,
    output logic              out_valid,
    output logic [16:0][5:0]  y,           // unit 1/2 level; slots >= out_n are not valid
    output logic [4:0]        out_n,
    output logic              out_par
);
    // WORD IN HAND, as 3-bit codes u = (x + 7)/2
    logic [15:0][2:0] uin, uc;
    logic [1:0][2:0]  ulast;               // u[-2], u[-1]
    logic             uc_valid;
    always_comb
        for (int j = 0; j < 16; j++) uin[j] = 3'(x_in[j] >> 1) + 3'd4;
    always_ff @(posedge clk) begin
        uc    <= uin;
        ulast <= uc[15:14];
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) uc_valid <= 1'b0;
        else        uc_valid <= in_valid;
    assign step = in_valid & uc_valid;

    // STAGE A: the window shifted to the word's basepoints, us[k] = u[k + sel - 2]
    logic [21:0][2:0] win;                 // win[i] = u[i-2]
    logic [19:0][2:0] us;
    logic [5:0]       a_mu;
    logic [4:0]       a_n;
    logic             a_par, a_valid;
    assign win = {uin[3:0], uc, ulast};
    always_ff @(posedge clk) begin
        case (sel)
            2'd0:    us <= win[19:0];
            2'd1:    us <= win[20:1];
            default: us <= win[21:2];
        endcase
        a_mu  <= mu[0];
        a_n   <= nslots;
        a_par <= par;
    end

    // weights of the word, w1 in 1/128 and a in 1/256, and their multiples
    logic [6:0] w1;
    logic [5:0] a;
    logic [9:0] w1k [8];                   // w1 * k, k = 0..7
    logic [8:0] ak [15];                   // a * k, k = 0..14
    always_comb begin
        w1 = 7'((13'(a_mu) * (13'd192 - 13'(a_mu)) + 13'd32) >> 6);
        a  = 6'((12'(a_mu) * (12'd64 - 12'(a_mu)) + 12'd16) >> 5);
        for (int k = 0; k < 8; k++)  w1k[k] = 10'(w1) * 10'(k);
        for (int k = 0; k < 15; k++) ak[k]  = 9'(a) * 9'(k);
    end

    // STAGE B: y of every slot, rounded to 1/2 level.  A slot selects its two products
    // from the word's multiples by |h1| and |h2|; x[m] = 2u[m] - 7.
    always_ff @(posedge clk)
        for (int j = 0; j < 17; j++) begin
            logic signed [3:0]  h1;
            logic signed [4:0]  h2;
            logic [2:0]         m1;
            logic [3:0]         m2;
            logic signed [12:0] p1, p2;
            logic signed [12:0] acc;       // y in 1/128 level, less 7 levels
            h1  = 4'(us[j+2]) - 4'(us[j+1]);
            h2  = 5'(us[j]) + 5'(us[j+3]) - 5'({us[j+1], 1'b0});
            m1  = 3'(h1[3] ? -h1 : h1);
            m2  = 4'(h2[4] ? -h2 : h2);
            p1  = 13'({w1k[m1], 1'b0});
            p2  = 13'(ak[m2]);
            acc = 13'({us[j+1], 8'd0}) + (h1[3] ? -p1 : p1) - (h2[4] ? -p2 : p2);
            y[j] <= 6'((acc - 13'sd864) >>> 6);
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
