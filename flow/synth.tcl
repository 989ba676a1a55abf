set lib $::env(SYNTH_LIB)
set out $::env(SYNTH_OUT)
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}

# READ
# kea_clkgate stays a black box through elaboration and becomes sg13g2_lgcp_1, which
# the library marks dont_use for the mappers.
yosys read_liberty -lib $lib
yosys read_slang {*}[lsort [glob rtl/*.sv]] --top kea_rx --keep-hierarchy --blackboxed-module kea_clkgate
yosys hierarchy -check -top kea_rx
yosys techmap -map flow/clkgate_map.v
yosys hierarchy -check -top kea_rx

# MAP
# The library has no falling-edge flip-flop: dfflibmap puts an inverter on the clock
# of every register written on a falling edge, and opt_merge leaves one a clock.
yosys synth -top kea_rx
yosys dfflibmap -liberty $lib {*}$dont_use
yosys opt_merge
yosys abc -liberty $lib {*}$dont_use
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys opt_clean -purge

# REPORT
yosys tee -q -o $out/stat.txt stat -liberty $lib
yosys tee -q -o $out/stat.json stat -json -liberty $lib

# NETLIST
yosys flatten
yosys opt_clean -purge
yosys write_verilog -noattr -noexpr -nohex -nodec $out/kea_rx.v
