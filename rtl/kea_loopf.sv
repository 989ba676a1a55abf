// kea_loopf: proportional-integral loop filter, one update a word.
//
//   I' = sat24(I - (v_sum >>> ki))
//   e  = sat24(I' - ((v_sum <<< 8) >>> kp))
// I (the frequency integral) and e (the NCO step offset) are in units of 2^-28 ADC
// sample per interpolant slot; sat24 holds them within +-(2^23 - 1), i.e. +-2^-5.
// The minus signs close the loop: v_sum > 0 (late) shortens the step.
// kp, ki are right shifts from the registers (acquisition or tracking set, chosen by
// the sequencer).  While load is high, I and e hold the integral preset.
module kea_loopf (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic signed [23:0] integ_pre,
    input  logic               in_valid,
    input  logic signed [28:0] v_sum,
    input  logic [4:0]         kp,
    input  logic [4:0]         ki,
    output logic signed [23:0] integ,
    output logic signed [23:0] e
);
    localparam logic signed [39:0] MAXV = 40'sd8388607;
    localparam logic signed [39:0] MINV = -40'sd8388607;

    function automatic logic signed [23:0] sat24(input logic signed [39:0] a);
        if (a > MAXV)      return 24'sd8388607;
        else if (a < MINV) return -24'sd8388607;
        else               return a[23:0];
    endfunction

    logic signed [39:0] vi, vp;
    logic signed [23:0] i_next;
    always_comb begin
        vi     = 40'(v_sum) >>> ki;
        vp     = (40'(v_sum) <<< 8) >>> kp;
        i_next = sat24(40'(integ) - vi);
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
