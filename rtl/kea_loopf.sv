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
    localparam logic signed [39:0] MAXV = 40'sd8388607;
    localparam logic signed [39:0] MINV = -40'sd8388607;

    function automatic logic signed [23:0] sat24(input logic signed [39:0] a);
        if (a > MAXV)      return 24'sd8388607;
        else if (a < MINV) return -24'sd8388607;
        else               return a[23:0];
    endfunction

    logic signed [28:0] vn;
    logic signed [39:0] vi, vp;
    logic signed [23:0] i_next;
    always_comb begin
        vn     = 29'(v_sum) * 29'(signed'({1'b0, norm}));
        vi     = 40'(vn) >>> ki_q;
        vp     = (40'(vn) <<< 4) >>> kp_q;
        i_next = hold ? integ : sat24(40'(integ) - vi);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integ <= 24'sd0;
            e     <= 24'sd0;
        end else if (load) begin
            integ <= integ_pre;
            e     <= integ_pre;
        end else if (in_valid) begin
            integ <= i_next;
            e     <= sat24(40'(i_next) - vp);
        end
endmodule
