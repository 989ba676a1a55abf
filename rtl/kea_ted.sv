// kea_ted: Gardner timing-error detector and symbol decisions, one word a step.
//
// Slots alternate symbol and mid; par = 0 puts a symbol on slot 0, so symbol i of the
// word is slot par + 2i.  A symbol is 1 when its interpolant is above zero.  The
// detector is Gardner's with the symbols replaced by their decisions d = +-1,
// v[k] = 8 (d[k] - d[k-2]) y[k-1], so it needs no product: v[k] is 0 or +-16 y[k-1].
// v_sum is the sum over the word's symbols; v > 0 means the slots sit late.
module kea_ted (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    input  logic [16:0][7:0]  y,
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
    logic              prev_d;            // last decision of the previous word

    // slots -2..17; slot 17 is never a valid slot
    logic signed [7:0] yx [20];
    always_comb begin
        yx[0] = prev2;
        yx[1] = prev1;
        for (int j = 0; j < 17; j++) yx[j+2] = signed'(y[j]);
        yx[19] = 8'sd0;
    end

    // PRODUCTS AND DECISIONS, symbol slots only
    logic signed [18:0] v_c;
    logic [8:0]         sym_c;
    logic [3:0]         nsym_c, ntrans_c;
    logic               last_d;
    logic signed [7:0]  last1, last2;
    always_comb begin
        v_c      = 19'sd0;
        sym_c    = 9'd0;
        nsym_c   = 4'd0;
        ntrans_c = 4'd0;
        last_d   = prev_d;
        for (int i = 0; i < 9; i++) begin
            logic signed [7:0]  ys, ym, yp;
            logic signed [12:0] term;
            logic               valid, dec, dec_p;
            ys = par ? yx[2*i+3] : yx[2*i+2];      // symbol k
            ym = par ? yx[2*i+2] : yx[2*i+1];      // mid k-1
            yp = par ? yx[2*i+1] : yx[2*i];        // symbol k-2
            valid = (5'(2*i) + {4'd0, par}) < nslots;
            dec   = ys > 8'sd0;
            dec_p = yp > 8'sd0;
            term  = (dec == dec_p) ? 13'sd0 : dec ? (13'(ym) <<< 4) : -(13'(ym) <<< 4);
            if (valid) begin
                v_c       = v_c + 19'(term);
                sym_c[i]  = dec;
                nsym_c    = nsym_c + 4'd1;
                ntrans_c  = ntrans_c + {3'd0, dec ^ last_d};
                last_d    = dec;
            end
        end
        case (nslots)
            5'd15:   begin last1 = yx[16]; last2 = yx[15]; end
            5'd16:   begin last1 = yx[17]; last2 = yx[16]; end
            default: begin last1 = yx[18]; last2 = yx[17]; end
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
            prev_d    <= 1'b0;
            sym_valid <= 1'b0;
            v_valid   <= 1'b0;
        end else begin
            if (in_valid) begin
                prev1  <= last1;
                prev2  <= last2;
                prev_d <= last_d;
            end
            sym_valid <= in_valid;
            v_valid   <= in_valid;
        end
endmodule
