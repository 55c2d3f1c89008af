package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches fa15_cold.tcl]
set cases [file join $root tests cases fa15_cold]

file mkdir [file join $root build tests fa15_cold]
configure -tmpdir [file join $root build tests fa15_cold]

proc case {name} {
    return [file join $::cases $name]
}

# a copy of a case with one text replaced by another, which must be there
proc variant {name from old new} {
    set text [adders::read_text [case $from]]
    if {[string first $old $text] < 0} {
        error "$from holds no '$old'"
    }
    return [makeFile [string map [list $old $new] $text] $name]
}

set all_arcs $cold::arcs
set all_directed $cold::directed
set all_random $cold::random_count

# a run log with the given delays (s) and, for every capture, the level of its expected bit or the
# levels given for it
proc run_log {name delays {levels {}} {vdd 1.08}} {
    set lines {}
    dict for {arc delay} $delays {
        lappend lines "${arc}_delay          =  $delay targ=  1.0e-09 trig=  1.0e-09"
    }
    set vectors [cold::vectors]
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        foreach port $cold::outputs bit [cold::expected [lindex $vectors $index]] {
            set key capture_${index}_[cold::spice_node $port]
            set level [expr {$bit ? $vdd : 0.0}]
            if {[dict exists $levels $key]} {
                set level [dict get $levels $key]
            }
            lappend lines "$key              =  $level"
        }
    }
    return [makeFile [join $lines \n] $name]
}

proc small_setup {} {
    set cold::arcs {
        ci_s_rise {pin CI edge rise side {A 0 B 0} slew 0.04 load 0.0005}
        ci_s_rise_loaded {pin CI edge rise side {A 0 B 0} slew 0.15 load 0.01}
        ci_s_fall {pin CI edge rise side {A 0 B 1} slew 0.01 load 0.0005}
    }
    set cold::directed {{15 0 0} {15 0 1}}
    set cold::random_count 0
}

proc small_cleanup {} {
    set cold::arcs $::all_arcs
    set cold::directed $::all_directed
    set cold::random_count $::all_random
}

# the vectors of the adder
test cold-vectors-1 {41 vectors, the directed ones first, all within their widths} -body {
    set vectors [cold::vectors]
    set within 1
    foreach vector $vectors {
        lassign $vector a b carry
        if {$a < 0 || $a > 15 || $b < 0 || $b > 15 || $carry < 0 || $carry > 1} {
            set within 0
        }
    }
    list [llength $vectors] [lrange $vectors 0 2] $within [expr {[lrange $vectors 17 end] eq [lrange [cold::vectors] 17 end]}]
} -result {41 {{15 0 0} {15 0 1} {15 0 0}} 1 1}

test cold-vectors-2 {the carry ripples through every bit both ways} -body {
    list [cold::expected {15 0 0}] [cold::expected {15 0 1}] [cold::expected {0 15 1}] [cold::expected {15 15 0}]
} -result {{1 1 1 1 0} {0 0 0 0 1} {0 0 0 0 1} {0 1 1 1 1}}

# the table entry
test cold-liberty-1 {a grid point of the arc under its when} -body {
    list [cold::liberty_delay [case small.lib] crow8_fa15_1 S CI !A&!B rise 0.04 0.0005] \
        [cold::liberty_delay [case small.lib] crow8_fa15_1 S CI !A&!B rise 0.15 0.01] \
        [cold::liberty_delay [case small.lib] crow8_fa15_1 S CI !A&B fall 0.01 0.003]
} -result {1.7937 2.155 0.6}

test cold-liberty-2 {a point off the grid fails} -body {
    cold::liberty_delay [case small.lib] crow8_fa15_1 S CI !A&!B rise 0.05 0.0005
} -returnCodes error -match glob -result {slew 0.05 ns and load 0.0005 pF are not a grid point of delay_template in *small.lib}

test cold-liberty-3 {an arc under a when that the file lacks fails} -body {
    cold::liberty_delay [case small.lib] crow8_fa15_1 S CI A&B rise 0.04 0.0005
} -returnCodes error -match glob -result {*holds 0 timing arcs from CI to S of crow8_fa15_1 when A&B}

test cold-liberty-4 {two arcs under one when fail} -body {
    set twice [variant twice.lib small.lib {when : "!A&B";} {when : "!A&!B";}]
    cold::liberty_delay $twice crow8_fa15_1 S CI !A&!B rise 0.04 0.0005
} -returnCodes error -match glob -result {*holds 2 timing arcs from CI to S of crow8_fa15_1 when !A&!B}

test cold-liberty-5 {a table that lacks the edge fails} -body {
    cold::liberty_delay [case small.lib] crow8_fa15_1 S CI !A&B rise 0.04 0.0005
} -returnCodes error -match glob -result {*holds 0 cell_rise tables from CI to S*}

test cold-liberty-6 {a garbled value, a cut file and a missing file fail} -body {
    set garbled [variant garbled_value.lib small.lib {"1.7937, 1.8, 1.95"} {"1.7937, x, 1.95"}]
    set cut [makeFile [string range [adders::read_text [case small.lib]] 0 699] cut.lib]
    list [catch {cold::liberty_delay $garbled crow8_fa15_1 S CI !A&!B rise 0.04 0.003} one] $one \
        [catch {cold::liberty_delay $cut crow8_fa15_1 S CI !A&!B rise 0.04 0.003}] \
        [catch {cold::liberty_delay [case none.lib] crow8_fa15_1 S CI !A&!B rise 0.04 0.003} three] $three
} -match glob -result {1 {*has no value at row 1, column 1} 1 1 {*none.lib: no such file}}

test cold-liberty-7 {the when of a side state and the edge of S} -body {
    list [char::condition {A 0 B 1}] [cold::output_edge {edge rise side {A 0 B 0}}] \
        [cold::output_edge {edge rise side {A 0 B 1}}] [cold::output_edge {edge fall side {B 0 CI 0}}]
} -result {!A&B rise fall fall}

# the figures of a run
test cold-figures-1 {the share of the bar at one point, against a hand sum} -setup small_setup -body {
    # 1363.0 ps against 1793.7 ps: the bar is 1.05 * 1793.7 = 1883.385 ps, so 0.72370
    set log [run_log hand.log {ci_s_rise 1.363e-09 ci_s_rise_loaded 2.0e-09 ci_s_fall 5e-10}]
    set figures [cold::figures $log [case small.lib] 1.08]
    list [format %.5f [dict get $figures ci_s_rise_ratio]] [dict get $figures ci_s_rise_liberty_ps] \
        [dict get $figures adder_wrong_bits] [dict get $figures adder_bits]
} -cleanup small_cleanup -result {0.72370 1793.7 0 10}

test cold-figures-2 {the bar is the wider of 5% and 2 ps, in both orders} -setup small_setup -body {
    # 20 ps in the table: 2 ps is wider (22 ps); 2155 ps: 5% is wider (2262.75 ps)
    set cold::arcs {
        small {pin CI edge fall side {A 0 B 0} slew 0.01 load 0.0005}
        large {pin CI edge rise side {A 0 B 0} slew 0.15 load 0.01}
    }
    set log [run_log bar.log {small 2.1e-11 large 2.2e-09}]
    set figures [cold::figures $log [case small.lib] 1.08]
    list [format %.5f [dict get $figures small_ratio]] [format %.5f [dict get $figures large_ratio]]
} -cleanup small_cleanup -result {0.95455 0.97227}

test cold-figures-3 {just past the bar and just inside it} -setup small_setup -body {
    set cold::arcs {small {pin CI edge fall side {A 0 B 0} slew 0.01 load 0.0005}}
    set past [cold::figures [run_log past.log {small 22.01e-12}] [case small.lib] 1.08]
    set inside [cold::figures [run_log inside.log {small 21.99e-12}] [case small.lib] 1.08]
    list [expr {[dict get $past small_ratio] > 1}] [expr {[dict get $inside small_ratio] > 1}]
} -cleanup small_cleanup -result {1 0}

test cold-figures-4 {outputs just on the wrong side of half the supply count, just on the right side do not} -setup small_setup -body {
    set log [run_log sides.log {ci_s_rise 1e-9 ci_s_rise_loaded 2e-9 ci_s_fall 5e-10} \
        {capture_0_fa15_sum_0 0.539 capture_0_fa15_carry_out 0.541 capture_1_fa15_sum_0 0.539 capture_1_fa15_carry_out 0.541}]
    dict get [cold::figures $log [case small.lib] 1.08] adder_wrong_bits
} -cleanup small_cleanup -result 2

test cold-figures-9 {a probed node's level is a figure, and a missing one fails} -setup small_setup -body {
    dict set cold::arcs ci_s_rise probe x
    set log [run_log probe.log {ci_s_rise 1e-9 ci_s_rise_loaded 2e-9 ci_s_fall 5e-10}]
    set missing [catch {cold::figures $log [case small.lib] 1.08} message]
    set handle [open $log a]
    puts $handle "ci_s_rise_x_level = 5.4e-01"
    close $handle
    list $missing $message [dict get [cold::figures $log [case small.lib] 1.08] ci_s_rise_x_level]
} -cleanup small_cleanup -result {1 {the run printed no ci_s_rise_x_level} 5.4e-01}

test cold-figures-5 {a missing delay fails} -setup small_setup -body {
    cold::figures [run_log missing.log {ci_s_rise 1e-9 ci_s_fall 5e-10}] [case small.lib] 1.08
} -cleanup small_cleanup -returnCodes error -result {the run printed no ci_s_rise_loaded_delay}

test cold-figures-6 {a garbled capture fails} -setup small_setup -body {
    set log [run_log garbled.log {ci_s_rise 1e-9 ci_s_rise_loaded 2e-9 ci_s_fall 5e-10} {capture_1_fa15_sum_2 failed}]
    cold::figures $log [case small.lib] 1.08
} -cleanup small_cleanup -returnCodes error -result {the run printed capture_1_fa15_sum_2 = failed, not a number}

test cold-figures-7 {a delay that is no delay fails} -setup small_setup -body {
    cold::figures [run_log negative.log {ci_s_rise -1e-9 ci_s_rise_loaded 2e-9 ci_s_fall 5e-10}] [case small.lib] 1.08
} -cleanup small_cleanup -returnCodes error -result {the run printed ci_s_rise_delay = -1e-9, which is no delay}

test cold-figures-10 {the first value of a name counts, in any case} -body {
    cold::values "Ci_S_Rise_Delay = 1e-9\nci_s_rise_delay = 2e-9\nDoing analysis at TEMP = -40.000000"
} -result {ci_s_rise_delay 1e-9}

test cold-figures-8 {a missing log fails} -body {
    cold::figures [file join [temporaryDirectory] none.log] [case small.lib] 1.08
} -returnCodes error -match glob -result {cannot read *none.log}

test cold-post-1 {the post step runs under signoff only} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    cold::post
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set: the post step runs under signoff}

# the deck
test cold-deck-1 {the adder's instances, drivers, loads, wires and captures} -body {
    set deck [cold::deck [case block.v] [list [case ports.spice]]]
    list [regexp -all -line {^xfa15_} $deck] [regexp -all -line {^xdrive_} $deck] \
        [regexp -all -line {^cport_} $deck] [regexp -all -line {^\.meas tran capture_} $deck] \
        [regexp -line -inline {^xfa15_bit_1 .*$} $deck] [regexp -all {other} $deck] \
        [regexp -line -inline {^\.meas tran capture_40_fa15_carry_out .*$} $deck]
} -result {5 9 5 205 {{xfa15_bit_1 fa15_a_1 fa15_b_1 fa15_carry_1 fa15_sum_1 fa15_carry_2 vdd 0 crow8_fa15_1}} 0 {{.meas tran capture_40_fa15_carry_out find v(fa15_carry_out) at=1.841e-07}}}

test cold-deck-2 {each arc starts from its vector's operating point and is measured on its edges} -body {
    set deck [cold::deck [case block.v] [list [case ports.spice]]]
    list [regexp -line -inline {^va_s_fall_a .*$} $deck] [regexp -line -inline {^\.meas tran a_s_fall_delay .*$} $deck] \
        [regexp -line -inline {^vci_s_rise_loaded_ci .*$} $deck]
} -result {{{va_s_fall_a a_s_fall_a 0 pwl(0 {vdd} 1e-09 {vdd} 1.06667e-09 0)}} {{.meas tran a_s_fall_delay trig v(a_s_fall_a) val={vdd/2} fall=1 targ v(a_s_fall_s) val={vdd/2} fall=1}} {{vci_s_rise_loaded_ci ci_s_rise_loaded_ci 0 pwl(0 0 1e-09 0 1.25e-09 {vdd})}}}

test cold-deck-3 {an unconnected pin fails} -body {
    cold::deck [variant open_pin.v block.v {.CO(fa15_carry[2]));} {);}] [list [case ports.spice]]
} -returnCodes error -result {fa15_bit_1 leaves its pin CO unconnected}

test cold-deck-4 {an output port that no instance drives fails} -body {
    cold::deck [variant no_carry_out.v block.v {.CO(fa15_carry_out));} {.CO(fa15_carry_last));}] [list [case ports.spice]]
} -returnCodes error -result {no instance of fa15_ drives the output port fa15_carry_out}

test cold-deck-5 {a connection it cannot read fails} -body {
    cold::deck [variant garbled.v block.v {.CI(fa15_carry[1]),} {.CI(fa15_carry[1] & x),}] [list [case ports.spice]]
} -returnCodes error -match glob -result {*garbled.v: cannot read the connections of fa15_bit_1: *}

test cold-deck-6 {a cell that no ports file holds fails} -body {
    cold::deck [case block.v] [list [case small.lib]]
} -returnCodes error -result {no --ports file holds the subcircuit crow8_fa15_1}

test cold-deck-7 {a block with no instance of the prefix fails} -body {
    cold::deck [case ports.spice] [list [case ports.spice]]
} -returnCodes error -match glob -result {*ports.spice has no instance whose name starts with fa15_}

cleanupTests
