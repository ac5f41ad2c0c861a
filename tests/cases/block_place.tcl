# Floorplan on eph_core, optional taps and detailed placement of block_cells.v.
# EPH_LEF is a list of LEF files in reading order, or the word glob for Tcl's
# unsorted glob of EPH_LEF_DIR. EPH_TAP_DISTANCE, when set, runs tapcell.
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
if {$::env(EPH_LEF) eq "glob"} {
  set files [glob -directory $::env(EPH_LEF_DIR) *.lef]
} else {
  set files $::env(EPH_LEF)
}
foreach file $files {
  puts "READ [file tail $file]"
  read_lef $file
}
read_verilog $::env(EPH_VERILOG)
link_design block_cells

# Four rows of 600 sites, the core on the site grid
initialize_floorplan -site eph_core -die_area {0 0 297.6 35.28} -core_area {4.8 5.88 292.8 29.4}
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2

set block [ord::get_db_block]
foreach master [[ord::get_db] getLibs] {
  foreach cell [$master getMasters] {
    set site [$cell getSite]
    if {$site eq "NULL"} {
      puts "MASTER [$cell getName] none"
    } else {
      puts "MASTER [$cell getName] [$site getName] [$site getWidth] [$site getHeight]"
    }
  }
}

# Taps, and the free width between neighbouring taps of each row
if {[info exists ::env(EPH_TAP_DISTANCE)]} {
  tapcell -distance $::env(EPH_TAP_DISTANCE) -tapcell_master eph_tap
  foreach row [$block getRows] {
    set y [[$row getBBox] yMin]
    set starts {}
    foreach inst [$block getInsts] {
      if {[$inst getSourceType] eq "DIST" && [lindex [$inst getLocation] 1] == $y} {
        lappend starts [lindex [$inst getLocation] 0]
      }
    }
    set starts [lsort -integer $starts]
    set gaps {}
    for {set i 1} {$i < [llength $starts]} {incr i} {
      lappend gaps [expr {[lindex $starts $i] - [lindex $starts [expr {$i - 1}]] - 960}]
    }
    puts "ROW [$row getName] [llength $starts] $gaps"
  }
}

# Every cell starts on one spot, for detailed placement to spread
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] eq "NONE" || [$inst getPlacementStatus] eq "UNPLACED"} {
    $inst setLocation 4800 5880
    $inst setPlacementStatus PLACED
  }
}
detailed_placement
check_placement -verbose
puts PLACED
