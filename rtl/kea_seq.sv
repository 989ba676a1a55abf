// kea_seq: training sequencer, from calibration through lock to the PRBS check.
module kea_seq (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic [1:0]         mode,
    input  logic               skip_cal,     // trim override set: the codes are given
    input  logic               chk_en,
    input  logic [15:0]        train_words,
    input  logic [15:0]        acq_min,
    input  logic [15:0]        acq_thr,
    input  logic [15:0]        lock_thr,
    input  logic [15:0]        loss_thr,
    input  logic [15:0]        min_trans,
    input  logic [15:0]        cal_timeout,
    input  logic [15:0]        acq_timeout,
    input  logic [15:0]        trk_timeout,
    input  logic [15:0]        sync_timeout,
    input  logic               step,         // NCO takes a word
    input  logic signed [23:0] integ,
    input  logic               geared,       // the loop filter has reached the gains asked for
    input  logic               x_valid,
    input  logic [15:0][3:0]   x,
    input  logic               cal_done,
    input  logic               chk_framed,
    output logic [2:0]         state,
    output logic               trk_gains,
    output logic               locked,
    output logic               lock_fail,
    output logic               cal_start,
    output logic               cal_active,
    output logic               cal_timed_out,
    output logic               loop_reload,  // load the NCO and loop presets again
    output logic               chk_selfseed,
    output logic               chk_active,
    output logic               lost_once,    // lock was lost once
    output logic               sync_fail,
    output logic [7:0]         acq_restarts,
    output logic [15:0]        lock_words,   // words from the first ACQUIRE to locked
    output logic [31:0]        word
);
    localparam logic [2:0] S_RESET = 3'd0, S_CAL = 3'd1, S_ACQUIRE = 3'd2, S_TRACK = 3'd3,
                           S_LOCKED = 3'd4, S_CHECK = 3'd5, S_FAIL = 3'd6;
    localparam logic [1:0] M_PRESET = 2'd1, M_TRAIN = 2'd2;

    wire normal = (mode != M_PRESET) && (mode != M_TRAIN);   // mode 3 acts as 0

    // SIGNAL TRANSITIONS
    // A transition is counted when the samples pass from beyond one of the +-50 mV
    // thresholds to beyond the other.  The symbol decisions are not used because on a
    // silent line the noise toggles the zero comparator.
    logic       hyst;
    logic [4:0] word_trans;
    logic       hyst_next;
    always_comb begin
        hyst_next  = hyst;
        word_trans = 5'd0;
        for (int n = 0; n < 16; n++) begin
            logic signed [3:0] v;
            v = $signed(x[n]);
            if (v >= 4'sd3 && !hyst_next) begin
                hyst_next  = 1'b1;
                word_trans = word_trans + 5'd1;
            end else if (v <= -4'sd3 && hyst_next) begin
                hyst_next  = 1'b0;
                word_trans = word_trans + 5'd1;
            end
        end
        if (!x_valid) begin
            hyst_next  = hyst;
            word_trans = 5'd0;
        end
    end

    // The count of a word is added to the window a word later, to keep the path short.
    // The count of the word before a window restarts is dropped with the old window.
    logic [4:0] trans_q;

    // sign of a + b + c + 1, with one carry chain
    function automatic logic negative(input logic [28:0] a, input logic [28:0] b,
                                      input logic [28:0] c);
        /* verilator lint_off UNUSEDSIGNAL */
        logic [28:0] sum, carry, total;     // only the sign of the total is used
        /* verilator lint_on UNUSEDSIGNAL */
        sum   = a ^ b ^ c;
        carry = {(a[27:0] & b[27:0]) | (a[27:0] & c[27:0]) | (b[27:0] & c[27:0]), 1'b1};
        total = sum + carry;
        return total[28];
    endfunction

    // SETTLING WINDOW
    // 32 words in four quarters of 8; a quarter keeps the sum of the integral over its
    // words and its transitions.  The window is judged a word after each quarter ends,
    // from the registered quarter sums.  |S_latest - S_k| <= 8T is taken as the signs of
    // 8T - S_latest + S_k and 8T + S_latest - S_k, each one carry-save sum, because a
    // difference, its magnitude and the threshold in turn do not fit one clk_word cycle.
    logic [2:0]         q_words;
    logic signed [26:0] q_sum;
    logic [7:0]         q_trans;
    logic signed [26:0] h_sum [4];      // completed quarters, [0] the latest
    logic [7:0]         h_trans [4];
    logic [1:0]         h_count;
    logic               judge;
    logic               min_met;        // ACQ_MIN words were in at the quarter's end
    logic [9:0]         win_trans;

    logic               q_end, win_full, win_still, win_busy;
    logic signed [26:0] sum_now;
    logic [7:0]         trans_now;
    logic [15:0]        thr;
    always_comb begin
        q_end     = step && (q_words == 3'd7);
        sum_now   = q_sum + 27'(integ);
        trans_now = q_trans + 8'(trans_q);
        win_full  = q_end && (h_count == 2'd3);
        case (state)
            S_ACQUIRE: thr = acq_thr;
            S_TRACK:   thr = lock_thr;
            default:   thr = loss_thr;
        endcase
        win_still = 1'b1;
        for (int k = 0; k < 3; k++)
            if (negative(29'({thr, 3'b000}), 29'(h_sum[k + 1]), ~29'(h_sum[0])) ||
                negative(29'({thr, 3'b000}), 29'(h_sum[0]), ~29'(h_sum[k + 1])))
                win_still = 1'b0;
        // The loss watch leaves the integral out until the tracking gains are reached,
        // because lock comes while the acquisition gains still swing it by 200 ppm.
        if ((state == S_LOCKED || state == S_CHECK) && !geared) win_still = 1'b1;
        win_trans = 10'(h_trans[0]) + 10'(h_trans[1]) + 10'(h_trans[2]) + 10'(h_trans[3]);
        win_busy  = {6'd0, win_trans} >= min_trans;
    end

    wire win_ok = judge && win_still && win_busy;
    wire win_bad = judge && !(win_still && win_busy);

    // STATE
    logic [15:0] st_words;      // words in this state

    // one time-out comparator, on the limit of the state in hand
    logic [15:0] limit;
    logic        timed_out;
    always_comb begin
        case (state)
            S_CAL:     limit = cal_timeout;
            S_ACQUIRE: limit = acq_timeout;
            S_CHECK:   limit = sync_timeout;
            default:   limit = trk_timeout;
        endcase
        timed_out = step && st_words >= limit;
    end

    logic        first_acq;     // no lock yet this run
    logic [2:0]  next;
    logic        reload;
    always_comb begin
        next   = state;
        reload = 1'b0;
        case (state)
            S_RESET:
                if (mode == M_PRESET)          next = S_CHECK;
                else if (!normal || skip_cal)  next = S_ACQUIRE;
                else                           next = S_CAL;
            S_CAL:
                if (cal_done || timed_out) next = S_ACQUIRE;
            S_ACQUIRE:
                if (!normal) begin
                    if (word >= {16'd0, train_words}) next = S_TRACK;
                end else if (win_ok && min_met) next = S_TRACK;
                else if (timed_out) begin
                    if (lost_once) next = S_FAIL;
                    else          reload = 1'b1;
                end
            S_TRACK:
                if (!normal) ;
                else if (win_ok) next = S_LOCKED;
                else if (timed_out) begin
                    if (lost_once) next = S_FAIL;
                    else begin
                        next   = S_ACQUIRE;
                        reload = 1'b1;
                    end
                end
            S_LOCKED, S_CHECK:
                if (mode == M_PRESET) ;
                else if (win_bad) next = lost_once ? S_FAIL : S_ACQUIRE;
                else if (state == S_LOCKED && chk_en) next = S_CHECK;
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= S_RESET;
            word          <= 32'd0;
            st_words      <= 16'd0;
            first_acq     <= 1'b1;
            lost_once     <= 1'b0;
            cal_timed_out <= 1'b0;
            sync_fail     <= 1'b0;
            acq_restarts  <= 8'd0;
            lock_words    <= 16'd0;
            loop_reload   <= 1'b0;
            hyst          <= 1'b0;
            trans_q       <= 5'd0;
        end else if (!run) begin
            state         <= S_RESET;
            word          <= 32'd0;
            st_words      <= 16'd0;
            first_acq     <= 1'b1;
            lost_once     <= 1'b0;
            sync_fail     <= 1'b0;
            acq_restarts  <= 8'd0;
            lock_words    <= 16'd0;
            loop_reload   <= 1'b0;
            hyst          <= 1'b0;
            trans_q       <= 5'd0;
        end else begin
            if (step) word <= word + 32'd1;
            hyst        <= hyst_next;
            trans_q     <= word_trans;
            state       <= next;
            loop_reload <= reload;

            // words in the state; a restart of ACQUIRE counts from zero again
            if (next != state || reload) st_words <= 16'd0;
            else if (step && st_words != 16'hFFFF) st_words <= st_words + 16'd1;

            // CAL results, the time-out among them, stay until the next CAL
            if (cal_start) cal_timed_out <= 1'b0;
            else if (state == S_CAL && next == S_ACQUIRE && !cal_done) cal_timed_out <= 1'b1;
            if (reload && acq_restarts != 8'hFF) acq_restarts <= acq_restarts + 8'd1;

            // lock time of the first acquisition, in words
            if (state == S_ACQUIRE || state == S_TRACK) begin
                if (first_acq && step && lock_words != 16'hFFFF) lock_words <= lock_words + 16'd1;
            end
            if (next == S_LOCKED) first_acq <= 1'b0;
            if ((state == S_LOCKED || state == S_CHECK) && next == S_ACQUIRE) lost_once <= 1'b1;

            // no PRBS in sync by SYNC_TIMEOUT words into CHECK; later losses are reseeds
            if (state == S_CHECK && normal && !chk_framed && step && st_words == limit)
                sync_fail <= 1'b1;
        end

    // the window restarts as ACQUIRE or TRACK is entered, and runs on while locked
    wire win_clear = !run || ((next != state || reload) &&
                              (next == S_ACQUIRE || next == S_TRACK));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            q_words <= 3'd0;
            q_sum   <= 27'sd0;
            q_trans <= 8'd0;
            h_count <= 2'd0;
            judge      <= 1'b0;
            min_met    <= 1'b0;
            for (int k = 0; k < 4; k++) begin
                h_sum[k]   <= 27'sd0;
                h_trans[k] <= 8'd0;
            end
        end else if (win_clear) begin
            q_words <= 3'd0;
            q_sum   <= 27'sd0;
            q_trans <= 8'd0;
            h_count <= 2'd0;
            judge      <= 1'b0;
        end else if (q_end) begin
            q_words    <= 3'd0;
            q_sum      <= 27'sd0;
            q_trans    <= 8'd0;
            h_sum[0]   <= sum_now;
            h_sum[1]   <= h_sum[0];
            h_sum[2]   <= h_sum[1];
            h_sum[3]   <= h_sum[2];
            h_trans[0] <= trans_now;
            h_trans[1] <= h_trans[0];
            h_trans[2] <= h_trans[1];
            h_trans[3] <= h_trans[2];
            if (h_count != 2'd3) h_count <= h_count + 2'd1;
            judge      <= win_full;
            min_met    <= st_words >= acq_min;
        end else begin
            judge      <= 1'b0;
            if (step) begin
                q_words <= q_words + 3'd1;
                q_sum   <= sum_now;
            end
            q_trans <= trans_now;
        end

    assign trk_gains    = (mode == M_PRESET) || (state == S_TRACK) ||
                          (state == S_LOCKED) || (state == S_CHECK);
    assign locked       = (state == S_LOCKED) || (state == S_CHECK);
    assign lock_fail    = (state == S_FAIL);
    assign cal_start    = (state == S_RESET) && (next == S_CAL);
    assign cal_active   = (state == S_CAL);

    // The checker's controls are registered, as they gate its whole word.  A mode
    // written while running reaches the checker a word late.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            chk_selfseed <= 1'b1;
            chk_active   <= 1'b0;
        end else begin
            chk_selfseed <= normal;
            chk_active   <= normal ? (run && next == S_CHECK) : 1'b1;
        end
endmodule
