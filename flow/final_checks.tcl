read_db $::env(FINAL_ODB)

# ANTENNAS
check_antennas -report_file $::env(ANTENNA_REPORT)

# ROUTING RULES
drt::check_drc -output_file $::env(DRC_REPORT)

# CELLS AND CORE
set block [ord::get_db_block]
set counts [dict create]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    dict incr counts "[$master getName] [$master getType]"
}
set report [open $::env(CELL_REPORT) w]
dict for {cell count} $counts {
    puts $report "cell $cell $count"
}
set core [$block getCoreArea]
set micron [expr {double([$block getDbUnitsPerMicron])}]
puts $report [format "core %.4f %.4f %.4f %.4f" \
    [expr {[$core xMin] / $micron}] [expr {[$core yMin] / $micron}] \
    [expr {[$core xMax] / $micron}] [expr {[$core yMax] / $micron}]]
close $report
