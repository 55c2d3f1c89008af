package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests carry_share]
configure -tmpdir [file join $root build tests carry_share]
set cases [file join $root tests cases carry_share]
source [file join $root flow carry_share.tcl]

proc femto {table} {
    set shown {}
    dict for {load value} $table {
        lappend shown [format %.2f [expr {$load * 1e15}]] [format %.2f [expr {$value * 1e15}]]
    }
    return $shown
}

test carry_share-1 {the through run gives CI's capacitance of one state against the load on CO} -body {
    set table [share::through_table [file join $cases through.dict] 2 1.08]
    list [femto [dict get $table rise]] [femto [dict get $table fall]] \
        [femto [dict get [share::through_table [file join $cases through.dict] 1 1.08] rise]]
} -result {{0.50 10.00 1.00 11.00} {0.50 7.50 1.00 8.50} {0.50 5.00 1.00 6.00}}

test carry_share-2 {a load between two of the run is interpolated, one outside is held at the end} -body {
    set table {5e-16 1e-14 1e-15 1.1e-14}
    lmap load {2e-16 5e-16 7.5e-16 1e-15 3e-15} {format %.2f [expr {[share::between $table $load] * 1e15}]}
} -result {10.00 10.00 10.50 11.00 11.00}

test carry_share-3 {a missing, garbled or short through run, or a point without its charge, fails} -body {
    set results {}
    foreach name {none garbled short noqin} {
        lappend results [catch {share::through_table [file join $cases $name.dict] 2 1.08} message]
        lappend results [string map [list "[file join $cases $name.dict] " ""] $message]
    }
    set results
} -match glob -result {1 {cannot read *} 1 {holds no points of a through run} 1 {gives CI no rise points in state 2} 1 {a point of *has no qin}}

test carry_share-4 {only the named pin of the named cell gets the new capacitances} -body {
    set text [carry::read_text [file join $cases cell.lib]]
    set changed [share::set_capacitance $text crow8_fa15_1 CI 10.44e-15 10.41e-15]
    set body [carry::group [carry::group $changed cell crow8_fa15_1 test] pin CI test]
    list [regexp -all {0\.010440} $body] [regexp -all {0\.010410} $body] \
        [string equal [carry::group $changed cell crow8_inv_1 test] [carry::group $text cell crow8_inv_1 test]] \
        [string equal [carry::group [carry::group $changed cell crow8_fa15_1 test] pin A test] \
            [carry::group [carry::group $text cell crow8_fa15_1 test] pin A test]]
} -result {2 1 1 1}

test carry_share-11 {a pin whose group reads like an earlier pin's is changed, not the earlier pin} -body {
    set text [carry::read_text [file join $cases twins.lib]]
    set changed [share::set_capacitance $text crow8_fa15_1 CI 10e-15 11e-15]
    list [carry::group [carry::group $changed cell crow8_fa15_1 test] pin B test] \
        [regexp -all {0\.011000} [carry::group [carry::group $changed cell crow8_fa15_1 test] pin CI test]]
} -result {{{ direction : input ; capacitance : 0.007 ; rise_capacitance : 0.007 ; fall_capacitance : 0.007 ; }} 2}

test carry_share-5 {a cell or pin that the Liberty file lacks fails} -body {
    set text [carry::read_text [file join $cases cell.lib]]
    list [catch {share::set_capacitance $text crow8_fa28_1 CI 1e-15 1e-15}] \
        [catch {share::set_capacitance $text crow8_fa15_1 B 1e-15 1e-15}] \
        [catch {share::liberty_value [file join $cases cell.lib] crow8_fa15_1 CI rise_power}]
} -result {1 1 1}

test carry_share-6 {a Liberty capacitance is read per edge in farads} -body {
    lmap key {rise_capacitance fall_capacitance} {
        format %.2f [expr {[share::liberty_value [file join $cases cell.lib] crow8_fa15_1 CI $key] * 1e15}]
    }
} -result {14.39 7.47}

test carry_share-7 {report_checks gives each CI and CO pin its arrival and slew} -body {
    set report [share::read_report [carry::read_text [file join $cases report.txt]] {b0 b1}]
    list [format %.2f [expr {[dict get $report rise b1/CO arrival] * 1e12}]] \
        [format %.2f [expr {[dict get $report rise b0/CI slew] * 1e12}]] \
        [format %.2f [expr {[dict get $report fall b0/CO slew] * 1e12}]]
} -result {868.79 104.17 232.75}

test carry_share-8 {a cut report, a garbled line or a path that skips a pin fails} -body {
    set text [carry::read_text [file join $cases report.txt]]
    list [catch {share::read_report [string map {"sta done" ""} $text] {b0 b1}} message] $message \
        [catch {share::read_report [string map {"0.23663" "x.236"} $text] {b0 b1}} message] [string range $message 0 14] \
        [catch {share::read_report $text {b0 b1 b2}} message] $message
} -result {1 {the OpenSTA log stops before its last line (sta done)} 1 {unread OpenSTA } 1 {the OpenSTA rise path does not pass b2/CI}}

test carry_share-9 {a missing or garbled result, or one without a figure, fails} -body {
    set folder [makeDirectory results]
    set garbled [makeFile "edges \{" garbled.dict $folder]
    set short [makeFile "adder a corner c liberty_ci_rise 1 liberty_ci_fall 1 state_ci {} mean_load 1 edges {rise {} fall {}}" short.dict $folder]
    list [catch {share::read_result [file join $folder none.dict]}] [catch {share::read_result $garbled}] \
        [catch {share::read_result $short} message] $message
} -cleanup {
    removeDirectory results
} -result {1 1 1 {carry share result */short.dict has no sta for the rise edge}} -match glob

test carry_share-10 {a share with no miss to explain is printed as a dash} -body {
    list [share::percent ""] [share::percent 31.6] [share::percent -37.2]
} -result {- 32% -37%}

cleanupTests
