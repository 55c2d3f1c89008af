source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval tdrop {
    variable usage "usage: tclsh qa/tdrop.tcl ?--cell NAME? ?--node NAME? ?--liberty FILE? ?--three-state PIN=EXPR ...? ?--start NET=0|1 ...? CELL.spice"
}

proc tdrop::refuse {message} {
    return -code error -errorcode {TDROP} "tdrop: $message"
}

# every vector of the inputs, the first input the most significant
proc tdrop::vectors {inputs} {
    set count [llength $inputs]
    set vectors {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        set vector {}
        for {set i 0} {$i < $count} {incr i} {
            dict set vector [lindex $inputs $i] [expr {($value >> ($count - 1 - $i)) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

proc tdrop::label {vector} {
    if {[dict size $vector] == 0} {
        return "power-up"
    }
    set terms {}
    dict for {pin level} $vector {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# a device conducts, does not, or is undecided while its gate is. A diode whose node is in a fight
# conducts, because the fight is its own current.
proc tdrop::conducts {device values} {
    set gate [lindex [dict get $values [dict get $device gate]] 0]
    if {$gate eq "X" && [lindex [dict get $values [dict get $device gate]] 1] eq "fight" && [tdrop::is_diode $device]} {
        return on
    }
    if {$gate ni {0 1}} {
        return unknown
    }
    if {[dict get $device type] eq "nmos"} {
        return [expr {$gate == 1 ? "on" : "off"}]
    }
    return [expr {$gate == 0 ? "on" : "off"}]
}

# a device whose gate is tied to its drain or source
proc tdrop::is_diode {device} {
    set gate [dict get $device gate]
    return [expr {$gate in [list [dict get $device drain] [dict get $device source]]
        && [dict get $device drain] ne [dict get $device source]}]
}

# the channel of every device from each of its ends as {other type state}, diodes left out on request
proc tdrop::channels {cell values {diodes 1}} {
    set channels {}
    foreach device [dict get $cell devices] {
        if {!$diodes && [tdrop::is_diode $device]} {
            continue
        }
        set state [tdrop::conducts $device $values]
        set type [dict get $device type]
        dict lappend channels [dict get $device drain] [list [dict get $device source] $type $state]
        dict lappend channels [dict get $device source] [list [dict get $device drain] $type $state]
    }
    return $channels
}

# the fixed nodes that a node reaches through the channels that the filter lets through, walking
# only across free nodes: {fixed node} -> 1
proc tdrop::reach {node free channels filter} {
    set seen [dict create $node 1]
    set queue [list $node]
    set found {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        if {![dict exists $channels $current]} {
            continue
        }
        foreach channel [dict get $channels $current] {
            lassign $channel other type state
            if {![{*}$filter $type $state] || [dict exists $seen $other]} {
                continue
            }
            dict set seen $other 1
            if {[dict exists $free $other]} {
                lappend queue $other
            } else {
                dict set found $other 1
            }
        }
    }
    return [dict keys $found]
}

proc tdrop::any_on {type state} {
    return [expr {$state eq "on"}]
}

proc tdrop::maybe_on {type state} {
    return [expr {$state ne "off"}]
}

proc tdrop::pmos_on {type state} {
    return [expr {$state eq "on" && $type eq "pmos"}]
}

proc tdrop::nmos_on {type state} {
    return [expr {$state eq "on" && $type eq "nmos"}]
}

# the level of every free node in one vector, as {value strength}: value 0, 1, Z (no device drives
# the node) or X, strength strong, weak or fight. A high passed only through NMOS or a low passed
# only through PMOS is weak; a path of the right polarity from a rail or an input makes it strong.
# X is a fight where conducting paths bring both levels, and undecided (weak) otherwise. A device
# whose gate is tied to its drain or source is a diode: a node that nothing else drives leaks
# through an NMOS diode to a low, or a PMOS diode to a high, one threshold short of it, so weak.
proc tdrop::settle {cell vector start} {
    set supplies [netlist::supplies $cell]
    set values {}
    set free {}
    dict for {net level} $supplies {
        dict set values $net [list $level strong]
    }
    dict for {pin level} $vector {
        dict set values $pin [list $level strong]
    }
    set nets {}
    foreach device [dict get $cell devices] {
        foreach terminal {drain gate source} {
            lappend nets [dict get $device $terminal]
        }
    }
    foreach net [lsort -unique $nets] {
        if {![dict exists $values $net]} {
            dict set free $net 1
            dict set values $net [expr {[dict exists $start $net] ? [list [dict get $start $net] weak] : {Z weak}}]
        }
    }
    set diodes {}
    foreach device [dict get $cell devices] {
        if {[tdrop::is_diode $device]} {
            set gate [dict get $device gate]
            set other [expr {$gate eq [dict get $device drain] ? [dict get $device source] : [dict get $device drain]}]
            dict lappend diodes $gate [list $other [dict get $device type]]
        }
    }
    set limit [expr {4 * ([dict size $free] + 2)}]
    for {set round 0} {$round < $limit} {incr round} {
        set channels [tdrop::channels $cell $values]
        set plain [tdrop::channels $cell $values 0]
        set next $values
        foreach net [dict keys $free] {
            set driven [tdrop::reach $net $free $channels tdrop::any_on]
            set levels {}
            foreach source $driven {
                lappend levels [lindex [dict get $values $source] 0]
            }
            set levels [lsort -unique $levels]
            # the sources are rails and inputs, so their levels are 0 or 1
            if {[llength $levels] > 1} {
                set level {X fight}
            } elseif {[llength $levels] == 1} {
                set value [lindex $levels 0]
                set filter [expr {$value ? "tdrop::pmos_on" : "tdrop::nmos_on"}]
                set strength weak
                foreach source [tdrop::reach $net $free $channels $filter] {
                    if {[dict get $values $source] eq [list $value strong]} {
                        set strength strong
                    }
                }
                set level [list $value $strength]
                # a weak level is undecided when a device whose gate is undecided could drive the node
                # the other way; a strong one holds, as a driver holds its node against a pass device
                if {$strength eq "weak"} {
                    foreach source [tdrop::reach $net $free $channels tdrop::maybe_on] {
                        if {[lindex [dict get $values $source] 0] ne $value} {
                            set level {X weak}
                        }
                    }
                }
            } elseif {[llength [tdrop::reach $net $free $plain tdrop::maybe_on]] > 0} {
                set level {X weak}
            } elseif {[dict exists $diodes $net] && [tdrop::diode_level [dict get $diodes $net] $values] ne ""} {
                set level [tdrop::diode_level [dict get $diodes $net] $values]
            } elseif {[dict exists $start $net]} {
                set level [dict get $values $net]
            } else {
                set level {Z weak}
            }
            dict set next $net $level
        }
        if {$next eq $values} {
            return $values
        }
        set values $next
    }
    refuse "[dict get $cell name] does not settle in [tdrop::label $vector] within $limit rounds"
}

# the weak level that a node's diodes leave it at, or empty: an NMOS diode to a low, a PMOS diode
# to a high
proc tdrop::diode_level {diodes values} {
    set levels {}
    foreach diode $diodes {
        lassign $diode other type
        set value [lindex [dict get $values $other] 0]
        if {($type eq "nmos" && $value eq "0") || ($type eq "pmos" && $value eq "1")} {
            lappend levels $value
        }
    }
    set levels [lsort -unique $levels]
    switch -- [llength $levels] {
        0 { return "" }
        1 { return [list [lindex $levels 0] weak] }
    }
    return {X fight}
}

# the word for a level {value strength}
proc tdrop::kind {level} {
    lassign $level value strength
    switch -- $value {
        0 { return [expr {$strength eq "strong" ? "strong" : "weak low"}] }
        1 { return [expr {$strength eq "strong" ? "strong" : "weak high"}] }
        Z { return floating }
    }
    return [expr {$strength eq "fight" ? "fight" : "undecided"}]
}

# inputs and outputs in port order; a port without a direction, or a signal port marked inout,
# stops the run, because a port that is not judged as what it is would pass silently
proc tdrop::ports {cell} {
    set directions [dict get $cell directions]
    set name [dict get $cell name]
    if {[dict size $directions] == 0} {
        refuse "$name has no port directions: give its PININFO or its Liberty file with --liberty"
    }
    set inputs {}
    set outputs {}
    foreach port [dict get $cell ports] {
        if {![dict exists $directions $port]} {
            refuse "port $port of $name has no direction"
        }
        if {[netlist::is_rail $port]} {
            continue
        }
        switch -- [dict get $directions $port] {
            input { lappend inputs $port }
            output { lappend outputs $port }
            default {
                refuse "port $port of $name is marked [dict get $directions $port], and the QA kit judges a signal port as an input or an output"
            }
        }
    }
    return [list $inputs $outputs]
}

# the three-state condition of each output as an expression tree over the inputs
proc tdrop::conditions {cell inputs outputs} {
    set conditions {}
    dict for {pin text} [dict get $cell three_state] {
        if {$pin ni $outputs} {
            refuse "[dict get $cell name] has a three-state condition on $pin, which is not an output"
        }
        try {
            set tree [expression::parse $text]
        } trap {EXPRESSION} {message} {
            refuse "three-state condition of $pin: $message"
        }
        set tree [tdrop::rename_pins $tree $inputs $text]
        dict set conditions $pin $tree
    }
    return $conditions
}

# an expression tree with its pin names spelled as the inputs are
proc tdrop::rename_pins {tree inputs text} {
    lassign $tree operator first
    switch -- $operator {
        pin {
            set index [lsearch -exact -nocase $inputs $first]
            if {$index < 0} {
                refuse "the three-state condition '$text' uses $first, which is not an input"
            }
            return [list pin [lindex $inputs $index]]
        }
        constant {
            return $tree
        }
    }
    return [list $operator {*}[lmap operand [lrange $tree 1 end] {tdrop::rename_pins $operand $inputs $text}]]
}

# an input that conducting devices join to a rail at the other level, directly or across inner
# nodes, or that one conducting device joins to another input at the other level, is driven by the
# cell, so it is an output or the netlist is wrong. Inputs that meet across inner nodes are left to
# the fight verdict of those nodes. A conducting device from rail to rail is a short that no node
# shows.
proc tdrop::check_paths {cell vector values inputs} {
    set supplies [netlist::supplies $cell]
    set channels [tdrop::channels $cell $values]
    set free {}
    foreach device [dict get $cell devices] {
        set drain [dict get $device drain]
        set source [dict get $device source]
        foreach net [list $drain $source] {
            if {![dict exists $supplies $net] && $net ni $inputs} {
                dict set free $net 1
            }
        }
        if {[tdrop::conducts $device $values] ne "on"} {
            continue
        }
        if {[dict exists $supplies $drain] && [dict exists $supplies $source]
                && [dict get $supplies $drain] != [dict get $supplies $source]} {
            refuse "[dict get $device name] of [dict get $cell name] joins $drain to $source in [tdrop::label $vector], a short across the rails"
        }
        foreach {port other} [list $drain $source $source $drain] {
            if {$port in $inputs && $other in $inputs
                    && [lindex [dict get $values $port] 0] ne [lindex [dict get $values $other] 0]} {
                refuse "port $port of [dict get $cell name] is marked as an input, but in [tdrop::label $vector] [dict get $device name] joins it to $other at [lindex [dict get $values $other] 0], so the cell drives it"
            }
        }
    }
    foreach port $inputs {
        foreach other [tdrop::reach $port $free $channels tdrop::any_on] {
            set level [lindex [dict get $values $other] 0]
            if {[dict exists $supplies $other] && [lindex [dict get $values $port] 0] ne $level} {
                refuse "port $port of [dict get $cell name] is marked as an input, but in [tdrop::label $vector] conducting devices join it to $other at $level, so the cell drives it"
            }
        }
    }
}

# the verdict of every judged node: each vector in which it is weak, floating, in a fight or
# undecided, and the gates it drives; flagged when such a node drives a gate or is an output, and a
# fight wherever it is, because it is a current between the rails or two drivers. An
# output with a three-state condition is off by design where it floats under that condition, and
# anything else there is flagged.
proc tdrop::judge {cell {start {}}} {
    set supplies [netlist::supplies $cell]
    set name [dict get $cell name]
    lassign [tdrop::ports $cell] inputs outputs
    set conditions [tdrop::conditions $cell $inputs $outputs]
    set levels {}
    dict for {net level} $start {
        set spelled [netlist::spelled $cell $net]
        if {$spelled eq ""} {
            refuse "--start names $net, which $name does not have"
        }
        dict set levels $spelled $level
    }
    set start $levels
    if {[dict size $start] > 0 && [llength $inputs] > 0} {
        refuse "$name has inputs, and a stated start judges only the power-up state, which would leave every input vector unjudged"
    }
    set gates {}
    set nets {}
    foreach device [dict get $cell devices] {
        dict lappend gates [dict get $device gate] [dict get $device name]
        foreach terminal {drain source gate} {
            lappend nets [dict get $device $terminal]
        }
    }
    set judged {}
    foreach net [concat $outputs [lsort -unique $nets]] {
        if {$net ni $judged && $net ni $inputs && ![dict exists $supplies $net]} {
            lappend judged $net
        }
    }
    set vectors [expr {[dict size $start] > 0 ? [list {}] : [tdrop::vectors $inputs]}]
    set states {}
    foreach vector $vectors {
        set values [tdrop::settle $cell $vector $start]
        tdrop::check_paths $cell $vector $values $inputs
        foreach net $judged {
            if {![dict exists $values $net]} {
                dict set states $net [tdrop::label $vector] {Z weak}
                continue
            }
            dict set states $net [tdrop::label $vector] [dict get $values $net]
        }
    }
    if {[llength $inputs] > 0 && [llength $outputs] == 0} {
        refuse "$name has inputs and no output, so nothing that it drives would be judged"
    }

    set verdicts {}
    foreach net $judged {
        set bad {}
        set off {}
        set index 0
        dict for {label level} [dict get $states $net] {
            set kind [tdrop::kind $level]
            set vector [lindex $vectors $index]
            incr index
            if {[dict exists $conditions $net] && [expression::evaluate [dict get $conditions $net] $vector]} {
                if {$kind eq "floating"} {
                    lappend off $label
                } else {
                    lappend bad [list $label "not off"]
                }
                continue
            }
            if {$kind ne "strong"} {
                lappend bad [list $label $kind]
            }
        }
        set driven [expr {[dict exists $gates $net] ? [dict get $gates $net] : {}}]
        set output [expr {$net in $outputs}]
        set fight [expr {[lsearch -index 1 -exact $bad fight] >= 0}]
        if {[llength $bad] > 0} {
            set verdict [expr {[llength $driven] > 0 || $output || $fight ? "flagged" : "reported"}]
        } elseif {[llength $off] > 0} {
            set verdict three-state
        } else {
            set verdict strong
        }
        lappend verdicts [dict create node $net verdict $verdict output $output gates $driven levels $bad off $off \
            states [dict get $states $net]]
    }
    return $verdicts
}

proc tdrop::describe {cell verdict} {
    set text "node [dict get $cell name] [dict get $verdict node]: [dict get $verdict verdict]"
    if {[llength [dict get $verdict levels]] > 0} {
        set kinds {}
        foreach entry [dict get $verdict levels] {
            lassign $entry label kind
            dict lappend kinds $kind $label
        }
        set parts {}
        dict for {kind labels} $kinds {
            lappend parts "$kind in [join $labels {, }]"
        }
        append text ", [join $parts {; }]"
    }
    if {[llength [dict get $verdict off]] > 0} {
        append text ", off by design in [join [dict get $verdict off] {, }]"
    }
    set drives {}
    if {[dict get $verdict output]} {
        lappend drives "the output port"
    }
    if {[llength [dict get $verdict gates]] > 0} {
        lappend drives "gates [join [dict get $verdict gates] { }]"
    }
    append text [expr {[llength $drives] ? "; drives [join $drives { and }]" : "; drives no gate"}]
    return $text
}

proc tdrop::start_levels {words} {
    set start {}
    foreach word $words {
        if {![regexp {^([^=]+)=([01])$} $word -> net level]} {
            refuse "--start takes NET=0 or NET=1, not '$word'"
        }
        dict set start $net $level
    }
    return $start
}

proc tdrop::main {words} {
    variable usage
    try {
        set options [netlist::arguments $words {cell node liberty three-state start} $usage]
        set cell [lindex [netlist::cell_and_tap [dict merge $options {tap {}}]] 0]
    } trap {NETLIST} {message} {
        refuse $message
    }
    set only [lindex [dict get $options node] 0]
    set flagged 0
    set shown 0
    foreach verdict [tdrop::judge $cell [tdrop::start_levels [dict get $options start]]] {
        if {$only ne "" && ![string equal -nocase [dict get $verdict node] $only]} {
            continue
        }
        incr shown
        puts [tdrop::describe $cell $verdict]
        if {[dict get $verdict verdict] eq "flagged"} {
            incr flagged
        }
    }
    if {$only ne "" && $shown == 0} {
        refuse "[dict get $cell name] has no judged node $only"
    }
    puts [format "tdrop %s: %d nodes, %d flagged; %s" [dict get $cell name] $shown $flagged [netlist::census $cell]]
    return [expr {$flagged > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [tdrop::main $argv]
    } trap {TDROP} {message} {
        puts stderr $message
        exit 2
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        exit 2
    }
}
