set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}

# each file in its own interpreter
foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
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
