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

foreach name {ODB FLOW_RESULTS FLOW_LOGS FLOW_VARIANT LIBERTY CARRY_PATHS CARRY_SHARES OUT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set; run it as make block-report"
  }
}

# the carry paths in ngspice, each run's result written by flow/carry_path.tcl, and the parts of the
# transmission-gate carry misses from flow/carry_share.tcl
source [file join [file dirname [file normalize [info script]]] carry_share.tcl]
proc read_results {variable reader what} {
  if {[llength $::env($variable)] == 0} {
    fail "$variable names no $what"
  }
  set results {}
  foreach path $::env($variable) {
    if {[catch {$reader $path} result]} {
      fail $result
    }
    lappend results $result
  }
  return $results
}
set carry_results [read_results CARRY_PATHS carry::read_result "carry path result"]
set carry_shares [read_results CARRY_SHARES share::read_result "carry share result"]

# routed database, timed at the slow corner
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc [file join $::env(FLOW_RESULTS) 6_final.sdc]
read_spef [file join $::env(FLOW_RESULTS) 6_final.spef]
set slack [expr {[sta::worst_slack_cmd max] * 1e9}]
set period [expr {[[lindex [all_clocks] 0] period] * 1e9}]

# ripple carries: from a carry-in port to a carry-out port, or to the last CO pin of a chain
proc port_named {name} {
  set ports [get_ports -quiet $name]
  if {[llength $ports] != 1} {
    fail "the block has no port $name"
  }
  return $ports
}

# the path from a carry-in port to a carry-out port, measured to the pin `end` on it (the port itself
# when end is empty)
proc carry_path {min_max from to end} {
  set options [list -from [port_named $from] -to [port_named $to] -path_delay $min_max]
  if {$end ne ""} {
    set pins [get_pins -quiet $end]
    if {[llength $pins] != 1} {
      fail "the block has no pin $end"
    }
    lappend options -through $pins
  }
  set ends [find_timing_paths {*}$options]
  if {[llength $ends] == 0} {
    fail "STA finds no $min_max path from $from to $to"
  }
  set points [get_property [lindex $ends 0] points]
  set first [lindex $points 0]
  set last [lindex $points end]
  if {[get_full_name [$first pin]] ne $from || [get_full_name [$last pin]] ne $to} {
    fail "the $min_max carry path runs from [get_full_name [$first pin]] to [get_full_name [$last pin]]"
  }
  if {$end ne ""} {
    set found ""
    foreach point $points {
      if {[get_full_name [$point pin]] eq $end} {
        set found $point
      }
    }
    if {$found eq ""} {
      fail "the $min_max carry path does not pass $end"
    }
    set last $found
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

# each adder: a name, its carry ports, the pin the span ends at and what lies between
set adders {
  fa28 {from carry_in to carry_out end {} between {the input buffer and the CI to CO arcs of the adders}}
  fatg {from fatg_carry_in to fatg_carry_out end fatg_bit_3/CO between {the input buffer, the CI to CO arcs of the adders and the buffer after each CO but the last}}
  fa15 {from fa15_carry_in to fa15_carry_out end fa15_bit_3/CO between {the input buffer, the CI to CO arcs of the adders and the buffer after each CO but the last}}
}
set carries {}
dict for {adder facts} $adders {
  foreach min_max {max min} {
    dict set carries $adder $min_max [carry_path $min_max [dict get $facts from] [dict get $facts to] [dict get $facts end]]
  }
}

# the load on each output that a channel drives, against its max_capacitance in the Liberty file
proc liberty_limit {cell pin} {
  set text [text_of $::env(LIBERTY)]
  set start [string first "cell ($cell)" $text]
  if {$start < 0} {
    fail "the Liberty file has no cell $cell"
  }
  set start [string first "pin ($pin)" $text $start]
  if {$start < 0 || ![regexp -start $start {max_capacitance : ([0-9.eE+-]+);} $text -> limit]} {
    fail "the Liberty file gives $cell/$pin no max_capacitance"
  }
  return $limit
}

proc net_load {net} {
  sta::redirect_string_begin
  report_net -digits 6 $net
  set text [sta::redirect_string_end]
  if {![regexp {Total capacitance: ([0-9.eE+-]+)-([0-9.eE+-]+)} $text -> low high]} {
    fail "cannot read the capacitance of net $net"
  }
  return $high
}

set channel_loads {}
foreach {cell adder} {crow8_fatg_1 fatg crow8_fa15_1 fa15} {
  set limit [liberty_limit $cell CO]
  set pins [get_pins -quiet ${adder}_bit_*/CO]
  if {[llength $pins] == 0} {
    fail "the block has no CO pin of $cell"
  }
  foreach pin $pins {
    set net [get_full_name [get_nets -of_objects $pin]]
    lappend channel_loads [list [get_full_name $pin] [net_load $net] $limit]
  }
}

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
lappend lines "## Carry chains"
lappend lines ""
lappend lines "Each ripple carry runs from its carry-in port to the end that the table names. OpenSTA reads the delays at the slow corner from the routed database with the parasitics that the flow extracted. The maximum takes the slowest side state (`when`) of each arc and the slower output edge, the minimum the fastest and the faster. The span from the port leaves out the input delay of the SDC and includes the SDC's driving cell on the port."
lappend lines ""
lappend lines "| Adder | Span | Minimum (ns) | Maximum (ns) |"
lappend lines "|---|---|---|---|"
dict for {adder facts} $adders {
  set max [dict get $carries $adder max]
  set min [dict get $carries $adder min]
  set stages [dict get $max stages]
  set masters [lsort -unique [dict values $stages]]
  set end [expr {[dict get $facts end] eq "" ? [dict get $facts to] : [dict get $facts end]}]
  lappend lines "| $adder ([expr {[llength $stages] / 2}] x [join $masters { and }]) | [dict get $facts from] to $end, less the input delay of [format %.2f [dict get $max input_delay]] ns: [dict get $facts between] | [format %.3f [dict get $min ports]] ([dict get $min edge]) | [format %.3f [dict get $max ports]] ([dict get $max edge]) |"
  lappend lines "| $adder | [dict get $max from] to [dict get $max to]: from the first CI to the last CO | [format %.3f [dict get $min chain]] | [format %.3f [dict get $max chain]] |"
}
lappend lines ""
lappend lines "## Carry paths in ngspice"
lappend lines ""
lappend lines "flow/carry_path.tcl simulates one routed carry path of each adder in ngspice, from the carry-in port to the CO of the last bit, and OpenSTA times the same path on the same netlist, SPEF and corner Liberty. The ngspice deck holds the extracted cells, every routed net that touches them as an RC network from the flow's SPEF (coupling capacitances to ground, as OpenSTA reads them), the SDC's port loads and the SDC's driving cell on the carry-in port. The side inputs are held from their ports at the levels that the table gives, so every bit propagates, and OpenSTA gets the same levels by set_case_analysis. Both delays run from the carry-in port's 50% point to the last CO's 50% point, and each edge starts from an operating point. The difference is OpenSTA's delay less ngspice's, over ngspice's. A difference over [format %g $carry::bar]% either way is a miss, which is listed here and printed by `make block-report` without stopping the build."
lappend lines ""
lappend lines "| Adder | Corner | Path | Carry-in edge | ngspice (ns) | OpenSTA (ns) | Difference | Verdict |"
lappend lines "|---|---|---|---|---|---|---|---|"
set carry_misses {}
foreach result $carry_results {
  set bits [dict get $result bits]
  foreach edge {rise fall} {
    set facts [dict get $result edges $edge]
    set verdict [expr {[dict get $facts miss] ? "MISS" : "within [format %g $carry::bar]%"}]
    if {[dict get $facts miss]} {
      lappend carry_misses "[dict get $result adder] at [dict get $result corner], [expr {$edge eq "rise" ? "rising" : "falling"}] carry-in ([format %+.1f [dict get $facts difference]]%)"
    }
    lappend lines "| [dict get $result adder] ([llength $bits] bits) | [dict get $result corner] | [dict get $result carry_in] to [dict get $result last], A = [dict get $result a_level] and B = [expr {![dict get $result a_level]}] | [expr {$edge eq "rise" ? "rising" : "falling"}] | [format %.3f [expr {[dict get $facts ngspice] * 1e9}]] | [format %.3f [expr {[dict get $facts sta] * 1e9}]] | [format %+.1f [dict get $facts difference]]% | $verdict |"
  }
}
lappend lines ""
if {[llength $carry_misses] > 0} {
  lappend lines "Misses ([llength $carry_misses] of [expr {2 * [llength $carry_results]}] comparisons): [join $carry_misses {; }]."
} else {
  lappend lines "No comparison misses: all [expr {2 * [llength $carry_results]}] are within [format %g $carry::bar]%."
}
lappend lines ""

lappend lines "### Parts of the transmission-gate carry misses"
lappend lines ""
lappend lines "For crow8_fatg_1 and crow8_fa15_1, OpenSTA timed the span from the first CI to the last CO three times (flow/carry_share.tcl): with the Liberty files as they are, with the capacitance of CI set to its value in the path's state (A = 1, B = 0) against the mean load on CO, taken from the characteriser's through run, and with that capacitance and the arcs from A and B to CO of the four bits disabled. OpenSTA gives each CO the greatest slew of the arcs into it, those from A and B too, which the case analysis holds constant. Each share is the change in delay over the difference from ngspice on the same span."
lappend lines ""
lappend lines "| Adder | Corner | CI edge | CI in Liberty (fF) | CI in the state (fF) | OpenSTA (ns) | with CI in the state (ns) | and CO's slew from CI alone (ns) | ngspice (ns) | Share of CI's capacitance | Share of CO's slew | CO slews in OpenSTA; from CI alone (ps) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach share $carry_shares {
  foreach edge {rise fall} {
    set facts [dict get $share edges $edge]
    set liberty_ci [dict get $share liberty_ci_$edge]
    set slews [lmap slew [dict get $facts co_slews] {format %.0f [expr {$slew * 1e12}]}]
    set own [lmap slew [dict get $facts co_slews_ci] {format %.0f [expr {$slew * 1e12}]}]
    lappend lines "| [dict get $share adder] | [dict get $share corner] | [expr {$edge eq "rise" ? "rising" : "falling"}] | [format %.2f [expr {$liberty_ci * 1e15}]] | [format %.2f [expr {[dict get $share state_ci $edge] * 1e15}]] (on [format %.2f [expr {[dict get $share mean_load] * 1e15}]] fF) | [format %.3f [expr {[dict get $facts sta] * 1e9}]] | [format %.3f [expr {[dict get $facts sta_state] * 1e9}]] | [format %.3f [expr {[dict get $facts sta_arcs] * 1e9}]] | [format %.3f [expr {[dict get $facts ngspice] * 1e9}]] | [share::percent [dict get $facts share]] | [share::percent [dict get $facts share_slew]] | [join $slews {, }]; [join $own {, }] |"
  }
}
lappend lines ""
lappend lines "## Outputs driven through a channel"
lappend lines ""
lappend lines "The CO of crow8_fatg_1 and of crow8_fa15_1 is driven only through a transmission gate, and its max_capacitance is the load up to which the capacitance of its through inputs stays within signoff's bar. The load is the wire and the pins on the net, as OpenSTA reads it at the slow corner."
lappend lines ""
lappend lines "| Pin | Load (fF) | max_capacitance (fF) | Verdict |"
lappend lines "|---|---|---|---|"
set over 0
foreach entry [lsort -index 0 $channel_loads] {
  lassign $entry pin load limit
  set verdict [expr {$load > $limit ? "over the limit" : "within"}]
  if {$load > $limit} {
    incr over
  }
  lappend lines "| $pin | [format %.2f [expr {$load * 1e3}]] | [format %.2f [expr {$limit * 1e3}]] | $verdict |"
}
lappend lines ""
lappend lines "$over of [llength $channel_loads] such outputs carry more than their max_capacitance."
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
