// kea_cal: offset calibration of all 14 comparators at once, a trim code each.
module kea_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // first word of CAL: codes to 8, results cleared
    input  logic        active,         // CAL state; low stops the search where it is
    input  logic [11:0] decisions,      // N, decisions a comparator a step
    input  logic [55:0] word_a,         // A comparator i of sample c at [7c+i]
    input  logic [55:0] word_b,
    output logic [55:0] code,           // comparator i of A at [4i+3:4i], B's i at [4(7+i)+3:4(7+i)]
    output logic        done,
    output logic        fifth,          // the fifth block was run
    output logic [13:0] fail            // comparators still biased at their end code
);
    // The capture shows a trim change in the second word register after it (the
    // first one is mixed), so two words are skipped for the pipeline and two more for
    // the comparators and the T/H to settle.
    localparam logic [2:0] SETTLE_WORDS = 3'd4;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;
    phase_t      phase;
    logic [2:0]  step_n;       // 0..3 search, 4 the end-code block
    logic [2:0]  settle;
    logic [9:0]  words;
    logic signed [12:0] lead [14];   // ones minus zeros, halved

    // words a step: N rounded up to whole words, at least one
    logic [9:0] block_words;
    always_comb begin
        block_words = 10'((13'(decisions) + 13'd7) >> 3);
        if (block_words == 10'd0) block_words = 10'd1;
    end

    // ones minus 4 in this word's 8 decisions, per comparator
    logic signed [12:0] word_lead [14];
    always_comb
        for (int i = 0; i < 7; i++) begin
            logic [3:0] ones_a, ones_b;
            ones_a = 4'd0;
            ones_b = 4'd0;
            for (int c = 0; c < 8; c++) begin
                ones_a = ones_a + {3'd0, word_a[7*c + i]};
                ones_b = ones_b + {3'd0, word_b[7*c + i]};
            end
            word_lead[i]     = $signed(13'(ones_a)) - 13'sd4;
            word_lead[7 + i] = $signed(13'(ones_b)) - 13'sd4;
        end

    // majority at the end of a block: 1 means the threshold is below zero
    logic signed [12:0] lead_next [14];
    logic [13:0]        vote;
    logic               last_word;
    always_comb begin
        last_word = (words + 10'd1 >= block_words);
        for (int i = 0; i < 14; i++) begin
            lead_next[i] = lead[i] + word_lead[i];
            vote[i]      = !lead_next[i][12] && (|lead_next[i][11:0]);
        end
    end

    // comparators at an end code after the search
    logic [13:0] at_end;
    always_comb
        for (int i = 0; i < 14; i++)
            at_end[i] = (code[4*i +: 4] == 4'd0) || (code[4*i +: 4] == 4'd15);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase  <= IDLE;
            step_n <= 3'd0;
            settle <= 3'd0;
            words  <= 10'd0;
            code   <= {14{4'd8}};
            done   <= 1'b0;
            fifth  <= 1'b0;
            fail   <= 14'd0;
            for (int i = 0; i < 14; i++) lead[i] <= 13'sd0;
        end else if (start) begin
            phase  <= SETTLE;
            step_n <= 3'd0;
            settle <= 3'd0;
            words  <= 10'd0;
            code   <= {14{4'd8}};
            done   <= 1'b0;
            fifth  <= 1'b0;
            fail   <= 14'd0;
            for (int i = 0; i < 14; i++) lead[i] <= 13'sd0;
        end else if (!active) begin
            phase <= IDLE;
        end else begin
            case (phase)
                SETTLE: begin
                    settle <= settle + 3'd1;
                    if (settle == SETTLE_WORDS - 3'd1) begin
                        phase <= COUNT;
                        words <= 10'd0;
                        for (int i = 0; i < 14; i++) lead[i] <= 13'sd0;
                    end
                end

                COUNT: begin
                    words <= words + 10'd1;
                    for (int i = 0; i < 14; i++) lead[i] <= lead_next[i];
                    if (last_word) begin
                        settle <= 3'd0;
                        phase  <= SETTLE;
                        if (step_n < 3'd4) begin
                            // search: keep the bit on a 1 vote, then try the next one
                            for (int i = 0; i < 14; i++) begin
                                logic [3:0] c, b;
                                b = 4'b1000 >> step_n[1:0];
                                c = vote[i] ? code[4*i +: 4] : code[4*i +: 4] & ~b;
                                code[4*i +: 4] <= c | (b >> 1);
                            end
                            step_n <= step_n + 3'd1;
                            if (step_n == 3'd3) begin
                                // the last bit decided: codes final, end-code block if needed
                                logic [13:0] ends;
                                for (int i = 0; i < 14; i++) begin
                                    logic [3:0] c;
                                    c = vote[i] ? code[4*i +: 4] : code[4*i +: 4] & 4'b1110;
                                    ends[i] = (c == 4'd0) || (c == 4'd15);
                                end
                                if (ends == 14'd0) begin
                                    phase <= IDLE;
                                    done  <= 1'b1;
                                end else
                                    fifth <= 1'b1;
                            end
                        end else begin
                            // end-code block: still biased the same way means out of range
                            for (int i = 0; i < 14; i++)
                                fail[i] <= at_end[i] && (vote[i] == (code[4*i +: 4] == 4'd15));
                            phase <= IDLE;
                            done  <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
endmodule
