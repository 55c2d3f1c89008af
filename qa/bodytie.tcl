source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval bodytie {
    variable usage "usage: tclsh qa/bodytie.tcl ?--tap TAP.spice? ?--cell NAME? CELL.spice"
    variable rails {pmos 1 nmos 0}
}

proc bodytie::refuse {message} {
    return -code error -errorcode {BODYTIE} "bodytie: $message"
}

proc bodytie::read {path name} {
    try {
        return [netlist::read $path $name]
    } trap {NETLIST} {message} {
        refuse $message
    }
}

# nets joined by the ties, as groups that each net names; names compare without case
proc bodytie::groups {wires} {
    set group {}
    foreach wire $wires {
        set wire [string tolower $wire]
        lassign $wire first second
        foreach net $wire {
            if {![dict exists $group $net]} {
                dict set group $net [list $net]
            }
        }
        set joined [lsort -unique [concat [dict get $group $first] [dict get $group $second]]]
        foreach net $joined {
            dict set group $net $joined
        }
    }
    return $group
}

# a verdict for each MOS bulk: tied when its net reaches the device's rail and not the other one
proc bodytie::judge {cell {tap {}}} {
    variable rails
    set wires [dict get $cell wires]
    set through ""
    if {[llength $wires] == 0 && $tap ne {}} {
        set wires [dict get $tap wires]
        set through " through [dict get $tap name]"
    }
    set group [bodytie::groups $wires]
    set spelled {1 VDD 0 VSS}
    dict for {net level} [netlist::supplies $cell] {
        dict set spelled $level $net
    }
    # the tap's ties reach the cell's well and substrate, which carry bulks alone, so a net of a
    # channel or a gate that happens to share a name with the tap's is not tied by them
    set signals {}
    if {$through ne ""} {
        foreach device [dict get $cell devices] {
            foreach terminal {drain gate source} {
                dict set signals [string tolower [dict get $device $terminal]] 1
            }
        }
    }
    set verdicts {}
    foreach device [dict get $cell devices] {
        set bulk [dict get $device bulk]
        set key [string tolower $bulk]
        set reached [list $key]
        if {[dict exists $group $key] && ![dict exists $signals $key]} {
            set reached [dict get $group $key]
        }
        set level [dict get $rails [dict get $device type]]
        set own [dict get $spelled $level]
        set other [dict get $spelled [expr {!$level}]]
        if {[string tolower $own] in $reached && [string tolower $other] ni $reached} {
            set verdict tied
            set reason "bulk on $bulk, which reaches $own[expr {$key eq [string tolower $own] ? "" : $through}]"
        } elseif {[string tolower $own] in $reached} {
            set verdict flagged
            set reason "bulk on $bulk, which reaches both $own and $other"
        } else {
            set verdict flagged
            set reason "bulk on $bulk, not on $own"
        }
        lappend verdicts [dict create device [dict get $device name] type [dict get $device type] bulk $bulk \
            verdict $verdict reason $reason]
    }
    return $verdicts
}

proc bodytie::describe {cell verdict} {
    return [format "bulk %s %s %s: %s" [dict get $cell name] [dict get $verdict device] [dict get $verdict verdict] \
        [dict get $verdict reason]]
}

proc bodytie::main {words} {
    variable usage
    try {
        set options [netlist::arguments $words {tap cell} $usage]
        lassign [netlist::cell_and_tap $options] cell tap
    } trap {NETLIST} {message} {
        refuse $message
    }
    set flagged 0
    foreach verdict [bodytie::judge $cell $tap] {
        puts [bodytie::describe $cell $verdict]
        if {[dict get $verdict verdict] ne "tied"} {
            incr flagged
        }
    }
    set count [llength [dict get $cell devices]]
    puts [format "bodytie %s: %d of %d bulks tied%s" [dict get $cell name] [expr {$count - $flagged}] $count \
        [expr {$flagged ? ", $flagged flagged" : ""}]]
    return [expr {$flagged > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [bodytie::main $argv]
    } trap {BODYTIE} {message} {
        puts stderr $message
        exit 2
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        exit 2
    }
}
