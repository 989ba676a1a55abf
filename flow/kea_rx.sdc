# COMPARATOR CLOCK-TO-Q
# Decision time of kea_cmp after its strobe, from the cmp bench on the drawn cell: 111 ps
# at ff (200 mV, minimum) and 531 ps at ss (2 mV, maximum). A's comparators fire on c180d's
# rising edge and B's on c0d's, which comes with c180d's fall. clk_adc is c180d through
# kea_clkdly, so each strobe leads its clk_adc edge by the capture delay, and the input
# delays are the clock-to-q less that delay. The capture delay is taken at the corner of
# each bound (clkbuf bench: 516 ps at ss, the shorter edge, and 279 ps at ff, the longer),
# which makes the minimum negative.
set cmp_tcq_min 0.111
set cmp_tcq_max 0.531
set capture_delay_ff 0.279
set capture_delay_ss 0.516
set adc_delay_min [expr {$cmp_tcq_min - $capture_delay_ff}]
set adc_delay_max [expr {$cmp_tcq_max - $capture_delay_ss}]

# CLOCKS
create_clock -name clk_adc -period 1.0 [get_ports clk_adc]

# clk_word: clk_adc / 8 from its own register, rising at the start of cycle 4 of a word
set word_clock_pin [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
create_generated_clock -name clk_word -source [get_ports clk_adc] -edges {9 17 25} $word_clock_pin

# The word registers' gated clocks pulse once a word: A's in cycle 0 (its registers
# load on the falling edge through an inverter), B's in cycle 1.
create_generated_clock -name clk_load_a -source [get_ports clk_adc] -edges {1 2 17} \
    [get_pins u_cap.u_gate_a/GCLK]
create_generated_clock -name clk_load_b -source [get_ports clk_adc] -edges {3 4 19} \
    [get_pins u_cap.u_gate_b/GCLK]

# No clock tree yet: the clocks are ideal, and every clock pin sees the transition
# the tree is to deliver.
set_clock_transition 0.15 [all_clocks]

# ADC INPUTS
set_input_delay -clock clk_adc -max $adc_delay_max [get_ports {adc_a[*]}]
set_input_delay -clock clk_adc -min $adc_delay_min [get_ports {adc_a[*]}]
set_input_delay -clock clk_adc -clock_fall -max $adc_delay_max [get_ports {adc_b[*]}]
set_input_delay -clock clk_adc -clock_fall -min $adc_delay_min [get_ports {adc_b[*]}]

# REGISTER PORT AND OUTPUTS
# The register port is driven on clk_word's falling edge and read on its rising edge,
# as the harness does. rst_n is asynchronous and released through synchronisers.
set_input_delay -clock clk_word 4.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay -clock clk_word 0.0 [get_ports {trim[*] cal rx_data[*] rx_count[*] locked cal_fail lock_fail reg_rdata[*]}]
set_input_delay -clock clk_adc 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_output_delay -clock clk_word 0.0 [get_ports clk_word]
set_false_path -to [get_ports clk_word]

set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {adc_a[*] adc_b[*] reg_addr[*] reg_wdata[*] reg_we rst_n}]
set_load 0.006 [all_outputs]
