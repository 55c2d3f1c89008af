source [file join [file dirname [file dirname [file normalize [info script]]]] char liberty.tcl]

namespace eval verilog {
    variable usage "usage: tclsh flow/verilog.tcl --liberty FILE --cell NAME --out FILE"
}

proc verilog::refuse {message} {
    throw {VERILOG REFUSED} "verilog: $message"
}

proc verilog::arguments {words} {
    variable usage
    set options {}
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        if {$flag ni {--liberty --cell --out}} {
            refuse "unknown argument $flag\n$usage"
        }
        if {[llength $words] == 0} {
            refuse "$flag needs a value\n$usage"
        }
        set words [lassign $words value]
        dict set options [string range $flag 2 end] $value
    }
    foreach flag {liberty cell out} {
        if {![dict exists $options $flag]} {
            refuse "missing --$flag\n$usage"
        }
    }
    return $options
}

# the Liberty file's statements, with its reader's refusals in this script's form
proc verilog::parse_liberty {path} {
    try {
        return [libertyfile::parse $path]
    } trap {LIBERTYFILE} {message} {
        refuse $message
    }
}

proc verilog::table {path place group} {
    set rows {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "values"} {
            foreach row [lindex $statement 2] {
                set values {}
                foreach word [split $row ,] {
                    lappend values [liberty::number $path "$place value" [string trim $word]]
                }
                lappend rows $values
            }
        }
    }
    set size $liberty::size
    if {[llength $rows] != $size} {
        refuse "$path: $place has [llength $rows] rows, expected $size"
    }
    foreach row $rows {
        if {[llength $row] != $size} {
            refuse "$path: $place has a row of [llength $row] values, expected $size"
        }
    }
    return $rows
}

# the third slew and third load in ns, rounded to 10 ps and kept within the table's range
proc verilog::delay {path place rows} {
    set middle [lindex $rows 2 2]
    set values [concat {*}$rows]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set steps [expr {round($middle * 100)}]
    set lowest [expr {int(ceil($low * 100 - 1e-6))}]
    set highest [expr {int(floor($high * 100 + 1e-6))}]
    if {$lowest > $highest} {
        refuse "$path: $place spans $low to $high ns, which holds no multiple of 10 ps"
    }
    set steps [expr {min(max($steps, $lowest), $highest)}]
    return [format %.2f [expr {$steps / 100.0}]]
}

proc verilog::model {path cell} {
    set statements [parse_liberty $path]
    set libraries [libertyfile::groups $statements library]
    if {[llength $libraries] != 1 || [llength $statements] != 1} {
        refuse "$path: expected one library group"
    }
    set library [lindex $libraries 0]
    set body [lindex $library 3]
    if {[libertyfile::attribute $body time_unit] ne "1ns"} {
        refuse "$path: time_unit is '[libertyfile::attribute $body time_unit]', expected 1ns"
    }
    set found {}
    foreach group [libertyfile::groups $body cell] {
        if {[lindex $group 2] eq [list $cell]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        refuse "$path: no cell $cell"
    }
    set body [lindex $found 0 3]

    # ports in the Liberty's order
    set inputs {}
    set outputs {}
    set assigns {}
    set paths {}
    foreach pin [libertyfile::groups $body pin] {
        if {[llength [lindex $pin 2]] != 1} {
            refuse "$path: cell $cell: pin group ([join [lindex $pin 2] {, }]) names more than one pin"
        }
        set name [lindex $pin 2 0]
        set statements [lindex $pin 3]
        switch -- [libertyfile::attribute $statements direction] {
            input {
                lappend inputs $name
            }
            output {
                lappend outputs $name
                set function [libertyfile::attribute $statements function]
                if {$function eq ""} {
                    refuse "$path: cell $cell: output $name has no function"
                }
                try {
                    set tree [expression::parse $function]
                } trap {EXPRESSION} {message} {
                    refuse "$path: cell $cell: pin $name function: $message"
                }
                lappend assigns $name $tree
                lappend paths {*}[timing_paths $path $cell $name $statements]
            }
            default {
                refuse "$path: cell $cell: pin $name has direction '[libertyfile::attribute $statements direction]', expected input or output"
            }
        }
    }
    if {[llength $assigns] == 0} {
        refuse "$path: cell $cell has no output with a function"
    }
    dict for {name tree} $assigns {
        foreach used [expression::pins $tree] {
            if {$used ni $inputs} {
                refuse "$path: cell $cell: function of $name uses $used, which is not an input"
            }
        }
    }
    foreach item $paths {
        lassign $item related name
        if {$related ni $inputs} {
            refuse "$path: cell $cell: arc to $name from $related, which is not an input"
        }
    }

    set lines [list \
        "// generated by flow/verilog.tcl from the Liberty library [lindex $library 2 0]" \
        "`timescale 1ns/10ps" \
        "`celldefine" \
        "module $cell ([join [concat $inputs $outputs] {, }]);"]
    foreach name $inputs {
        lappend lines "  input $name;"
    }
    foreach name $outputs {
        lappend lines "  output $name;"
    }
    lappend lines ""
    dict for {name tree} $assigns {
        lappend lines "  assign $name = [expression::verilog $tree];"
    }
    if {[llength $paths] > 0} {
        lappend lines "" "  // each delay is its table's value at the third slew and third load, rounded to 10 ps within the table's range"
        lappend lines "  specify"
        foreach item $paths {
            lassign $item related name condition rise fall
            set line "($related => $name) = ($rise, $fall);"
            if {$condition ne ""} {
                set line "if ($condition) $line"
            }
            lappend lines "    $line"
        }
        lappend lines "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# one specify path per timing group of an output
proc verilog::timing_paths {path cell name statements} {
    set paths {}
    set plain {}
    set conditioned {}
    foreach timing [libertyfile::groups $statements timing] {
        set body [lindex $timing 3]
        set related [libertyfile::attribute $body related_pin]
        set place "cell $cell: arc $related -> $name"
        if {[llength $related] != 1} {
            refuse "$path: cell $cell: pin $name: timing group with related_pin '$related'"
        }
        set type [libertyfile::attribute $body timing_type combinational]
        if {$type ne "combinational"} {
            refuse "$path: $place: timing_type $type is not handled"
        }
        set condition ""
        set when [libertyfile::attribute $body when]
        if {$when ne ""} {
            append place " when $when"
            try {
                set condition [expression::condition [expression::parse $when]]
            } trap {EXPRESSION} {message} {
                refuse "$path: $place: when: $message"
            }
            lappend conditioned $related
        } else {
            if {$related in $plain} {
                refuse "$path: $place is given twice"
            }
            lappend plain $related
        }

        # specify paths of one pair are either all conditioned or a single plain one
        if {$related in $plain && $related in $conditioned} {
            refuse "$path: $place: arcs from $related mix when and no when"
        }

        set delays {}
        foreach kind {cell_rise cell_fall} {
            set tables [libertyfile::groups $body $kind]
            if {[llength $tables] != 1} {
                refuse "$path: $place has no $kind"
            }
            lappend delays [delay $path "$place: $kind" [table $path "$place: $kind" [lindex $tables 0]]]
        }
        lappend paths [list $related $name $condition {*}$delays]
    }
    return $paths
}

proc verilog::main {words} {
    set options [arguments $words]
    set text [model [dict get $options liberty] [dict get $options cell]]
    liberty::write_text [dict get $options out] $text
}

try {
    verilog::main $argv
} trap {VERILOG REFUSED} {message} {
    puts stderr $message
    exit 1
} trap {LIBERTY REFUSED} {message} {
    puts stderr "verilog: [string range $message [string length "liberty: "] end]"
    exit 1
} on error {message options} {
    puts stderr [dict get $options -errorinfo]
    exit 1
}
