# utilisation report: OpenROAD's whole percent, then the areas it is taken from
proc detrak_utilisation {path} {
  tee -file $path {report_design_area}
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set core [$block getCoreArea]
  set core_area [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]
  set instance_area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set instance_area [expr {$instance_area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  }
  set file [open $path a]
  puts $file [format "Instance area %.4f um^2 in core area %.4f um^2." $instance_area $core_area]
  close $file
}
