# the routed block at one corner, with the cells' arcs through it

source [file join [file dirname [info script]] read_block.tcl]

set out [open $::env(TIMING_REPORT) w]
puts $out "libs $::env(TIMING_LIBS)"

# stage arcs
# The enable NAND's A arc is disabled in the SDC, so its delays come from
# report_dcalc, which computes a disabled arc all the same.
proc nand_arc {inst} {
  sta::redirect_string_begin
  report_dcalc -from [get_pins $inst/A] -to [get_pins $inst/Y] -max -digits 5
  set text [sta::redirect_string_end]
  set delays [regexp -all -inline {Delay = ([0-9.]+)} $text]
  # A rising gives Y falling, reported first
  return [list [lindex $delays 3] [lindex $delays 1]]
}

proc stage_arcs {out inst {prefix arc} {keep {}}} {
  set cell [get_property [get_cells $inst] ref_name]
  foreach edge [get_timing_edges -from [get_pins $inst/A] -to [get_pins $inst/Y]] {
    # the edge's name ends in its when condition, if it has one
    set condition [lindex [get_property $edge full_name] end]
    if {$condition eq "combinational"} { set condition "-" }
    if {$keep ne {} && $condition ne $keep} { continue }
    set rise [get_property $edge delay_max_rise]
    set fall [get_property $edge delay_max_fall]
    puts $out [format "%s %s %s %s %.5f %.5f" $prefix $inst $cell $condition $rise $fall]
  }
}

# ring arcs in each TRIM state
# OpenSTA takes a pin's slew as the worse of the arcs that drive it, whatever their
# when conditions or the case analysis. So each state is timed with the other
# state's A to Y edge of every trim stage disabled on that instance. A disabled
# edge keeps the delay it last had, so only the kept arc is reported.
set trim_stages {ring_stage0 ring_stage1 ring_stage2 ring_stage3 ring_stage4 ring_stage5 ring_stage6}
set trim_states {low {0 0 0 0 0 0 0} high {1 1 1 1 1 1 1} first {1 0 0 0 0 0 0}}

proc ring_arcs {out state trims} {
  set disabled {}
  foreach inst $::trim_stages bit $trims {
    set other [expr {$bit ? "!TRIM" : "TRIM"}]
    foreach edge [get_timing_edges -from [get_pins $inst/A] -to [get_pins $inst/Y]] {
      if {[lindex [get_property $edge full_name] end] eq $other} {
        set_disable_timing $edge
        lappend disabled $edge
      }
    }
  }
  lassign [nand_arc ring_enable] rise fall
  puts $out [format "ring %s ring_enable gs_nand2rst_1 A %.5f %.5f" $state $rise $fall]
  foreach inst $::trim_stages bit $trims {
    stage_arcs $out $inst "ring $state" [expr {$bit ? "TRIM" : "!TRIM"}]
  }
  stage_arcs $out ring_close "ring $state"
  foreach edge $disabled {
    unset_disable_timing $edge
  }
}

foreach state $::env(TIMING_TRIM_STATES) {
  ring_arcs $out $state [dict get $trim_states $state]
}

# line arcs
foreach inst {line_stage0 line_stage1 line_stage2 line_stage3 line_stage4 line_stage5 line_stage6 line_stage7} {
  stage_arcs $out $inst
}

# paths
proc paths {out title args} {
  sta::redirect_string_begin
  report_checks {*}$args -fields {slew cap} -digits 3
  set text [sta::redirect_string_end]
  puts $out "path $title"
  puts $out $text
}

paths $out "line, longest" -through [get_pins line_stage7/Y] -path_delay max -unconstrained
paths $out "line, shortest" -through [get_pins line_stage0/Y] -to [get_pins tap_reg0/D] -path_delay min -unconstrained
paths $out "dco, setup" -group_path_count 1 -path_delay max -from [get_clocks dco] -to [get_clocks dco]
paths $out "dco, hold" -group_path_count 1 -path_delay min -from [get_clocks dco] -to [get_clocks dco]
paths $out "ref_clk, setup" -group_path_count 1 -path_delay max -from [get_clocks ref_clk] -to [get_clocks ref_clk]
close $out
