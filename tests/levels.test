package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root qa levels.tcl]

file mkdir [file join $root build tests levels]
configure -tmpdir [file join $root build tests levels]

test levels-1 {a node just past a tenth of VDD from its rail is weak, on either rail} -body {
    list [levels::verdict high 1.0799 1.2] [levels::verdict high 1.0801 1.2] \
        [levels::verdict low 0.1201 1.2] [levels::verdict low 0.1199 1.2]
} -match glob -result {{0.1000* weak} {0.099* strong} {0.1000* weak} {0.099* strong}}

test levels-2 {the rail of a node is the one it is nearer with no load} -body {
    list [levels::rail 0.61 1.2] [levels::rail 0.59 1.2] [levels::rail 0.6 1.2]
} -result {high low low}

test levels-3 {inputs and supplies are not judged, outputs come before inner nets} -body {
    levels::judged {A B S VDD VSS} {A B S VDD VSS n2 n1} {A B}
} -result {S {n1 n2}}

test levels-4 {the probe brings inner nets out as ports} -body {
    levels::probe_netlist ".subckt cell A Y VDD VSS\nX0 Y A n1 VSS nmos\n.ends" cell {n1}
} -result ".subckt cell A Y VDD VSS n1\nX0 Y A n1 VSS nmos\n.ends"

test levels-5 {a netlist without the cell fails} -body {
    levels::probe_netlist ".subckt other A Y\n.ends" cell {}
} -returnCodes error -result {the netlist holds no subcircuit cell}

test levels-6 {a garbled, short or repeated level fails} -body {
    set results {}
    foreach text {
        "level 0 n1 high\ncrow8 done"
        "level 0 n1 0.5\n"
        "level 0 n1 0.5\nlevel 0 n1 0.5\ncrow8 done"
        "level 0 n1 0.5\ncrow8 done"
    } {
        lappend results [catch {levels::read_values $text 2} message] $message
    }
    set results
} -result {1 {garbled ngspice line: level 0 n1 high} 1 {the ngspice log stops before its last line (crow8 done)} 1 {ngspice gave the level of n1 in instance 0 twice} 1 {ngspice gave levels for 1 instances where 2 were asked for}}

test levels-7 {ports in another order than asked fail} -body {
    levels::reorder ".subckt cell_probe A Y VDD VSS" cell_probe {A Y n1 VDD VSS}
} -returnCodes error -result {subcircuit cell_probe has ports A Y VDD VSS, not A Y n1 VDD VSS}

test levels-8 {the edge that leaves a node farthest from its rail is chosen, in either order and on either rail} -body {
    list [levels::farthest low {{A-fall 0.40} {B-fall 0.45}}] [levels::farthest low {{B-fall 0.45} {A-fall 0.40}}] \
        [levels::farthest high {{A-rise 0.80} {B-rise 0.75}}] [levels::farthest high {{B-rise 0.75} {A-rise 0.80}}] \
        [levels::farthest low {{A-fall 0.40} {B-fall 0.40}}]
} -result {{B-fall 0.45} {B-fall 0.45} {B-rise 0.75} {B-rise 0.75} {A-fall 0.40}}

test levels-9 {a weak node with no transient level fails} -body {
    levels::farthest low {}
} -returnCodes error -result {no transient level to choose from}

test levels-10 {transient levels are read by their own keyword, and a garbled one fails} -body {
    set good [levels::read_values "level 0 n1 0.1\nafter 0 n1 0.44\ncrow8 done" 1 after]
    set bad [catch {levels::read_values "after 0 n1 ?\ncrow8 done" 1 after} message]
    list $good $bad $message
} -result {{0 {n1 0.44}} 1 {garbled ngspice line: after 0 n1 ?}}

test levels-11 {the edge pin steps into its level from the other rail and the others hold theirs} -setup {
    set kit [file join [makeDirectory levels-kit] ihp-sg13g2]
    file mkdir [file join $kit libs.tech ngspice models]
} -body {
    set deck [levels::transient_deck cell probe.spice typ_1p20V_25C $kit {{S} {n1}} {A B} {S} \
        {{{A 0 B 1} A {n1}}}]
    list [regexp -line {^vpin_a a 0 pwl\(0 1\.2 1e-10 1\.2 1\.66667e-10 0 1 0\)$} $deck] \
        [regexp -line {^vpin_b b 0 1\.2$} $deck] \
        [regexp -line {^meas tran m0_n1 find v\(x0\.n1\) at=2\.13333e-09$} $deck] \
        [regexp -line {^cload_s s 0 3e-15$} $deck]
} -result {1 1 1 1}

test levels-12 {a level that a failed op left empty fails} -body {
    levels::read_values "level 0 n1 0.5\nlevel 1 n1 \ncrow8 done" 2
} -returnCodes error -result {garbled ngspice line: level 1 n1 }

test levels-13 {a line holds the state, the node, its rail, both levels and the distance} -body {
    list [levels::row {{A 0 B 1} n1 high 1.2} 1.05 1.2] [levels::row {{A 1 B 1} S low 0.0} 0.00001 1.2]
} -result {{!A&B n1 high 1.20000 1.05000 0.125000 weak} {A&B S low 0.00000 0.00001 0.000008 strong}}

# the deck of one operating point per case
proc deck {loads {nets {Y n1}} {inputs A}} {
    set text [levels::deck cell probe.spice typ_1p20V_25C kit $nets $inputs $loads]
    set lines [split [string trim $text] \n]
    set first [lsearch $lines {xdut *}]
    set control [lsearch $lines .control]
    return [list [lrange $lines $first $control-1] [lrange $lines $control+1 end]]
}

test levels-deck-1 {one probe, with a test current of 0 A towards each rail on every judged net} -body {
    lindex [deck {{{A 0} {} {}}}] 0
} -result {{xdut a y n1 vdd vss cell_probe} {vvdd vdd 0 1.2} {vvss vss 0 0} {vpin_a a 0 0} {itest_down_y y 0 0} {itest_up_y vdd y 0} {itest_down_n1 n1 0 0} {itest_up_n1 vdd n1 0}}

test levels-deck-2 {each case sets the inputs and its own test current, reads every judged net, and the levels are echoed after the last op} -body {
    lindex [deck {{{A 1} n1 high 1.2} {{A 0} Y low 0.0}}] 1
} -result {{alter vpin_a dc = 1.2} {alter itest_down_n1 dc = 1e-08} op {set level0_0 = "$&v(y)"} {set level0_1 = "$&v(n1)"} {destroy all} {alter itest_down_n1 dc = 0} {alter vpin_a dc = 0.0} {alter itest_up_y dc = 1e-08} op {set level1_0 = "$&v(y)"} {set level1_1 = "$&v(n1)"} {destroy all} {alter itest_up_y dc = 0} {echo "level 0 Y $level0_0"} {echo "level 0 n1 $level0_1"} {echo "level 1 Y $level1_0"} {echo "level 1 n1 $level1_1"} {echo "crow8 done"} quit .endc .end}

test levels-deck-3 {a case with no node runs with no test current} -body {
    lindex [deck {{{A 1} {} {}}}] 1
} -result {{alter vpin_a dc = 1.2} op {set level0_0 = "$&v(y)"} {set level0_1 = "$&v(n1)"} {destroy all} {echo "level 0 Y $level0_0"} {echo "level 0 n1 $level0_1"} {echo "crow8 done"} quit .endc .end}

test levels-deck-4 {a deck of one case solves the same circuit as the deck of all} -body {
    expr {[lindex [deck {{{A 1} n1 high}}] 0] eq [lindex [deck {{{A 1} n1 high} {{A 0} Y low} {{A 0} {} {}}}] 0]}
} -result 1

test levels-deck-5 {a case that leaves out an input or sets another fails} -body {
    list [catch {deck {{{A 0} {} {}} {{} Y low}}} message] $message [catch {deck {{{A 0 B 1} {} {}}}} message] $message
} -result {1 {case 1 of cell sets the inputs '', not 'A'} 1 {case 0 of cell sets the inputs 'A B', not 'A'}}

test levels-deck-6 {an input level other than 0 or 1 fails} -body {
    deck {{{A 0.5} {} {}}}
} -returnCodes error -result {case 0 of cell sets A to '0.5', not 0 or 1}

test levels-deck-7 {a node that is not judged, or a rail other than high or low, fails} -body {
    list [catch {deck {{{A 0} A high}}} message] $message [catch {deck {{{A 0} n1 middle}}} message] $message
} -result {1 {case 0 of cell loads A, which is no judged net of cell} 1 {case 0 of cell has the rail 'middle', not high or low}}

test levels-deck-8 {a case that is not a state, a node and a rail, or a state that is not pairs, fails} -body {
    list [catch {deck {{{A 0} n1}}} message] $message [catch {deck {{{A 0 B} n1 high}}} message] $message
} -result {1 {case 0 of cell is not a state, a node and a rail: {A 0} n1} 1 {case 0 of cell has the state 'A 0 B', not pairs of an input and its level}}

test levels-loads-1 {every state and judged net is loaded towards the rail it is not at with no load} -body {
    levels::loads {{A 0} {A 1}} {Y n1} {0 {Y 1.2 n1 0.0} 1 {Y 0.0 n1 0.7}} 1.2
} -result {{{A 0} Y high 1.2} {{A 0} n1 low 0.0} {{A 1} Y low 0.0} {{A 1} n1 high 0.7}}

test levels-loads-2 {a net with no level from the free deck fails} -body {
    levels::loads {{A 0} {A 1}} {Y n1} {0 {Y 1.2 n1 0.0} 1 {Y 0.0}} 1.2
} -returnCodes error -result {ngspice gave no level of n1 with no load in A}

test levels-plan-1 {a missing netlist, or one without the cell, fails} -body {
    set options [dict create cell crow8_fa15_1 corner typ_1p20V_25C kit [file join $env(PDK_ROOT) ihp-sg13g2] \
        folder [file join [configure -tmpdir] plan]]
    list [catch {levels::plan [dict replace $options netlist [file join [configure -tmpdir] none.spice]]} message] \
        [string match {couldn't open "*none.spice": no such file or directory} $message] \
        [catch {levels::plan [dict replace $options netlist [makeFile ".subckt other A Y VDD VSS\n.ends" other.spice]]} message] \
        [string match {*other.spice holds no subcircuit crow8_fa15_1} $message]
} -cleanup {
    removeFile other.spice
} -result {1 1 1 1}

# the one-process decks against each case run alone in its own ngspice process, on the netlist that
# make extracts for the characterisation; the alone runs cover three states, a weak node low, a weak
# node high and no weak node, to keep the test short
set built [file join $root build extracted crow8_fa15_1.spice]

proc levels_of {plan folder cases} {
    set deck [levels::deck [dict get $plan name] [dict get $plan probe] [dict get $plan corner] [dict get $plan kit] \
        [dict get $plan nets] [dict get $plan inputs] $cases]
    lassign [char::simulate $folder $deck [dict get $plan kit]] text
    return [levels::read_values $text [llength $cases]]
}

proc rows {plan loads loaded} {
    set rows {}
    set index 0
    foreach load $loads {
        lappend rows [levels::row $load [dict get $loaded $index [lindex $load 1]] [dict get $plan vdd]]
        incr index
    }
    return $rows
}

test levels-run-1 {every line of crow8_fa15_1 from the one-process decks equals the line of its cases run alone} -setup {
    if {![file isfile $built]} {
        error "no $built: make builds it with the characterisation"
    }
    set folder [file join [configure -tmpdir] run]
    set plan [levels::plan [dict create cell crow8_fa15_1 corner typ_1p20V_25C kit [file join $env(PDK_ROOT) ihp-sg13g2] \
        netlist $built folder $folder]]
    set vdd [dict get $plan vdd]
    set nets [dict get $plan nets]
    set chosen {{A 0 B 0 CI 0} {A 0 B 1 CI 1} {A 1 B 1 CI 1}}
} -body {
    set states [dict get $plan states]
    set free [lmap state $states {list $state {} {}}]
    set loads [levels::loads $states $nets [levels_of $plan [file join $folder free] $free] $vdd]
    set batched {}
    foreach row [rows $plan $loads [levels_of $plan [file join $folder loaded] $loads]] load $loads {
        if {[lindex $load 0] in $chosen} {
            lappend batched $row
        }
    }

    set unloaded {}
    set index 0
    foreach state $chosen {
        dict set unloaded $index [dict get [levels_of $plan [file join $folder free$index] [list [list $state {} {}]]] 0]
        incr index
    }
    set alone {}
    set index 0
    foreach load [levels::loads $chosen $nets $unloaded $vdd] {
        lappend alone [lindex [rows $plan [list $load] [levels_of $plan [file join $folder loaded$index] [list $load]]] 0]
        incr index
    }

    set differing {}
    foreach one $batched other $alone {
        if {$one ne $other} {
            lappend differing [list $one $other]
        }
    }
    list [llength $batched] [llength $alone] [llength [lsearch -all $alone *weak]] $differing
} -cleanup {
    file delete -force $folder
} -result {18 18 2 {}}

cleanupTests
