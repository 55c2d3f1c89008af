package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root qa agreement.tcl]
source [file join $root qa bodytie.tcl]
set qa_script [file join $root qa qa.tcl]
set tdrop_script [file join $root qa tdrop.tcl]
set cases [file join $root tests cases qa]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_cdl [file join $kit cdl sg13g2_stdcell.cdl]
set kit_spice [file join $kit spice sg13g2_stdcell.spice]
set kit_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]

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
} -returnCodes error -result {tdrop: no_pininfo has no port directions: give its PININFO or its Liberty file with --liberty}

test tdrop-8 {a start level other than 0 or 1 fails} -body {
    tdrop::start_levels {HI=2}
} -returnCodes error -result {tdrop: --start takes NET=0 or NET=1, not 'HI=2'}

# the command
test qa-1 {exit 0 when nothing is flagged} -body {
    run $qa_script [case inverter.spice]
} -result {0 {qa inverter: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 0 resistors, 0 capacitors}}

test qa-2 {exit 1 when a node is flagged} -body {
    run $qa_script [case nmos_pass.spice]
} -result {1 {qa nmos_pass: 2 nodes, 3 bulks, 2 flagged; 3 MOS, 0 ties, 0 resistors, 0 capacitors}}

test qa-3 {--node limits the verdict to one node} -body {
    list [run $qa_script --node n1 [case nand2.spice]] [run $qa_script --node Y [case nand2.spice]]
} -result {{0 {qa nand2: 1 nodes, 0 bulks, 0 flagged; 4 MOS, 0 ties, 0 resistors, 0 capacitors}} {0 {qa nand2: 1 nodes, 0 bulks, 0 flagged; 4 MOS, 0 ties, 0 resistors, 0 capacitors}}}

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

# port directions
test ports-1 {a PININFO without a direction for a port fails and names the port} -body {
    run $qa_script [case port_missing.spice]
} -match glob -result {2 {qa: *port_missing.spice: port Y of port_missing has no direction in its PININFO}}

test ports-2 {a PININFO entry for a port that the .subckt line lacks fails} -body {
    run $qa_script [case port_extra.spice]
} -match glob -result {2 {qa: *port_extra.spice line 3: the PININFO gives a direction to Z, which is not a port of port_extra}}

test ports-3 {an output marked as an input fails, because the cell drives it} -body {
    run $qa_script [case port_as_input.spice]
} -result {2 {tdrop: port Z of port_as_input is marked as an input, but in !A&Z conducting devices join it to VSS at 0, so the cell drives it}}

test ports-3b {an output that meets the rails only across its stacks' inner nodes, marked as an input, fails} -body {
    run $qa_script [case stack_as_input.spice]
} -result {2 {tdrop: port Z of stack_as_input is marked as an input, but in !A&!EN&!EN_B&!Z conducting devices join it to VDD at 1, so the cell drives it}}

test ports-3c {two inputs that meet across an inner node are a fight there, not a port error} -body {
    lindex [node inputs_meet m] 1
} -match glob -result {*{!D0&D1&S0&S1 fight}*}

test ports-4 {a port given a direction twice fails, whatever its case} -body {
    run $qa_script [case port_twice.spice]
} -match glob -result {2 {qa: *port_twice.spice line 3: the PININFO gives port A of port_twice a direction twice}}

test ports-5 {a signal port marked inout fails} -body {
    run $qa_script [case port_inout.spice]
} -result {2 {tdrop: port Y of port_inout is marked inout, and the QA kit judges a signal port as an input or an output}}

test ports-6 {a cell with inputs and no output fails} -body {
    run $qa_script [case no_output.spice]
} -result {2 {tdrop: no_output has inputs and no output, so nothing that it drives would be judged}}

test ports-7 {the ports of a Liberty entry give the directions} -body {
    run $qa_script --liberty [case buffer.lib] [case buffer.spice]
} -result {0 {qa buffer: 2 nodes, 4 bulks, 0 flagged; 4 MOS, 0 ties, 0 resistors, 0 capacitors}}

test ports-8 {a PININFO that disagrees with the Liberty entry fails} -body {
    run $qa_script --liberty [case buffer.lib] [case port_as_input.spice]
} -match glob -result {2 {qa: port Z of port_as_input is an input in its PININFO and an output in *buffer.lib}}

test ports-9 {a Liberty pin that the netlist lacks fails} -body {
    run $qa_script --liberty [case buffer.lib] [case buffer_extra.spice]
} -match glob -result {2 {qa: pin EN of buffer_extra in *buffer.lib is not a port of its netlist}}

test ports-10 {a cell missing from the Liberty file fails} -body {
    run $qa_script --liberty [case buffer.lib] [case inverter.spice]
} -match glob -result {2 {qa: *buffer.lib has no cell inverter}}

test ports-11 {a garbled or missing Liberty file fails} -body {
    list [run $qa_script --liberty [case garbled.lib] [case buffer.spice]] \
        [run $qa_script --liberty [case absent.lib] [case buffer.spice]]
} -match glob -result {{2 {qa: *garbled.lib:4: the file ends inside a statement}} {2 {qa: *absent.lib: no such file}}}

# names without case
test case-1 {lower-case rails and ports and a mixed-case inner net give the upper-case verdicts} -body {
    set upper [nodes buffer]
    set lower [nodes buffer_case]
    list [expr {[string tolower $upper] eq [string tolower $lower]}] $lower
} -result {1 {{x strong {}} {Mid strong {}}}}

test case-2 {the bulks of a cell with lower-case rails are tied, each net spelled as its first use} -body {
    lmap verdict [bodytie::judge [netlist::read [case buffer_case.spice] buffer_case]] {dict get $verdict reason}
} -result {{bulk on vdd, which reaches vdd} {bulk on vss, which reaches vss} {bulk on vdd, which reaches vdd} {bulk on vss, which reaches vss}}

test case-3 {the command takes the cell, the node and a start in any case} -body {
    list [run $qa_script --cell BUFFER_CASE --node MID [case buffer_case.spice]] \
        [lindex [run $qa_script --start hi=1 --start lo=0 [case latch.spice]] 0]
} -result {{0 {qa Buffer_Case: 1 nodes, 0 bulks, 0 flagged; 4 MOS, 0 ties, 0 resistors, 0 capacitors}} 0}

# every element line
test elements-1 {a series resistor on the output is a wire, so the output stays strong} -body {
    list [nodes series_resistor] [run $qa_script [case series_resistor.spice]]
} -result {{{Y strong {}}} {0 {qa series_resistor: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 1 resistor, 0 capacitors}}}

test elements-1b {a resistor of the kit on the input is a wire} -body {
    list [nodes kit_resistor] [run $qa_script [case kit_resistor.spice]]
} -result {{{Y strong {}}} {0 {qa kit_resistor: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 1 resistor, 0 capacitors}}}

test elements-2 {a capacitor is counted and changes no verdict} -body {
    list [nodes capacitor] [run $qa_script [case capacitor.spice]]
} -result {{{Y strong {}}} {0 {qa capacitor: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 0 resistors, 1 capacitor}}}

test elements-2b {a capacitor of the kit is counted and changes no verdict} -body {
    list [nodes kit_capacitor] [run $qa_script [case kit_capacitor.spice]]
} -result {{{Y strong {}}} {0 {qa kit_capacitor: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 0 resistors, 1 capacitor}}}

test elements-3 {a diode fails with its line, counted across a continued line} -body {
    run $qa_script [case diode.spice]
} -match glob -result {2 {qa: *diode.spice line 8: D1 is a diode, which the QA kit cannot account for}}

test elements-4 {a call of a subcircuit that is not a kit device fails with its line} -body {
    run $qa_script [case unknown_call.spice]
} -match glob -result {2 {qa: *unknown_call.spice line 8: X1 calls helper, which the QA kit cannot account for}}

test elements-5 {a source fails with its line} -body {
    run $qa_script [case source.spice]
} -match glob -result {2 {qa: *source.spice line 6: V1 is a voltage source, which the QA kit cannot account for}}

test elements-6 {an include inside the subcircuit fails} -body {
    run $qa_script [case include.spice]
} -match glob -result {2 {qa: *include.spice line 5: .include inside the subcircuit include, which the QA kit does not read}}

test elements-6b {a parameter line inside the subcircuit adds no element and is passed over} -body {
    run $qa_script [case param.spice]
} -result {0 {qa param: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 0 resistors, 0 capacitors}}

test elements-7 {a resistor that joins two ports fails} -body {
    run $qa_script [case ports_joined.spice]
} -match glob -result {2 {qa: *ports_joined.spice: resistors of ports_joined join A and Y, which the QA kit cannot judge apart}}

test elements-8 {a node held by an NMOS diode alone is weak low, and the PMOS it turns on drives a strong high} -body {
    list [node diode_tie HI] [node diode_tie n]
} -result {{strong {}} {flagged {{power-up {weak low}}}}}

# fights
test fight-1 {a node that one path pulls high and another low is a fight, flagged on an output} -body {
    list [node fight Y] [run $qa_script [case fight.spice]]
} -result {{flagged {{!A&B fight} {A&!B floating}}} {1 {qa fight: 1 nodes, 2 bulks, 1 flagged; 2 MOS, 0 ties, 0 resistors, 0 capacitors}}}

# cases found by probing the reader
test probe-1 {a resistor from a rail to a net of a channel is a load that stops the run} -body {
    run $qa_script [case resistor_load.spice]
} -match glob -result {2 {qa: *resistor_load.spice: resistors of resistor_load join n to VDD, a resistive load that switch-level levels cannot judge}}

test probe-2 {a tie that lands on an output or on an inner node stops the run} -body {
    list [run $qa_script [case tie_on_output.spice]] [run $qa_script [case tie_on_node.spice]]
} -match glob -result {{2 {qa: *tie_on_output.spice line 6: tie XT1 joins Y, a net of a channel or a gate}} {2 {qa: *tie_on_node.spice line 10: tie XT2 joins n, a net of a channel or a gate}}}

test probe-3 {a conducting device from rail to rail stops the run} -body {
    run $qa_script [case rail_short.spice]
} -result {2 {tdrop: XMX of rail_short joins VDD to VSS in A, a short across the rails}}

test probe-4 {a device with m=0 stops the run} -body {
    run $qa_script [case m_zero.spice]
} -match glob -result {2 {qa: *m_zero.spice line 4: XMP has m=0, so it stands for no device}}

test probe-5 {inputs that meet through two devices are a fight on the node between, flagged though it drives no gate} -body {
    list [lindex [node inputs_in_series m] 0] [run $qa_script [case inputs_in_series.spice]]
} -result {flagged {1 {qa inputs_in_series: 2 nodes, 4 bulks, 1 flagged; 4 MOS, 0 ties, 0 resistors, 0 capacitors}}}

test probe-6 {a stated start on a cell with inputs stops the run} -body {
    run $qa_script --start s=1 --start sb=0 [case latch_inputs.spice]
} -result {2 {tdrop: latch_inputs has inputs, and a stated start judges only the power-up state, which would leave every input vector unjudged}}

test probe-7 {a PMOS that pulls up against an NMOS diode is a fight, and the diode alone leaves a weak low} -body {
    node diode_load n
} -result {flagged {{!A fight} {A {weak low}}}}

test probe-8 {a PARAMS: list on the .subckt line and a comment inside a continued line are read as ngspice reads them} -body {
    list [run $qa_script [case params_line.spice]] [run $qa_script [case comment_continuation.spice]]
} -result {{0 {qa params_line: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 0 resistors, 0 capacitors}} {0 {qa comment_continuation: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 0 resistors, 0 capacitors}}}

test probe-9 {a second definition of the cell stops the run} -body {
    run $qa_script [case second_definition.spice]
} -match glob -result {2 {qa: *second_definition.spice line 7: a second definition of second_definition}}

# three-state outputs and the kit's netlists
test kit-1 {the kit's three-state buffer passes with Z off by design where TE_B holds} -body {
    set result [run $qa_script --cell sg13g2_ebufn_2 --liberty $kit_liberty $kit_cdl]
    set cell [netlist::apply_liberty [netlist::read $kit_cdl sg13g2_ebufn_2] $kit_liberty]
    set z [lindex [tdrop::judge $cell] 0]
    list $result [tdrop::describe $cell $z]
} -result {{0 {qa sg13g2_ebufn_2: 5 nodes, 8 bulks, 0 flagged; 8 MOS, 0 ties, 0 resistors, 0 capacitors}} {node sg13g2_ebufn_2 Z: three-state, off by design in !A&TE_B, A&TE_B; drives the output port}}

test kit-2 {the same cell with its three-state condition inverted is flagged} -body {
    list [run $qa_script --cell sg13g2_ebufn_2 --three-state Z=TE_B $kit_cdl] \
        [run $qa_script --cell sg13g2_ebufn_2 --three-state Z=!TE_B $kit_cdl]
} -result {{0 {qa sg13g2_ebufn_2: 5 nodes, 8 bulks, 0 flagged; 8 MOS, 0 ties, 0 resistors, 0 capacitors}} {1 {qa sg13g2_ebufn_2: 5 nodes, 8 bulks, 1 flagged; 8 MOS, 0 ties, 0 resistors, 0 capacitors}}}

test kit-3 {a three-state condition on an unknown input or a non-output fails} -body {
    list [run $qa_script --cell sg13g2_ebufn_2 --three-state Z=EN $kit_cdl] \
        [run $qa_script --cell sg13g2_ebufn_2 --three-state A=TE_B $kit_cdl] \
        [run $qa_script --cell sg13g2_ebufn_2 --three-state Z $kit_cdl]
} -result {{2 {tdrop: the three-state condition 'EN' uses EN, which is not an input}} {2 {tdrop: sg13g2_ebufn_2 has a three-state condition on A, which is not an output}} {2 {qa: --three-state takes PIN=EXPR, not 'Z'}}}

test kit-4 {a kit cell from the plain SPICE with --liberty gives the verdicts of its CDL} -body {
    set same {}
    foreach name {sg13g2_a21oi_1 sg13g2_ebufn_2 sg13g2_mux2_1} {
        set forms {}
        foreach path [list $kit_cdl $kit_spice] {
            set cell [netlist::apply_liberty [netlist::read $path $name] $kit_liberty]
            lappend forms [lmap verdict [tdrop::judge $cell] {dict remove $verdict gates}] \
                [lmap verdict [bodytie::judge $cell] {dict get $verdict verdict}]
        }
        lappend same [expr {[lrange $forms 0 1] eq [lrange $forms 2 3]}]
    }
    list $same [run $qa_script --cell sg13g2_a21oi_1 --liberty $kit_liberty $kit_spice]
} -result {{1 1 1} {0 {qa sg13g2_a21oi_1: 3 nodes, 6 bulks, 0 flagged; 6 MOS, 0 ties, 0 resistors, 0 capacitors}}}

test kit-5 {the kit's plain SPICE without --liberty has no directions} -body {
    run $qa_script --cell sg13g2_inv_1 $kit_spice
} -result {2 {tdrop: sg13g2_inv_1 has no port directions: give its PININFO or its Liberty file with --liberty}}

# a listed miss: the kit's tie holds net1 one threshold above VSS through the diode MN0 by design,
# and net1 drives only MP0, which it turns fully on, and MN0's own gate; tdrop flags it as a weak
# low that drives gates, because it does not tell a PMOS gate from an NMOS gate
test kit-miss-1 {the diode-held node of the kit's tie is flagged, a listed miss} -body {
    set cell [netlist::read $kit_cdl sg13g2_tiehi]
    lmap verdict [tdrop::judge $cell] {list [dict get $verdict node] [dict get $verdict verdict]}
} -result {{L_HI strong} {net1 flagged} {net2 strong} {net3 strong}}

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

test agreement-11 {a level that a failed op left empty fails} -body {
    agreement::read_levels [agreement::read_text [case levels_empty.out]] 3
} -returnCodes error -result {agreement: garbled ngspice line: level 1 n }

# the deck of one operating point per case
proc deck {cases {order {A Y n1 VDD VSS}} {start {}}} {
    set text [agreement::deck cell probe.spice typ_1p20V_25C kit $order $cases $start]
    set lines [split [string trim $text] \n]
    set first [lsearch $lines {xdut *}]
    set control [lsearch $lines .control]
    return [list [lrange $lines $first $control-1] [lrange $lines $control+1 end]]
}

test agreement-deck-1 {one probe, with a load towards each rail on every port but the inputs and supplies} -body {
    lindex [deck {{{A 0} Y none}}] 0
} -result {{xdut a y n1 vdd vss cell_probe} {vvdd vdd 0 1.2} {vvss vss 0 0} {vpin_a a 0 0} {vload_down_y load_down_y 0 0} {vload_up_y load_up_y 0 0} {bload_down_y y 0 i = v(load_down_y) * 1e-08 * 0.5 * (1 + tanh(v(y) / 0.02))} {bload_up_y vdd y i = v(load_up_y) * 1e-08 * 0.5 * (1 - tanh((v(y) - 1.2) / 0.02))} {vload_down_n1 load_down_n1 0 0} {vload_up_n1 load_up_n1 0 0} {bload_down_n1 n1 0 i = v(load_down_n1) * 1e-08 * 0.5 * (1 + tanh(v(n1) / 0.02))} {bload_up_n1 vdd n1 i = v(load_up_n1) * 1e-08 * 0.5 * (1 - tanh((v(n1) - 1.2) / 0.02))}}

test agreement-deck-2 {each case sets the inputs and its own load for its op, and the levels are echoed after the last} -body {
    lindex [deck {{{A 1} n1 down} {{A 0} Y none}}] 1
} -result {{alter vpin_a dc = 1.2} {alter vload_down_n1 dc = 1} op {set level0 = "$&v(n1)"} {destroy all} {alter vload_down_n1 dc = 0} {alter vpin_a dc = 0.0} op {set level1 = "$&v(y)"} {destroy all} {echo "level 0 n1 $level0"} {echo "level 1 Y $level1"} {echo "crow8 done"} quit .endc .end}

test agreement-deck-3 {a deck of one case solves the same circuit as the deck of all} -body {
    expr {[lindex [deck {{{A 1} n1 up}}] 0] eq [lindex [deck {{{A 1} n1 up} {{A 0} Y down} {{A 0} Y none}}] 0]}
} -result 1

test agreement-deck-4 {the start state is a nodeset of the circuit, which every op starts from} -body {
    lsearch -all -inline [lindex [deck {{{} HI none} {{} LO up}} {HI LO VDD VSS} {HI 1 LO 0}] 0] .nodeset*
} -result {{.nodeset v(hi)=1.2} {.nodeset v(lo)=0.0}}

test agreement-deck-5 {a case that leaves out an input fails} -body {
    deck {{{A 0} Y none} {{} Y down}}
} -returnCodes error -result {agreement: case 1 of cell sets the inputs '', where case 0 sets 'a'}

test agreement-deck-6 {an input level other than 0 or 1 fails} -body {
    deck {{{A 0.5} Y none}}
} -returnCodes error -result {agreement: case 0 of cell sets A to '0.5', not 0 or 1}

test agreement-deck-7 {a load direction other than none, down or up fails} -body {
    deck {{{A 0} Y sideways}}
} -returnCodes error -result {agreement: case 0 of cell has the load direction 'sideways', not none, down or up}

test agreement-deck-8 {a node that is no output or inner net of the probe fails} -body {
    list [catch {deck {{{A 0} A none}}} message] $message [catch {deck {{{A 0} n9 none}}} message] $message
} -result {1 {agreement: case 0 of cell loads A, which is no output or inner net of cell_probe} 1 {agreement: case 0 of cell loads n9, which is no output or inner net of cell_probe}}

test agreement-deck-9 {a case that is not a vector, a node and a direction fails} -body {
    deck {{{A 0} Y}}
} -returnCodes error -result {agreement: case 0 of cell is not a vector, a node and a load direction: {A 0} Y}

test agreement-deck-10 {a net named as the control of a load fails} -body {
    deck {{{A 0} Y none}} {A Y load_down_y VDD VSS}
} -returnCodes error -result {agreement: cell has a net load_down_y, which the deck keeps for the control of a load}

# one ngspice run of every case against a run of each case alone, on the netlist that signoff
# extracted, which make builds before the tests
set built_schematic [file join $root build netlist crow8_buf_1.spice]
set built_extracted [file join $root build extracted crow8_buf_1.spice]

test agreement-run-1 {every level of crow8_buf_1 in one run equals the level of its case run alone} -setup {
    foreach path [list $built_schematic $built_extracted] {
        if {![file isfile $path]} {
            error "no $path: make test builds it"
        }
    }
    set options [dict create cell crow8_buf_1 corner typ_1p20V_25C kit [file join $env(PDK_ROOT) ihp-sg13g2] \
        schematic $built_schematic extracted $built_extracted folder [file join [configure -tmpdir] batched] \
        out [file join [configure -tmpdir] batched.txt] start ""]
} -body {
    agreement::run $options
    set batched {}
    foreach row [agreement::read_result [dict get $options out]] {
        lappend batched {*}[lrange $row 4 6]
    }
    set plan [agreement::plan [dict replace $options folder [file join [configure -tmpdir] alone]]]
    set alone {}
    set index 0
    foreach case [dict get $plan cases] {
        set deck [agreement::deck crow8_buf_1 [dict get $plan probe] typ_1p20V_25C [dict get $plan kit] [dict get $plan order] \
            [list $case] [dict get $plan start]]
        lassign [char::simulate [file join [configure -tmpdir] alone case$index] $deck [dict get $plan kit]] text
        lappend alone [format %.5f [dict get [agreement::read_levels $text 1] 0 [lindex $case 1]]]
        incr index
    }
    set differing {}
    foreach one $batched other $alone {
        if {$one ne $other} {
            lappend differing [list $one $other]
        }
    }
    list [llength $batched] [llength $alone] $differing
} -cleanup {
    file delete -force [file join [configure -tmpdir] batched] [file join [configure -tmpdir] batched.txt] \
        [file join [configure -tmpdir] alone]
} -output "agreement crow8_buf_1 typ_1p20V_25C: 4 of 4 node levels agree\n" -result {12 12 {}}

cleanupTests
