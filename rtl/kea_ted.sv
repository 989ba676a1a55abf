// kea_ted: Gardner timing-error detector and symbol decisions, one word a step.
//
// Slots alternate symbol and mid; par = 0 puts a symbol on slot 0, so symbol i of the
// word is slot par + 2i.  A symbol is 1 when its interpolant is above zero.  The
// detector is v[k] = (y[k] - y[k-2]) y[k-1] on the interpolants in 1/2 level, one
// product a symbol.  v_sum is 5 times the sum over the word's symbols, the scale for
// which the loop gains were set on the case link; v > 0 means the slots sit late.
module kea_ted (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    input  logic [16:0][5:0]  y,
    input  logic [6:0]        slope_in,     // from kea_farrow, with y
    input  logic [4:0]        nslots,
    input  logic              par,
    output logic              sym_valid,
    output logic [8:0]        sym,          // first in time at bit 0
    output logic [3:0]        nsym,
    output logic [3:0]        ntrans,
    output logic [9:0]        swing,        // sum of |y[k] - y[k-2]| over the word's symbols
    output logic [6:0]        slope,        // slope_in, with swing
    output logic              v_valid,
    output logic signed [18:0] v_sum
);
    logic signed [5:0] prev1, prev2;      // y[-1], y[-2] of this word
    logic              prev_d;            // last decision of the previous word
    logic              t_valid;           // the registered terms hold a word

    // slots -2..17; slot 17 is never a valid slot
    logic signed [5:0] yx [20];
    always_comb begin
        yx[0] = prev2;
        yx[1] = prev1;
        for (int j = 0; j < 17; j++) yx[j+2] = signed'(y[j]);
        yx[19] = 6'sd0;
    end

    // TERMS AND DECISIONS, symbol slots only
    // |y| <= 30 (15 levels, the compensated interpolator's overshoot at k = 3), so a term
    // is within 60 * 30 = 1,800 and the word's sum within 16,200.
    logic signed [11:0] tm [9];            // ones' complement where negative
    logic [8:0]         neg;
    logic signed [12:0] s1 [4];
    logic signed [13:0] s2 [2];
    logic signed [14:0] s3;
    logic [9:0]         swing_c;
    logic [5:0]         dmv [9];           // |y[k] - y[k-2]| of the valid symbols
    logic signed [18:0] v_c;
    logic [8:0]         sym_c;
    logic [3:0]         nsym_c, ntrans_c;
    logic               last_d;
    logic signed [5:0]  last1, last2;
    always_comb begin
        sym_c    = 9'd0;
        nsym_c   = 4'd0;
        ntrans_c = 4'd0;
        last_d   = prev_d;
        for (int i = 0; i < 9; i++) begin
            logic signed [5:0] ys, ym, yp;
            logic signed [6:0] dy;
            logic [5:0]        dm;
            logic [4:0]        mm;
            logic [10:0]       pm;
            logic              valid, dec, dneg, mneg;
            ys = par ? yx[2*i+3] : yx[2*i+2];      // symbol k
            ym = par ? yx[2*i+2] : yx[2*i+1];      // mid k-1
            yp = par ? yx[2*i+1] : yx[2*i];        // symbol k-2
            valid = (5'(2*i) + {4'd0, par}) < nslots;
            dec   = ys > 6'sd0;
            dy    = 7'(ys) - 7'(yp);
            dneg  = dy < 7'sd0;
            mneg  = ym < 6'sd0;
            dm    = 6'(dneg ? -dy : dy);
            mm    = 5'(mneg ? -ym : ym);
            pm    = 11'(dm) * 11'(mm);
            neg[i] = valid & (dneg ^ mneg);
            dmv[i] = valid ? dm : 6'd0;
            tm[i]  = !valid ? 12'sd0 : 12'(pm) ^ {12{neg[i]}};
            if (valid) begin
                sym_c[i]  = dec;
                nsym_c    = nsym_c + 4'd1;
                ntrans_c  = ntrans_c + {3'd0, dec ^ last_d};
                last_d    = dec;
            end
        end
        swing_c = ((10'(dmv[0]) + 10'(dmv[1])) + (10'(dmv[2]) + 10'(dmv[3])))
                + ((10'(dmv[4]) + 10'(dmv[5])) + (10'(dmv[6]) + 10'(dmv[7]))) + 10'(dmv[8]);
        case (nslots)
            5'd15:   begin last1 = yx[16]; last2 = yx[15]; end
            5'd16:   begin last1 = yx[17]; last2 = yx[16]; end
            default: begin last1 = yx[18]; last2 = yx[17]; end
        endcase
    end

    // SUM, a word after the terms
    // The products and the sum do not fit one clk_word cycle at the slow library, so the
    // terms are registered and v_sum follows the decisions by a word.
    logic signed [11:0] tm_q [9];
    logic [3:0]         nneg_q;
    always_comb begin
        // a negative term goes in as its ones' complement, and the count of them is added
        // once in place of nine increments
        for (int i = 0; i < 4; i++) s1[i] = 13'(tm_q[2*i]) + 13'(tm_q[2*i+1]);
        for (int i = 0; i < 2; i++) s2[i] = 14'(s1[2*i]) + 14'(s1[2*i+1]);
        s3  = 15'(s2[0]) + 15'(s2[1]) + 15'(tm_q[8]) + 15'(nneg_q);
        v_c = (19'(s3) <<< 2) + 19'(s3);
    end

    always_ff @(posedge clk) begin
        for (int i = 0; i < 9; i++) tm_q[i] <= tm[i];
        nneg_q <= 4'($countones(neg));
        v_sum  <= v_c;
        sym    <= sym_c;
        swing  <= swing_c;
        slope  <= slope_in;
        nsym   <= nsym_c;
        ntrans <= ntrans_c;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            prev1     <= 6'sd0;
            prev2     <= 6'sd0;
            prev_d    <= 1'b0;
            sym_valid <= 1'b0;
            t_valid   <= 1'b0;
            v_valid   <= 1'b0;
        end else begin
            if (in_valid) begin
                prev1  <= last1;
                prev2  <= last2;
                prev_d <= last_d;
            end
            sym_valid <= in_valid;
            t_valid   <= in_valid;
            v_valid   <= t_valid;
        end
endmodule
