// kea_clkgate onto the kit's latch-based clock gate (techmap file of flow/synth.tcl).
module kea_clkgate (input clk, input enable, output gclk);
    sg13g2_lgcp_1 _TECHMAP_REPLACE_ (.CLK(clk), .GATE(enable), .GCLK(gclk));
endmodule
