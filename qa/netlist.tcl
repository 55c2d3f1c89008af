namespace eval netlist {
    variable ties {ntap1 ptap1}
}

proc netlist::refuse {message} {
    return -code error -errorcode {NETLIST} $message
}

# one subcircuit of a SPICE netlist: its ports with their directions from xschem's PININFO, its MOS
# devices, and the well and substrate ties, which LVS takes as wires
proc netlist::read {path name} {
    variable ties
    if {![file readable $path]} {
        refuse "cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set found ""
    set inside 0
    set ended 0
    set ports {}
    set directions {}
    set devices {}
    set wires {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$inside && $head eq "*.pininfo"} {
            foreach entry [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $entry -> port direction]} {
                    refuse "$path line $number: garbled PININFO entry '$entry'"
                }
                dict set directions $port [dict get {I input O output B inout} $direction]
            }
            continue
        }
        if {$head eq "" || [string index $head 0] eq "*"} {
            continue
        }
        if {$head eq ".subckt"} {
            if {$inside} {
                refuse "$path line $number: a subcircuit inside $found"
            }
            if {[llength $words] < 2} {
                refuse "$path line $number: a subcircuit with no name"
            }
            if {$found eq "" && ($name eq "" || [lindex $words 1] eq $name)} {
                set found [lindex $words 1]
                set ports [lrange $words 2 end]
                set inside 1
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} {
                set ended 1
            }
            set inside 0
            continue
        }
        if {!$inside || [string index $head 0] ni {x m}} {
            continue
        }
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model -> - type]} {
            if {[llength $nodes] != 4} {
                refuse "$path line $number: $model [lindex $words 0] has [llength $nodes] nodes, not drain, gate, source and bulk"
            }
            lassign $nodes drain gate source bulk
            lappend devices [dict create name [lindex $words 0] type ${type}mos drain $drain gate $gate source $source bulk $bulk]
        } elseif {$model in $ties} {
            if {[llength $nodes] != 2} {
                refuse "$path line $number: $model [lindex $words 0] has [llength $nodes] nodes, not two"
            }
            lappend wires $nodes
        } elseif {$head eq "m" || $model eq ""} {
            refuse "$path line $number: garbled device '[string trim $line]'"
        } else {
            refuse "$path line $number: [lindex $words 0] is a $model, which the QA kit cannot judge"
        }
    }
    if {$found eq ""} {
        refuse "$path holds no subcircuit[expr {$name eq "" ? "" : " $name"}]"
    }
    if {!$ended} {
        refuse "$path: the subcircuit $found has no .ends"
    }
    return [dict create name $found ports $ports directions $directions devices $devices wires $wires]
}

# a command line of the QA kit: the options that take a value, each kept as a list because some
# may be given again, and the one netlist
proc netlist::arguments {words valued usage} {
    set options {}
    set path ""
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {$key ni $valued} {
                refuse "unknown argument $word\n$usage"
            }
            if {[llength $words] == 0} {
                refuse "$word needs a value\n$usage"
            }
            set words [lassign $words value]
            dict lappend options $key $value
        } elseif {[string match -* $word]} {
            refuse "unknown argument $word\n$usage"
        } elseif {$path ne ""} {
            refuse "one netlist at a time\n$usage"
        } else {
            set path $word
        }
    }
    if {$path eq ""} {
        refuse "no netlist given\n$usage"
    }
    foreach key $valued {
        if {![dict exists $options $key]} {
            dict set options $key {}
        }
    }
    dict set options netlist $path
    if {[dict get $options cell] eq ""} {
        dict set options cell [file rootname [file tail $path]]
    }
    return $options
}

# the cell that a command line names, and the tap whose ties a tapless cell takes, if one is given
proc netlist::cell_and_tap {options} {
    set cell [netlist::read [dict get $options netlist] [lindex [dict get $options cell] 0]]
    set tap {}
    set tap_path [lindex [dict get $options tap] 0]
    if {$tap_path ne ""} {
        set tap [netlist::read $tap_path [file rootname [file tail $tap_path]]]
    }
    return [list $cell $tap]
}

