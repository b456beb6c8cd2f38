# the routed block's worst path in each path group at one corner, setup or hold

source [file join [file dirname [info script]] read_block.tcl]

set corner $::env(TIMING_CORNER)
set check $::env(TIMING_CHECK)
set delay [dict get {setup max hold min} $check]

# every library at the corner
foreach library [get_libs *] {
  if {![string match "*_$corner" [get_name $library]]} {
    fail "the Liberty file [get_property $library filename] holds [get_name $library], not a library at $corner"
  }
}

set out [open $::env(TIMING_REPORT) w]
puts $out "libs $::env(TIMING_LIBS)"
puts $out "spef $results/6_final.spef"

sta::redirect_string_begin
report_checks -path_delay $delay -group_path_count 1 -fields {slew cap} -digits 4
set text [sta::redirect_string_end]
puts $out [format "slack %s %s %.5f" $corner $check [sta::worst_slack -$delay]]
puts $out $text
close $out
