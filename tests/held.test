package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {expression setup logic deck measure check cells} {
    source [file join $root char $part.tcl]
}
set scratch [file join $root build tests held]
file delete -force $scratch
file mkdir $scratch

# the extracted crow8_fa15_1 of make char, whose weak X and sn remember the preceding vector
set name crow8_fa15_1
set netlist [file join $root build extracted $name.spice]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]

proc within {point other} {
    set tolerance $::char::held_tolerance
    foreach figure {delay slew} {
        if {abs([dict get $point $figure] - [dict get $other $figure]) > [dict get $tolerance seconds]} {
            return "$figure [dict get $point $figure] against [dict get $other $figure]"
        }
    }
    foreach figure {qvdd qin} {
        if {abs([dict get $point $figure] - [dict get $other $figure]) > [dict get $tolerance share] * abs([dict get $other $figure])} {
            return "$figure [dict get $point $figure] against [dict get $other $figure]"
        }
    }
    foreach figure {vend vstart} {
        if {abs([dict get $point $figure] - [dict get $other $figure]) > [dict get $tolerance volts]} {
            return "$figure [dict get $point $figure] against [dict get $other $figure]"
        }
    }
    return ""
}

# A rising with !B&CI after A&B&CI (vector 7) held 2 ns, every slew at 0.5 fF: the edges from one
# shared hold, the same edges each run whole, and the edges from the operating point
test held-1 {edges from a shared hold equal the same edges run whole, within the stated tolerance} -body {
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist: make char writes it"
    }
    set cell [char::describe $char::cells $name]
    set ports [char::ports $netlist $name]
    set run [dict get [char::runs $cell] A-S_B0_CI1]
    set hold [char::history $cell]
    set wanted {}
    set grid {}
    for {set i 0} {$i < 5} {incr i} {
        lappend wanted [list rise 7 $i 0]
        lappend grid [list rise $i 0]
    }
    set shared [char::restart_deck $name $cell typ_1p20V_25C $kit $netlist $ports A-S_B0_CI1 $run $hold $wanted]
    set whole [char::preceding_deck $name $cell typ_1p20V_25C $kit $netlist $ports A-S_B0_CI1 $run $hold $wanted]
    set operating [char::arc_deck $name $cell typ_1p20V_25C $kit $netlist $ports A-S_B0_CI1 $run {} $grid]
    set points {}
    foreach label {shared whole operating} deck [list $shared $whole $operating] {
        lassign [char::simulate [file join $::scratch $label] $deck $kit] text
        dict set points $label [char::read_points $text [expr {$label eq "operating" ? "arc" : "history"}]]
    }
    set misses {}
    foreach point [dict get $points shared] other [dict get $points whole] {
        set miss [within $point $other]
        if {$miss ne ""} {
            lappend misses "[dict get $point row]: $miss"
        }
    }
    set apart 0
    foreach point [dict get $points operating] other [dict get $points whole] {
        if {abs([dict get $point delay] - [dict get $other delay]) > 10 * [dict get $char::held_tolerance seconds]} {
            incr apart
        }
    }
    list [llength [dict get $points shared]] $misses $apart
} -result {5 {} 5}

test held-2 {the comparison fails a figure just past each tolerance and passes one just inside} -body {
    set base {delay 4e-10 slew 3e-10 qvdd -1e-14 qin -2e-14 vend 0.001 vstart 1.2}
    set results {}
    foreach {figure inside past} {
        delay 4.0049e-10 4.0051e-10
        slew 2.9951e-10 2.9949e-10
        qvdd -1.00099e-14 -1.00101e-14
        qin -1.99801e-14 -1.99799e-14
        vend 0.00199 0.00201
        vstart 1.19901 1.19899
    } {
        lappend results [within [dict replace $base $figure $inside] $base] [expr {[within [dict replace $base $figure $past] $base] ne ""}]
    }
    set results
} -result {{} 1 {} 1 {} 1 {} 1 {} 1 {} 1}

cleanupTests
