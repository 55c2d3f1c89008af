package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests shoulder]
configure -tmpdir [file join $root build tests shoulder]
set cases [file join $root tests cases shoulder]
source [file join $root char sizing.tcl]

# a rising edge at 1.2 V from 100 ps, 100 ps from rail to rail, with a flat stretch of dwell seconds
# at share of VDD; falling gives the mirror image
proc edge {share {dwell 200e-12} {direction rise}} {
    set times {0 100e-12}
    set shares {0 0}
    if {$share eq ""} {
        lappend times 200e-12 2e-9
        lappend shares 1 1
    } else {
        set reach [expr {100e-12 + $share * 100e-12}]
        lappend times $reach [expr {$reach + $dwell}] [expr {$reach + $dwell + (1 - $share) * 100e-12}] 3e-9
        lappend shares $share $share 1 1
    }
    set values {}
    foreach share $shares {
        lappend values [expr {$direction eq "rise" ? $share * 1.2 : (1 - $share) * 1.2}]
    }
    return [list $times $values]
}

proc verdict {share {dwell 200e-12} {direction rise}} {
    lassign [edge $share $dwell $direction] times values
    return [shoulder::judge $times $values 1.2 100e-12 $direction]
}

test shoulder-1 {a clean edge crosses once and has no shoulder} -body {
    set result [verdict ""]
    list [dict get $result crossed] [format %.1f [expr {[dict get $result t50] * 1e12}]] \
        [format %.2f [dict get $result steps]] [dict get $result flagged] [dict get $result settled]
} -result {1 150.0 1.00 0 1}

test shoulder-2 {a plateau just inside the band above 50% is flagged, one just past it is not} -body {
    list [dict get [verdict 0.59] flagged] [format %.3f [dict get [verdict 0.59] level]] \
        [dict get [verdict 0.61] flagged]
} -result {1 0.714 0}

test shoulder-3 {a plateau just inside the band below 50% is flagged, one just past it is not} -body {
    list [dict get [verdict 0.41] flagged] [format %.3f [dict get [verdict 0.41] level]] \
        [dict get [verdict 0.39] flagged]
} -result {1 0.486 0}

test shoulder-4 {a falling edge is judged as its mirror, its level given in volts} -body {
    list [dict get [verdict 0.59 200e-12 fall] flagged] [format %.3f [dict get [verdict 0.59 200e-12 fall] level]] \
        [dict get [verdict 0.61 200e-12 fall] flagged] [dict get [verdict 0.41 200e-12 fall] flagged] \
        [dict get [verdict 0.39 200e-12 fall] flagged]
} -result {1 0.486 0 1 0}

test shoulder-5 {a step just under ten times the fastest is not a shoulder, one just over is} -body {
    # each 1% step of the ramp takes 1 ps, so a dwell adds to one step's time
    list [dict get [verdict 0.505 8.9e-12] flagged] [dict get [verdict 0.505 9.1e-12] flagged]
} -result {0 1}

test shoulder-6 {an output that never reaches 50% has no crossing and is not settled} -body {
    set times {0 100e-12 200e-12 1e-9}
    set values {0 0 0.5 0.55}
    set result [shoulder::judge $times $values 1.2 100e-12 rise]
    list [dict get $result crossed] [dict get $result t50] [dict get $result settled]
} -result {0 {} 0}

test shoulder-7 {the end just inside and just past a tenth of VDD from the rail} -body {
    set times {0 100e-12 200e-12 1e-9}
    list [dict get [shoulder::judge $times {0 0 1.2 1.0801} 1.2 100e-12 rise] settled] \
        [dict get [shoulder::judge $times {0 0 1.2 1.0799} 1.2 100e-12 rise] settled] \
        [dict get [shoulder::judge $times {1.2 1.2 0 0.1199} 1.2 100e-12 fall] settled] \
        [dict get [shoulder::judge $times {1.2 1.2 0 0.1201} 1.2 100e-12 fall] settled]
} -result {1 0 1 0}

test shoulder-8 {levels the output had already passed at the edge's start are not judged} -body {
    # the output starts at 55% and ramps on, so only the steps above 55% count
    set result [shoulder::judge {0 100e-12 150e-12 1e-9} {0.66 0.66 1.2 1.2} 1.2 100e-12 rise]
    list [dict get $result crossed] [format %.0f [expr {[dict get $result t50] * 1e12}]] [dict get $result flagged]
} -result {1 100 0}

test shoulder-9 {a waveform file is read as time and volts} -body {
    lassign [shoulder::read_wave [file join $cases clean.txt]] times values
    list $times $values
} -result {{0.0 1e-10 2e-10} {0.0 0.6 1.2}}

test shoulder-10 {a missing, garbled, backwards, short, three-column or nan waveform fails} -body {
    set results {}
    foreach name {missing garbled backwards short columns nan} {
        lappend results [catch {shoulder::read_wave [file join $cases $name.txt]} message]
        lappend results [lindex [split $message " "] 0]
    }
    set results
} -match glob -result {1 no 1 garbled 1 time 1 */short.txt 1 garbled 1 garbled}

test shoulder-11 {a start outside the waveform, a bad direction or a bad VDD fails} -body {
    list [catch {shoulder::judge {0 1e-9} {0 1.2} 1.2 2e-9 rise}] [catch {shoulder::judge {0 1e-9} {0 1.2} 1.2 0 up}] \
        [catch {shoulder::judge {0 1e-9} {0 1.2} 0 0 rise}] [catch {shoulder::judge {0} {0} 1.2 0 rise}]
} -result {1 1 1 1}

set extracted ".subckt cell A B Y VDD VSS
X0 Y A n1 VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=1.2u w=0.74u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.5u w=0.74u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.12u l=0.13u
.ends cell"
set schematic ".subckt cell A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends"

test shoulder-12 {a width edit scales the areas and grows the perimeters on the drawn line} -body {
    lindex [split [sizing::edit $extracted $schematic {width MP1 2.24}] \n] 3
} -result {X2 Y A VDD VDD sg13_lv_pmos ad=0.6p pd=4.24u as=0.6p ps=4.24u w=2.24u l=0.13u}

test shoulder-13 {rewire moves one channel net of a device and add puts a device before .ends} -body {
    lrange [split [sizing::edit $extracted $schematic {rewire MN2 VSS k add MK n k A VSS 0.5}] \n] 2 end
} -result {{X1 n1 B k VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.5u w=0.74u l=0.13u} {X2 Y A VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.12u l=0.13u} {XMK k A VSS VSS sg13_lv_nmos ad=0.145p pd=1.58u as=0.145p ps=1.58u w=0.5u l=0.13u} {.ends cell}}

test shoulder-14 {a device the schematic lacks, a net a device lacks, a bad width or edit fails} -body {
    set results {}
    foreach edits {{width MX 1} {rewire MN1 B k} {width MN1 0.1} {width MN1} {stretch MN1 2} {add MK q a b c 1}} {
        lappend results [catch {sizing::edit $extracted $schematic $edits} message] $message
    }
    set results
} -result {1 {the schematic has no device MX} 1 {MN1 has no channel on net B} 1 {width '0.1' of MN1 is not a width in um from 0.15 to 20} 1 {edit 'width' needs a device and a width} 1 {unknown edit 'stretch' (width, rewire, add)} 1 {device MK is 'q', not n or p}}

test shoulder-15 {a schematic device that matches no drawn device, or two, fails: inner nets must be named alike} -body {
    set twice "$extracted\nX3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"
    list [catch {sizing::edit [string map {"X0 Y A n1" "X0 Y B n1"} $extracted] $schematic {width MN1 1}} message] $message \
        [catch {sizing::edit $twice $schematic {width MP1 1}} message] $message
} -result {1 {MN1 matches 0 devices of the extracted netlist, not one} 1 {MP1 matches 2 devices of the extracted netlist, not one}}

proc row {run delay steps level vend {flagged 0} {direction rise}} {
    return [dict create run $run edge rise slew 0.5 load 0.0005 from op direction $direction delay $delay \
        steps $steps level $level vend $vend flagged $flagged settled [expr {$vend >= 1.08}]]
}

test shoulder-16 {the summary keeps the largest ratio, least end and widest spread in either order} -body {
    set first [row A 100e-12 3.0 0.6 1.2]
    set second [row A 300e-12 40.0 0.62 1.0 1]
    set third [row B 150e-12 "" "" 1.19]
    set results {}
    foreach rows [list [list $first $second $third] [list $third $second $first]] {
        set summary [sizing::summary $rows 1.2]
        lappend results [dict get $summary shoulders] [dict get $summary unsettled] [lindex [dict get $summary ratio] 0] \
            [format %.3f [lindex [dict get $summary end] 0]] [format %.0f [expr {[lindex [dict get $summary spread] 0] * 1e12}]]
    }
    set results
} -result {1 1 40.0 0.833 200 1 1 40.0 0.833 200}

test shoulder-17 {a variants file that is missing, garbled, empty or short of a key fails} -body {
    set folder [makeDirectory variants]
    set results {}
    foreach {name text} {
        garbled "set variants \{"
        empty "set other 1"
        short "set variants {drawn {devices 15 edits {}}}"
        good "set variants {drawn {devices 15 sites 14 edits {}}}"
    } {
        set path [file join $folder $name.tcl]
        set handle [open $path w]
        puts $handle $text
        close $handle
        lappend results [catch {sizing::read_variants $path} message]
    }
    lappend results [catch {sizing::read_variants [file join $folder none.tcl]}]
} -cleanup {
    removeDirectory variants
} -result {1 1 1 0 1}

cleanupTests
