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
    localparam logic [6:0]  BLOCK_BITS  = 7'd64;   // reseed block
    localparam logic [3:0]  BLOCK_ERRS  = 4'd8;    // errors in a block that force a reseed

    typedef enum logic [1:0] {HUNT, VERIFY, SYNC} phase_t;
    phase_t      phase;
    logic [7:0]  win_q;        // last 8 bits while hunting the start word, newest at bit 0
    logic [30:0] st_q;         // generator state, or the bits collected for a seed
    logic [4:0]  collected;
    logic [5:0]  verified;
    logic [6:0]  blk_bits;
    logic [3:0]  blk_errs;

    logic [3:0] n_act;
    assign n_act = (in_valid && enable) ? nsym : 4'd0;

    // START WORD
    // first position in this word that completes the start word
    logic       found;
    logic [3:0] start;
    logic [7:0] win_next;
    always_comb begin
        logic [7:0] w;
        found    = 1'b0;
        start    = (phase == HUNT) ? 4'd9 : 4'd0;
        w        = win_q;
        win_next = win_q;
        if (!selfseed)
            for (int i = 0; i < 9; i++)
                if (phase == HUNT && !found && 4'(i) < n_act) begin
                    w = {w[6:0], sym[i]};
                    win_next = w;
                    if (w == SOF) begin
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
        seed_next = st_q;
        for (int i = 0; i < 9; i++)
            if (4'(i) < n_act) seed_next = {seed_next[29:0], sym[i]};
        c = 6'(collected) + 6'(n_act);
        collected_next = (c > 6'd31) ? 5'd31 : c[4:0];
        if (prbs31) seed_ok = (collected_next == 5'd31) && (seed_next != 31'd0);
        else        seed_ok = (collected_next >= 5'd7) && (seed_next[6:0] != 7'd0);
    end

    // bits this word may still compare
    logic [3:0] room, ncmp;
    always_comb begin
        logic [31:0] left;
        logic [3:0]  avail;
        left  = check_len - bits;
        if (check_len == 32'd0 || left > 32'd9) room = 4'd9;
        else                                    room = left[3:0];
        avail = (start < n_act) ? n_act - start : 4'd0;
        if (phase == VERIFY)            ncmp = avail;
        else if (selfseed && phase == HUNT) ncmp = 4'd0;
        else                            ncmp = (avail < room) ? avail : room;
    end

    logic [30:0]      st0;
    logic [8:0]       exp_bits;
    logic [9:0][30:0] st_after;
    assign st0 = found ? SEED : st_q;
    kea_prbs u_gen (.prbs31, .s(st0), .bits(exp_bits), .st(st_after));

    logic [3:0] nerr;
    always_comb begin
        logic [8:0] got;
        got  = 9'(sym >> start);
        nerr = 4'd0;
        for (int k = 0; k < 9; k++)
            if (4'(k) < ncmp) nerr = nerr + {3'd0, got[k] ^ exp_bits[k]};
    end

    // reseed when a block of compared bits holds too many errors
    logic [6:0] blk_bits_next;
    logic [4:0] blk_errs_next;
    always_comb begin
        blk_bits_next = blk_bits + 7'(ncmp);
        blk_errs_next = 5'(blk_errs) + 5'(nerr);
    end
    wire lose_sync = selfseed && phase == SYNC && blk_errs_next >= 5'(BLOCK_ERRS);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase     <= HUNT;
            win_q     <= 8'd0;
            st_q      <= SEED;
            collected <= 5'd0;
            verified  <= 6'd0;
            blk_bits  <= 7'd0;
            blk_errs  <= 4'd0;
            bits      <= 32'd0;
            errors    <= 32'd0;
            reseeds   <= 16'd0;
        end else if (restart) begin
            phase     <= HUNT;
            win_q     <= 8'd0;
            st_q      <= SEED;
            collected <= 5'd0;
            verified  <= 6'd0;
            blk_bits  <= 7'd0;
            blk_errs  <= 4'd0;
            bits      <= 32'd0;
            errors    <= 32'd0;
            reseeds   <= 16'd0;
        end else if (selfseed && !enable) begin
            // out of CHECK: a fresh seed when checking resumes, counts kept
            phase     <= HUNT;
            collected <= 5'd0;
        end else if (!selfseed) begin
            // start word, then every bit compared and counted
            if (phase == HUNT && found) phase <= SYNC;
            win_q  <= win_next;
            st_q   <= st_after[ncmp];
            bits   <= bits + 32'(ncmp);
            errors <= errors + 32'(nerr);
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
                    st_q <= st_after[ncmp];
                    if (nerr != 4'd0) begin
                        phase     <= HUNT;
                        collected <= 5'd0;
                        reseeds   <= reseeds + 16'd1;
                    end else if (verified + 6'(ncmp) >= VERIFY_BITS) begin
                        phase    <= SYNC;
                        blk_bits <= 7'd0;
                        blk_errs <= 4'd0;
                    end else
                        verified <= verified + 6'(ncmp);
                end

                default: begin
                    st_q   <= st_after[ncmp];
                    bits   <= bits + 32'(ncmp);
                    errors <= errors + 32'(nerr);
                    if (lose_sync) begin
                        phase     <= HUNT;
                        collected <= 5'd0;
                        reseeds   <= reseeds + 16'd1;
                    end else if (blk_bits_next >= BLOCK_BITS) begin
                        blk_bits <= 7'd0;
                        blk_errs <= 4'd0;
                    end else begin
                        blk_bits <= blk_bits_next;
                        blk_errs <= blk_errs_next[3:0];
                    end
                end
            endcase
        end

    assign framed = (phase == SYNC);
    assign done   = (check_len != 32'd0) && (bits >= check_len);
endmodule
