# Outline of every placed cell, in um
read_db $::env(PLACED_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts [format "cell %s %s %.4f %.4f %.4f %.4f %s" [$inst getName] [[$inst getMaster] getName] \
    [expr {double([$box xMin]) / $dbu}] [expr {double([$box yMin]) / $dbu}] \
    [expr {double([$box xMax]) / $dbu}] [expr {double([$box yMax]) / $dbu}] [$inst getPlacementStatus]]
}
puts "cells_listed = [llength [$block getInsts]]"
