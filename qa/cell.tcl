namespace eval cell {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh qa/cell.tcl --netlist FILE --gds FILE --lef FILE ?--cell NAME? ?--liberty FILE? ?--tap TAP.spice? ?--report FILE.lyrdb?"
}

proc cell::refuse {message} {
    return -code error -errorcode {CELL} "qa-cell: $message"
}

proc cell::arguments {words} {
    variable root
    variable usage
    set options [dict create cell "" liberty "" tap [file join $root build netlist crow8_tap.spice] report ""]
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        if {$flag ni {--netlist --gds --lef --cell --liberty --tap --report}} {
            refuse "unknown argument $flag\n$usage"
        }
        if {[llength $words] == 0} {
            refuse "$flag needs a value\n$usage"
        }
        set words [lassign $words value]
        dict set options [string range $flag 2 end] $value
    }
    foreach key {netlist gds lef} {
        if {![dict exists $options $key]} {
            refuse "no --$key given\n$usage"
        }
    }
    if {[dict get $options cell] eq ""} {
        dict set options cell [file rootname [file tail [dict get $options gds]]]
    }
    if {[dict get $options report] eq ""} {
        dict set options report [file join $root build qa cell [dict get $options cell].lyrdb]
    }
    return $options
}

# each tool's result is its exit code and whether its output ended with its summary line; anything
# but exit 0 or 1 with that line means the tool did not finish its check, so it is refused
proc cell::verdict {netlist deck} {
    set words {}
    foreach result [list $netlist $deck] names {{passed flagged} {passed violations}} {
        lassign $result code summary
        if {$code in {0 1} && $summary} {
            lappend words [lindex $names $code]
        } else {
            lappend words refused
        }
    }
    if {"refused" in $words} {
        return [list {*}$words REFUSED 2]
    }
    if {$words eq {passed passed}} {
        return [list {*}$words PASS 0]
    }
    return [list {*}$words FLAGGED 1]
}

# a crash or a tool that does not start leaves no exit code
proc cell::run {command} {
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind -> code
    if {$kind eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list none $output]
}

proc cell::check {label command inputs prefix} {
    foreach path $inputs {
        if {![file isfile $path]} {
            puts "qa-cell: $path: no such file, so the $label did not run"
            return {none 0}
        }
    }
    lassign [run $command] code output
    if {$output ne ""} {
        puts $output
    }
    set last [lindex [split [string trimright $output] \n] end]
    return [list $code [expr {[string first $prefix $last] == 0}]]
}

proc cell::main {words} {
    variable root
    set options [arguments $words]
    set name [dict get $options cell]
    set netlist [dict get $options netlist]
    set tap [dict get $options tap]
    set liberty [dict get $options liberty]

    # netlist checks
    set command [list [info nameofexecutable] [file join $root qa qa.tcl] --cell $name --tap $tap]
    set inputs [list $netlist $tap]
    if {$liberty ne ""} {
        lappend command --liberty $liberty
        lappend inputs $liberty
    }
    lappend command $netlist
    set checks [check "netlist checks" $command $inputs "qa $name:"]

    # template deck
    set command [list [info nameofexecutable] [file join $root qa rules template_deck.tcl] --mode cell \
        --lef [dict get $options lef] --schematic $netlist --tap [file rootname [file tail $tap]] --top $name \
        --report [dict get $options report] [dict get $options gds]]
    set inputs [list [dict get $options gds] [dict get $options lef] $netlist]
    set deck [check "template deck" $command $inputs "template.drc:"]

    lassign [verdict $checks $deck] netlist_word deck_word word code
    puts "qa-cell $name: netlist checks $netlist_word, template deck $deck_word: $word"
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [cell::main $argv]
    } trap {CELL} {message} {
        puts stderr $message
        exit 2
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        exit 2
    }
}
