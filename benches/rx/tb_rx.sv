// tb_rx: Verilator harness of kea_rx on a file of ADC codes.
//
// Code file: one line per clk_adc cycle, "AAAAAAA BBBBBBB", the 7-bit thermometers
// qa then qb as binary strings, bit 6 first; qa is the value captured at that cycle's
// falling edge and qb at the following rising edge.  Lines starting with '#' are
// comments.  Line 0 is the first clk_adc cycle of word 0, the first word the logic
// takes after its run bit is set; the harness checks that alignment on the DUT.
//
// Normal mode sets the trim override, so CAL is skipped: a code file cannot answer cal.
// It takes +prbs31=0|1 and +REG=N for the sequencer registers acq_min, acq_thr, lock_thr,
// loss_thr, min_trans, acq_timeout, trk_timeout, sync_timeout (reset values if absent).
//
// Plusargs: +codes=FILE (required)  +mode=preset|train|normal  +phase=N +integral=N
//   +parity=N (decimal presets; phase in 2^-28 sample, integral in 2^-28 sample a
//   slot)  +train_words=N (gear shift)  +check_len=N  +trace=FILE  +export=N (train:
//   the word whose state is exported, default the last whole word)
//   +kp_acq= +ki_acq= +kp_trk= +ki_trk= (gain shifts, default the reset values)
//   +chk=0|1  +fit_from=W (train: first word of the phase fit)
//   +det_norm=N (DET_NORM, register 0x28, the norm until kea_rx measures its own; 64 = 1)
`timescale 1ps / 1ps
module tb;
    logic        clk_adc = 1'b0;
    logic        rst_n   = 1'b0;
    logic [6:0]  adc_a   = 7'b0000111;
    logic [6:0]  adc_b   = 7'b0000111;
    logic [5:0]  reg_addr  = 6'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;
    logic [55:0] trim;
    logic        cal, clk_word, locked, cal_fail, lock_fail;
    logic [8:0]  rx_data;
    logic [3:0]  rx_count;
    logic [15:0] reg_rdata;

    kea_rx dut (.*);

    always #500 clk_adc = ~clk_adc;

    // ---- code file ----------------------------------------------------------------
    logic [6:0] qa [$];
    logic [6:0] qb [$];
    int         nlines;

    function automatic bit parse_bits(input string s, input int off, output logic [6:0] v);
        v = 7'd0;
        for (int i = 0; i < 7; i++) begin
            byte c;
            c = s[off + i];
            if (c == "1")      v[6 - i] = 1'b1;
            else if (c != "0") return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic load_codes(input string fname);
        int    fd, lineno;
        string line;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "tb_rx: cannot open code file '%s'", fname);
        lineno = 0;
        while (!$feof(fd)) begin
            logic [6:0] a, b;
            int n;
            line = "";
            n = $fgets(line, fd);
            if (n == 0) break;
            lineno++;
            while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0) $fatal(1, "tb_rx: %s:%0d: empty line", fname, lineno);
            if (line[0] == "#") continue;
            if (line.len() != 15 || line[7] != " " || !parse_bits(line, 0, a) || !parse_bits(line, 8, b))
                $fatal(1, "tb_rx: %s:%0d: malformed line '%s'", fname, lineno, line);
            qa.push_back(a);
            qb.push_back(b);
        end
        $fclose(fd);
        nlines = qa.size();
        if (nlines < 64) $fatal(1, "tb_rx: %s: %0d code lines, at least 64 needed", fname, nlines);
    endtask

    // ---- drive: adc_a changes at the rising edge before its falling-edge capture,
    //      adc_b at the falling edge before its rising-edge capture ---------------------
    longint cyc = 0;        // index of the latest rising edge of clk_adc
    longint c0  = -1;       // rising edge that starts line 0
    longint li  = -1;
    always @(posedge clk_adc) begin
        cyc = cyc + 1;
        li  = (c0 >= 0) ? cyc - c0 : -1;
        adc_a <= (li >= 0 && li < nlines) ? qa[li] : 7'b0000111;
    end
    always @(negedge clk_adc)
        adc_b <= (li >= 0 && li < nlines) ? qb[li] : 7'b0000111;

    // ---- register port ------------------------------------------------------------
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

    // ---- per-word record (sampled mid-word, when the NCO takes a word) -----------
    longint     w_s0[$], w_i[$], w_e[$];
    int         w_par[$], w_n[$], w_mu0[$];
    int         s_sym[$], s_n[$];
    longint     v_rec[$];
    always @(negedge clk_word) begin
        if (dut.step) begin
            w_s0.push_back(longint'(dut.s0));
            w_i.push_back(longint'(dut.integ));
            w_e.push_back(longint'(dut.e));
            w_par.push_back(int'(dut.par));
            w_n.push_back(int'(dut.nslots));
            w_mu0.push_back(int'(dut.mu[0]));
        end
        if (dut.v_valid) v_rec.push_back(longint'(dut.v_sum));
        if (dut.sym_valid) begin
            s_sym.push_back(int'(dut.sym));
            s_n.push_back(int'(dut.nsym));
        end
    end

    // ---- alignment check: word 0 holds lines 0..7 --------------------------------
    bit aligned = 1'b0, align_seen = 1'b0;
    always @(posedge clk_word) begin
        #1;
        if (!align_seen && dut.w_valid) begin
            align_seen = 1'b1;
            aligned = 1'b1;
            for (int c = 0; c < 8; c++)
                if (dut.word_a[7*c +: 7] !== qa[c] || dut.word_b[7*c +: 7] !== qb[c]) aligned = 1'b0;
            if (!aligned) $fatal(1, "tb_rx: word 0 does not hold code lines 0..7");
        end
    end

    // ---- main -----------------------------------------------------------------------
    localparam longint ONE = 64'd1 << 28;
    initial begin
        string  codes, mode, trace;
        longint phase, integral, parity, twords, clen, export_w, kpa, kia, kpt, kit, chk, dn;
        int     nwords, last_word;
        logic [15:0] st;
        logic [31:0] errs, bits;
        longint p31, ctrl;

        if (!$value$plusargs("codes=%s", codes)) $fatal(1, "tb_rx: +codes=FILE is required");
        if (!$value$plusargs("mode=%s", mode)) mode = "preset";
        if (mode != "preset" && mode != "train" && mode != "normal")
            $fatal(1, "tb_rx: +mode must be preset, train or normal");
        if (!$value$plusargs("phase=%d", phase))          phase = 0;
        if (!$value$plusargs("integral=%d", integral))    integral = 0;
        if (!$value$plusargs("parity=%d", parity))        parity = 0;
        if (!$value$plusargs("train_words=%d", twords))   twords = 128;
        if (!$value$plusargs("check_len=%d", clen))       clen = 0;
        if (!$value$plusargs("kp_acq=%d", kpa))           kpa = 1;
        if (!$value$plusargs("ki_acq=%d", kia))           kia = 2;
        if (!$value$plusargs("kp_trk=%d", kpt))           kpt = 6;
        if (!$value$plusargs("ki_trk=%d", kit))           kit = 12;
        if (!$value$plusargs("chk=%d", chk))              chk = 1;
        if (!$value$plusargs("det_norm=%d", dn))          dn = 16;
        if (!$value$plusargs("trace=%s", trace))          trace = "";
        if (phase < 0 || phase >= (longint'(1) << 29)) $fatal(1, "tb_rx: +phase out of range");
        if (integral < -8388607 || integral > 8388607) $fatal(1, "tb_rx: +integral out of range");
        if (!$value$plusargs("prbs31=%d", p31))           p31 = 0;
        load_codes(codes);
        nwords    = nlines / 8;
        last_word = nwords - 2;          // the interpolator needs the word after
        if (!$value$plusargs("export=%d", export_w)) export_w = last_word;
        if (mode == "train" && (export_w < 32 || export_w > last_word || export_w > 65535))
            $fatal(1, "tb_rx: +export=%0d outside [32, %0d]", export_w, last_word);

        // reset
        repeat (5) @(posedge clk_adc);
        #250 rst_n = 1'b1;
        repeat (4) @(posedge clk_word);

        // registers
        begin
            string names [8] = '{"acq_min", "acq_thr", "lock_thr", "loss_thr", "min_trans",
                                 "acq_timeout", "trk_timeout", "sync_timeout"};
            logic [5:0] addrs [8] = '{6'h1F, 6'h21, 6'h1B, 6'h23, 6'h1C, 6'h20, 6'h22, 6'h24};
            for (int r = 0; r < 8; r++) begin
                longint val;
                if ($value$plusargs({names[r], "=%d"}, val)) wr(addrs[r], 16'(val));
            end
        end
        ctrl = 1 | (chk << 3) | (p31 << 4);
        if (mode == "preset")     ctrl |= 1 << 1;
        else if (mode == "train") ctrl |= 2 << 1;
        else                      ctrl |= 1 << 7;

        // A normal start writes CTRL and, besides it, only the registers given.
        if (mode != "normal" || $test$plusargs("kp_acq=") || $test$plusargs("ki_acq="))
            wr(6'h01, 16'((kia << 8) | kpa));
        if (mode != "normal" || $test$plusargs("kp_trk=") || $test$plusargs("ki_trk="))
            wr(6'h02, 16'((kit << 8) | kpt));
        if (mode != "normal" || $test$plusargs("train_words=")) wr(6'h03, 16'(twords));
        if (mode != "normal" || $test$plusargs("check_len=")) begin
            wr(6'h04, clen[15:0]);
            wr(6'h05, clen[31:16]);
        end
        if (mode != "normal") begin
            wr(6'h06, phase[15:0]);
            wr(6'h07, phase[31:16]);
            wr(6'h08, integral[15:0]);
            wr(6'h09, integral[31:16]);
            wr(6'h0A, 16'(parity));
            wr(6'h0F, 16'(export_w));
        end
        if ($test$plusargs("det_norm=")) wr(6'h28, 16'(dn));
        // run: the CTRL write lands on the clk_word edge after the next falling one
        @(negedge clk_word);
        #1 c0 = cyc + 8;
        wr(6'h00, 16'(ctrl));

        // run the file through, then flush the pipeline
        wait (li >= nlines + 64);
        if (!align_seen) $fatal(1, "tb_rx: the run never started");

        rd(6'h10, st);
        rd32(6'h11, errs);
        rd32(6'h13, bits);
        $display("words = %0d", w_s0.size());
        $display("eb_overflow = %0d", st[7]);
        $display("eb_underflow = %0d", st[8]);
        if (mode == "preset") begin
            $display("prbs_errors = %0d", errs);
            $display("prbs_bits = %0d", bits);
            $display("sof_found = %0d", st[3]);
        end else if (mode == "normal") begin
            logic [15:0] seq, lw, rs;
            rd(6'h27, seq);
            rd(6'h35, lw);
            rd(6'h34, rs);
            $display("state = %0d", st[2:0]);
            $display("locked = %0d", st[4]);
            $display("lock_fail = %0d", st[6]);
            $display("lock_words = %0d", lw);
            $display("lost_once = %0d", seq[3]);
            $display("acq_restarts = %0d", seq[15:8]);
            $display("prbs_framed = %0d", st[3]);
            $display("prbs_errors = %0d", errs);
            $display("prbs_bits = %0d", bits);
            $display("prbs_reseeds = %0d", rs);
        end else begin
            logic [31:0] sp, si;
            logic [15:0] spar;
            longint S, D, n, p0, pp, c_n, cst, M, w0;
            real    sc, ss, scc, scs, a, b, den, c_star, s_pre, rms, d, ip_r;
            rd32(6'h15, sp);
            rd32(6'h17, si);
            rd(6'h19, spar);
            if (!st[10]) $fatal(1, "tb_rx: no snapshot at word %0d", export_w);
            if (longint'(sp) != w_s0[export_w] || longint'(signed'(si[23:0])) != w_i[export_w])
                $fatal(1, "tb_rx: snapshot registers disagree with the word record");
            // Slot c (counted from slot 0 of word 0) sits at S(c) = a + b c samples.  Word w
            // starts with slot C(w) = sum of nslots before w, at 16 w + s0(w).  a and b are
            // fitted (least squares) over the words N-M..N (from +fit_from, default
            // train_words + 64: the tracking words); the preset is the
            // first grid point at or after sample 0: c* = ceil(-a/b), phase = a + c* b,
            // parity = par(N) xor ((C(N) - c*) mod 2), integral = (b - 1) 2^28.
            if (!$value$plusargs("fit_from=%d", w0)) w0 = twords + 64;
            if (w0 < 0 || w0 > export_w - 16) $fatal(1, "tb_rx: fit window from word %0d is too short", w0);
            M  = export_w - w0;
            cst = 0;
            for (int w = 0; w < w0; w++) cst += w_n[w];
            sc = 0; ss = 0; scc = 0; scs = 0;
            c_n = cst;
            for (longint w = w0; w <= export_w; w++) begin
                real cw, sw;
                cw = real'(c_n);
                sw = 16.0 * real'(w) + real'(w_s0[w]) / real'(ONE);
                sc += cw; ss += sw; scc += cw * cw; scs += cw * sw;
                if (w < export_w) c_n += w_n[w];
            end
            den = real'(M + 1) * scc - sc * sc;
            b   = (real'(M + 1) * scs - sc * ss) / den;
            a   = (ss - b * sc) / real'(M + 1);
            rms = 0;
            c_n = cst;
            for (longint w = w0; w <= export_w; w++) begin
                real r;
                r = 16.0 * real'(w) + real'(w_s0[w]) / real'(ONE) - (a + b * real'(c_n));
                rms += r * r;
                if (w < export_w) c_n += w_n[w];
            end
            rms    = $sqrt(rms / real'(M + 1)) / (2.0 * b);
            // c_n is now C(N)
            c_star = $ceil(-a / b);
            s_pre  = a + c_star * b;
            p0     = longint'(s_pre * real'(ONE));
            if (p0 < 0) p0 = 0;
            pp     = longint'(w_par[export_w]) ^ ((c_n - longint'(c_star)) & 1);
            ip_r   = (b - 1.0) * real'(ONE);
            // the same from word N alone: S = 16 N + s0(N), D = 1 + I(N), n = floor(S/D)
            S  = longint'(export_w) * 16 * ONE + longint'(sp);
            D  = ONE + longint'(signed'(si[23:0]));
            n  = S / D;
            d  = (real'(S - n * D + (longint'(spar[0]) ^ (n & 1)) * D)
                  - real'(p0 + pp * (ONE + longint'(ip_r)))) / real'(D);
            while (d > 1.0)   d -= 2.0;
            while (d <= -1.0) d += 2.0;
            $display("preset_phase = %0d", p0);
            $display("preset_integral = %0d", longint'(ip_r));
            $display("preset_parity = %0d", pp);
            $display("train_words = %0d", twords);
            $display("export_word = %0d", export_w);
            $display("fit_words = %0d", M + 1);
            $display("phase_rms_ui = %.4f", rms);
            $display("single_word_vs_fit_ui = %.4f", d / 2.0);
        end

        if (trace != "") begin
            int fd;
            fd = $fopen(trace, "w");
            if (fd == 0) $fatal(1, "tb_rx: cannot write trace '%s'", trace);
            $fwrite(fd, "# kea_rx per-word trace written by benches/rx/tb_rx.sv\n");
            $fwrite(fd, "# word s0 integ e par nslots mu0 v_sum nsym sym\n");
            $fwrite(fd, "# s0 in 2^-28 sample from sample 16*word; integ, e in 2^-28 sample a slot;\n");
            $fwrite(fd, "# mu0 in 1/64; sym: recovered symbols of the word, first in time first\n");
            for (int w = 0; w < w_s0.size(); w++) begin
                string sy;
                sy = "";
                if (w < s_sym.size())
                    for (int k = 0; k < s_n[w]; k++) sy = {sy, ((s_sym[w] >> k) & 1) ? "1" : "0"};
                $fwrite(fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %s\n", w, w_s0[w], w_i[w], w_e[w],
                        w_par[w], w_n[w], w_mu0[w], (w < v_rec.size()) ? v_rec[w] : 0,
                        (w < s_n.size()) ? s_n[w] : 0, sy);
            end
            $fclose(fd);
        end
        $finish;
    end
endmodule
