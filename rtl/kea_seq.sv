// kea_seq: first-cut sequencer.
//
// States carry the names of the full sequencer (RESET, CAL, ACQUIRE, TRACK, LOCKED,
// CHECK); CAL, the time-outs, loss of lock and lock_fail are not built in this cut.
//   mode PRESET (1): RESET -> CHECK at word 0, tracking gains from word 0; the NCO,
//                    loop filter and trim take the preset registers; cal stays low.
//   mode TRAIN  (2): RESET -> ACQUIRE (acquisition gains) for train_words words ->
//                    TRACK (tracking gains), where it stays.
//   mode NORMAL (0): as TRAIN, then TRACK -> LOCKED -> CHECK when one 32-word window
//                    has |I(end) - I(start)| <= lock_thr (the frequency integral, in
//                    2^-28 sample a slot, which does not depend on the gain shifts) and
//                    at least min_trans symbol transitions.
// Words are counted at the NCO: word w is the w-th word the interpolator takes after
// run is set.  The gain set changes for loop-filter updates made from word train_words.
module kea_seq (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic [1:0]         mode,
    input  logic [15:0]        train_words,
    input  logic [15:0]        lock_thr,
    input  logic [15:0]        min_trans,
    input  logic               step,        // NCO takes a word
    input  logic signed [23:0] integ,
    input  logic               trans_valid,
    input  logic [3:0]         ntrans,
    output logic [2:0]         state,
    output logic               trk_gains,
    output logic               locked,
    output logic [31:0]        word
);
    // S_CAL and M_TRAIN name states and modes of the full sequencer; this cut has no
    // CAL state and treats TRAIN as the default branch.
    /* verilator lint_off UNUSEDPARAM */
    localparam logic [2:0] S_RESET = 3'd0, S_CAL = 3'd1, S_ACQUIRE = 3'd2,
                           S_TRACK = 3'd3, S_LOCKED = 3'd4, S_CHECK = 3'd5;
    localparam logic [1:0] M_NORMAL = 2'd0, M_PRESET = 2'd1, M_TRAIN = 2'd2;
    /* verilator lint_on UNUSEDPARAM */

    logic [4:0]         win_cnt;
    logic signed [23:0] win_i0;
    logic [15:0]        win_trans;

    logic signed [24:0] di;
    logic [24:0]        adi;
    always_comb begin
        di  = 25'(integ) - 25'(win_i0);
        adi = di[24] ? 25'(-di) : 25'(di);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= S_RESET;
            word      <= 32'd0;
            win_cnt   <= 5'd0;
            win_i0    <= 24'sd0;
            win_trans <= 16'd0;
        end else if (!run) begin
            state     <= S_RESET;
            word      <= 32'd0;
            win_cnt   <= 5'd0;
            win_i0    <= 24'sd0;
            win_trans <= 16'd0;
        end else begin
            if (step) word <= word + 32'd1;
            if (trans_valid) win_trans <= win_trans + {12'd0, ntrans};
            if (step) begin
                win_cnt <= win_cnt + 5'd1;
                if (win_cnt == 5'd31) begin
                    win_i0    <= integ;
                    win_trans <= 16'd0;
                end
            end
            case (state)
                S_RESET:   state <= (mode == M_PRESET) ? S_CHECK : S_ACQUIRE;
                S_ACQUIRE: if (word >= {16'd0, train_words}) state <= S_TRACK;
                S_TRACK:   if (mode == M_NORMAL && step && win_cnt == 5'd31 &&
                               adi <= {9'd0, lock_thr} && win_trans >= min_trans)
                               state <= S_LOCKED;
                S_LOCKED:  state <= S_CHECK;
                default:   ;
            endcase
        end

    assign trk_gains = (mode == M_PRESET) || (state == S_TRACK) ||
                       (state == S_LOCKED) || (state == S_CHECK);
    assign locked    = (state == S_LOCKED) || (state == S_CHECK);
endmodule
