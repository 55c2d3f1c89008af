package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root qa agreement.tcl]
set qa_script [file join $root qa qa.tcl]
set tdrop_script [file join $root qa tdrop.tcl]
set cases [file join $root tests cases qa]

file mkdir [file join $root build tests qa]
configure -tmpdir [file join $root build tests qa]

proc case {name} {
    return [file join $::cases $name]
}

# node, verdict and the levels that are not strong, of one netlist
proc nodes {name {start {}}} {
    set cell [netlist::read [case $name.spice] $name]
    set found {}
    foreach verdict [tdrop::judge $cell $start] {
        lappend found [list [dict get $verdict node] [dict get $verdict verdict] [dict get $verdict levels]]
    }
    return $found
}

proc node {name net {start {}}} {
    foreach entry [nodes $name $start] {
        if {[lindex $entry 0] eq $net} {
            return [lrange $entry 1 end]
        }
    }
    error "no node $net"
}

proc run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# threshold drop
test tdrop-1 {an inverter's output is strong} -body {
    node inverter Y
} -result {strong {}}

test tdrop-2 {a high through one NMOS is weak, and floating while the NMOS is off; it drives gates} -body {
    node nmos_pass n
} -result {flagged {{!D&!G floating} {D&!G floating} {D&G {weak high}}}}

test tdrop-3 {a transmission gate passes both levels strong} -body {
    lindex [node transmission n] 1
} -result {{!D&!G floating} {D&!G floating}}

test tdrop-4 {a PMOS that passes the high restores the GDI cell's node, the low through PMOS stays weak} -body {
    node restored X
} -result {flagged {{!A&!B {weak low}}}}

test tdrop-5 {a weak node that drives no gate is reported, not flagged} -body {
    node nand2 n1
} -result {reported {{!A&!B floating} {A&!B {weak high}}}}

test tdrop-6 {a cell that holds state is undecided without its stated start} -body {
    list [node latch HI] [node latch HI {HI 1 LO 0}] [node latch LO {HI 1 LO 0}]
} -result {{flagged {{power-up undecided}}} {strong {}} {strong {}}}

test tdrop-6b {a ring that does not settle from its start fails} -body {
    tdrop::judge [netlist::read [case ring.spice] ring] {n1 1 n2 1 n3 0}
} -returnCodes error -result {tdrop: ring does not settle in power-up within 20 rounds}

test tdrop-7 {a netlist without PININFO fails} -body {
    tdrop::judge [netlist::read [case no_pininfo.spice] no_pininfo]
} -returnCodes error -result {tdrop: no_pininfo has no PININFO, so its inputs are unknown}

test tdrop-8 {a start level other than 0 or 1 fails} -body {
    tdrop::start_levels {HI=2}
} -returnCodes error -result {tdrop: --start takes NET=0 or NET=1, not 'HI=2'}

# the command
test qa-1 {exit 0 when nothing is flagged} -body {
    run $qa_script [case inverter.spice]
} -result {0 {qa inverter: 1 nodes, 2 bulks, 0 flagged}}

test qa-2 {exit 1 when a node is flagged} -body {
    run $qa_script [case nmos_pass.spice]
} -result {1 {qa nmos_pass: 2 nodes, 3 bulks, 2 flagged}}

test qa-3 {--node limits the verdict to one node} -body {
    list [run $qa_script --node n1 [case nand2.spice]] [run $qa_script --node Y [case nand2.spice]]
} -result {{0 {qa nand2: 1 nodes, 0 bulks, 0 flagged}} {0 {qa nand2: 1 nodes, 0 bulks, 0 flagged}}}

test qa-4 {--node with a node the cell does not have fails} -body {
    run $qa_script --node nothing [case nand2.spice]
} -result {2 {qa: nand2 has no judged node nothing}}

test qa-5 {a missing netlist fails with exit 2} -body {
    lindex [run $qa_script [case absent.spice]] 0
} -result 2

test qa-6 {a garbled netlist fails with exit 2} -body {
    run $qa_script [case garbled.spice]
} -match glob -result {2 {qa: *garbled.spice line 4: sg13_lv_pmos XMP has 2 nodes, not drain, gate, source and bulk}}

test qa-7 {tdrop alone exits 2 on a missing netlist} -body {
    lindex [run $tdrop_script [case absent.spice]] 0
} -result 2

test qa-8 {the CSV rows of a cell} -body {
    set csv [file join [configure -tmpdir] restored.csv]
    run $qa_script --csv $csv [case restored.spice]
    set handle [open $csv]
    set text [read $handle]
    close $handle
    file delete $csv
    lrange [split [string trim $text] \n] 0 1
} -result {{restored,node,X,flagged,weak low in !A&!B,output,} restored,node,bn,strong,,,}

# the DC agreement
test agreement-1 {a node held within 10% of its rail under the load is full, just past is degraded} -body {
    list [agreement::verdict 1.2 1.081 1.2 1.2] [agreement::verdict 1.2 1.079 1.2 1.2] \
        [agreement::verdict 0.0 0.0 0.119 1.2] [agreement::verdict 0.0 0.0 0.121 1.2]
} -result {full degraded full degraded}

test agreement-2 {a node that follows the load to both rails is floating, to one of them is not} -body {
    list [agreement::verdict 0.5 0.1 1.1 1.2] [agreement::verdict 0.5 0.13 1.1 1.2] [agreement::verdict 0.5 0.1 1.07 1.2]
} -result {floating degraded degraded}

test agreement-3 {the expected ngspice verdict of each tdrop level} -body {
    lmap kind {strong {weak high} {weak low} floating undecided} {agreement::expected $kind}
} -result {full degraded degraded floating none}

test agreement-4 {a hierarchical schematic node is named as the extracted netlist names it} -body {
    list [agreement::extracted_name x1/n] [agreement::extracted_name X2/Sn]
} -result {x1_n x2_sn}

test agreement-5 {a node missing from the extracted netlist fails before any simulation} -body {
    agreement::run [dict create cell nmos_pass corner typ_1p20V_25C kit [file join $env(PDK_ROOT) ihp-sg13g2] \
        schematic [case nmos_pass.spice] extracted [case misnamed.spice] folder [file join [configure -tmpdir] misnamed] \
        out [file join [configure -tmpdir] misnamed.txt] start ""]
} -returnCodes error -result {agreement: nmos_pass: node n is n in the extracted netlist, which has no such net}

test agreement-6 {the hierarchical node is found in the extracted netlist} -body {
    set cell [netlist::read [case hierarchy_schematic.spice] hierarchy]
    set nets [string tolower [dict get [char::devices [case hierarchy.spice] hierarchy] nets]]
    lmap verdict [tdrop::judge $cell] {expr {[agreement::extracted_name [dict get $verdict node]] in $nets}}
} -result {1 1}

test agreement-7 {levels of a log} -body {
    agreement::read_levels [agreement::read_text [case levels_good.out]] 3
} -result {0 {n 0.60000} 1 {n -0.01000} 2 {n 1.21000}}

test agreement-8 {a garbled level fails} -body {
    agreement::read_levels [agreement::read_text [case levels_garbled.out]] 3
} -returnCodes error -result {agreement: garbled ngspice line: level 1 n nan}

test agreement-9 {a log cut short fails} -body {
    agreement::read_levels [agreement::read_text [case levels_truncated.out]] 3
} -returnCodes error -result {agreement: the ngspice log stops before its last line (crow8 done)}

test agreement-10 {a result file without its header fails} -body {
    agreement::read_result [case result_garbled.out]
} -returnCodes error -match glob -result {agreement: *result_garbled.out does not begin with the header of a result}

cleanupTests
