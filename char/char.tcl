set directory [file dirname [file normalize [info script]]]
foreach part {expression setup logic deck measure check cells} {
    source [file join $directory $part.tcl]
}

proc char::plan {options} {
    variable cells
    set name [dict get $options cell]
    set cell [char::describe $cells $name]
    char::history $cell
    # table runs first, because make starts the runs of a cell in this order
    set runs {}
    foreach kind {arc through capacitance leakage} {
        dict for {run_name run} [char::runs $cell] {
            if {[dict get $run kind] eq $kind} {
                lappend runs $run_name
            }
        }
    }
    if {[llength $runs] != [dict size [char::runs $cell]]} {
        error "$name has a run of a kind that the plan does not order"
    }
    set handle [open [dict get $options out].part w]
    puts $handle "CHAR_RUNS_$name := [join $runs { }]"
    puts $handle "CHAR_HOLDS_$name := [expr {[char::history $cell] ne "" ? "holds" : ""}]"
    close $handle
    file rename -force [dict get $options out].part [dict get $options out]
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
    set hold [char::history $cell]
    set extra {}
    set report {}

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
        through {
            variable through_loads
            set inputs [dict get $run inputs]
            set deck [char::through_deck $name $cell $corner_name $kit $netlist $ports [dict get $run pin] $inputs]
            lassign [char::simulate $folder $deck $kit] text seconds
            set points [char::read_points $text through]
            set wanted {}
            foreach pin $inputs {
                set others [lsearch -all -inline -exact -not [char::pins $cell input] $pin]
                for {set index 0} {$index < [llength [char::vectors $others]]} {incr index} {
                    for {set k 0} {$k < [llength $through_loads]} {incr k} {
                        lappend wanted [list $pin rise $index $k] [list $pin fall $index $k]
                    }
                }
            }
            char::expect_points $points through $wanted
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
            if {$hold ne ""} {
                set history [char::history_run $name $cell $corner_name $kit $netlist $ports $run_name $run $hold $folder]
                set report [dict get $history report]
                set extra [list hold $hold preceding [dict get $history preceding] \
                    times [dict create operating $seconds {*}[dict get $history times]] \
                    operating $points screen [dict get $history screen] history [dict get $history points]]
                set points [char::keep_greater $points [dict get $history points]]
                set seconds [expr {$seconds + [dict get $history times screen] + [dict get $history times history]}]
            }
        }
    }
    if {[dict get $run kind] ne "leakage"} {
        set report [concat [char::deck_report $deck] [char::step_report $points] $report]
    }
    if {[llength $report] > 0} {
        error "[llength $report] points of $name $run_name at $corner_name broke the time-step limit: [join $report {; }]"
    }
    char::write_dict [file join $folder result.dict] [list cell $name corner $corner_name run $run_name \
        kind [dict get $run kind] seconds $seconds points $points {*}$extra]
}

# every hold that the screening decks of a cell with history start from, in one deck a corner
proc char::holds {options} {
    variable cells
    set name [dict get $options cell]
    set corner_name [dict get $options corner]
    char::corner $corner_name
    set kit [char::kit [dict get $options kit]]
    set cell [char::describe $cells $name]
    set hold [char::history $cell]
    if {$hold eq ""} {
        error "$name has no history, so no holds"
    }
    set netlist [file normalize [dict get $options netlist]]
    set ports [char::ports $netlist $name]
    char::check_ports $cell $name $ports
    set folder [dict get $options folder]
    set keys [char::hold_keys $cell]
    set deck [char::holds_deck $name $cell $corner_name $kit $netlist $ports $hold $keys]
    lassign [char::simulate $folder $deck $kit] text seconds
    if {![regexp -line {^crow8 done$} $text]} {
        error "the ngspice log stops before its last line (crow8 done)"
    }
    set failed [char::failures $text]
    if {[llength $failed] > 0} {
        error "ngspice failed: [join [lrange $failed 0 4] { / }]"
    }
    set held [char::read_held $text [char::state_nodes $cell $netlist $name] $keys 4]
    set report [char::deck_report $deck]
    dict for {key facts} $held {
        if {[dict get $facts step] > $char::step_limit * (1 + 1e-6)} {
            lappend report [format "the hold %s took a time step of %.6g ps" $key [expr {[dict get $facts step] * 1e12}]]
        }
    }
    if {[llength $report] > 0} {
        error "[llength $report] holds of $name at $corner_name broke the time-step limit: [join $report {; }]"
    }
    char::write_dict [file join $folder result.dict] [list cell $name corner $corner_name run holds kind holds \
        seconds $seconds points {} held $held]
}

# the arc's table after its slowest preceding vectors: every preceding vector of each edge at the
# screening points, then each vector that was slowest at one of them at every other grid point, each
# deck in a folder of its own. The screening points start from the cell's holds (char::holds), and
# the history deck from those too at the loads they share, holding the other loads once each.
proc char::history_run {name cell corner_name kit netlist ports run_name run hold folder} {
    variable slews
    variable loads
    variable screen_points
    set vdd [dict get [char::corner $corner_name] vdd]
    set directions [char::directions $cell $run]
    set inputs [char::pins $cell input]
    set edges [dict get $run edges]
    set vectors [char::vectors $inputs]
    set related [dict get $run related]
    set nodes [char::state_nodes $cell $netlist $name]
    set path [file join [file dirname $folder] holds result.dict]
    set result [char::read_result $path {cell corner kind held}]
    if {[list [dict get $result cell] [dict get $result corner] [dict get $result kind]] ne [list $name $corner_name holds]} {
        error "$path holds the [dict get $result kind] of [dict get $result cell] at [dict get $result corner], not the holds of $name at $corner_name"
    }
    set holds [dict get $result held]

    # screening from the cell's holds
    set wanted {}
    foreach edge $edges {
        set before [char::order [dict merge [dict get $run state] [list $related [expr {$edge eq "rise" ? 0 : 1}]]] $inputs]
        for {set vector 0} {$vector < [llength $vectors]} {incr vector} {
            if {[lindex $vectors $vector] eq $before} {
                continue
            }
            foreach point $screen_points {
                lappend wanted [list $edge $vector {*}$point]
            }
        }
    }
    set held {}
    foreach point $wanted {
        lassign $point edge vector i j
        set key [list $vector {*}[char::hold_key $run $edge $j $inputs $vectors] $j]
        if {![dict exists $holds $key]} {
            error "the holds of $name have none for the $edge edge after vector $vector at load index $j"
        }
        dict set held [list $edge $vector $j] [dict get $holds $key]
    }
    set states [dict map {key facts} $held {dict get $facts levels}]
    set deck [char::restart_deck $name $cell $corner_name $kit $netlist $ports $run_name $run $hold $wanted $states]
    lassign [char::simulate [file join $folder screen] $deck $kit] text screen_seconds
    set screen [char::read_points $text history]
    char::expect_points $screen history $wanted
    char::read_held $text $nodes {}
    set screen [char::with_held_steps $screen $held]
    char::check_settled $screen $vdd $directions
    set report [concat [char::deck_report $deck] [char::step_report $screen]]
    set choice [char::preceding_choice $screen $edges]

    # the slowest vectors over the rest of the grid
    set kept {}
    set wanted {}
    foreach edge $edges {
        foreach vector [dict get $choice $edge] {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set found 0
                    foreach point $screen {
                        if {[list [dict get $point edge] [dict get $point vector] [dict get $point row] [dict get $point column]]
                                eq [list $edge $vector $i $j]} {
                            lappend kept $point
                            set found 1
                        }
                    }
                    if {!$found} {
                        lappend wanted [list $edge $vector $i $j]
                    }
                }
            }
        }
    }
    set states {}
    set fresh {}
    foreach key [lsort -unique [lmap point $wanted {lreplace $point 2 2}]] {
        if {[dict exists $held $key]} {
            dict set states $key [dict get $held $key levels]
        } else {
            lappend fresh $key
        }
    }
    set deck [char::restart_deck $name $cell $corner_name $kit $netlist $ports $run_name $run $hold $wanted $states]
    lassign [char::simulate [file join $folder history] $deck $kit] text history_seconds
    set points [char::read_points $text history]
    char::expect_points $points history $wanted
    set points [char::with_held_steps $points [dict merge $held [char::read_held $text $nodes $fresh]]]
    char::check_settled $points $vdd $directions
    lappend report {*}[char::deck_report $deck] {*}[char::step_report $points]

    set preceding {}
    dict for {edge chosen} $choice {
        dict set preceding $edge [list vectors $chosen when [lmap vector $chosen {char::condition [lindex $vectors $vector]}]]
    }
    return [list points [concat $kept $points] screen $screen preceding $preceding report $report \
        times [list screen $screen_seconds history $history_seconds]]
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
    set results {}
    foreach name [dict get $options cells] {
        dict set results $name {}
        set cell [char::describe $cells $name]
        set runs [dict keys [char::runs $cell]]
        if {[char::history $cell] ne ""} {
            lappend runs holds
        }
        foreach run $runs {
            set path [file join [dict get $options folder] $name $run result.dict]
            dict set results $name $path [char::read_result $path {kind seconds}]
        }
    }
    puts [join [char::time_report $corner_name [dict get $options cells] $results] \n]
}

set commands {
    plan {cell out}
    run {corner cell run kit netlist folder}
    holds {corner cell kit netlist folder}
    collect {corner cell folder out}
    summary {corner cells folder}
    check-step {corner cell kit netlist results dict folder}
    check-capacitance {corner cell pin state kit netlist results folder}
}
set command [lindex $argv 0]
if {![dict exists $commands $command]} {
    puts stderr "usage: char.tcl [join [dict keys $commands] |] --option value ..."
    exit 2
}
set procedures {plan plan run run holds holds collect gather summary summary check-step check_step check-capacitance check_capacitance}
if {[catch {
    char::[dict get $procedures $command] [char::options [lrange $argv 1 end] [dict get $commands $command]]
} message]} {
    puts stderr "char $command: $message"
    exit 1
}
