# FINAL LAYOUT
read_db $::env(RESULTS)/6_final.odb

drt::check_drc -output_file $::env(REPORTS)/final_drc.rpt
set antenna_nets [check_antennas -report_file $::env(REPORTS)/final_antennas.log]

# SIZE
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
  if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} continue
  incr cells
}

puts "figure antenna_nets $antenna_nets"
puts "figure cells $cells"
puts "figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
