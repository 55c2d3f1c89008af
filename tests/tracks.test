package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tracks]

close [file tempfile scratch]
file delete $scratch

# a platform folder with the template, as build/platform/crow8 has it
proc platform {name template} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $root flow template.tcl] $folder
    if {$template ne ""} {
        file copy -force $template [file join $folder crow8.template]
    }
    return $folder
}

# exit code and output lines of make_tracks.tcl on a core at (x, y) in database units
proc tracks {x y {folder ""}} {
    global root cases env
    if {$folder eq ""} {
        set folder [platform good [file join $root flow crow8.template]]
    }
    set variables [list PLATFORM_DIR=$folder CORE_X=$x CORE_Y=$y \
        TECH_LEF=[file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        SITE_LEF=[file join $root lef crow8_site.lef] CELL_LEF=[file join $root cells crow8_inv_1 crow8_inv_1.lef] \
        NETLIST=[file join $cases top.v] TRACKS=[file join $root flow platform make_tracks.tcl]]
    set code 0
    if {[catch {exec env {*}$variables openroad -no_init -no_splash [file join $cases floorplan.tcl] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind -> status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code $status
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^(Metal\d|refused:|\[ERROR)}]
    return [list $code $lines]
}

test tracks-1.1 {a core origin on the site grid puts every pin access point on a track} -body {
    tracks 4800 6720
} -result {0 {{Metal1 240 0} {Metal2 240 0} {Metal3 240 0} {Metal4 240 0} {Metal5 240 0}}}

test tracks-1.2 {a core origin one grid step right of the site grid is refused} -body {
    tracks 4805 6720
} -match glob -result {1 {{\[ERROR FLW-0900\] core origin x = 4.805 um from the die is off the 0.48 um grid} {refused: FLW-0900}}}

test tracks-1.3 {a core origin one grid step above the row grid is refused} -body {
    tracks 4800 6725
} -match glob -result {1 {{\[ERROR FLW-0900\] core origin y = 6.725 um from the die is off the 3.36 um grid} {refused: FLW-0900}}}

test tracks-1.4 {a core origin one site and one row further is on the grid} -body {
    lindex [tracks 5280 10080] 0
} -result 0

test tracks-2.1 {a platform with no template is refused} -body {
    tracks 4800 6720 [platform none ""]
} -match glob -result {1 {{refused: template: *cannot read*}}}

test tracks-2.2 {a garbled template is refused} -body {
    tracks 4800 6720 [platform garbled [file join $root tests cases template garbled_line.template]]
} -match glob -result {1 {{refused: template: *}}}

file delete -force $scratch
cleanupTests
