// kea_norm: detector gain normalisation, measured on the signal and then frozen.
//
// The Gardner detector's slope at lock follows the symbols' swing |y[k] - y[k-2]| times
// the interpolant's slope at the mid slots, which kea_farrow sums.  Over a window of W
// words the sums A (swing) and B (slope) give
//     norm = target * (8 W)^2 / (A B),   64 = 1, within 1..255
// That holds only once the mid slots sit on the crossings, so it is measured over 32
// words, 32 words after the tracking gains are asked for, and kept until the loop is
// loaded again.  Acquisition takes its norm from the ADC levels, which do not depend on
// the phase: A' = sum of |x[n] - x[n-2]| and B' = sum of |x[n] - x[n-1]| over 8 words,
// 8 words after the loop starts, with norm = target * 2^12 / (A' B'), about half the
// kept norm on the links of tests/cases.  Until then the norm is init, and target 0
// keeps init throughout.
module kea_norm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,        // loop presets loaded: measure again
    input  logic        settled,     // tracking gains asked for
    input  logic        x_valid,
    input  logic [15:0][3:0] x,      // ADC levels
    input  logic        in_valid,
    input  logic [9:0]  swing,
    input  logic [6:0]  slope,
    input  logic [7:0]  init,
    input  logic [15:0] target,
    output logic [7:0]  norm,
    output logic        first,       // the acquisition norm is in force
    output logic        final_norm   // the kept norm is in force
);
    localparam int FIRST_WORDS = 8;
    localparam int FINAL_WORDS = 32;
    localparam int SKIP_WORDS  = 8;
    localparam int SETTLE_WORDS = 32;

    typedef enum logic [2:0] {
        WAIT_FIRST, SUM_FIRST, WAIT_SETTLED, SUM_FINAL, MULTIPLY, DIVIDE, DONE
    } stage_t;
    stage_t stage;

    logic [14:0] sum_a;              // at most 32 * 540
    logic [10:0] sum_b;              // at most 32 * 63
    logic [5:0]  words;
    logic [3:0]  bit_n;
    logic [25:0] product;
    logic [32:0] rem;                // target << 16 at most
    logic [7:0]  quot;
    logic        in_final;
    logic [7:0]  measured;

    // LEVEL SUMS of a word, for the acquisition window
    logic signed [3:0] x1, x2;       // x[-1], x[-2]
    logic [7:0]        raw_a, raw_b;
    logic              raw_valid;
    always_ff @(posedge clk) begin
        logic signed [3:0] xs [18];
        logic [4:0]        da [16], db [16];
        logic [5:0]        pa [8], pb [8];
        logic [6:0]        qa [4], qb [4];
        xs[0] = x2;
        xs[1] = x1;
        for (int n = 0; n < 16; n++) xs[n + 2] = signed'(x[n]);
        for (int n = 0; n < 16; n++) begin
            logic signed [4:0] d2, d1;
            d2    = 5'(xs[n + 2]) - 5'(xs[n]);
            d1    = 5'(xs[n + 2]) - 5'(xs[n + 1]);
            da[n] = d2[4] ? -d2 : d2;
            db[n] = d1[4] ? -d1 : d1;
        end
        for (int i = 0; i < 8; i++) begin
            pa[i] = 6'(da[2*i]) + 6'(da[2*i + 1]);
            pb[i] = 6'(db[2*i]) + 6'(db[2*i + 1]);
        end
        for (int i = 0; i < 4; i++) begin
            qa[i] = 7'(pa[2*i]) + 7'(pa[2*i + 1]);
            qb[i] = 7'(pb[2*i]) + 7'(pb[2*i + 1]);
        end
        raw_a <= (8'(qa[0]) + 8'(qa[1])) + (8'(qa[2]) + 8'(qa[3]));
        raw_b <= (8'(qb[0]) + 8'(qb[1])) + (8'(qb[2]) + 8'(qb[3]));
        if (x_valid) begin
            x1 <= signed'(x[15]);
            x2 <= signed'(x[14]);
        end
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) raw_valid <= 1'b0;
        else        raw_valid <= x_valid;

    // A window is dropped when A is below 2 levels a sample (4 half-levels a symbol) on
    // average, as on a silent line, where noise alone would set the norm to its limit.
    wire [5:0]  win_words = in_final ? 6'(FINAL_WORDS) : 6'(FIRST_WORDS);
    wire [14:0] min_a     = in_final ? 15'(FINAL_WORDS * 32) : 15'(FIRST_WORDS * 32);
    wire [33:0] dsub      = {8'd0, product} << bit_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            stage      <= WAIT_FIRST;
            sum_a      <= '0;
            sum_b      <= '0;
            words      <= '0;
            bit_n      <= '0;
            product    <= '0;
            rem        <= '0;
            quot       <= '0;
            in_final   <= 1'b0;
            measured   <= 8'd64;
            first      <= 1'b0;
            final_norm <= 1'b0;
        end else if (load) begin
            stage      <= WAIT_FIRST;
            words      <= '0;
            in_final   <= 1'b0;
            first      <= 1'b0;
            final_norm <= 1'b0;
        end else begin
            case (stage)
                WAIT_FIRST: begin
                    // the words in the pipeline as the loop starts are from before it
                    sum_a <= '0;
                    sum_b <= '0;
                    if (in_valid) words <= words + 6'd1;
                    if (words == 6'(SKIP_WORDS)) begin
                        words <= '0;
                        stage <= SUM_FIRST;
                    end
                end
                WAIT_SETTLED: begin
                    // one settling window of the tracking gains before the second window
                    sum_a <= '0;
                    sum_b <= '0;
                    if (!settled) words <= '0;
                    else if (in_valid) words <= words + 6'd1;
                    if (words == 6'(SETTLE_WORDS)) begin
                        words <= '0;
                        stage <= SUM_FINAL;
                    end
                end
                SUM_FIRST, SUM_FINAL:
                    if (in_final ? in_valid : raw_valid) begin
                        sum_a <= sum_a + (in_final ? 15'(swing) : 15'(raw_a));
                        sum_b <= sum_b + (in_final ? 11'(slope) : 11'(raw_b));
                        words <= words + 6'd1;
                        if (words + 6'd1 == win_words) begin
                            stage   <= MULTIPLY;
                            bit_n   <= '0;
                            product <= '0;
                        end
                    end
                MULTIPLY: begin
                    // shift and add, one bit of B a cycle
                    if (sum_a < min_a) begin
                        if (in_final) stage <= WAIT_SETTLED;
                        else          stage <= WAIT_FIRST;
                        words <= '0;
                    end else begin
                        if (sum_b[bit_n]) product <= product + (26'(sum_a) << bit_n);
                        bit_n <= bit_n + 4'd1;
                        if (bit_n == 4'd10) begin
                            stage <= DIVIDE;
                            bit_n <= 4'd8;
                            rem   <= in_final ? {1'b0, target, 16'd0} : {5'd0, target, 12'd0};
                            quot  <= '0;
                        end
                    end
                end
                DIVIDE: begin
                    // restoring division, the quotient held to 8 bits
                    if (bit_n == 4'd8) begin
                        if (product == '0 || {1'b0, rem} >= dsub) begin
                            quot  <= 8'd255;
                            bit_n <= 4'd15;
                        end else bit_n <= 4'd7;
                    end else if (bit_n == 4'd15) begin
                        measured <= (quot == 8'd0) ? 8'd1 : quot;
                        if (in_final) begin
                            final_norm <= 1'b1;
                            stage      <= DONE;
                        end else begin
                            first    <= 1'b1;
                            in_final <= 1'b1;
                            words    <= '0;
                            stage    <= WAIT_SETTLED;
                        end
                    end else begin
                        if ({1'b0, rem} >= dsub) begin
                            rem         <= 33'({1'b0, rem} - dsub);
                            quot[bit_n[2:0]] <= 1'b1;
                        end
                        bit_n <= (bit_n == 4'd0) ? 4'd15 : bit_n - 4'd1;
                    end
                end
                default: ;
            endcase
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) norm <= 8'd16;
        else        norm <= (target == '0 || !(first || final_norm)) ? init : measured;
endmodule
