// kea_rx: receiver logic top, ADC thermometer codes in and recovered symbols out.
module kea_rx (
    input  logic        clk_adc,     // 1 GHz
    input  logic        rst_n,       // asynchronous assert, synchronous release
    input  logic [6:0]  adc_a,       // interleave A, captured on the falling edge
    input  logic [6:0]  adc_b,       // interleave B, captured on the rising edge
    output logic [55:0] trim,        // comparator trims, 4 bits each, [4i+3:4i]
    output logic        cal,
    output logic        clk_word,    // clk_adc / 8
    output logic [8:0]  rx_data,     // rx_data[0] is the oldest symbol
    output logic [3:0]  rx_count,    // 0, 8 or 9
    output logic        locked,
    output logic        cal_fail,
    output logic        lock_fail,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);
    logic rst_word_n;

    // registers
    logic               run, chk_en, prbs31, trim_ovr_en, parity_pre;
    logic [1:0]         mode;
    logic [4:0]         kp_acq, ki_acq, kp_trk, ki_trk;
    logic [15:0]        train_words, lock_thr, min_trans;
    logic [31:0]        check_len;
    logic [28:0]        phase_pre;
    logic signed [23:0] integ_pre;
    logic [55:0]        trim_ovr;
    logic [1:0]         precomp;
    logic [7:0]         det_norm, norm;
    logic [15:0]        norm_target;
    logic               norm_first, norm_final;

    // datapath
    logic               w_valid;
    logic [55:0]        word_a, word_b;
    logic               x_valid;
    logic [15:0][3:0]   x;
    logic               step;
    logic [1:0]         sel;
    logic [0:0][5:0]    mu;
    logic [4:0]         nslots;
    logic               par;
    logic [28:0]        s0;
    logic               y_valid;
    logic [16:0][5:0]   y;
    logic [6:0]         y_slope, slope;
    logic [9:0]         swing;
    logic [4:0]         y_n;
    logic               y_par;
    logic               sym_valid;
    logic [8:0]         sym;
    logic [3:0]         nsym, ntrans;
    logic               v_valid;
    logic signed [18:0] v_sum;
    logic signed [23:0] integ, e;
    logic               geared;

    // control and status
    logic [2:0]         state;
    logic               trk_gains;
    logic [31:0]        word;
    logic               sof_found, check_done, eb_overflow, eb_underflow;
    logic [31:0]        prbs_bits, prbs_errors;

    // sequencer, CAL and checker
    logic [15:0]        cal_timeout, acq_min, acq_timeout, acq_thr, trk_timeout, loss_thr;
    logic [15:0]        sync_timeout, reseeds, lock_words;
    logic [11:0]        cal_n;
    logic [7:0]         acq_restarts;
    logic               cal_start, cal_active, cal_done, cal_fifth, cal_timed_out;
    logic [13:0]        cal_fail_mask;
    logic [55:0]        cal_code;
    logic               loop_reload, chk_selfseed, chk_active, chk_framed, lost_once, sync_fail;

    // The loop holds its presets through CAL, where the input is zero, and the integral
    // preset is loaded again as ACQUIRE restarts.
    wire load = !run || cal_active || loop_reload;
    wire preset_mode = (mode == 2'd1);
    wire normal_mode = (mode == 2'd0) || (mode == 2'd3);

    kea_capture u_cap (
        .clk_adc, .rst_n, .adc_a, .adc_b, .go(run), .clk_word, .rst_word_n,
        .word_valid(w_valid), .word_a, .word_b);

    kea_therm2bin u_t2b (
        .clk(clk_word), .rst_n(rst_word_n), .in_valid(w_valid), .word_a, .word_b,
        .out_valid(x_valid), .x);

    kea_nco u_nco (
        .clk(clk_word), .rst_n(rst_word_n), .load, .phase_pre, .parity_pre, .step, .e,
        .sel, .mu, .nslots, .par, .s0);

    kea_farrow u_far (
        .clk(clk_word), .rst_n(rst_word_n), .in_valid(x_valid), .x_in(x), .precomp, .step,
        .sel, .mu, .nslots, .par, .out_valid(y_valid), .y, .slope(y_slope), .out_n(y_n),
        .out_par(y_par));

    kea_ted u_ted (
        .clk(clk_word), .rst_n(rst_word_n), .in_valid(y_valid), .y, .slope_in(y_slope),
        .nslots(y_n), .par(y_par), .sym_valid, .sym, .nsym, .ntrans, .swing, .slope, .v_valid,
        .v_sum);

    kea_norm u_norm (
        .clk(clk_word), .rst_n(rst_word_n), .load, .settled(trk_gains), .x_valid, .x,
        .in_valid(sym_valid),
        .swing, .slope, .init(det_norm), .target(norm_target), .norm, .first(norm_first),
        .final_norm(norm_final));

    kea_loopf u_lf (
        .clk(clk_word), .rst_n(rst_word_n), .load, .integ_pre, .in_valid(v_valid), .v_sum,
        .norm,
        .kp(trk_gains ? kp_trk : kp_acq), .ki(trk_gains ? ki_trk : ki_acq), .integ, .e, .geared);

    kea_seq u_seq (
        .clk(clk_word), .rst_n(rst_word_n), .run, .mode, .skip_cal(trim_ovr_en), .chk_en,
        .train_words, .acq_min, .acq_thr, .lock_thr, .loss_thr, .min_trans, .cal_timeout,
        .acq_timeout, .trk_timeout, .sync_timeout, .step, .integ, .geared, .x_valid, .x, .cal_done,
        .chk_framed, .state, .trk_gains, .locked, .lock_fail, .cal_start, .cal_active,
        .cal_timed_out, .loop_reload, .chk_selfseed, .chk_active, .lost_once, .sync_fail,
        .acq_restarts, .lock_words, .word);

    kea_cal u_cal (
        .clk(clk_word), .rst_n(rst_word_n), .start(cal_start), .active(cal_active),
        .decisions(cal_n), .word_a, .word_b, .code(cal_code), .done(cal_done),
        .fifth(cal_fifth), .fail(cal_fail_mask));

    kea_ebuf u_eb (
        .clk(clk_word), .rst_n(rst_word_n), .in_valid(sym_valid), .sym, .nsym, .rx_data,
        .rx_count, .overflow(eb_overflow), .underflow(eb_underflow));

    kea_prbs_chk u_chk (
        .clk(clk_word), .rst_n(rst_word_n), .restart(!run), .enable(chk_en && chk_active),
        .selfseed(chk_selfseed), .prbs31, .check_len, .in_valid(sym_valid), .sym, .nsym,
        .framed(chk_framed), .done(check_done), .bits(prbs_bits), .errors(prbs_errors),
        .reseeds);
    assign sof_found = chk_framed;

    kea_regs u_regs (
        .clk(clk_word), .rst_n(rst_word_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .run, .mode, .chk_en, .prbs31, .trim_ovr_en, .kp_acq, .ki_acq,
        .kp_trk, .ki_trk, .train_words, .check_len, .phase_pre, .integ_pre, .parity_pre,
        .trim_ovr, .lock_thr, .min_trans, .precomp, .det_norm, .norm_target, .norm,
        .norm_first, .norm_final, .state, .sof_found, .locked,
        .cal_fail, .lock_fail, .eb_overflow, .eb_underflow, .check_done,
        .errors(prbs_errors), .bits(prbs_bits), .word, .s0, .integ, .par, .nco_step(step),
        .cal_done, .cal_timed_out, .cal_fifth, .cal_fail_mask, .cal_code, .lost_once,
        .chk_framed, .sync_fail, .acq_restarts, .lock_words, .reseeds,
        .cal_n, .cal_timeout, .acq_min, .acq_timeout, .acq_thr, .trk_timeout, .loss_thr,
        .sync_timeout);

    // The lock rules count transitions on the samples, not kea_ted's decisions (kea_seq).
    wire unused_ntrans = ^ntrans;

    // TRIM AND CAL
    // The training mode keeps the mid code, as the ideal-link cases assume.
    always_comb begin
        if (preset_mode || trim_ovr_en) trim = trim_ovr;
        else if (normal_mode)           trim = cal_code;
        else                            trim = {14{4'd8}};
    end
    assign cal      = cal_active;
    assign cal_fail = (|cal_fail_mask) || cal_timed_out;
endmodule
