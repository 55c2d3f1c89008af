namespace eval steps {
    # make check's steps in their order; a log that lacks one of them cannot give the table
    variable order {layout char views char-check tests block qa signoff adders}
}

proc steps::fail {message} {
    return -code error -errorcode {STEPS} $message
}

proc steps::line {name seconds} {
    return "time $name: $seconds s"
}

# the step's command runs with make's output passed through, and its time is printed even when it
# fails, so a log shows how far a failed run got
proc steps::run {name command} {
    if {![regexp {^[a-z][a-z-]*$} $name]} {
        fail "step name '$name' is not a lower-case word"
    }
    if {[llength $command] == 0} {
        fail "step $name has no command"
    }
    set start [clock seconds]
    set status [catch {exec {*}$command >@stdout 2>@stderr} message options]
    puts [steps::line $name [expr {[clock seconds] - $start}]]
    flush stdout
    if {$status != 0} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            puts stderr "step $name: $message"
        }
        return 1
    }
    return 0
}

# the step lines of a log, in the order of the steps; a line that starts like one and does not
# parse, a step that appears twice or one that is missing stops the table
proc steps::times {text} {
    variable order
    set times {}
    foreach line [split $text \n] {
        if {![string match {time *} $line] || [regexp {^time char [A-Za-z0-9_]+: } $line]
                || [string match {time template deck *} $line]} {
            continue
        }
        if {![regexp {^time ([a-z][a-z-]*): ([0-9]+) s$} $line -> name seconds]} {
            fail "garbled step time: $line"
        }
        if {$name ni $order} {
            fail "unknown step '$name' in: $line"
        }
        if {[dict exists $times $name]} {
            fail "step $name has two times"
        }
        dict set times $name $seconds
    }
    set missing {}
    foreach name $order {
        if {![dict exists $times $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        fail "no time for step [join $missing {, }]"
    }
    return $times
}

# one markdown table of step times, a column for each log
proc steps::table {labels texts} {
    variable order
    set columns [lmap text $texts {steps::times $text}]
    set lines [list "| Step | [join $labels { | }] |" "|---|[string repeat ---| [llength $labels]]"]
    set totals [lrepeat [llength $labels] 0]
    foreach name $order {
        set cells {}
        set index 0
        foreach times $columns {
            set seconds [dict get $times $name]
            lappend cells "$seconds s"
            lset totals $index [expr {[lindex $totals $index] + $seconds}]
            incr index
        }
        lappend lines "| $name | [join $cells { | }] |"
    }
    lappend lines "| all steps | [join [lmap total $totals {format {%d s (%d min %d s)} $total [expr {$total / 60}] [expr {$total % 60}]}] { | }] |"
    return [join $lines \n]
}

proc steps::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        run {
            set command [lassign $arguments name]
            return [steps::run $name $command]
        }
        table {
            if {[llength $arguments] == 0 || [llength $arguments] % 2 != 0} {
                fail "usage: steps.tcl table LABEL LOG ?LABEL LOG ...?"
            }
            set labels {}
            set texts {}
            foreach {label path} $arguments {
                if {[catch {open $path r} handle]} {
                    fail "cannot read $path: $handle"
                }
                lappend labels $label
                lappend texts [read $handle]
                close $handle
            }
            puts [steps::table $labels $texts]
            return 0
        }
    }
    fail "usage: steps.tcl run NAME COMMAND ... | table LABEL LOG ?LABEL LOG ...?"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {steps::main $argv} status]} {
        puts stderr "steps: $status"
        exit 2
    }
    exit $status
}
