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
set cell_cases {
    cell_good rail_027 rail_029 rail_off_centre rail_short rail_none nwell_low nwell_high nwell_narrow
    psd_high psd_island pin_exact pin_short pin_off pins_off_first pins_off_second window_limit nmos_high
    pmos_low activ_limit activ_left activ_right metal1_right cont_left width_off height_off lef_differs
    label_bare port_unlabelled metal2_limit metal2_low metal2_high
}
generate cells [lmap name $cell_cases {string cat cells/ $name}]
set array_cases {
    array_good array_rotated array_off_grid array_side_rails array_stacked array_master array_rail_gap
    array_nwell_notch array_psd_gap
}
generate arrays [lmap name $array_cases {string cat arrays/ $name}]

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
scratch_file no_rail_width.template [regsub -line {^rail_width\s+\S+\n} $template_text {}] lf

# every klayout run starts in parallel, because klayout alone takes seconds to start
set jobs [dict create]
proc check {name {gds ""} args} {
    if {$gds eq ""} {
        set gds [file join $::scratch $name.gds]
    }
    if {"--mode" ni $args} {
        set args [linsert $args 0 --mode reach]
    }
    dict set ::jobs $name [list [info nameofexecutable] $::runner {*}$args --report [file join $::scratch $name.lyrdb] $gds]
}

# a drawn cell alone, with the lef and the schematic ports of the cases
set cell_lef [file join $case_folder cells cells.lef]
set cell_schematic [file join $case_folder cells cells.spice]
proc check_cell {name {gds ""} args} {
    check $name $gds --mode cell --lef $::cell_lef --schematic $::cell_schematic {*}$args
}

# an array of library cells and of the cells that a case adds to the library
set array_library {crow8_inv_1 crow8_buf_1 crow8_tap gap_rail low_band short_psd}
proc check_array {name} {
    check $name "" --mode array --cells $::array_library --tap crow8_tap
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
foreach name $cell_cases {
    check_cell $name
}
check real_tap [file join $library crow8_tap.gds] --mode cell --lef [file join $root cells crow8_tap crow8_tap.lef] \
    --schematic [file join $root build netlist crow8_tap.spice] --tap crow8_tap
check real_buf [file join $library crow8_buf_1.gds] --mode cell --lef [file join $root cells crow8_buf_1 crow8_buf_1.lef] \
    --schematic [file join $root build netlist crow8_buf_1.spice] --tap crow8_tap
check_cell no_template_rail [file join $scratch cell_good.gds] --template [file join $scratch no_rail_width.template]
check cell_without_lef [file join $scratch cell_good.gds] --mode cell --schematic $cell_schematic
scratch_file upper_case.spice ".SUBCKT CELL_GOOD A Y Vdd vss\n.ENDS\n" lf
check upper_case [file join $scratch cell_good.gds] --mode cell --lef $cell_lef --schematic [file join $scratch upper_case.spice]
foreach name $array_cases {
    check_array $name
}
check block_of_cells [file join $scratch cell_good.gds] --mode block --cells cell_good
check block_inv_alone [file join $scratch inv_alone.gds] --mode block --cells crow8_inv_1
dict set jobs no_arguments [list [info nameofexecutable] $runner]
dict set jobs no_mode [list [info nameofexecutable] $runner [file join $scratch pass.gds]]
dict set jobs deck_without_reach [list $klayout -b -r $deck -rd mode=reach \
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

test template-deck-input-8 {deck run without the template's values does not pass} -body {
    list [expr {[code deck_without_reach] != 0}] [regexp {template\.drc: grid nil is not a positive length} [lindex [result deck_without_reach] 1]]
} -result {1 1}

test template-deck-input-9 {a template with a rule missing} -body {
    list [code no_template_rail] [summary no_template_rail]
} -match regexp -result {^2 \{template: SCRATCH/no_rail_width\.template: missing key rail_width\}$}

test template-deck-input-10 {runner without a mode} -body {
    list [code no_mode] [lindex [split [lindex [result no_mode] 1] \n] 0]
} -result {2 {template.drc: --mode must be one of cell, array, block, reach}}

test template-deck-input-11 {a cell run without its LEF} -body {
    list [code cell_without_lef] [lindex [split [lindex [result cell_without_lef] 1] \n] 0]
} -result {2 {template.drc: --mode cell needs --lef}}

# a drawn cell alone: categories of each case
proc categories {name} {
    set found {}
    foreach line [split [lindex [result $name] 1] \n] {
        if {[regexp {^(\S+) at \(\S+\) in \S+:} $line -> category]} {
            lappend found $category
        }
    }
    return [lsort -unique $found]
}

proc places {name category} {
    set found {}
    foreach line [split [lindex [result $name] 1] \n] {
        if {[regexp "^$category at (\\(\\S+\\)) in" $line -> place]} {
            lappend found $place
        }
    }
    return [join $found " "]
}

test template-deck-cell-1 {every rule at its stated value passes, and the run says that tap reach is left out} -body {
    list [code cell_good] [summary cell_good]
} -result {0 {template.drc: SCRATCH/cell_good.gds: passed (cell rules), tap reach left out (a cell alone is out of reach by design)}}

test template-deck-cell-2 {rails of 0.27 and 0.29 um fail, 0.28 um passes} -body {
    list [code rail_027] [categories rail_027] [code rail_029] [categories rail_029] [code cell_good]
} -result {1 rail_width 1 rail_width 0}

test template-deck-cell-3 {a 0.28 um rail 5 nm off centre fails} -body {
    list [code rail_off_centre] [places rail_off_centre rail_width]
} -result {1 {(0,3.22;1.44,3.225) (0,3.5;1.44,3.505)}}

test template-deck-cell-4 {a rail short of the whole width, or none, is no rail} -body {
    list [categories rail_short] [places rail_short rail_layer] [categories rail_none]
} -result {rail_layer {(0,-0.14;1.44,0.14)} rail_layer}

test template-deck-cell-5 {an NWell edge 5 nm low or high, or 5 nm short of its overhang, fails} -body {
    list [categories nwell_low] [places nwell_low nwell_edge] [categories nwell_high] [places nwell_high nwell_edge] \
        [categories nwell_narrow]
} -result {nwell_edge {(-0.31,1.615;1.75,1.62)} nwell_edge {(-0.31,1.62;1.75,1.625)} nwell_edge}

test template-deck-cell-6 {a pSD edge 5 nm high fails, and so does a pSD island outside the tap} -body {
    list [categories psd_high] [categories psd_island] [places psd_island psd_edge]
} -result {psd_edge psd_edge {(0.18,0.195;0.78,0.895)}}

test template-deck-cell-7 {the tap's ptap island and ntap opening are its exceptions} -body {
    list [code real_tap] [categories real_tap]
} -result {0 {}}

test template-deck-cell-7b {crow8_buf_1, whose X lands at y = 0.84, 2.10 and 2.52 um, passes} -body {
    list [code real_buf] [categories real_buf]
} -result {0 {}}

test template-deck-cell-8 {a pin that is exactly the landing passes, 5 nm short of it fails} -body {
    list [code pin_exact] [code pin_short] [categories pin_short] [places pin_short pin_off_track]
} -result {0 1 pin_off_track {(0.095,1.58;0.385,1.785)}}

test template-deck-cell-9 {a pin 5 nm off its access point fails} -body {
    list [categories pin_off] [places pin_off pin_off_track]
} -result {pin_off_track {(0.1,1.155;0.39,2.205)}}

test template-deck-cell-10 {of two pins, the one off track is flagged in both orders of drawing} -body {
    list [places pins_off_first pin_off_track] [places pins_off_second pin_off_track]
} -result {{(1.05,0.32;1.34,2.89)} {(1.05,0.32;1.34,2.89)}}

test template-deck-cell-11 {channels at the edges of their windows pass, 5 nm past fail} -body {
    list [code window_limit] [categories nmos_high] [places nmos_high gate_window] [categories pmos_low] [places pmos_low gate_window]
} -result {0 gate_window {(0.845,1.31;0.975,1.315)} gate_window {(0.845,1.925;0.975,1.93)}}

test template-deck-cell-12 {Activ at its clearance passes, 5 nm inside fails at either side} -body {
    list [code activ_limit] [places activ_left edge_clearance] [places activ_right edge_clearance]
} -result {0 {(0.1,0.27;0.105,1.01)} {(1.335,0.27;1.34,1.01)}}

test template-deck-cell-13 {Metal1 and Cont inside their clearance fail, the rails do not} -body {
    list [places metal1_right edge_clearance] [places cont_left edge_clearance] [code cell_good]
} -result {{(1.35,0.32;1.355,2.89)} {(0.085,0.5;0.09,0.66)} 0}

test template-deck-cell-14 {a boundary 5 nm wider than whole sites, 5 nm higher than a row, or unlike its LEF fails} -body {
    list [categories width_off] [categories height_off] [categories lef_differs]
} -result {cell_width boundary boundary}

test template-deck-cell-15 {a label on no Metal1 fails the run} -body {
    list [code label_bare] [summary label_bare]
} -result {2 {template.drc: SCRATCH/label_bare.gds: label Y of label_bare at (0.72,1.68) has no Metal1 under it}}

test template-deck-cell-16 {a schematic port with no label fails the run} -body {
    list [code port_unlabelled] [summary port_unlabelled]
} -result {2 {template.drc: SCRATCH/port_unlabelled.gds: port_unlabelled has no label Y, a signal port of its schematic}}

test template-deck-cell-17 {a block run that places no cell fails} -body {
    list [code block_of_cells] [summary block_of_cells]
} -result {2 {template.drc: SCRATCH/cell_good.gds: cell_good places no cell with a PR boundary}}

test template-deck-cell-18 {a block run judges tap reach with the placement} -body {
    list [code block_inv_alone] [categories block_inv_alone] [summary block_inv_alone]
} -result {1 {tap_reach_nwell tap_reach_pwell} {template.drc: SCRATCH/inv_alone.gds: 2 violations, tap reach 15 um (block rules, 1 placed cells: tap_reach_nwell 1, tap_reach_pwell 1)}}

test template-deck-cell-19 {Metal2 at 0.36 um from both edges passes, 5 nm closer to either fails} -body {
    list [code metal2_limit] [places metal2_low metal2_edge] [places metal2_high metal2_edge]
} -result {0 {(0.62,0.355;0.82,0.36)} {(0.62,3;0.82,3.005)}}

test template-deck-cell-20 {a schematic whose subcircuit and rails are in another case gives the same signal ports} -body {
    list [code upper_case] [summary upper_case]
} -result {0 {template.drc: SCRATCH/cell_good.gds: passed (cell rules), tap reach left out (a cell alone is out of reach by design)}}

# arrays
test template-deck-array-1 {two rows in N, FN, FS and S with taps pass} -body {
    list [code array_good] [summary array_good]
} -result {0 {template.drc: SCRATCH/array_good.gds: passed (array rules, 6 placed cells), tap reach left out (the array does not hold a tap within reach of every cell)}}

test template-deck-array-2 {a cell turned by 90 degrees} -body {
    list [code array_rotated] [categories array_rotated]
} -result {1 orientation}

test template-deck-array-3 {an origin one grid step off a site edge} -body {
    list [code array_off_grid] [categories array_off_grid] [places array_off_grid origin_grid]
} -result {1 origin_grid {(2.405,0;4.325,3.36)}}

test template-deck-array-4 {VSS meets VDD at a side and across a rail} -body {
    list [categories array_side_rails] [places array_side_rails row_rails] [categories array_stacked] [places array_stacked row_rails]
} -result {row_rails {(1.435,0;1.445,3.36)} row_rails {(0,3.355;1.44,3.365)}}

test template-deck-array-5 {a placed cell outside the library} -body {
    list [categories array_master] [places array_master master]
} -result {master {(1.44,0;2.4,3.36)}}

test template-deck-array-6 {a rail broken one grid step at a junction} -body {
    list [categories array_rail_gap] [places array_rail_gap rail_continuity]
} -result {rail_continuity {(1.44,-0.14;1.445,0.14)}}

test template-deck-array-7 {bands that leave a notch or a gap where they merge} -body {
    list [categories array_nwell_notch] [places array_nwell_notch nwell_band] [categories array_psd_gap] [places array_psd_gap psd_band]
} -result {nwell_band {(1.75,1.62;2.71,1.625)} psd_band {(1.62,1.62;1.64,3.36)}}

cleanupTests
