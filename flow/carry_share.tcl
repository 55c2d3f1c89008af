source [file join [file dirname [file normalize [info script]]] carry_path.tcl]

namespace eval share {}

# the charge of CI in the through run, as a capacitance against the load on CO, for the state of the
# other inputs and each CI edge: {rise {load farads ...} fall {...}}
proc share::through_table {path state_index vdd} {
    set result [carry::read_text $path]
    if {[catch {dict get $result points} points]} {
        carry::fail "$path holds no points of a through run"
    }
    set loads $char::through_loads
    set table {rise {} fall {}}
    foreach point $points {
        foreach key {pin edge state load qin} {
            if {![dict exists $point $key]} {
                carry::fail "a point of $path has no $key"
            }
        }
        if {[dict get $point pin] ne "CI" || [dict get $point state] != $state_index} {
            continue
        }
        set load [expr {[lindex $loads [dict get $point load]] * 1e-12}]
        dict set table [dict get $point edge] $load [expr {abs([dict get $point qin]) / $vdd}]
    }
    foreach edge {rise fall} {
        if {[dict size [dict get $table $edge]] < 2} {
            carry::fail "$path gives CI no $edge points in state $state_index"
        }
    }
    return $table
}

# a value of a {load value ...} table between its loads, held at its ends
proc share::between {table load} {
    set loads [lsort -real [dict keys $table]]
    if {$load <= [lindex $loads 0]} {
        return [dict get $table [lindex $loads 0]]
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        if {$load <= $high} {
            set fraction [expr {($load - $low) / ($high - $low)}]
            return [expr {[dict get $table $low] + $fraction * ([dict get $table $high] - [dict get $table $low])}]
        }
    }
    return [dict get $table [lindex $loads end]]
}

# the Liberty text with the capacitances of one pin of one cell set to new rise and fall values
proc share::set_capacitance {text cell pin rise fall} {
    lassign [carry::group_span $text cell $cell "the Liberty file"] cell_first cell_last
    set body [string range $text $cell_first $cell_last]
    lassign [carry::group_span $body pin $pin "cell $cell"] first last
    set changed [string range $body $first $last]
    set count 0
    foreach {key value} [list capacitance [expr {max($rise, $fall)}] rise_capacitance $rise fall_capacitance $fall] {
        set figure [format %.6f [expr {$value * 1e12}]]
        incr count [regsub "(\\m$key\\s*:\\s*)\[^;\\s\]+(\\s*;)" $changed "\\1$figure\\2" changed]
    }
    if {$count == 0} {
        carry::fail "cell $cell pin $pin has no capacitance in the Liberty file"
    }
    return [string replace $text [expr {$cell_first + $first}] [expr {$cell_first + $last}] $changed]
}

# the arrival, slew and load at each pin of the carry path in OpenSTA, from report_checks
proc share::sta_script {liberty options trace {extra {}}} {
    set results [dict get $options results]
    set lines [list "read_liberty [list [file normalize $liberty]]" \
        "read_verilog [list [file normalize [file join $results 6_final.v]]]" \
        "link_design [list [dict get $trace design]]" \
        "read_sdc [list [file normalize [file join $results 6_final.sdc]]]" \
        "read_spef [list [file normalize [file join $results 6_final.spef]]]"]
    dict for {port facts} [dict get $trace sides] {
        lappend lines "set_case_analysis [dict get $facts level] \[[list get_ports $port]\]"
    }
    lappend lines {*}$extra
    set last [lindex [dict get $trace path] end]
    foreach edge {rise fall} {
        lappend lines "puts {path $edge}"
        lappend lines "report_checks -${edge}_from \[[list get_ports [dict get $options carry_in]]\]\
            -through \[[list get_pins [lindex $last 1]/[lindex $last 2]]\] -to \[[list get_ports [dict get $options carry_out]]\]\
            -path_delay max -format full -fields {slew capacitance input_pins} -digits 5"
    }
    lappend lines "puts {sta done}"
    return "[join $lines \n]\n"
}

# {rise {PIN {arrival A slew S}} fall ...} for the CI and CO pins of the bits, in seconds
proc share::read_report {text bits} {
    if {![regexp -line {^sta done$} $text]} {
        carry::fail "the OpenSTA log stops before its last line (sta done)"
    }
    set result {}
    set edge ""
    foreach line [split $text \n] {
        if {[regexp {^path (rise|fall)$} $line -> found]} {
            set edge $found
            dict set result $edge {}
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$edge eq "" || [llength $words] < 5} {
            continue
        }
        set pin [lindex $words end-1]
        if {![regexp {^(\S+)/(CI|CO)$} $pin -> bit port] || $bit ni $bits} {
            continue
        }
        # cap slew delay time edge pin cell, where the cap is left out on an input pin
        set numbers [lrange $words 0 end-3]
        set time [lindex $words end-3]
        if {[llength $numbers] < 3 || ![string is double -strict $time]} {
            carry::fail "unread OpenSTA line: $line"
        }
        set slew [lindex $numbers end-2]
        if {![string is double -strict $slew]} {
            carry::fail "unread OpenSTA line: $line"
        }
        dict set result $edge $pin [dict create arrival [expr {$time * 1e-9}] slew [expr {$slew * 1e-9}]]
    }
    foreach edge {rise fall} {
        if {![dict exists $result $edge]} {
            carry::fail "OpenSTA reported no $edge path"
        }
        foreach bit $bits {
            foreach port {CI CO} {
                if {![dict exists $result $edge $bit/$port]} {
                    carry::fail "the OpenSTA $edge path does not pass $bit/$port"
                }
            }
        }
    }
    return $result
}

# OpenSTA's delay from the first CI to the last CO with the Liberty capacitance of CI, and again with
# CI's capacitance in the path's state against the load that each CO drives; the change, over the
# difference from ngspice on the same span, is the share of the miss that the capacitance explains
proc share::run {options} {
    set results [dict get $options results]
    set spef [carry::read_spef [file join $results 6_final.spef]]
    set corner [char::corner [dict get $options corner]]
    set vdd [dict get $corner vdd]
    set trace [carry::trace $spef $options]
    dict set trace design [dict get $spef design]
    set bits [dict get $trace bits]
    set cell [carry::cell_of $spef [lindex $bits 0]]
    set folder [dict get $options folder]
    file mkdir $folder

    # state index of the other inputs, as char::vectors orders A and B
    set a_level [dict get $options a_level]
    set state [expr {2 * $a_level + (1 - $a_level)}]
    set table [share::through_table [dict get $options through] $state $vdd]

    # each CO's load as OpenSTA reads it: pins and wire
    set liberty [file normalize [dict get $options liberty]]
    set plain [share::read_report [carry::run_sta [file join $folder liberty] [share::sta_script $liberty $options $trace]] $bits]
    set loads {}
    set lines [list "read_liberty [list $liberty]" \
        "read_verilog [list [file normalize [file join $results 6_final.v]]]" \
        "link_design [list [dict get $trace design]]" \
        "read_spef [list [file normalize [file join $results 6_final.spef]]]"]
    foreach bit $bits {
        lappend lines "sta::redirect_string_begin" "report_net -digits 8 [list [carry::net_of $spef $bit CO]]" \
            "set text \[sta::redirect_string_end\]" \
            "if {\[regexp {Pin capacitance: (\\S+)} \$text -> pins\] && \[regexp {Wire capacitance: (\\S+)} \$text -> wire\]} {" \
            "  puts \[list load $bit \$pins \$wire\]" "}"
    }
    lappend lines "puts {sta done}"
    set text [carry::run_sta [file join $folder loads] "[join $lines \n]\n"]
    if {![regexp -line {^sta done$} $text]} {
        carry::fail "the OpenSTA log of the loads stops before its last line (sta done)"
    }
    foreach bit $bits {
        if {![regexp -line "^load [list $bit] (\\S+) (\\S+)\$" $text -> pins wire]} {
            carry::fail "OpenSTA gave no load for $bit/CO"
        }
        # report_net gives a range, least to greatest, where the corners' values differ
        dict set loads $bit [expr {([lindex [split $pins -] end] + [lindex [split $wire -] end]) * 1e-12}]
    }
    set mean [expr {[tcl::mathop::+ {*}[dict values $loads]] / [dict size $loads]}]
    set rise [share::between [dict get $table rise] $mean]
    set fall [share::between [dict get $table fall] $mean]

    set text [carry::read_text $liberty]
    set changed [file join $folder state.lib]
    set handle [open $changed w]
    puts -nonewline $handle [share::set_capacitance $text $cell CI $rise $fall]
    close $handle
    set state_run [share::read_report [carry::run_sta [file join $folder state] [share::sta_script $changed $options $trace]] $bits]

    # OpenSTA gives CO the greatest slew of the cell's arcs into it, those from A and B too, which the
    # case analysis holds constant; the third run disables those arcs on the path's bits
    set disable {}
    foreach bit $bits {
        foreach pin {A B} {
            lappend disable "set_disable_timing -from $pin -to CO \[[list get_cells $bit]\]"
        }
    }
    set arc_run [share::read_report [carry::run_sta [file join $folder arcs] [share::sta_script $changed $options $trace $disable]] $bits]

    set ngspice [carry::read_result [dict get $options run]]
    set first [lindex $bits 0]/CI
    set last [lindex $bits end]/CO
    set result [dict create adder [dict get $options adder] corner [dict get $options corner] cell $cell loads $loads mean_load $mean \
        liberty_ci_rise [share::liberty_value $liberty $cell CI rise_capacitance] \
        liberty_ci_fall [share::liberty_value $liberty $cell CI fall_capacitance] state_ci [dict create rise $rise fall $fall]]
    foreach edge {rise fall} {
        set span_plain [expr {[dict get $plain $edge $last arrival] - [dict get $plain $edge $first arrival]}]
        set span_state [expr {[dict get $state_run $edge $last arrival] - [dict get $state_run $edge $first arrival]}]
        set span_arcs [expr {[dict get $arc_run $edge $last arrival] - [dict get $arc_run $edge $first arrival]}]
        set arrivals [dict get $ngspice edges $edge arrivals]
        set spice_first [lindex [lsearch -inline -index 0 $arrivals $first] 1]
        set spice_last [lindex [lsearch -inline -index 0 $arrivals $last] 1]
        if {$spice_first eq "" || $spice_last eq ""} {
            carry::fail "the ngspice run gives no arrival at $first or $last"
        }
        set span_spice [expr {$spice_last - $spice_first}]
        set miss [expr {$span_plain - $span_spice}]
        set explained [expr {$span_plain - $span_state}]
        set slews {}
        set own {}
        foreach bit $bits {
            lappend slews [dict get $plain $edge $bit/CO slew]
            lappend own [dict get $arc_run $edge $bit/CO slew]
        }
        dict set result edges $edge [dict create sta $span_plain sta_state $span_state sta_arcs $span_arcs ngspice $span_spice \
            share [expr {$miss > 0 ? 100.0 * $explained / $miss : ""}] \
            share_slew [expr {$miss > 0 ? 100.0 * ($span_state - $span_arcs) / $miss : ""}] co_slews $slews co_slews_ci $own]
    }
    char::write_dict [dict get $options out] $result
    puts [share::line $result]
}

proc share::line {result} {
    set parts [list "carry share [dict get $result adder] [dict get $result corner]: CI [format %.2f [expr {[dict get $result liberty_ci_rise] * 1e15}]] and\
        [format %.2f [expr {[dict get $result liberty_ci_fall] * 1e15}]] fF in Liberty,\
        in the path's state against [format %.2f [expr {[dict get $result mean_load] * 1e15}]] fF on CO\
        [format %.2f [expr {[dict get $result state_ci rise] * 1e15}]] fF rising and [format %.2f [expr {[dict get $result state_ci fall] * 1e15}]] fF falling"]
    foreach edge {rise fall} {
        set facts [dict get $result edges $edge]
        set slews [lmap slew [dict get $facts co_slews] {format %.0f [expr {$slew * 1e12}]}]
        set own [lmap slew [dict get $facts co_slews_ci] {format %.0f [expr {$slew * 1e12}]}]
        lappend parts "$edge: OpenSTA [format %.1f [expr {[dict get $facts sta] * 1e12}]] ps, with the state's\
            capacitance [format %.1f [expr {[dict get $facts sta_state] * 1e12}]] ps, and with CO's slew from CI alone\
            [format %.1f [expr {[dict get $facts sta_arcs] * 1e12}]] ps, ngspice [format %.1f [expr {[dict get $facts ngspice] * 1e12}]] ps,\
            shares of the miss [share::percent [dict get $facts share]] and [share::percent [dict get $facts share_slew]],\
            CO slews [join $slews {, }] ps, from CI alone [join $own {, }] ps"
    }
    return [join $parts "; "]
}

# one capacitance of a pin in a Liberty file, in farads; the file's unit is pF
proc share::liberty_value {path cell pin key} {
    set text [carry::read_text $path]
    set body [carry::group [carry::group $text cell $cell $path] pin $pin "$path cell $cell"]
    if {![regexp "\\m$key\\s*:\\s*(\[^;\\s\]+)\\s*;" $body -> value] || ![string is double -strict $value]} {
        carry::fail "$path gives $cell/$pin no $key"
    }
    return [expr {$value * 1e-12}]
}

# a result of this script, every figure that the block report prints present
proc share::read_result {path} {
    return [carry::read_checked $path "carry share result" {adder corner liberty_ci_rise liberty_ci_fall state_ci mean_load edges} \
        {sta sta_state sta_arcs ngspice share share_slew co_slews co_slews_ci}]
}

proc share::percent {value} {
    return [expr {$value eq "" ? "-" : [format %.0f%% $value]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {share::run [carry::options $argv {adder bits carry-in a b carry-out a-level corner results liberty through run folder out}]} message]} {
        puts stderr "carry_share: $message"
        exit 1
    }
}
