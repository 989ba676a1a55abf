// kea_clkgate: latch-based clock gate, gclk pulses with clk in the cycles where enable was high before the rising edge.
module kea_clkgate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
    // Synthesis maps this module onto the kit's sg13g2_lgcp_1 (flow/clkgate_map.v).
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;
endmodule
