// kea_ted: Gardner timing-error detector and symbol decisions, one word a step.
//
// Interpolants alternate symbol / mid.  For each symbol slot k of the word
//     v[k] = (y[k] - y[k-2]) * y[k-1]
// (y[k-1] is the mid interpolant between the two symbols); the word's v_sum is the
// sum over its symbol slots.  v > 0 means the interpolants sit late.  y[-1], y[-2]
// are the last two interpolants of the previous word.
// Decision: a symbol is 1 when its interpolant is > 0.  Symbols are packed in time
// order, sym[0] first; a word yields 7, 8 or 9 (nsym).  ntrans counts symbols that
// differ from the symbol before them (for the lock rules of the sequencer).
// Pipeline: stage 1 (products, decisions) -> stage 2 (sum).
module kea_ted (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              in_valid,
    input  logic [16:0][11:0] y2,
    input  logic [4:0]        nslots,
    input  logic              par,          // 0: slot 0 is a symbol
    // stage 1
    output logic              sym_valid,
    output logic [8:0]        sym,
    output logic [3:0]        nsym,
    output logic [3:0]        ntrans,
    // stage 2
    output logic              v_valid,
    output logic signed [28:0] v_sum
);
    logic signed [11:0] prev1, prev2;  // y[-1], y[-2]
    logic               prev_d;        // decision of the last symbol of the previous word

    logic signed [11:0] yx [19];       // yx[j+2] = y[j]
    logic [16:0]        is_sym;
    logic signed [24:0] prod [17];
    logic [16:0]        dec;
    logic [8:0]         sym_c;
    logic [3:0]         nsym_c, ntrans_c;
    logic signed [11:0] last1, last2;
    logic               last_d;
    always_comb begin
        yx[0] = prev2;
        yx[1] = prev1;
        for (int j = 0; j < 17; j++) yx[j+2] = $signed(y2[j]);
        for (int j = 0; j < 17; j++)
            is_sym[j] = (5'(j) < nslots) && ((j[0] ^ par) == 1'b0);
        for (int j = 0; j < 17; j++) begin
            logic signed [12:0] d;
            d       = 13'(yx[j+2]) - 13'(yx[j]);
            prod[j] = is_sym[j] ? 25'(d) * 25'(yx[j+1]) : 25'sd0;
        end
        // decisions of the symbol slots in time order
        sym_c    = 9'd0;
        nsym_c   = 4'd0;
        ntrans_c = 4'd0;
        last_d   = prev_d;
        for (int j = 0; j < 17; j++) begin
            dec[j] = yx[j+2] > 12'sd0;
            if (is_sym[j]) begin
                sym_c[nsym_c] = dec[j];
                nsym_c   = nsym_c + 4'd1;
                ntrans_c = ntrans_c + {3'd0, dec[j] ^ last_d};
                last_d   = dec[j];
            end
        end
        // the last two interpolants of this word
        case (nslots)
            5'd15:   begin last1 = yx[16]; last2 = yx[15]; end
            5'd16:   begin last1 = yx[17]; last2 = yx[16]; end
            default: begin last1 = yx[18]; last2 = yx[17]; end
        endcase
    end

    logic signed [24:0] p_q [17];
    logic               p_valid;
    always_ff @(posedge clk) begin
        for (int j = 0; j < 17; j++) p_q[j] <= prod[j];
        sym    <= sym_c;
        nsym   <= nsym_c;
        ntrans <= ntrans_c;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            prev1     <= 12'sd0;
            prev2     <= 12'sd0;
            prev_d    <= 1'b0;
            p_valid   <= 1'b0;
            sym_valid <= 1'b0;
            v_valid   <= 1'b0;
        end else begin
            if (in_valid) begin
                prev1  <= last1;
                prev2  <= last2;
                prev_d <= last_d;
            end
            p_valid   <= in_valid;
            sym_valid <= in_valid;
            v_valid   <= p_valid;
        end

    always_ff @(posedge clk) begin
        logic signed [28:0] acc;
        acc = 29'sd0;
        for (int j = 0; j < 17; j++) acc = acc + 29'(p_q[j]);
        v_sum <= acc;
    end
endmodule
