// kea_prbs_chk: start-of-frame framer and PRBS7/31 checker on the recovered symbols.
//
// While enabled it hunts the start-of-frame word 8'hF0, sent MSB first
// (1,1,1,1,0,0,0,0), from the first word of the run (restart clears it while the
// datapath is not running).  The bit after the last SOF bit is compared with the first
// bit of the generator (kea_prbs, seeded all ones), the next with the second, and so
// on, counting bits compared and errors, until check_len bits (0: no limit).
// Up to 9 symbols a word, sym[0] first in time.
module kea_prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        enable,
    input  logic        prbs31,
    input  logic [31:0] check_len,
    input  logic        in_valid,
    input  logic [8:0]  sym,
    input  logic [3:0]  nsym,
    output logic        sof_found,
    output logic        done,        // check_len bits compared
    output logic [31:0] bits,
    output logic [31:0] errors
);
    localparam logic [7:0]  SOF  = 8'hF0;
    localparam logic [30:0] SEED = 31'h7FFF_FFFF;

    logic        hunting_q;
    logic [7:0]  win_q;       // last 8 bits while hunting, newest at bit 0
    logic [30:0] st_q;

    // framer: first position in this word that completes the SOF
    logic [3:0]  n_act;       // symbols this word that count
    logic        found;
    logic [3:0]  start;       // first position compared this word
    logic [7:0]  win_next;
    always_comb begin
        logic [7:0] w;
        n_act    = (in_valid && enable) ? nsym : 4'd0;
        found    = 1'b0;
        start    = hunting_q ? 4'd9 : 4'd0;
        w        = win_q;
        win_next = win_q;
        for (int i = 0; i < 9; i++) begin
            if (hunting_q && !found && 4'(i) < n_act) begin
                w = {w[6:0], sym[i]};
                win_next = w;
                if (w == SOF) begin
                    found = 1'b1;
                    start = 4'(i + 1);
                end
            end
        end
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
        ncmp  = (avail < room) ? avail : room;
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

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hunting_q <= 1'b1;
            win_q     <= 8'd0;
            st_q      <= SEED;
            bits      <= 32'd0;
            errors    <= 32'd0;
        end else if (restart) begin
            hunting_q <= 1'b1;
            win_q     <= 8'd0;
            st_q      <= SEED;
            bits      <= 32'd0;
            errors    <= 32'd0;
        end else begin
            hunting_q <= hunting_q && !found;
            win_q     <= win_next;
            st_q      <= st_after[ncmp];
            bits      <= bits + {28'd0, ncmp};
            errors    <= errors + {28'd0, nerr};
        end

    assign sof_found = !hunting_q;
    assign done      = (check_len != 32'd0) && (bits >= check_len);
endmodule
