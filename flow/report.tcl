# Figures for the flow bench

set out [open $::env(REPORTS_DIR)/ludvane_figures.txt w]

# Record the worst slack at each corner
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -corner $corner -sort_by_slack]
    if { [llength $paths] == 0 } {
      error "no constrained $check path at corner $corner"
    }
    set worst ""
    foreach path $paths {
      set slack [get_property $path slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
      }
    }
    puts $out "${check}_slack $corner $worst"
  }
}

# Count the placed cells, fillers aside
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set die [$block getDieArea]
set die_area [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]
puts $out "cells $cells"
puts $out "cell_area_um2 $cell_area"
puts $out "die_area_um2 $die_area"
close $out
