# Timing of the routed layout at one Liberty corner, from a fresh extraction.
set work $::env(FLOW_CORNER_DIR)

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# EXTRACTION
# Capacitance and resistance of the corner's wires are the rules' nominal ones scaled by FLOW_RC_SCALE.
set scale $::env(FLOW_RC_SCALE)
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $work/routed.spef

# The port budgets in the constraints measure the tree with the wires annotated, and a load that
# the constraints set is timed only once the parasitics are read again.
read_spef $work/routed.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $work/routed.spef

# REPORTS
report_worst_slack -max -digits 4 > $work/slack.rpt
report_worst_slack -min -digits 4 >> $work/slack.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $work/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $work/hold.rpt
check_setup -verbose > $work/check_setup.rpt
report_parasitic_annotation > $work/annotation.rpt

# CAPTURE LATENCY
# The decisions count from the ck_even port, so the tree's latency to the flops that first take
# them is reported, even ones from the falling edge and odd ones from the rising edge. The kit's
# flops take their clock's rising edge, so an even capture flop's clock pin rises as ck_even falls.
set period [get_property [get_clocks ck_even] period]
set stream [open $work/capture.rpt w]
foreach {kind inverted} {even 1 odd 0} {
  set early {}
  set late {}
  foreach pin [all_registers -clock_pins] {
    set name [get_full_name $pin]
    if {![string match "deserialiser.${kind}_capture*" $name]} continue
    set rise_max [get_property $pin arrival_max_rise]
    set fall_max [get_property $pin arrival_max_fall]
    if {($rise_max > $fall_max) != $inverted} {
      error "$name is clocked on the wrong edge of ck_even for a $kind capture flop"
    }
    set edge [expr {$inverted ? $period / 2 : 0.0}]
    lappend early [expr {[get_property $pin arrival_min_rise] - $edge}]
    lappend late [expr {$rise_max - $edge}]
  }
  if {![llength $late]} {
    error "no deserialiser.${kind}_capture flops"
  }
  puts $stream [format "capture %s flops %d min %.4f max %.4f" $kind [llength $late] \
    [tcl::mathfunc::min {*}$early] [tcl::mathfunc::max {*}$late]]
}
close $stream
