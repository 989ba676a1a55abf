// Self-checking bench of kea_rx closed around the real-number link model, one case a run.
`timescale 1ps / 1ps
module tb_rtl;
    // REGISTER MAP
    localparam logic [5:0] A_CTRL = 6'h00, A_CHECK_LEN = 6'h04, A_PHASE_PRE = 6'h06,
        A_INTEG_PRE = 6'h08, A_PARITY_PRE = 6'h0A, A_TRIM_OVR = 6'h0B, A_STATUS = 6'h10,
        A_ERRORS = 6'h11, A_BITS = 6'h13, A_LOCK_THR = 6'h1B, A_CAL_N = 6'h1D,
        A_CAL_TIMEOUT = 6'h1E, A_ACQ_TIMEOUT = 6'h20, A_TRK_TIMEOUT = 6'h22,
        A_SYNC_TIMEOUT = 6'h24, A_CAL_STATUS = 6'h25, A_CAL_FAIL_MASK = 6'h26,
        A_SEQ_STATUS = 6'h27, A_CAL_CODE = 6'h30, A_RESEEDS = 6'h34, A_LOCK_WORDS = 6'h35;

    // STATUS, CAL_STATUS and SEQ_STATUS bits
    localparam int ST_SOF = 3, ST_OVERFLOW = 7, ST_UNDERFLOW = 8;
    localparam int CS_DONE = 0, CS_TIMED_OUT = 2, CS_FIFTH = 3;
    localparam int QS_LOST_ONCE = 3, QS_FRAMED = 4, QS_SYNC_FAIL = 5;

    // sequencer states and CTRL modes
    localparam int S_RESET = 0, S_CAL = 1, S_ACQUIRE = 2, S_TRACK = 3, S_LOCKED = 4, S_CHECK = 5,
                   S_FAIL = 6;
    localparam int M_NORMAL = 0, M_PRESET = 1;

    // writable registers: address, reset value, writable bits
    localparam int NREG = 29;
    localparam logic [5:0]  REG_ADDR  [NREG] = '{
        6'h00, 6'h01, 6'h02, 6'h03, 6'h04, 6'h05, 6'h06, 6'h07, 6'h08, 6'h09, 6'h0A, 6'h0B, 6'h0C,
        6'h0D, 6'h0E, 6'h0F, 6'h1B, 6'h1C, 6'h1D, 6'h1E, 6'h1F, 6'h20, 6'h21, 6'h22, 6'h23, 6'h24,
        6'h28, 6'h29, 6'h2B};
    localparam logic [15:0] REG_RESET [NREG] = '{
        16'h0008, 16'h0201, 16'h0C06, 16'd128, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000,
        16'h0000, 16'h0000, 16'h8888, 16'h8888, 16'h8888, 16'h0088, 16'hFFFF, 16'd12288, 16'd16,
        16'd256, 16'd256, 16'd32, 16'd512, 16'd16384, 16'd256, 16'd16384, 16'd256, 16'd16, 16'd800, 16'd2};
    localparam logic [15:0] REG_MASK  [NREG] = '{
        16'h00BF, 16'h1F1F, 16'h1F1F, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'h1FFF, 16'hFFFF,
        16'h00FF, 16'h0001, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'h00FF, 16'hFFFF, 16'hFFFF, 16'hFFFF,
        16'h0FFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'h00FF,
        16'hFFFF, 16'h0003};

    localparam real    UI_PS = 1000.0;
    localparam real    ONE = 268435456.0;          // 2^28
    localparam int     LOCK_BUDGET_UI = 3000;      // lock from the start of ACQUIRE (the lock rows)
    localparam int     TIMEOUT_SLACK = 8;          // words a time-out may run late, for the pipeline

    // DUT AND LINK
    logic        clk_adc = 1'b0;
    logic        rst_n;
    logic [6:0]  adc_a, adc_b;
    logic [5:0]  reg_addr  = A_STATUS;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;
    logic [55:0] trim;
    logic        cal, clk_word, locked, cal_fail, lock_fail;
    logic [8:0]  rx_data;
    logic [3:0]  rx_count;
    logic [15:0] reg_rdata;

    kea_rx dut (
        .clk_adc, .rst_n, .adc_a, .adc_b, .trim, .cal, .clk_word, .rx_data, .rx_count, .locked,
        .cal_fail, .lock_fail, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    kea_link link (.clk_adc, .trim, .cal, .adc_a, .adc_b);

    always #500 clk_adc = ~clk_adc;

    // CHECKS
    string case_name;
    int    checks = 0, failed = 0;
    string measured = "";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failed++;
            $display("  fail: %s", what);
        end
    endfunction

    function automatic void note(input string s);
        measured = (measured == "") ? s : {measured, ", ", s};
    endfunction

    // REGISTER PORT
    // While idle the port addresses STATUS, which the word monitor reads.
    bit port_busy = 1'b0;

    task automatic wr(input logic [5:0] a, input logic [15:0] d);
        port_busy = 1'b1;
        @(negedge clk_word);
        reg_addr  <= a;
        reg_wdata <= d;
        reg_we    <= 1'b1;
        // release the port 1 ps after the edge that takes the write, so the monitor sees that word
        @(posedge clk_word);
        #1;
        reg_we    = 1'b0;
        reg_addr  = A_STATUS;
        port_busy = 1'b0;
    endtask

    task automatic rd(input logic [5:0] a, output logic [15:0] d);
        port_busy = 1'b1;
        @(negedge clk_word);
        reg_addr <= a;
        @(posedge clk_word);
        #1 d = reg_rdata;
        @(negedge clk_word);
        reg_addr <= A_STATUS;
        port_busy = 1'b0;
    endtask

    task automatic rd32(input logic [5:0] a, output logic [31:0] d);
        logic [15:0] lo, hi;
        rd(a, lo);
        rd(a + 6'd1, hi);
        d = {hi, lo};
    endtask

    // WORD MONITOR
    // Sampled 2 ps after each clk_word edge; words count from the edge that takes the run write.
    int          word_now = 0;
    int          run_edge = -1;
    int          edges = 0;
    logic [15:0] status = 16'd0;
    int          state_now = -1;
    string       path = "";
    int          state_first [8];
    int          state_entries [8];
    int          state_last_entry [8];
    int          locked_first, locked_rises, lock_fail_first, cal_fail_first;
    bit          locked_q, cal_seen;
    int          cal_off_state;     // words where cal disagrees with the state being CAL
    int          count_hist [16];
    bit          collect = 1'b0;
    bit          stream [$];

    function automatic string state_name(input int s);
        case (s)
            S_RESET:   return "RESET";
            S_CAL:     return "CAL";
            S_ACQUIRE: return "ACQUIRE";
            S_TRACK:   return "TRACK";
            S_LOCKED:  return "LOCKED";
            S_CHECK:   return "CHECK";
            S_FAIL:    return "FAIL";
            default:   return $sformatf("S%0d", s);
        endcase
    endfunction

    function automatic void clear_monitor();
        state_now = -1;
        path = "";
        for (int s = 0; s < 8; s++) begin
            state_first[s] = -1;
            state_entries[s] = 0;
            state_last_entry[s] = -1;
        end
        locked_first = -1;
        locked_rises = 0;
        lock_fail_first = -1;
        cal_fail_first = -1;
        locked_q = 1'b0;
        cal_seen = 1'b0;
        cal_off_state = 0;
        for (int c = 0; c < 16; c++) count_hist[c] = 0;
        stream.delete();
    endfunction

    always @(posedge clk_word) begin
        #2;
        edges++;
        word_now = (run_edge >= 0) ? edges - run_edge : -1;
        if (run_edge >= 0 && word_now >= 0) begin
            if (!port_busy) begin
                int s;
                status = reg_rdata;
                s = int'(status[2:0]);
                if (s != state_now) begin
                    path = (path == "") ? state_name(s) : {path, " ", state_name(s)};
                    if (state_first[s] < 0) state_first[s] = word_now;
                    state_entries[s]++;
                    state_last_entry[s] = word_now;
                    state_now = s;
                end
                if (cal != (s == S_CAL)) cal_off_state++;
            end
            if (locked && !locked_q) begin
                locked_rises++;
                if (locked_first < 0) locked_first = word_now;
            end
            locked_q = locked;
            if (lock_fail && lock_fail_first < 0) lock_fail_first = word_now;
            if (cal_fail && cal_fail_first < 0) cal_fail_first = word_now;
            if (cal) cal_seen = 1'b1;
            if (collect) begin
                count_hist[rx_count]++;
                for (int k = 0; k < 9; k++) if (k < int'(rx_count)) stream.push_back(rx_data[k]);
            end
        end
    end

    // bits of the output stream that break the PRBS recurrence b[n] = b[n-a] ^ b[n-b]
    function automatic int prbs_breaks(input int a, input int b, input int from);
        int n_bad;
        n_bad = 0;
        for (int n = from + a; n < stream.size(); n++)
            if (stream[n] != (stream[n - a] ^ stream[n - b])) n_bad++;
        return n_bad;
    endfunction

    function automatic int odd_counts();
        int n;
        n = 0;
        for (int c = 0; c < 16; c++) if (c != 0 && c != 8 && c != 9) n += count_hist[c];
        return n;
    endfunction

    // LINK SETUP
    function automatic real nominal_mv(input int i);
        return real'((i % 7) - 3) * 50.0;
    endfunction

    // comparator i with an offset of v mV, in use and with cal high
    function automatic void set_offset(input int i, input real v);
        link.cal_off_mv[i] = v;
        link.thr_mv[i] = nominal_mv(i) + v;
    endfunction

    // the code whose trim brings the comparator's cal threshold nearest zero
    function automatic int right_code(input int i);
        int  best;
        real err, e;
        best = 8;
        err = 1e9;
        for (int c = 0; c < 16; c++) begin
            e = link.cal_off_mv[i] + link.trim_mv[c];
            if (e < 0.0) e = -e;
            if (e < err) begin
                err = e;
                best = c;
            end
        end
        return best;
    endfunction

    function automatic int code_of(input int i);
        return int'(trim[4*i +: 4]);
    endfunction

    function automatic int abs_int(input int x);
        return (x < 0) ? -x : x;
    endfunction

    // RESET AND RUN
    task automatic reset_dut();
        rst_n = 1'b0;
        run_edge = -1;
        repeat (16) @(posedge clk_adc);
        #250 rst_n = 1'b1;
        repeat (4) @(posedge clk_word);
    endtask

    // Starts the run.  The far end restarts its pattern so that bit 0 leaves phi_ps before
    // the far-end time of sample 0, which is line 0's A sample, the first of word 0.
    task automatic start_run(input int mode, input bit chk, input bit p31, input bit ovr,
                             input real phi_ps);
        logic [15:0] ctrl;
        ctrl = 16'(1 | (mode << 1) | (int'(chk) << 3) | (int'(p31) << 4) | (int'(ovr) << 7));
        clear_monitor();
        @(negedge clk_word);
        // word 0 begins at the clk_adc rising edge eight cycles on, where wr raises reg_we;
        // the write is taken two clk_word edges from here
        fork
            begin
                repeat (7) @(posedge clk_adc);
                #100 link.set_line0(phi_ps);
            end
        join_none
        run_edge = edges + 2;
        wr(A_CTRL, ctrl);
    endtask

    task automatic stop_run();
        wr(A_CTRL, 16'h0008);
        run_edge = -1;
    endtask

    // waits up to limit words for the state, or for locked
    task automatic wait_state(input int s, input int limit);
        int w0;
        w0 = edges;
        while (state_now != s && edges - w0 < limit) begin
            @(posedge clk_word);
            #3;
        end
    endtask

    task automatic wait_words(input int n);
        repeat (n) @(posedge clk_word);
        #3;
    endtask

    // preset phase, parity and integral that put word 0's first symbol slot on the link's
    // eye centre, for a run started with phi_ps
    task automatic preset_for(input real phi_ps, input real ppm, output longint phase,
                              output int parity, output longint integral);
        real ts, t0, s, slot;
        longint n;
        ts   = UI_PS / 2.0 / (1.0 + ppm * 1e-6);
        slot = 1.0 + ppm * 1e-6;
        t0   = phi_ps + link.dclk_ps;
        n    = longint'($ceil((t0 - link.eye_centre_ps) / UI_PS));
        s    = (real'(n) * UI_PS + link.eye_centre_ps - t0) / ts;
        parity = 0;
        if (s >= slot) begin
            s = s - slot;
            parity = 1;
        end
        phase    = longint'(s * ONE);
        integral = longint'(ppm * 1e-6 * ONE);
    endtask

    // CASES

    // Preset start as the lane runs it: presets on the eye centre, trims given, SOF, 127 bits.
    task automatic c_preset_start();
        longint phase, integral;
        int     parity;
        logic [15:0] st;
        logic [31:0] errs, bits;
        logic [55:0] codes;
        link.set_ppm(100.0);
        link.set_pattern("lane");
        for (int i = 0; i < 14; i++) codes[4*i +: 4] = 4'(right_code(i));
        preset_for(300.0, 100.0, phase, parity, integral);
        wr(A_CHECK_LEN, 16'd127);
        wr(A_PHASE_PRE, phase[15:0]);
        wr(A_PHASE_PRE + 6'd1, phase[31:16]);
        wr(A_INTEG_PRE, integral[15:0]);
        wr(A_INTEG_PRE + 6'd1, integral[31:16]);
        wr(A_PARITY_PRE, 16'(parity));
        wr(A_TRIM_OVR, codes[15:0]);
        wr(A_TRIM_OVR + 6'd1, codes[31:16]);
        wr(A_TRIM_OVR + 6'd2, codes[47:32]);
        wr(A_TRIM_OVR + 6'd3, {8'd0, codes[55:48]});
        start_run(M_PRESET, 1'b1, 1'b0, 1'b0, 300.0);
        wait_words(40);
        rd(A_STATUS, st);
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        check(st[ST_SOF], "start-of-frame word not found");
        check(errs == 0, $sformatf("%0d PRBS errors", errs));
        check(bits == 127, $sformatf("%0d bits compared, 127 expected", bits));
        check(state_first[S_CHECK] >= 0 && state_first[S_CAL] < 0 && state_first[S_ACQUIRE] < 0,
              $sformatf("state path '%s', CHECK alone expected", path));
        check(!cal_seen, "cal raised in the preset start");
        check(trim == codes, $sformatf("trim %h, presets %h", trim, codes));
        note($sformatf("sof %0d, errors %0d, bits %0d, path %s", st[ST_SOF], errs, bits, path));
    endtask

    // Normal start from reset on a clean link: every state in order, lock within the budget.
    task automatic c_normal_start();
        logic [31:0] errs, bits;
        logic [15:0] st, qs, lw, d;
        logic [63:0] readback;
        int lock_ui, breaks, far;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        collect = 1'b1;
        wait_words(600);
        collect = 1'b0;
        rd(A_STATUS, st);
        rd(A_SEQ_STATUS, qs);
        rd(A_LOCK_WORDS, lw);
        for (int r = 0; r < 4; r++) begin
            rd(A_CAL_CODE + 6'(r), d);
            readback[16*r +: 16] = d;
        end
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        lock_ui = (locked_first >= 0 && state_first[S_ACQUIRE] >= 0) ?
                  8 * (locked_first - state_first[S_ACQUIRE]) : -1;
        check(path == "RESET CAL ACQUIRE TRACK LOCKED CHECK",
              $sformatf("state path '%s'", path));
        check(lock_ui >= 0 && lock_ui <= LOCK_BUDGET_UI,
              $sformatf("lock %0d UI after ACQUIRE, budget %0d", lock_ui, LOCK_BUDGET_UI));
        check(!cal_fail && cal_fail_first < 0, "cal_fail");
        check(!lock_fail, "lock_fail");
        check(cal_off_state == 0, $sformatf("%0d words with cal not matching the CAL state", cal_off_state));
        far = 0;
        for (int i = 0; i < 14; i++) if (abs_int(code_of(i) - right_code(i)) > 1) far++;
        check(far == 0, $sformatf("%0d trim codes more than one from the right code", far));
        check(readback[55:0] == trim && readback[63:56] == 8'd0,
              $sformatf("CAL_CODE %h, trim %h", readback[55:0], trim));
        check(errs == 0 && bits >= 4000, $sformatf("checker: %0d errors in %0d bits", errs, bits));
        breaks = prbs_breaks(7, 6, 64);
        check(breaks == 0, $sformatf("%0d output bits break PRBS7", breaks));
        check(odd_counts() == 0, "rx_count other than 0, 8, 9");
        check(!st[ST_OVERFLOW] && !st[ST_UNDERFLOW], "elastic buffer flag");
        check(qs[QS_FRAMED] && !qs[QS_SYNC_FAIL], $sformatf("sequencer status %h", qs));
        check(abs_int(8 * int'(lw) - lock_ui) <= 16,
              $sformatf("LOCK_WORDS %0d against %0d UI seen at the port", lw, lock_ui));
        note($sformatf("lock %0d UI (LOCK_WORDS %0d), errors %0d in %0d bits, output %0d bits with %0d PRBS7 breaks",
                       lock_ui, lw, errs, bits, stream.size(), breaks));
    endtask

    // CAL with one comparator placed off; expect_fail says whether it is out of range.
    task automatic c_cal_one(input int idx, input real off_mv, input bit expect_fail);
        logic [15:0] cs, mask;
        int c, rc, others;
        set_offset(idx, off_mv);
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_ACQUIRE, 600);
        rd(A_CAL_STATUS, cs);
        rd(A_CAL_FAIL_MASK, mask);
        c  = code_of(idx);
        rc = right_code(idx);
        check(state_first[S_CAL] >= 0 && state_first[S_ACQUIRE] >= 0, $sformatf("path '%s'", path));
        check(cs[CS_DONE] && !cs[CS_TIMED_OUT], $sformatf("CAL status %h", cs));
        others = 0;
        for (int i = 0; i < 14; i++)
            if (i != idx && abs_int(code_of(i) - right_code(i)) > 1) others++;
        check(others == 0, $sformatf("%0d other comparators more than one code off", others));
        if (expect_fail) begin
            check(cal_fail == 1'b1, "cal_fail low");
            check(mask == 16'(1 << idx), $sformatf("fail mask %h, comparator %0d expected", mask, idx));
            check(int'(cs[7:4]) == idx, $sformatf("fail index %0d, %0d expected", cs[7:4], idx));
            check(c == ((off_mv > 0.0) ? 0 : 15), $sformatf("code %0d, end code expected", c));
        end else begin
            check(cal_fail == 1'b0, "cal_fail high");
            check(mask == 16'd0, $sformatf("fail mask %h", mask));
            check(abs_int(c - rc) <= 1, $sformatf("code %0d, right code %0d", c, rc));
        end
        note($sformatf("comparator %0d at %.0f mV: code %0d (right %0d), cal_fail %0d, mask %h, index %0d, fifth block %0d",
                       idx, off_mv, c, rc, cal_fail, mask, cs[7:4], cs[CS_FIFTH]));
    endtask

    // CAL's majority vote on comparators whose offsets sit within the decision noise.
    task automatic c_cal_noise();
        real offs [14];
        int  far;
        string codes;
        offs = '{+1.0, -1.5, +2.3, -2.3, +0.5, -0.8, +1.9, -2.0, +2.35, -2.35, +1.2, -0.3, 0.0, +2.2};
        for (int i = 0; i < 14; i++) set_offset(i, offs[i]);
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_ACQUIRE, 600);
        far = 0;
        codes = "";
        for (int i = 0; i < 14; i++) begin
            codes = {codes, $sformatf("%0d", code_of(i)), (i < 13) ? " " : ""};
            if (abs_int(code_of(i) - right_code(i)) > 1) far++;
        end
        check(state_first[S_ACQUIRE] >= 0, $sformatf("path '%s'", path));
        check(far == 0, $sformatf("%0d comparators more than one code from the right one", far));
        check(!cal_fail, "cal_fail");
        note($sformatf("noise %.1f mV rms, offsets within +-2.35 mV, codes %s", link.noise_mv_rms, codes));
    endtask

    // CAL on the trim bench's samples: all 14 comparators take one sample's offset at every code, without
    // noise, and must end on the code the trim bench's search picked, and fail where it failed. A sample
    // whose search met a memory fault is a listed miss: its decisions followed the previous one, which
    // the model does not carry.
    task automatic c_cal_samples();
        int    fd, n_samples, n_match, n_listed;
        string file, tag;
        if (!$value$plusargs("cal_file=%s", file)) $fatal(1, "tb_rtl: +cal_file=FILE is required");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "tb_rtl: cannot read %s", file);
        n_samples = 0;
        n_match = 0;
        n_listed = 0;
        while (!$feof(fd)) begin
            string line;
            int    sample, want_code, want_fail, faults, got;
            real   off [16];
            logic [15:0] cs, mask;
            int    far, codes_a, codes_b;
            bit    same;
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            got = $sscanf(line, "sample %d %d %d %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                          sample, want_code, want_fail, faults, off[0], off[1], off[2], off[3], off[4], off[5],
                          off[6], off[7], off[8], off[9], off[10], off[11], off[12], off[13], off[14], off[15]);
            if (got != 20) $fatal(1, "tb_rtl: %s: unreadable line '%s'", file, line);
            n_samples++;

            reset_dut();
            for (int c = 0; c < 16; c++) link.trim_mv[c] = off[c] - off[8];
            for (int i = 0; i < 14; i++) set_offset(i, off[8]);
            link.noise_mv_rms = 0.0;
            link.set_ppm(100.0);
            link.set_pattern("prbs7");
            start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
            wait_state(S_ACQUIRE, 600);
            rd(A_CAL_STATUS, cs);
            rd(A_CAL_FAIL_MASK, mask);
            far = 0;
            for (int i = 0; i < 14; i++) if (code_of(i) != want_code) far++;
            codes_a = code_of(0);
            codes_b = code_of(13);
            same = (far == 0) && (cal_fail == 1'(want_fail)) && (mask == (want_fail ? 16'h3FFF : 16'h0000));
            check(cs[CS_DONE] && !cs[CS_TIMED_OUT], $sformatf("sample %0d: CAL status %h", sample, cs));
            if (faults == 0)
                check(same, $sformatf("sample %0d: codes %0d..%0d (%0d off), cal_fail %0d, mask %h; the trim bench gave code %0d, fail %0d",
                                      sample, codes_a, codes_b, far, cal_fail, mask, want_code, want_fail));
            else if (!same) begin
                n_listed++;
                $display("  listed miss: sample %0d with %0d memory faults: code %0d, cal_fail %0d; the trim bench gave code %0d, fail %0d",
                         sample, faults, codes_a, cal_fail, want_code, want_fail);
            end
            if (same) n_match++;
            tag = "";
            if (faults > 0) tag = ", memory faults";
            note($sformatf("sample %0d: code %0d fail %0d (bench %0d %0d%s)", sample, codes_a, cal_fail, want_code,
                           want_fail, tag));
            stop_run();
        end
        $fclose(fd);
        check(n_samples > 0, $sformatf("no sample in %s", file));
        note($sformatf("%0d of %0d samples on the trim bench's code and fail flag, listed misses %0d", n_match, n_samples,
                       n_listed));
    endtask

    // The silent line: no lock while silent, lock once the far end starts.
    task automatic c_silent_line();
        logic [31:0] errs, bits;
        int restarts_words, lock_after;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        link.silent = 1'b1;
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_words(1200);
        check(locked_first < 0, $sformatf("locked at word %0d on a silent line", locked_first));
        check(state_first[S_TRACK] < 0, "left ACQUIRE on a silent line");
        check(!lock_fail, "lock_fail on a silent line");
        link.silent = 1'b0;
        restarts_words = word_now;
        wait_state(S_CHECK, 1500);
        lock_after = (locked_first >= 0) ? 8 * (locked_first - restarts_words) : -1;
        check(locked_first >= 0, "no lock after the far end started");
        wait_words(200);
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        check(errs == 0 && bits > 0, $sformatf("checker: %0d errors in %0d bits", errs, bits));
        note($sformatf("silent 1200 words: locked %0d, lock %0d UI after the far end started, errors %0d in %0d bits",
                       locked_first >= 0 && locked_first < restarts_words, lock_after, errs, bits));
    endtask

    // Gain normalisation: none while the line is silent, then the kept norm of this link.
    // The link (120 mV, one pole of 0.5 UI) gives a mean swing times mid-slot slope of
    // about 11.6 level^2 a symbol in floating point, so NORM_TARGET 800 should keep a norm
    // near 69.  The estimate moves with mu by up to 1.5 times, so the bounds are a factor
    // of 1.7 either way.  NORM_TARGET 0 keeps DET_NORM.
    task automatic c_norm();
        logic [15:0] nr_silent, nr_locked, nr_fixed;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        link.silent = 1'b1;
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_words(300);
        rd(6'h2A, nr_silent);
        check(nr_silent == 16'd16, $sformatf("NORM %h on a silent line, DET_NORM 16 with no window taken expected",
                                             nr_silent));
        link.silent = 1'b0;
        wait_state(S_CHECK, 1500);
        check(locked_first >= 0, "no lock");
        wait_words(200);
        rd(6'h2A, nr_locked);
        check(nr_locked[9:8] == 2'b11, "the kept norm is not in force 200 words after CHECK");
        check(nr_locked[7:0] >= 8'd40 && nr_locked[7:0] <= 8'd118,
              $sformatf("kept norm %0d, 40 to 118 expected", nr_locked[7:0]));
        stop_run();
        wait_words(8);
        wr(6'h29, 16'd0);
        wr(6'h28, 16'd40);
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 1500);
        wait_words(200);
        rd(6'h2A, nr_fixed);
        check(nr_fixed[7:0] == 8'd40, $sformatf("NORM %0d with NORM_TARGET 0 and DET_NORM 40", nr_fixed[7:0]));
        note($sformatf("silent: NORM %h; locked: norm %0d (windows %b); target 0: norm %0d", nr_silent,
                       nr_locked[7:0], nr_locked[9:8], nr_fixed[7:0]));
    endtask

    // PRBS31 with no start word: the checker seeds itself after lock.
    task automatic c_prbs31_seed();
        logic [31:0] errs, bits;
        logic [15:0] qs, reseeds;
        int breaks;
        link.set_ppm(-100.0);
        link.set_pattern("prbs31");
        start_run(M_NORMAL, 1'b1, 1'b1, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        collect = 1'b1;
        wait_words(800);
        collect = 1'b0;
        rd(A_SEQ_STATUS, qs);
        rd(A_RESEEDS, reseeds);
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        breaks = prbs_breaks(31, 28, 64);
        check(state_first[S_CHECK] >= 0, $sformatf("path '%s'", path));
        check(qs[QS_FRAMED], "checker not in sync");
        check(errs == 0 && bits >= 5000, $sformatf("checker: %0d errors in %0d bits", errs, bits));
        check(breaks == 0, $sformatf("%0d output bits break PRBS31", breaks));
        note($sformatf("framed %0d, seeds dropped %0d, errors %0d in %0d bits, %0d PRBS31 breaks in %0d output bits",
                       qs[QS_FRAMED], reseeds, errs, bits, breaks, stream.size()));
    endtask

    // The elastic buffer through a long run at the given offset; must_lock where the
    // specification's rows ask for lock (up to 300 ppm).
    task automatic c_ebuf(input real ppm, input bit must_lock);
        logic [15:0] st;
        logic [31:0] errs, bits;
        int breaks, nwords, nsym;
        real mean, want;
        link.set_ppm(ppm);
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        wait_words(32);
        collect = 1'b1;
        wait_words(2000);
        collect = 1'b0;
        rd(A_STATUS, st);
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        breaks = prbs_breaks(7, 6, 64);
        nwords = 0;
        for (int c = 0; c < 16; c++) nwords += count_hist[c];
        nsym = stream.size();
        mean = real'(nsym) / real'(nwords);
        want = 8.0 / (1.0 + ppm * 1e-6);
        if (must_lock) begin
            check(state_first[S_CHECK] >= 0, $sformatf("path '%s'", path));
            check(errs == 0 && bits > 0, $sformatf("checker: %0d errors in %0d bits", errs, bits));
        end
        check(odd_counts() == 0, "rx_count other than 0, 8, 9");
        if (must_lock) begin
            check(!st[ST_OVERFLOW] && !st[ST_UNDERFLOW],
                  $sformatf("overflow %0d, underflow %0d", st[ST_OVERFLOW], st[ST_UNDERFLOW]));
            check(breaks == 0, $sformatf("%0d output bits break PRBS7", breaks));
        end else begin
            // beyond the rows' range the stream may break, but then a flag must say so
            check((breaks == 0 && !st[ST_OVERFLOW] && !st[ST_UNDERFLOW]) ||
                  (breaks > 0 && (st[ST_OVERFLOW] || st[ST_UNDERFLOW])),
                  $sformatf("%0d output bits break PRBS7 with overflow %0d, underflow %0d", breaks,
                            st[ST_OVERFLOW], st[ST_UNDERFLOW]));
        end
        // the buffer holds no more than its 32 symbols apart from the far end's rate
        check((mean - want) * real'(nwords) < 33.0 && (want - mean) * real'(nwords) < 33.0,
              $sformatf("%.5f symbols a word out, %.5f from the far end", mean, want));
        note($sformatf("%0d ppm: path %s, %0d words, %0d with 0, %0d with 9 symbols, %.5f a word (far end %.5f), flags %0d %0d, breaks %0d, errors %0d in %0d bits",
                       int'(ppm), path, nwords, count_hist[0], count_hist[9], mean, want,
                       st[ST_OVERFLOW], st[ST_UNDERFLOW], breaks, errs, bits));
    endtask

    // The symbol stream stops (run cleared) under a primed buffer, which cannot keep its
    // output: underflow must be set, and overflow stays clear.
    task automatic c_ebuf_stop();
        logic [15:0] st0, st1;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        wait_words(100);
        rd(A_STATUS, st0);
        stop_run();
        wait_words(16);
        rd(A_STATUS, st1);
        check(state_first[S_CHECK] >= 0, $sformatf("path '%s'", path));
        check(!st0[ST_UNDERFLOW] && !st0[ST_OVERFLOW], $sformatf("flags set while running: status %h", st0));
        check(st1[ST_UNDERFLOW] && !st1[ST_OVERFLOW], $sformatf("after the stop: status %h", st1));
        note($sformatf("running: underflow %0d overflow %0d; 16 words after the stop: underflow %0d overflow %0d",
                       st0[ST_UNDERFLOW], st0[ST_OVERFLOW], st1[ST_UNDERFLOW], st1[ST_OVERFLOW]));
    endtask

    // CAL time-out: 1,024 decisions a step make CAL longer than its time-out at the reset value.
    task automatic c_timeout_cal();
        logic [15:0] cs, limit;
        int words;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        rd(A_CAL_TIMEOUT, limit);
        wr(A_CAL_N, 16'd1024);
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_ACQUIRE, 2000);
        rd(A_CAL_STATUS, cs);
        words = (state_first[S_ACQUIRE] >= 0 && state_first[S_CAL] >= 0) ?
                state_first[S_ACQUIRE] - state_first[S_CAL] : -1;
        check(words >= int'(limit) && words <= int'(limit) + TIMEOUT_SLACK,
              $sformatf("CAL left after %0d words, time-out %0d", words, limit));
        check(cs[CS_TIMED_OUT] && !cs[CS_DONE], $sformatf("CAL status %h", cs));
        check(cal_fail, "cal_fail low after a CAL time-out");
        check(!lock_fail, "lock_fail");
        note($sformatf("time-out %0d words: CAL left after %0d words, timed_out %0d, done %0d",
                       limit, words, cs[CS_TIMED_OUT], cs[CS_DONE]));
    endtask

    // ACQUIRE time-out on a silent line: ACQUIRE restarts once it runs out, with no lock_fail.
    task automatic c_timeout_acquire();
        logic [15:0] qs0, qs1, limit;
        int a, w0, w1;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        link.silent = 1'b1;
        rd(A_ACQ_TIMEOUT, limit);
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_ACQUIRE, 1000);
        a = word_now;
        wait_words(int'(limit) - 16);
        w0 = word_now - a;
        rd(A_SEQ_STATUS, qs0);
        wait_words(32);
        w1 = word_now - a;
        rd(A_SEQ_STATUS, qs1);
        check(state_first[S_ACQUIRE] >= 0, $sformatf("path '%s'", path));
        check(qs0[15:8] == 0, $sformatf("%0d restarts before the time-out", qs0[15:8]));
        check(qs1[15:8] == 1, $sformatf("%0d restarts just after the time-out", qs1[15:8]));
        check(state_now == S_ACQUIRE && !lock_fail && locked_first < 0,
              $sformatf("state %s, lock_fail %0d", state_name(state_now), lock_fail));
        note($sformatf("time-out %0d words: restarts %0d at about ACQUIRE word %0d, %0d at about word %0d, state %s",
                       limit, qs0[15:8], w0, qs1[15:8], w1, state_name(state_now)));
    endtask

    // TRACK time-out: a lock threshold of 0 cannot be met, so TRACK runs out and ACQUIRE restarts.
    task automatic c_timeout_track();
        logic [15:0] limit, qs;
        int t0, back;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        rd(A_TRK_TIMEOUT, limit);
        wr(A_LOCK_THR, 16'd0);
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_TRACK, 2000);
        t0 = state_first[S_TRACK];
        wait_state(S_ACQUIRE, int'(limit) + 64);
        back = (state_now == S_ACQUIRE && t0 >= 0) ? word_now - t0 : -1;
        rd(A_SEQ_STATUS, qs);
        check(t0 >= 0, $sformatf("path '%s'", path));
        check(back >= int'(limit) && back <= int'(limit) + TIMEOUT_SLACK,
              $sformatf("TRACK left after %0d words, time-out %0d", back, limit));
        check(locked_first < 0 && !lock_fail, "locked or lock_fail with an unreachable threshold");
        check(qs[15:8] == 1, $sformatf("%0d restarts", qs[15:8]));
        note($sformatf("time-out %0d words: back to ACQUIRE after %0d words in TRACK, restarts %0d",
                       limit, back, qs[15:8]));
    endtask

    // CHECK time-out: the checker hunts PRBS31 on a PRBS7 line and never gets in sync.
    task automatic c_timeout_check();
        logic [15:0] limit, qs0, qs1;
        int w0, w1;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        rd(A_SYNC_TIMEOUT, limit);
        start_run(M_NORMAL, 1'b1, 1'b1, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        wait_words(int'(limit) - 16);
        w0 = word_now - state_first[S_CHECK];
        rd(A_SEQ_STATUS, qs0);
        wait_words(32);
        w1 = word_now - state_first[S_CHECK];
        rd(A_SEQ_STATUS, qs1);
        check(state_first[S_CHECK] >= 0, $sformatf("path '%s'", path));
        check(!qs0[QS_SYNC_FAIL], "sync_fail before the time-out");
        check(qs1[QS_SYNC_FAIL] && !qs1[QS_FRAMED], $sformatf("sequencer status %h after the time-out", qs1));
        note($sformatf("time-out %0d words: sync_fail %0d at about CHECK word %0d, %0d at about word %0d",
                       limit, qs0[QS_SYNC_FAIL], w0, qs1[QS_SYNC_FAIL], w1));
    endtask

    // ACQUIRE time-out after a loss of lock: the far end stays silent, and lock_fail follows.
    task automatic c_timeout_acquire_lost();
        logic [15:0] limit;
        int a, fail_words;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        rd(A_ACQ_TIMEOUT, limit);
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        wait_words(50);
        link.silent = 1'b1;
        wait_state(S_ACQUIRE, 200);
        a = word_now;
        check(state_now == S_ACQUIRE, $sformatf("lock not lost: path '%s'", path));
        wait_state(S_FAIL, int'(limit) + 64);
        fail_words = (state_now == S_FAIL) ? word_now - a : -1;
        check(fail_words >= int'(limit) && fail_words <= int'(limit) + TIMEOUT_SLACK,
              $sformatf("FAIL %0d words after ACQUIRE began, time-out %0d", fail_words, limit));
        check(lock_fail && !locked, $sformatf("lock_fail %0d, locked %0d", lock_fail, locked));
        note($sformatf("time-out %0d words: FAIL %0d words after the loss took it to ACQUIRE, lock_fail %0d",
                       limit, fail_words, lock_fail));
    endtask

    // TRACK time-out after a loss of lock: the far end returns, but a lock threshold of 0
    // cannot be met, so TRACK runs out and lock_fail follows.
    task automatic c_timeout_track_lost();
        logic [15:0] limit;
        int t, fail_words;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        rd(A_TRK_TIMEOUT, limit);
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        wait_words(50);
        link.silent = 1'b1;
        wait_state(S_ACQUIRE, 200);
        check(state_now == S_ACQUIRE, $sformatf("lock not lost: path '%s'", path));
        wr(A_LOCK_THR, 16'd0);
        link.silent = 1'b0;
        t = state_entries[S_TRACK];
        while (state_entries[S_TRACK] == t && word_now < 6000) wait_words(1);
        t = state_last_entry[S_TRACK];
        wait_state(S_FAIL, int'(limit) + 64);
        fail_words = (state_now == S_FAIL) ? word_now - t : -1;
        check(fail_words >= int'(limit) && fail_words <= int'(limit) + TIMEOUT_SLACK,
              $sformatf("FAIL %0d words after TRACK began, time-out %0d", fail_words, limit));
        check(lock_fail && !locked, $sformatf("lock_fail %0d, locked %0d", lock_fail, locked));
        note($sformatf("time-out %0d words: FAIL %0d words after TRACK began again, lock_fail %0d, path %s",
                       limit, fail_words, lock_fail, path));
    endtask

    // Loss and regain of lock as the far end falls silent and returns, then lock_fail at the
    // second loss.
    task automatic c_lock_loss();
        logic [15:0] qs;
        logic [31:0] errs, bits, errs0, bits0;
        int lose1, back, lose2, relock;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        check(state_now == S_CHECK, $sformatf("first lock: path '%s'", path));
        wait_words(100);

        // first loss
        link.silent = 1'b1;
        back = word_now;
        wait_state(S_ACQUIRE, 200);
        lose1 = (state_now == S_ACQUIRE) ? word_now - back : -1;
        rd(A_SEQ_STATUS, qs);
        check(lose1 >= 0, "lock not lost on a silent line");
        check(qs[QS_LOST_ONCE] && !lock_fail, $sformatf("after the first loss: status %h, lock_fail %0d", qs, lock_fail));
        wait_words(100);

        // regain
        link.silent = 1'b0;
        back = word_now;
        wait_state(S_CHECK, 1500);
        relock = (state_now == S_CHECK) ? 8 * (word_now - back) : -1;
        check(relock >= 0, "no lock after the far end returned");
        // the counters keep what they took while the line was silent and still called locked
        wait_words(40);
        rd32(A_ERRORS, errs0);
        rd32(A_BITS, bits0);
        wait_words(200);
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        errs = errs - errs0;
        bits = bits - bits0;
        check(errs == 0 && bits > 0, $sformatf("after regain: %0d errors in %0d bits", errs, bits));
        check(!lock_fail, "lock_fail after one loss");

        // second loss
        link.silent = 1'b1;
        back = word_now;
        wait_words(200);
        lose2 = (lock_fail_first >= 0) ? lock_fail_first - back : -1;
        check(lock_fail && state_now == S_FAIL && !locked,
              $sformatf("after the second loss: lock_fail %0d, state %s", lock_fail, state_name(state_now)));
        note($sformatf("lost after %0d words of silence, relocked %0d UI after the far end returned, then errors %0d in %0d bits (%0d counted before), lock_fail %0d words into the second silence",
                       lose1, relock, errs, bits, errs0, lose2));
    endtask

    // Reset asserted in the middle of ACQUIRE, then a clean restart.
    task automatic c_reset_training();
        logic [15:0] st, ctrl;
        logic [31:0] errs, bits;
        bit clean;
        link.set_ppm(100.0);
        link.set_pattern("prbs7");
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_ACQUIRE, 1000);
        wait_words(16);
        check(state_now == S_ACQUIRE, $sformatf("state %s before the reset", state_name(state_now)));
        reset_dut();
        clean = !locked && !cal_fail && !lock_fail && !cal && rx_count == 0 && trim == {14{4'd8}};
        rd(A_STATUS, st);
        rd(A_CTRL, ctrl);
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        check(clean, $sformatf("outputs after the reset: locked %0d cal_fail %0d lock_fail %0d cal %0d rx_count %0d trim %h",
                               locked, cal_fail, lock_fail, cal, rx_count, trim));
        check(st[10:0] == 11'd0 && ctrl == REG_RESET[0] && errs == 0 && bits == 0,
              $sformatf("registers after the reset: status %h ctrl %h errors %0d bits %0d", st, ctrl, errs, bits));
        start_run(M_NORMAL, 1'b1, 1'b0, 1'b0, 300.0);
        wait_state(S_CHECK, 2000);
        wait_words(300);
        rd32(A_ERRORS, errs);
        rd32(A_BITS, bits);
        check(path == "RESET CAL ACQUIRE TRACK LOCKED CHECK", $sformatf("restart path '%s'", path));
        check(errs == 0 && bits > 0, $sformatf("after the restart: %0d errors in %0d bits", errs, bits));
        note($sformatf("outputs clean after reset %0d, restart path %s, lock %0d UI, errors %0d in %0d bits",
                       clean, path, 8 * (locked_first - state_first[S_ACQUIRE]), errs, bits));
    endtask

    // Registers: reset values, then two written values read back.
    task automatic c_registers();
        logic [15:0] d, v;
        int bad_reset, bad_write;
        bad_reset = 0;
        bad_write = 0;
        for (int r = 0; r < NREG; r++) begin
            rd(REG_ADDR[r], d);
            if (d !== REG_RESET[r]) begin
                bad_reset++;
                $display("  register %h: reset %h, %h expected", REG_ADDR[r], d, REG_RESET[r]);
            end
        end
        for (int r = 0; r < NREG; r++) begin
            // CTRL keeps run low so that the datapath stays idle
            for (int p = 0; p < 2; p++) begin
                v = ((p == 0) ? 16'hA5C3 : 16'h5A3C) & REG_MASK[r];
                if (REG_ADDR[r] == A_CTRL) v[0] = 1'b0;
                wr(REG_ADDR[r], v);
                rd(REG_ADDR[r], d);
                if (d !== v) begin
                    bad_write++;
                    $display("  register %h: wrote %h, read %h", REG_ADDR[r], v, d);
                end
            end
        end
        check(bad_reset == 0, $sformatf("%0d registers off their reset value", bad_reset));
        check(bad_write == 0, $sformatf("%0d written values not read back", bad_write));
        note($sformatf("%0d registers, %0d reset values wrong, %0d of %0d writes wrong", NREG,
                       bad_reset, bad_write, 2 * NREG));
    endtask

    initial begin
        #100 rst_n = 1'b0;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_rtl: +case=NAME is required");
        reset_dut();
        case (case_name)
            "preset_start":  c_preset_start();
            "normal_start":  c_normal_start();
            "cal_p34":       c_cal_one(2, +34.0, 1'b0);
            "cal_p50":       c_cal_one(5, +50.0, 1'b1);
            "cal_m50":       c_cal_one(8, -50.0, 1'b1);
            "cal_range":     c_cal_one(12, +90.0, 1'b1);
            "cal_noise":     c_cal_noise();
            "cal_samples":   c_cal_samples();
            "silent_line":   c_silent_line();
            "norm":          c_norm();
            "prbs31_seed":   c_prbs31_seed();
            "ebuf_p300":     c_ebuf(+300.0, 1'b1);
            "ebuf_m300":     c_ebuf(-300.0, 1'b1);
            "ebuf_p1000":    c_ebuf(+1000.0, 1'b0);
            "ebuf_m1000":    c_ebuf(-1000.0, 1'b0);
            "ebuf_stop":     c_ebuf_stop();
            "timeout_cal":   c_timeout_cal();
            "timeout_acquire": c_timeout_acquire();
            "timeout_track": c_timeout_track();
            "timeout_check": c_timeout_check();
            "timeout_acquire_lost": c_timeout_acquire_lost();
            "timeout_track_lost": c_timeout_track_lost();
            "lock_loss":     c_lock_loss();
            "reset_training": c_reset_training();
            "registers":     c_registers();
            default: $fatal(1, "tb_rtl: unknown case '%s'", case_name);
        endcase
        $display("checks = %0d", checks);
        $display("failed = %0d", failed);
        $display("case %s %s %s", case_name, (failed == 0) ? "pass" : "MISS", measured);
        $finish;
    end
endmodule
