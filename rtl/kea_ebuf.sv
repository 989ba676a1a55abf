// kea_ebuf: 32-symbol elastic buffer from 7-9 recovered symbols a word to 0, 8 or 9 out.
module kea_ebuf (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       in_valid,
    input  logic [8:0] sym,
    input  logic [3:0] nsym,
    output logic [8:0] rx_data,
    output logic [3:0] rx_count,
    output logic       overflow,
    output logic       underflow
);
    logic [31:0] buf_q;
    logic [5:0]  cnt;
    logic        primed;
    logic        none_q;     // the last word emitted none

    logic [40:0] merged;
    logic [5:0]  c1, nout;
    logic [8:0]  mask_in;
    always_comb begin
        mask_in = in_valid ? 9'((10'd1 << nsym) - 10'd1) : 9'd0;
        merged  = {9'd0, buf_q} | ({32'd0, sym & mask_in} << cnt);
        c1      = cnt + (in_valid ? {2'd0, nsym} : 6'd0);
        if (!primed && c1 < 6'd16) nout = 6'd0;
        else if (c1 > 6'd24)       nout = 6'd9;
        else if (c1 >= 6'd8)       nout = 6'd8;
        else                       nout = 6'd0;
    end

    logic [31:0] rest;
    logic [5:0]  left;
    always_comb begin
        rest = 32'(merged >> nout);   // at most 32 symbols stay (c1 <= 41, 9 out above 24)
        left = c1 - nout;             // <= 32
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            buf_q     <= 32'd0;
            cnt       <= 6'd0;
            primed    <= 1'b0;
            rx_data   <= 9'd0;
            rx_count  <= 4'd0;
            overflow  <= 1'b0;
            underflow <= 1'b0;
            none_q    <= 1'b0;
        end else begin
            buf_q    <= rest & ((left == 6'd32) ? 32'hFFFF_FFFF : ((32'd1 << left) - 32'd1));
            cnt      <= left;
            rx_data  <= (nout == 6'd9) ? merged[8:0] : (nout == 6'd8) ? {1'b0, merged[7:0]} : 9'd0;
            rx_count <= nout[3:0];
            if (c1 > 6'd32) overflow <= 1'b1;
            if (c1 >= 6'd16) primed <= 1'b1;
            none_q   <= primed && (nout == 6'd0);
            if (primed && none_q && nout == 6'd0) underflow <= 1'b1;
        end
endmodule
