set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}

# each file in its own interpreter, as many at a time as the machine has cores; the outputs are
# printed in the order of the files, once all have ended
set limit 1
catch {set limit [exec nproc]}
set limit [expr {min(max($limit, 1), 8)}]
set paths [lsort [glob -nocomplain -directory $directory *.test]]
set waiting $paths
set running 0

proc finish {path channel} {
    append ::logs($path) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set ::codes($path) [catch {close $channel} message]
    if {$::codes($path)} {
        append ::logs($path) $message
    }
    incr ::running -1
    launch
}

proc launch {} {
    while {$::running < $::limit && [llength $::waiting] > 0} {
        set ::waiting [lassign $::waiting path]
        set ::logs($path) ""
        if {[catch {open |[list [info nameofexecutable] $path {*}$::argv 2>@1] r} channel]} {
            set ::codes($path) 1
            set ::logs($path) $channel
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $path $channel]
        incr ::running
    }
    if {$::running == 0 && [llength $::waiting] == 0} {
        set ::finished 1
    }
}

set finished 0
launch
if {!$finished} {
    vwait finished
}

foreach path $paths {
    set name [file tail $path]
    set status $codes($path)
    set output [string trimright $logs($path) \n]
    puts $output

    # a file that stops before cleanupTests prints no totals, so it counts as one failure
    set pattern {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    set totals [regexp -line -inline $pattern $output]
    if {$totals eq ""} {
        lappend broken $name
        incr failed
        continue
    }
    lassign $totals -> file_passed file_skipped file_failed
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        lappend broken $name
        incr failed
    }
}

if {[llength $broken] > 0} {
    puts "files that did not finish cleanly: [join $broken {, }]"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
