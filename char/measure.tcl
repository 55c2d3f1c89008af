namespace eval char {
    variable labels {arc {edge row column} capacitance {edge state} leakage {gmin state} through {pin edge state load}
        history {edge vector row column}}
    variable fields {
        arc {tin qvdd qin step delay slew vend start stop tmax}
        history {tin qvdd qin step delay slew vend vstart start stop tmax}
        capacitance {tin qvdd qin step start stop tmax}
        leakage {all supplies}
        through {tin qvdd qin step start stop tmax}
    }
}

# ngspice exits 0 after most errors, so its log is the verdict
proc char::failures {text} {
    set pattern {^.*(?:\m[Ee]rror|\mERROR|failed|aborted|[Tt]imestep too small|singular|[Cc]ould not|[Cc]annot|[Uu]nknown (?:subckt|model|device)).*$}
    return [regexp -all -inline -line $pattern $text]
}

proc char::read_points {text kind {extra {}}} {
    variable labels
    variable fields
    set failed [char::failures $text]
    if {[llength $failed] > 0} {
        error "ngspice failed: [join [lrange $failed 0 4] { / }]"
    }
    if {![regexp -line {^crow8 done$} $text]} {
        error "the ngspice log stops before its last line (crow8 done)"
    }
    set names [dict get $labels $kind]
    set expected [lsort [concat [dict get $fields $kind] $extra]]
    set points {}
    foreach line [split $text \n] {
        if {[lindex [split $line] 0] ne "point"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set label [lrange $words 1 [llength $names]]
        set values [lrange $words [expr {[llength $names] + 1}] end]
        if {[llength $label] != [llength $names] || [llength $values] % 2 != 0} {
            error "garbled ngspice line: $line"
        }
        set point {}
        foreach name $names word $label {
            dict set point $name $word
        }
        foreach {name value} $values {
            if {$name ni $expected || ![string is double -strict $value]} {
                error "garbled ngspice line: $line"
            }
            dict set point $name $value
        }
        if {[lsort [dict keys $point]] ne [lsort [concat $names $expected]]} {
            error "ngspice line lacks a value: $line"
        }
        lappend points $point
    }
    return $points
}

# the held states of a deck: "held KEY step S NODE LEVEL ..." lines, with a key of size words
# ({edge vector column} from char::restart_deck, {preceding pre-edge output column} from
# char::holds_deck), each with its largest step and the level of every state node
proc char::read_held {text nodes wanted {size 3}} {
    set held {}
    foreach line [split $text \n] {
        if {[lindex [split $line] 0] ne "held"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lrange $words 1 $size]
        set step [lindex $words [expr {$size + 2}]]
        set values [lrange $words [expr {$size + 3}] end]
        if {[lindex $words [expr {$size + 1}]] ne "step" || ![string is double -strict $step] || [llength $values] % 2 != 0} {
            error "garbled ngspice line: $line"
        }
        if {[dict exists $held $key]} {
            error "ngspice gave the held state '$key' twice"
        }
        set levels {}
        foreach {node level} $values {
            if {$node ni $nodes || ![string is double -strict $level]} {
                error "garbled ngspice line: $line"
            }
            dict set levels $node $level
        }
        if {[dict size $levels] != [llength $nodes]} {
            error "ngspice line lacks a level: $line"
        }
        dict set held $key [list step $step levels $levels]
    }
    foreach key $wanted {
        if {![dict exists $held $key]} {
            error "ngspice gave no held state for '$key'"
        }
    }
    if {[dict size $held] != [llength $wanted]} {
        error "ngspice gave [dict size $held] held states where [llength $wanted] were asked for"
    }
    return $held
}

# a point whose edge started from a held state took the larger of its own step and the hold's
proc char::with_held_steps {points held} {
    set result {}
    foreach point $points {
        set key [list [dict get $point edge] [dict get $point vector] [dict get $point column]]
        if {![dict exists $held $key]} {
            error "no held state for the point '[dict get $point edge] [dict get $point vector] [dict get $point row] [dict get $point column]'"
        }
        dict set point step [expr {max([dict get $point step], [dict get $held $key step])}]
        lappend result $point
    }
    return $result
}

proc char::expect_points {points kind wanted} {
    variable labels
    set found {}
    foreach point $points {
        set key {}
        foreach name [dict get $labels $kind] {
            lappend key [dict get $point $name]
        }
        if {$key in $found} {
            error "ngspice gave the point '$key' twice"
        }
        lappend found $key
    }
    foreach key $wanted {
        if {$key ni $found} {
            error "ngspice gave no figures for the point '$key' ([llength $found] of [llength $wanted] points)"
        }
    }
    if {[llength $found] != [llength $wanted]} {
        error "ngspice gave [llength $found] points where [llength $wanted] were asked for"
    }
}

proc char::step_report {points} {
    variable step_limit
    variable slews
    variable loads
    set report {}
    foreach point $points {
        set largest [expr {max([dict get $point step], [dict get $point tmax])}]
        if {$largest <= $step_limit * (1 + 1e-6)} {
            continue
        }
        set where [dict get $point edge]
        if {[dict exists $point row]} {
            set slew [lindex $slews [dict get $point row]]
            set load [expr {[lindex $loads [dict get $point column]] * 1e3}]
            append where " edge at slew $slew ns, load $load fF"
            if {[dict exists $point vector]} {
                append where " after preceding vector [dict get $point vector]"
            }
        } else {
            append where " edge in state [dict get $point state]"
        }
        lappend report [format "%s took a time step of %.6g ps, above %.6g ps" $where \
            [expr {$largest * 1e12}] [expr {$step_limit * 1e12}]]
    }
    return $report
}

proc char::deck_report {deck} {
    variable step_limit
    set report {}
    foreach line [split $deck \n] {
        if {[lindex $line 0] ne "tran"} {
            continue
        }
        set largest [lindex $line 4]
        if {![string is double -strict $largest] || $largest > $step_limit * (1 + 1e-6)} {
            lappend report [format "the deck line '%s' allows a time step above %.3g ps" $line [expr {$step_limit * 1e12}]]
        }
    }
    return $report
}

# a point after a preceding vector must also find the output at its level when the edge starts, within
# the 10% of the leakage run and not 2%, because a weak inner node that has not yet crept to its level
# holds the output a few per cent off its rail (2.4% on the stand-in 15T adder at slow_1p08V_125C)
proc char::check_settled {points vdd directions} {
    variable slews
    variable loads
    foreach point $points {
        set direction [dict get $directions [dict get $point edge]]
        set rail [expr {$direction eq "rise" ? $vdd : 0}]
        set first [expr {$direction eq "rise" ? 0 : $vdd}]
        if {[dict exists $point vstart] && abs([dict get $point vstart] - $first) > 0.1 * $vdd} {
            error [format "the output is at %.3g V, not within 10%% of %s V, when the %s edge starts at slew %s ns, load %s fF after preceding vector %s: the hold is too short" \
                [dict get $point vstart] $first [dict get $point edge] [lindex $slews [dict get $point row]] \
                [expr {[lindex $loads [dict get $point column]] * 1e3}] [dict get $point vector]]
        }
        if {abs([dict get $point vend] - $rail) > 0.02 * $vdd} {
            set after ""
            if {[dict exists $point vector]} {
                set after " after preceding vector [dict get $point vector]"
            }
            error [format "the output ends at %.3g V, not within 2%% of %s V, after the %s edge at slew %s ns, load %s fF%s: the run is too short" \
                [dict get $point vend] $rail [dict get $point edge] [lindex $slews [dict get $point row]] \
                [expr {[lindex $loads [dict get $point column]] * 1e3}] $after]
        }
    }
}

# per grid point, the index of the slowest table; a tie keeps the first
proc char::slowest {tables} {
    set choice {}
    set rows [llength [lindex $tables 0]]
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [lindex $tables 0 $i]]} {incr j} {
            set best 0
            for {set k 1} {$k < [llength $tables]} {incr k} {
                if {[lindex $tables $k $i $j] > [lindex $tables $best $i $j]} {
                    set best $k
                }
            }
            lappend row $best
        }
        lappend choice $row
    }
    return $choice
}

# for each edge, the preceding vectors that give the greatest delay at one or more screening points, in
# the order of their index; a tie at a point keeps the lower index
proc char::preceding_choice {points edges} {
    set slowest {}
    foreach point $points {
        set key [list [dict get $point row] [dict get $point column]]
        set edge [dict get $point edge]
        set vector [dict get $point vector]
        if {![dict exists $slowest $edge $key]} {
            dict set slowest $edge $key [list $vector [dict get $point delay]]
            continue
        }
        lassign [dict get $slowest $edge $key] best delay
        if {[dict get $point delay] > $delay || ([dict get $point delay] == $delay && $vector < $best)} {
            dict set slowest $edge $key [list $vector [dict get $point delay]]
        }
    }
    set choice {}
    foreach edge $edges {
        if {![dict exists $slowest $edge]} {
            error "no preceding vector was tried on the $edge edge"
        }
        set vectors {}
        foreach winner [dict values [dict get $slowest $edge]] {
            lappend vectors [lindex $winner 0]
        }
        dict set choice $edge [lsort -integer -unique $vectors]
    }
    return $choice
}

# each table point keeps the greater delay and the greater slew over its operating-point start and its
# history starts, with the start that gave each and the vector of a history start; every other figure
# stays from the operating-point start, and a tie keeps the operating point and then the lower vector
proc char::keep_greater {operating history} {
    set kept {}
    set used 0
    foreach point $operating {
        set matches {}
        foreach other $history {
            if {[dict get $other edge] eq [dict get $point edge] && [dict get $other row] == [dict get $point row]
                    && [dict get $other column] == [dict get $point column]} {
                lappend matches $other
            }
        }
        if {[llength $matches] == 0} {
            error "no history start for the [dict get $point edge] edge at slew index [dict get $point row], load index [dict get $point column]"
        }
        incr used [llength $matches]
        set matches [lsort -command {apply {{a b} {expr {[dict get $a vector] - [dict get $b vector]}}}} $matches]
        foreach figure {delay slew} {
            set start operating
            set value [dict get $point $figure]
            foreach match $matches {
                if {[dict get $match $figure] > $value} {
                    set start [list history [dict get $match vector]]
                    set value [dict get $match $figure]
                }
            }
            dict set point $figure $value
            dict set point ${figure}_start [lindex $start 0]
            if {[llength $start] > 1} {
                dict set point ${figure}_vector [lindex $start 1]
            }
        }
        lappend kept $point
    }
    if {$used != [llength $history]} {
        error "[expr {[llength $history] - $used}] history points match no table point"
    }
    return $kept
}

# supply energy of one edge less the leakage of the states on either side of the input's 50% point,
# less the load's CV2 on a rising output, but never more than the charge that the supplies gave
# share is the part of the load's charge that the supplies deliver (1 for a driven output, 0 where an
# input charges the load through a channel)
proc char::energy {point vdd load direction before after share} {
    set delivered [expr {-[dict get $point qvdd]}]
    set tin [dict get $point tin]
    set energy [expr {$vdd * $delivered - $before * ($tin - [dict get $point start]) - $after * ([dict get $point stop] - $tin)}]
    if {$direction eq "rise"} {
        set energy [expr {$energy - $vdd * min($share * $load * $vdd, max(0.0, $delivered))}]
    }
    return $energy
}

# the supplies' share of the load's charge, from their charge at two loads of one row, between 0 and 1
proc char::load_share {near far near_load far_load vdd} {
    if {$far_load <= $near_load} {
        error "the loads of a share must rise: $near_load then $far_load"
    }
    set share [expr {(-[dict get $far qvdd] + [dict get $near qvdd]) / (($far_load - $near_load) * $vdd)}]
    return [expr {min(1.0, max(0.0, $share))}]
}

proc char::figure {value} {
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# a run's result by default; a cell's collected tables with keys {arcs pins}
proc char::read_result {path {keys {kind points}}} {
    if {![file exists $path]} {
        error "missing result $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}]} {
        error "garbled result $path"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            error "garbled result $path"
        }
    }
    return $text
}

proc char::write_dict {path pairs} {
    set lines {}
    foreach {key value} $pairs {
        lappend lines [list $key $value]
    }
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.part $path
}

proc char::point_of {points edge i j} {
    foreach point $points {
        if {[dict get $point edge] eq $edge && [dict get $point row] == $i && [dict get $point column] == $j} {
            return $point
        }
    }
    error "no point for the $edge edge at slew index $i, load index $j"
}

# input capacitance (F) against the load of a through run: pin -> edge -> one value per load, the
# largest over the states of the other inputs
proc char::through_table {points vdd count} {
    set table {}
    foreach point $points {
        set pin [dict get $point pin]
        set edge [dict get $point edge]
        set k [dict get $point load]
        set charge [expr {$edge eq "rise" ? -[dict get $point qin] : [dict get $point qin]}]
        if {$charge <= 0} {
            error "pin $pin draws no charge on its $edge edge in state [dict get $point state] at load index $k"
        }
        set value [expr {$charge / $vdd}]
        if {![dict exists $table $pin $edge $k] || $value > [dict get $table $pin $edge $k]} {
            dict set table $pin $edge $k $value
        }
    }
    set lists {}
    dict for {pin edges} $table {
        dict for {edge values} $edges {
            set row {}
            for {set k 0} {$k < $count} {incr k} {
                if {![dict exists $values $k]} {
                    error "pin $pin has no $edge figure at load index $k"
                }
                lappend row [dict get $values $k]
            }
            dict set lists $pin $edge $row
        }
    }
    return $lists
}

# the largest load up to which every listed input stays within the factor of its own figure on both
# edges; a load past the first one that fails is not taken even if it passes again
proc char::through_limit {loads table listed factor} {
    set previous -1
    foreach load $loads {
        if {![string is double -strict $load] || $load <= $previous} {
            error "the loads of a through run must rise: $loads"
        }
        set previous $load
    }
    if {[dict size $listed] == 0} {
        error "no input figures to hold the through run to"
    }
    set limit ""
    for {set k 0} {$k < [llength $loads]} {incr k} {
        dict for {pin edges} $listed {
            foreach edge {rise fall} {
                if {![dict exists $edges $edge] || ![dict exists $table $pin $edge]} {
                    error "pin $pin has no $edge figure"
                }
                set row [dict get $table $pin $edge]
                if {[llength $row] != [llength $loads]} {
                    error "pin $pin has [llength $row] $edge figures for [llength $loads] loads"
                }
                if {[lindex $row $k] > $factor * [dict get $edges $edge]} {
                    if {$limit eq ""} {
                        error "pin $pin is past a factor of $factor of its figure already at the smallest load"
                    }
                    return $limit
                }
            }
        }
        set limit [lindex $loads $k]
    }
    return $limit
}

proc char::collect {cells name corner_name folder} {
    variable slews
    variable loads
    set cell [char::describe $cells $name]
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set inputs [char::pins $cell input]
    set results {}
    dict for {run facts} [char::runs $cell] {
        set result [char::read_result [file join $folder $name $run result.dict]]
        foreach {key value} [list cell $name corner $corner_name run $run kind [dict get $facts kind]] {
            if {[dict get $result $key] ne $value} {
                error "[file join $folder $name $run result.dict] is for $key [dict get $result $key], not $value"
            }
        }
        dict set results $run [dict get $result points]
    }

    set leakage {}
    set supplies {}
    set index 0
    foreach state [char::vectors $inputs] {
        foreach point [dict get $results leakage] {
            if {[dict get $point gmin] eq "1e-15" && [dict get $point state] == $index} {
                lappend leakage [list when [char::condition $state] value [char::figure [expr {[dict get $point all] * 1e9}]]]
                dict set supplies $state [dict get $point supplies]
            }
        }
        incr index
    }

    set pins {}
    foreach pin $inputs {
        set largest {rise 0 fall 0}
        foreach point [dict get $results capacitance_$pin] {
            set edge [dict get $point edge]
            set charge [expr {$edge eq "rise" ? -[dict get $point qin] : [dict get $point qin]}]
            if {$charge <= 0} {
                error "pin $pin draws no charge on its $edge edge in state [dict get $point state]"
            }
            dict set largest $edge [expr {max([dict get $largest $edge], $charge / $vdd)}]
        }
        dict set pins $pin [list direction input \
            rise_capacitance [char::figure [expr {[dict get $largest rise] * 1e12}]] \
            fall_capacitance [char::figure [expr {[dict get $largest fall] * 1e12}]]]
    }
    foreach pin [char::pins $cell output] {
        dict set pins $pin [list direction output function [dict get $cell pins $pin function]]
    }
    variable through_loads
    variable through_factor
    dict for {output through} [char::through $cell] {
        set table [char::through_table [dict get $results through_$output] $vdd [llength $through_loads]]
        set listed {}
        foreach pin $through {
            foreach edge {rise fall} {
                dict set listed $pin $edge [expr {[dict get $pins $pin ${edge}_capacitance] * 1e-12}]
            }
        }
        set limit [char::through_limit $through_loads $table $listed $through_factor]
        dict set pins $output max_capacitance [char::figure $limit]
    }

    set arcs {}
    foreach arc [char::arcs $cell] {
        set related [dict get $arc related]
        set entry [list pin [dict get $arc pin] related $related sense [dict get $arc sense] when [dict get $arc when]]
        set tables {}
        foreach direction {rise fall} {
            set delays {}
            set candidates {}
            foreach case [dict get $arc cases] {
                dict for {edge moved} [dict get $case outputs] {
                    if {$moved ne $direction} {
                        continue
                    }
                    set points [dict get $results [dict get $case run]]
                    set table {}
                    for {set i 0} {$i < [llength $slews]} {incr i} {
                        set row {}
                        for {set j 0} {$j < [llength $loads]} {incr j} {
                            lappend row [dict get [char::point_of $points $edge $i $j] delay]
                        }
                        lappend table $row
                    }
                    lappend delays $table
                    lappend candidates [list $case $edge]
                }
            }
            if {[llength $delays] == 0} {
                continue
            }
            set choice [char::slowest $delays]
            set delay_table {}
            set slew_table {}
            set energy_table {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set delay_row {}
                set slew_row {}
                set energy_row {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lassign [lindex $candidates [lindex $choice $i $j]] case edge
                    set point [char::point_of [dict get $results [dict get $case run]] $edge $i $j]
                    set state [dict get $case state]
                    set before [dict merge $state [list $related [expr {$edge eq "rise" ? 0 : 1}]]]
                    set after [dict merge $state [list $related [expr {$edge eq "rise" ? 1 : 0}]]]
                    # the next load of the row, or the one before at the largest load
                    set k [expr {$j + 1 < [llength $loads] ? $j + 1 : $j - 1}]
                    set other [char::point_of [dict get $results [dict get $case run]] $edge $i $k]
                    set share [expr {$k > $j
                        ? [char::load_share $point $other [expr {[lindex $loads $j] * 1e-12}] [expr {[lindex $loads $k] * 1e-12}] $vdd]
                        : [char::load_share $other $point [expr {[lindex $loads $k] * 1e-12}] [expr {[lindex $loads $j] * 1e-12}] $vdd]}]
                    set energy [char::energy $point $vdd [expr {[lindex $loads $j] * 1e-12}] $direction \
                        [char::leak $supplies $inputs $before] [char::leak $supplies $inputs $after] $share]
                    lappend delay_row [char::figure [expr {[dict get $point delay] * 1e9}]]
                    lappend slew_row [char::figure [expr {[dict get $point slew] * 1e9}]]
                    lappend energy_row [char::figure [expr {$energy * 1e12}]]
                }
                lappend delay_table $delay_row
                lappend slew_table $slew_row
                lappend energy_table $energy_row
            }
            dict set tables $direction [list delay $delay_table transition $slew_table power $energy_table]
        }
        foreach direction {rise fall} {
            if {[dict exists $tables $direction]} {
                lappend entry cell_$direction [dict get $tables $direction delay] ${direction}_transition [dict get $tables $direction transition]
            }
        }
        foreach direction {rise fall} {
            if {[dict exists $tables $direction]} {
                lappend entry ${direction}_power [dict get $tables $direction power]
            }
        }
        lappend arcs $entry
    }

    return [list cell $name corner $corner_name process [dict get $corner process] vdd $vdd temp [dict get $corner temp] \
        slews $slews loads $loads pins $pins leakage $leakage arcs $arcs]
}

proc char::leak {supplies inputs vector} {
    set ordered {}
    foreach pin $inputs {
        dict set ordered $pin [dict get $vector $pin]
    }
    return [dict get $supplies $ordered]
}

# ngspice seconds of one run by kind: a table run with history splits into its operating-point,
# screening and history decks, and the holds that its screening starts from are a run of their own
proc char::run_times {path result} {
    set kinds {arc table holds holds capacitance {pin capacitance} through {pin capacitance} leakage leakage}
    set seconds [dict get $result seconds]
    if {![string is double -strict $seconds] || $seconds < 0 || $seconds == Inf} {
        error "garbled time '$seconds' in $path"
    }
    set kind [dict get $result kind]
    if {![dict exists $kinds $kind]} {
        error "unknown kind '$kind' in $path"
    }
    if {![dict exists $result times]} {
        return [list [dict get $kinds $kind] $seconds]
    }
    set times [dict get $result times]
    if {$kind ne "arc" || [catch {dict size $times}] || [lsort [dict keys $times]] ne {history operating screen}} {
        error "garbled times '$times' in $path"
    }
    set sum 0.0
    foreach part {operating screen history} {
        set value [dict get $times $part]
        if {![string is double -strict $value] || $value < 0 || $value == Inf} {
            error "garbled $part time '$value' in $path"
        }
        set sum [expr {$sum + $value}]
    }
    if {abs($sum - $seconds) > 0.001} {
        error "the times of $path add up to $sum s, not to its $seconds s"
    }
    return [list table [dict get $times operating] screen [dict get $times screen] history [dict get $times history]]
}

# one line for the corner and one a cell, each cell's time by kind of run, so that the cost of a
# cell is seen before it is added
proc char::time_report {corner_name cells results} {
    set order {table holds screen history {pin capacitance} leakage}
    set total 0.0
    set count 0
    set lines {}
    foreach name $cells {
        if {![dict exists $results $name] || [dict size [dict get $results $name]] == 0} {
            error "no runs of $name at $corner_name"
        }
        set kinds {}
        set cell_total 0.0
        dict for {path result} [dict get $results $name] {
            foreach {kind seconds} [char::run_times $path $result] {
                dict set kinds $kind [expr {([dict exists $kinds $kind] ? [dict get $kinds $kind] : 0.0) + $seconds}]
                set cell_total [expr {$cell_total + $seconds}]
            }
            incr count
        }
        set parts {}
        foreach kind $order {
            if {[dict exists $kinds $kind]} {
                lappend parts [format "%s %.1f s" $kind [dict get $kinds $kind]]
            }
        }
        lappend lines [format "char %s %s: %.1f s of ngspice (%s)" $corner_name $name $cell_total [join $parts {, }]]
        set total [expr {$total + $cell_total}]
    }
    return [concat [list [format "char %s: %d runs, %.1f s of ngspice" $corner_name $count $total]] $lines]
}
