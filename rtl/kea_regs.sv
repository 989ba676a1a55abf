// kea_regs: register block and NCO snapshot, clk_word domain, read combinationally.
module kea_regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [5:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_we,
    output logic [15:0]        reg_rdata,
    // control
    output logic               run,
    output logic [1:0]         mode,
    output logic               chk_en,
    output logic               prbs31,
    output logic               trim_ovr_en,
    output logic [4:0]         kp_acq, ki_acq, kp_trk, ki_trk,
    output logic [15:0]        train_words,
    output logic [31:0]        check_len,
    output logic [28:0]        phase_pre,
    output logic signed [23:0] integ_pre,
    output logic               parity_pre,
    output logic [55:0]        trim_ovr,
    output logic [15:0]        lock_thr,
    output logic [15:0]        min_trans,
    output logic [1:0]         precomp,     // strength in force, 0 when CTRL[5] is set
    output logic [7:0]         det_norm,
    output logic [15:0]        norm_target,
    input  logic [7:0]         norm,
    input  logic               norm_first,
    input  logic               norm_final,
    // status
    input  logic [2:0]         state,
    input  logic               sof_found,
    input  logic               locked,
    input  logic               cal_fail,
    input  logic               lock_fail,
    input  logic               eb_overflow,
    input  logic               eb_underflow,
    input  logic               check_done,
    input  logic [31:0]        errors,
    input  logic [31:0]        bits,
    input  logic [31:0]        word,
    input  logic [28:0]        s0,
    input  logic signed [23:0] integ,
    input  logic               par,
    input  logic               nco_step,
    // sequencer, CAL and checker
    output logic [11:0]        cal_n,
    output logic [15:0]        cal_timeout,
    output logic [15:0]        acq_min,
    output logic [15:0]        acq_timeout,
    output logic [15:0]        acq_thr,
    output logic [15:0]        trk_timeout,
    output logic [15:0]        loss_thr,
    output logic [15:0]        sync_timeout,
    input  logic               cal_done,
    input  logic               cal_timed_out,
    input  logic               cal_fifth,
    input  logic [13:0]        cal_fail_mask,
    input  logic [55:0]        cal_code,
    input  logic               lost_once,
    input  logic               chk_framed,
    input  logic               sync_fail,
    input  logic [7:0]         acq_restarts,
    input  logic [15:0]        lock_words,
    input  logic [15:0]        reseeds
);
    // snapshot of the NCO state at NCO word snap_word
    logic        snap_valid;
    logic [28:0] snap_s0;
    logic [23:0] snap_i;
    logic        snap_par;
    logic [15:0] snap_word;   // register 0x0F
    logic        uncomp;      // CTRL[5]
    logic [1:0]  strength;    // register 0x2B

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run          <= 1'b0;
            mode         <= 2'd0;
            chk_en       <= 1'b1;
            prbs31       <= 1'b0;
            trim_ovr_en  <= 1'b0;
            uncomp       <= 1'b0;
            kp_acq       <= 5'd1;
            ki_acq       <= 5'd2;
            kp_trk       <= 5'd6;
            ki_trk       <= 5'd12;
            train_words  <= 16'd128;
            check_len    <= 32'd0;
            phase_pre    <= 29'd0;
            integ_pre    <= 24'sd0;
            parity_pre   <= 1'b0;
            trim_ovr     <= {14{4'b1000}};
            snap_word    <= 16'hFFFF;
            lock_thr     <= 16'd12288;
            min_trans    <= 16'd16;
            cal_n        <= 12'd256;
            cal_timeout  <= 16'd256;
            acq_min      <= 16'd32;
            acq_timeout  <= 16'd512;
            acq_thr      <= 16'd16384;
            trk_timeout  <= 16'd256;
            loss_thr     <= 16'd16384;
            sync_timeout <= 16'd256;
        end else if (reg_we) begin
            case (reg_addr)
                6'h00: begin
                    run         <= reg_wdata[0];
                    mode        <= reg_wdata[2:1];
                    chk_en      <= reg_wdata[3];
                    prbs31      <= reg_wdata[4];
                    uncomp      <= reg_wdata[5];
                    trim_ovr_en <= reg_wdata[7];
                end
                6'h01: begin kp_acq <= reg_wdata[4:0]; ki_acq <= reg_wdata[12:8]; end
                6'h02: begin kp_trk <= reg_wdata[4:0]; ki_trk <= reg_wdata[12:8]; end
                6'h03: train_words        <= reg_wdata;
                6'h04: check_len[15:0]    <= reg_wdata;
                6'h05: check_len[31:16]   <= reg_wdata;
                6'h06: phase_pre[15:0]    <= reg_wdata;
                6'h07: phase_pre[28:16]   <= reg_wdata[12:0];
                6'h08: integ_pre[15:0]    <= reg_wdata;
                6'h09: integ_pre[23:16]   <= reg_wdata[7:0];
                6'h0A: parity_pre         <= reg_wdata[0];
                6'h0B: trim_ovr[15:0]     <= reg_wdata;
                6'h0C: trim_ovr[31:16]    <= reg_wdata;
                6'h0D: trim_ovr[47:32]    <= reg_wdata;
                6'h0E: trim_ovr[55:48]    <= reg_wdata[7:0];
                6'h0F: snap_word          <= reg_wdata;
                6'h1B: lock_thr           <= reg_wdata;
                6'h1C: min_trans          <= reg_wdata;
                6'h1D: cal_n              <= reg_wdata[11:0];
                6'h1E: cal_timeout        <= reg_wdata;
                6'h1F: acq_min            <= reg_wdata;
                6'h20: acq_timeout        <= reg_wdata;
                6'h21: acq_thr            <= reg_wdata;
                6'h22: trk_timeout        <= reg_wdata;
                6'h23: loss_thr           <= reg_wdata;
                6'h24: sync_timeout       <= reg_wdata;
                default: ;
            endcase
        end

    // TIMING LOOP (0x28-0x2F)
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            det_norm    <= 8'd16;
            norm_target <= 16'd800;
            strength    <= 2'd2;
        end else if (reg_we) begin
            if (reg_addr == 6'h28) det_norm    <= reg_wdata[7:0];
            if (reg_addr == 6'h29) norm_target <= reg_wdata;
            if (reg_addr == 6'h2B) strength    <= reg_wdata[1:0];
        end
    assign precomp = uncomp ? 2'd0 : strength;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            snap_valid <= 1'b0;
            snap_s0    <= 29'd0;
            snap_i     <= 24'd0;
            snap_par   <= 1'b0;
        end else if (nco_step && word[15:0] == snap_word && word[31:16] == 16'd0) begin
            snap_valid <= 1'b1;
            snap_s0    <= s0;
            snap_i     <= integ;
            snap_par   <= par;
        end

    // first comparator that failed CAL, 15 for none
    logic [3:0] cal_index;
    always_comb begin
        cal_index = 4'd15;
        for (int i = 13; i >= 0; i--)
            if (cal_fail_mask[i]) cal_index = 4'(i);
    end

    always_comb begin
        case (reg_addr)
            6'h00: reg_rdata = {8'd0, trim_ovr_en, 1'b0, uncomp, prbs31, chk_en, mode, run};
            6'h01: reg_rdata = {3'd0, ki_acq, 3'd0, kp_acq};
            6'h02: reg_rdata = {3'd0, ki_trk, 3'd0, kp_trk};
            6'h03: reg_rdata = train_words;
            6'h04: reg_rdata = check_len[15:0];
            6'h05: reg_rdata = check_len[31:16];
            6'h06: reg_rdata = phase_pre[15:0];
            6'h07: reg_rdata = {3'd0, phase_pre[28:16]};
            6'h08: reg_rdata = integ_pre[15:0];
            6'h09: reg_rdata = {8'd0, integ_pre[23:16]};
            6'h0A: reg_rdata = {15'd0, parity_pre};
            6'h0B: reg_rdata = trim_ovr[15:0];
            6'h0C: reg_rdata = trim_ovr[31:16];
            6'h0D: reg_rdata = trim_ovr[47:32];
            6'h0E: reg_rdata = {8'd0, trim_ovr[55:48]};
            6'h0F: reg_rdata = snap_word;
            6'h10: reg_rdata = {5'd0, snap_valid, check_done, eb_underflow, eb_overflow,
                                lock_fail, cal_fail, locked, sof_found, state};
            6'h11: reg_rdata = errors[15:0];
            6'h12: reg_rdata = errors[31:16];
            6'h13: reg_rdata = bits[15:0];
            6'h14: reg_rdata = bits[31:16];
            6'h15: reg_rdata = snap_s0[15:0];
            6'h16: reg_rdata = {3'd0, snap_s0[28:16]};
            6'h17: reg_rdata = snap_i[15:0];
            6'h18: reg_rdata = {8'd0, snap_i[23:16]};
            6'h19: reg_rdata = {15'd0, snap_par};
            6'h1A: reg_rdata = word[15:0];
            6'h1D: reg_rdata = {4'd0, cal_n};
            6'h1E: reg_rdata = cal_timeout;
            6'h1F: reg_rdata = acq_min;
            6'h20: reg_rdata = acq_timeout;
            6'h21: reg_rdata = acq_thr;
            6'h22: reg_rdata = trk_timeout;
            6'h23: reg_rdata = loss_thr;
            6'h24: reg_rdata = sync_timeout;
            6'h25: reg_rdata = {8'd0, cal_index, cal_fifth, cal_timed_out, cal_fail, cal_done};
            6'h26: reg_rdata = {2'd0, cal_fail_mask};
            6'h27: reg_rdata = {acq_restarts, 2'd0, sync_fail, chk_framed, lost_once, state};
            6'h30: reg_rdata = cal_code[15:0];
            6'h31: reg_rdata = cal_code[31:16];
            6'h32: reg_rdata = cal_code[47:32];
            6'h33: reg_rdata = {8'd0, cal_code[55:48]};
            6'h34: reg_rdata = reseeds;
            6'h35: reg_rdata = lock_words;
            6'h1B: reg_rdata = lock_thr;
            6'h1C: reg_rdata = min_trans;
            6'h28: reg_rdata = {8'd0, det_norm};
            6'h29: reg_rdata = norm_target;
            6'h2A: reg_rdata = {6'd0, norm_final, norm_first, norm};
            6'h2B: reg_rdata = {14'd0, strength};
            default: reg_rdata = 16'd0;
        endcase
    end
endmodule
