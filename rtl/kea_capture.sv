// kea_capture: capture of both ADC interleaves at clk_adc and 1:8 deserialiser into
// the clk_word domain.
//
// Sample order in time: A's sample c, then B's sample c half a clk_adc period later,
// x[2c] = A_c, x[2c+1] = B_c.  adc_a is captured on the falling edge of clk_adc, adc_b
// on the rising edge.  cnt is the clk_adc count within a word; the A sample taken at
// the falling edge while cnt = c and the B sample taken at the next rising edge (cnt
// was c before it) are sample pair c of the word.
//
// Word timing (clk_adc cycles, t0 = the rising edge where cnt goes 7 -> 0):
//   wa (falling-edge register) loads at t0 + 0.5, wb (rising-edge register) at t0 + 1;
//   clk_word = cnt[2] rises at t0 + 4, so both are stable 3 ns before and 4.5 ns after
//   the clk_word edge that takes them.
module kea_capture (
    input  logic        clk_adc,
    input  logic        rst_n,       // asynchronous assert
    input  logic [6:0]  adc_a,       // interleave A thermometer
    input  logic [6:0]  adc_b,       // interleave B thermometer
    input  logic        go,          // clk_word domain: the datapath runs
    output logic        clk_word,    // clk_adc / 8
    output logic        rst_word_n,  // reset, released synchronously to clk_word
    output logic        word_valid,  // word_a/word_b hold a word of the run
    output logic [55:0] word_a,      // A sample c at [7c+6:7c]
    output logic [55:0] word_b       // B sample c at [7c+6:7c]
);
    // reset release synchronised to clk_adc
    logic [1:0] rs_adc;
    always_ff @(posedge clk_adc or negedge rst_n)
        if (!rst_n) rs_adc <= 2'b00;
        else        rs_adc <= {rs_adc[0], 1'b1};

    // divider: clk_word is a register output, low during reset
    logic [2:0] cnt;
    always_ff @(posedge clk_adc or negedge rst_n)
        if (!rst_n)         cnt <= 3'd0;
        else if (rs_adc[1]) cnt <= cnt + 3'd1;
    assign clk_word = cnt[2];

    // interleave A: falling-edge shift register and word register
    logic [55:0] sa, wa;
    always_ff @(negedge clk_adc) begin
        sa <= {adc_a, sa[55:7]};
        if (cnt == 3'd0) wa <= sa;
    end

    // interleave B: rising-edge shift register and word register
    logic [55:0] sb, wb;
    always_ff @(posedge clk_adc) begin
        sb <= {adc_b, sb[55:7]};
        if (cnt == 3'd0) wb <= sb;
    end

    // reset release synchronised to clk_word
    logic [1:0] rs_word;
    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) rs_word <= 2'b00;
        else        rs_word <= {rs_word[0], 1'b1};
    assign rst_word_n = rs_word[1];

    always_ff @(posedge clk_word) begin
        word_a <= wa;
        word_b <= wb;
    end
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) word_valid <= 1'b0;
        else             word_valid <= go;
endmodule
