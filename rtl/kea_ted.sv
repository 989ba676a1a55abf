// kea_ted: Gardner timing-error detector and symbol decisions, one word a step.
//
// Slots alternate symbol and mid; par = 0 puts a symbol on slot 0, so symbol i of the
// word is slot par + 2i.  A symbol is 1 when its interpolant is above zero.  The
// detector is Gardner's with the symbols replaced by their decisions d = +-1,
// v[k] = 8 (d[k] - d[k-2]) y[k-1], so it needs no product: v[k] is 0 or +-16 y[k-1].
// v_sum is the sum over the word's symbols; v > 0 means the slots sit late.  A mid slot
// marked blind by the interpolator adds nothing.
module kea_ted (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    input  logic [16:0][7:0]  y,
    input  logic [16:0]       blind,
    input  logic [4:0]        nslots,
    input  logic              par,
    output logic              sym_valid,
    output logic [8:0]        sym,          // first in time at bit 0
    output logic [3:0]        nsym,
    output logic [3:0]        ntrans,
    output logic              v_valid,
    output logic signed [18:0] v_sum
);
    logic signed [7:0] prev1, prev2;      // y[-1], y[-2] of this word
    logic              prev_blind;        // blind of slot -1
    logic              prev_d;            // last decision of the previous word

    // slots -2..17; slot 17 is never a valid slot
    logic signed [7:0] yx [20];
    logic [19:0]       bx;
    always_comb begin
        yx[0] = prev2;
        yx[1] = prev1;
        for (int j = 0; j < 17; j++) yx[j+2] = signed'(y[j]);
        yx[19] = 8'sd0;
        bx = {1'b0, blind, prev_blind, 1'b0};
    end

    // TERMS AND DECISIONS, symbol slots only
    logic signed [8:0]  tm [9];            // 0 or +-y[k-1]
    logic signed [9:0]  s1 [4];
    logic signed [10:0] s2 [2];
    logic signed [11:0] s3;
    logic signed [18:0] v_c;
    logic [8:0]         sym_c;
    logic [3:0]         nsym_c, ntrans_c;
    logic               last_d;
    logic signed [7:0]  last1, last2;
    logic               last_blind;
    always_comb begin
        sym_c    = 9'd0;
        nsym_c   = 4'd0;
        ntrans_c = 4'd0;
        last_d   = prev_d;
        for (int i = 0; i < 9; i++) begin
            logic signed [7:0]  ys, ym, yp;
            logic               valid, dec, dec_p, mb;
            ys = par ? yx[2*i+3] : yx[2*i+2];      // symbol k
            ym = par ? yx[2*i+2] : yx[2*i+1];      // mid k-1
            mb = par ? bx[2*i+2] : bx[2*i+1];
            yp = par ? yx[2*i+1] : yx[2*i];        // symbol k-2
            valid = (5'(2*i) + {4'd0, par}) < nslots;
            dec   = ys > 8'sd0;
            dec_p = yp > 8'sd0;
            tm[i] = (!valid || dec == dec_p || mb) ? 9'sd0 : dec ? 9'(ym) : -9'(ym);
            if (valid) begin
                sym_c[i]  = dec;
                nsym_c    = nsym_c + 4'd1;
                ntrans_c  = ntrans_c + {3'd0, dec ^ last_d};
                last_d    = dec;
            end
        end
        // sum as a tree, to keep the path short
        for (int i = 0; i < 4; i++) s1[i] = 10'(tm[2*i]) + 10'(tm[2*i+1]);
        for (int i = 0; i < 2; i++) s2[i] = 11'(s1[2*i]) + 11'(s1[2*i+1]);
        s3  = 12'(s2[0]) + 12'(s2[1]) + 12'(tm[8]);
        v_c = 19'(s3) <<< 4;
        case (nslots)
            5'd15:   begin last1 = yx[16]; last2 = yx[15]; last_blind = bx[16]; end
            5'd16:   begin last1 = yx[17]; last2 = yx[16]; last_blind = bx[17]; end
            default: begin last1 = yx[18]; last2 = yx[17]; last_blind = bx[18]; end
        endcase
    end

    always_ff @(posedge clk) begin
        v_sum  <= v_c;
        sym    <= sym_c;
        nsym   <= nsym_c;
        ntrans <= ntrans_c;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            prev1     <= 8'sd0;
            prev2     <= 8'sd0;
            prev_blind <= 1'b0;
            prev_d    <= 1'b0;
            sym_valid <= 1'b0;
            v_valid   <= 1'b0;
        end else begin
            if (in_valid) begin
                prev1  <= last1;
                prev2  <= last2;
                prev_blind <= last_blind;
                prev_d <= last_d;
            end
            sym_valid <= in_valid;
            v_valid   <= in_valid;
        end
endmodule
