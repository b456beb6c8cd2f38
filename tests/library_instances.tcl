# Prints one tab-separated row for each instance of a library cell in the ODB:
# instance, name, master, dont_touch, then the net and its signal type on VDD and VSS.
read_db $::env(ODB)
set cells $::env(GESLICE_CELLS)

foreach inst [[[[ord::get_db] getChip] getBlock] getInsts] {
  set master [[$inst getMaster] getName]
  if { [lsearch -exact $cells $master] < 0 } {
    continue
  }
  set row [list instance [$inst getName] $master [$inst isDoNotTouch]]
  foreach pin {VDD VSS} {
    set iterm [$inst findITerm $pin]
    if { $iterm eq "NULL" || [$iterm getNet] eq "NULL" } {
      lappend row - -
    } else {
      set net [$iterm getNet]
      lappend row [$net getName] [$net getSigType]
    }
  }
  puts [join $row "\t"]
}
