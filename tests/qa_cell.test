package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root qa cell.tcl]
set runner [file join $root qa cell.tcl]
set cases [file join $root tests cases qa_cell]

# scratch files go under build/, not into the project's root
set scratch [file join $root build tests qa_cell]
file delete -force $scratch
file mkdir $scratch

proc library {cell args} {
    return [list --netlist [file join $::root build netlist $cell.spice] --gds [file join $::root build gds $cell.gds] \
        --lef [file join $::root cells $cell $cell.lef] --report [file join $::scratch $cell.lyrdb] {*}$args]
}

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

# exit code and verdict line
proc verdict {args} {
    lassign [run {*}$args] code output
    return [list $code [lindex [split $output \n] end]]
}

# combined verdict
test qa-cell-verdict-1 {both passed is a pass} -body {
    cell::verdict {0 1} {0 1}
} -result {passed passed PASS 0}

test qa-cell-verdict-2 {flagged netlist checks or deck violations flag the cell, in both orders} -body {
    list [cell::verdict {0 1} {1 1}] [cell::verdict {1 1} {0 1}]
} -result {{passed violations FLAGGED 1} {flagged passed FLAGGED 1}}

test qa-cell-verdict-3 {a refused tool outranks a flagged one, in both orders} -body {
    list [cell::verdict {1 1} {2 1}] [cell::verdict {2 1} {1 1}]
} -result {{flagged refused REFUSED 2} {refused violations REFUSED 2}}

test qa-cell-verdict-4 {an unknown exit code or a crash is refused} -body {
    list [cell::verdict {3 1} {0 1}] [cell::verdict {0 1} {none 0}]
} -result {{refused passed REFUSED 2} {passed refused REFUSED 2}}

test qa-cell-verdict-5 {exit 0 without the summary line is refused} -body {
    list [cell::verdict {0 0} {0 1}] [cell::verdict {0 1} {0 0}]
} -result {{refused passed REFUSED 2} {passed refused REFUSED 2}}

# library cells
test qa-cell-library-1 {crow8_inv_1 passes both} -body {
    verdict {*}[library crow8_inv_1]
} -result {0 {qa-cell crow8_inv_1: netlist checks passed, template deck passed: PASS}}

test qa-cell-library-2 {crow8_fa15_1 carries weak nodes X and sn by design, and its layout passes} -body {
    lassign [run {*}[library crow8_fa15_1]] code output
    list $code [regexp -all -inline -line {^node crow8_fa15_1 \S+: flagged} $output] [lindex [split $output \n] end]
} -result {1 {{node crow8_fa15_1 X: flagged} {node crow8_fa15_1 sn: flagged}} {qa-cell crow8_fa15_1: netlist checks flagged, template deck passed: FLAGGED}}

test qa-cell-library-3 {crow8_inv_1 with the directions of its Liberty entry passes} -body {
    verdict {*}[library crow8_inv_1 --liberty [file join $root lib crow8_typ_1p20V_25C.lib]]
} -result {0 {qa-cell crow8_inv_1: netlist checks passed, template deck passed: PASS}}

# inputs that cannot be checked
test qa-cell-input-1 {a missing GDS is refused} -body {
    verdict {*}[library crow8_inv_1 --gds [file join $scratch absent.gds] --cell crow8_inv_1]
} -result {2 {qa-cell crow8_inv_1: netlist checks passed, template deck refused: REFUSED}}

test qa-cell-input-2 {a garbled netlist is refused by the netlist checks and by the deck, which reads its ports} -body {
    verdict {*}[library crow8_inv_1 --netlist [file join $cases crow8_inv_1.spice]]
} -result {2 {qa-cell crow8_inv_1: netlist checks refused, template deck refused: REFUSED}}

test qa-cell-input-3 {a run without --lef is refused} -body {
    lassign [run --netlist [file join $root build netlist crow8_inv_1.spice] --gds [file join $root build gds crow8_inv_1.gds]] code output
    list $code [lindex [split $output \n] 0]
} -result {2 {qa-cell: no --lef given}}

cleanupTests
