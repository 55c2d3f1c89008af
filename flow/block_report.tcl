proc fail {message} {
  puts stderr "block_report: $message"
  exit 1
}

proc text_of {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

proc microns {value} {
  return [format %.2f $value]
}

foreach name {ODB FLOW_RESULTS FLOW_LOGS FLOW_VARIANT LIBERTY OUT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set; run it as make block-report"
  }
}

# routed database, timed at the slow corner
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc [file join $::env(FLOW_RESULTS) 6_final.sdc]
read_spef [file join $::env(FLOW_RESULTS) 6_final.spef]
set slack [expr {[sta::worst_slack_cmd max] * 1e9}]
set period [expr {[[lindex [all_clocks] 0] period] * 1e9}]

# ripple carry, from the carry-in port to the carry-out port
proc port_named {name} {
  set ports [get_ports -quiet $name]
  if {[llength $ports] != 1} {
    fail "the block has no port $name"
  }
  return $ports
}

proc carry_path {min_max} {
  set ends [find_timing_paths -from [port_named carry_in] -to [port_named carry_out] -path_delay $min_max]
  if {[llength $ends] == 0} {
    fail "STA finds no $min_max path from carry_in to carry_out"
  }
  set points [get_property [lindex $ends 0] points]
  set first [lindex $points 0]
  set last [lindex $points end]
  if {[get_full_name [$first pin]] ne "carry_in" || [get_full_name [$last pin]] ne "carry_out"} {
    fail "the $min_max carry path runs from [get_full_name [$first pin]] to [get_full_name [$last pin]]"
  }

  # the adders' carry pins on the path
  set carry_in_point ""
  set carry_out_point ""
  set stages {}
  foreach point $points {
    set pin [$point pin]
    if {[get_property $pin is_port]} {
      continue
    }
    set cell [get_cells -of_objects $pin]
    switch [get_property $pin lib_pin_name] {
      CI {
        if {$carry_in_point eq ""} {
          set carry_in_point $point
        }
      }
      CO {
        set carry_out_point $point
        lappend stages [get_full_name $cell] [get_property $cell ref_name]
      }
    }
  }
  if {$carry_in_point eq "" || $carry_out_point eq ""} {
    fail "the $min_max carry path passes no CI and CO pins of an adder"
  }

  set input_delay [expr {[$first arrival] * 1e9}]
  set ports [expr {[$last arrival] * 1e9 - $input_delay}]
  set chain [expr {([$carry_out_point arrival] - [$carry_in_point arrival]) * 1e9}]
  if {$ports <= 0 || $chain <= 0} {
    fail "the $min_max carry path has no delay"
  }
  return [dict create ports $ports chain $chain input_delay $input_delay \
    edge [expr {[$last edge] eq "^" ? "rising" : "falling"}] stages $stages \
    from [get_full_name [$carry_in_point pin]] to [get_full_name [$carry_out_point pin]]]
}
set carry_max [carry_path max]
set carry_min [carry_path min]

set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
set core_width [expr {[$core dx] / $units}]
set core_height [expr {[$core dy] / $units}]
set rows [$block getRows]
set site [[lindex $rows 0] getSite]
set sites [expr {round([$core dx] / double([$site getWidth]))}]

# cells by master
set logic_area 0.0
set tap_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  set area [expr {[$master getWidth] * [$master getHeight] / $units / $units}]
  if {![info exists count($name)]} {
    set count($name) 0
    set type($name) [$master getType]
    set cell_area($name) 0.0
  }
  incr count($name)
  set cell_area($name) [expr {$cell_area($name) + $area}]
  switch [$master getType] {
    CORE { set logic_area [expr {$logic_area + $area}] }
    CORE_WELLTAP { set tap_area [expr {$tap_area + $area}] }
  }
}
set core_area [expr {$core_width * $core_height}]

# supply pins and nets
set loose 0
set supply_pins 0
foreach inst [$block getInsts] {
  foreach pin [$inst getITerms] {
    if {[[$pin getMTerm] getSigType] ni {POWER GROUND}} {
      continue
    }
    incr supply_pins
    set net [$pin getNet]
    if {$net eq "NULL" || [$net getSigType] ne [[$pin getMTerm] getSigType]} {
      incr loose
    }
  }
}
set whole {}
foreach net {VDD VSS} {
  if {[check_power_grid -net $net]} {
    lappend whole $net
  }
}

# taps along each rail: a rail's band is tapped from the rows on both sides of it
set pitch [[[lindex $rows 0] getBBox] dy]
set rail_count [expr {[llength $rows] + 1}]
for {set rail 0} {$rail < $rail_count} {incr rail} {
  set centres($rail) {}
}
set endcaps 0
set inner_taps 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_WELLTAP"} {
    continue
  }
  if {[string match PHY_EDGE_* [$inst getName]]} {
    incr endcaps
  } else {
    incr inner_taps
  }
  set box [$inst getBBox]
  set row [expr {([$box yMin] - [$core yMin]) / $pitch}]
  set centre [expr {([$box xMin] + [$box xMax]) / 2.0 / $units}]
  lappend centres($row) $centre
  lappend centres([expr {$row + 1}]) $centre
}
set largest_gap(VDD) 0.0
set largest_gap(VSS) 0.0
for {set rail 0} {$rail < $rail_count} {incr rail} {
  set side [lindex $rows [expr {$rail < [llength $rows] ? $rail : $rail - 1}]]
  set bottom_edge [expr {$rail < [llength $rows]}]
  set flipped [expr {[$side getOrient] eq "MX"}]
  # an R0 row has VSS at its bottom edge, a flipped row VDD
  set supply [expr {$bottom_edge == $flipped ? "VDD" : "VSS"}]
  set previous ""
  foreach centre [lsort -real $centres($rail)] {
    if {$previous ne ""} {
      set gap [expr {$centre - $previous}]
      if {$gap > $largest_gap($supply)} {
        set largest_gap($supply) $gap
      }
    }
    set previous $centre
  }
}

# detailed router
set route_log [text_of [file join $::env(FLOW_LOGS) 5_2_route.log]]
set violations [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {[llength $violations] == 0} {
  fail "no violation count in the detailed router's log"
}
set violations [lindex $violations end]
set end [string last "Complete detail routing." $route_log]
if {$end < 0} {
  fail "the detailed router's log has no final summary"
}
set summary [string range $route_log $end end]
regexp {Total wire length = (\d+) um} $summary -> wire_length
set layers {}
foreach {line layer length} [regexp -all -inline {Total wire length on LAYER (\S+) = (\d+) um} $summary] {
  if {$length > 0} {
    lappend layers "$layer $length"
  }
}

set lines {}
lappend lines "# Routed block"
lappend lines ""
lappend lines "This file is generated by flow/block_report.tcl (`make block-report`) from the results of `make block`. Edit the script, not this file."
lappend lines ""
lappend lines "The block [$block getName] is placed and routed by OpenROAD-flow-scripts on [$site getName] with the platform that build/platform/crow8/ assembles. Timing is taken at the slow corner ([file rootname [file tail $::env(LIBERTY)]]) with the parasitics that the flow extracted."
lappend lines ""
lappend lines "| Item | Value |"
lappend lines "|---|---|"
lappend lines "| Run | `make block`, flow variant `$::env(FLOW_VARIANT)`, design [$block getName] on platform crow8 |"
lappend lines "| Die | [microns [expr {[$die dx] / $units}]] x [microns [expr {[$die dy] / $units}]] um |"
lappend lines "| Core | [microns $core_width] x [microns $core_height] um ($sites sites by [llength $rows] rows), origin at ([microns [expr {([$core xMin] - [$die xMin]) / $units}]], [microns [expr {([$core yMin] - [$die yMin]) / $units}]]) um |"
lappend lines "| Utilisation | [format %.1f [expr {100 * $logic_area / $core_area}]]% by logic cells, [format %.1f [expr {100 * ($logic_area + $tap_area) / $core_area}]]% with taps |"
lappend lines "| Total wire length | $wire_length um ([join $layers {, }]) |"
lappend lines "| Detailed router violations | $violations |"
lappend lines "| Worst setup slack | [format %.3f $slack] ns at a period of [format %.2f $period] ns |"
lappend lines "| Taps | $endcaps endcaps and $inner_taps inner taps |"
lappend lines "| Largest gap between taps along a rail | [microns $largest_gap(VDD)] um at VDD (NWell), [microns $largest_gap(VSS)] um at VSS (substrate) |"
lappend lines "| Supply pins | [expr {$supply_pins - $loose}] of $supply_pins on their supply net, [expr {[llength $whole] ? [join $whole { and }] : {no net}}] in one piece |"
lappend lines ""
lappend lines "## Carry chain"
lappend lines ""
set stages [dict get $carry_max stages]
set masters [lsort -unique [dict values $stages]]
lappend lines "The ripple carry runs from the port carry_in through the input buffer and the CI to CO arcs of [expr {[llength $stages] / 2}] adders ([join [dict keys $stages] {, }], all [join $masters { and }]) to the port carry_out. OpenSTA reads the delays at the slow corner from the routed database with the parasitics that the flow extracted. The maximum takes the slowest side state (`when`) of each arc and the slower output edge, the minimum the fastest and the faster."
lappend lines ""
lappend lines "| Span | Minimum (ns) | Maximum (ns) |"
lappend lines "|---|---|---|"
lappend lines "| carry_in to carry_out, less the input delay of [format %.2f [dict get $carry_max input_delay]] ns: the SDC's driving cell on carry_in, the input buffer, the adders and the wires | [format %.3f [dict get $carry_min ports]] ([dict get $carry_min edge]) | [format %.3f [dict get $carry_max ports]] ([dict get $carry_max edge]) |"
lappend lines "| [dict get $carry_max from] to [dict get $carry_max to]: the adders' CI to CO arcs and the carry wires between them, without the input buffer | [format %.3f [dict get $carry_min chain]] | [format %.3f [dict get $carry_max chain]] |"
lappend lines ""
lappend lines "## Cells"
lappend lines ""
lappend lines "| Cell | Class | Count | Area (um2) |"
lappend lines "|---|---|---|---|"
foreach name [lsort [array names count]] {
  lappend lines "| $name | $type($name) | $count($name) | [microns $cell_area($name)] |"
}

set channel [open $::env(OUT) w]
puts $channel [join $lines \n]
close $channel
puts "block_report: wrote $::env(OUT)"
