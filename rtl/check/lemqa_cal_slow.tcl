# ============================================================================
# lemqa_cal_slow.tcl   unplaced slack at 1 and 2 GHz, slow library
# ============================================================================
# run from the project root after the synthesis: sta -no_splash -exit rtl/check/lemqa_cal_slow.tcl
# The netlist is not placed, sized or buffered, so the figures bound the
# flow's result from below only.

read_liberty build/check/slow.lib
read_verilog build/check/lemqa_cal_slow.v
link_design lemqa_cal
set_timing_derate -late 1.05

foreach period {1.0 0.5} {
    create_clock -name qck -period $period [get_ports clk]
    set_input_delay  0.1 -clock qck [get_ports {dec rst_n}]
    set_output_delay 0.1 -clock qck [get_ports {code done}]
    puts "period_ns = $period"
    report_wns
}
