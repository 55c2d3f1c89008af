set directory [file dirname [file normalize [info script]]]
source [file join $directory tdrop.tcl]
source [file join $directory bodytie.tcl]

namespace eval qa {
    variable usage "usage: tclsh qa/qa.tcl ?--cell NAME? ?--node NAME? ?--liberty FILE? ?--three-state PIN=EXPR ...? ?--tap TAP.spice? ?--start NET=0|1 ...? ?--csv FILE? CELL.spice"
}

proc qa::refuse {message} {
    return -code error -errorcode {QA} "qa: $message"
}

# the CSV rows of one cell: cell, kind, name, verdict, and what was found
proc qa::rows {cell nodes bulks} {
    set rows {}
    foreach verdict $nodes {
        set found {}
        foreach entry [dict get $verdict levels] {
            lappend found "[lindex $entry 1] in [lindex $entry 0]"
        }
        foreach label [dict get $verdict off] {
            lappend found "off by design in $label"
        }
        set gates [join [dict get $verdict gates] { }]
        lappend rows [list [dict get $cell name] node [dict get $verdict node] [dict get $verdict verdict] \
            [join $found {; }] [expr {[dict get $verdict output] ? "output" : ""}] $gates]
    }
    foreach verdict $bulks {
        lappend rows [list [dict get $cell name] bulk [dict get $verdict device] [dict get $verdict verdict] \
            [dict get $verdict reason] "" ""]
    }
    return $rows
}

proc qa::csv_field {text} {
    if {[regexp {[,"]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

proc qa::main {words} {
    variable usage
    try {
        set options [netlist::arguments $words {cell node liberty three-state tap start csv} $usage]
        lassign [netlist::cell_and_tap $options] cell tap
    } trap {NETLIST} {message} {
        refuse $message
    }
    set only [lindex [dict get $options node] 0]
    set starts [dict get $options start]
    set csv [lindex [dict get $options csv] 0]
    set nodes [tdrop::judge $cell [tdrop::start_levels $starts]]
    set bulks [bodytie::judge $cell $tap]
    if {$only ne ""} {
        set nodes [lmap verdict $nodes {expr {[string equal -nocase [dict get $verdict node] $only] ? $verdict : [continue]}}]
        if {[llength $nodes] == 0} {
            refuse "[dict get $cell name] has no judged node $only"
        }
        set bulks {}
    }
    set flagged 0
    foreach verdict $nodes {
        puts [tdrop::describe $cell $verdict]
        incr flagged [expr {[dict get $verdict verdict] eq "flagged"}]
    }
    foreach verdict $bulks {
        puts [bodytie::describe $cell $verdict]
        incr flagged [expr {[dict get $verdict verdict] ne "tied"}]
    }
    if {$csv ne ""} {
        set handle [open $csv.part w]
        foreach row [qa::rows $cell $nodes $bulks] {
            puts $handle [join [lmap field $row {qa::csv_field $field}] ,]
        }
        close $handle
        file rename -force $csv.part $csv
    }
    puts [format "qa %s: %d nodes, %d bulks, %d flagged; %s" [dict get $cell name] [llength $nodes] [llength $bulks] \
        $flagged [netlist::census $cell]]
    return [expr {$flagged > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [qa::main $argv]
    } trap {QA} {message} {
        puts stderr $message
        exit 2
    } trap {TDROP} {message} {
        puts stderr $message
        exit 2
    } trap {BODYTIE} {message} {
        puts stderr $message
        exit 2
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        exit 2
    }
}
