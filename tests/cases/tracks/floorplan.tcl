# one inverter in a 20 um die, then the core moved to the origin the case gives
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)
read_verilog $::env(NETLIST)
link_design top
initialize_floorplan -die_area {0 0 20 20} -core_area {4.8 6.72 15 15} -site crow8Site

set block [ord::get_db_block]
set core [$block getCoreArea]
set moved [odb::Rect]
$moved init $::env(CORE_X) $::env(CORE_Y) [$core xMax] [$core yMax]
$block setCoreArea $moved

if {[catch {source $::env(TRACKS)} message]} {
  puts "refused: $message"
  exit 1
}

# the first track of each layer, in database units from the core origin
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
  set x [expr {([lindex [$grid getGridX] 0] - $::env(CORE_X)) % 480}]
  set y [expr {([lindex [$grid getGridY] 0] - $::env(CORE_Y)) % 420}]
  puts "$layer $x $y"
}
exit 0
