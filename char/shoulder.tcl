namespace eval shoulder {
    # an output edge is read in steps of a hundredth of VDD from 10% to 90% of its swing; a step that
    # takes more than ratio times the fastest step is a shoulder, and one inside the band around the
    # delay threshold makes the delay hang on a few millivolts elsewhere in the cell
    variable step 0.01
    variable ratio 10.0
    variable band 0.1
    variable threshold 0.5
    variable settled 0.1
}

# a two-column text from ngspice's wrdata: time and volts, at least two rows, time rising
proc shoulder::read_wave {path} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 0]] || ![regexp $number [lindex $fields 1]]} {
            error "garbled line $row of $path: [string range $line 0 60]"
        }
        lassign $fields time volts
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "time does not rise at line $row of $path"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($volts)}]
    }
    if {[llength $times] < 2} {
        error "$path holds fewer than two samples"
    }
    return [list $times $values]
}

# the samples from start on, with the share at start taken between its neighbours
proc shoulder::clip {times shares start} {
    set clipped_times {}
    set clipped_shares {}
    set previous_time ""
    set previous_share ""
    foreach time $times share $shares {
        if {$time >= $start} {
            if {[llength $clipped_times] == 0 && $time > $start && $previous_time ne ""} {
                set fraction [expr {($start - $previous_time) / ($time - $previous_time)}]
                lappend clipped_times $start
                lappend clipped_shares [expr {$previous_share + $fraction * ($share - $previous_share)}]
            }
            lappend clipped_times $time
            lappend clipped_shares $share
        }
        set previous_time $time
        set previous_share $share
    }
    return [list $clipped_times $clipped_shares]
}

# the first time that the rising share reaches level, or "" if it never does
proc shoulder::first_reach {times shares level} {
    set previous_time ""
    set previous_share ""
    foreach time $times share $shares {
        if {$share >= $level} {
            if {$previous_time eq ""} {
                return $time
            }
            set fraction [expr {($level - $previous_share) / ($share - $previous_share)}]
            return [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_share $share
    }
    return ""
}

# an edge of an output that starts at start and ends with the last sample; direction is rise or fall
# returns crossed (the output reached the delay threshold), t50, the slowest step inside the band with
# its level and its ratio to the fastest step, flagged, the end level and whether it settled
proc shoulder::judge {times values vdd start direction} {
    variable step
    variable ratio
    variable band
    variable threshold
    variable settled
    if {$direction ni {rise fall}} {
        error "direction '$direction' is neither rise nor fall"
    }
    if {!($vdd > 0)} {
        error "vdd '$vdd' is not above zero"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs two samples or more, with a value for each time"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "the edge's start [format %.4g $start] lies outside the waveform"
    }
    set shares {}
    foreach volts $values {
        lappend shares [expr {$direction eq "rise" ? $volts / $vdd : 1.0 - $volts / $vdd}]
    }
    lassign [shoulder::clip $times $shares $start] times shares
    set end [lindex $shares end]
    set result [dict create crossed 0 t50 "" vend [lindex $values end] \
        settled [expr {$end >= 1.0 - $settled}] slowest "" level "" steps "" flagged 0]

    # first reach of each level, from 10% to 90%
    set count [expr {round(0.8 / $step)}]
    set reaches {}
    for {set k 0} {$k <= $count} {incr k} {
        set level [expr {0.1 + $k * $step}]
        lappend reaches [shoulder::first_reach $times $shares $level]
    }
    set t50 [shoulder::first_reach $times $shares $threshold]
    if {$t50 eq ""} {
        return $result
    }
    dict set result crossed 1
    dict set result t50 $t50

    # step times, where both ends were reached after the edge began
    set durations {}
    for {set k 0} {$k < $count} {incr k} {
        set low [lindex $reaches $k]
        set high [lindex $reaches $k+1]
        if {$low eq "" || $high eq "" || $low <= $start} {
            lappend durations ""
        } else {
            lappend durations [expr {$high - $low}]
        }
    }
    set fastest ""
    foreach duration $durations {
        if {$duration ne "" && $duration > 0 && ($fastest eq "" || $duration < $fastest)} {
            set fastest $duration
        }
    }
    set slowest ""
    set slowest_level ""
    for {set k 0} {$k < $count} {incr k} {
        set level [expr {0.1 + $k * $step}]
        set duration [lindex $durations $k]
        if {$duration eq "" || $level < $threshold - $band - 1e-9 || $level + $step > $threshold + $band + 1e-9} {
            continue
        }
        if {$slowest eq "" || $duration > $slowest} {
            set slowest $duration
            set slowest_level $level
        }
    }
    if {$slowest ne "" && $fastest ne ""} {
        set steps [expr {$slowest / $fastest}]
        set shown [expr {$direction eq "rise" ? $slowest_level + $step / 2 : 1.0 - $slowest_level - $step / 2}]
        dict set result slowest $slowest
        dict set result level [expr {$shown * $vdd}]
        dict set result steps $steps
        dict set result flagged [expr {$steps > $ratio}]
    }
    return $result
}
