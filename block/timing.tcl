# typical corner of the routed block, with the cells' arcs through it

set platform_lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set results $::env(RESULTS_DIR)
read_liberty $platform_lib
read_liberty $::env(GESLICE_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(REPORTS_DIR)/6_cells.rpt w]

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

proc stage_arcs {out inst} {
  set cell [get_property [get_cells $inst] ref_name]
  foreach edge [get_timing_edges -from [get_pins $inst/A] -to [get_pins $inst/Y]] {
    # the edge's name ends in its when condition, if it has one
    set condition [lindex [get_property $edge full_name] end]
    if {$condition eq "combinational"} { set condition "-" }
    set rise [get_property $edge delay_max_rise]
    set fall [get_property $edge delay_max_fall]
    puts $out [format "arc %s %s %s %.5f %.5f" $inst $cell $condition $rise $fall]
  }
}

lassign [nand_arc ring_enable] rise fall
puts $out [format "arc ring_enable gs_nand2rst_1 A %.5f %.5f" $rise $fall]
foreach inst {ring_stage0 ring_stage1 ring_stage2 ring_stage3 ring_stage4 ring_stage5 ring_stage6 ring_close} {
  stage_arcs $out $inst
}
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
