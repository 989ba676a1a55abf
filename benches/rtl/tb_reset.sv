// Reset test of kea_rx in Icarus: no output may be unknown after reset release.
`timescale 1ps / 1ps
module tb_reset;
    localparam int HOLD_CYCLES  = 16;      // clk_adc cycles in reset, inputs known
    localparam int CHECK_CYCLES = 16384;   // clk_adc cycles checked after release (2,048 words)

    logic        clk_adc = 1'b0;
    logic        rst_n;                // unknown at power-up until asserted
    logic [6:0]  adc_a   = 7'b0000111;
    logic [6:0]  adc_b   = 7'b0001111;
    logic [5:0]  reg_addr  = 6'h10;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;
    logic [55:0] trim;
    logic        cal, clk_word, locked, cal_fail, lock_fail;
    logic [8:0]  rx_data;
    logic [3:0]  rx_count;
    logic [15:0] reg_rdata;

    kea_rx dut (
        .clk_adc(clk_adc), .rst_n(rst_n), .adc_a(adc_a), .adc_b(adc_b), .trim(trim),
        .cal(cal), .clk_word(clk_word), .rx_data(rx_data), .rx_count(rx_count),
        .locked(locked), .cal_fail(cal_fail), .lock_fail(lock_fail), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata));

    always #500 clk_adc = ~clk_adc;

    // STIMULUS
    // A 1 GBd PRBS7 as 2x-oversampled thermometer codes, levels +-5 with one code of
    // spread at the crossings, so the datapath sees moving data from the first word.
    logic [6:0] lfsr = 7'h7F;
    function automatic logic [6:0] therm(input int ones);
        therm = 7'((8'd1 << ones) - 8'd1);
    endfunction
    always @(posedge clk_adc) begin
        logic bit_now, bit_prev;
        bit_prev = lfsr[6];
        lfsr     = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        bit_now  = lfsr[6];
        adc_a <= bit_now ? therm(6) : therm(1);
        adc_b <= (bit_now == bit_prev) ? (bit_now ? therm(6) : therm(1)) : therm(4);
    end

    // CHECK
    int  cycles = 0;
    int  unknown = 0;
    bit  checking = 1'b0;
    always @(clk_adc) if (checking) begin
        if ($isunknown({trim, cal, clk_word, rx_data, rx_count, locked, cal_fail, lock_fail,
                        reg_rdata})) begin
            if (unknown < 10)
                $display("unknown at %0t ps: trim=%h cal=%b clk_word=%b rx_data=%b rx_count=%b locked=%b cal_fail=%b lock_fail=%b reg_addr=%h reg_rdata=%h",
                         $time, trim, cal, clk_word, rx_data, rx_count, locked, cal_fail,
                         lock_fail, reg_addr, reg_rdata);
            unknown++;
        end
    end
    always @(posedge clk_adc) if (checking) cycles++;

    // REGISTER PORT
    task automatic wr(input logic [5:0] a, input logic [15:0] d);
        @(negedge clk_word);
        reg_addr  <= a;
        reg_wdata <= d;
        reg_we    <= 1'b1;
        @(negedge clk_word);
        reg_we    <= 1'b0;
    endtask

    initial begin
        #100 rst_n = 1'b0;
        repeat (HOLD_CYCLES) @(posedge clk_adc);
        #250 rst_n = 1'b1;
        checking = 1'b1;

        // normal start (run, chk_en), then every address read in turn
        repeat (4) @(posedge clk_word);
        wr(6'h00, 16'h0009);
        while (cycles < CHECK_CYCLES) begin
            @(negedge clk_word);
            reg_addr <= reg_addr + 6'd1;
        end

        @(negedge clk_word);
        reg_addr <= 6'h10;
        @(posedge clk_word);
        #1 $display("final_state = %0d", reg_rdata[2:0]);
        $display("reset_cycles = %0d", HOLD_CYCLES);
        $display("checked_cycles = %0d", cycles);
        $display("unknown_samples = %0d", unknown);
        $finish;
    end
endmodule
