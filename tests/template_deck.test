package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root qa rules template_deck.tcl]
set deck [file join $root qa rules template.drc]
set case_folder [file join $root tests cases template_deck]
set library [file join $root build gds]
set library_cells {crow8_tap crow8_inv_1 crow8_fill_1 crow8_fill_2}

set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set klayout klayout
if {[info exists env(KLAYOUT)] && $env(KLAYOUT) ne ""} {
    set klayout $env(KLAYOUT)
}

# scratch files go under build/, not into the project's root
set scratch [file join $root build tests template_deck]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text {translation binary}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    fconfigure $channel -translation $translation
    puts -nonewline $channel $text
    close $channel
    return $path
}

# layouts from the text cases, library rows apart so that a missing build/gds fails only those
set setup_errors [dict create]
proc generate {kind names} {
    set paths {}
    foreach name $names {
        lappend paths [file join $::case_folder $name.layout]
    }
    if {[catch {exec $::python [file join $::case_folder layout.py] --cells $::library --out $::scratch {*}$paths 2>@1} message]} {
        dict set ::setup_errors $kind $message
    }
}
generate drawn {pass fail two_tops no_nwell no_activ no_cells}
generate library {row one_tap_row inv_alone}

# unreadable inputs
scratch_file not_gds.gds "this is not a layout\n"
if {[file exists [file join $scratch fail.gds]]} {
    set channel [open [file join $scratch fail.gds] rb]
    scratch_file truncated.gds [read $channel 2000]
    close $channel
}
set channel [open [file join $root flow crow8.template] r]
set template_text [read $channel]
close $channel
scratch_file garbled_reach.template [regsub -line {^tap_reach\s+\S+} $template_text {tap_reach 15um}] lf

# every klayout run starts in parallel, because klayout alone takes seconds to start
set jobs [dict create]
proc check {name {gds ""} args} {
    if {$gds eq ""} {
        set gds [file join $::scratch $name.gds]
    }
    dict set ::jobs $name [list [info nameofexecutable] $::runner {*}$args --report [file join $::scratch $name.lyrdb] $gds]
}
check pass
check fail
check row
check one_tap_row
check inv_alone
check two_tops
check two_tops_second [file join $scratch two_tops.gds] --top second
check no_nwell
check no_activ
check no_cells
check not_gds
check truncated
check missing [file join $scratch absent.gds]
check garbled_reach [file join $scratch pass.gds] --template [file join $scratch garbled_reach.template]
dict set jobs no_arguments [list [info nameofexecutable] $runner]
dict set jobs deck_without_reach [list $klayout -b -r $deck \
    -rd input=[file join $scratch pass.gds] -rd report=[file join $scratch deck_without_reach.lyrdb]]

proc finish {name channel} {
    append ::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind -> status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        } else {
            set code -1
            append ::output($name) $message
        }
    }
    dict set ::results $name [list $code [string trim $::output($name)]]
    incr ::running -1
    launch
}

proc launch {} {
    while {$::running < $::limit && [llength $::waiting] > 0} {
        set ::waiting [lassign $::waiting name]
        set ::output($name) ""
        if {[catch {open |[list {*}[dict get $::jobs $name] 2>@1] r} channel]} {
            dict set ::results $name [list -1 $channel]
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $name $channel]
        incr ::running
    }
    if {$::running == 0 && [llength $::waiting] == 0} {
        set ::finished 1
    }
}

set limit 2
catch {set limit [exec nproc]}
set limit [expr {min(max($limit, 1), 8)}]
set results [dict create]
set waiting [dict keys $jobs]
set running 0
set finished 0
# a run that hangs leaves its tests without a result, so they fail
after 300000 {set finished 1}
launch
if {!$finished} {
    vwait finished
}

proc result {name} {
    if {![dict exists $::results $name]} {
        error "no result for $name"
    }
    return [dict get $::results $name]
}

proc code {name} {
    return [lindex [result $name] 0]
}

proc summary {name} {
    return [string map [list $::scratch SCRATCH] [lindex [split [lindex [result $name] 1] \n] end]]
}

# the top cell's place lines name the case that each violation lies in
proc offsets {layout} {
    set channel [open [file join $::case_folder $layout.layout] r]
    set places {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^place\s+(\S+)\s+(\S+)\s+0$} $line -> name x]} {
            lappend places [list $x $name]
        }
    }
    close $channel
    return [lsort -real -index 0 $places]
}

proc violations {name} {
    set found {}
    foreach line [split [lindex [result $name] 1] \n] {
        if {[regexp {^(tap_reach_\S+) at (\(\S+\)) in (\S+):} $line -> category place cell]} {
            lappend found "$category $place $cell"
        }
    }
    return $found
}

proc flagged {layout name} {
    set places [offsets $layout]
    set found {}
    foreach violation [violations $layout] {
        lassign [split $violation] category place
        regexp {^\(([-0-9.e]+),} $place -> x
        set case ""
        foreach entry $places {
            if {[lindex $entry 0] <= $x} {
                set case [lindex $entry 1]
            }
        }
        if {$case eq $name} {
            lappend found "$category $place"
        }
    }
    return $found
}

test template-deck-setup-1 {drawn cases are generated} -body {
    dict get [dict merge {drawn ""} $setup_errors] drawn
} -result {}

test template-deck-setup-2 {library cells are built, run make gds otherwise} -body {
    set missing {}
    foreach cell $library_cells {
        if {![file isfile [file join $library $cell.gds]]} {
            lappend missing build/gds/$cell.gds
        }
    }
    list $missing [dict get [dict merge {library ""} $setup_errors] library]
} -result {{} {}}

# reach of the drawn taps
test template-deck-pass-1 {every case of pass.layout is within reach} -body {
    list [code pass] [summary pass] [violations pass]
} -result {0 {template.drc: SCRATCH/pass.gds: passed, tap reach 15 um} {}}

test template-deck-fail-1 {every case of fail.layout is flagged once} -body {
    set counts {}
    foreach entry [offsets fail] {
        lappend counts [lindex $entry 1] [llength [flagged fail [lindex $entry 1]]]
    }
    list [code fail] [summary fail] $counts
} -result {1 {template.drc: SCRATCH/fail.gds: 11 violations, tap reach 15 um} {ptap_past 1 ntap_past 1 near_tap_first 1 far_tap_first 1 ntap_only 1 ptap_only 1 gated_ntap 1 bare_ntap 1 abutting_cont 1 other_nwell 1 diagonal_past 1}}

test template-deck-fail-2 {P+ Activ in NWell 15.05 from an ntap is flagged past 15} -body {
    flagged fail ntap_past
} -result {{tap_reach_nwell (116,0;116.05,1)}}

test template-deck-fail-3 {N+ Activ in PWell 15.05 from a ptap is flagged past 15} -body {
    flagged fail ptap_past
} -result {{tap_reach_pwell (16,0;16.05,1)}}

test template-deck-fail-4 {an ntap does not tie N+ Activ in PWell} -body {
    flagged fail ntap_only
} -result {{tap_reach_pwell (405,0;406,1)}}

test template-deck-fail-5 {a ptap does not tie P+ Activ in NWell} -body {
    flagged fail ptap_only
} -result {{tap_reach_nwell (505,0;506,1)}}

test template-deck-fail-6 {the nearer of two taps judges, in both orders of drawing} -body {
    list [flagged fail near_tap_first] [flagged fail far_tap_first]
} -result {{{tap_reach_nwell (224.95,0;225,1)}} {{tap_reach_nwell (324.95,0;325,1)}}}

test template-deck-fail-7 {N+ Activ on a gate, without Cont or with Cont only abutting is no tap} -body {
    list [flagged fail gated_ntap] [flagged fail bare_ntap] [flagged fail abutting_cont]
} -result {{{tap_reach_nwell (605,0;606,1)}} {{tap_reach_nwell (705,0;706,1)}} {{tap_reach_nwell (805,0;806,1)}}}

test template-deck-fail-8 {an ntap ties only its own NWell} -body {
    flagged fail other_nwell
} -result {{tap_reach_nwell (905,0;906,1)}}

test template-deck-fail-9 {reach is Euclidean across a corner} -body {
    flagged fail diagonal_past
} -result {{tap_reach_nwell (1011.5,11.5;1012,12)}}

# library cells
test template-deck-library-1 {taps at both ends of 29.28 um rows reach crow8_inv_1} -body {
    list [code row] [summary row]
} -result {0 {template.drc: SCRATCH/row.gds: passed, tap reach 15 um}}

test template-deck-library-2 {crow8_inv_1 alone is flagged in both wells} -body {
    list [code inv_alone] [violations inv_alone]
} -result {1 {{tap_reach_nwell (0.505,1.93;1.315,3.05) inv_alone} {tap_reach_pwell (0.505,0.27;1.315,1.01) inv_alone}}}

test template-deck-library-3 {crow8_inv_1 one site past reach of a tap is flagged beyond 15.74 um} -body {
    set edges {}
    foreach violation [violations one_tap_row] {
        lassign [split $violation] category place
        regexp {^\(([-0-9.e]+),[^;]*;([-0-9.e]+),} $place -> low high
        lappend edges $category [expr {$low > 15.74 && $low < 15.76}] $high
    }
    list [code one_tap_row] $edges
} -result {1 {tap_reach_nwell 1 16.195 tap_reach_pwell 1 16.195}}

# top cell
test template-deck-top-1 {several top cells are refused} -body {
    list [code two_tops] [summary two_tops]
} -result {2 {template.drc: SCRATCH/two_tops.gds: several top cells (second first), pass -rd top=CELL}}

test template-deck-top-2 {--top names the cell to check} -body {
    list [code two_tops_second] [violations two_tops_second]
} -result {1 {{tap_reach_nwell (5,0;6,1) second}}}

test template-deck-top-3 {a layout with no cell is refused} -body {
    list [code no_cells] [summary no_cells]
} -result {2 {template.drc: SCRATCH/no_cells.gds: no top cell}}

# inputs that cannot be checked
test template-deck-input-1 {missing GDS} -body {
    list [code missing] [summary missing]
} -result {2 {template.drc: SCRATCH/absent.gds: no such file}}

test template-deck-input-2 {text file named .gds} -body {
    list [code not_gds] [summary not_gds]
} -result {2 {template.drc: SCRATCH/not_gds.gds: not a GDS file}}

test template-deck-input-3 {truncated GDS} -body {
    list [code truncated] [summary truncated]
} -match regexp -result {^2 \{template\.drc: SCRATCH/truncated\.gds: cannot read: Unexpected end-of-file}

test template-deck-input-4 {layout without NWell} -body {
    list [code no_nwell] [summary no_nwell]
} -result {2 {template.drc: SCRATCH/no_nwell.gds: no NWell (31/0) in no_nwell}}

test template-deck-input-5 {layout without Activ} -body {
    list [code no_activ] [summary no_activ]
} -result {2 {template.drc: SCRATCH/no_activ.gds: no Activ (1/0) in no_activ}}

test template-deck-input-6 {garbled tap_reach in the template} -body {
    list [code garbled_reach] [summary garbled_reach]
} -match regexp -result {^2 \{template: SCRATCH/garbled_reach\.template:\d+: tap_reach 15um is not a number\}$}

test template-deck-input-7 {runner without a GDS file} -body {
    list [code no_arguments] [lindex [split [lindex [result no_arguments] 1] \n] 0]
} -result {2 {template.drc: no GDS file given}}

test template-deck-input-8 {deck run without a reach does not pass} -body {
    list [expr {[code deck_without_reach] != 0}] [regexp {template\.drc: tap reach nil is not a positive length} [lindex [result deck_without_reach] 1]]
} -result {1 1}

cleanupTests
