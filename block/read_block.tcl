# the routed block with a corner's Liberty set, sourced by the timing scripts

# OpenROAD sends the stderr channel to stdout, which the make target keeps in the
# log, so a failure is written to the process's stderr as well.
proc fail {message} {
  puts $message
  set channel [open /dev/stderr w]
  puts $channel $message
  close $channel
  exit 1
}

# the Liberty set, the kit's file first
foreach lib $::env(TIMING_LIBS) {
  if {![file isfile $lib] || ![file readable $lib]} {
    fail "cannot read the Liberty file $lib"
  }
  if {[catch {read_liberty $lib} message]} {
    fail "cannot read the Liberty file $lib ($message, see the log)"
  }
}

set results $::env(RESULTS_DIR)
read_db $results/6_final.odb

# every instance timed from the set
set missing {}
foreach inst [get_cells *] {
  if {[get_property $inst liberty_cell] eq "NULL"} {
    lappend missing "[get_full_name $inst] ([get_property $inst ref_name])"
  }
}
if {$missing ne {}} {
  fail "no cell in the Liberty files $::env(TIMING_LIBS) for [join $missing {, }]"
}

read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
