# Fillers after the placement of block_place.tcl, and the sites left empty in
# each row. EPH_FILLERS lists the filler masters, or is empty for none.
source [file join [file dirname [info script]] block_place.tcl]

if {$::env(EPH_FILLERS) ne ""} {
  filler_placement $::env(EPH_FILLERS)
  check_placement -verbose
}

# Empty sites of each row, between and beside the instances on it
set block [ord::get_db_block]
foreach row [$block getRows] {
  set box [$row getBBox]
  set site [[$row getSite] getWidth]
  set spans {}
  foreach inst [$block getInsts] {
    set placed [$inst getBBox]
    if {[$placed yMin] == [$box yMin]} {
      lappend spans [list [$placed xMin] [$placed xMax]]
    }
  }
  set at [$box xMin]
  set empty 0
  foreach span [lsort -integer -index 0 $spans] {
    set empty [expr {$empty + max(0, [lindex $span 0] - $at)}]
    set at [expr {max($at, [lindex $span 1])}]
  }
  set empty [expr {$empty + max(0, [$box xMax] - $at)}]
  puts "EMPTY [$row getName] [expr {$empty / $site}] [expr {$empty % $site}]"
}

# Instances by master
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {master count} $counts {
  puts "MASTER_COUNT $master $count"
}
puts FILLED
