foreach part {setup expression} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
source [file join [file dirname [file dirname [file normalize [info script]]]] flow libertyfile.tcl]

namespace eval liberty {
    # the characteriser's own corner table
    variable corners $::char::corners
    variable size 5
    variable result_keys {cell corner process vdd temp slews loads pins leakage arcs}
    variable arc_keys {pin related sense when cell_rise rise_transition cell_fall fall_transition rise_power fall_power}
    variable senses {positive_unate negative_unate non_unate}
    variable delay_tables {cell_rise cell_fall}
    variable slew_tables {rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
    variable usage "usage: tclsh char/liberty.tcl --corner NAME --lef-dir DIR --out FILE RESULT.dict..."
}

proc liberty::refuse {message} {
    throw {LIBERTY REFUSED} "liberty: $message"
}

proc liberty::arguments {words} {
    variable corners
    variable usage

    set options [dict create results {}]
    while {[llength $words] > 0} {
        set words [lassign $words word]
        switch -glob -- $word {
            --corner - --lef-dir - --out {
                if {[llength $words] == 0} {
                    refuse "$word needs a value\n$usage"
                }
                set words [lassign $words value]
                dict set options [string range $word 2 end] $value
            }
            -* {
                refuse "unknown argument $word\n$usage"
            }
            default {
                dict lappend options results $word
            }
        }
    }
    foreach flag {corner lef-dir out} {
        if {![dict exists $options $flag]} {
            refuse "missing --$flag\n$usage"
        }
    }
    if {[llength [dict get $options results]] == 0} {
        refuse "no result files\n$usage"
    }
    if {![dict exists $corners [dict get $options corner]]} {
        refuse "unknown corner [dict get $options corner], expected one of [join [dict keys $corners] {, }]"
    }
    return $options
}

proc liberty::read_text {path} {
    try {
        return [libertyfile::read_text $path]
    } trap {LIBERTYFILE} {message} {
        refuse $message
    }
}

# decimal numbers only; scan keeps 010 from being read as octal
proc liberty::number {path what word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        refuse "$path: $what '$word' is not a number"
    }
    scan $word %g value
    return $value
}

proc liberty::nonnegative {path what word} {
    set value [number $path $what $word]
    if {$value < 0} {
        refuse "$path: $what $word is negative"
    }
    return $value
}

proc liberty::dictionary {path what text} {
    if {[catch {dict size $text}]} {
        refuse "$path: $what is not a Tcl dict"
    }
    return $text
}

proc liberty::keys {path what value allowed required} {
    foreach key [dict keys $value] {
        if {$key ni $allowed} {
            refuse "$path: $what has an unknown key $key"
        }
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            refuse "$path: $what has no $key"
        }
    }
}

proc liberty::parse {path what text} {
    try {
        return [expression::parse $text]
    } trap {EXPRESSION} {message} {
        refuse "$path: $what: $message"
    }
}

proc liberty::axis {path key words} {
    variable size
    if {![string is list $words] || [llength $words] != $size} {
        refuse "$path: $key has [llength $words] values, expected $size"
    }
    set values {}
    foreach word $words {
        set value [nonnegative $path "$key value" $word]
        if {[llength $values] > 0 && $value <= [lindex $values end]} {
            refuse "$path: $key do not rise: $word after [lindex $words [llength $values]-1]"
        }
        lappend values $value
    }
    return $values
}

proc liberty::table {path what rows signed} {
    variable size
    if {![string is list $rows] || [llength $rows] != $size} {
        refuse "$path: $what has [llength $rows] rows, expected $size"
    }
    set table {}
    set index 0
    foreach row $rows {
        incr index
        if {![string is list $row] || [llength $row] != $size} {
            refuse "$path: $what row $index has [llength $row] values, expected $size"
        }
        set values {}
        foreach word $row {
            set value [number $path "$what value" $word]
            if {!$signed && $value < 0} {
                refuse "$path: $what value $word is negative"
            }
            lappend values $value
        }
        lappend table $values
    }
    return $table
}

proc liberty::arc_name {arc} {
    set name "arc [dict get $arc related] -> [dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append name " when [dict get $arc when]"
    }
    return $name
}

# one result file, checked and with numbers as doubles
proc liberty::read_result {path corner} {
    variable corners
    variable result_keys
    variable arc_keys
    variable senses
    variable delay_tables
    variable slew_tables
    variable power_tables

    set result [dictionary $path "the file" [read_text $path]]
    keys $path "the file" $result $result_keys $result_keys

    # corner
    set expected [dict get $corners $corner]
    if {[dict get $result corner] ne $corner} {
        refuse "$path: corner [dict get $result corner] is not $corner"
    }
    if {[dict get $result process] ne [dict get $expected process]} {
        refuse "$path: process [dict get $result process] is not [dict get $expected process] of $corner"
    }
    foreach key {vdd temp} {
        set value [number $path $key [dict get $result $key]]
        if {$value != [dict get $expected $key]} {
            refuse "$path: $key [dict get $result $key] is not [dict get $expected $key] of $corner"
        }
        dict set result $key $value
    }
    set cell [dict get $result cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        refuse "$path: cell name '$cell' is not an identifier"
    }

    # grid
    dict set result slews [axis $path slews [dict get $result slews]]
    dict set result loads [axis $path loads [dict get $result loads]]

    # pins
    set pins [dictionary $path pins [dict get $result pins]]
    set inputs {}
    set outputs {}
    dict for {name pin} $pins {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            refuse "$path: pin name '$name' is not an identifier"
        }
        if {$name in {VDD VSS}} {
            refuse "$path: pin $name is a supply"
        }
        set pin [dictionary $path "pin $name" $pin]
        if {![dict exists $pin direction]} {
            refuse "$path: pin $name has no direction"
        }
        switch -- [dict get $pin direction] {
            input {
                set required {direction rise_capacitance fall_capacitance}
                keys $path "pin $name" $pin $required $required
                foreach key {rise_capacitance fall_capacitance} {
                    dict set pin $key [nonnegative $path "pin $name $key" [dict get $pin $key]]
                }
                lappend inputs $name
            }
            output {
                keys $path "pin $name" $pin {direction function max_capacitance} {direction function}
                dict set pin tree [parse $path "pin $name function" [dict get $pin function]]
                if {[dict exists $pin max_capacitance]} {
                    set limit [nonnegative $path "pin $name max_capacitance" [dict get $pin max_capacitance]]
                    if {$limit <= 0 || $limit > [lindex [dict get $result loads] end]} {
                        refuse "$path: pin $name has max_capacitance [dict get $pin max_capacitance], outside its tables' loads"
                    }
                    dict set pin max_capacitance $limit
                }
                lappend outputs $name
            }
            default {
                refuse "$path: pin $name has direction [dict get $pin direction], expected input or output"
            }
        }
        dict set pins $name $pin
    }
    foreach name $outputs {
        foreach used [expression::pins [dict get $pins $name tree]] {
            if {$used ni $inputs} {
                refuse "$path: function of pin $name uses $used, which is not an input"
            }
        }
    }
    dict set result pins $pins

    # leakage states
    set leakage [dict get $result leakage]
    if {![string is list $leakage] || [llength $leakage] == 0} {
        refuse "$path: leakage has no states"
    }
    set states {}
    foreach state $leakage {
        set state [dictionary $path "leakage state" $state]
        keys $path "leakage state" $state {when value} value
        if {![dict exists $state when]} {
            dict set state when ""
        }
        if {[dict get $state when] ne ""} {
            set tree [parse $path "leakage when" [dict get $state when]]
            foreach used [expression::pins $tree] {
                if {$used ni $inputs} {
                    refuse "$path: leakage when [dict get $state when] uses $used, which is not an input"
                }
            }
        }
        dict set state value [number $path "leakage value" [dict get $state value]]
        lappend states $state
    }
    dict set result leakage $states

    # arcs
    set arcs {}
    set seen {}
    set pairs {}
    if {![string is list [dict get $result arcs]]} {
        refuse "$path: arcs is not a list"
    }
    foreach arc [dict get $result arcs] {
        set arc [dictionary $path arc $arc]
        keys $path arc $arc $arc_keys [lsearch -all -inline -exact -not $arc_keys when]
        if {![dict exists $arc when]} {
            dict set arc when ""
        }
        set name [arc_name $arc]
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        if {$pin ni $outputs} {
            refuse "$path: $name: $pin is not an output"
        }
        if {$related ni $inputs} {
            refuse "$path: $name: $related is not an input"
        }
        if {[dict get $arc sense] ni $senses} {
            refuse "$path: $name: unknown sense [dict get $arc sense], expected [join $senses {, }]"
        }
        set key [list $pin $related [dict get $arc when]]
        if {$key in $seen} {
            refuse "$path: $name is given twice"
        }
        lappend seen $key
        lappend pairs [list $pin $related]

        # sense against the function, within the when
        set condition ""
        if {[dict get $arc when] ne ""} {
            set condition [parse $path "$name: when" [dict get $arc when]]
            foreach used [expression::pins $condition] {
                if {$used ni $inputs || $used eq $related} {
                    refuse "$path: $name: when uses $used, which is not a side input"
                }
            }
            dict set arc condition [expression::condition $condition]
        }
        set sense [expression::sense [dict get $pins $pin tree] $related $inputs $condition]
        if {$sense eq ""} {
            refuse "$path: $name: function [dict get $pins $pin function] does not depend on $related there"
        }
        if {$sense ne [dict get $arc sense]} {
            refuse "$path: $name: sense [dict get $arc sense] does not fit function [dict get $pins $pin function], which is $sense there"
        }

        # energy may be negative once the load's share is taken off
        foreach table [concat $delay_tables $slew_tables] {
            dict set arc $table [table $path "$name: $table" [dict get $arc $table] 0]
        }
        foreach table $power_tables {
            dict set arc $table [table $path "$name: $table" [dict get $arc $table] 1]
        }
        lappend arcs $arc
    }
    dict set result arcs $arcs

    # every input that an output depends on has an arc to it
    foreach name $outputs {
        foreach used [expression::pins [dict get $pins $name tree]] {
            if {[list $name $used] ni $pairs} {
                refuse "$path: pin $name depends on $used but has no arc from it"
            }
        }
    }
    return $result
}

proc liberty::area {directory cell} {
    set path [file join $directory $cell $cell.lef]
    set text [read_text $path]
    set macro ""
    set area ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set macro [lindex $words 1]
        } elseif {$macro eq $cell && [lindex $words 0] eq "SIZE"} {
            if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"} {
                refuse "$path: cannot parse '[string trim $line]'"
            }
            set width [nonnegative $path "SIZE width" [lindex $words 1]]
            set height [nonnegative $path "SIZE height" [lindex $words 3]]
            set area [expr {$width * $height}]
            break
        }
    }
    if {$area eq ""} {
        refuse "$path: no SIZE of MACRO $cell"
    }
    return $area
}

# numbers in one fixed form, so the file repeats byte for byte
proc liberty::format_number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::quoted {values} {
    set words {}
    foreach value $values {
        lappend words [format_number $value]
    }
    return "\"[join $words {, }]\""
}

proc liberty::values {indent name template rows} {
    set lines [list "$indent$name ($template) \{"]
    set quoted {}
    foreach row $rows {
        lappend quoted [quoted $row]
    }
    set prefix "$indent  values ("
    set continuation [string repeat " " [string length $prefix]]
    set last [expr {[llength $quoted] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set row [lindex $quoted $index]
        set lead [expr {$index == 0 ? $prefix : $continuation}]
        if {$index < $last} {
            lappend lines "$lead$row, \\"
        } else {
            lappend lines "$lead$row);"
        }
    }
    lappend lines "$indent\}"
    return $lines
}

proc liberty::template {kind name first slews loads} {
    return [list \
        "  $kind ($name) \{" \
        "    variable_1 : $first;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([quoted $slews]);" \
        "    index_2 ([quoted $loads]);" \
        "  \}"]
}

proc liberty::cell_lines {result area} {
    set cell [dict get $result cell]
    set lines [list "  cell ($cell) \{"]
    lappend lines "    area : [format_number $area];"

    # leakage
    set total 0.0
    foreach state [dict get $result leakage] {
        set total [expr {$total + [dict get $state value]}]
    }
    set mean [expr {$total / [llength [dict get $result leakage]]}]
    lappend lines "    cell_leakage_power : [format_number $mean];"
    foreach state [dict get $result leakage] {
        lappend lines "    leakage_power () \{"
        if {[dict get $state when] ne ""} {
            lappend lines "      when : \"[dict get $state when]\";"
        }
        lappend lines "      value : [format_number [dict get $state value]];"
        lappend lines "    \}"
    }

    # supplies
    lappend lines \
        "    pg_pin (VDD) \{" \
        "      pg_type : primary_power;" \
        "      voltage_name : VDD;" \
        "    \}" \
        "    pg_pin (VSS) \{" \
        "      pg_type : primary_ground;" \
        "      voltage_name : VSS;" \
        "    \}"

    # signal pins
    dict for {name pin} [dict get $result pins] {
        lappend lines "    pin ($name) \{"
        lappend lines "      direction : [dict get $pin direction];"
        lappend lines "      related_power_pin : VDD;"
        lappend lines "      related_ground_pin : VSS;"
        if {[dict get $pin direction] eq "input"} {
            set rise [dict get $pin rise_capacitance]
            set fall [dict get $pin fall_capacitance]
            lappend lines "      capacitance : [format_number [expr {max($rise, $fall)}]];"
            lappend lines "      rise_capacitance : [format_number $rise];"
            lappend lines "      fall_capacitance : [format_number $fall];"
        } else {
            lappend lines "      function : \"[dict get $pin function]\";"
            # the tables end at the largest load, so no output may be loaded past it; an output driven
            # only through a channel stops where its inputs' capacitance leaves signoff's bar
            set limit [lindex [dict get $result loads] end]
            if {[dict exists $pin max_capacitance]} {
                set limit [dict get $pin max_capacitance]
            }
            lappend lines "      max_capacitance : [format_number $limit];"
            foreach arc [dict get $result arcs] {
                if {[dict get $arc pin] eq $name} {
                    lappend lines {*}[timing_lines $arc]
                }
            }
            foreach arc [dict get $result arcs] {
                if {[dict get $arc pin] eq $name} {
                    lappend lines {*}[power_lines $arc]
                }
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc liberty::timing_lines {arc} {
    set lines [list "      timing () \{"]
    lappend lines "        related_pin : \"[dict get $arc related]\";"
    lappend lines "        timing_sense : [dict get $arc sense];"
    lappend lines "        timing_type : combinational;"
    if {[dict get $arc when] ne ""} {
        lappend lines "        when : \"[dict get $arc when]\";"
        lappend lines "        sdf_cond : \"[dict get $arc condition]\";"
    }
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines {*}[values "        " $table delay_template [dict get $arc $table]]
    }
    lappend lines "      \}"
    return $lines
}

proc liberty::power_lines {arc} {
    set lines [list "      internal_power () \{"]
    lappend lines "        related_pin : \"[dict get $arc related]\";"
    if {[dict get $arc when] ne ""} {
        lappend lines "        when : \"[dict get $arc when]\";"
    }
    foreach table {rise_power fall_power} {
        lappend lines {*}[values "        " $table energy_template [dict get $arc $table]]
    }
    lappend lines "      \}"
    return $lines
}

proc liberty::library {corner results areas} {
    variable corners
    set vdd [format_number [dict get $corners $corner vdd]]
    set temp [format_number [dict get $corners $corner temp]]
    set first [lindex $results 0]
    set slews [dict get $first slews]
    set loads [dict get $first loads]

    set lines [list \
        "/* generated by char/liberty.tcl from the characterisation of corner $corner */" \
        "library (crow8_$corner) \{" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;"]

    # units and thresholds
    lappend lines \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1mA\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  capacitive_load_unit (1, pf);"
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;"
    }
    foreach edge {rise fall} {
        lappend lines "  output_threshold_pct_$edge : 50;"
    }
    foreach edge {rise fall} {
        lappend lines "  slew_lower_threshold_pct_$edge : 20;"
    }
    foreach edge {rise fall} {
        lappend lines "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;"

    # operating point
    lappend lines \
        "  nom_process : 1;" \
        "  nom_voltage : $vdd;" \
        "  nom_temperature : $temp;" \
        "  operating_conditions ($corner) \{" \
        "    process : 1;" \
        "    voltage : $vdd;" \
        "    temperature : $temp;" \
        "  \}" \
        "  default_operating_conditions : $corner;" \
        "  default_max_transition : [format_number [lindex $slews end]];" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);"

    # table templates
    lappend lines {*}[template lu_table_template delay_template input_net_transition $slews $loads]
    lappend lines {*}[template power_lut_template energy_template input_transition_time $slews $loads]

    foreach result $results {
        lappend lines {*}[cell_lines $result [dict get $areas [dict get $result cell]]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc liberty::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc liberty::main {words} {
    set options [arguments $words]
    set corner [dict get $options corner]

    set results {}
    set paths {}
    foreach path [dict get $options results] {
        set result [read_result $path $corner]
        set cell [dict get $result cell]
        if {[dict exists $paths $cell]} {
            refuse "$path: cell $cell is also in [dict get $paths $cell]"
        }

        # one grid for the corner
        if {[dict size $paths] > 0} {
            set first [lindex $results 0]
            foreach key {slews loads} {
                if {[dict get $result $key] != [dict get $first $key]} {
                    refuse "$path: $key {[dict get $result $key]} are not the $key {[dict get $first $key]} of [dict get $paths [dict get $first cell]]"
                }
            }
        }
        dict set paths $cell $path
        lappend results $result
    }

    # cells by name, whatever the order of the arguments
    set results [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $results]
    set areas {}
    foreach result $results {
        set cell [dict get $result cell]
        dict set areas $cell [area [dict get $options lef-dir] $cell]
    }
    write_text [dict get $options out] [library $corner $results $areas]
}

# run only as a script, so that flow/verilog.tcl can take the expression parser
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        liberty::main $argv
    } trap {LIBERTY REFUSED} {message} {
        puts stderr $message
        exit 1
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
}
