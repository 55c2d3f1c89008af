set directory [file dirname [file dirname [file normalize [info script]]]]
foreach part {expression setup logic deck measure check cells} {
    source [file join $directory char $part.tcl]
}

namespace eval levels {
    # the test current of DR3 towards the opposite rail, and the share of VDD that makes a node weak
    variable test_current 10e-9
    variable weak_share 0.1

    # the transient pass: a weak node's level this long after the 50% point of an input edge that
    # enters its state, with this input slew (20% to 80%) and this load on every output
    variable after 2e-9
    variable edge_slew 0.04e-9
    variable output_load 3e-15
}

# the cell's subcircuit with every judged inner net added to its ports, so a source outside can load it
proc levels::probe_netlist {text name inner} {
    regsub -all {\n\+} $text { } text
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            set line "[string trimright $line] [join $inner { }]"
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        error "the netlist holds no subcircuit $name"
    }
    return [join $lines \n]
}

# nets to judge: every net but the supplies and the inputs, outputs first
proc levels::judged {ports nets inputs} {
    set outputs {}
    set inner {}
    foreach net $ports {
        if {$net ni {VDD VSS} && $net ni $inputs} {
            lappend outputs $net
        }
    }
    foreach net $nets {
        if {$net ni $ports} {
            lappend inner $net
        }
    }
    return [list $outputs [lsort $inner]]
}

# the rail a node belongs to, from its level with no load
proc levels::rail {level vdd} {
    return [expr {$level > $vdd / 2 ? "high" : "low"}]
}

# distance from the node's own rail as a share of VDD, and whether that makes it weak
proc levels::verdict {rail loaded vdd} {
    variable weak_share
    set distance [expr {$rail eq "high" ? ($vdd - $loaded) / $vdd : $loaded / $vdd}]
    return [list $distance [expr {$distance > $weak_share ? "weak" : "strong"}]]
}

proc levels::read_values {text count {keyword level}} {
    set failed [char::failures $text]
    if {[llength $failed] > 0} {
        error "ngspice failed: [join [lrange $failed 0 2] { / }]"
    }
    if {![regexp -line {^crow8 done$} $text]} {
        error "the ngspice log stops before its last line (crow8 done)"
    }
    set values {}
    foreach line [split $text \n] {
        if {[lindex [split $line] 0] ne $keyword} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "garbled ngspice line: $line"
        }
        lassign $words - index net value
        if {[dict exists $values $index $net]} {
            error "ngspice gave the level of $net in instance $index twice"
        }
        dict set values $index $net $value
    }
    if {[dict size $values] != $count} {
        error "ngspice gave levels for [dict size $values] instances where $count were asked for"
    }
    return $values
}

# one instance of the probe, with every case its own operating point in .control; a case is
# {state node rail}, or with the node's level unloaded after it, where an empty node means no test
# current, and every judged net is read in it
proc levels::deck {name probe corner_name kit nets inputs loads} {
    variable test_current
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set judged [concat [lindex $nets 0] [lindex $nets 1]]
    set lines [char::header "$name node levels at $corner_name" $kit $corner $probe]

    # reltol is two decades below the default, because a case alone stops iterating once it converges,
    # and at the default a weak node of crow8_fa15_1 at slow_1p08V_125C moved in its last printed digit
    lappend lines ".option klu abstol=1e-12 vntol=1e-6 reltol=1e-5 itl1=1000"
    lappend lines "xdut [string tolower [join [concat $inputs $judged VDD VSS] { }]] ${name}_probe" "vvdd vdd 0 $vdd" "vvss vss 0 0"

    # every case sets every input, because an input it left out would keep the level of the case before
    set pins [lsort $inputs]
    set index 0
    foreach load $loads {
        if {[llength $load] ni {3 4}} {
            error "case $index of $name is not a state, a node and a rail: $load"
        }
        lassign $load state node rail
        if {[llength $state] % 2 != 0} {
            error "case $index of $name has the state '$state', not pairs of an input and its level"
        }
        set given [lsort [dict keys $state]]
        if {$given ne $pins} {
            error "case $index of $name sets the inputs '[join $given { }]', not '[join $pins { }]'"
        }
        dict for {pin level} $state {
            if {$level ni {0 1}} {
                error "case $index of $name sets $pin to '$level', not 0 or 1"
            }
        }
        if {$node ne "" && $node ni $judged} {
            error "case $index of $name loads $node, which is no judged net of $name"
        }
        if {$node ne "" && $rail ni {high low}} {
            error "case $index of $name has the rail '$rail', not high or low"
        }
        incr index
    }

    # input sources
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend lines "vpin_$node $node 0 0"
    }

    # test currents, 0 A until the script sets the one of a case
    foreach net $judged {
        set node [string tolower $net]
        lappend lines "itest_down_$node $node 0 0" "itest_up_$node vdd $node 0"
    }

    # the levels are echoed after the last op, because ngspice writes its notes to stderr at once and
    # its echoes to stdout through a buffer, and a note of a later op could split an echoed line
    lappend lines .control
    set index 0
    foreach load $loads {
        lassign $load state node rail
        foreach pin $inputs {
            lappend lines "alter vpin_[string tolower $pin] dc = [expr {[dict get $state $pin] * $vdd}]"
        }
        set source ""
        if {$node ne ""} {
            set source "itest_[expr {$rail eq "high" ? "down" : "up"}]_[string tolower $node]"
            lappend lines "alter $source dc = [char::number $test_current]"
        }
        lappend lines op
        set position 0
        foreach net $judged {
            lappend lines "set level${index}_$position = \"\$&v([string tolower $net])\""
            incr position
        }

        # no plot outlives its case, so an op that fails leaves its levels empty, not those before
        lappend lines "destroy all"
        if {$source ne ""} {
            lappend lines "alter $source dc = 0"
        }
        incr index
    }
    set index 0
    foreach load $loads {
        set position 0
        foreach net $judged {
            lappend lines "echo \"level $index $net \$level${index}_$position\""
            incr position
        }
        incr index
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# one transient with one instance for each edge: {state pin}, the pin stepping into its level in
# state from the other one; every listed net of the instance is read after the edge. The edges stay
# in one run, because an edge run alone takes time steps of its own and moves its levels by 10 to 60 uV
proc levels::transient_deck {name probe corner_name kit nets inputs outputs edges} {
    variable after
    variable edge_slew
    variable output_load
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set start 100e-12
    set ramp [expr {[char::ramp [expr {$edge_slew * 1e9}]] * 1e-9}]
    set at [expr {$start + $ramp / 2 + $after}]
    set lines [char::header "$name weak-node levels after an edge at $corner_name" $kit $corner $probe]
    set index 0
    foreach edge $edges {
        lassign $edge state pin nodes
        set ports [concat [lindex $nets 0] [lindex $nets 1]]
        lappend lines ".subckt case$index" "xdut [string tolower [join [concat $inputs $ports VDD VSS] { }]] ${name}_probe"
        lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
        foreach input $inputs {
            set level [expr {[dict get $state $input] * $vdd}]
            set node [string tolower $input]
            if {$input eq $pin} {
                set from [expr {$vdd - $level}]
                set points [char::pwl [list 0 $from $start $from [expr {$start + $ramp}] $level 1 $level]]
                lappend lines "vpin_$node $node 0 pwl([join $points { }])"
            } else {
                lappend lines "vpin_$node $node 0 $level"
            }
        }
        foreach output $outputs {
            lappend lines "cload_[string tolower $output] [string tolower $output] 0 [char::number $output_load]"
        }
        lappend lines .ends "x$index case$index"
        incr index
    }
    lappend lines [char::transient_options $vdd] .control
    lappend lines "tran [char::number [expr {$char::step_limit / 10}]] [char::number [expr {$at + 10e-12}]] 0 [char::number $char::step_limit]"
    set index 0
    foreach edge $edges {
        foreach net [lindex $edge 2] {
            set node "x$index.[string tolower $net]"
            set measure "m${index}_[string tolower $net]"
            lappend lines "meas tran $measure find v($node) at=[char::number $at]" "echo \"after $index $net \$&$measure\""
        }
        incr index
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# of {edge level} pairs, the one farthest from the rail; a tie keeps the first
proc levels::farthest {rail candidates} {
    set best {}
    foreach candidate $candidates {
        set level [lindex $candidate 1]
        if {$best eq "" || ($rail eq "high" ? $level < [lindex $best 1] : $level > [lindex $best 1])} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no transient level to choose from"
    }
    return $best
}

# the probe of a cell, written to the run folder, with the nets to judge and every input state
proc levels::plan {options} {
    set name [dict get $options cell]
    set corner_name [dict get $options corner]
    set vdd [dict get [char::corner $corner_name] vdd]
    set kit [char::kit [dict get $options kit]]
    set cell [char::describe $char::cells $name]
    set netlist [file normalize [dict get $options netlist]]
    set folder [file normalize [dict get $options folder]]
    set inputs [char::pins $cell input]
    set ports [char::ports $netlist $name]
    char::check_ports $cell $name $ports
    set parts [char::devices $netlist $name]
    set nets [levels::judged $ports [dict get $parts nets] $inputs]

    # the probe subcircuit: the cell's own wires, with the inner nets brought out as ports
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set probe_text [levels::probe_netlist $text $name [lindex $nets 1]]
    regsub -all "\\.subckt $name " $probe_text ".subckt ${name}_probe " probe_text
    # the port order of the probe is inputs, outputs, inner nets, supplies
    file mkdir $folder
    set probe [file join $folder probe.spice]
    set handle [open $probe w]
    puts $handle [levels::reorder $probe_text ${name}_probe [concat $inputs [lindex $nets 0] [lindex $nets 1] VDD VSS]]
    close $handle

    return [dict create name $name corner $corner_name vdd $vdd kit $kit inputs $inputs nets $nets \
        probe $probe folder $folder states [char::vectors $inputs]]
}

# a case of the loaded deck for every state and net: {state net rail level}, with the rail and level
# from the free deck
proc levels::loads {states nets unloaded vdd} {
    set loads {}
    set index 0
    foreach state $states {
        foreach net [concat [lindex $nets 0] [lindex $nets 1]] {
            if {![dict exists $unloaded $index $net]} {
                error "ngspice gave no level of $net with no load in [char::condition $state]"
            }
            set level [dict get $unloaded $index $net]
            lappend loads [list $state $net [levels::rail $level $vdd] $level]
        }
        incr index
    }
    return $loads
}

# a node's line of the result, without its level after an edge
proc levels::row {load value vdd} {
    lassign $load state net rail level
    lassign [levels::verdict $rail $value $vdd] distance verdict
    return [format "%s %s %s %.5f %.5f %.6f %s" [char::condition $state] $net $rail $level $value $distance $verdict]
}

proc levels::run {options} {
    variable test_current
    set plan [levels::plan $options]
    set name [dict get $plan name]
    set corner_name [dict get $plan corner]
    set vdd [dict get $plan vdd]
    set kit [dict get $plan kit]
    set inputs [dict get $plan inputs]
    set nets [dict get $plan nets]
    set probe [dict get $plan probe]
    set folder [dict get $plan folder]
    set states [dict get $plan states]

    set free {}
    foreach state $states {
        lappend free [list $state {} {}]
    }
    lassign [char::simulate [file join $folder free] [levels::deck $name $probe $corner_name $kit $nets $inputs $free] $kit] text
    set loads [levels::loads $states $nets [levels::read_values $text [llength $free]] $vdd]
    lassign [char::simulate [file join $folder loaded] [levels::deck $name $probe $corner_name $kit $nets $inputs $loads] $kit] text
    set loaded [levels::read_values $text [llength $loads]]

    # the weak nodes of each state, then every edge that enters the state
    set weak {}
    set verdicts {}
    set index 0
    foreach load $loads {
        lassign $load state net rail level
        if {![dict exists $loaded $index $net]} {
            error "ngspice gave no level of $net under the test current in [char::condition $state]"
        }
        set value [dict get $loaded $index $net]
        set verdict [lindex [levels::verdict $rail $value $vdd] 1]
        if {$verdict eq "weak"} {
            dict lappend weak $state $net
        }
        lappend verdicts $value
        incr index
    }
    set edges {}
    dict for {state nodes} $weak {
        foreach pin $inputs {
            lappend edges [list $state $pin $nodes]
        }
    }
    set after_levels {}
    if {[llength $edges] > 0} {
        set outputs [lindex $nets 0]
        lassign [char::simulate [file join $folder transient] \
            [levels::transient_deck $name $probe $corner_name $kit $nets $inputs $outputs $edges] $kit] text
        set read [levels::read_values $text [llength $edges] after]
        set index 0
        foreach edge $edges {
            lassign $edge state pin nodes
            set direction [expr {[dict get $state $pin] ? "rise" : "fall"}]
            foreach net $nodes {
                if {![dict exists $read $index $net]} {
                    error "ngspice gave no level of $net after the $pin edge into [char::condition $state]"
                }
                dict lappend after_levels [list $state $net] [list "$pin-$direction" [dict get $read $index $net]]
            }
            incr index
        }
    }

    set rows [list [format "# %s at %s: each node with %.3g nA towards its other rail, weak when more than %.0f%% of VDD (%s V) from its own;" \
        $name $corner_name [expr {$test_current * 1e9}] [expr {$levels::weak_share * 100}] $vdd]]
    lappend rows [format "# a weak node's level %.3g ns after the input edge into its state that leaves it farthest from its rail (%.3g ns slew, %.3g fF on each output)" \
        [expr {$levels::after * 1e9}] [expr {$levels::edge_slew * 1e9}] [expr {$levels::output_load * 1e15}]]
    lappend rows "# state node rail unloaded_V loaded_V distance verdict after_V edge"
    set index 0
    foreach load $loads {
        lassign $load state net rail
        set value [lindex $verdicts $index]
        set row [levels::row $load $value $vdd]
        if {[lindex [levels::verdict $rail $value $vdd] 1] eq "weak"} {
            lassign [levels::farthest $rail [dict get $after_levels [list $state $net]]] edge level_after
            append row [format " %.5f %s" $level_after $edge]
        }
        lappend rows $row
        incr index
    }
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts $handle [join $rows \n]
    close $handle
    file rename -force $out.part $out
}

# the subcircuit line with its ports in the given order
proc levels::reorder {text name order} {
    set lines {}
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            if {[lsort [lrange $line 2 end]] ne [lsort $order]} {
                error "subcircuit $name has ports [lrange $line 2 end], not [join $order { }]"
            }
            set line ".subckt $name [join $order { }]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        levels::run [char::options $argv {corner cell kit netlist folder out}]
    } message]} {
        puts stderr "levels: $message"
        exit 1
    }
}
