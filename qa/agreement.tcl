set qa_folder [file dirname [file normalize [info script]]]
source [file join $qa_folder levels.tcl]
source [file join $qa_folder tdrop.tcl]

namespace eval agreement {
    # the test current of DR3, the share of VDD that makes a node degraded, and the span over
    # which the load fades out past the rail it pulls towards, so that a floating node settles
    # there instead of running away
    variable test_current 10e-9
    variable degraded_share 0.1
    variable fade 0.02
}

proc agreement::refuse {message} {
    return -code error -errorcode {AGREEMENT} "agreement: $message"
}

# the one rule that names a schematic node in the extracted netlist: x1/n becomes x1_n, and names
# compare without case, as SPICE reads them
proc agreement::extracted_name {node} {
    return [string tolower [string map {/ _} $node]]
}

# the ngspice verdict of one node from its levels: unloaded, pulled down and pulled up
proc agreement::verdict {unloaded down up vdd} {
    variable degraded_share
    set limit [expr {$degraded_share * $vdd}]
    if {$down <= $limit && $up >= $vdd - $limit} {
        return floating
    }
    if {$unloaded >= $vdd / 2} {
        return [expr {$vdd - $down > $limit ? "degraded" : "full"}]
    }
    return [expr {$up > $limit ? "degraded" : "full"}]
}

# the ngspice verdict that agrees with each tdrop level; a fight settles where the strengths of its
# two paths put it, which tdrop does not model, so it has none
proc agreement::expected {kind} {
    switch -- $kind {
        strong { return full }
        "weak high" - "weak low" { return degraded }
        floating { return floating }
    }
    return "none"
}

# levels of the loaded and unloaded nodes: "level CASE NET VALUE" lines of the log
proc agreement::read_levels {text cases} {
    if {![regexp -line {^crow8 done$} $text]} {
        refuse "the ngspice log stops before its last line (crow8 done)"
    }
    set values {}
    foreach line [split $text \n] {
        if {![string match {level *} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            refuse "garbled ngspice line: $line"
        }
        lassign $line - index net value
        if {![string is integer -strict $index] || $index < 0 || $index >= $cases
                || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            refuse "garbled ngspice line: $line"
        }
        dict set values $index $net $value
    }
    return $values
}

# one instance of the probe, with every case its own operating point in .control; the loads on every
# port but the inputs and supplies do not depend on the cases, so a deck of one case solves the
# same circuit as a deck of all
proc agreement::deck {name probe corner_name kit order cases start} {
    variable test_current
    variable fade
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set current [char::number $test_current]
    set lines [char::header "$name levels under the test current at $corner_name" $kit $corner $probe]

    # reltol is two decades below the default, because a case alone stops iterating once it converges,
    # and at the default that left floating and weakly held nodes up to 0.3 mV from their level
    lappend lines ".option klu abstol=1e-12 vntol=1e-6 reltol=1e-5 itl1=1000"
    lappend lines "xdut [string tolower [join $order { }]] ${name}_probe" "vvdd vdd 0 $vdd" "vvss vss 0 0"

    # every case sets every input, because an input it left out would keep the level of the case before
    set ports [string tolower $order]
    set pins [lsort [string tolower [dict keys [lindex $cases 0 0]]]]
    set nets {}
    foreach port $ports {
        if {$port ni [concat $pins vdd vss]} {
            lappend nets $port
        }
    }
    set index 0
    foreach case $cases {
        if {[llength $case] != 3} {
            refuse "case $index of $name is not a vector, a node and a load direction: $case"
        }
        lassign $case vector node direction
        set given [lsort [string tolower [dict keys $vector]]]
        if {$given ne $pins} {
            refuse "case $index of $name sets the inputs '[join $given { }]', where case 0 sets '[join $pins { }]'"
        }
        dict for {pin level} $vector {
            if {$level ni {0 1}} {
                refuse "case $index of $name sets $pin to '$level', not 0 or 1"
            }
        }
        if {[string tolower $node] ni $nets} {
            refuse "case $index of $name loads $node, which is no output or inner net of ${name}_probe"
        }
        if {$direction ni {none down up}} {
            refuse "case $index of $name has the load direction '$direction', not none, down or up"
        }
        incr index
    }

    # input sources
    foreach pin $pins {
        lappend lines "vpin_$pin $pin 0 0"
    }

    # test-current loads, off until the script sets their control source to 1
    foreach net $nets {
        foreach direction {down up} {
            if {"load_${direction}_$net" in $ports} {
                refuse "$name has a net load_${direction}_$net, which the deck keeps for the control of a load"
            }
        }
        lappend lines "vload_down_$net load_down_$net 0 0" "vload_up_$net load_up_$net 0 0"
        lappend lines "bload_down_$net $net 0 i = v(load_down_$net) * $current * 0.5 * (1 + tanh(v($net) / $fade))"
        lappend lines "bload_up_$net vdd $net i = v(load_up_$net) * $current * 0.5 * (1 - tanh((v($net) - $vdd) / $fade))"
    }
    dict for {net level} $start {
        lappend lines ".nodeset v([string tolower $net])=[expr {$level * $vdd}]"
    }

    # the levels are echoed after the last op, because ngspice writes its notes to stderr at once and
    # its echoes to stdout through a buffer, and a note of a later op could split an echoed line
    lappend lines .control
    set index 0
    foreach case $cases {
        lassign $case vector node direction
        set net [string tolower $node]
        dict for {pin level} $vector {
            lappend lines "alter vpin_[string tolower $pin] dc = [expr {$level * $vdd}]"
        }
        if {$direction ne "none"} {
            lappend lines "alter vload_${direction}_$net dc = 1"
        }
        lappend lines op "set level$index = \"\$&v($net)\""

        # no plot outlives its case, so an op that fails leaves its level empty, not the one before
        lappend lines "destroy all"
        if {$direction ne "none"} {
            lappend lines "alter vload_${direction}_$net dc = 0"
        }
        incr index
    }
    set index 0
    foreach case $cases {
        lappend lines "echo \"level $index [lindex $case 1] \$level$index\""
        incr index
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return "[join $lines \n]\n"
}

# the cases of one cell at one corner: every judged node of tdrop in every vector, unloaded and
# loaded towards each rail; the probe subcircuit is written to the run folder
proc agreement::plan {options} {
    set corner_name [dict get $options corner]
    set vdd [dict get [char::corner $corner_name] vdd]
    set kit [char::kit [dict get $options kit]]
    set start [tdrop::start_levels [regexp -all -inline {\S+} [dict get $options start]]]
    try {
        set cell [netlist::read [dict get $options schematic] [dict get $options cell]]
    } trap {NETLIST} {message} {
        refuse $message
    }
    set name [dict get $cell name]
    set extracted [file normalize [dict get $options extracted]]
    set parts [char::devices $extracted $name]
    set ports [char::ports $extracted $name]
    set verdicts [tdrop::judge $cell $start]

    # every judged node must be in the extracted netlist before anything is simulated, because
    # ngspice makes a new node for an unknown name and reads it as about 0 V
    set nets [string tolower [concat [dict get $parts nets] $ports]]
    set inputs {}
    foreach port [dict get $cell ports] {
        if {[dict get [dict get $cell directions] $port] eq "input"} {
            lappend inputs $port
        }
    }
    set nodes {}
    foreach verdict $verdicts {
        set node [agreement::extracted_name [dict get $verdict node]]
        if {$node ni $nets} {
            refuse "$name: node [dict get $verdict node] is $node in the extracted netlist, which has no such net"
        }
        lappend nodes $node
    }

    set folder [file normalize [dict get $options folder]]
    set plan [dict create name $name corner $corner_name vdd $vdd kit $kit start $start verdicts $verdicts \
        nodes $nodes folder $folder vectors {} cases {}]
    if {[llength $nodes] == 0} {
        return $plan
    }
    set inner [lsearch -all -inline -not -nocase -regexp [lsort -unique $nodes] "^([join $ports |])\$"]
    set handle [open $extracted]
    set text [read $handle]
    close $handle
    set probe_text [levels::probe_netlist $text $name $inner]
    regsub -all "\\.subckt $name " $probe_text ".subckt ${name}_probe " probe_text
    set outputs [lsearch -all -inline -not -regexp $ports "^([join [concat $inputs VDD VSS] |])\$"]
    set order [concat $inputs $outputs $inner VDD VSS]
    file mkdir $folder
    set probe [file join $folder probe.spice]
    set handle [open $probe w]
    puts $handle [levels::reorder $probe_text ${name}_probe $order]
    close $handle

    set vectors [expr {[dict size $start] > 0 ? [list {}] : [char::vectors $inputs]}]
    set cases {}
    foreach vector $vectors {
        foreach node $nodes {
            foreach direction {none down up} {
                lappend cases [list $vector $node $direction]
            }
        }
    }
    dict set plan probe $probe
    dict set plan order $order
    dict set plan vectors $vectors
    dict set plan cases $cases
    return $plan
}

# every case of a cell at a corner in one ngspice run, each row judged from its three levels
proc agreement::run {options} {
    set plan [agreement::plan $options]
    set name [dict get $plan name]
    set corner_name [dict get $plan corner]
    set vdd [dict get $plan vdd]
    set kit [dict get $plan kit]
    set cases [dict get $plan cases]
    set rows {}
    if {[llength $cases] > 0} {
        set deck [agreement::deck $name [dict get $plan probe] $corner_name $kit [dict get $plan order] $cases [dict get $plan start]]
        lassign [char::simulate [dict get $plan folder] $deck $kit] text
        set values [agreement::read_levels $text [llength $cases]]

        set index 0
        foreach vector [dict get $plan vectors] {
            set label [tdrop::label $vector]
            foreach verdict [dict get $plan verdicts] node [dict get $plan nodes] {
                set levels {}
                foreach direction {none down up} {
                    if {![dict exists $values $index $node]} {
                        refuse "ngspice gave no level of $node in case $index"
                    }
                    lappend levels [dict get $values $index $node]
                    incr index
                }
                lassign $levels unloaded down up
                set dc [agreement::verdict $unloaded $down $up $vdd]
                set level [dict get $verdict states $label]
                set kind [tdrop::kind $level]
                lappend rows [list $name [dict get $verdict node] $label $corner_name $unloaded $down $up $dc $kind \
                    [expr {[agreement::expected $kind] eq $dc}]]
            }
        }
    }
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts $handle "# cell node vector corner unloaded_V pulled_down_V pulled_up_V ngspice tdrop agrees"
    foreach row $rows {
        lassign $row cell_name node label corner unloaded down up dc kind agrees
        puts $handle [format "%s %s %s %s %.5f %.5f %.5f %s {%s} %d" $cell_name $node $label $corner $unloaded $down $up $dc $kind $agrees]
    }
    close $handle
    file rename -force $out.part $out
    set agreed 0
    foreach row $rows {
        incr agreed [lindex $row end]
    }
    puts "agreement $name $corner_name: $agreed of [llength $rows] node levels agree"
}

proc agreement::read_text {path} {
    if {![file readable $path]} {
        refuse "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# one result file: its rows, each with the fields of the header
proc agreement::read_result {path} {
    set text [agreement::read_text $path]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "# cell node vector corner unloaded_V pulled_down_V pulled_up_V ngspice tdrop agrees"} {
        refuse "$path does not begin with the header of a result"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {llength $line} count] || $count != 10 || [lindex $line end] ni {0 1}} {
            refuse "$path: garbled row '$line'"
        }
        lappend rows $line
    }
    return $rows
}

# reports/qa.md from the result files of every cell at every corner
proc agreement::report {cells corners folder out} {
    variable test_current
    variable degraded_share
    set lines [list "# QA kit: threshold-drop verdicts against ngspice" ""]
    lappend lines "This file is generated by qa/agreement.tcl (`make agreement`) from its runs in $folder. Edit the script, not this file." ""
    lappend lines [format "For every library cell, every input vector and both corners, qa/tdrop.tcl judges each node of the cell's schematic netlist, and ngspice loads the same node of the netlist that signoff extracted with a %.0f nA test current, first towards VSS and then towards VDD. The load fades out within 20 mV past the rail that it pulls towards. ngspice's verdict is floating when the node follows the load to within %.0f%% of VDD of both rails, degraded when the load pulls it more than %.0f%% of VDD from the rail it sits at, and full otherwise. A strong tdrop level agrees with full, a weak high or weak low with degraded, and floating with floating. crow8_tie is judged from its power-up state, HI high and LO low." \
        [expr {$test_current * 1e9}] [expr {$degraded_share * 100}] [expr {$degraded_share * 100}]] ""
    set summary {}
    set all {}
    set misses {}
    foreach cell $cells {
        foreach corner $corners {
            set rows [agreement::read_result [file join $folder ${cell}_$corner.txt]]
            set agreed 0
            foreach row $rows {
                incr agreed [lindex $row end]
                if {![lindex $row end]} {
                    lappend misses $row
                }
            }
            lappend summary "| $cell | $corner | [llength $rows] | $agreed |"
            lappend all {*}$rows
        }
    }
    lappend lines "## Agreement" "" "| Cell | Corner | Node levels | Agreeing |" "|---|---|---|---|" {*}$summary ""
    set total 0
    foreach row $all {
        incr total [lindex $row end]
    }
    lappend lines "In all, $total of [llength $all] node levels agree." ""
    if {[llength $misses] > 0} {
        lappend lines "Disagreements, each listed in signoff/pending:" ""
        foreach row $misses {
            lassign $row cell node vector corner - - - dc kind
            lappend lines "- $cell $node in $vector at $corner: ngspice $dc, tdrop $kind"
        }
        lappend lines ""
    }
    lappend lines "## Node levels" "" "| Cell | Node | Vector | Corner | Unloaded (V) | Pulled down (V) | Pulled up (V) | ngspice | tdrop | Agrees |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $all {
        lassign $row cell node vector corner unloaded down up dc kind agrees
        lappend lines "| $cell | $node | $vector | $corner | $unloaded | $down | $up | $dc | $kind | [expr {$agrees ? "yes" : "no"}] |"
    }
    set handle [open $out.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $out.part $out
    puts "agreement: $total of [llength $all] node levels agree"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        if {[lindex $argv 0] eq "report"} {
            set options [char::options [lrange $argv 1 end] {cells corners folder out}]
            agreement::report [dict get $options cells] [dict get $options corners] [dict get $options folder] [dict get $options out]
            exit 0
        }
        set options [char::options $argv {cell corner kit schematic extracted folder out start}]
        agreement::run $options
    } trap {AGREEMENT} {message} {
        puts stderr $message
        exit 2
    } trap {TDROP} {message} {
        puts stderr $message
        exit 2
    } on error {message options} {
        puts stderr "agreement: $message"
        exit 2
    }
}
