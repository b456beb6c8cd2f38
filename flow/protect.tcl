# The masters default to GESLICE_CELLS, which geslice.mk exports.
proc geslice_protect { { masters {} } } {
  if { $masters eq {} } {
    set masters $::env(GESLICE_CELLS)
  }

  # Global connections skip dont_touch instances, so the supplies are connected
  # first. In the other order the cells' VDD and VSS stay open and the flow runs on.
  add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
  add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
  global_connect

  # library instances
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if { [lsearch -exact $masters [[$inst getMaster] getName]] >= 0 } {
      $inst setDoNotTouch true
      incr count
    }
  }
  puts "geslice_protect: $count instances of $masters set dont_touch"
  return $count
}
