// kea_rx: receiver logic top.  ADC thermometer codes in, recovered 8-symbol words out,
// all-digital timing recovery (interpolator, Gardner detector, PI loop filter, NCO)
// in the clk_word domain, 16 samples a word in parallel.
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
    // CTRL[6:5] (the old precompensation k) is reserved: the datapath has none
    /* verilator lint_off UNUSEDSIGNAL */
    logic [1:0]         precomp_k;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]         kp_acq, ki_acq, kp_trk, ki_trk;
    logic [15:0]        train_words, lock_thr, min_trans;
    logic [31:0]        check_len;
    logic [28:0]        phase_pre;
    logic signed [23:0] integ_pre;
    logic [55:0]        trim_ovr;
    logic [7:0]         det_norm;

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
    logic [4:0]         y_n;
    logic               y_par;
    logic               sym_valid;
    logic [8:0]         sym;
    logic [3:0]         nsym, ntrans;
    logic               v_valid;
    logic signed [18:0] v_sum;
    logic signed [23:0] integ, e;

    // control and status
    logic [2:0]         state;
    logic               trk_gains;
    logic [31:0]        word;
    logic               sof_found, check_done, eb_overflow, eb_underflow;
    logic [31:0]        prbs_bits, prbs_errors;

    wire load = !run;
    wire preset_mode = (mode == 2'd1);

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
        .clk(clk_word), .rst_n(rst_word_n), .in_valid(x_valid), .x_in(x), .step,
        .sel, .mu, .nslots, .par, .out_valid(y_valid), .y, .out_n(y_n), .out_par(y_par));

    kea_ted u_ted (
        .clk(clk_word), .rst_n(rst_word_n), .in_valid(y_valid), .y, .nslots(y_n),
        .par(y_par), .sym_valid, .sym, .nsym, .ntrans, .v_valid, .v_sum);

    kea_loopf u_lf (
        .clk(clk_word), .rst_n(rst_word_n), .load, .integ_pre, .in_valid(v_valid), .v_sum,
        .norm(det_norm),
        .kp(trk_gains ? kp_trk : kp_acq), .ki(trk_gains ? ki_trk : ki_acq), .integ, .e);

    kea_seq u_seq (
        .clk(clk_word), .rst_n(rst_word_n), .run, .mode, .train_words, .lock_thr,
        .min_trans, .step, .integ, .trans_valid(sym_valid), .ntrans, .state, .trk_gains,
        .locked, .word);

    kea_ebuf u_eb (
        .clk(clk_word), .rst_n(rst_word_n), .in_valid(sym_valid), .sym, .nsym, .rx_data,
        .rx_count, .overflow(eb_overflow), .underflow(eb_underflow));

    kea_prbs_chk u_chk (
        .clk(clk_word), .rst_n(rst_word_n), .restart(!run), .enable(chk_en), .prbs31,
        .check_len, .in_valid(sym_valid), .sym, .nsym, .sof_found, .done(check_done),
        .bits(prbs_bits), .errors(prbs_errors));

    kea_regs u_regs (
        .clk(clk_word), .rst_n(rst_word_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .run, .mode, .chk_en, .prbs31, .precomp_k, .trim_ovr_en, .kp_acq, .ki_acq,
        .kp_trk, .ki_trk, .train_words, .check_len, .phase_pre, .integ_pre, .parity_pre,
        .trim_ovr, .lock_thr, .min_trans, .det_norm, .state, .sof_found, .locked,
        .cal_fail, .lock_fail, .eb_overflow, .eb_underflow, .check_done,
        .errors(prbs_errors), .bits(prbs_bits), .word, .s0, .integ, .par, .nco_step(step));

    // CAL is not built in this cut: the trims are the override (preset start, or the
    // override bit) or the mid code 8; cal stays low; cal_fail and lock_fail stay low.
    assign trim      = (preset_mode || trim_ovr_en) ? trim_ovr : {14{4'b1000}};
    assign cal       = 1'b0;
    assign cal_fail  = 1'b0;
    assign lock_fail = 1'b0;
endmodule
