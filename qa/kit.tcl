set directory [file dirname [file normalize [info script]]]
source [file join $directory tdrop.tcl]
source [file join $directory bodytie.tcl]

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh qa/kit.tcl --kit DIR --liberty FILE --out FILE.md"
    variable holding {ff ff_bank latch latch_bank statetable}
}

proc kit::refuse {message} {
    return -code error -errorcode {KIT} "qa-kit: $message"
}

proc kit::arguments {words} {
    variable usage
    set options {}
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        if {$flag ni {--kit --liberty --out}} {
            refuse "unknown argument $flag\n$usage"
        }
        if {[llength $words] == 0} {
            refuse "$flag needs a value\n$usage"
        }
        set words [lassign $words value]
        dict set options [string range $flag 2 end] $value
    }
    foreach key {kit liberty out} {
        if {![dict exists $options $key]} {
            refuse "no --$key given\n$usage"
        }
    }
    return $options
}

# an absolute path with . and .. taken out by name alone: a PDK is often installed behind links,
# and normalize would write the report with the folder that a link points to
proc kit::absolute {path} {
    set parts {}
    foreach part [file split [file join [pwd] $path]] {
        switch -- $part {
            . {}
            .. {
                if {[llength $parts] > 1} {
                    set parts [lrange $parts 0 end-1]
                }
            }
            default { lappend parts $part }
        }
    }
    return [file join {*}$parts]
}

# a path as the report writes it, so that the report holds no folder of the machine
proc kit::shown {path} {
    variable root
    global env
    set path [kit::absolute $path]
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk [kit::absolute $env(PDK_ROOT)]
        if {[string first $pdk/ $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $pdk/] end]"
        }
    }
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# every cell group of a Liberty file
proc kit::cells {statements} {
    set cells {}
    foreach library [libertyfile::groups $statements library] {
        lappend cells {*}[libertyfile::groups [lindex $library 3] cell]
    }
    return $cells
}

# the cells that drive an output pin and hold no state, in the order of the file
proc kit::combinational {statements} {
    variable holding
    set names {}
    foreach group [kit::cells $statements] {
        set name [lindex $group 2 0]
        set body [lindex $group 3]
        set held [expr {[libertyfile::attribute $body clock_gating_integrated_cell] ne ""}]
        foreach kind $holding {
            if {[llength [libertyfile::groups $body $kind]] > 0} {
                set held 1
            }
        }
        set drives 0
        foreach pin [libertyfile::groups $body pin] {
            if {[libertyfile::attribute [lindex $pin 3] direction] eq "output"} {
                set drives 1
            }
        }
        if {$drives && !$held && [lsearch -exact -nocase $names $name] < 0} {
            lappend names $name
        }
    }
    return $names
}

# subcircuit names of a netlist, in lower case
proc kit::subcircuits {path} {
    if {![file isfile $path]} {
        refuse "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# one form of a cell judged, or the reason it was refused
proc kit::judge {path name liberty} {
    try {
        set cell [netlist::apply_liberty [netlist::read $path $name] $liberty]
        set nodes [tdrop::judge $cell]
        set bulks [bodytie::judge $cell]
    } trap {NETLIST} {message} {
        return [dict create refused $message]
    } trap {TDROP} {message} {
        return [dict create refused $message]
    }
    return [dict create refused "" cell $cell nodes $nodes bulks $bulks]
}

# the levels of a node verdict that are not strong, grouped by kind
proc kit::found {verdict} {
    set kinds {}
    foreach entry [dict get $verdict levels] {
        lassign $entry label kind
        dict lappend kinds $kind $label
    }
    set parts {}
    dict for {kind labels} $kinds {
        lappend parts "$kind in [join $labels {, }]"
    }
    return [join $parts {; }]
}

proc kit::verdict_text {verdict} {
    set text [dict get $verdict verdict]
    if {[llength [dict get $verdict levels]] > 0} {
        append text ", [kit::found $verdict]"
    }
    return $text
}

# the flagged nodes of one form but those named in skipped, each as {short full}: the short text
# for the report's table, the full one to print
proc kit::node_flags {form {skipped {}}} {
    set flags {}
    foreach verdict [dict get $form nodes] {
        if {[dict get $verdict verdict] eq "flagged" && [string tolower [dict get $verdict node]] ni $skipped} {
            lappend flags [list "[dict get $verdict node] [kit::found $verdict]" \
                [tdrop::describe [dict get $form cell] $verdict]]
        }
    }
    return $flags
}

proc kit::bulk_flags {form} {
    set flags {}
    foreach verdict [dict get $form bulks] {
        if {[dict get $verdict verdict] ne "tied"} {
            lappend flags [list "[dict get $verdict device] [dict get $verdict reason]" \
                [bodytie::describe [dict get $form cell] $verdict]]
        }
    }
    return $flags
}

# the nodes on which the CDL and SPICE forms disagree, as {node cdl spice}; names and vector labels
# compare without case, as the netlists read them
proc kit::misses {cdl spice} {
    set keyed {}
    foreach form [list $cdl $spice] side {0 1} {
        foreach verdict [dict get $form nodes] {
            set key [string tolower [dict get $verdict node]]
            dict set keyed $key node [dict get $verdict node]
            dict set keyed $key $side [list [dict get $verdict verdict] \
                [string tolower [dict get $verdict levels]] [string tolower [dict get $verdict off]]]
            dict set keyed $key text$side [kit::verdict_text $verdict]
        }
    }
    set misses {}
    dict for {key entry} $keyed {
        foreach side {0 1} {
            if {![dict exists $entry $side]} {
                dict set entry $side none
                dict set entry text$side "no such node"
            }
        }
        if {[dict get $entry 0] ne [dict get $entry 1]} {
            lappend misses [list [dict get $entry node] [dict get $entry text0] [dict get $entry text1]]
        }
    }
    return $misses
}

# a refusal on one line, with the paths of the machine written as the report writes them
proc kit::reason {message paths} {
    set map {}
    foreach path $paths {
        lappend map $path [kit::shown $path]
    }
    return [string map $map [lindex [split $message \n] 0]]
}

# the outcome of one cell from its two forms, and the lines to print about it
proc kit::outcome {name cdl spice paths} {
    set result [dict create cell $name nodes 0 flags {} off {} misses {} lines {}]
    set forms [dict create CDL $cdl SPICE $spice]
    set judged {}
    dict for {label form} $forms {
        if {[dict get $form refused] eq ""} {
            lappend judged $label
        }
    }

    if {[llength $judged] < 2} {
        set label [expr {"CDL" ni $judged ? "CDL" : "SPICE"}]
        set message [dict get $forms $label refused]
        set text [kit::reason $message $paths]
        if {[llength $judged] == 1} {
            set text "$label form: $text"
            set other [lindex $judged 0]
            set sides [dict create $label refused $other \
                "judged, [kit::plural [llength [dict get $forms $other nodes]] node nodes]"]
            dict set result misses [list [list "every node" [dict get $sides CDL] [dict get $sides SPICE]]]
            dict lappend result lines "miss $name: the $label form is refused and the $other form is judged"
        }
        dict set result outcome refused
        dict set result flags [list $text]
        dict lappend result lines "refused $name: [lindex [split $message \n] 0]"
        return $result
    }

    set flags [concat [kit::node_flags $cdl] [kit::bulk_flags $cdl]]
    set skipped [lmap verdict [dict get $cdl nodes] {
        expr {[dict get $verdict verdict] eq "flagged" ? [string tolower [dict get $verdict node]] : [continue]}
    }]
    set extra [kit::node_flags $spice $skipped]
    # the forms name their devices apart (MN0, XN0), so the SPICE form's bulks are given only where
    # the CDL form flags none
    if {[llength [kit::bulk_flags $cdl]] == 0} {
        lappend extra {*}[kit::bulk_flags $spice]
    }
    foreach flag $extra {
        lappend flags [list "[lindex $flag 0] (SPICE form)" [lindex $flag 1]]
    }
    foreach flag $flags {
        dict lappend result lines [lindex $flag 1]
    }
    foreach miss [kit::misses $cdl $spice] {
        lassign $miss node first second
        dict lappend result misses $miss
        dict lappend result lines "miss $name $node: CDL $first, SPICE $second"
    }
    set off {}
    foreach verdict [dict get $cdl nodes] {
        if {[dict get $verdict verdict] eq "three-state"} {
            lappend off [dict get $verdict node]
        }
    }
    dict set result nodes [llength [dict get $cdl nodes]]
    dict set result off $off
    dict set result flags [lmap flag $flags {lindex $flag 0}]
    dict set result outcome [expr {[llength $flags] > 0 ? "flagged" : "passed"}]
    return $result
}

proc kit::plural {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

proc kit::cell_text {text} {
    return [string map {| \\|} $text]
}

proc kit::report {results counts kit liberty cdl spice} {
    lassign $counts total passed flagged refused missed
    set lines {}
    lappend lines "This file is generated by qa/kit.tcl through `make qa-kit`. Edit the script, not this file." ""
    lappend lines "# QA kit on the standard cells of the PDK" ""
    set inside [expr {[string first $kit/ $liberty] == 0}]
    set liberty_shown [expr {$inside ? [string range $liberty [string length $kit/] end] : [kit::shown $liberty]}]
    lappend lines "The netlist checks of qa/tdrop.tcl and qa/bodytie.tcl are run on every combinational cell of\
        [kit::shown $kit]. A cell is combinational when its entry in $liberty_shown has an output pin and no ff,\
        latch or statetable group, and it is not a clock-gating cell. Each cell is judged twice, from\
        [string range $cdl [string length $kit/] end] and from [string range $spice [string length $kit/] end],\
        with the port directions and three-state conditions of the Liberty file. Both forms must give every node\
        the same verdict and the same levels. A cell has passed when neither form flags a node or a bulk, and it\
        is refused when either form cannot be read or judged. A flagged cell of the PDK is a finding of this\
        report and does not fail the run." ""
    lappend lines "| Combinational cells | Passed | Flagged | Refused | CDL and SPICE agree on every node |"
    lappend lines "|---|---|---|---|---|"
    lappend lines "| $total | $passed | $flagged | $refused | [expr {$missed ? "no, [kit::plural $missed miss misses]" : "yes"}] |" ""
    lappend lines "## Cells" ""
    lappend lines "A flagged node is given with the input vectors in which it is not strong. An output is off by\
        design when it floats in every vector where its three_state condition holds and is strong in the others." ""
    lappend lines "| Cell | Outcome | Nodes judged | Flagged nodes or refusal | Off by design |"
    lappend lines "|---|---|---|---|---|"
    foreach result $results {
        lappend lines [format "| %s | %s | %d | %s | %s |" [dict get $result cell] [dict get $result outcome] \
            [dict get $result nodes] [kit::cell_text [join [dict get $result flags] {; }]] \
            [join [dict get $result off] {, }]]
    }
    if {$missed > 0} {
        lappend lines "" "## Misses" ""
        lappend lines "These nodes are judged differently from the CDL and from the SPICE netlist." ""
        lappend lines "| Cell | Node | CDL | SPICE |"
        lappend lines "|---|---|---|---|"
        foreach result $results {
            foreach miss [dict get $result misses] {
                lassign $miss node first second
                lappend lines [format "| %s | %s | %s | %s |" [dict get $result cell] $node [kit::cell_text $first] \
                    [kit::cell_text $second]]
            }
        }
    }
    return [join $lines \n]\n
}

proc kit::main {words} {
    set options [kit::arguments $words]
    set kit [kit::absolute [dict get $options kit]]
    set liberty [kit::absolute [dict get $options liberty]]
    set out [dict get $options out]
    if {![file isdirectory $kit]} {
        refuse "$kit: no such folder"
    }
    set library [file tail $kit]
    set cdl [file join $kit cdl $library.cdl]
    set spice [file join $kit spice $library.spice]

    # combinational cells
    try {
        set statements [libertyfile::parse $liberty]
    } trap {LIBERTYFILE} {message} {
        refuse $message
    }
    set names [kit::combinational $statements]
    puts "[file tail $liberty]: [kit::plural [llength [kit::cells $statements]] cell cells], [llength $names] combinational"
    if {[llength $names] == 0} {
        refuse "$liberty has no combinational cell"
    }
    set absent {}
    foreach path [list $cdl $spice] {
        set present [kit::subcircuits $path]
        puts "[file tail $path]: [kit::plural [llength $present] subcircuit subcircuits]"
        set missing [lmap name $names {expr {[string tolower $name] in $present ? [continue] : $name}}]
        if {[llength $missing] > 0} {
            lappend absent "$path lacks [kit::plural [llength $missing] "combinational cell" "combinational cells"]\
                of [file tail $liberty]: [join $missing {, }]"
        }
    }
    if {[llength $absent] > 0} {
        refuse [join $absent "\nqa-kit: "]
    }

    # both forms of every cell
    set results {}
    set counts [dict create passed 0 flagged 0 refused 0]
    set missed 0
    foreach name $names {
        set result [kit::outcome $name [kit::judge $cdl $name $liberty] [kit::judge $spice $name $liberty] \
            [list $liberty $kit]]
        foreach line [dict get $result lines] {
            puts $line
        }
        puts "qa-kit $name: [dict get $result outcome], [kit::plural [dict get $result nodes] node nodes]"
        dict incr counts [dict get $result outcome]
        incr missed [llength [dict get $result misses]]
        lappend results $result
    }

    set summary [list [llength $names] {*}[dict values $counts] $missed]
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts -nonewline $handle [kit::report $results $summary $kit $liberty $cdl $spice]
    close $handle
    file rename -force $out.part $out

    puts [format "qa-kit %s: %s, %d passed, %d flagged, %d refused; %s" $library \
        [kit::plural [llength $names] "combinational cell" "combinational cells"] {*}[dict values $counts] \
        [expr {$missed ? "CDL and SPICE disagree on [kit::plural $missed node nodes]" : "CDL and SPICE agree on every node"}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [kit::main $argv]
    } trap {KIT} {message} {
        puts stderr $message
        exit 2
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        exit 2
    }
}
