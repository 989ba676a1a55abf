// kea_link: real-number model of the far end, channel, front end, T/H and the two 7-comparator ADC interleaves.
`timescale 1ps / 1ps
module kea_link (
    input  logic        clk_adc,   // 1 GHz in simulation time; the ppm lives in the sample times only
    input  logic [55:0] trim,      // comparator i of A at [4i+3:4i], B's comparator i at [4(7+i)+3:4(7+i)]
    input  logic        cal,       // input side at the common mode, references tied
    output logic [6:0]  adc_a,     // changes on the rising edge, captured by kea_rx on the falling one
    output logic [6:0]  adc_b      // changes on the falling edge, captured on the rising one
);
    localparam int MAXP = 20000;        // pulse entries
    localparam longint HIST = 16384;    // far-end symbols kept (power of two)
    localparam int P_LANE = 0, P_LANE_LONG = 1, P_PRBS7 = 2, P_PRBS31 = 3;

    // PARAMETER FILE (some only for testbenches and the record)
    /* verilator lint_off UNUSEDSIGNAL */
    string corner;
    real   ui_ps, pulse_dt_ps, pulse_t0_ps;
    real   pulse_v [MAXP];
    real   held_v [MAXP];
    int    npulse, nheld;
    real   thr_mv [14];
    real   cal_off_mv [14];
    real   trim_mv [16];
    real   noise_mv_rms, jitter_ps_rms, dclk_ps, th_gain, th_bw_ghz;
    real   stage2_sat_mv;               // stage 2's static curve at kea_th's input: S tanh(x / S)
    /* verilator lint_on UNUSEDSIGNAL */

    // CONTROL
    real    ppm = 0.0;                  // ADC clock offset, > 0 when the ADC clock is faster
    real    held_scale = 1.0;           // front end's gain against the measured one, ahead of stage 2's curve
    real    phi0_ps = 0.0;              // time of sample 0 (line 0's A sample) before d_clk, from bit 0's launch
    string  pattern = "lane";           // lane, lane_long, prbs7, prbs31; read as each bit is sent
    string  pat_name = "lane";
    int     pat_id = P_LANE;
    longint lane_prbs_bits = 127;       // PRBS7 bits of the lane pattern before its idle
    longint silence_ui = 0;             // far-end bits 0 .. silence_ui-1 are silent, the pattern starts after them
    bit     silent = 1'b0;              // bits generated while set are silent (a_n = 0)
    longint unsigned seed = 1;

    // STATE
    real    ts_ps;                      // far-end time between samples: UI/2/(1 + ppm)
    real    t_base;                     // ideal time of sample k_base
    longint k_base;
    longint line;                       // clk_adc cycle: sample 2*line (A) and 2*line+1 (B)
    longint n_gen;                      // far-end bits generated: 0 .. n_gen-1
    longint pat_index;                  // pattern bits sent
    logic [30:0] prbs_s;
    byte    hist [HIST];
    longint unsigned rng;
    bit     have_spare;
    real    spare;
    real    eye_centre_ps;              // ideal decision time after a bit's launch (mean crossing + UI/2)
    real    crossing_ps;                // mean zero crossing after a bit boundary, modulo UI
    /* verilator lint_off UNUSEDSIGNAL */
    real    last_v_mv [2];              // noise-free held value of the latest A and B samples
    real    last_t_ps [2];
    /* verilator lint_on UNUSEDSIGNAL */

    // PARAMETER FILE READER
    string  rd_key, rd_tok;
    int     rd_ntok, rd_lineno;
    string  rd_file;

    function automatic bit is_number(input string s);
        bit digit, dot, ex;
        int i;
        digit = 0; dot = 0; ex = 0;
        for (i = 0; i < s.len(); i++) begin
            byte c;
            c = s[i];
            if (c >= "0" && c <= "9") digit = 1;
            else if ((c == "+" || c == "-") && (i == 0 || s[i - 1] == "e" || s[i - 1] == "E")) ;
            else if (c == "." && !dot && !ex) dot = 1;
            else if ((c == "e" || c == "E") && digit && !ex) begin ex = 1; digit = 0; end
            else return 0;
        end
        return digit;
    endfunction

    // keys in the file's order of the table; K_* index seen[] and want[]
    localparam int K_CORNER = 0, K_UI = 1, K_DT = 2, K_T0 = 3, K_PULSE = 4, K_HELD = 5, K_THR = 6, K_CALOFF = 7,
                   K_TRIM = 8, K_NOISE = 9, K_JITTER = 10, K_DCLK = 11, K_GAIN = 12, K_BW = 13, K_SAT = 14,
                   NKEYS = 15;
    string key_name [NKEYS];
    int    want [NKEYS];            // values a line; 0 for a pulse of any length from 2
    bit    seen [NKEYS];
    int    rd_kid;

    task automatic init_keys();
        key_name[K_CORNER] = "corner";      want[K_CORNER] = 1;
        key_name[K_UI]     = "ui_ps";       want[K_UI]     = 1;
        key_name[K_DT]     = "pulse_dt_ps"; want[K_DT]     = 1;
        key_name[K_T0]     = "pulse_t0_ps"; want[K_T0]     = 1;
        key_name[K_PULSE]  = "pulse_v";     want[K_PULSE]  = 0;
        key_name[K_HELD]   = "held_v";      want[K_HELD]   = 0;
        key_name[K_THR]    = "thr_mv";      want[K_THR]    = 14;
        key_name[K_CALOFF] = "cal_off_mv";  want[K_CALOFF] = 14;
        key_name[K_TRIM]   = "trim_mv";     want[K_TRIM]   = 16;
        key_name[K_NOISE]  = "noise_mv_rms"; want[K_NOISE] = 1;
        key_name[K_JITTER] = "jitter_ps_rms"; want[K_JITTER] = 1;
        key_name[K_DCLK]   = "dclk_ps";     want[K_DCLK]   = 1;
        key_name[K_GAIN]   = "th_gain";     want[K_GAIN]   = 1;
        key_name[K_BW]     = "th_bw_ghz";   want[K_BW]     = 1;
        key_name[K_SAT]    = "stage2_sat_mv"; want[K_SAT]  = 1;
        for (int k = 0; k < NKEYS; k++) seen[k] = 0;
    endtask

    task automatic take_value(input int i);
        real x;
        if (rd_kid == K_CORNER) begin
            corner = rd_tok;
            return;
        end
        if (!is_number(rd_tok)) $fatal(1, "kea_link: %s:%0d: '%s' is not a number", rd_file, rd_lineno, rd_tok);
        x = rd_tok.atoreal();
        if ((rd_kid == K_PULSE || rd_kid == K_HELD) && i >= MAXP)
            $fatal(1, "kea_link: %s:%0d: %s longer than %0d", rd_file, rd_lineno, rd_key, MAXP);
        case (rd_kid)
            K_UI:     ui_ps = x;
            K_DT:     pulse_dt_ps = x;
            K_T0:     pulse_t0_ps = x;
            K_NOISE:  noise_mv_rms = x;
            K_JITTER: jitter_ps_rms = x;
            K_DCLK:   dclk_ps = x;
            K_GAIN:   th_gain = x;
            K_BW:     th_bw_ghz = x;
            K_SAT:    stage2_sat_mv = x;
            K_THR:    thr_mv[i] = x;
            K_CALOFF: cal_off_mv[i] = x;
            K_TRIM:   trim_mv[i] = x;
            K_PULSE:  pulse_v[i] = x;
            K_HELD:   held_v[i] = x;
            default: ;
        endcase
    endtask

    task automatic end_token();
        if (rd_tok.len() == 0) return;
        if (rd_ntok == 0) begin
            rd_key = rd_tok;
            rd_kid = -1;
            for (int k = 0; k < NKEYS; k++) if (rd_key == key_name[k]) rd_kid = k;
            if (rd_kid < 0) $fatal(1, "kea_link: %s:%0d: unknown key '%s'", rd_file, rd_lineno, rd_key);
        end else begin
            if (want[rd_kid] > 0 && rd_ntok > want[rd_kid])
                $fatal(1, "kea_link: %s:%0d: %s takes %0d values", rd_file, rd_lineno, rd_key, want[rd_kid]);
            take_value(rd_ntok - 1);
        end
        rd_ntok++;
        rd_tok = "";
    endtask

    task automatic end_line();
        int n;
        if (rd_ntok == 0) return;
        n = rd_ntok - 1;
        if (want[rd_kid] > 0 && n != want[rd_kid])
            $fatal(1, "kea_link: %s:%0d: %s has %0d values, %0d needed", rd_file, rd_lineno, rd_key, n,
                   want[rd_kid]);
        if (want[rd_kid] == 0 && n < 2)
            $fatal(1, "kea_link: %s:%0d: %s has %0d values, at least 2 needed", rd_file, rd_lineno, rd_key, n);
        if (seen[rd_kid]) $fatal(1, "kea_link: %s:%0d: %s given twice", rd_file, rd_lineno, rd_key);
        seen[rd_kid] = 1;
        if (rd_kid == K_PULSE) npulse = n;
        if (rd_kid == K_HELD) nheld = n;
        rd_ntok = 0;
    endtask

    task automatic read_params(input string fname);
        int  fd, ch;
        byte c8;
        bit  comment;
        rd_file = fname;
        init_keys();
        fd = $fopen(rd_file, "r");
        if (fd == 0) $fatal(1, "kea_link: cannot open parameter file '%s'", rd_file);
        rd_tok = ""; rd_ntok = 0; rd_lineno = 1; comment = 0;
        ch = 0;
        while (ch != -1) begin
            ch = $fgetc(fd);
            if (ch == -1 || ch == 10) begin
                end_token();
                end_line();
                rd_lineno++;
                comment = 0;
            end else if (!comment) begin
                if (ch == "#") begin
                    end_token();
                    comment = 1;
                end else if (ch == " " || ch == 9 || ch == 13) begin
                    end_token();
                end else begin
                    c8 = byte'(ch);
                    rd_tok = {rd_tok, string'(c8)};
                end
            end
        end
        $fclose(fd);
        for (int k = 0; k < NKEYS; k++) begin
            rd_key = key_name[k];
            if (!seen[k]) $fatal(1, "kea_link: %s: key %s missing", rd_file, rd_key);
        end
        if (ui_ps <= 0.0 || pulse_dt_ps <= 0.0) $fatal(1, "kea_link: %s: ui_ps and pulse_dt_ps must be positive", rd_file);
        if (trim_mv[8] != 0.0) $fatal(1, "kea_link: %s: trim_mv of code 8 must be 0", rd_file);
        if (noise_mv_rms < 0.0 || jitter_ps_rms < 0.0) $fatal(1, "kea_link: %s: negative noise or jitter", rd_file);
        if (stage2_sat_mv <= 0.0) $fatal(1, "kea_link: %s: stage2_sat_mv must be positive", rd_file);
    endtask

    // NOISE AND JITTER: xorshift64 and Box-Muller, the same numbers in every simulator
    function automatic real uniform();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 7);
        rng = rng ^ (rng << 17);
        return (real'(rng >> 11) + 1.0) / 9007199254740992.0;     // (0, 1]
    endfunction

    function automatic real gauss();
        real r, a;
        if (have_spare) begin
            have_spare = 0;
            return spare;
        end
        r = $sqrt(-2.0 * $ln(uniform()));
        a = 6.283185307179586 * uniform();
        spare = r * $sin(a);
        have_spare = 1;
        return r * $cos(a);
    endfunction

    task automatic set_seed(input longint unsigned s);
        rng = s ^ 64'h9E37_79B9_7F4A_7C15;
        if (rng == 0) rng = 64'h2545_F491_4F6C_DD1D;
        have_spare = 0;
        repeat (8) void'(uniform());
    endtask

    // FAR END
    function automatic void set_pattern(input string name);
        pattern = name;
        pat_name = name;
        if (pattern == "lane") pat_id = P_LANE;
        else if (pattern == "lane_long") pat_id = P_LANE_LONG;
        else if (pattern == "prbs7") pat_id = P_PRBS7;
        else if (pattern == "prbs31") pat_id = P_PRBS31;
        else $fatal(1, "kea_link: pattern %s: lane, lane_long, prbs7 or prbs31", pattern);
    endfunction

    function automatic int pattern_bit();
        logic   b;
        longint i;
        if (pattern != pat_name) set_pattern(pattern);
        i = pat_index;
        pat_index++;
        if (pat_id == P_PRBS31) begin
            b = prbs_s[30] ^ prbs_s[27];
            prbs_s = {prbs_s[29:0], b};
            return int'(b);
        end
        if (pat_id == P_PRBS7) begin
            b = prbs_s[6] ^ prbs_s[5];
            prbs_s = {24'd0, prbs_s[5:0], b};
            return int'(b);
        end
        // lane, lane_long: preamble 1010..., start-of-frame 8'hF0 MSB first, PRBS7, idle 1010...
        if (i < 24) return (i % 2 == 0) ? 1 : 0;
        if (i < 32) return (i < 28) ? 1 : 0;
        if (pat_id == P_LANE_LONG || i < 32 + lane_prbs_bits) begin
            b = prbs_s[6] ^ prbs_s[5];
            prbs_s = {24'd0, prbs_s[5:0], b};
            return int'(b);
        end
        return ((i - 32 - lane_prbs_bits) % 2 == 0) ? 1 : 0;
    endfunction

    // a_n: +1, -1, or 0 (silent); before bit 0 the far end idles at a 0, as the bench TX does
    function automatic int symbol(input longint n);
        if (n < 0) return (silence_ui > 0 || silent) ? 0 : -1;
        if (n >= n_gen) $fatal(1, "kea_link: symbol %0d asked before it was sent", n);
        if (n < n_gen - HIST) $fatal(1, "kea_link: symbol %0d no longer kept", n);
        return int'(hist[14'(n % HIST)]);
    endfunction

    function automatic void send_until(input longint n);
        while (n_gen <= n) begin
            byte a;
            if (n_gen < silence_ui || silent) a = 0;
            else a = (pattern_bit() != 0) ? 8'sd1 : -8'sd1;
            hist[14'(n_gen % HIST)] = a;
            n_gen++;
        end
    endfunction

    // CHANNEL, FRONT END AND T/H: y(t) = sum over n of a_n p(t - n UI), p the held pulse response
    function automatic real pulse_at(input real tau);
        real x, f;
        int  i;
        x = (tau - pulse_t0_ps) / pulse_dt_ps;
        if (x < 0.0 || x >= real'(nheld - 1)) return 0.0;
        i = int'($floor(x));
        f = x - real'(i);
        return held_v[i] * (1.0 - f) + held_v[i + 1] * f;
    endfunction

    // noise-free held voltage (V) at far-end time t; bits up to t are sent if needed
    function automatic real wave(input real t);
        longint n_lo, n_hi;
        real     y;
        n_hi = longint'($floor((t - pulse_t0_ps) / ui_ps));
        n_lo = longint'($ceil((t - pulse_t0_ps - real'(nheld - 1) * pulse_dt_ps) / ui_ps));
        send_until(n_hi);
        y = 0.0;
        for (longint n = n_lo; n <= n_hi; n++) begin
            int a;
            a = symbol(n);
            if (a != 0) y += real'(a) * pulse_at(t - real'(n) * ui_ps);
        end
        return y;
    endfunction

    // ideal (jitter-free) far-end time of the fractional sample position s, sample 0 = line 0's A sample
    function automatic real sample_time(input real s);
        return t_base + (s - real'(k_base)) * ts_ps + dclk_ps;
    endfunction

    // change of the ADC clock offset from the next sample on; the sample times stay continuous
    task automatic set_ppm(input real p);
        longint k;
        k = 2 * (line + 1);
        t_base = t_base + real'(k - k_base) * ts_ps;
        k_base = k;
        ppm = p;
        ts_ps = ui_ps / 2.0 / (1.0 + ppm * 1e-6);
    endtask

    // restart: the far end starts its pattern again at bit 0, and the next rising edge of clk_adc begins line
    // next_line; line 0's A sample is sample 0, at t_0 = phi + d_clk after the launch of bit 0
    task automatic set_line0(input real phi, input longint next_line = 0);
        phi0_ps = phi;
        ts_ps = ui_ps / 2.0 / (1.0 + ppm * 1e-6);
        t_base = phi;
        k_base = 0;
        line = next_line - 1;
        n_gen = 0;
        pat_index = 0;
        prbs_s = '1;
    endtask

    // EYE CENTRE: mean zero crossing of a noise-free PRBS7 waveform, plus half a UI, taken nearest the pulse peak
    task automatic eye_centre_search();
        real   c, s, peak, tp, y0, y1, t, span;
        int    a [400];
        logic [6:0] r;
        int    ipk;
        r = '1;
        for (int n = 0; n < 400; n++) begin
            logic b;
            b = r[6] ^ r[5];
            r = {r[5:0], b};
            a[n] = b ? 1 : -1;
        end
        span = real'(nheld - 1) * pulse_dt_ps;
        c = 0.0; s = 0.0; y0 = 0.0;
        for (int q = 0; q <= 15000; q++) begin
            int m_lo, m_hi;
            t = 200.0 * ui_ps + real'(q) * ui_ps / 100.0;
            m_hi = int'($floor((t - pulse_t0_ps) / ui_ps));
            m_lo = int'($ceil((t - pulse_t0_ps - span) / ui_ps));
            if (m_lo < 0) m_lo = 0;
            if (m_hi > 399) m_hi = 399;
            y1 = 0.0;
            for (int m = m_lo; m <= m_hi; m++) y1 += real'(a[m]) * pulse_at(t - real'(m) * ui_ps);
            if (q > 0 && ((y0 < 0.0) != (y1 < 0.0))) begin
                real ph;
                ph = 6.283185307179586 * (t - y1 / (y1 - y0) * ui_ps / 100.0) / ui_ps;
                c += $cos(ph);
                s += $sin(ph);
            end
            y0 = y1;
        end
        crossing_ps = $atan2(s, c) / 6.283185307179586 * ui_ps;
        if (crossing_ps < 0.0) crossing_ps += ui_ps;
        peak = -1.0; ipk = 0;
        for (int i = 0; i < nheld; i++) if (held_v[i] > peak) begin peak = held_v[i]; ipk = i; end
        tp = pulse_t0_ps + real'(ipk) * pulse_dt_ps;
        eye_centre_ps = crossing_ps + ui_ps / 2.0;
        eye_centre_ps += ui_ps * $floor((tp - eye_centre_ps) / ui_ps + 0.5);
    endtask

    // STAGE 2'S CURVE: the linear held value (mV) scaled by the front end's gain, then S tanh(x / S)
    function automatic real stage2(input real x_mv);
        real u;
        u = held_scale * x_mv / stage2_sat_mv;
        if (u > 20.0) return stage2_sat_mv;
        if (u < -20.0) return -stage2_sat_mv;
        return stage2_sat_mv * ($exp(u) - $exp(-u)) / ($exp(u) + $exp(-u));
    endfunction

    // ADC
    function automatic logic [6:0] convert(input int side, input real t);
        logic [6:0] q;
        real v, nz;
        // the far end goes on sending while cal is high
        v = stage2(wave(t) * 1000.0);
        if (cal) v = 0.0;
        nz = noise_mv_rms * gauss();
        last_v_mv[side] = v;
        last_t_ps[side] = t;
        for (int i = 0; i < 7; i++) begin
            logic [3:0] c;
            real        th;
            c = trim[4 * (7 * side + i) +: 4];
            th = (cal ? cal_off_mv[7 * side + i] : thr_mv[7 * side + i]) + trim_mv[c];
            q[i] = (v + nz > th);
        end
        return q;
    endfunction

    function automatic real sample_instant(input longint k);
        return t_base + real'(k - k_base) * ts_ps + dclk_ps + jitter_ps_rms * gauss();
    endfunction

    initial begin
        string f;
        real   x;
        longint n;
        adc_a = 7'b0000111;
        adc_b = 7'b0000111;
        if (!$value$plusargs("params=%s", f)) $fatal(1, "kea_link: +params=FILE is required");
        read_params(f);
        if ($value$plusargs("seed=%d", n)) seed = longint'(n);
        if ($value$plusargs("ppm=%f", x)) ppm = x;
        if ($value$plusargs("held_scale=%f", x)) held_scale = x;
        if (held_scale <= 0.0) $fatal(1, "kea_link: +held_scale must be positive");
        if ($value$plusargs("phi0_ps=%f", x)) phi0_ps = x;
        if ($value$plusargs("pattern=%s", f)) set_pattern(f);
        if ($value$plusargs("lane_prbs_bits=%d", n)) lane_prbs_bits = n;
        if ($value$plusargs("silence_ui=%d", n)) silence_ui = n;
        if ($value$plusargs("noise_mv_rms=%f", x)) noise_mv_rms = x;
        if ($value$plusargs("jitter_ps_rms=%f", x)) jitter_ps_rms = x;
        set_seed(seed);
        eye_centre_search();
        set_line0(phi0_ps, 0);
    end

    // A: sample 2*line, B: sample 2*line + 1. line is a blocking update, so a testbench reads the new line in the
    // same time step.
    /* verilator lint_off BLKSEQ */
    always @(posedge clk_adc) begin
        line = line + 1;
        adc_a <= convert(0, sample_instant(2 * line));
    end

    /* verilator lint_on BLKSEQ */
    always @(negedge clk_adc)
        adc_b <= convert(1, sample_instant(2 * line + 1));
endmodule
