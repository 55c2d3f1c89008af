package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests sta]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# the group that opens at index, up to its closing brace
proc group_body {text index} {
    set depth 0
    set length [string length $text]
    for {set i $index} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $index $i]
                }
            }
        }
    }
    error "a group that opens at $index is not closed"
}

proc named_group {text kind name} {
    set pattern "$kind \\($name\\) \\\{"
    if {![regexp -indices $pattern $text found]} {
        error "no $kind ($name)"
    }
    return [group_body $text [lindex $found 1]]
}

# each timing group of pin to related: when, sense and the table values at row i, column j
proc arcs_at {library cell pin related i j} {
    set handle [open $library]
    set text [read $handle]
    close $handle
    set body [named_group [named_group $text cell $cell] pin $pin]
    set arcs {}
    set start 0
    while {[regexp -indices -start $start {timing \(\) \{} $body found]} {
        set group [group_body $body [lindex $found 1]]
        set start [lindex $found 1]
        if {![regexp {related_pin : "([^"]+)"} $group -> from] || $from ne $related} {
            continue
        }
        set when ""
        regexp {when : "([^"]+)"} $group -> when
        regexp {timing_sense : (\S+);} $group -> sense
        set arc [list when $when sense $sense]
        foreach table {cell_rise cell_fall} {
            if {![regexp "$table \\(delay_template\\) \\\{\\s*values \\((\[^)\]*)\\)" $group -> values]} {
                error "$cell $pin from $related when '$when' has no $table"
            }
            set rows [regexp -all -inline {"[^"]*"} $values]
            set row [split [string trim [lindex $rows $i] {"}] ,]
            dict set arc $table [string trim [lindex $row $j]]
        }
        lappend arcs $arc
    }
    if {[llength $arcs] == 0} {
        error "$cell $pin has no arc from $related"
    }
    return $arcs
}

# every (input edge, output edge, delay, when) that the tables give at that point
proc edges_of {arcs} {
    set edges {}
    foreach arc $arcs {
        foreach input {rise fall} {
            set output [expr {([dict get $arc sense] eq "positive_unate") == ($input eq "rise") ? "rise" : "fall"}]
            lappend edges [list $input $output [dict get $arc cell_$output] [dict get $arc when]]
        }
    }
    return $edges
}

# the min and max path from port from to port to, as {input edge, output edge, arrival}
proc sta_paths {library netlist top from to slew load} {
    set script [file join $::scratch paths.tcl]
    set handle [open $script w]
    puts $handle "read_liberty {$library}"
    puts $handle "read_verilog {$netlist}"
    puts $handle "link_design $top"
    puts $handle "set_input_transition $slew \[all_inputs\]"
    puts $handle "set_load $load \[all_outputs\]"
    foreach kind {min max} {
        puts $handle "report_checks -unconstrained -path_delay $kind -from \[get_ports $from\] -to \[get_ports $to\] -digits 6"
    }
    close $handle
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    set paths {}
    foreach kind {min max} {
        set pattern "Path Type: $kind.*?(\[\\^v\]) $from \\(in\\).*?(\[\\^v\]) $to \\(out\\).*?(\[0-9.\]+)\\s+data arrival time"
        if {![regexp $pattern $output -> input output_edge arrival]} {
            error "no $kind path from $from to $to in:\n$output"
        }
        dict set paths $kind [list [expr {$input eq "^" ? "rise" : "fall"}] \
            [expr {$output_edge eq "^" ? "rise" : "fall"}] $arrival]
    }
    return $paths
}

set library [file join $root lib crow8_typ_1p20V_25C.lib]
set netlist [makeFile {module adder_path (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  crow8_fa28_1 adder (.A(a), .B(b), .CI(ci), .S(s), .CO(co));
endmodule} adder_path.v]

proc same {a b} {
    expr {abs($a - $b) <= 1e-6}
}

# at the table's second slew (40 ps) and second load (3 fF) the arrival is a table entry
foreach {pin related} {S A S CI CO A CO CI} {
    test sta-fa28-$related-$pin "OpenSTA's least and greatest delay from $related to $pin are the tables' own, in the states that give them" -body {
        set edges [lsort -real -index 2 [edges_of [arcs_at $library crow8_fa28_1 $pin $related 1 1]]]
        set paths [sta_paths $library $netlist adder_path [string tolower $related] [string tolower $pin] 0.04 0.003]
        set least [lindex $edges 0]
        set greatest [lindex $edges end]
        list [expr {[lindex $greatest 2] - [lindex $least 2] > 0.01}] \
            [same [lindex [dict get $paths min] 2] [lindex $least 2]] \
            [expr {[lrange [dict get $paths min] 0 1] eq [lrange $least 0 1]}] \
            [same [lindex [dict get $paths max] 2] [lindex $greatest 2]] \
            [expr {[lrange [dict get $paths max] 0 1] eq [lrange $greatest 0 1]}] \
            [expr {[lindex $least 3] ne "" && [lindex $greatest 3] ne ""}]
    } -result {1 1 1 1 1 1}
}

test sta-fa28-sum-states "the least and greatest delay from A to S come from different side states" -body {
    set edges [lsort -real -index 2 [edges_of [arcs_at $library crow8_fa28_1 S A 1 1]]]
    expr {[lindex $edges 0 3] ne [lindex $edges end 3]}
} -result 1

test sta-fa28-states "the sum from A has an arc for each of the four side states" -body {
    lsort [lmap arc [arcs_at $library crow8_fa28_1 S A 1 1] {dict get $arc when}]
} -result {!B&!CI !B&CI B&!CI B&CI}

test sta-missing "a cell the library does not hold fails" -body {
    arcs_at $library crow8_nokit_1 S A 1 1
} -returnCodes error -result {no cell (crow8_nokit_1)}

file delete -force $scratch
cleanupTests
