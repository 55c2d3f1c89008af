package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root qa bodytie.tcl]
source $script
set cases [file join $root tests cases bodytie]

file mkdir [file join $root build tests bodytie]
configure -tmpdir [file join $root build tests bodytie]

proc case {name} {
    return [file join $::cases $name.spice]
}

proc verdicts {name {tap ""}} {
    set cell [bodytie::read [case $name] $name]
    set tap_cell [expr {$tap eq "" ? {} : [bodytie::read [case $tap] $tap]}]
    set found {}
    foreach verdict [bodytie::judge $cell $tap_cell] {
        lappend found [list [dict get $verdict device] [dict get $verdict verdict] [dict get $verdict reason]]
    }
    return $found
}

# the command, with its exit code and last line
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split [string trim $output] \n] end]]
}

test bodytie-1 {both bulks on their rails} -body {
    verdicts good
} -result {{XMP tied {bulk on VDD, which reaches VDD}} {XMN tied {bulk on VSS, which reaches VSS}}}

test bodytie-2 {a bulk on an inner node is flagged with the device and the net} -body {
    lindex [verdicts inner_bulk] 3
} -result {XMN2 flagged {bulk on n1, not on VSS}}

test bodytie-3 {a bulk on the other rail is flagged} -body {
    lindex [verdicts wrong_rail] 1
} -result {XMN flagged {bulk on VDD, not on VSS}}

test bodytie-4 {a well that ties reach to both rails is flagged} -body {
    lindex [verdicts both_rails] 0
} -result {XMP flagged {bulk on well, which reaches both VDD and VSS}}

test bodytie-5 {a tie is a wire in either order of its nodes, so ties that join the rails flag both} -body {
    list [lindex [verdicts well_first] 0] [lindex [verdicts both_rails] 1]
} -result {{XMP tied {bulk on well, which reaches VDD}} {XMN flagged {bulk on VSS, which reaches both VSS and VDD}}}

test bodytie-6 {a tapless cell's well reaches its rail only through the tap's ties} -body {
    list [verdicts tapless_well] [verdicts tapless_well tap]
} -result {{{XMP flagged {bulk on well, not on VDD}} {XMN flagged {bulk on sub!, not on VSS}}} {{XMP tied {bulk on well, which reaches VDD through tap}} {XMN tied {bulk on sub!, which reaches VSS through tap}}}}

test bodytie-7 {a cell with ties of its own does not take the tap's} -body {
    lindex [verdicts both_rails tap] 0
} -result {XMP flagged {bulk on well, which reaches both VDD and VSS}}

# a listed miss: the netlist of a PMOS in an NWell island that no tap reaches names its bulk VDD,
# so bodytie passes it; the template deck's tap-reach rule and the kit's LU.a catch it in a block
test bodytie-miss-1 {a PMOS in an untapped NWell island passes, a listed miss} -body {
    lindex [verdicts island] 2
} -result {XMP2 tied {bulk on VDD, which reaches VDD}}

test bodytie-read-1 {a MOS with three nodes fails} -body {
    bodytie::read [case short_device] short_device
} -returnCodes error -match glob -result {bodytie: *short_device.spice line 3: sg13_lv_pmos XMP has 3 nodes, not drain, gate, source and bulk}

test bodytie-read-2 {a device it cannot account for fails} -body {
    bodytie::read [case diode] diode
} -returnCodes error -match glob -result {bodytie: *diode.spice line 3: XD1 calls dantenna, which the QA kit cannot account for}

test bodytie-read-6 {a kit resistor is a wire, so a well that reaches VDD through one is tied} -body {
    verdicts resistor_bulk
} -result {{XMP tied {bulk on VDD, which reaches VDD}} {XMN tied {bulk on VSS, which reaches VSS}}}

test bodytie-read-7 {a kit resistor that joins two ports fails} -body {
    bodytie::read [case resistor] resistor
} -returnCodes error -match glob -result {bodytie: *resistor.spice: resistors of resistor join A and Y, which the QA kit cannot judge apart}

test bodytie-read-3 {a subcircuit with no .ends fails} -body {
    bodytie::read [case no_ends] no_ends
} -returnCodes error -match glob -result {bodytie: *no_ends.spice: the subcircuit no_ends has no .ends}

test bodytie-read-4 {a file without the named subcircuit fails} -body {
    bodytie::read [case other_name] other_name
} -returnCodes error -match glob -result {bodytie: *other_name.spice holds no subcircuit other_name}

test bodytie-read-5 {a missing file fails} -body {
    bodytie::read [case absent] absent
} -returnCodes error -match glob -result {bodytie: cannot read *absent.spice}

test bodytie-command-1 {exit 0 when every bulk is tied} -body {
    run [case good]
} -result {0 {bodytie good: 2 of 2 bulks tied}}

test bodytie-command-2 {exit 1 when a bulk is flagged} -body {
    run [case inner_bulk]
} -result {1 {bodytie inner_bulk: 3 of 4 bulks tied, 1 flagged}}

test bodytie-command-3 {exit 2 when the netlist cannot be read} -body {
    lindex [run [case absent]] 0
} -result 2

test bodytie-command-4 {exit 2 on a garbled netlist} -body {
    lindex [run [case short_device]] 0
} -result 2

test bodytie-command-5 {the tap's ties through --tap} -body {
    run --tap [case tap] [case tapless_well]
} -result {0 {bodytie tapless_well: 2 of 2 bulks tied}}

test bodytie-case-1 {lower-case rails are the rails} -body {
    verdicts lower_rails
} -result {{XMP tied {bulk on vdd, which reaches vdd}} {XMN tied {bulk on vss, which reaches vss}}}

test bodytie-case-2 {a tapless cell's nets meet the tap's ties whatever their case} -body {
    verdicts tapless_lower tap
} -result {{XMP tied {bulk on WELL, which reaches vdd through tap}} {XMN tied {bulk on SUB!, which reaches vss through tap}}}

test bodytie-command-6 {exit 2 when the PININFO leaves a port without a direction} -body {
    run [case port_missing]
} -match glob -result {2 {bodytie: *port_missing.spice: port Y of port_missing has no direction in its PININFO}}

test bodytie-case-3 {the tap's ties do not reach a signal net that shares a name with the tap's well} -body {
    lindex [verdicts tapless_signal_well tap] 2
} -result {XMP2 flagged {bulk on well, not on VDD}}

cleanupTests
