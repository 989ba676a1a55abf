// kea_model_tb: kea_rx on the real-number link model, its register writes, and the model's cases.
`timescale 1ps / 1ps
module kea_model_tb;
    logic        clk_adc = 1'b0;
    logic        rst_n   = 1'b0;
    logic [6:0]  adc_a, adc_b;
    logic [5:0]  reg_addr  = 6'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;
    logic [55:0] trim;
    logic        cal, clk_word, locked, cal_fail, lock_fail;
    logic [8:0]  rx_data;
    logic [3:0]  rx_count;
    logic [15:0] reg_rdata;

    kea_link link (.clk_adc, .trim, .cal, .adc_a, .adc_b);
    kea_rx   dut (.*);

    always #500 clk_adc = ~clk_adc;

    localparam real ONE = 268435456.0;                // 2^28
    localparam int  M_NORMAL = 0, M_PRESET = 1, M_TRAIN = 2;
    localparam logic [2:0] S_ACQUIRE = 3'd2, S_TRACK = 3'd3;

    // SETTINGS (plusargs)
    string  case_name;
    real    ppm_arg;
    bit     ppm_given;
    int     kp_acq = -1, ki_acq = -1, kp_trk = -1, ki_trk = -1, precomp = -1, train_words = 256;
    int     lock_thr = -1, min_trans = -1, det_norm = -1, norm_target = -1;
    longint bound_ui = 20000, hold_ui = 2000, bits_arg = 1000000, jitter_ui = 100000, silence_arg = 10000;
    string  out_file;
    int     trace_fd = 0;

    // REGISTER PORT
    task automatic wr(input logic [5:0] a, input logic [15:0] d);
        @(negedge clk_word);
        reg_addr  <= a;
        reg_wdata <= d;
        reg_we    <= 1'b1;
        @(negedge clk_word);
        reg_we    <= 1'b0;
    endtask

    task automatic rd(input logic [5:0] a, output logic [15:0] d);
        @(negedge clk_word);
        reg_addr <= a;
        @(posedge clk_word);
        #1 d = reg_rdata;
    endtask

    task automatic rd32(input logic [5:0] a, output logic [31:0] d);
        logic [15:0] lo, hi;
        rd(a, lo);
        rd(a + 6'd1, hi);
        d = {hi, lo};
    endtask

    // RUN STATE AND RECORDS
    bit      running = 0;
    longint  word_n;                   // NCO words since the run started
    longint  acq_line = -1;            // line where ACQUIRE began
    longint  trk_word = -1;            // NCO word of the latest entry into TRACK
    logic [2:0] state_q;
    longint  lock_line = -1;           // line of the latest rise of locked
    bit      locked_q;
    bit      lock_good;                // no phase beyond 0.1 UI and no wrong symbol since that rise
    longint  bad_symbols, bad_phase;   // since that rise
    // per word, kept for the export fit
    longint  w_s0 [$], w_i [$];
    real     w_err [$];                // mean phase error of the word's symbol slots (UI)
    int      w_n [$], w_par [$];
    // expected symbols, one entry a word, matched with the detector's output in order
    longint  q_n [$];
    real     q_err [$], q_t [$];
    int      q_cnt [$];
    // statistics after a start word
    longint  stat_from_word;
    bit      stat_on;
    longint  st_syms, st_errs, st_bits_silent;
    real     st_sum, st_sum2, st_mu, st_mu2;     // st_mu, st_mu2: sums of cos and sin of 2 pi mu
    longint  st_mun;
    bit      ber_on;
    bit      ber_decision;             // the estimate on the interpolants, else on the waveform
    real     dec_y [$];                // symbol interpolants in 1/2 level, with their taps' norm
    real     dec_w [$];
    real     tap_w [$];
    real     ber_lmax, ber_sum;
    real     ber_worst = -1.0e9;
    longint  ber_n;
    real     word0_err;
    int      word0_cnt;
    logic [6:0] first_a [8], first_b [8];
    bit      aligned_seen;

    function automatic real frac(input real x);
        return x - $floor(x);
    endfunction

    // circular mean and spread of the symbol slots' mu (mu wraps from 1 to 0); 0 and 1 when none was seen
    function automatic real mu_mean();
        if (st_mun == 0) return 0.0;
        return frac($atan2(st_mu2, st_mu) / 6.283185307179586);
    endfunction

    function automatic real mu_spread();
        real r;
        if (st_mun == 0) return 1.0;
        r = $sqrt(st_mu * st_mu + st_mu2 * st_mu2) / real'(st_mun);
        return $sqrt(-2.0 * $ln(r > 1e-300 ? r : 1e-300)) / 6.283185307179586;
    endfunction

    // ln Q(x), Q the Gaussian tail, erfc after the Chebyshev fit of Numerical Recipes (relative error < 1.2e-7)
    function automatic real ln_q(input real x);
        real z, t, p;
        z = (x < 0.0 ? -x : x) / 1.4142135623730951;
        t = 1.0 / (1.0 + 0.5 * z);
        p = -z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806 +
            t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277))))))));
        if (x >= 0.0) return $ln(0.5 * t) + p;
        return $ln(1.0 - 0.5 * t * $exp(p));
    endfunction

    // ADC step: seven thresholds two levels apart
    function automatic real mv_per_level();
        return ((link.thr_mv[6] - link.thr_mv[0]) + (link.thr_mv[13] - link.thr_mv[7])) / 24.0;
    endfunction

    task automatic ber_add(input real lq);
        if (ber_n == 0 || lq > ber_lmax) begin
            ber_sum = (ber_n == 0) ? 1.0 : ber_sum * $exp(ber_lmax - lq) + 1.0;
            ber_lmax = lq;
        end else
            ber_sum += $exp(lq - ber_lmax);
        ber_n++;
    endtask

    // word 0 must hold lines 0..7 of the model
    always @(negedge clk_adc) if (running && link.line >= 0 && link.line < 8) first_a[link.line] = adc_a;
    always @(posedge clk_adc) if (running && link.line >= 0 && link.line < 8) first_b[link.line] = adc_b;
    always @(posedge clk_word) begin
        #1;
        if (running && !aligned_seen && dut.w_valid) begin
            aligned_seen = 1;
            for (int c = 0; c < 8; c++)
                if (dut.word_a[7 * c +: 7] !== first_a[c] || dut.word_b[7 * c +: 7] !== first_b[c])
                    $fatal(1, "kea_model_tb: word 0 does not hold lines 0..7 of the model");
        end
    end

    // NCO words: the symbol slots' times against the far end's bits
    always @(negedge clk_word) begin
        if (running && dut.step) begin
            real    s0, e, pos, t, x, esum;
            int     cnt;
            longint n;
            s0 = real'(dut.s0) / ONE;
            e  = real'(dut.e) / ONE;
            w_s0.push_back(longint'(dut.s0));
            w_i.push_back(longint'(dut.integ));
            w_n.push_back(int'(dut.nslots));
            w_par.push_back(int'(dut.par));
            cnt = 0;
            esum = 0.0;
            for (int j = 0; j < int'(dut.nslots); j++) begin
                if ((j % 2) != int'(dut.par)) continue;
                pos = 16.0 * real'(word_n) + s0 + real'(j) * (1.0 + e);
                t = link.sample_time(pos);
                x = (t - link.eye_centre_ps) / link.ui_ps;
                n = longint'($floor(x + 0.5));
                q_n.push_back(n);
                q_err.push_back(x - real'(n));
                q_t.push_back(t);
                esum += x - real'(n);
                cnt++;
                if (stat_on && word_n >= stat_from_word) begin
                    real mu;
                    mu = frac(pos);
                    st_mu += $cos(6.283185307179586 * mu);
                    st_mu2 += $sin(6.283185307179586 * mu);
                    st_mun++;
                end
            end
            q_cnt.push_back(cnt);
            if (trace_fd != 0)
                $fwrite(trace_fd, "%0d %0d %0d %0d %0d %0d %.4f %0d %0d\n", word_n, dut.state, dut.s0, dut.integ, dut.par,
                        dut.nslots, cnt > 0 ? esum / real'(cnt) : 0.0, locked, dut.norm);
            w_err.push_back(cnt > 0 ? esum / real'(cnt) : 0.0);
            if (word_n == 0) begin
                word0_err = esum / real'(cnt);
                word0_cnt = cnt;
            end
            if (dut.state == S_TRACK && state_q != S_TRACK) trk_word = word_n;
            state_q = dut.state;
            word_n++;
        end
    end

    // TAPS AND INTERPOLANTS of the symbol slots, for the estimate on the decision variable
    function automatic real tap_norm(input int mu6, input int k);
        real mu, t, a, c, w [6], sq;
        mu = real'(mu6) / 64.0;
        t = mu - 0.5;
        a = mu * (1.0 - mu) / 2.0;
        c = real'(k) / 16.0;
        w[0] = c * a;
        w[1] = -(1.0 + 3.0 * c) * a - c / 2.0 + c * t;
        w[2] = 0.5 + c / 2.0 - (1.0 + 3.0 * c) * t + (1.0 + 2.0 * c) * a;
        w[3] = 0.5 + c / 2.0 + (1.0 + 3.0 * c) * t + (1.0 + 2.0 * c) * a;
        w[4] = -(1.0 + 3.0 * c) * a - c / 2.0 - c * t;
        w[5] = c * a;
        sq = 0.0;
        foreach (w[i]) sq += w[i] * w[i];
        return $sqrt(sq);
    endfunction

    always @(negedge clk_word) begin
        if (running && dut.u_far.out_valid) begin
            real w;
            w = (tap_w.size() > 0) ? tap_w.pop_front() : 1.0;
            for (int j = int'(dut.u_far.out_par); j < int'(dut.u_far.out_n); j += 2) begin
                dec_y.push_back(real'($signed(dut.u_far.y[j])));
                dec_w.push_back(w);
            end
        end
        if (running && dut.u_far.a_valid) tap_w.push_back(tap_norm(int'(dut.u_far.a_mu), int'(dut.u_far.a_k)));
    end

    // detector output: the recovered symbols of the oldest recorded word
    longint sym_word = 0;
    always @(negedge clk_word) begin
        if (running && dut.sym_valid) begin
            int cnt;
            if (q_cnt.size() == 0) $fatal(1, "kea_model_tb: symbols with no NCO word recorded");
            cnt = q_cnt.pop_front();
            if (cnt != int'(dut.nsym))
                $fatal(1, "kea_model_tb: word %0d: %0d symbols out, %0d symbol slots", sym_word, dut.nsym, cnt);
            for (int k = 0; k < cnt; k++) begin
                longint n;
                real    err, t, yd, wd;
                int     a;
                bit     wrong;
                n = q_n.pop_front();
                err = q_err.pop_front();
                t = q_t.pop_front();
                a = link.symbol(n);
                yd = dec_y.size() > 0 ? dec_y.pop_front() : 0.0;
                wd = dec_w.size() > 0 ? dec_w.pop_front() : 1.0;
                wrong = (a != 0) && (dut.sym[k] != (a > 0));
                if (locked_q) begin
                    if (wrong) bad_symbols++;
                    if (err > 0.1 || err < -0.1) bad_phase++;
                    if (wrong || err > 0.1 || err < -0.1) lock_good = 0;
                end
                if (stat_on && sym_word >= stat_from_word) begin
                    st_syms++;
                    if (a == 0) st_bits_silent++;
                    if (wrong) st_errs++;
                    st_sum += err;
                    st_sum2 += err * err;
                    if (ber_on && a != 0 && ber_decision) begin
                        // the interpolant of the codes in mV, against the noise through the taps
                        real v, slope, sigma;
                        v = yd / 2.0 * mv_per_level();
                        slope = (link.stage2(link.wave(t + 1.0) * 1000.0) -
                                 link.stage2(link.wave(t - 1.0) * 1000.0)) / 2.0;              // mV/ps
                        sigma = wd * $sqrt(link.noise_mv_rms * link.noise_mv_rms +
                                           slope * slope * link.jitter_ps_rms * link.jitter_ps_rms);
                        ber_add(ln_q(real'(a) * v / sigma));
                    end else if (ber_on && a != 0) begin
                        real v, slope, sigma;
                        v = link.stage2(link.wave(t) * 1000.0);
                        slope = (link.stage2(link.wave(t + 1.0) * 1000.0) -
                                 link.stage2(link.wave(t - 1.0) * 1000.0)) / 2.0;              // mV/ps
                        sigma = $sqrt(link.noise_mv_rms * link.noise_mv_rms +
                                      slope * slope * link.jitter_ps_rms * link.jitter_ps_rms);
                        ber_add(ln_q(real'(a) * v / sigma));
                    end
                end
            end
            sym_word++;
        end
    end

    // sequencer events
    always @(posedge clk_word) begin
        if (running) begin
            if (acq_line < 0 && dut.state == S_ACQUIRE) acq_line = link.line;
            if (locked && !locked_q) begin
                lock_line = link.line;
                lock_good = 1;
                bad_symbols = 0;
                bad_phase = 0;
            end
            locked_q = locked;
        end
    end

    // START OF A RUN: reset, registers, line 0 of the model at word 0
    task automatic start_run(input int mode, input real phi, input real ppm, input bit chk, input bit p31,
                             input logic [55:0] trims, input longint phase_pre, input longint integ_pre,
                             input int parity_pre);
        int pc;
        running = 0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk_adc);
        #250 rst_n = 1'b1;
        repeat (4) @(posedge clk_word);
        w_s0.delete(); w_i.delete(); w_err.delete(); w_n.delete(); w_par.delete();
        q_n.delete(); q_err.delete(); q_t.delete(); q_cnt.delete();
        dec_y.delete(); dec_w.delete(); tap_w.delete();
        word_n = 0; sym_word = 0; acq_line = -1; trk_word = -1; state_q = 3'd0; lock_line = -1; locked_q = 0; lock_good = 0;
        bad_symbols = 0; bad_phase = 0; stat_on = 0; ber_on = 0; aligned_seen = 0;
        st_syms = 0; st_errs = 0; st_bits_silent = 0; st_sum = 0; st_sum2 = 0; st_mu = 0; st_mu2 = 0; st_mun = 0;
        ber_n = 0; ber_sum = 0; ber_lmax = 0; word0_err = 0; word0_cnt = 0;
        if (kp_acq >= 0) wr(6'h01, 16'((ki_acq << 8) | kp_acq));
        if (kp_trk >= 0) wr(6'h02, 16'((ki_trk << 8) | kp_trk));
        wr(6'h03, 16'(train_words));
        if (lock_thr >= 0) wr(6'h1B, 16'(lock_thr));
        if (min_trans >= 0) wr(6'h1C, 16'(min_trans));
        if (det_norm >= 0) wr(6'h28, 16'(det_norm));
        if (norm_target >= 0) wr(6'h29, 16'(norm_target));
        if (precomp > 0) wr(6'h2B, 16'(precomp));
        pc = (precomp == 0) ? 1 : 0;
        if (mode == M_PRESET) begin
            wr(6'h04, 16'd127);
            wr(6'h05, 16'd0);
            wr(6'h06, phase_pre[15:0]);
            wr(6'h07, phase_pre[31:16]);
            wr(6'h08, integ_pre[15:0]);
            wr(6'h09, integ_pre[31:16]);
            wr(6'h0A, 16'(parity_pre));
            wr(6'h0B, trims[15:0]);
            wr(6'h0C, trims[31:16]);
            wr(6'h0D, trims[47:32]);
            wr(6'h0E, {8'd0, trims[55:48]});
        end
        // the run write lands on the clk_word edge after the next falling one, 8 lines after this point
        @(negedge clk_word);
        link.set_ppm(ppm);
        link.set_line0(phi, -7);
        #1 running = 1;
        if (trace_fd != 0) $fwrite(trace_fd, "# start phi %.1f t_base %.1f line %0d\n", phi, link.t_base, link.line);
        wr(6'h00, 16'(1 | (mode << 1) | (int'(chk) << 3) | (int'(p31) << 4) | (pc << 5)));
    endtask

    task automatic run_lines(input longint n);
        longint stop;
        stop = link.line + n;
        while (link.line < stop) @(posedge clk_word);
    endtask

    function automatic real ui_of_lines(input longint lines, input real ppm);
        return real'(lines) / (1.0 + ppm * 1e-6);
    endfunction

    function automatic string sgn_name(input real ppm);
        return $sformatf("%s%0d", ppm < 0.0 ? "m" : "p", int'(ppm < 0.0 ? -ppm : ppm));
    endfunction

    task automatic checker_counts(output logic [31:0] errs, output logic [31:0] bits);
        rd32(6'h11, errs);
        rd32(6'h13, bits);
    endtask

    // LOCK: one starting phase; returns the lock time in UI, or -1 when it did not lock within the bound
    task automatic lock_one(input real phi, input real ppm, output real lock_ui, output longint errs_out,
                            output longint bits_out);
        logic [31:0] errs, bits;
        longint start_line;
        link.set_pattern("prbs7");
        start_run(M_NORMAL, phi, ppm, 1, 0, '0, 0, 0, 0);
        start_line = link.line;
        lock_ui = -1.0;
        errs_out = -1;
        bits_out = -1;
        forever begin
            @(posedge clk_word);
            if (locked_q && lock_good && ui_of_lines(link.line - lock_line, ppm) >= real'(hold_ui)) break;
            if (ui_of_lines(link.line - start_line, ppm) >= real'(bound_ui + hold_ui)) break;
        end
        checker_counts(errs, bits);
        errs_out = longint'(errs);
        bits_out = longint'(bits);
        if (locked_q && lock_good && acq_line >= 0 && lock_line >= 0 && errs == 0 && bits > 0 &&
            ui_of_lines(link.line - lock_line, ppm) >= real'(hold_ui))
            lock_ui = ui_of_lines(lock_line - acq_line, ppm);
    endtask

    task automatic case_lock(input real ppm);
        int fd;
        real worst, lu;
        longint e, b;
        int fails;
        string tag;
        tag = sgn_name(ppm);
        fd = 0;
        if (out_file != "") begin
            fd = $fopen({out_file, "_", tag, ".txt"}, "w");
            $fwrite(fd, "# lock at %0.1f ppm, written by model/kea_model_tb.sv: phase_ui lock_ui (-1: no lock that held) locked_at_end last_lock_ui symbols_beyond_0.1ui wrong_symbols checker_errors checker_bits\n", ppm);
        end
        worst = 0.0;
        fails = 0;
        for (int i = 0; i < 32; i++) begin
            real phi;
            phi = real'(i) / 32.0 * link.ui_ps;
            lock_one(phi, ppm, lu, e, b);
            if (fd != 0)
                $fwrite(fd, "%.5f %.1f %0d %.1f %0d %0d %0d %0d\n", real'(i) / 32.0, lu, locked_q,
                        lock_line >= 0 ? ui_of_lines(lock_line - acq_line, ppm) : -1.0, bad_phase, bad_symbols, e, b);
            $display("lock_%s_phase%02d_ui = %.1f", tag, i, lu);
            if (lu < 0.0) fails++;
            else if (lu > worst) worst = lu;
        end
        if (fd != 0) $fclose(fd);
        $display("lock_fails_%s = %0d", tag, fails);
        // a phase that never locked gives the bound, so the worst of 32 fails with it
        $display("lock_ui_%s = %.1f", tag, fails > 0 ? real'(bound_ui) : worst);
    endtask

    // Run in normal mode until lock (or the bound), then collect statistics over n_ui UI
    task automatic lock_then(input real phi, input real ppm, input bit p31, input longint settle_words,
                             input longint n_ui, input bit with_ber, output bit ok);
        longint start_line, from_line;
        link.set_pattern(p31 ? "prbs31" : "prbs7");
        start_run(M_NORMAL, phi, ppm, 1, p31, '0, 0, 0, 0);
        start_line = link.line;
        ok = 0;
        while (!(locked_q || ui_of_lines(link.line - start_line, ppm) >= real'(bound_ui))) @(posedge clk_word);
        if (!locked_q) return;
        repeat (settle_words) @(posedge clk_word);
        stat_from_word = sym_word + 0;
        stat_on = 1;
        ber_on = with_ber;
        from_line = link.line;
        while (ui_of_lines(link.line - from_line, ppm) < real'(n_ui)) @(posedge clk_word);
        ok = 1;
    endtask

    task automatic case_ber(input real ppm);
        bit ok;
        real ber_log10;
        logic [31:0] e0, b0, e1, b1;
        string tag;
        tag = sgn_name(ppm);
        ber_decision = 1;
        lock_then(0.3 * link.ui_ps, ppm, 1, 64, bits_arg + bits_arg / 50, 1, ok);
        ber_decision = 0;
        checker_counts(e1, b1);
        $display("locked_%s = %0d", tag, ok);
        ber_log10 = (ok && ber_n > 0) ? (ber_lmax + $ln(ber_sum) - $ln(real'(ber_n))) / $ln(10.0) : 0.0;
        $display("ber_log10_%s = %.2f", tag, ber_log10);
        $display("ber_decisions_%s = %0d", tag, ber_n);
        if (ber_log10 > ber_worst) ber_worst = ber_log10;
        $display("errors_%s = %0d", tag, e1);
        $display("bits_%s = %0d", tag, b1);
        $display("truth_errors_%s = %0d", tag, st_errs);
        $display("truth_bits_%s = %0d", tag, st_syms);
    endtask

    task automatic case_jitter(input real ppm);
        bit ok;
        logic [15:0] nr;
        real mean, rms;
        lock_then(0.6 * link.ui_ps, ppm, 1, 500, jitter_ui, 1, ok);
        mean = st_syms > 0 ? st_sum / real'(st_syms) : 0.0;
        rms = st_syms > 0 ? $sqrt(st_sum2 / real'(st_syms) - mean * mean) : 0.0;
        $display("jitter_locked = %0d", ok);
        $display("jitter_ui_rms = %.4f", ok ? rms : 1.0);
        $display("jitter_phase_mean_ui = %.4f", mean);
        $display("jitter_symbols = %0d", st_syms);
        $display("jitter_symbol_errors = %0d", st_errs);
        rd(6'h2A, nr);
        $display("jitter_det_norm = %0d", nr[7:0]);
        $display("jitter_det_norm_final = %0d", nr[9]);
        $display("noise_mv_rms = %.3f", link.noise_mv_rms);
        $display("jitter_ps_rms = %.3f", link.jitter_ps_rms);
        $display("ber_log10_waveform = %.2f", (ok && ber_n > 0) ? (ber_lmax + $ln(ber_sum) - $ln(real'(ber_n))) / $ln(10.0) : 0.0);
        $display("ber_decisions_waveform = %0d", ber_n);
    endtask

    task automatic mu_sweep(input string name);
        real bmax, bmin, amax;
        bmax = -1.0; bmin = 1.0; amax = 0.0;
        for (int i = 0; i < 16; i++) begin
            real mean, mu;
            link.set_pattern("prbs7");
            start_run(M_TRAIN, real'(i) / 16.0 * link.ui_ps, 0.0, 0, 0, '0, 0, 0, 0);
            while (word_n < train_words + 512) @(posedge clk_word);
            stat_from_word = sym_word;
            stat_on = 1;
            while (word_n < train_words + 1024) @(posedge clk_word);
            mean = st_syms > 0 ? st_sum / real'(st_syms) : 1.0;
            mu = mu_mean();
            $display("%s_sweep_%02d_mu = %.3f", name, i, mu);
            $display("%s_sweep_%02d_bias_ui = %.4f", name, i, mean);
            if (mean > bmax) bmax = mean;
            if (mean < bmin) bmin = mean;
            if (mean > amax) amax = mean;
            if (-mean > amax) amax = -mean;
        end
        $display("%s_bias_max_ui = %.4f", name, amax);
        $display("%s_bias_pp_ui = %.4f", name, bmax - bmin);
    endtask

    // the precompensation in force (0x2B at its reset value or +precomp), then none (CTRL[5])
    task automatic case_mu_sweep();
        int keep;
        mu_sweep("mu");
        keep = precomp;
        precomp = 0;
        mu_sweep("mu_uncomp");
        precomp = keep;
    endtask

    task automatic case_mu_hold();
        bit ok;
        real phi, mu, best_phi, best_d;
        logic [31:0] e1, b1;
        // the loop may hold the slots at its own mu whatever phi0 is, so 16 phases are tried and the one whose
        // slots sit nearest mu = 0.5 runs the bits
        best_phi = 0.0;
        best_d = 2.0;
        for (int i = 0; i < 16; i++) begin
            phi = link.eye_centre_ps - link.dclk_ps - 0.25 * link.ui_ps + real'(i) / 16.0 * link.ui_ps;
            lock_then(phi, 0.0, 1, 128, 1000, 0, ok);
            if (!ok || st_mun == 0) continue;
            mu = mu_mean();
            if ((mu - 0.5) * (mu - 0.5) < best_d) begin
                best_d = (mu - 0.5) * (mu - 0.5);
                best_phi = phi;
            end
        end
        lock_then(best_phi, 0.0, 1, 64, bits_arg + bits_arg / 50, 0, ok);
        checker_counts(e1, b1);
        $display("mu_hold_locked = %0d", ok);
        $display("mu_hold_mu_mean = %.3f", mu_mean());
        $display("mu_hold_mu_rms = %.3f", mu_spread());
        $display("mu_hold_errors = %0d", e1);
        $display("mu_hold_bits = %0d", b1);
        $display("mu_hold_truth_errors = %0d", st_errs);
        $display("mu_hold_truth_bits = %0d", st_syms);
    endtask

    task automatic case_silent();
        longint data_line, start_line;
        bit early;
        real ppm;
        ppm = ppm_given ? ppm_arg : 100.0;
        link.silence_ui = silence_arg;
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 0.3 * link.ui_ps, ppm, 1, 0, '0, 0, 0, 0);
        start_line = link.line;
        early = 0;
        // the far end's first bit reaches the ADC about eye_centre_ps after its launch
        data_line = longint'((real'(silence_arg) * link.ui_ps + link.eye_centre_ps - link.phi0_ps) /
                             link.ui_ps * (1.0 + ppm * 1e-6)) + 1;
        while (link.line < data_line) begin
            @(posedge clk_word);
            if (locked) early = 1;
        end
        while (!(locked_q || link.line - data_line >= bound_ui)) @(posedge clk_word);
        $display("silent_ui = %0d", silence_arg);
        $display("silent_locked = %0d", early);
        $display("silent_lock_fail = %0d", lock_fail);
        $display("silent_then_locked = %0d", locked_q);
        $display("silent_lock_after_data_ui = %.1f", locked_q ? ui_of_lines(lock_line - data_line, ppm) : real'(bound_ui));
        link.silence_ui = 0;
    endtask

    task automatic case_prbs31_seed();
        bit ok;
        logic [31:0] e1, b1;
        logic [15:0] st;
        lock_then(0.45 * link.ui_ps, ppm_given ? ppm_arg : 100.0, 1, 64, 20000, 0, ok);
        checker_counts(e1, b1);
        rd(6'h34, st);
        $display("prbs31_reseeds = %0d", st);
        $display("prbs31_locked = %0d", ok);
        $display("prbs31_errors = %0d", e1);
        $display("prbs31_bits = %0d", b1);
        $display("prbs31_truth_errors = %0d", st_errs);
        $display("prbs31_truth_bits = %0d", st_syms);
    endtask

    task automatic case_cal();
        longint start_line;
        logic [15:0] cs, cf, c0, c1, c2, c3;
        logic [55:0] codes;
        start_run(M_NORMAL, 0.3 * link.ui_ps, 0.0, 0, 0, '0, 0, 0, 0);
        start_line = link.line;
        while (!(acq_line >= 0 || link.line - start_line >= bound_ui)) @(posedge clk_word);
        rd(6'h25, cs);
        rd(6'h26, cf);
        rd(6'h30, c0);
        rd(6'h31, c1);
        rd(6'h32, c2);
        rd(6'h33, c3);
        codes = {c3[7:0], c2, c1, c0};
        if (codes !== trim) $fatal(1, "kea_model_tb: CAL_CODE disagrees with the trim port");
        $display("cal_done = %0d", cs[0]);
        $display("cal_fail = %0d", cal_fail);
        $display("cal_timed_out = %0d", cs[2]);
        $display("cal_end_code_block = %0d", cs[3]);
        $display("cal_fail_index = %0d", cs[7:4]);
        $display("cal_fail_mask = %0d", cf[13:0]);
        $display("cal_ui = %.1f", ui_of_lines(acq_line - start_line, 0.0));
        for (int i = 0; i < 14; i++) $display("trim%0d = %0d", i, trim[4 * i +: 4]);
        for (int i = 0; i < 14; i++)
            $display("cal_residual%0d_mv = %.2f", i, link.cal_off_mv[i] + link.trim_mv[trim[4 * i +: 4]]);
    endtask

    // EXPORT: train as the lane will run, then the presets at the lane's word 0 (the rule of benches/rx/tb_rx.sv)
    longint ex_phase, ex_integ;
    int     ex_parity;
    logic [55:0] ex_trim;
    real    ex_train_err;

    task automatic case_export(input real ppm, input real phi, input longint n_words, input bit quiet);
        longint w0, n_w, m, c_n, cst;
        real    sc, ss, scc, scs, a, b, den, rms, c_star, s_pre;
        link.set_pattern("lane_long");
        start_run(M_NORMAL, phi, ppm, 0, 0, '0, 0, 0, 0);
        while (word_n < n_words + 2) @(posedge clk_word);
        ex_trim = trim;
        if (trk_word < 0) $fatal(1, "kea_model_tb: export: the loop never reached TRACK in %0d words", n_words);
        n_w = n_words;
        w0 = trk_word + 64;
        if (w0 > n_w - 16) $fatal(1, "kea_model_tb: export: fit window from word %0d is too short", w0);
        m = n_w - w0;
        cst = 0;
        for (longint w = 0; w < w0; w++) cst += w_n[w];
        sc = 0; ss = 0; scc = 0; scs = 0;
        c_n = cst;
        for (longint w = w0; w <= n_w; w++) begin
            real cw, sw;
            cw = real'(c_n);
            sw = 16.0 * real'(w) + real'(w_s0[w]) / ONE;
            sc += cw; ss += sw; scc += cw * cw; scs += cw * sw;
            if (w < n_w) c_n += w_n[w];
        end
        den = real'(m + 1) * scc - sc * sc;
        b   = (real'(m + 1) * scs - sc * ss) / den;
        a   = (ss - b * sc) / real'(m + 1);
        rms = 0;
        c_n = cst;
        for (longint w = w0; w <= n_w; w++) begin
            real r;
            r = 16.0 * real'(w) + real'(w_s0[w]) / ONE - (a + b * real'(c_n));
            rms += r * r;
            if (w < n_w) c_n += w_n[w];
        end
        rms    = $sqrt(rms / real'(m + 1)) / (2.0 * b);
        c_star = $ceil(-a / b);
        s_pre  = a + c_star * b;
        ex_phase = longint'(s_pre * ONE);
        if (ex_phase < 0) ex_phase = 0;
        ex_parity = w_par[n_w] ^ int'((c_n - longint'(c_star)) & 1);
        ex_integ = longint'((b - 1.0) * ONE);
        // the phase the loop held over the fit window, against the truth
        ex_train_err = 0.0;
        for (longint w = w0; w <= n_w; w++) ex_train_err += w_err[w];
        ex_train_err /= real'(m + 1);
        if (!quiet) begin
            $display("preset_phase = %0d", ex_phase);
            $display("preset_integral = %0d", ex_integ);
            $display("preset_parity = %0d", ex_parity);
            for (int i = 0; i < 14; i++) $display("trim%0d = %0d", i, ex_trim[4 * i +: 4]);
            $display("export_word = %0d", n_w);
            $display("fit_words = %0d", m + 1);
            $display("phase_rms_ui = %.4f", rms);
            $display("export_locked = %0d", locked_q);
            $display("export_phase_err_ui = %.4f", ex_train_err);
        end
        link.set_pattern("lane");
    endtask

    task automatic case_preset_landing(input real ppm, input real phi, input longint n_words);
        logic [31:0] e1, b1;
        logic [15:0] st;
        longint p, ig;
        int pa;
        if ($value$plusargs("preset_phase=%d", p) && $value$plusargs("preset_integral=%d", ig) &&
            $value$plusargs("preset_parity=%d", pa)) begin
            ex_phase = p; ex_integ = ig; ex_parity = pa;
            ex_trim = {14{4'b1000}};
            for (int i = 0; i < 14; i++) begin
                int c;
                if ($value$plusargs($sformatf("preset_trim%0d=%%d", i), c)) ex_trim[4 * i +: 4] = 4'(c);
            end
            ex_train_err = 0.0;
        end else
            case_export(ppm, phi, n_words, 1);
        link.set_pattern("lane");
        start_run(M_PRESET, phi, ppm, 1, 0, ex_trim, ex_phase, ex_integ, ex_parity);
        while (word_n < 40) @(posedge clk_word);
        checker_counts(e1, b1);
        rd(6'h10, st);
        $display("preset_landing_ui = %.4f", word0_err);
        $display("preset_landing_vs_train_ui = %.4f", word0_err - ex_train_err);
        $display("preset_landing_prbs_errors = %0d", e1);
        $display("preset_landing_prbs_bits = %0d", b1);
        $display("preset_landing_sof_found = %0d", st[3]);
    endtask

    // MAIN
    initial begin
        real x, t_tx0, t_a0, phi_lane;
        longint n, ex_words;
        #1;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "kea_model_tb: +case=NAME is required");
        ppm_given = $value$plusargs("ppm=%f", ppm_arg);
        if ($value$plusargs("kp_acq=%d", n)) kp_acq = int'(n);
        if ($value$plusargs("ki_acq=%d", n)) ki_acq = int'(n);
        if ($value$plusargs("kp_trk=%d", n)) kp_trk = int'(n);
        if ($value$plusargs("ki_trk=%d", n)) ki_trk = int'(n);
        if ((kp_acq >= 0) != (ki_acq >= 0) || (kp_trk >= 0) != (ki_trk >= 0))
            $fatal(1, "kea_model_tb: give kp and ki of a gain set together");
        if ($value$plusargs("precomp=%d", n)) precomp = int'(n);
        if ($value$plusargs("train_words=%d", n)) train_words = int'(n);
        if ($value$plusargs("lock_thr=%d", n)) lock_thr = int'(n);
        if ($value$plusargs("min_trans=%d", n)) min_trans = int'(n);
        if ($value$plusargs("det_norm=%d", n)) det_norm = int'(n);
        if ($value$plusargs("norm_target=%d", n)) norm_target = int'(n);
        if ($value$plusargs("bound_ui=%d", n)) bound_ui = n;
        if ($value$plusargs("hold_ui=%d", n)) hold_ui = n;
        if ($value$plusargs("bits=%d", n)) bits_arg = n;
        if ($value$plusargs("jitter_ui=%d", n)) jitter_ui = n;
        if ($value$plusargs("silent_ui=%d", n)) silence_arg = n;
        if (!$value$plusargs("out=%s", out_file)) out_file = "";
        if ($value$plusargs("trace=%s", case_name)) begin
            trace_fd = $fopen(case_name, "w");
            if (trace_fd == 0) $fatal(1, "kea_model_tb: cannot write the trace");
            $fwrite(trace_fd, "# per NCO word, written by model/kea_model_tb.sv: word state s0 integral parity slots phase_err_ui locked det_norm\n");
        end
        void'($value$plusargs("case=%s", case_name));
        if (!$value$plusargs("t_tx0_ps=%f", t_tx0)) t_tx0 = 1000.0;
        if (!$value$plusargs("t_a0_ps=%f", t_a0)) t_a0 = 3000.0;
        if (!$value$plusargs("export_words=%d", ex_words)) ex_words = 8000;
        phi_lane = t_a0 - t_tx0;
        $display("corner = %s", link.corner);
        $display("eye_centre_ps = %.1f", link.eye_centre_ps);
        $display("crossing_ps = %.1f", link.crossing_ps);

        if (case_name == "lock") begin
            if (ppm_given) case_lock(ppm_arg);
            else begin
                case_lock(100.0);
                case_lock(-100.0);
            end
        end else if (case_name == "ber") begin
            if (ppm_given) case_ber(ppm_arg);
            else begin
                case_ber(300.0);
                case_ber(-300.0);
            end
            $display("ber_log10 = %.2f", ber_worst);
            $display("ber_noise_mv_rms = %.3f", link.noise_mv_rms);
            $display("ber_jitter_ps_rms = %.3f", link.jitter_ps_rms);
            $display("ber_mv_per_level = %.2f", mv_per_level());
        end else if (case_name == "jitter" || case_name == "ber_estimate") begin
            case_jitter(ppm_given ? ppm_arg : 100.0);
        end else if (case_name == "export") begin
            case_export(ppm_given ? ppm_arg : 100.0, phi_lane, ex_words, 0);
        end else if (case_name == "preset_landing") begin
            case_preset_landing(ppm_given ? ppm_arg : 100.0, phi_lane, ex_words);
        end else if (case_name == "mu_hold") begin
            case_mu_hold();
        end else if (case_name == "mu_sweep") begin
            case_mu_sweep();
        end else if (case_name == "silent") begin
            case_silent();
        end else if (case_name == "prbs31_seed") begin
            case_prbs31_seed();
        end else if (case_name == "cal") begin
            case_cal();
        end else
            $fatal(1, "kea_model_tb: unknown case '%s'", case_name);
        $finish;
    end
endmodule
