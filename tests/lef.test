package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root flow lef.tcl]
set template [file join $root flow crow8.template]
set cases [file join $root tests cases lef]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# exit code, whether the output was written, and stderr with the case folder shortened
proc run_lef {out args} {
    global script template cases scratch
    set errors [file join $scratch stderr]
    set out [file join $scratch $out]
    file delete $out
    set code 0
    if {[catch {exec [info nameofexecutable] $script --template $template {*}$args --out $out 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind -> status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code $status
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code [file exists $out] [string map [list $cases CASES] $message]]
}

proc convert {class name {out out.lef}} {
    global cases
    return [run_lef $out --class $class --in [file join $cases $name.raw.lef]]
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc same_as {out expected} {
    global scratch cases
    return [expr {[bytes [file join $scratch $out]] eq [bytes [file join $cases $expected]]}]
}

# good cells
test lef-1.1 {core cell matches its expected LEF} -body {
    list [convert core core] [same_as out.lef core.lef]
} -result {{0 1 {}} 1}

test lef-1.2 {welltap cell matches its expected LEF} -body {
    list [convert welltap welltap] [same_as out.lef welltap.lef]
} -result {{0 1 {}} 1}

test lef-1.3 {spacer cell matches its expected LEF} -body {
    list [convert spacer spacer] [same_as out.lef spacer.lef]
} -result {{0 1 {}} 1}

test lef-1.4 {two runs give the same bytes} -body {
    convert core core first.lef
    convert core core second.lef
    expr {[bytes [file join $scratch first.lef]] eq [bytes [file join $scratch second.lef]]}
} -result 1

test lef-1.5 {a width of exactly three sites passes} -body {
    list [convert core exact_width] \
        [regexp -line {^  SIZE 1\.440 BY 3\.360 ;$} [bytes [file join $scratch out.lef]]]
} -result {{0 1 {}} 1}

# size against the template
test lef-2.1 {height one grid step above the row fails} -body {
    convert core tall
} -result {1 0 {lef: CASES/tall.raw.lef:9: SIZE height 3.365 is not the row height 3.36}}

test lef-2.2 {width off the site pitch fails} -body {
    convert core wide
} -result {1 0 {lef: CASES/wide.raw.lef:9: SIZE width 1.445 is not a whole number of 0.48 sites}}

test lef-2.3 {origin away from 0 0 fails} -body {
    convert core shifted_origin
} -result {1 0 {lef: CASES/shifted_origin.raw.lef:8: ORIGIN 0.000 0.140 is not 0 0}}

test lef-2.4 {missing SIZE fails} -body {
    convert core no_size
} -result {1 0 {lef: CASES/no_size.raw.lef: MACRO crow8_inv_1 has no SIZE}}

# broken input
test lef-3.1 {missing VDD pin fails} -body {
    convert core no_vdd
} -result {1 0 {lef: CASES/no_vdd.raw.lef: MACRO crow8_inv_1 has no VDD pin}}

test lef-3.2 {missing file fails} -body {
    convert core absent
} -result {1 0 {lef: CASES/absent.raw.lef: no such file}}

test lef-3.3 {garbled header line fails} -body {
    convert core garbled
} -result {1 0 {lef: CASES/garbled.raw.lef:9: cannot parse 'SIZE 0.960 3.360 ;'}}

test lef-3.4 {two macros fail} -body {
    convert core two_macros
} -result {1 0 {lef: CASES/two_macros.raw.lef:52: more than one MACRO}}

test lef-3.5 {no macro fails} -body {
    convert core no_macro
} -result {1 0 {lef: CASES/no_macro.raw.lef: no MACRO}}

# arguments
test lef-4.1 {unknown class fails} -body {
    convert logic core
} -result {1 0 {lef: unknown class logic, expected core, welltap or spacer}}

test lef-4.2 {missing --in fails} -body {
    lrange [run_lef out.lef --class core] 0 1
} -result {1 0}

test lef-4.3 {--site with --in fails} -body {
    lrange [run_lef out.lef --site --in [file join $cases core.raw.lef]] 0 1
} -result {1 0}

# site
test lef-5.1 {site LEF matches its expected file} -body {
    list [run_lef site.lef --site] [same_as site.lef site.lef]
} -result {{0 1 {}} 1}

file delete -force $scratch
cleanupTests
