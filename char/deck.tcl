namespace eval char {}

proc char::ports {netlist name} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "$netlist holds no subcircuit $name"
}

proc char::check_ports {cell name ports} {
    set expected [concat [dict keys [dict get $cell pins]] VDD VSS]
    if {[lsort $ports] ne [lsort $expected]} {
        error "$name has ports [join $ports { }] in its netlist, and [join $expected { }] in char/cells.tcl"
    }
}

proc char::number {value} {
    return [format %.6g $value]
}

proc char::header {title kit corner netlist} {
    set models [file join $kit libs.tech ngspice models]
    set process [dict get $corner process]
    set lines [list "* $title"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerRES.lib] res_typ"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_typ"
    lappend lines ".lib [file join $models cornerHBT.lib] hbt_typ"
    lappend lines ".lib [file join $models cornerDIO.lib] dio_$process"
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".include \"$netlist\""
    return $lines
}

proc char::spiceinit {kit} {
    set osdi [file join $kit libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi [file join $osdi $model.osdi]"
    }
    return "[join $lines \n]\n"
}

proc char::instance {name ports} {
    return "xdut [string tolower [join $ports { }]] $name"
}

proc char::pwl {points} {
    set values {}
    foreach {time level} $points {
        lappend values [char::number $time] [char::number $level]
    }
    return $values
}

proc char::transient_options {vdd} {
    return ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=[char::number [expr {$vdd * 1e-9}]]"
}

# sources and loads of a transient deck: every input a pwl source, every output its own load
proc char::fixture {cell vdd} {
    variable loads
    set lines [list "vvdd vdd 0 $vdd" "vvss vss 0 0"]
    foreach pin [char::pins $cell input] {
        set node [string tolower $pin]
        lappend lines "vpin_$node $node 0 pwl(0 0 1 0)"
    }
    foreach pin [char::pins $cell output] {
        set node [string tolower $pin]
        lappend lines "cload_$node $node 0 [char::number [expr {[lindex $loads 0] * 1e-12}]]"
    }
    return $lines
}

proc char::hold {pin level} {
    set node [string tolower $pin]
    return "alter @vpin_$node\[pwl\] = \[ [char::pwl [list 0 $level 1 $level]] \]"
}

proc char::edge {pin edge vdd start slew} {
    set node [string tolower $pin]
    set end [expr {$start + [char::ramp $slew] * 1e-9}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    return "alter @vpin_$node\[pwl\] = \[ [char::pwl [list 0 $from $start $from $end $to 1 $to]] \]"
}

# one transient with its measures; a point prints one line that the parser reads by field order
# a point whose edge comes after a preceding vector gives its edge's start, and every measure then
# waits for it (td), so the preceding vector's own transitions are not counted
proc char::point {label input output edge direction vdd stop step {start {}}} {
    variable ramp_start
    variable delay_threshold
    variable slew_low
    variable slew_high
    set delay ""
    if {$start eq ""} {
        set start $ramp_start
    } else {
        set delay " td=[char::number $start]"
    }
    set in [string tolower $input]
    set lines {}
    lappend lines "tran [char::number [expr {$step / 10}]] [char::number $stop] 0 [char::number $step]"
    lappend lines "meas tran tin when v($in)=[char::number [expr {$delay_threshold * $vdd}]] $edge=1$delay"
    if {$output ne ""} {
        set out [string tolower $output]
        lappend lines "meas tran tout when v($out)=[char::number [expr {$delay_threshold * $vdd}]] $direction=last$delay"
        lappend lines "meas tran tlow when v($out)=[char::number [expr {$slew_low * $vdd}]] $direction=last$delay"
        lappend lines "meas tran thigh when v($out)=[char::number [expr {$slew_high * $vdd}]] $direction=last$delay"
        lappend lines "let delay = tout - tin"
        lappend lines [expr {$direction eq "rise" ? "let slew = thigh - tlow" : "let slew = tlow - thigh"}]
    }
    lappend lines "meas tran qvdd integ i(vvdd) from=[char::number $start] to=[char::number $stop]"
    lappend lines "meas tran qin integ i(vpin_$in) from=[char::number $start] to=[char::number $stop]"
    lappend lines "let points = length(time)"
    lappend lines "let largest = vecmax(time\[1,points-1\] - time\[0,points-2\])"
    if {$output ne ""} {
        lappend lines "let vend = v($out)\[points-1\]"
        if {$delay ne ""} {
            lappend lines "meas tran vstart find v($out) at=[char::number $start]"
        }
    }
    set fields [list tin {$&tin} qvdd {$&qvdd} qin {$&qin} step {$&largest}]
    if {$output ne ""} {
        lappend fields delay {$&delay} slew {$&slew} vend {$&vend}
        if {$delay ne ""} {
            lappend fields vstart {$&vstart}
        }
    }
    lappend fields start [char::number $start] stop [char::number $stop] tmax [char::number $step]
    lappend lines "echo \"point $label [join $fields { }]\""
    lappend lines "destroy all"
    return $lines
}

# the opening of an arc deck up to .control, and the figures that its points need
proc char::arc_opening {title name cell corner_name kit netlist ports run step} {
    variable step_limit
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set output [dict get $run pin]
    set lines [char::header $title $kit $corner $netlist]
    lappend lines [char::instance $name $ports] {*}[char::fixture $cell $vdd]
    lappend lines [char::transient_options $vdd] .control
    return [dict create lines $lines vdd $vdd output $output related [dict get $run related] \
        function [expression::parse [dict get $cell pins $output function]] \
        step [expr {$step eq "" ? $step_limit : $step}]]
}

proc char::arc_deck {name cell corner_name kit netlist ports run_name run {step {}} {only {}}} {
    variable slews
    variable loads
    variable ramp_start
    set opening [char::arc_opening "$name $run_name at $corner_name" $name $cell $corner_name $kit $netlist \
        $ports $run $step]
    dict with opening {}
    dict for {pin level} [dict get $run state] {
        lappend lines [char::hold $pin [expr {$level * $vdd}]]
    }
    foreach edge [dict get $run edges] {
        set before [dict merge [dict get $run state] [list $related [expr {$edge eq "rise" ? 0 : 1}]]]
        set direction [expr {[expression::evaluate $function $before] ? "fall" : "rise"}]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                if {$only ne "" && [list $edge $i $j] ni $only} {
                    continue
                }
                set slew [lindex $slews $i]
                set load [expr {[lindex $loads $j] * 1e-12}]
                set stop [expr {$ramp_start + [char::ramp $slew] * 1e-9 + [char::settle $cell $load]}]
                lappend lines [char::edge $related $edge $vdd $ramp_start $slew]
                lappend lines "alter cload_[string tolower $output] = [char::number $load]"
                lappend lines {*}[char::point "$edge $i $j" $related $output $edge $direction $vdd $stop $step]
            }
        }
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# table points after preceding vectors, each {edge vector row column} with the index of char::vectors
# the hold grows by the cell's settling time per farad, because an output that the preceding vector
# moved must be back at its rail when the edge starts, even at the largest load
proc char::preceding_deck {name cell corner_name kit netlist ports run_name run hold wanted {step {}}} {
    variable slews
    variable loads
    variable ramp_start
    set opening [char::arc_opening "$name $run_name after preceding vectors at $corner_name" $name $cell \
        $corner_name $kit $netlist $ports $run $step]
    dict with opening {}
    set inputs [char::pins $cell input]
    set vectors [char::vectors $inputs]
    set held [char::held_from]
    foreach point $wanted {
        lassign $point edge vector i j
        set before [dict merge [dict get $run state] [list $related [expr {$edge eq "rise" ? 0 : 1}]]]
        set direction [expr {[expression::evaluate $function $before] ? "fall" : "rise"}]
        set preceding [lindex $vectors $vector]
        if {$preceding eq "" || [char::condition $preceding] eq [char::condition [char::order $before $inputs]]} {
            error "vector '$vector' is not a preceding vector of the $edge edge of $run_name"
        }
        set slew [lindex $slews $i]
        set load [expr {[lindex $loads $j] * 1e-12}]
        set start [char::held_start $cell $hold $load]
        foreach pin $inputs {
            set from [expr {[dict get $preceding $pin] * $vdd}]
            set to [expr {[dict get $before $pin] * $vdd}]
            set levels [list 0 $from $ramp_start $from $held $to]
            if {$pin eq $related} {
                set to [expr {$edge eq "rise" ? $vdd : 0}]
                lappend levels $start [lindex $levels end] [expr {$start + [char::ramp $slew] * 1e-9}] $to
            }
            lappend levels 1 $to
            lappend lines "alter @vpin_[string tolower $pin]\[pwl\] = \[ [char::pwl $levels] \]"
        }
        set stop [expr {$start + [char::ramp $slew] * 1e-9 + [char::settle $cell $load]}]
        lappend lines "alter cload_[string tolower $output] = [char::number $load]"
        lappend lines {*}[char::point "$edge $vector $i $j" $related $output $edge $direction $vdd $stop $step $start]
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# the nets that hold a cell's state: its outputs and every inner net of the extracted netlist,
# each named as ngspice names it in the instance
proc char::state_nodes {cell netlist name} {
    set nodes [lmap pin [char::pins $cell output] {string tolower $pin}]
    set ports [string tolower [char::ports $netlist $name]]
    foreach net [lsort -unique [string tolower [dict get [char::devices $netlist $name] nets]]] {
        if {$net ni $ports} {
            lappend nodes xdut.$net
        }
    }
    return $nodes
}

# the opening of a deck with held starts: the instance, its sources and loads, and a clamp of 1 kS
# on each state node that pins it to its saved level in the operating point at time 0 and carries no
# current after it, so an edge can run from a held state without simulating the hold again
proc char::held_opening {title name cell corner_name kit netlist ports nodes} {
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set lines [char::header $title $kit $corner $netlist]
    lappend lines [char::instance $name $ports] {*}[char::fixture $cell $vdd]
    lappend lines "vclamp_on clamp_on 0 0"
    set index 0
    foreach node $nodes {
        lappend lines "vclamp_$index clamp_$index 0 0"
        lappend lines "bclamp_$index $node 0 i = v(clamp_on) * (time > 0 ? 0 : 1e3) * (v($node) - v(clamp_$index))"
        incr index
    }
    lappend lines [char::transient_options $vdd] .control
    return $lines
}

# the time at which the inputs reach the pre-edge vector, stepping from the preceding vector at 100 ps
proc char::held_from {} {
    variable ramp_start
    variable preceding_slew
    return [expr {$ramp_start + [char::ramp $preceding_slew] * 1e-9}]
}

# the time at which the edge after a preceding vector starts: the pre-edge vector is held for the hold
# time and the cell's settling time of the load
proc char::held_start {cell hold load} {
    return [expr {[char::held_from] + $hold + [char::settle $cell $load] - [char::settle $cell 0]}]
}

# one hold with its loads already set: the inputs from the preceding vector to the pre-edge vector,
# the transient to the edge's start, and a "held LABEL step S NODE LEVEL ..." line; the levels stay in
# ngspice variables for the clamps of the edges that follow
proc char::hold_lines {cell preceding before vdd start nodes label} {
    variable ramp_start
    variable step_limit
    set held [char::held_from]
    set lines {}
    foreach pin [char::pins $cell input] {
        set from [expr {[dict get $preceding $pin] * $vdd}]
        set to [expr {[dict get $before $pin] * $vdd}]
        lappend lines "alter @vpin_[string tolower $pin]\[pwl\] = \[ [char::pwl [list 0 $from $ramp_start $from $held $to 1 $to]] \]"
    }
    lappend lines "alter @vclamp_on\[dc\] = 0"
    lappend lines "tran [char::number [expr {$step_limit / 10}]] [char::number $start] 0 [char::number $step_limit]"
    lappend lines "let points = length(time)" "let largest = vecmax(time\[1,points-1\] - time\[0,points-2\])"
    set fields {}
    set index 0
    foreach node $nodes {
        lappend lines "let level_$index = v($node)\[points-1\]" "set level_$index = \"\$&level_$index\""
        lappend fields $node "\$&level_$index"
        incr index
    }
    lappend lines "echo \"held $label step \$&largest [join $fields { }]\"" "destroy all"
    return $lines
}

# the holds that the screening decks of a cell's arc runs start from, each {preceding pre-edge output
# column} with vector indices: at the smallest load every output carries the same load, so a hold
# serves every run whose edge comes after the same two vectors, and at a larger load every run of the
# loaded output with that pre-edge vector
proc char::hold_keys {cell} {
    variable screen_points
    set inputs [char::pins $cell input]
    set vectors [char::vectors $inputs]
    set keys {}
    dict for {run_name run} [char::runs $cell] {
        if {[dict get $run kind] ne "arc"} {
            continue
        }
        foreach edge [dict get $run edges] {
            foreach point $screen_points {
                lassign $point i j
                lassign [char::hold_key $run $edge $j $inputs $vectors] before output
                for {set vector 0} {$vector < [llength $vectors]} {incr vector} {
                    if {$vector != $before} {
                        lappend keys [list $vector $before $output $j]
                    }
                }
            }
        }
    }
    return [lsort -unique $keys]
}

# the pre-edge vector's index and the loaded output of a run's edge at a load, "-" at the smallest
proc char::hold_key {run edge j inputs vectors} {
    set before [char::order [dict merge [dict get $run state] [list [dict get $run related] [expr {$edge eq "rise" ? 0 : 1}]]] $inputs]
    return [list [lsearch -exact $vectors $before] [expr {$j == 0 ? "-" : [dict get $run pin]}]]
}

proc char::holds_deck {name cell corner_name kit netlist ports hold keys} {
    variable loads
    set vdd [dict get [char::corner $corner_name] vdd]
    set vectors [char::vectors [char::pins $cell input]]
    set nodes [char::state_nodes $cell $netlist $name]
    set lines [char::held_opening "$name holds after preceding vectors at $corner_name" $name $cell $corner_name $kit \
        $netlist $ports $nodes]
    foreach key $keys {
        lassign $key vector before output j
        if {$vector == $before || [lindex $vectors $vector] eq "" || [lindex $vectors $before] eq ""} {
            error "'$key' is not a preceding and a pre-edge vector of $name"
        }
        if {($output eq "-") != ($j == 0) || ($output ne "-" && $output ni [char::pins $cell output])} {
            error "'$key' loads no output of $name at its load index"
        }
        set load [expr {[lindex $loads $j] * 1e-12}]
        foreach pin [char::pins $cell output] {
            set value [expr {$pin eq $output ? $load : [lindex $loads 0] * 1e-12}]
            lappend lines "alter cload_[string tolower $pin] = [char::number $value]"
        }
        lappend lines {*}[char::hold_lines $cell [lindex $vectors $vector] [lindex $vectors $before] $vdd \
            [char::held_start $cell $hold $load] $nodes $key]
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# table points after preceding vectors, each {edge vector row column}: for each edge, preceding vector
# and load, one hold to the edge's start, and each slew's edge from the state that it left. states
# gives the levels of holds that an earlier deck ran, keyed {edge vector column}.
proc char::restart_deck {name cell corner_name kit netlist ports run_name run hold wanted {states {}}} {
    variable slews
    variable loads
    variable step_limit
    set vdd [dict get [char::corner $corner_name] vdd]
    set output [dict get $run pin]
    set related [dict get $run related]
    set function [expression::parse [dict get $cell pins $output function]]
    set inputs [char::pins $cell input]
    set vectors [char::vectors $inputs]
    set nodes [char::state_nodes $cell $netlist $name]
    set lines [char::held_opening "$name $run_name after preceding vectors at $corner_name, held parts shared" $name \
        $cell $corner_name $kit $netlist $ports $nodes]

    # the holds in the order of the wanted points, each with its slews
    set holds {}
    foreach point $wanted {
        lassign $point edge vector i j
        set before [dict merge [dict get $run state] [list $related [expr {$edge eq "rise" ? 0 : 1}]]]
        set preceding [lindex $vectors $vector]
        if {$preceding eq "" || [char::condition $preceding] eq [char::condition [char::order $before $inputs]]} {
            error "vector '$vector' is not a preceding vector of the $edge edge of $run_name"
        }
        dict lappend holds [list $edge $vector $j] $i
    }

    dict for {key rows} $holds {
        lassign $key edge vector j
        set before [dict merge [dict get $run state] [list $related [expr {$edge eq "rise" ? 0 : 1}]]]
        set direction [expr {[expression::evaluate $function $before] ? "fall" : "rise"}]
        set load [expr {[lindex $loads $j] * 1e-12}]
        set start [char::held_start $cell $hold $load]
        lappend lines "alter cload_[string tolower $output] = [char::number $load]"

        # the held part, or the levels that an earlier deck printed at its end
        if {[dict exists $states $key]} {
            set levels [dict get $states $key]
            set index 0
            foreach node $nodes {
                if {![dict exists $levels $node]} {
                    error "the saved state of $edge after vector $vector at load index $j has no level of $node"
                }
                lappend lines "alter @vclamp_$index\[dc\] = [format %.10g [dict get $levels $node]]"
                incr index
            }
        } else {
            lappend lines {*}[char::hold_lines $cell [lindex $vectors $vector] $before $vdd $start $nodes $key]
            set index 0
            foreach node $nodes {
                lappend lines "alter @vclamp_$index\[dc\] = \$level_$index"
                incr index
            }
        }
        lappend lines "alter @vclamp_on\[dc\] = 1"

        # each slew's edge from the held state, at times counted from the edge's start
        foreach i $rows {
            set slew [lindex $slews $i]
            set ramp [expr {[char::ramp $slew] * 1e-9}]
            set length [expr {$ramp + [char::settle $cell $load]}]
            foreach pin $inputs {
                set level [expr {[dict get $before $pin] * $vdd}]
                if {$pin eq $related} {
                    set to [expr {$edge eq "rise" ? $vdd : 0}]
                    lappend lines "alter @vpin_[string tolower $pin]\[pwl\] = \[ [char::pwl [list 0 $level $ramp $to 1 $to]] \]"
                } else {
                    lappend lines "alter @vpin_[string tolower $pin]\[pwl\] = \[ [char::pwl [list 0 $level 1 $level]] \]"
                }
            }
            set point [char::point "$edge $vector $i $j" $related $output $edge $direction $vdd $length $step_limit 0]
            lappend lines {*}[char::shift_point $point $start]
        }
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# a point run from time 0 prints its input's crossing, start and stop on the preceding deck's clock
proc char::shift_point {lines start} {
    set shifted {}
    set found 0
    foreach line $lines {
        if {[regexp {^echo "point (.*) tin \$&tin (.*) start (\S+) stop (\S+) tmax (\S+)"$} $line -> label middle from to largest]} {
            lappend shifted "let tin_held = tin + [char::number $start]"
            lappend shifted "echo \"point $label tin \$&tin_held $middle start [char::number [expr {$from + $start}]] stop [char::number [expr {$to + $start}]] tmax $largest\""
            incr found
        } else {
            lappend shifted $line
        }
    }
    if {$found != 1} {
        error "a point's lines hold $found point lines where one is shifted to the hold's clock"
    }
    return $shifted
}

# a vector with its pins in the order of the cell's inputs
proc char::order {vector inputs} {
    set ordered {}
    foreach pin $inputs {
        dict set ordered $pin [dict get $vector $pin]
    }
    return $ordered
}

proc char::capacitance_deck {name cell corner_name kit netlist ports pin} {
    variable ramp_start
    variable capacitance_slew
    variable step_limit
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set others [lsearch -all -inline -exact -not [char::pins $cell input] $pin]
    set lines [char::header "$name capacitance of $pin at $corner_name" $kit $corner $netlist]
    lappend lines [char::instance $name $ports] {*}[char::fixture $cell $vdd]
    lappend lines [char::transient_options $vdd] .control
    set index 0
    foreach state [char::vectors $others] {
        dict for {other level} $state {
            lappend lines [char::hold $other [expr {$level * $vdd}]]
        }
        foreach edge {rise fall} {
            set stop [expr {$ramp_start + [char::ramp $capacitance_slew] * 1e-9 + [char::settle $cell 0]}]
            lappend lines [char::edge $pin $edge $vdd $ramp_start $capacitance_slew]
            lappend lines {*}[char::point "$edge $index" $pin {} $edge {} $vdd $stop $step_limit]
        }
        incr index
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# the charge of each input that reaches the output through a channel, with the output loaded by each
# load of the run in turn and every other output by the smallest table load
proc char::through_deck {name cell corner_name kit netlist ports output inputs} {
    variable ramp_start
    variable capacitance_slew
    variable step_limit
    variable through_loads
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set lines [char::header "$name charge of [join $inputs {, }] against the load on $output at $corner_name" $kit $corner $netlist]
    lappend lines [char::instance $name $ports] {*}[char::fixture $cell $vdd]
    lappend lines [char::transient_options $vdd] .control
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not [char::pins $cell input] $pin]
        set index 0
        foreach state [char::vectors $others] {
            dict for {other level} $state {
                lappend lines [char::hold $other [expr {$level * $vdd}]]
            }
            for {set k 0} {$k < [llength $through_loads]} {incr k} {
                set load [expr {[lindex $through_loads $k] * 1e-12}]
                lappend lines "alter cload_[string tolower $output] = [char::number $load]"
                foreach edge {rise fall} {
                    set stop [expr {$ramp_start + [char::ramp $capacitance_slew] * 1e-9 + [char::settle $cell $load]}]
                    lappend lines [char::edge $pin $edge $vdd $ramp_start $capacitance_slew]
                    lappend lines {*}[char::point "$pin $edge $index $k" $pin {} $edge {} $vdd $stop $step_limit]
                }
            }
            incr index
        }
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# every input state as its own instance in one operating point, twice: at the default gmin and at 1e-15
proc char::leakage_deck {name cell corner_name kit netlist ports} {
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set inputs [char::pins $cell input]
    set outputs [char::pins $cell output]
    set lines [char::header "$name leakage at $corner_name" $kit $corner $netlist]
    lappend lines ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"
    set states [char::vectors $inputs]
    set index 0
    foreach state $states {
        lappend lines ".subckt state$index" [char::instance $name $ports] "vvdd vdd 0 $vdd" "vvss vss 0 0"
        foreach pin $inputs {
            lappend lines "vpin_[string tolower $pin] [string tolower $pin] 0 [expr {[dict get $state $pin] * $vdd}]"
        }
        lappend lines .ends "x$index state$index"
        foreach pin $outputs {
            set level [expression::evaluate [expression::parse [dict get $cell pins $pin function]] $state]
            lappend lines ".nodeset v(x$index.[string tolower $pin])=[expr {$level * $vdd}]"
        }
        incr index
    }
    lappend lines .control
    foreach gmin {default 1e-15} {
        if {$gmin ne "default"} {
            lappend lines "option gmin=$gmin"
        }
        lappend lines op
        set index 0
        foreach state $states {
            set supplies "-($vdd) * i(v.x$index.vvdd)"
            set all $supplies
            foreach pin $inputs {
                append all " - ([expr {[dict get $state $pin] * $vdd}]) * i(v.x$index.vpin_[string tolower $pin])"
            }
            lappend lines "let power_all = $all" "let power_supplies = $supplies"
            set fields [list all {$&power_all} supplies {$&power_supplies}]
            foreach pin $outputs {
                lappend lines "let out_[string tolower $pin] = v(x$index.[string tolower $pin])"
                lappend fields $pin "\$&out_[string tolower $pin]"
            }
            lappend lines "echo \"point $gmin $index [join $fields { }]\""
            incr index
        }
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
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
