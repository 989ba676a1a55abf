set platform $::env(FLOW_PLATFORM)
set out $::env(SYNTH_OUT)

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(STA_LIB)
read_verilog $out/kea_rx.v
link_design kea_rx
read_sdc flow/kea_rx.sdc
set_dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2}

# Buffer trees for the library's fanout, slew and capacitance limits, so that the
# timing is not that of one gate driving a whole reset or select net.
repair_design -pre_placement
puts "cells_buffered = [llength [get_cells *]]"
write_verilog $out/kea_rx_buffered.v
