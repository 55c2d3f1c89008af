source [file join $::env(PLATFORM_DIR) template.tcl]
set template [template::read [file join $::env(PLATFORM_DIR) crow8.template]]
set site_width [dict get $template site_width]
set row_height [dict get $template row_height]
set pitch_x [dict get $template track_pitch_x]
set pitch_y [dict get $template track_pitch_y]
set offset_x [dict get $template track_offset_x]

# core origin on the site grid
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set core_x [expr {[$core xMin] - [$die xMin]}]
set core_y [expr {[$core yMin] - [$die yMin]}]
foreach {name step offset} [list x $site_width $core_x y $row_height $core_y] {
  set grid [expr {round($step * $units)}]
  if { $offset % $grid != 0 } {
    utl::error FLW 900 "core origin $name = [expr {$offset / double($units)}] um\
      from the die is off the $step um grid"
  }
}

# make_tracks counts from the die origin, so the offsets are taken modulo the pitch from the core origin
set track_x [expr {($core_x + round($offset_x * $units)) % round($pitch_x * $units) / double($units)}]
set track_y [expr {$core_y % round($pitch_y * $units) / double($units)}]

# signal layers on the template grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $track_x -x_pitch $pitch_x -y_offset $track_y -y_pitch $pitch_y
}

# top metals as the kit's own platform has them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
