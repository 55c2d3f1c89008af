namespace eval char {
    variable corners {
        typ_1p20V_25C {process tt vdd 1.2 temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
    }
    variable kit_name ihp-sg13g2

    # table grid: input slew in ns (index_1) and output load in pF (index_2)
    variable slews {0.01 0.04 0.15 0.5 1.5}
    variable loads {0.0005 0.003 0.01 0.025 0.06}

    # liberty thresholds as shares of vdd
    variable delay_threshold 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # times in seconds
    variable step_limit 10e-12
    variable ramp_start 100e-12
    variable settle_base 1.5e-9
    variable settle_per_farad 40e3

    # a cell with history: the inputs step from a preceding vector to the pre-edge vector with this
    # slew (ns), and every preceding vector is tried at these grid points (slew index, load index)
    variable preceding_slew 0.05
    variable screen_points {{0 4} {4 0}}

    # an edge started from a shared hold against the same edge run whole: delay and slew in seconds,
    # charges as a share, levels in volts
    variable held_tolerance {seconds 0.5e-12 share 1e-3 volts 1e-3}

    # the pin-capacitance run of signoff's decks: a 50 ps slew into the smallest load
    variable capacitance_slew 0.05

    # an output driven only through a channel: loads of its run (pF), from the smallest table load
    # up, and the factor within which signoff holds the pin capacitance of an input
    variable through_loads {0.0005 0.001 0.0015 0.002 0.0025 0.003 0.0035 0.004 0.005 0.006 0.008 0.01 0.015 0.025 0.06}
    variable through_factor 1.35
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "corner '$name' is not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

proc char::kit {path} {
    variable kit_name
    set name [file tail [file normalize $path]]
    if {$name ne $kit_name} {
        error "kit '$name' is not $kit_name: the characteriser knows only the models of $kit_name"
    }
    set models [file join $path libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $models]} {
        error "kit $path has no $kit_name models (no [file join libs.tech ngspice models cornerMOSlv.lib])"
    }
    return [file normalize $path]
}

# full time of the straight input ramp whose 20% to 80% time is the table's slew
proc char::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

proc char::settle {cell load} {
    variable settle_base
    variable settle_per_farad
    set base $settle_base
    set per_farad $settle_per_farad
    if {[dict exists $cell settle]} {
        lassign [dict get $cell settle] base per_farad
    }
    return [expr {$base + $per_farad * $load}]
}

# the hold time of the preceding vector, or an empty string for a cell without history
proc char::history {cell} {
    if {![dict exists $cell history]} {
        return ""
    }
    set hold [dict get $cell history]
    if {!([string is double -strict $hold] && $hold > 0 && $hold < Inf)} {
        error "history '$hold' is not a hold time above 0 s"
    }
    return $hold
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
