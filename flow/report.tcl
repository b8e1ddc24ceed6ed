# hush-lane logic: the routed layout's timing and power, read by benches/flow.py.
# Run by openroad after the flow, with HL_RESULTS (the flow's results folder), HL_SDC (the committed
# constraints), HL_SLOW_LIB, HL_FAST_LIB, HL_TYP_LIB and HL_OUT (the folder the reports go to).
#
# Timing: the final layout with the flow's extraction (OpenRCX, 6_final.spef: the platform has one
# set of rules, so both corners take the same parasitics), the committed SDC with its 5 % derate,
# propagated clocks, recovery and removal checks on; the worst path of every path group at the slow
# and at the fast corner, setup (max) and hold (min), in OpenSTA's full report.
# Power: the typical view (1.8 V, 25 C) with every clock at its rate in lock (the reference, the
# modulator's clock and fb at 100 MHz; cg1 at 2.5 GHz / 16), vectorless: 10 % toggles a clock period
# on every input, OpenSTA's propagation inside.

foreach v {HL_RESULTS HL_SDC HL_SLOW_LIB HL_FAST_LIB HL_TYP_LIB HL_OUT} {
  if { ![info exists ::env($v)] } { error "report.tcl: $v is not set" }
}
set res $::env(HL_RESULTS)
set out $::env(HL_OUT)

define_corners slow fast typ
read_liberty -corner slow $::env(HL_SLOW_LIB)
read_liberty -corner fast $::env(HL_FAST_LIB)
read_liberty -corner typ $::env(HL_TYP_LIB)
read_db -hier $res/6_final.odb
read_sdc $::env(HL_SDC)
foreach c {slow fast typ} {
  read_spef -corner $c $res/6_final.spef
}
set_propagated_clock [all_clocks]
set ::sta_recovery_removal_checks_enabled 1

foreach c {slow fast} {
  report_checks -path_delay max -scenes $c -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $out/timing_max_$c.rpt
  report_checks -path_delay min -scenes $c -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $out/timing_min_$c.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
check_setup -verbose > $out/check_setup.rpt
# These two print to the log (report.log), where benches/flow.py reads them.
report_design_area
report_cell_usage

# Power at the rates in lock, typical view.
create_clock -name clk_ref -period 10.0 [get_ports clk_ref_i]
create_clock -name mash_clk -period 10.0 [get_ports mash_clk_i]
create_clock -name fb -period 10.0 [get_ports fb_i]
create_clock -name cg1 -period 6.4 [get_ports cg1_i]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1 -duty 0.5
report_power -scene typ -digits 6 > $out/power.rpt
