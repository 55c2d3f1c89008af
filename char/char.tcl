set directory [file dirname [file normalize [info script]]]
foreach part {expression setup logic deck measure check cells} {
    source [file join $directory $part.tcl]
}

proc char::options {arguments required} {
    set options {}
    foreach {key value} $arguments {
        if {![regexp {^--([a-z]+)$} $key -> name] || $name ni $required} {
            error "unknown option '$key' (options: --[join $required { --}])"
        }
        dict set options $name $value
    }
    foreach name $required {
        if {![dict exists $options $name]} {
            error "option --$name is missing"
        }
    }
    return $options
}

proc char::plan {options} {
    variable cells
    set name [dict get $options cell]
    set runs [dict keys [char::runs [char::describe $cells $name]]]
    set handle [open [dict get $options out].part w]
    puts $handle "CHAR_RUNS_$name := [join $runs { }]"
    close $handle
    file rename -force [dict get $options out].part [dict get $options out]
}

proc char::simulate {folder deck kit} {
    file mkdir $folder
    foreach stale {result.dict ngspice.log} {
        file delete [file join $folder $stale]
    }
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle [char::spiceinit $kit]
    close $handle

    # ngspice reads .spiceinit from HOME, so HOME is the run folder and no other init file is read
    set start [clock milliseconds]
    set status [catch {
        exec env HOME=[file normalize $folder] OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b deck.sp} sh [file normalize $folder] \
            > [file join $folder ngspice.log] 2>@1
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text ""
    if {[file exists [file join $folder ngspice.log]]} {
        set handle [open [file join $folder ngspice.log]]
        set text [read $handle]
        close $handle
    }
    if {$status != 0} {
        set lines [char::failures $text]
        if {[llength $lines] == 0} {
            set lines [lrange [split [string trim $text] \n] end-2 end]
        }
        error "ngspice in $folder stopped ($message): [join [lrange $lines 0 2] { / }]"
    }
    return [list $text $seconds]
}

proc char::run {options} {
    variable cells
    variable slews
    variable loads
    set name [dict get $options cell]
    set corner_name [dict get $options corner]
    set corner [char::corner $corner_name]
    set kit [char::kit [dict get $options kit]]
    set cell [char::describe $cells $name]
    set netlist [file normalize [dict get $options netlist]]
    set ports [char::ports $netlist $name]
    char::check_ports $cell $name $ports
    set runs [char::runs $cell]
    set run_name [dict get $options run]
    if {![dict exists $runs $run_name]} {
        error "$name has no run '$run_name' (runs: [join [dict keys $runs] {, }])"
    }
    set run [dict get $runs $run_name]
    set folder [dict get $options folder]
    set vdd [dict get $corner vdd]

    switch -- [dict get $run kind] {
        leakage {
            set deck [char::leakage_deck $name $cell $corner_name $kit $netlist $ports]
            set outputs [char::pins $cell output]
            lassign [char::simulate $folder $deck $kit] text seconds
            set points [char::read_points $text leakage $outputs]
            set wanted {}
            foreach gmin {default 1e-15} {
                set index 0
                foreach state [char::vectors [char::pins $cell input]] {
                    lappend wanted [list $gmin $index]
                    foreach pin $outputs {
                        set level [expression::evaluate [expression::parse [dict get $cell pins $pin function]] $state]
                        foreach point $points {
                            if {[dict get $point gmin] eq $gmin && [dict get $point state] == $index
                                    && abs([dict get $point $pin] - $level * $vdd) > 0.1 * $vdd} {
                                error "$pin is at [dict get $point $pin] V in state [char::condition $state], not at its level $level"
                            }
                        }
                    }
                    incr index
                }
            }
            char::expect_points $points leakage $wanted
        }
        capacitance {
            set pin [dict get $run pin]
            set deck [char::capacitance_deck $name $cell $corner_name $kit $netlist $ports $pin]
            lassign [char::simulate $folder $deck $kit] text seconds
            set points [char::read_points $text capacitance]
            set wanted {}
            set others [lsearch -all -inline -exact -not [char::pins $cell input] $pin]
            for {set index 0} {$index < [llength [char::vectors $others]]} {incr index} {
                lappend wanted [list rise $index] [list fall $index]
            }
            char::expect_points $points capacitance $wanted
        }
        arc {
            set deck [char::arc_deck $name $cell $corner_name $kit $netlist $ports $run_name $run]
            lassign [char::simulate $folder $deck $kit] text seconds
            set points [char::read_points $text arc]
            set wanted {}
            foreach edge [dict get $run edges] {
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        lappend wanted [list $edge $i $j]
                    }
                }
            }
            char::expect_points $points arc $wanted
            char::check_settled $points $vdd [char::directions $cell $run]
        }
    }
    set report {}
    if {[dict get $run kind] ne "leakage"} {
        set report [concat [char::deck_report $deck] [char::step_report $points]]
    }
    if {[llength $report] > 0} {
        error "[llength $report] points of $name $run_name at $corner_name broke the time-step limit: [join $report {; }]"
    }
    char::write_dict [file join $folder result.dict] [list cell $name corner $corner_name run $run_name \
        kind [dict get $run kind] seconds $seconds points $points]
}

proc char::directions {cell run} {
    set function [expression::parse [dict get $cell pins [dict get $run pin] function]]
    set directions {}
    foreach edge [dict get $run edges] {
        set before [dict merge [dict get $run state] [list [dict get $run related] [expr {$edge eq "rise" ? 0 : 1}]]]
        dict set directions $edge [expr {[expression::evaluate $function $before] ? "fall" : "rise"}]
    }
    return $directions
}

proc char::gather {options} {
    variable cells
    set result [char::collect $cells [dict get $options cell] [dict get $options corner] [dict get $options folder]]
    char::write_dict [dict get $options out] $result
}

proc char::summary {options} {
    variable cells
    set corner_name [dict get $options corner]
    char::corner $corner_name
    set count 0
    set seconds 0.0
    foreach name [dict get $options cells] {
        foreach run [dict keys [char::runs [char::describe $cells $name]]] {
            set result [char::read_result [file join [dict get $options folder] $name $run result.dict]]
            incr count
            set seconds [expr {$seconds + [dict get $result seconds]}]
        }
    }
    puts [format "char %s: %d ngspice runs, %.1f s of ngspice" $corner_name $count $seconds]
}

set commands {
    plan {cell out}
    run {corner cell run kit netlist folder}
    collect {corner cell folder out}
    summary {corner cells folder}
    check-step {corner cell kit netlist results dict folder}
    check-capacitance {corner cell pin kit netlist dict folder}
}
set command [lindex $argv 0]
if {![dict exists $commands $command]} {
    puts stderr "usage: char.tcl [join [dict keys $commands] |] --option value ..."
    exit 2
}
set procedures {plan plan run run collect gather summary summary check-step check_step check-capacitance check_capacitance}
if {[catch {
    char::[dict get $procedures $command] [char::options [lrange $argv 1 end] [dict get $commands $command]]
} message]} {
    puts stderr "char $command: $message"
    exit 1
}
