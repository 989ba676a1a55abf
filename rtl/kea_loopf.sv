// kea_loopf: proportional-integral loop filter, one update a word.
//
//   I' = sat24(I - ((v_sum * norm) >>> ki))
//   e  = sat24(I' - ((v_sum * norm * 16) >>> kp))
// I (the frequency integral) and e (the NCO step offset) are in 2^-28 ADC sample a
// slot; sat24 holds them within +-(2^23 - 1), i.e. +-2^-5.  v_sum > 0 (late) shortens
// the step.  While load is high, I and e hold the integral preset.
module kea_loopf (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic signed [23:0] integ_pre,
    input  logic               in_valid,
    input  logic signed [18:0] v_sum,
    input  logic [7:0]         norm,        // detector gain normalisation, 64 = 1
    input  logic [4:0]         kp,
    input  logic [4:0]         ki,
    output logic signed [23:0] integ,
    output logic signed [23:0] e,
    output logic               geared       // the gains in force are the ones asked for
);
    localparam int GEAR_WORDS = 128;
    localparam int HOLD_WORDS = 32;

    // GEAR SHIFT
    // The integral is held for the first HOLD_WORDS words of a run, so the phase
    // pull-in leaves no frequency error in it.  Wider gains take effect at once.
    // Narrower ones are reached one step every GEAR_WORDS words, kp by one and ki by
    // two, so the loop keeps its damping and the integral settles at each step before
    // the proportional path gets weaker.
    logic [4:0] kp_q, ki_q;
    logic [$clog2(GEAR_WORDS)-1:0] gear_cnt;
    logic       hold;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            kp_q     <= 5'd0;
            ki_q     <= 5'd0;
            gear_cnt <= '0;
            hold     <= 1'b1;
        end else if (load) begin
            kp_q     <= kp;
            ki_q     <= ki;
            gear_cnt <= '0;
            hold     <= 1'b1;
        end else if (in_valid) begin
            gear_cnt <= gear_cnt + 1'b1;
            if (32'(gear_cnt) == HOLD_WORDS - 1) hold <= 1'b0;
            if (kp < kp_q || ki < ki_q) begin
                kp_q     <= kp;
                ki_q     <= ki;
                gear_cnt <= '0;
            end else if (&gear_cnt) begin
                if (kp_q < kp) kp_q <= kp_q + 5'd1;
                if (ki_q + 5'd1 < ki) ki_q <= ki_q + 5'd2;
                else if (ki_q < ki)   ki_q <= ki;
            end
        end

    assign geared = (kp_q == kp) && (ki_q == ki) && !hold;

    // FILTER
    // Two stages, so the loop latency grows by one word.  The first registers the
    // shifted products vi and vp.  The second forms I - vi and I - vi - vp side by side,
    // because e = sat(sat(I - vi) - vp) takes the limit less vp where I - vi saturates.
    localparam logic signed [23:0] MAXV = 24'sd8388607;

    // limit checks on the sign and the bits above bit 22, without a comparator's carry chain
    function automatic logic over(input logic [31:23] a);
        return !a[31] && (|a[30:23]);
    endfunction

    function automatic logic under(input logic signed [31:0] a);
        return a[31] && (!(&a[30:23]) || !(|a[22:0]));
    endfunction

    function automatic logic signed [23:0] sat24(input logic signed [31:0] a);
        if (over(a[31:23]))       return MAXV;
        else if (under(a)) return -MAXV;
        else               return a[23:0];
    endfunction

    // PRODUCT AND SHIFTS
    logic signed [26:0] vn;        // |v_sum| < 2^18, norm < 2^8
    logic signed [26:0] vi;
    logic signed [30:0] vp;
    logic               shifted;
    always_comb vn = 27'(v_sum) * 27'(signed'({1'b0, norm}));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) shifted <= 1'b0;
        else        shifted <= in_valid && !load;

    always_ff @(posedge clk) begin
        vi <= hold ? 27'sd0 : vn >>> ki_q;
        vp <= (31'(vn) <<< 4) >>> kp_q;
    end

    // INTEGRAL AND STEP
    logic signed [31:0] d_i, d_e, hi_e, lo_e, carry;
    logic signed [23:0] i_next, e_next;
    always_comb begin
        d_i    = 32'(integ) - 32'(vi);
        carry  = 32'(({32'(integ) & ~32'(vi)} | {32'(integ) & ~32'(vp)} | {~32'(vi) & ~32'(vp)}) << 1);
        d_e    = (32'(integ) ^ ~32'(vi) ^ ~32'(vp)) + carry + 32'sd2;
        hi_e   = 32'(MAXV) - 32'(vp);
        lo_e   = -32'(MAXV) - 32'(vp);
        i_next = sat24(d_i);
        e_next = over(d_i[31:23]) ? sat24(hi_e) : under(d_i) ? sat24(lo_e) : sat24(d_e);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integ <= 24'sd0;
            e     <= 24'sd0;
        end else if (load) begin
            integ <= integ_pre;
            e     <= integ_pre;
        end else if (shifted) begin
            integ <= i_next;
            e     <= e_next;
        end
endmodule
