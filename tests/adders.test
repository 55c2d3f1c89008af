package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches adders_check.tcl]
set cases [file join $root tests cases adders]

file mkdir [file join $root build tests adders]
configure -tmpdir [file join $root build tests adders]

proc case {name} {
    return [file join $::cases $name]
}

set all_rows $adders::rows

# the stimulus
test adders-walk-1 {every vector to every other one exactly once, from all zeros} -body {
    set walk [adders::sequence]
    set pairs {}
    for {set k 1} {$k < [llength $walk]} {incr k} {
        lappend pairs "[lindex $walk [expr {$k - 1}]]>[lindex $walk $k]"
    }
    list [llength $walk] [lindex $walk 0] [llength [lsort -unique $pairs]] \
        [llength [lsearch -all -regexp $pairs {^(\d)>\1$}]]
} -result {57 0 56 0}

test adders-walk-2 {bits and labels, A first} -body {
    list [adders::bits 4] [adders::label 6] [adders::row_bits {inputs {A B}} 5]
} -result {{1 0 0} 110 {1 0}}

test adders-function-1 {sum, carry and xor} -body {
    list [adders::function sum {1 1 1}] [adders::function carry {1 0 1}] [adders::function carry {1 0 0}] \
        [adders::function xor {1 1 0}]
} -result {1 1 0 0}

test adders-function-2 {an unknown function} -body {
    adders::function parity {1 0 0}
} -returnCodes error -result {no function 'parity'}

# waveforms of a row made here: every input a 40 ps ramp at its vector's start, and the output a
# 40 ps ramp whose 50% point lies the step's delay after the input's
proc synthetic {delays {stuck {}} {late {}}} {
    set walk [adders::sequence]
    set vdd 1.2
    set period $adders::vector_time
    set breaks {}
    foreach pin {a b} position {0 1} {
        set points [list 0 [expr {[lindex [adders::bits [lindex $walk 0]] $position] * $vdd}]]
        for {set k 1} {$k < [llength $walk]} {incr k} {
            set old [lindex [adders::bits [lindex $walk [expr {$k - 1}]]] $position]
            set new [lindex [adders::bits [lindex $walk $k]] $position]
            if {$old != $new} {
                set start [expr {$k * $period}]
                lappend points $start [expr {$old * $vdd}] [expr {$start + 40e-12}] [expr {$new * $vdd}]
            }
        }
        dict set breaks v(${pin}_one) $points
    }
    set level [expr {[adders::function xor [lrange [adders::bits [lindex $walk 0]] 0 1]] * $vdd}]
    set points [list 0 $level]
    for {set k 1} {$k < [llength $walk]} {incr k} {
        set old [adders::function xor [lrange [adders::bits [lindex $walk [expr {$k - 1}]]] 0 1]]
        set new [adders::function xor [lrange [adders::bits [lindex $walk $k]] 0 1]]
        if {$old == $new} {
            continue
        }
        set start [expr {$k * $period + 20e-12 + [lindex $delays $k] - 20e-12}]
        set target [expr {$new * $vdd}]
        if {$k == $stuck} {
            set target [expr {$old * $vdd}]
        }
        if {$k == $late} {
            set target [expr {0.5 * $vdd + ($new ? 0.2 : -0.2) * $vdd}]
        }
        lappend points $start [expr {$old * $vdd}] [expr {$start + 40e-12}] $target
        if {$k == $stuck || $k == $late} {
            lappend points [expr {($k + 1) * $period + 5e-12}] $target [expr {($k + 1) * $period + 45e-12}] [expr {$new * $vdd}]
        }
    }
    dict set breaks v(x_one) $points
    set times {}
    set stop [expr {[llength $walk] * $period}]
    for {set t 0.0} {$t <= $stop + 1e-13} {set t [expr {$t + 10e-12}]} {
        lappend times $t
    }
    set waves [dict create time $times]
    dict for {name points} $breaks {
        set values {}
        foreach t $times {
            lappend values [sample $points $t]
        }
        dict set waves $name $values
    }
    return $waves
}

proc sample {points t} {
    set last [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq {}} {
            break
        }
        if {$t >= $t0 && $t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set last $v1
    }
    return $last
}

proc delays {rule} {
    set delays {}
    for {set k 0} {$k < 57} {incr k} {
        lappend delays [expr $rule]
    }
    return $delays
}

test adders-transitions-1 {the delay of every output transition, 50% to 50%} -setup {
    set adders::rows {one {cell t inputs {A B} outputs {X xor}}}
} -body {
    set measured [adders::transitions [synthetic [delays {100e-12 + $k * 1e-12}]] 1.2]
    set transitions [dict get $measured transitions]
    set errors {}
    foreach transition $transitions {
        lappend errors [expr {abs([dict get $transition delay] - (100e-12 + [dict get $transition step] * 1e-12)) < 0.05e-12}]
    }
    list [llength $transitions] [lsort -unique $errors] [dict get $measured glitches one] [llength [dict get $measured unsettled]]
} -cleanup {
    set adders::rows $all_rows
} -result {32 1 0 0}

test adders-worst-1 {the greatest delay, rising over the walk} -setup {
    set adders::rows {one {cell t inputs {A B} outputs {X xor}}}
} -body {
    set worst [adders::worst [dict get [adders::transitions [synthetic [delays {100e-12 + $k * 1e-12}]] 1.2] transitions] one]
    list [dict get $worst step] [format %.1f [expr {[dict get $worst delay] * 1e12}]]
} -cleanup {
    set adders::rows $all_rows
} -result {53 153.0}

test adders-worst-2 {the greatest delay, falling over the walk} -setup {
    set adders::rows {one {cell t inputs {A B} outputs {X xor}}}
} -body {
    set worst [adders::worst [dict get [adders::transitions [synthetic [delays {200e-12 - $k * 1e-12}]] 1.2] transitions] one]
    list [dict get $worst step] [format %.1f [expr {[dict get $worst delay] * 1e12}]]
} -cleanup {
    set adders::rows $all_rows
} -result {3 197.0}

test adders-worst-3 {of equal delays, the earlier} -body {
    set transitions [list {row one step 3 delay 1e-10} {row one step 7 delay 1e-10} {row two step 1 delay 5e-10}]
    dict get [adders::worst $transitions one] step
} -result 3

test adders-worst-4 {a row with no transition} -body {
    adders::worst {{row one step 3 delay 1e-10}} two
} -returnCodes error -result {row two has no output transition}

test adders-transitions-2 {an output that never crosses 50% in its vector fails} -setup {
    set adders::rows {one {cell t inputs {A B} outputs {X xor}}}
} -body {
    adders::transitions [synthetic [delays {100e-12}] 3] 1.2
} -cleanup {
    set adders::rows $all_rows
} -returnCodes error -match glob -result {output X of one does not * through 50% from * to *}

test adders-transitions-3 {an output short of its rail at the vector's end is unsettled, and its delay stands} -setup {
    set adders::rows {one {cell t inputs {A B} outputs {X xor}}}
} -body {
    set measured [adders::transitions [synthetic [delays {100e-12}] {} 3] 1.2]
    set item [lindex [dict get $measured unsettled] 0]
    list [llength [dict get $measured unsettled]] [dict get $item step] [format %.2f [dict get $item level]] \
        [llength [dict get $measured transitions]]
} -cleanup {
    set adders::rows $all_rows
} -result {1 3 0.84 32}

test adders-transitions-4 {a missing column fails} -setup {
    set adders::rows {one {cell t inputs {A B} outputs {X xor}}}
} -body {
    set waves [synthetic [delays {100e-12}]]
    adders::transitions [dict remove $waves v(x_one)] 1.2
} -cleanup {
    set adders::rows $all_rows
} -returnCodes error -result {the waveforms have no column v(x_one)}

test adders-transitions-5 {waveforms that stop before the stimulus ends fail} -setup {
    set adders::rows {one {cell t inputs {A B} outputs {X xor}}}
} -body {
    set waves [synthetic [delays {100e-12}]]
    foreach name [dict keys $waves] {
        dict set waves $name [lrange [dict get $waves $name] 0 1000]
    }
    adders::transitions $waves 1.2
} -cleanup {
    set adders::rows $all_rows
} -returnCodes error -match glob -result {the waveforms stop at 1e-08 s, before the stimulus ends at 1.14e-07 s}

# the files that the deck writes
test adders-waves-1 {columns by name} -body {
    set waves [adders::read_waves [case waves_good.txt]]
    list [dict keys $waves] [dict get $waves v(x_one)]
} -result {{time v(a_one) v(x_one)} {1.2000000000e+00 1.0000000000e+00 2.0000000000e-01}}

test adders-waves-2 {a garbled value fails} -body {
    adders::read_waves [case waves_garbled.txt]
} -returnCodes error -match glob -result {*waves_garbled.txt line 3: 'nan' is not a number}

test adders-waves-3 {a short line fails} -body {
    adders::read_waves [case waves_short.txt]
} -returnCodes error -match glob -result {*waves_short.txt line 3 has not 3 columns}

test adders-waves-4 {time going back fails} -body {
    adders::read_waves [case waves_backwards.txt]
} -returnCodes error -match glob -result {*waves_backwards.txt line 4 goes back in time}

test adders-waves-5 {a missing file fails} -body {
    adders::read_waves [case waves_none.txt]
} -returnCodes error -match glob -result {cannot read *waves_none.txt}

test adders-log-1 {each row's charge} -body {
    adders::read_charges [adders::read_text [case run_good.out]] {one two}
} -result {one -1.50000e-12 two -3.00000e-13}

test adders-log-2 {a missing measure fails} -body {
    adders::read_charges [adders::read_text [case run_missing.out]] {one two}
} -returnCodes error -result {the ngspice log has no measure charge_two}

test adders-log-3 {a garbled measure fails} -body {
    adders::read_charges [adders::read_text [case run_garbled.out]] {one two}
} -returnCodes error -result {garbled measure charge_two: 'failed'}

test adders-log-4 {a log cut short fails} -body {
    adders::read_charges [adders::read_text [case run_truncated.out]] {one two}
} -returnCodes error -result {the ngspice log stops before its last line (adders done)}

test adders-supply-1 {the supply of a run} -body {
    adders::supply ".param vdd=1.08\nx1 a b c\n.param vdd=1.08\n"
} -result 1.08

test adders-supply-2 {two supplies fail} -body {
    adders::supply ".param vdd=1.08\n.param vdd=1.2\n"
} -returnCodes error -result {the deck sets vdd to 1.08 and 1.2}

test adders-supply-3 {no supply fails} -body {
    adders::supply ".param other=1\n"
} -returnCodes error -result {the deck sets no parameter vdd}

# crossings
test adders-crossings-1 {both directions, interpolated} -body {
    adders::crossings {0 1 2 3} {0 1 0 1} 0.5 0 3 0
} -result {{0.5 rise} {1.5 fall} {2.5 rise}}

test adders-crossings-2 {only inside the window} -body {
    adders::crossings {0 1 2 3} {0 1 0 1} 0.5 1 2 0
} -result {{1.5 fall}}

# the mapped adder
test adders-mapped-1 {the kit's port order, instances in name order, inner nets by bit} -body {
    dict get [adders::mapped_subcircuit [case kit_fa.json] kit_fa [list [case cells.spice]]] lines
} -result {{.subckt kit_fa A B S VDD VSS} {x1 B n7 VDD VSS cell_one} {x2 S A n7 VDD VSS cell_two} .ends}

test adders-mapped-2 {an open pin fails} -body {
    adders::mapped_subcircuit [case kit_fa_open.json] kit_fa [list [case cells.spice]]
} -returnCodes error -result {instance _4_ of cell_one leaves pin P open}

test adders-mapped-3 {garbled JSON fails} -body {
    adders::mapped_subcircuit [case kit_fa_garbled.json] kit_fa [list [case cells.spice]]
} -returnCodes error -match glob -result {garbled JSON in *kit_fa_garbled.json}

test adders-mapped-4 {a cell with no subcircuit fails} -body {
    adders::mapped_subcircuit [case kit_fa.json] kit_fa [list [case cells.lef]]
} -returnCodes error -result {no SPICE subcircuit of cell_one, which the mapped adder uses}

# views
test adders-area-1 {the SIZE of a macro} -body {
    format {%.4f %.4f} [adders::lef_area [case cells.lef] cell_one] [adders::lef_area [case cells.lef] cell_two]
} -result {3.2256 4.8384}

test adders-area-2 {a garbled SIZE fails} -body {
    adders::lef_area [case cells.lef] cell_bad
} -returnCodes error -match glob -result {garbled SIZE of cell_bad in *}

test adders-area-3 {a missing macro fails} -body {
    adders::lef_area [case cells.lef] cell_three
} -returnCodes error -match glob -result {*gives no SIZE of cell_three}

test adders-contents-1 {transistors, continued lines and the cells of a group} -body {
    set text [adders::read_text [case cells.spice]]
    list [adders::contents $text cell_two] [adders::contents $text group]
} -result {{transistors 4 cells {}} {transistors 0 cells {cell_one cell_two}}}

test adders-contents-2 {a missing subcircuit fails} -body {
    adders::contents [adders::read_text [case cells.spice]] cell_three
} -returnCodes error -result {no subcircuit cell_three}

# the checks
test adders-share-1 {10% either side, just inside and just past} -body {
    list [adders::within 1.099 1.0 0.10] [adders::within 0.901 1.0 0.10] [adders::within 1.101 1.0 0.10] [adders::within 0.899 1.0 0.10]
} -result {1 1 0 0}

test adders-factor-1 {a factor of 1.5 either way, just inside and just past} -body {
    list [adders::within_factor 1.49 1.0 1.5] [adders::within_factor 1.0 1.49 1.5] \
        [adders::within_factor 1.51 1.0 1.5] [adders::within_factor 1.0 1.51 1.5]
} -result {1 1 0 0}

test adders-factor-2 {a power that is not positive fails} -body {
    adders::within_factor -1.0 1.0 1.5
} -returnCodes error -result {a power of -1.0 W against 1.0 W cannot be compared}

test adders-energy-1 {capacitance times VDD squared times rises} -body {
    set levels [dict create 0 {n 0.0 m 1.2} 1 {n 1.2 m 0.0} 2 {n 0.0 m 1.2}]
    set energy [adders::switched_energy {n m} {n 1e-15 m 2e-15} $levels {0 1 2 1} 1.2]
    list [format %.4g [dict get $energy total]] [lmap row [dict get $energy rows] {lindex $row 2}]
} -result {5.76e-15 {2 1}}

test adders-energy-2 {a net with no capacitance fails} -body {
    adders::switched_energy {n} {} [dict create 0 {n 0.0} 1 {n 1.2}] {0 1} 1.2
} -returnCodes error -result {no capacitance of net n}

test adders-sta-1 {the arrival at the output} -body {
    adders::read_sta [adders::read_text [case sta_good.out]] S rise
} -result 1.1e-10

test adders-sta-2 {a garbled line fails} -body {
    adders::read_sta [adders::read_text [case sta_garbled.out]] S rise
} -returnCodes error -result {garbled OpenSTA line: point dut/S fast ^}

test adders-sta-3 {a log cut short fails} -body {
    adders::read_sta [adders::read_text [case sta_truncated.out]] S rise
} -returnCodes error -result {the OpenSTA log stops before its last line (sta done)}

test adders-sta-4 {the other edge at the output fails} -body {
    adders::read_sta [adders::read_text [case sta_other_edge.out]] S rise
} -returnCodes error -result {OpenSTA's path reaches S with the other edge}

test adders-sta-5 {no path to the output fails} -body {
    adders::read_sta [adders::read_text [case sta_good.out]] CO rise
} -returnCodes error -result {OpenSTA gives no path to CO}

# the report names the signoff command whose runs it reads
proc report_command {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches adders.tcl] report --runs absent \
        --corner typ_1p20V_25C --check absent.dict --cells cells --kit_lef absent.lef --kit_lib absent.lib \
        --out [file join [temporaryDirectory] adders.md] --csv [file join [temporaryDirectory] adders.csv] {*}$args 2>@1} message]
    return [list $status [lindex [split $message \n] 0]]
}

test adders-report-1 {a report without the command that made its runs fails} -body {
    report_command
} -result {1 {adders: report needs --command}}

test adders-report-2 {a command that is not a signoff sim or signoff run fails} -body {
    list [report_command --command "ngspice -b run.sp"] [report_command --command "signoff lock"]
} -result {{1 {adders: --command 'ngspice -b run.sp' is not a signoff sim or signoff run of a configuration}} {1 {adders: --command 'signoff lock' is not a signoff sim or signoff run of a configuration}}}

test adders-report-3 {both commands are taken, and the report goes on to its runs} -body {
    list [report_command --command "signoff sim signoff/crow8.toml adders"] [report_command --command "signoff run signoff/crow8.toml"]
} -match glob -result {{1 {adders: *absent*}} {1 {adders: *absent*}}}

cleanupTests
