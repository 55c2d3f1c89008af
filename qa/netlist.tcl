source [file join [file dirname [file dirname [file normalize [info script]]]] flow libertyfile.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char expression.tcl]

namespace eval netlist {
    variable ties {ntap1 ptap1}
    variable resistors {rsil rhigh rppd}
    variable capacitors {cap_cmim cap_rfcmim}
    variable rails {vdd vss}
    variable kinds {
        b "a behavioural source" d "a diode" e "a controlled source" f "a controlled source"
        g "a controlled source" h "a controlled source" i "a current source" j "a JFET" k "a coupling"
        l "an inductor" q "a bipolar transistor" s "a switch" t "a line" v "a voltage source" w "a switch"
    }
    # parsed Liberty files by path, so that a run over many cells reads each file once
    variable libraries {}
}

proc netlist::refuse {message} {
    return -code error -errorcode {NETLIST} $message
}

proc netlist::is_rail {net} {
    variable rails
    return [expr {[string tolower $net] in $rails}]
}

# the lines of a netlist as {number text}, a continuation joined to the line it continues across
# any comment lines between them, as ngspice reads it
proc netlist::lines {path} {
    if {![file readable $path]} {
        refuse "cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set lines {}
    set number 0
    set last -1
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && $last >= 0} {
            lset lines $last 1 "[lindex $lines $last 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
        if {[string index [string trimleft $line] 0] ne "*"} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

# the words of an element line up to its first parameter or inline comment
proc netlist::nodes {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string index $word 0] in {$ ;} || [string equal -nocase $word params:]} {
            break
        }
        if {$word ne "/"} {
            lappend nodes $word
        }
    }
    return $nodes
}

# one subcircuit of a SPICE or CDL netlist: its ports with their directions from a PININFO, its MOS
# devices, the well and substrate ties, which LVS takes as wires, and a count of every element.
# Names compare without case, as SPICE reads them, and keep the spelling of their first use.
# Resistors are wires: the nets they join take one name, that of the port or rail among them.
proc netlist::read {path name} {
    variable ties
    variable resistors
    variable capacitors
    variable kinds
    set found ""
    set inside 0
    set ended 0
    set ports {}
    set spelling {}
    set entries {}
    set devices {}
    set wires {}
    set tied {}
    set joins {}
    set census [dict create mos 0 ties 0 resistors 0 capacitors 0]
    foreach entry [netlist::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$inside && $head eq "*.pininfo"} {
            foreach word [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOBiob])$} $word -> port direction]} {
                    refuse "$path line $number: garbled PININFO entry '$word'"
                }
                lappend entries [list $port [dict get {i input o output b inout} [string tolower $direction]] $number]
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
            if {$found ne "" && [string equal -nocase [lindex $words 1] $found]} {
                refuse "$path line $number: a second definition of $found"
            }
            if {$found eq "" && ($name eq "" || [string equal -nocase [lindex $words 1] $name])} {
                set found [lindex $words 1]
                set inside 1
                foreach port [netlist::nodes [lrange $words 1 end]] {
                    if {[dict exists $spelling [string tolower $port]]} {
                        refuse "$path line $number: port $port of $found is given twice"
                    }
                    dict set spelling [string tolower $port] $port
                    lappend ports $port
                }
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
        if {!$inside} {
            continue
        }
        if {$head eq ".param"} {
            continue
        }
        if {[string index $head 0] eq "."} {
            refuse "$path line $number: [lindex $words 0] inside the subcircuit $found, which the QA kit does not read"
        }

        set nodes {}
        foreach node [netlist::nodes $words] {
            set key [string tolower $node]
            if {![dict exists $spelling $key]} {
                dict set spelling $key $node
            }
            lappend nodes [dict get $spelling $key]
        }
        set element [lindex $words 0]
        set letter [string index $head 0]
        set model ""
        if {$letter in {m x}} {
            set model [string tolower [lindex $nodes end]]
            set nodes [lrange $nodes 0 end-1]
        }
        if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model -> - type]} {
            if {[llength $nodes] != 4} {
                refuse "$path line $number: $model $element has [llength $nodes] nodes, not drain, gate, source and bulk"
            }
            foreach word $words {
                if {[regexp -nocase {^m=(.*)$} $word -> count] && [string is double -strict $count] && $count == 0} {
                    refuse "$path line $number: $element has m=0, so it stands for no device"
                }
            }
            lassign $nodes drain gate source bulk
            lappend devices [dict create name $element type ${type}mos drain $drain gate $gate source $source bulk $bulk]
            dict incr census mos
        } elseif {$letter eq "m"} {
            if {$model eq ""} {
                refuse "$path line $number: garbled device '[string trim $line]'"
            }
            refuse "$path line $number: $element is a $model, which is not a MOS model of the kit"
        } elseif {$model in $ties} {
            if {[llength $nodes] != 2} {
                refuse "$path line $number: $model $element has [llength $nodes] nodes, not two"
            }
            lappend wires $nodes
            lappend tied [list $element $number $nodes]
            dict incr census ties
        } elseif {$model in $resistors || $letter eq "r"} {
            if {[llength $nodes] < 2} {
                refuse "$path line $number: resistor $element has [llength $nodes] nodes, not two"
            }
            lappend joins [list {*}[lrange $nodes 0 1] $element $number]
            dict incr census resistors
        } elseif {$model in $capacitors || $letter eq "c"} {
            if {[llength $nodes] < 2} {
                refuse "$path line $number: capacitor $element has [llength $nodes] nodes, not two"
            }
            dict incr census capacitors
        } elseif {$letter eq "x"} {
            if {$model eq ""} {
                refuse "$path line $number: garbled call '[string trim $line]'"
            }
            refuse "$path line $number: $element calls $model, which the QA kit cannot account for"
        } else {
            set kind [expr {[dict exists $kinds $letter] ? [dict get $kinds $letter] : "an element of unknown kind"}]
            refuse "$path line $number: $element is $kind, which the QA kit cannot account for"
        }
    }
    if {$found eq ""} {
        refuse "$path holds no subcircuit[expr {$name eq "" ? "" : " $name"}]"
    }
    if {!$ended} {
        refuse "$path: the subcircuit $found has no .ends"
    }

    set directions {}
    foreach entry $entries {
        lassign $entry port direction number
        set key [string tolower $port]
        if {![dict exists $spelling $key] || [dict get $spelling $key] ni $ports} {
            refuse "$path line $number: the PININFO gives a direction to $port, which is not a port of $found"
        }
        set port [dict get $spelling $key]
        if {[dict exists $directions $port]} {
            refuse "$path line $number: the PININFO gives port $port of $found a direction twice"
        }
        dict set directions $port $direction
    }
    if {[llength $entries] > 0} {
        foreach port $ports {
            if {![dict exists $directions $port]} {
                refuse "$path: port $port of $found has no direction in its PININFO"
            }
        }
    }

    # nets of channels and gates, which a tie or a resistor to a rail would hide from the levels
    set signals {}
    foreach device $devices {
        foreach terminal {drain gate source} {
            set net [dict get $device $terminal]
            if {![netlist::is_rail $net]} {
                dict set signals $net 1
            }
        }
    }
    foreach tie $tied {
        lassign $tie element number nodes
        foreach net $nodes {
            if {[dict exists $signals $net]} {
                refuse "$path line $number: tie $element joins $net, a net of a channel or a gate"
            }
        }
    }
    set names [netlist::joined $path $found $ports $joins $signals]
    set renamed {}
    foreach device $devices {
        foreach terminal {drain gate source bulk} {
            set net [dict get $device $terminal]
            if {[dict exists $names $net]} {
                dict set device $terminal [dict get $names $net]
            }
        }
        lappend renamed $device
    }
    set wires [lmap wire $wires {lmap net $wire {expr {[dict exists $names $net] ? [dict get $names $net] : $net}}}]
    return [dict create name $found path $path ports $ports directions $directions devices $renamed wires $wires \
        census $census three_state {}]
}

# the one name of each net that resistors join to others: the port or rail among them, else the
# first of them. Resistors that join two ports or rails leave nets that the QA kit cannot judge apart,
# and a resistor from a rail to a net of a channel or a gate is a load that it cannot judge.
proc netlist::joined {path cell ports joins signals} {
    set group {}
    foreach join $joins {
        set members {}
        foreach net [lrange $join 0 1] {
            foreach member [expr {[dict exists $group $net] ? [dict get $group $net] : [list $net]}] {
                if {$member ni $members} {
                    lappend members $member
                }
            }
        }
        foreach net $members {
            dict set group $net $members
        }
    }
    set names {}
    dict for {net members} $group {
        set fixed {}
        foreach member $members {
            if {[netlist::is_rail $member] || $member in $ports} {
                lappend fixed $member
            }
        }
        if {[llength $fixed] > 1} {
            refuse "$path: resistors of $cell join [join $fixed { and }], which the QA kit cannot judge apart"
        }
        set rail [lsearch -inline -regexp -nocase $fixed {^(vdd|vss)$}]
        foreach member $members {
            if {$rail ne "" && [dict exists $signals $member]} {
                refuse "$path: resistors of $cell join $member to $rail, a resistive load that switch-level levels cannot judge"
            }
        }
        dict set names $net [expr {[llength $fixed] == 1 ? [lindex $fixed 0] : [lindex $members 0]}]
    }
    return $names
}

# the summary of a cell's elements, each kind counted
proc netlist::census {cell} {
    set counts [dict get $cell census]
    set parts {}
    foreach {key one many} {mos MOS MOS ties tie ties resistors resistor resistors capacitors capacitor capacitors} {
        set count [dict get $counts $key]
        lappend parts "$count [expr {$count == 1 ? $one : $many}]"
    }
    return [join $parts {, }]
}

# the rails of a cell as the netlist spells them, with their levels
proc netlist::supplies {cell} {
    set supplies {}
    set nets [dict get $cell ports]
    foreach device [dict get $cell devices] {
        foreach terminal {drain gate source} {
            lappend nets [dict get $device $terminal]
        }
    }
    foreach net $nets {
        switch -- [string tolower $net] {
            vdd { dict set supplies $net 1 }
            vss { dict set supplies $net 0 }
        }
    }
    return $supplies
}

# a name given on the command line as the netlist spells it, or empty
proc netlist::spelled {cell name} {
    set nets [dict get $cell ports]
    foreach device [dict get $cell devices] {
        foreach terminal {drain gate source} {
            lappend nets [dict get $device $terminal]
        }
    }
    set index [lsearch -exact -nocase $nets $name]
    return [expr {$index < 0 ? "" : [lindex $nets $index]}]
}

# the pins of one cell of a Liberty file as {PIN {direction D three_state EXPR}}
proc netlist::liberty_pins {path name} {
    variable libraries
    if {![dict exists $libraries $path]} {
        try {
            dict set libraries $path [libertyfile::parse $path]
        } trap {LIBERTYFILE} {message} {
            refuse $message
        }
    }
    set statements [dict get $libraries $path]
    set cells {}
    foreach library [libertyfile::groups $statements library] {
        foreach group [libertyfile::groups [lindex $library 3] cell] {
            if {[string equal -nocase [lindex $group 2 0] $name]} {
                lappend cells $group
            }
        }
    }
    if {[llength $cells] != 1} {
        refuse "$path has [expr {[llength $cells] == 0 ? "no" : [llength $cells]}] cell $name"
    }
    set pins {}
    foreach pin [libertyfile::groups [lindex $cells 0 3] pin] {
        set body [lindex $pin 3]
        set direction [libertyfile::attribute $body direction]
        if {$direction ni {input output inout}} {
            refuse "$path: pin [lindex $pin 2] of $name has direction '$direction', not input, output or inout"
        }
        foreach pin_name [lindex $pin 2] {
            dict set pins $pin_name [dict create direction $direction three_state [libertyfile::attribute $body three_state]]
        }
    }
    return $pins
}

# the port directions and three-state conditions of a cell from its Liberty entry; the rails take
# theirs from the netlist, because a Liberty file may list them as pg_pin groups or not at all
proc netlist::apply_liberty {cell path} {
    set pins [netlist::liberty_pins $path [dict get $cell name]]
    set name [dict get $cell name]
    set given [dict get $cell directions]
    set directions {}
    set three_state [dict get $cell three_state]
    foreach port [dict get $cell ports] {
        set index [lsearch -exact -nocase [dict keys $pins] $port]
        if {$index < 0} {
            if {[netlist::is_rail $port]} {
                dict set directions $port [expr {[dict exists $given $port] ? [dict get $given $port] : "inout"}]
                continue
            }
            refuse "port $port of $name is not a pin of $name in $path"
        }
        set pin [dict get $pins [lindex [dict keys $pins] $index]]
        set direction [dict get $pin direction]
        if {[dict exists $given $port] && [dict get $given $port] ne $direction} {
            refuse "port $port of $name is an [dict get $given $port] in its PININFO and an $direction in $path"
        }
        dict set directions $port $direction
        if {[dict get $pin three_state] ne ""} {
            dict set three_state $port [dict get $pin three_state]
        }
    }
    foreach pin [dict keys $pins] {
        if {[lsearch -exact -nocase [dict get $cell ports] $pin] < 0} {
            refuse "pin $pin of $name in $path is not a port of its netlist"
        }
    }
    dict set cell directions $directions
    dict set cell three_state $three_state
    return $cell
}

# three-state conditions from the command line, PIN=EXPR each
proc netlist::apply_three_state {cell words} {
    set three_state [dict get $cell three_state]
    foreach word $words {
        if {![regexp {^([^=]+)=(.+)$} $word -> pin condition]} {
            refuse "--three-state takes PIN=EXPR, not '$word'"
        }
        set index [lsearch -exact -nocase [dict get $cell ports] $pin]
        if {$index < 0} {
            refuse "--three-state names $pin, which is not a port of [dict get $cell name]"
        }
        dict set three_state [lindex [dict get $cell ports] $index] $condition
    }
    dict set cell three_state $three_state
    return $cell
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

# the cell that a command line names, with the directions that --liberty and --three-state give,
# and the tap whose ties a tapless cell takes, if one is given
proc netlist::cell_and_tap {options} {
    set cell [netlist::read [dict get $options netlist] [lindex [dict get $options cell] 0]]
    if {[dict exists $options liberty]} {
        foreach path [dict get $options liberty] {
            set cell [netlist::apply_liberty $cell $path]
        }
    }
    if {[dict exists $options three-state]} {
        set cell [netlist::apply_three_state $cell [dict get $options three-state]]
    }
    set tap {}
    set tap_path [lindex [dict get $options tap] 0]
    if {$tap_path ne ""} {
        set tap [netlist::read $tap_path [file rootname [file tail $tap_path]]]
    }
    return [list $cell $tap]
}
