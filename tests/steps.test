package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow steps.tcl]
set cases [file join $root tests cases steps]

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc steps_script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root flow steps.tcl] {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

test steps-1 {the step line} -body {
    steps::line char 1682
} -result {time char: 1682 s}

test steps-2 {every step of a log in order, without the corner and deck lines} -body {
    steps::times [case ci.txt]
} -result {layout 6 char 1682 views 2 char-check 95 tests 165 block 163 qa 318 signoff 590 adders 12}

test steps-3 {a step without its time} -body {
    steps::times [regsub -line {^time qa: .*$} [case ci.txt] {}]
} -returnCodes error -result {no time for step qa}

test steps-4 {a time with a unit other than seconds} -body {
    steps::times [string map {{time block: 163 s} {time block: 163 ms}} [case ci.txt]]
} -returnCodes error -result {garbled step time: time block: 163 ms}

test steps-5 {a time that is not a whole number} -body {
    steps::times [string map {{time tests: 165 s} {time tests: 16.5 s}} [case ci.txt]]
} -returnCodes error -result {garbled step time: time tests: 16.5 s}

test steps-6 {a step printed twice} -body {
    steps::times "[case ci.txt]time qa: 20 s\n"
} -returnCodes error -result {step qa has two times}

test steps-7 {a step that make check does not have} -body {
    steps::times "[case ci.txt]time lunch: 20 s\n"
} -returnCodes error -result {unknown step 'lunch' in: time lunch: 20 s}

test steps-8 {a table of two runs with their totals} -body {
    steps::table {before after} [list [case ci.txt] [case fast.txt]]
} -result {| Step | before | after |
|---|---|---|
| layout | 6 s | 5 s |
| char | 1682 s | 700 s |
| views | 2 s | 2 s |
| char-check | 95 s | 90 s |
| tests | 165 s | 160 s |
| block | 163 s | 150 s |
| qa | 318 s | 60 s |
| signoff | 590 s | 580 s |
| adders | 12 s | 11 s |
| all steps | 3033 s (50 min 33 s) | 1758 s (29 min 18 s) |}

test steps-9 {the table from files, and a log that cannot be read} -body {
    lassign [steps_script table after [file join $cases fast.txt]] code output
    lassign [steps_script table after [file join $cases absent.log]] missing_code missing_output
    list $code [lindex [split $output \n] end] $missing_code [string match {steps: cannot read *absent.log*} $missing_output]
} -result {0 {| all steps | 1758 s (29 min 18 s) |} 2 1}

test steps-10 {a step prints its time, and passes on its command's failure} -body {
    lassign [steps_script run tests [info nameofexecutable] [file join $cases fails.tcl]] code output
    list $code [lindex [split $output \n] end-1] [regexp {^time tests: [0-9]+ s$} [lindex [split $output \n] end]]
} -result {1 {stopping as told} 1}

test steps-11 {a step that passes} -body {
    lassign [steps_script run layout [info nameofexecutable] [file join $cases passes.tcl]] code output
    list $code [regexp {^passing\ntime layout: [0-9]+ s$} $output]
} -result {0 1}

test steps-12 {a step name that is not a word, and a step without a command} -body {
    list [steps_script run Layout true] [steps_script run layout]
} -result {{2 {steps: step name 'Layout' is not a lower-case word}} {2 {steps: step layout has no command}}}

cleanupTests
