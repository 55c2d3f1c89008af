set directory [file dirname [file normalize [info script]]]
source [file join $directory adders.tcl]
foreach part {setup deck measure check} {
    source [file join $directory .. char $part.tcl]
}

namespace eval adders {
    # the arc held to the Liberty table: a row without weak nodes, one input switching, and the
    # others as stated; the bench's delay lies within this share of OpenSTA's
    variable arc_row fa28_1
    variable arc_transition {from 000 to 100 output S}
    variable arc_share 0.10

    # the row set beside its Liberty figure, and the row whose power is held to the hand sum
    variable history_row fa15_1
    variable power_row fa28_1
    variable power_factor 1.5
}

# one transition of a row, by its vectors and output
proc adders::find_transition {transitions label wanted} {
    foreach transition $transitions {
        if {[dict get $transition row] eq $label && [dict get $transition from] eq [dict get $wanted from]
                && [dict get $transition to] eq [dict get $wanted to] && [dict get $transition output] eq [dict get $wanted output]} {
            return $transition
        }
    }
    adders::fail "row $label has no transition of [dict get $wanted output] from [dict get $wanted from] to [dict get $wanted to]"
}

# OpenSTA's script for one arc of a cell: each output loaded as in the bench, the input's slew as
# the bench measured it at the pin, and the inputs that do not switch held by case analysis
proc adders::sta_script {liberty cell row transition held} {
    variable load
    variable loads_per_output
    set inputs [dict get $row inputs]
    set outputs [dict keys [dict get $row outputs]]
    set verilog {}
    lappend verilog "module arc ([join [concat $inputs $outputs] {, }]);"
    lappend verilog "  input [join $inputs {, }];" "  output [join $outputs {, }];"
    set pins {}
    foreach pin [concat $inputs $outputs] {
        lappend pins ".$pin\($pin\)"
    }
    lappend verilog "  $cell dut ([join $pins {, }]);"
    foreach pin $outputs {
        for {set i 0} {$i < $loads_per_output} {incr i} {
            lappend verilog "  $load [string tolower $pin]_$i (.A($pin), .Y());"
        }
    }
    lappend verilog endmodule
    set input [dict get $transition input]
    set position [lsearch -exact $inputs $input]
    set edge [expr {[string index [dict get $transition to] $position] ? "rise" : "fall"}]
    set lines {}
    lappend lines [list read_liberty [file normalize $liberty]]
    lappend lines "read_verilog \[file join \[file dirname \[info script\]\] arc.v\]"
    lappend lines "link_design arc"
    lappend lines "create_clock -name virtual -period 100"
    lappend lines "set_input_delay 0 -clock virtual \[all_inputs\]"
    lappend lines "set_output_delay 0 -clock virtual \[all_outputs\]"
    lappend lines "set_input_transition [format %.6g [expr {[dict get $transition slew] * 1e9}]] \[get_ports $input\]"
    if {$held} {
        foreach pin $inputs bit [split [dict get $transition to] ""] {
            if {$pin ne $input} {
                lappend lines "set_case_analysis $bit \[get_ports $pin\]"
            }
        }
    }
    lappend lines "set paths \[find_timing_paths -${edge}_from \[get_ports $input\] -[dict get $transition edge]_to \[get_ports [dict get $transition output]\] -path_delay max\]"
    lappend lines "foreach point \[get_property \[lindex \$paths 0\] points\] {"
    lappend lines "  puts \[list point \[get_full_name \[\$point pin\]\] \[\$point arrival\] \[\$point edge\]\]"
    lappend lines "}"
    lappend lines "puts {sta done}"
    return [list verilog "[join $verilog \n]\n" script "[join $lines \n]\n"]
}

# the arrival at the output port, in seconds, from OpenSTA's log
proc adders::read_sta {text output edge} {
    if {![regexp -line {^sta done$} $text]} {
        adders::fail "the OpenSTA log stops before its last line (sta done)"
    }
    set arrival {}
    foreach line [split $text \n] {
        if {![string match {point *} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4 || ![string is double -strict [lindex $line 2]]
                || [lindex $line 3] ni {^ v}} {
            adders::fail "garbled OpenSTA line: $line"
        }
        if {[lindex $line 1] eq $output} {
            if {[lindex $line 3] ne [expr {$edge eq "rise" ? "^" : "v"}]} {
                adders::fail "OpenSTA's path reaches $output with the other edge"
            }
            set arrival [lindex $line 2]
        }
    }
    if {$arrival eq {}} {
        adders::fail "OpenSTA gives no path to $output"
    }
    return $arrival
}

proc adders::run_sta {folder parts} {
    file mkdir $folder
    foreach {name key} {arc.v verilog sta.tcl script} {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle [dict get $parts $key]
        close $handle
    }
    set log [file join $folder sta.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $folder sta.tcl] > $log 2>@1} message]} {
        adders::fail "OpenSTA stopped ($message), see $log"
    }
    return [adders::read_text $log]
}

proc adders::within {measured reference share} {
    return [expr {abs($measured - $reference) <= $share * abs($reference)}]
}

proc adders::within_factor {measured reference factor} {
    if {$measured <= 0 || $reference <= 0} {
        adders::fail "a power of $measured W against $reference W cannot be compared"
    }
    return [expr {$measured <= $factor * $reference && $reference <= $factor * $measured}]
}

# the energy of the hand sum: each net's capacitance from the extracted wiring and from its devices
# at the operating point, averaged over the vectors, times the rises of the net over the walk
proc adders::switched_energy {nets capacitances levels walk vdd} {
    set rows {}
    set total 0.0
    foreach net $nets {
        set rises 0
        for {set k 1} {$k < [llength $walk]} {incr k} {
            set before [dict get $levels [lindex $walk [expr {$k - 1}]] $net]
            set after [dict get $levels [lindex $walk $k] $net]
            if {$before < $vdd / 2 && $after > $vdd / 2} {
                incr rises
            }
        }
        if {![dict exists $capacitances $net]} {
            adders::fail "no capacitance of net $net"
        }
        set capacitance [dict get $capacitances $net]
        set energy [expr {$capacitance * $rises * $vdd * $vdd}]
        lappend rows [list $net $capacitance $rises $energy]
        set total [expr {$total + $energy}]
    }
    return [list total $total rows $rows]
}

# the row's instances as the deck writes them: name, cell, and each port's net
proc adders::row_instances {label row mapped_ports netlist} {
    variable driver
    variable load
    variable loads_per_output
    set supply vdd_$label
    set driver_ports [adders::ports $netlist $driver]
    set load_ports [adders::ports $netlist $load]
    set instances {}
    foreach pin [dict get $row inputs] {
        set nets [dict create A [string tolower $pin] X [adders::net $pin $label] VDD $supply VSS 0]
        lappend instances [list x${label}_[string tolower $pin] $driver [adders::port_nets $driver_ports $nets] driver]
    }
    set cell [dict get $row cell]
    set nets [dict create VDD $supply VSS 0]
    foreach pin [concat [dict get $row inputs] [dict keys [dict get $row outputs]]] {
        dict set nets $pin [adders::net $pin $label]
    }
    lappend instances [list x$label $cell [adders::port_nets [adders::ports $netlist $cell] $nets] cell]
    foreach pin [dict keys [dict get $row outputs]] {
        for {set i 0} {$i < $loads_per_output} {incr i} {
            set nets [dict create A [adders::net $pin $label] Y [adders::net $pin $label]_$i VDD vload VSS 0]
            lappend instances [list x${label}_[string tolower $pin]_$i $load [adders::port_nets $load_ports $nets] load]
        }
    }
    return $instances
}

proc adders::port_nets {ports nets} {
    set map {}
    foreach port $ports {
        dict set map $port [dict get $nets $port]
    }
    return $map
}

# the hand sum of one row's power: its nets' capacitances times VDD squared times their rises over the
# walk, over the walk's time; ngspice gives the levels of each vector and the devices' capacitances
proc adders::hand_power {options} {
    variable rows
    variable stimulus_inputs
    variable vector_time
    set label [dict get $options row]
    set row [dict get $rows $label]
    set corner_name [dict get $options corner]
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set kit [char::kit [dict get $options kit]]
    set netlist [file normalize [dict get $options netlist]]
    set instances [adders::row_instances $label $row {} $netlist]

    # the nets that the row's supply charges: everything of its drivers and its cell, and the
    # inputs of the loads, but not the ideal sources' nets, the rails or the loads' outputs
    set charged {}
    set probes {}
    set parts {}
    foreach instance $instances {
        lassign $instance name cell ports role
        dict set parts $name [char::devices $netlist $cell]
        foreach net [dict get $parts $name nets] {
            set top [adders::top_net $name $ports $net]
            if {$top eq "0"} {
                continue
            }
            dict set probes $top 1
            if {$role ne "load" && $top ni [concat [string tolower $stimulus_inputs] vload vdd_$label 0]} {
                dict set charged $top 1
            }
        }
    }

    set lines [char::header "$label switched capacitance at $corner_name" $kit $corner $netlist]
    lappend lines "vvload vload 0 $vdd" "v$label vdd_$label 0 $vdd"
    foreach pin $stimulus_inputs {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 0"
    }
    foreach instance $instances {
        lassign $instance name cell ports
        lappend lines "$name [join [dict values $ports] { }] $cell"
    }
    lappend lines .control
    set count [expr {1 << [llength $stimulus_inputs]}]
    for {set vector 0} {$vector < $count} {incr vector} {
        foreach pin $stimulus_inputs bit [adders::bits $vector] {
            lappend lines "alter v[string tolower $pin] dc = [expr {$bit * $vdd}]"
        }
        lappend lines op
        foreach net [dict keys $probes] {
            lappend lines "echo \"level $vector $net \$&v($net)\""
        }
        foreach instance $instances {
            set name [lindex $instance 0]
            foreach device [dict get $parts $name devices] {
                set path "n.$name.[dict get $device name].n[dict get $device model]"
                foreach quantity {cgg cgsol cgdol cjs cjd} {
                    lappend lines "echo \"device $vector $name [dict get $device name] $quantity \$&@$path\[$quantity\]\""
                }
            }
        }
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    lassign [char::simulate [dict get $options folder] "[join $lines \n]\n" $kit] text
    if {![regexp -line {^crow8 done$} $text]} {
        adders::fail "ngspice stopped before the last operating point: [join [lrange [char::failures $text] 0 2] { / }]"
    }
    set levels {}
    foreach {- vector net value} [regexp -all -inline -line {^level (\d+) (\S+) (\S+)$} $text] {
        if {![string is double -strict $value]} {
            adders::fail "garbled level of $net in vector $vector: $value"
        }
        dict set levels $vector $net $value
    }
    set sums {}
    foreach {- vector name device quantity value} [regexp -all -inline -line {^device (\d+) (\S+) (\S+) (\S+) (\S+)$} $text] {
        if {![string is double -strict $value]} {
            adders::fail "garbled $quantity of $name.$device in vector $vector: $value"
        }
        set key "$name $device $quantity"
        dict set sums $key [expr {[adders::get_or_zero $sums $key] + $value / $count}]
    }
    for {set vector 0} {$vector < $count} {incr vector} {
        foreach net [dict keys $probes] {
            if {![dict exists $levels $vector $net]} {
                adders::fail "ngspice gave no level of $net in vector $vector"
            }
        }
    }

    set capacitances {}
    foreach instance $instances {
        lassign $instance name cell ports
        foreach capacitor [dict get $parts $name capacitors] {
            foreach end {first second} {
                set top [adders::top_net $name $ports [dict get $capacitor $end]]
                if {[dict exists $charged $top]} {
                    dict set capacitances $top [expr {[adders::get_or_zero $capacitances $top] + [dict get $capacitor value]}]
                }
            }
        }
        foreach device [dict get $parts $name devices] {
            set key "$name [dict get $device name]"
            foreach {terminal quantities} {gate {cgg cgsol cgdol} source {cjs cgsol} drain {cjd cgdol}} {
                set top [adders::top_net $name $ports [dict get $device $terminal]]
                if {![dict exists $charged $top]} {
                    continue
                }
                foreach quantity $quantities {
                    if {![dict exists $sums "$key $quantity"]} {
                        adders::fail "ngspice gave no $quantity of $name.[dict get $device name]"
                    }
                    dict set capacitances $top [expr {[adders::get_or_zero $capacitances $top] + abs([dict get $sums "$key $quantity"])}]
                }
            }
        }
    }
    set walk [adders::sequence]
    set energy [adders::switched_energy [lsort [dict keys $charged]] $capacitances $levels $walk $vdd]
    set span [expr {([llength $walk] - 1) * $vector_time}]
    return [dict merge $energy [dict create power [expr {[dict get $energy total] / $span}]]]
}

proc adders::get_or_zero {values key} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : 0.0}]
}

# a net of a cell's subcircuit as ngspice names it at the top: a port's net, or the instance's own
proc adders::top_net {instance ports net} {
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    return [string tolower $instance.$net]
}

proc adders::check {options} {
    variable rows
    variable arc_row
    variable arc_transition
    variable arc_share
    variable history_row
    variable power_row
    variable power_factor
    set corner_name [dict get $options corner]
    set vdd [dict get [char::corner $corner_name] vdd]
    set folder [dict get $options runs]
    set measured [adders::figures $folder $vdd]
    set transitions [dict get $measured transitions]
    set scratch [dict get $options folder]
    set failures 0
    set results {}

    set transition [adders::find_transition $transitions $arc_row $arc_transition]
    set row [dict get $rows $arc_row]
    set sta [adders::read_sta [adders::run_sta [file join $scratch arc] \
        [adders::sta_script [dict get $options liberty] [dict get $row cell] $row $transition 1]] \
        [dict get $transition output] [dict get $transition edge]]
    set bench [dict get $transition delay]
    set verdict [expr {[adders::within $bench $sta $arc_share] ? "pass" : "FAIL"}]
    puts [format "adders check %s %s from %s to %s (%s %s, %s slew %.1f ps): bench %.2f ps, OpenSTA %.2f ps, %+.1f%% (allowed %.0f%%) %s" \
        $arc_row [dict get $transition output] [dict get $transition from] [dict get $transition to] \
        [dict get $transition output] [dict get $transition edge] [dict get $transition input] \
        [expr {[dict get $transition slew] * 1e12}] [expr {$bench * 1e12}] [expr {$sta * 1e12}] \
        [expr {100.0 * ($bench - $sta) / $sta}] [expr {$arc_share * 100}] $verdict]
    if {$verdict eq "FAIL"} {
        incr failures
    }
    dict set results arc [dict create row $arc_row transition $transition bench $bench sta $sta verdict $verdict]

    set worst [adders::worst $transitions $history_row]
    set row [dict get $rows $history_row]
    set sta [adders::read_sta [adders::run_sta [file join $scratch history] \
        [adders::sta_script [dict get $options liberty] [dict get $row cell] $row $worst 0]] \
        [dict get $worst output] [dict get $worst edge]]
    set bench [dict get $worst delay]
    puts [format "adders check %s worst: %s %s from %s to %s (from %s, slew %.1f ps), bench %.2f ps, OpenSTA's greatest over the side states %.2f ps, %+.1f%% (reported, no limit)" \
        $history_row [dict get $worst output] [dict get $worst edge] [dict get $worst from] [dict get $worst to] \
        [dict get $worst input] [expr {[dict get $worst slew] * 1e12}] [expr {$bench * 1e12}] [expr {$sta * 1e12}] \
        [expr {100.0 * ($bench - $sta) / $sta}]]
    dict set results history [dict create row $history_row transition $worst bench $bench sta $sta]

    set hand [adders::hand_power [dict create row $power_row corner $corner_name kit [dict get $options kit] \
        netlist [file join $folder cells.spice] folder [file join $scratch power]]]
    set bench [dict get $measured figures $power_row power]
    set verdict [expr {[adders::within_factor $bench [dict get $hand power] $power_factor] ? "pass" : "FAIL"}]
    puts [format "adders check %s power: bench %.3f uW, hand sum %.3f uW over %d nets, ratio %.3f (allowed a factor of %.2f either way) %s" \
        $power_row [expr {$bench * 1e6}] [expr {[dict get $hand power] * 1e6}] [llength [dict get $hand rows]] \
        [expr {$bench / [dict get $hand power]}] $power_factor $verdict]
    if {$verdict eq "FAIL"} {
        incr failures
    }
    dict set results power [dict create row $power_row bench $bench hand [dict get $hand power] verdict $verdict]

    set handle [open [dict get $options out].part w]
    puts $handle $results
    close $handle
    file rename -force [dict get $options out].part [dict get $options out]
    if {$failures > 0} {
        adders::fail "$failures checks of the bench failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [adders::arguments $argv {corner kit runs liberty folder out}]
        foreach key {corner kit runs liberty folder out} {
            if {![dict exists $options $key]} {
                adders::fail "adders_check.tcl needs --$key"
            }
            dict set options $key [lindex [dict get $options $key] 0]
        }
        adders::check $options
    } message]} {
        puts stderr "adders: $message"
        exit 1
    }
}
