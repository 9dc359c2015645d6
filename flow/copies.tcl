# Placement regions of the three copies, as fences with a gap between them. Cells that the flow
# adds inside a copy take its name, so every step that places cells gathers them again.
set gap_um 12.0
set copies 3

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set gap [expr {round($gap_um * $dbu)}]

# CORE ROWS
set rows [$block getRows]
if { [llength $rows] == 0 } {
  error "no rows in the floorplan"
}
set bottoms {}
set left 1e12
set right -1e12
set top -1e12
foreach row $rows {
  set box [$row getBBox]
  lappend bottoms [$box yMin]
  set left [expr {min($left, [$box xMin])}]
  set right [expr {max($right, [$box xMax])}]
  set top [expr {max($top, [$box yMax])}]
}
set bottoms [lsort -integer -unique $bottoms]
set bottom [lindex $bottoms 0]
set site [[[lindex $rows 0] getSite] getWidth]

proc row_edge { bottoms top y } {
  foreach edge [concat $bottoms [list $top]] {
    if { $edge >= $y } {
      return $edge
    }
  }
  return $top
}

proc row_edge_below { bottoms y } {
  set found [lindex $bottoms 0]
  foreach edge $bottoms {
    if { $edge <= $y } {
      set found $edge
    }
  }
  return $found
}

# REGIONS
# Copies 0 and 1 share the lower half, copy 2 takes the upper half.
set middle_x [expr {($left + $right) / 2}]
set middle_y [expr {($bottom + $top) / 2}]
set split_low [row_edge_below $bottoms [expr {$middle_y - $gap / 2}]]
set split_high [row_edge $bottoms $top [expr {$split_low + $gap}]]
set column_low [expr {$left + (($middle_x - $gap / 2 - $left) / $site) * $site}]
set column_high [expr {$column_low + ((($gap + $site - 1) / $site) * $site)}]
set boxes [list \
  [list $left $bottom $column_low $split_low] \
  [list $column_high $bottom $right $split_low] \
  [list $left $split_high $right $top]]

for {set k 0} {$k < $copies} {incr k} {
  set name "copy${k}_region"
  set region [$block findRegion $name]
  if { $region == "NULL" } {
    set region [odb::dbRegion_create $block $name]
    $region setRegionType EXCLUSIVE
    odb::dbBox_create $region {*}[lindex $boxes $k]
    odb::dbGroup_create $region "copy${k}_group"
  }
}

# MEMBERS
set counts [lrepeat $copies 0]
foreach inst [$block getInsts] {
  if { ![regexp {^copy(\d+)/} [$inst getName] -> k] } {
    continue
  }
  if { $k >= $copies } {
    error "instance [$inst getName] names no copy of the register"
  }
  set group [$block findGroup "copy${k}_group"]
  if { [$inst getGroup] == "NULL" } {
    $group addInst $inst
  }
  lset counts $k [expr {[lindex $counts $k] + 1}]
}
for {set k 0} {$k < $copies} {incr k} {
  if { [lindex $counts $k] == 0 } {
    error "copy $k has no cells to place"
  }
  puts "copy $k region: [lindex $boxes $k] with [lindex $counts $k] cells"
}
