// tb_farrow: kea_farrow against its six taps in real arithmetic, end codes and random codes, every mu and strength.
`timescale 1ns / 1ps
module tb_farrow;
    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              in_valid = 1'b0;
    logic [15:0][3:0]  x_in;
    logic [1:0]        precomp;
    logic              step;
    logic [1:0]        sel;
    logic [0:0][5:0]   mu;
    logic [4:0]        nslots;
    logic              par;
    logic              out_valid;
    logic [16:0][5:0]  y;
    logic [6:0]        slope;
    logic [4:0]        out_n;
    logic              out_par;

    kea_farrow dut (.*);

    always #4 clk = ~clk;

    // codes of the words driven, newest last
    int unsigned words [$];
    typedef struct packed {
        logic [23:0][2:0] u;     // u[i - 3]
        logic [1:0]       sel;
        logic [5:0]       mu6;
        logic [1:0]       k;
    } rec_t;
    rec_t pending [$];

    int checks = 0, failed = 0, end_checks = 0, ymax = 0, ymin = 0;
    real errmax = 0.0;

    function automatic int code_of(input logic [15:0][3:0] x, input int j);
        return (int'($signed(x[j])) + 7) / 2;
    endfunction

    // y in 1/2 level from the exact taps
    function automatic real reference(input rec_t r, input int j);
        real mu, t, a, c, yu;
        int m, u [24];
        for (int i = 0; i < 24; i++) u[i] = int'(r.u[i]);
        mu = real'(r.mu6) / 64.0;
        t  = mu - 0.5;
        a  = mu * (1.0 - mu) / 2.0;
        c  = real'(r.k) / 16.0;
        m  = j + int'(r.sel) - 1 + 3;      // index of u[m]
        yu = (u[m] + u[m + 1]) / 2.0
           + (1.0 + 3.0 * c) * t * (u[m + 1] - u[m])
           + (-(1.0 + 3.0 * c) * a - c / 2.0) * (u[m - 1] + u[m + 2] - u[m] - u[m + 1])
           - c * t * (u[m + 2] - u[m - 1])
           + c * a * (u[m - 2] + u[m + 3] - u[m] - u[m + 1]);
        return 4.0 * yu - 14.0;
    endfunction

    logic [15:0][3:0] prev1, prev2;
    always @(posedge clk) begin
        if (out_valid && pending.size() > 0) begin
            rec_t r;
            bit   ends;
            r = pending.pop_front();
            for (int j = 0; j < 17; j++) begin
                real ref_y, err;
                int  yv;
                yv    = int'($signed(y[j]));
                ref_y = reference(r, j);
                err   = real'(yv) - ref_y;
                if (err < 0.0) err = -err;
                if (err > errmax) errmax = err;
                if (yv > ymax) ymax = yv;
                if (yv < ymin) ymin = yv;
                checks++;
                // rounding of the taps to 1/256 code and of y to 1/2 level
                if (err > 1.0) begin
                    failed++;
                    if (failed <= 5)
                        $display("  slot %0d sel %0d mu6 %0d k %0d: y %0d, %.3f expected", j, r.sel, r.mu6, r.k,
                                 yv, ref_y);
                end
                ends = 1'b1;
                for (int i = -2; i <= 3; i++)
                    if (r.u[j + int'(r.sel) + 2 + i] != 3'd0 && r.u[j + int'(r.sel) + 2 + i] != 3'd7) ends = 1'b0;
                if (ends && r.k == 3 && r.mu6 == 32) end_checks++;
            end
        end
        if (step) begin
            rec_t r;
            for (int i = 0; i < 3; i++)  r.u[i] = 3'(code_of(prev2, 13 + i));
            for (int i = 0; i < 16; i++) r.u[3 + i] = 3'(code_of(prev1, i));
            for (int i = 0; i < 5; i++)  r.u[19 + i] = 3'(code_of(x_in, i));
            r.sel = sel;
            r.mu6 = mu[0];
            r.k   = precomp;
            pending.push_back(r);
        end
    end

    // x_in is sampled at the rising edge, so words change on the falling one
    task automatic drive(input logic [15:0][3:0] w, input int s, input int m6, input int k);
        @(negedge clk);
        prev2    = prev1;
        prev1    = x_in;
        x_in     = w;
        sel      = 2'(s);
        mu[0]    = 6'(m6);
        precomp  = 2'(k);
        in_valid = 1'b1;
    endtask

    function automatic logic [15:0][3:0] end_word(input int shift);
        logic [15:0][3:0] w;
        for (int i = 0; i < 16; i++) w[i] = (((i + shift) / 2) % 2 == 0) ? 4'sd7 : -4'sd7;
        return w;
    endfunction

    initial begin
        void'($urandom(5));
        x_in = {16{4'b1001}}; prev1 = x_in; prev2 = x_in; sel = 2'd1; mu[0] = 6'd0; precomp = 2'd0; nslots = 5'd17; par = 1'b0;
        #20 rst_n = 1'b1;
        for (int k = 0; k < 4; k++)
            for (int m6 = 0; m6 < 64; m6++)
                for (int s = 0; s < 3; s++) begin
                    // 1010 at two samples a UI, every alignment
                    for (int a = 0; a < 4; a++) drive(end_word(a), s, m6, k);
                    // random codes
                    for (int n = 0; n < 2; n++) begin
                        logic [15:0][3:0] w;
                        for (int i = 0; i < 16; i++) w[i] = 4'(2 * int'($urandom % 8) - 7);
                        drive(w, s, m6, k);
                    end
                end
        for (int n = 0; n < 3; n++) drive(end_word(0), 1, 32, 3);
        @(negedge clk);
        in_valid = 1'b0;
        repeat (4) @(posedge clk);
        $display("checks = %0d", checks);
        $display("failed = %0d", failed);
        $display("end_code_checks = %0d", end_checks);
        $display("y_range = %0d %0d", ymin, ymax);
        $display("err_max = %.3f", errmax);
        $finish;
    end
endmodule
