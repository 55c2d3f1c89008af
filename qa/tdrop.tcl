source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval tdrop {
    variable usage "usage: tclsh qa/tdrop.tcl ?--cell NAME? ?--node NAME? ?--start NET=0|1 ...? CELL.spice"
    variable supplies {VDD 1 VSS 0}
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

# a device conducts, does not, or is undecided while its gate is
proc tdrop::conducts {device values} {
    set gate [lindex [dict get $values [dict get $device gate]] 0]
    if {$gate ni {0 1}} {
        return unknown
    }
    if {[dict get $device type] eq "nmos"} {
        return [expr {$gate == 1 ? "on" : "off"}]
    }
    return [expr {$gate == 0 ? "on" : "off"}]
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
# the node) or X (driven both ways, or undecided), strength strong or weak. A high passed only
# through NMOS or a low passed only through PMOS is weak; a path of the right polarity from a rail
# or an input makes it strong.
proc tdrop::settle {cell vector start} {
    variable supplies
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
    set limit [expr {4 * ([dict size $free] + 2)}]
    for {set round 0} {$round < $limit} {incr round} {
        set channels {}
        foreach device [dict get $cell devices] {
            set state [tdrop::conducts $device $values]
            set drain [dict get $device drain]
            set source [dict get $device source]
            dict lappend channels $drain [list $source [dict get $device type] $state]
            dict lappend channels $source [list $drain [dict get $device type] $state]
        }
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
                set level {X weak}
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
            } elseif {[llength [tdrop::reach $net $free $channels tdrop::maybe_on]] > 0} {
                set level {X weak}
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

# the verdict of every judged node: each vector in which it is weak, floating or undecided, and the
# gates it drives; flagged when such a node drives a gate or is an output
proc tdrop::judge {cell {start {}}} {
    variable supplies
    set directions [dict get $cell directions]
    set ports [dict get $cell ports]
    if {[dict size $directions] == 0} {
        refuse "[dict get $cell name] has no PININFO, so its inputs are unknown"
    }
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            refuse "port $port of [dict get $cell name] has no direction in its PININFO"
        }
        switch -- [dict get $directions $port] {
            input { lappend inputs $port }
            output { lappend outputs $port }
        }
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
        foreach net $judged {
            if {![dict exists $values $net]} {
                dict set states $net [tdrop::label $vector] {Z weak}
                continue
            }
            dict set states $net [tdrop::label $vector] [dict get $values $net]
        }
    }
    set verdicts {}
    foreach net $judged {
        set bad {}
        dict for {label level} [dict get $states $net] {
            lassign $level value strength
            set kind [switch -- $value {
                1 { expr {$strength eq "strong" ? "" : "weak high"} }
                0 { expr {$strength eq "strong" ? "" : "weak low"} }
                Z { string cat floating }
                default { string cat undecided }
            }]
            if {$kind ne ""} {
                lappend bad [list $label $kind]
            }
        }
        set driven [expr {[dict exists $gates $net] ? [dict get $gates $net] : {}}]
        set output [expr {$net in $outputs}]
        if {[llength $bad] == 0} {
            set verdict strong
        } elseif {[llength $driven] > 0 || $output} {
            set verdict flagged
        } else {
            set verdict reported
        }
        lappend verdicts [dict create node $net verdict $verdict output $output gates $driven levels $bad \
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
        set options [netlist::arguments $words {cell node start} $usage]
        set cell [netlist::read [dict get $options netlist] [lindex [dict get $options cell] 0]]
    } trap {NETLIST} {message} {
        refuse $message
    }
    set only [lindex [dict get $options node] 0]
    set flagged 0
    set shown 0
    foreach verdict [tdrop::judge $cell [tdrop::start_levels [dict get $options start]]] {
        if {$only ne "" && [dict get $verdict node] ne $only} {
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
