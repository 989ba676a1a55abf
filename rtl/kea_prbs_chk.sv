// kea_prbs_chk: PRBS7/31 checker on the recovered symbols, framed by a start word or seeded from the data.
module kea_prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,     // datapath not running: counters cleared
    input  logic        enable,
    input  logic        selfseed,    // 1: seed from the data, 0: hunt the start word
    input  logic        prbs31,
    input  logic [31:0] check_len,   // bits to compare, 0 no limit
    input  logic        in_valid,
    input  logic [8:0]  sym,         // sym[0] first in time
    input  logic [3:0]  nsym,
    output logic        framed,      // start word found, or in sync on a seed
    output logic        done,        // check_len bits compared
    output logic [31:0] bits,
    output logic [31:0] errors,
    output logic [15:0] reseeds
);
    localparam logic [7:0]  SOF         = 8'hF0;
    localparam logic [30:0] SEED        = 31'h7FFF_FFFF;
    localparam logic [5:0]  VERIFY_BITS = 6'd32;   // clean bits before a seed is trusted

    typedef enum logic [1:0] {HUNT, VERIFY, SYNC} phase_t;
    phase_t      phase;
    logic [7:0]  win_q;        // last 8 bits while hunting the start word, newest at bit 0
    logic [30:0] st_q;         // generator state, or the bits collected for a seed
    logic [4:0]  collected;
    logic [5:0]  verified;
    logic [6:0]  blk_bits;
    logic [3:0]  blk_errs;

    // INPUT
    // The symbols and the enable are registered first, so the checker runs a word behind
    // the detector and its wide logic starts at flip-flops.
    logic [8:0] sym_q;
    logic [3:0] n_act;
    logic       enable_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sym_q    <= 9'd0;
            n_act    <= 4'd0;
            enable_q <= 1'b0;
        end else begin
            sym_q    <= sym;
            n_act    <= (in_valid && enable && !restart) ? nsym : 4'd0;
            enable_q <= enable;
        end

    // START WORD
    // First position in this word that completes the start word.  Every position is
    // matched at once and the first one taken.  The window is not kept past a find, as
    // the hunt ends there.
    logic       found;
    logic [3:0] start;
    logic [7:0] win_next;
    always_comb begin
        logic [16:0] stream;    // oldest bit at the top
        logic [8:0]  match;
        for (int i = 0; i < 9; i++) stream[8 - i] = sym_q[i];
        stream[16:9] = win_q;
        for (int i = 0; i < 9; i++)
            match[i] = (stream[15 - i -: 8] == SOF) && (4'(i) < n_act);
        found    = 1'b0;
        start    = (phase == HUNT) ? 4'd9 : 4'd0;
        win_next = win_q;
        if (!selfseed && phase == HUNT) begin
            if (n_act != 4'd0) win_next = stream[16 - 32'(n_act) -: 8];
            for (int i = 8; i >= 0; i--)
                if (match[i]) begin
                    found = 1'b1;
                    start = 4'(i + 1);
                end
        end
    end

    // SEED
    // the received bits shifted into the state, newest at bit 0
    logic [30:0] seed_next;
    logic [4:0]  collected_next;
    logic        seed_ok;
    always_comb begin
        logic [5:0] c;
        seed_next = 31'({st_q, sym_q[0], sym_q[1], sym_q[2], sym_q[3], sym_q[4], sym_q[5], sym_q[6], sym_q[7],
                         sym_q[8]} >> (4'd9 - n_act));
        c = 6'(collected) + 6'(n_act);
        collected_next = (c > 6'd31) ? 5'd31 : c[4:0];
        if (prbs31) seed_ok = (collected_next == 5'd31) && (seed_next != 31'd0);
        else        seed_ok = (collected_next >= 5'd7) && (seed_next[6:0] != 7'd0);
    end

    // COUNTS
    // Bits, errors and seeds dropped are added to their counters a word after the word
    // that makes them, to keep the counters' carry chains out of the checker's loop.
    // left_q is CHECK_LEN less the count of the word before, so the bits this word may
    // still compare are left_q less the two words of compares not yet in it.
    logic [3:0]  add_bits, add_errs, added_bits, cnt_bits, cnt_errs;
    logic        add_reseed, cnt_reseed;
    logic [31:0] left_q;

    // bits this word may still compare
    logic [3:0] room, ncmp;
    always_comb begin
        logic [5:0] left;
        logic [3:0] avail;
        left = {1'b0, left_q[4:0]} - 6'(add_bits) - 6'(added_bits);
        if (check_len == 32'd0 || (|left_q[31:5]) || left[5] || left[4:0] > 5'd9) room = 4'd9;
        else                                                                    room = left[3:0];
        avail = (start < n_act) ? n_act - start : 4'd0;
        if (phase == VERIFY)            ncmp = avail;
        else if (selfseed && phase == HUNT) ncmp = 4'd0;
        else                            ncmp = (avail < room) ? avail : room;
    end

    logic [30:0]      st0;
    logic [8:0]       exp_bits;
    assign st0 = found ? SEED : st_q;
    kea_prbs u_gen (.prbs31, .s(st0), .bits(exp_bits));

    // The generator's state after ncmp bits is a window of the state followed by the
    // expected bits, taken with a shifter rather than a choice of ten.  PRBS7 keeps
    // seven bits of it.
    logic [30:0] st_next;
    always_comb begin
        logic [39:0] stream;    // oldest bit at the top
        stream = {st0, exp_bits[0], exp_bits[1], exp_bits[2], exp_bits[3], exp_bits[4],
                  exp_bits[5], exp_bits[6], exp_bits[7], exp_bits[8]};
        st_next = stream[39 - 32'(ncmp) -: 31];
        if (!prbs31) st_next[30:7] = 24'd0;
    end

    // errors in this word, counted as a tree
    logic [3:0] nerr;
    always_comb begin
        logic [8:0] got, miss;
        logic [1:0] pair [4];
        got = 9'(sym_q >> start);
        for (int k = 0; k < 9; k++) miss[k] = (got[k] ^ exp_bits[k]) && (4'(k) < ncmp);
        for (int k = 0; k < 4; k++) pair[k] = {1'b0, miss[2*k]} + {1'b0, miss[2*k+1]};
        nerr = (4'(pair[0]) + 4'(pair[1])) + (4'(pair[2]) + 4'(pair[3])) + {3'd0, miss[8]};
    end

    // RESEED
    // A block of 64 compared bits that holds 8 errors drops the seed.  Between words the
    // block holds fewer than 64 bits and 8 errors, so one bit of each sum decides.
    logic [6:0] blk_bits_next;
    logic [4:0] blk_errs_next;
    always_comb begin
        blk_bits_next = blk_bits + 7'(ncmp);
        blk_errs_next = 5'(blk_errs) + 5'(nerr);
    end
    wire lose_sync = selfseed && phase == SYNC && (blk_errs_next[4] || blk_errs_next[3]);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase     <= HUNT;
            win_q     <= 8'd0;
            st_q      <= SEED;
            collected <= 5'd0;
            verified  <= 6'd0;
            blk_bits  <= 7'd0;
            blk_errs  <= 4'd0;
        end else if (restart) begin
            phase     <= HUNT;
            win_q     <= 8'd0;
            st_q      <= SEED;
            collected <= 5'd0;
            verified  <= 6'd0;
            blk_bits  <= 7'd0;
            blk_errs  <= 4'd0;
        end else if (selfseed && !enable_q) begin
            // out of CHECK: a fresh seed when checking resumes, counts kept
            phase     <= HUNT;
            collected <= 5'd0;
        end else if (!selfseed) begin
            // start word, then every bit compared and counted
            if (phase == HUNT && found) phase <= SYNC;
            win_q  <= win_next;
            st_q   <= st_next;
        end else begin
            case (phase)
                HUNT: begin
                    st_q      <= seed_next;
                    collected <= collected_next;
                    if (seed_ok) begin
                        phase    <= VERIFY;
                        verified <= 6'd0;
                    end
                end

                VERIFY: begin
                    st_q <= st_next;
                    if (nerr != 4'd0) begin
                        phase     <= HUNT;
                        collected <= 5'd0;
                    end else if (verified + 6'(ncmp) >= VERIFY_BITS) begin
                        phase    <= SYNC;
                        blk_bits <= 7'd0;
                        blk_errs <= 4'd0;
                    end else
                        verified <= verified + 6'(ncmp);
                end

                default: begin
                    st_q   <= st_next;
                    if (lose_sync) begin
                        phase     <= HUNT;
                        collected <= 5'd0;
                    end else if (blk_bits_next[6]) begin
                        blk_bits <= 7'd0;
                        blk_errs <= 4'd0;
                    end else begin
                        blk_bits <= blk_bits_next;
                        blk_errs <= blk_errs_next[3:0];
                    end
                end
            endcase
        end

    // the counts this word makes, as the branches above
    always_comb begin
        cnt_bits   = 4'd0;
        cnt_errs   = 4'd0;
        cnt_reseed = 1'b0;
        if (restart || (selfseed && !enable_q)) ;
        else if (!selfseed || phase == SYNC) begin
            cnt_bits   = ncmp;
            cnt_errs   = nerr;
            cnt_reseed = lose_sync;
        end else if (phase == VERIFY)
            cnt_reseed = (nerr != 4'd0);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bits       <= 32'd0;
            errors     <= 32'd0;
            reseeds    <= 16'd0;
            add_bits   <= 4'd0;
            add_errs   <= 4'd0;
            add_reseed <= 1'b0;
            added_bits <= 4'd0;
            left_q     <= 32'd0;
        end else if (restart) begin
            bits       <= 32'd0;
            errors     <= 32'd0;
            reseeds    <= 16'd0;
            add_bits   <= 4'd0;
            add_errs   <= 4'd0;
            add_reseed <= 1'b0;
            added_bits <= 4'd0;
            left_q     <= check_len;
        end else begin
            bits       <= bits + 32'(add_bits);
            errors     <= errors + 32'(add_errs);
            reseeds    <= reseeds + 16'(add_reseed);
            add_bits   <= cnt_bits;
            add_errs   <= cnt_errs;
            add_reseed <= cnt_reseed;
            added_bits <= add_bits;
            left_q     <= check_len - bits;
        end

    assign framed = (phase == SYNC);
    assign done   = (check_len != 32'd0) && (bits >= check_len);
endmodule
