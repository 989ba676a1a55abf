// kea_capture: capture of both ADC interleaves, 1:8 deserialiser and clk_word divider.
module kea_capture (
    input  logic        clk_adc,
    input  logic        rst_n,       // asynchronous assert
    input  logic [6:0]  adc_a,       // interleave A thermometer
    input  logic [6:0]  adc_b,       // interleave B thermometer
    input  logic        go,          // clk_word domain: the datapath runs
    output logic        clk_word,    // clk_adc / 8, a register output
    output logic        rst_word_n,  // reset, released synchronously to clk_word
    output logic        word_valid,  // word_a/word_b hold a word of the run
    output logic [55:0] word_a,      // A sample c at [7c+6:7c]
    output logic [55:0] word_b       // B sample c at [7c+6:7c]
);
    // Every clk_adc path below is a full cycle with at most one gate. Registers written
    // on a falling edge are rising-edge flops on the inverted clock, as the library has
    // no falling-edge flop.

    // RESET RELEASE, CLK_ADC
    logic rs_adc, rst_adc_n;
    always_ff @(posedge clk_adc or negedge rst_n)
        if (!rst_n) {rst_adc_n, rs_adc} <= 2'b00;
        else        {rst_adc_n, rs_adc} <= {rs_adc, 1'b1};

    // DIVIDER
    // One-hot ring, phase[c] high in cycle c of the word, held at cycle 0 until the
    // reset release has passed the synchroniser. It has no self-correction, as the
    // decode would not fit the cycle at the slow library: reset sets its state.
    logic [7:0] phase;
    logic       word_clock;
    always_ff @(posedge clk_adc or negedge rst_adc_n)
        if (!rst_adc_n) phase <= 8'b0000_0001;
        else            phase <= {phase[6:0], phase[7]};

    // clk_word high in cycles 4 to 7
    always_ff @(posedge clk_adc or negedge rst_n)
        if (!rst_n) word_clock <= 1'b0;
        else        word_clock <= |phase[6:3];
    assign clk_word = word_clock;

    // CLOCK GATES
    // A gate's enable is taken at the rising edge that opens its pulse. A's word register
    // loads at the falling edge of cycle 0, B's at the rising edge that ends cycle 0.
    logic clk_load_a, clk_load_b;
    kea_clkgate u_gate_a (.clk(clk_adc), .enable(phase[7]), .gclk(clk_load_a));
    kea_clkgate u_gate_b (.clk(clk_adc), .enable(phase[0]), .gclk(clk_load_b));

    // INTERLEAVE A, FALLING EDGE
    logic [55:0] shift_a, load_a;
    always_ff @(negedge clk_adc)
        shift_a <= {adc_a, shift_a[55:7]};
    always_ff @(negedge clk_load_a)
        load_a <= shift_a;

    // INTERLEAVE B, RISING EDGE
    logic [55:0] shift_b, load_b;
    always_ff @(posedge clk_adc)
        shift_b <= {adc_b, shift_b[55:7]};
    always_ff @(posedge clk_load_b)
        load_b <= shift_b;

    // RESET RELEASE, CLK_WORD
    logic [1:0] rs_word;
    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) rs_word <= 2'b00;
        else        rs_word <= {rs_word[0], 1'b1};
    assign rst_word_n = rs_word[1];

    // CROSSING
    // load_a and load_b are stable from 3 ns before to 4.5 ns after the clk_word edge.
    always_ff @(posedge clk_word) begin
        word_a <= load_a;
        word_b <= load_b;
    end
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) word_valid <= 1'b0;
        else             word_valid <= go;
endmodule
