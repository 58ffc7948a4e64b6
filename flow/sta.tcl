# ==============================================================================================================
# flow/sta.tcl: the routed logic timed at one Liberty corner, with its extracted parasitics and a 5 % derate
# ==============================================================================================================
# openroad -exit flow/sta.tcl, with STA_ODB (6_final.odb), STA_SPEF (6_final.spef), STA_LIB (the corner's
# Liberty), STA_SDC (flow/constraint.sdc) and STA_CORNER (its name) in the environment. One corner a session:
# a clock's latency and the port budgets are then that corner's alone. Prints "sta CORNER NAME = VALUE" lines.

# ---- the design, one corner's Liberty, its parasitics, then the constraints on the built tree
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ---- sign-off's derate: 5 %, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# ---- figures
set corner $::env(STA_CORNER)
proc worst {side} {
  set ends [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack]
  if {![llength $ends]} { return [list "" "" ""] }
  set pe [lindex $ends 0]
  return [list [format %.3f [get_property $pe slack]] \
            [get_full_name [get_property $pe startpoint]] [get_full_name [get_property $pe endpoint]]]
}
foreach {side name} {max setup min hold} {
  lassign [worst $side] slack from to
  if {$slack eq ""} {
    puts "sta $corner ${name}_paths = 0"
    continue
  }
  puts "sta $corner ${name}_slack_ns = $slack"
  puts "sta $corner ${name}_tns_ns = [format %.3f [total_negative_slack -$side]]"
  puts "sta $corner ${name}_from = $from"
  puts "sta $corner ${name}_to = $to"
}
# ---- size: the placed cells less the physical-only ones (well taps, fill, decap)
set cells 0
set area 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[regexp {tapvpwrvgnd|__fill_|__decap_|fakediode} [$master getName]]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "sta $corner cells = $cells"
puts "sta $corner cell_area_um2 = [format %.0f $area]"
puts "sta $corner core_area_um2 = [format %.0f [expr {[[[ord::get_db_block] getCoreArea] area] / double($dbu) / $dbu}]]"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
