read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design kea_rx
source flow/kea_rx.sdc

# 5 % derate, late paths slower and early paths faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose

# PATH CLASSES
# adc: the comparators' outputs into the first flip-flops; capture: launched in the
# clk_adc domain, the crossing into clk_word included; word: the clk_word domain and
# the register port. all: every path, to show that the three classes hold them all.
set classes [dict create \
    adc     [get_ports {adc_a[*] adc_b[*]}] \
    capture [all_registers -clock {clk_adc clk_load_a clk_load_b} -clock_pins] \
    word    [concat [all_registers -clock clk_word -clock_pins] \
                    [get_ports {reg_addr[*] reg_wdata[*] reg_we}]]]

set reports $::env(STA_REPORTS)
foreach check {max min} {
    dict for {class from} $classes {
        sta::redirect_file_begin $reports/${class}_$check.json
        report_checks -path_delay $check -from $from -format json -fields {net}
        sta::redirect_file_end
    }
    sta::redirect_file_begin $reports/all_$check.json
    report_checks -path_delay $check -format json -fields {net}
    sta::redirect_file_end
}
