set carry_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {expression setup logic deck measure cells} {
    source [file join $carry_root char $part.tcl]
}

namespace eval carry {
    # a difference (OpenSTA less ngspice, over ngspice) beyond this share in % is a miss
    variable bar 10.0

    # times in seconds: the hold after each carry-in ramp, and the shortest ramp for a zero transition
    variable settle 5e-9
    variable shortest_ramp 1e-12

    # the last CO must end within this share of vdd from its rail
    variable settled 0.02

    variable capacitance_units {PF 1e-12 FF 1e-15}
    variable resistance_units {OHM 1.0 KOHM 1e3}
    variable header_keys {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *DIVIDER
        *DELIMITER *BUS_DELIMITER *T_UNIT *C_UNIT *R_UNIT *L_UNIT}
}

proc carry::fail {message} {
    return -code error -errorcode CARRY $message
}

proc carry::read_text {path} {
    if {[catch {open $path r} handle]} {
        carry::fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# spef identifiers: a backslash escapes the next character
proc carry::tokens {line} {
    return [regexp -all -inline {(?:\\.|[^\s\\])+} $line]
}

proc carry::unescape {text} {
    regsub -all {\\(.)} $text {\1} text
    return $text
}

# a node as {base suffix}, split at its last unescaped delimiter
proc carry::split_node {token delimiter} {
    set cut -1
    set length [string length $token]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $token $i]
        if {$character eq "\\"} {
            incr i
        } elseif {$character eq $delimiter} {
            set cut $i
        }
    }
    if {$cut < 0} {
        return [list $token ""]
    }
    return [list [string range $token 0 [expr {$cut - 1}]] [string range $token [expr {$cut + 1}] end]]
}

proc carry::spef_number {where text} {
    if {![string is double -strict $text]} {
        if {[string match *:*:* $text]} {
            carry::fail "$where: '$text' is a triplet, and only single values are read"
        }
        carry::fail "$where: '$text' is not a number"
    }
    return $text
}

# connection attributes after a name and direction: *C x y, *L value, *S rise fall, *D cell
proc carry::attributes {where words} {
    set found {}
    set i 0
    while {$i < [llength $words]} {
        set key [lindex $words $i]
        switch -- $key {
            *C - *S { set count 2 }
            *L - *D { set count 1 }
            default { carry::fail "$where: cannot read '$key'" }
        }
        set values [lrange $words [expr {$i + 1}] [expr {$i + $count}]]
        if {[llength $values] != $count} {
            carry::fail "$where: $key needs $count values"
        }
        if {$key ne "*D"} {
            foreach value $values {
                carry::spef_number $where $value
            }
        }
        dict set found $key $values
        incr i [expr {$count + 1}]
    }
    return $found
}

proc carry::scale {where units words} {
    lassign $words value unit
    if {[llength $words] != 2 || ![dict exists $units [string toupper $unit]]} {
        carry::fail "$where: cannot read the unit '[join $words { }]'"
    }
    return [expr {[carry::spef_number $where $value] * [dict get $units [string toupper $unit]]}]
}

# every line must be read; values come back in farads and ohms, with every name unescaped and mapped
proc carry::read_spef {path} {
    variable capacitance_units
    variable resistance_units
    variable header_keys
    set text [carry::read_text $path]
    set header {}
    set map {}
    set ports {}
    set raw {}
    set section header
    set net ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        set words [carry::tokens $line]
        set key [lindex $words 0]
        switch -- $key {
            *NAME_MAP { set section map; continue }
            *PORTS { set section ports; continue }
            *D_NET {
                if {$net ne ""} {
                    carry::fail "$where: a net starts before [dict get $raw $net name] ends"
                }
                if {[llength $words] != 3} {
                    carry::fail "$where: cannot read '$line'"
                }
                set net [dict size $raw]
                dict set raw $net [dict create name [lindex $words 1] \
                    total [carry::spef_number $where [lindex $words 2]] conn {} caps {} res {} line $number]
                set section net
                continue
            }
            *CONN - *CAP - *RES {
                if {$net eq ""} {
                    carry::fail "$where: $key outside a net"
                }
                set section [string tolower [string range $key 1 end]]
                continue
            }
            *END {
                if {$net eq ""} {
                    carry::fail "$where: *END outside a net"
                }
                set net ""
                set section end
                continue
            }
            *R_NET - *D_PNET - *R_PNET - *INDUC - *DEFINE - *PDEFINE - *POWER_NETS - *GROUND_NETS {
                carry::fail "$where: $key is not read"
            }
        }
        switch -- $section {
            header {
                if {$key ni $header_keys} {
                    carry::fail "$where: cannot read '$line'"
                }
                dict set header $key [lrange $words 1 end]
            }
            map {
                if {[llength $words] != 2 || ![regexp {^\*\d+$} $key]} {
                    carry::fail "$where: cannot read the name map entry '$line'"
                }
                dict set map $key [carry::unescape [lindex $words 1]]
            }
            ports {
                if {[llength $words] < 2 || [lindex $words 1] ni {I O B}} {
                    carry::fail "$where: cannot read the port '$line'"
                }
                carry::attributes $where [lrange $words 2 end]
                lappend ports [list [lindex $words 0] [lindex $words 1]]
            }
            conn {
                if {$key eq "*N"} {
                    if {[llength $words] < 2} {
                        carry::fail "$where: cannot read '$line'"
                    }
                    carry::attributes $where [lrange $words 2 end]
                    continue
                }
                if {$key ni {*P *I} || [llength $words] < 3 || [lindex $words 2] ni {I O B}} {
                    carry::fail "$where: cannot read the connection '$line'"
                }
                set facts [carry::attributes $where [lrange $words 3 end]]
                set cell [expr {[dict exists $facts *D] ? [lindex [dict get $facts *D] 0] : ""}]
                dict with raw $net {
                    lappend conn [list $key [lindex $words 1] [lindex $words 2] $cell]
                }
            }
            cap {
                switch [llength $words] {
                    3 { set entry [list [lindex $words 1] "" [carry::spef_number $where [lindex $words 2]]] }
                    4 { set entry [list [lindex $words 1] [lindex $words 2] [carry::spef_number $where [lindex $words 3]]] }
                    default { carry::fail "$where: cannot read the capacitance '$line'" }
                }
                dict with raw $net {
                    lappend caps $entry
                }
            }
            res {
                if {[llength $words] != 4} {
                    carry::fail "$where: cannot read the resistance '$line'"
                }
                dict with raw $net {
                    lappend res [list [lindex $words 1] [lindex $words 2] [carry::spef_number $where [lindex $words 3]]]
                }
            }
            default {
                carry::fail "$where: cannot read '$line'"
            }
        }
    }
    if {$net ne ""} {
        carry::fail "$path: net [dict get $raw $net name] has no *END"
    }
    foreach key {*SPEF *DESIGN *DELIMITER *C_UNIT *R_UNIT} {
        if {![dict exists $header $key]} {
            carry::fail "$path: the header has no $key"
        }
    }
    set delimiter [lindex [dict get $header *DELIMITER] 0]
    set divider [expr {[dict exists $header *DIVIDER] ? [lindex [dict get $header *DIVIDER] 0] : "/"}]
    set farads [carry::scale "$path *C_UNIT" $capacitance_units [dict get $header *C_UNIT]]
    set ohms [carry::scale "$path *R_UNIT" $resistance_units [dict get $header *R_UNIT]]
    set spef [dict create design [carry::unescape [string trim [lindex [dict get $header *DESIGN] 0] \"]] \
        divider $divider nets {} pins {} cells {} ports {}]

    # names of nets first, so that a node can tell a net's inner node from an instance's pin
    set names {}
    dict for {index facts} $raw {
        set name [carry::name $map [dict get $facts name] "$path line [dict get $facts line]"]
        if {[dict exists $names $name]} {
            carry::fail "$path: net $name is given twice"
        }
        dict set names $name $index
    }
    foreach port $ports {
        lassign $port name direction
        dict set spef ports [carry::name $map $name "$path *PORTS"] direction $direction
    }
    dict for {name index} $names {
        set facts [dict get $raw $index]
        set where "$path net $name"
        set nodes {}
        set conn {}
        foreach entry [dict get $facts conn] {
            lassign $entry kind token direction cell
            set node [carry::node $map $names $delimiter $token $where]
            if {($kind eq "*P") != ([lindex $node 0] eq "port")} {
                carry::fail "$where: '$token' is not a [expr {$kind eq {*P} ? {port} : {pin}}]"
            }
            lappend conn [list $node $direction $cell]
            lappend nodes $node
            if {$kind eq "*P"} {
                dict set spef ports [lindex $node 1] net $name
            } else {
                lassign $node - instance pin
                if {[dict exists $spef pins $instance $pin]} {
                    carry::fail "$where: pin $instance$divider$pin is on nets [dict get $spef pins $instance $pin] and $name"
                }
                dict set spef pins $instance $pin $name
                if {$cell ne ""} {
                    if {[dict exists $spef cells $instance] && [dict get $spef cells $instance] ne $cell} {
                        carry::fail "$where: instance $instance is a [dict get $spef cells $instance] and a $cell"
                    }
                    dict set spef cells $instance $cell
                }
            }
        }
        set own [list $nodes]
        set caps {}
        set sum 0.0
        foreach entry [dict get $facts caps] {
            lassign $entry first second value
            set sum [expr {$sum + $value}]
            set first [carry::node $map $names $delimiter $first $where]
            if {$second eq ""} {
                lappend caps [list $first [expr {$value * $farads}]]
                continue
            }
            set second [carry::node $map $names $delimiter $second $where]
            # a coupling capacitance goes to ground at this net's own node, as OpenSTA takes it
            set mine [list [carry::owned $first $name $nodes] [carry::owned $second $name $nodes]]
            if {$mine eq {1 0}} {
                lappend caps [list $first [expr {$value * $farads}]]
            } elseif {$mine eq {0 1}} {
                lappend caps [list $second [expr {$value * $farads}]]
            } else {
                carry::fail "$where: the coupling capacitance between [carry::label $first] and [carry::label $second] has [expr {$mine eq {1 1} ? {both ends} : {neither end}}] on this net"
            }
        }
        set res {}
        foreach entry [dict get $facts res] {
            lassign $entry first second value
            set first [carry::node $map $names $delimiter $first $where]
            set second [carry::node $map $names $delimiter $second $where]
            foreach node [list $first $second] {
                if {![carry::owned $node $name $nodes]} {
                    carry::fail "$where: the resistance between [carry::label $first] and [carry::label $second] leaves the net"
                }
            }
            lappend res [list $first $second [expr {$value * $ohms}]]
        }
        foreach entry $caps {
            if {![carry::owned [lindex $entry 0] $name $nodes]} {
                carry::fail "$where: the capacitance at [carry::label [lindex $entry 0]] is not on the net"
            }
        }
        set total [dict get $facts total]
        if {abs($sum - $total) > 1e-3 * abs($total) + 1e-9} {
            carry::fail "$where: its capacitances sum to $sum, not to its total $total"
        }
        dict set spef nets $name [dict create total [expr {$total * $farads}] conn $conn caps $caps res $res]
    }
    return $spef
}

proc carry::name {map token where} {
    if {[regexp {^\*\d+$} $token]} {
        if {![dict exists $map $token]} {
            carry::fail "$where: $token is not in the name map"
        }
        return [dict get $map $token]
    }
    if {[string match {\**} $token]} {
        carry::fail "$where: cannot read the name '$token'"
    }
    return [carry::unescape $token]
}

# a node: {port NAME}, {pin INSTANCE PIN} or {inner NET INDEX}
proc carry::node {map names delimiter token where} {
    lassign [carry::split_node $token $delimiter] base suffix
    set base [carry::name $map $base $where]
    if {$suffix eq ""} {
        return [list port $base]
    }
    set suffix [carry::unescape $suffix]
    if {[dict exists $names $base] && [string is digit -strict $suffix]} {
        return [list inner $base $suffix]
    }
    return [list pin $base $suffix]
}

proc carry::owned {node net pins} {
    if {[lindex $node 0] eq "inner"} {
        return [expr {[lindex $node 1] eq $net}]
    }
    return [expr {$node in $pins}]
}

proc carry::label {node} {
    switch [lindex $node 0] {
        port { return [lindex $node 1] }
        pin { return "[lindex $node 1]/[lindex $node 2]" }
        inner { return "[lindex $node 1]:[lindex $node 2]" }
    }
}

# wire capacitance of a net in farads: every capacitance of its section, couplings to ground
proc carry::wire_capacitance {spef net} {
    set sum 0.0
    foreach entry [dict get [carry::net $spef $net] caps] {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    return $sum
}

proc carry::net {spef name} {
    if {![dict exists $spef nets $name]} {
        carry::fail "the SPEF has no net $name"
    }
    return [dict get $spef nets $name]
}

proc carry::net_of {spef instance pin} {
    if {![dict exists $spef pins $instance $pin]} {
        carry::fail "the SPEF has no net on $instance/$pin"
    }
    return [dict get $spef pins $instance $pin]
}

proc carry::port_net {spef port} {
    if {![dict exists $spef ports $port net]} {
        carry::fail "the SPEF has no net on the port $port"
    }
    return [dict get $spef ports $port net]
}

proc carry::cell_of {spef instance} {
    if {![dict exists $spef cells $instance]} {
        carry::fail "the SPEF names no cell for $instance"
    }
    return [dict get $spef cells $instance]
}

proc carry::describe {name} {
    if {[catch {char::describe $char::cells $name} cell]} {
        carry::fail $cell
    }
    return $cell
}

# a cell of one input and one output, and whether it inverts
proc carry::stage {name} {
    set cell [carry::describe $name]
    set inputs [char::pins $cell input]
    set outputs [char::pins $cell output]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        return {}
    }
    set function [expression::parse [dict get $cell pins [lindex $outputs 0] function]]
    set low [expression::evaluate $function [list [lindex $inputs 0] 0]]
    set high [expression::evaluate $function [list [lindex $inputs 0] 1]]
    if {$low == $high} {
        return {}
    }
    return [list [lindex $inputs 0] [lindex $outputs 0] $low]
}

# the one way from a net to a target pin or port through cells of one input and one output, as the
# list of pins passed (inputs and outputs of those cells)
proc carry::hop {spef net target {depth 0}} {
    set routes {}
    foreach entry [dict get [carry::net $spef $net] conn] {
        lassign $entry node direction
        if {$node eq $target} {
            return {}
        }
    }
    if {$depth >= 4} {
        carry::fail "no way from net $net to [carry::label $target] within four buffers"
    }
    foreach entry [dict get [carry::net $spef $net] conn] {
        lassign $entry node direction
        if {[lindex $node 0] ne "pin" || $direction ne "I"} {
            continue
        }
        lassign $node - instance pin
        set stage [carry::stage [carry::cell_of $spef $instance]]
        if {$stage eq "" || [lindex $stage 0] ne $pin} {
            continue
        }
        set output [list pin $instance [lindex $stage 1]]
        if {[catch {carry::hop $spef [carry::net_of $spef $instance [lindex $stage 1]] $target [expr {$depth + 1}]} rest]} {
            continue
        }
        lappend routes [concat [list $node $output] $rest]
    }
    if {[llength $routes] == 0} {
        carry::fail "no way from net $net to [carry::label $target]"
    }
    if {[llength $routes] > 1} {
        carry::fail "[llength $routes] ways from net $net to [carry::label $target]"
    }
    return [lindex $routes 0]
}

# the driver of an input pin back to a port, through cells of one input and one output:
# {port inverted cells}
proc carry::source {spef instance pin} {
    set inverted 0
    set cells {}
    for {set depth 0} {$depth < 5} {incr depth} {
        set net [carry::net_of $spef $instance $pin]
        set drivers {}
        foreach entry [dict get [carry::net $spef $net] conn] {
            lassign $entry node direction
            if {([lindex $node 0] eq "port" && $direction eq "I") || ([lindex $node 0] eq "pin" && $direction eq "O")} {
                lappend drivers $node
            }
        }
        if {[llength $drivers] != 1} {
            carry::fail "net $net has [llength $drivers] drivers"
        }
        set driver [lindex $drivers 0]
        if {[lindex $driver 0] eq "port"} {
            return [list [lindex $driver 1] $inverted $cells]
        }
        set instance [lindex $driver 1]
        set stage [carry::stage [carry::cell_of $spef $instance]]
        if {$stage eq "" || [lindex $stage 1] ne [lindex $driver 2]} {
            carry::fail "net $net is driven by $instance, which is not a buffer or an inverter"
        }
        set inverted [expr {$inverted ^ [lindex $stage 2]}]
        lappend cells $instance
        set pin [lindex $stage 0]
    }
    carry::fail "no port within five buffers of net $net"
}

# the carry path of an adder and its side inputs
proc carry::trace {spef options} {
    set prefix [dict get $options bits]
    set bits {}
    while {[dict exists $spef cells $prefix[llength $bits]]} {
        lappend bits $prefix[llength $bits]
    }
    if {[llength $bits] == 0} {
        carry::fail "the SPEF has no instance ${prefix}0"
    }
    set carry_in [dict get $options carry_in]
    if {![dict exists $spef ports $carry_in direction] || [dict get $spef ports $carry_in direction] ne "I"} {
        carry::fail "the SPEF has no input port $carry_in"
    }
    set path [list [list port $carry_in]]
    set net [carry::port_net $spef $carry_in]
    set a_level [dict get $options a_level]
    set sides {}
    set index 0
    foreach bit $bits {
        set target [list pin $bit CI]
        set path [concat $path [carry::hop $spef $net $target] [list $target [list pin $bit CO]]]
        set net [carry::net_of $spef $bit CO]
        foreach {pin bus level} [list A [dict get $options a] $a_level B [dict get $options b] [expr {!$a_level}]] {
            lassign [carry::source $spef $bit $pin] port inverted cells
            if {$port ne "$bus\[$index\]"} {
                carry::fail "$bit/$pin comes from the port $port, not from $bus\[$index\]"
            }
            dict set sides $port [dict create level [expr {$level ^ $inverted}] pin $bit/$pin pin_level $level cells $cells]
        }
        incr index
    }
    set carry_out [dict get $options carry_out]
    if {![dict exists $spef ports $carry_out direction] || [dict get $spef ports $carry_out direction] ne "O"} {
        carry::fail "the SPEF has no output port $carry_out"
    }
    set tail [carry::hop $spef $net [list port $carry_out]]
    return [dict create bits $bits path $path tail $tail sides $sides]
}

# levels of the path's nodes before and after an edge of the carry-in (0 to 1 for rise)
proc carry::levels {spef trace edge} {
    set levels {}
    set side_levels {}
    dict for {port facts} [dict get $trace sides] {
        dict set side_levels {*}[split [dict get $facts pin] /] [dict get $facts pin_level]
    }
    foreach {phase start} [list before [expr {$edge eq "rise" ? 0 : 1}] after [expr {$edge eq "rise" ? 1 : 0}]] {
        set level $start
        set previous ""
        foreach node [dict get $trace path] {
            if {[lindex $node 0] eq "pin"} {
                lassign $node - instance pin
                set cell [carry::describe [carry::cell_of $spef $instance]]
                if {[dict get $cell pins $pin direction] eq "output"} {
                    set values [list [lindex $previous 2] $level]
                    if {[dict exists $side_levels $instance]} {
                        set values [dict merge [dict get $side_levels $instance] $values]
                    }
                    set level [expression::evaluate [expression::parse [dict get $cell pins $pin function]] $values]
                }
            }
            dict set levels $node $phase $level
            set previous $node
        }
    }
    set last [lindex [dict get $trace path] end]
    if {[dict get $levels $last before] == [dict get $levels $last after]} {
        carry::fail "the side inputs hold [carry::label $last] at [dict get $levels $last after] on a $edge edge of the carry-in"
    }
    return $levels
}

# sdc lines of the ports: driving cell, input transition and load, in ns and pF as the Liberty units
proc carry::read_sdc {path} {
    set text [carry::read_text $path]
    set sdc [dict create drive {} transition {} load {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set command [lindex [split $line] 0]
        if {$command ni {set_driving_cell set_input_transition set_load}} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*?)\s*\[get_ports\s+(\{[^\}]*\}|\S+)\]$} $line -> command words ports]} {
            carry::fail "$path line $number: cannot read '$line'"
        }
        set ports [string trim $ports "{}"]
        set words [split [regsub -all {\s+} $words " "]]
        switch -- $command {
            set_driving_cell {
                set facts {rise 0.0 fall 0.0}
                foreach {key value} $words {
                    switch -- $key {
                        -lib_cell { dict set facts cell $value }
                        -pin { dict set facts pin [string trim $value "{}"] }
                        -input_transition_rise { dict set facts rise [carry::sdc_number $path $number $value] }
                        -input_transition_fall { dict set facts fall [carry::sdc_number $path $number $value] }
                        default { carry::fail "$path line $number: '$key' of set_driving_cell is not read" }
                    }
                }
                if {![dict exists $facts cell] || ![dict exists $facts pin]} {
                    carry::fail "$path line $number: set_driving_cell names no -lib_cell and -pin"
                }
                foreach port $ports {
                    dict set sdc drive $port $facts
                }
            }
            set_input_transition {
                set edges {rise fall}
                set value ""
                foreach word $words {
                    switch -- $word {
                        -rise { set edges rise }
                        -fall { set edges fall }
                        -min - -max { carry::fail "$path line $number: '$word' of set_input_transition is not read" }
                        default { set value [carry::sdc_number $path $number $word] }
                    }
                }
                foreach port $ports {
                    foreach edge $edges {
                        dict set sdc transition $port $edge $value
                    }
                }
            }
            set_load {
                set value ""
                foreach word $words {
                    switch -- $word {
                        -pin_load {}
                        default { set value [carry::sdc_number $path $number $word] }
                    }
                }
                foreach port $ports {
                    dict set sdc load $port $value
                }
            }
        }
    }
    return $sdc
}

proc carry::sdc_number {path number text} {
    if {![string is double -strict $text]} {
        carry::fail "$path line $number: '$text' is not a number"
    }
    return $text
}

# pin capacitance in pF of one pin of one cell, the larger of rise and fall
proc carry::liberty_capacitance {path cell pin} {
    set text [carry::read_text $path]
    set body [carry::group $text cell $cell $path]
    set body [carry::group $body pin $pin "$path cell $cell"]
    set values {}
    foreach key {capacitance rise_capacitance fall_capacitance} {
        if {[regexp "\\m$key\\s*:\\s*(\[^;\\s\]+)\\s*;" $body -> value]} {
            lappend values [carry::sdc_number $path "of $cell/$pin $key" $value]
        }
    }
    if {[llength $values] == 0} {
        carry::fail "$path gives $cell/$pin no capacitance"
    }
    return [tcl::mathfunc::max {*}$values]
}

# the first and last index in text of the body of a group, its braces included
proc carry::group_span {text kind name where} {
    if {![regexp -indices "\\m$kind\\s*\\(\\s*\"?[string map {\[ \\\[ \] \\\]} $name]\"?\\s*\\)\\s*\\\{" $text found]} {
        carry::fail "$where has no $kind $name"
    }
    set depth 0
    for {set i [lindex $found 1]} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list [lindex $found 1] $i]
                }
            }
        }
    }
    carry::fail "$where: $kind $name is not closed"
}

proc carry::group {text kind name where} {
    return [string range $text {*}[carry::group_span $text $kind $name $where]]
}

# spice node names, lower case and unique
proc carry::spice_name {node} {
    set prefix [dict get {port p pin i inner w} [lindex $node 0]]
    return [string tolower [regsub -all {[^A-Za-z0-9_]} "${prefix}_[join [lrange $node 1 end] _]" _]]
}

# the instances and nets of the deck: the path's cells, the side inputs' buffers and every cell on a
# net of the path; every net that touches one of them, as routed
proc carry::deck_parts {spef trace} {
    set path [concat [dict get $trace path] [dict get $trace tail]]
    set path_nets {}
    foreach node $path {
        set net [expr {[lindex $node 0] eq "port" ? [carry::port_net $spef [lindex $node 1]] : [carry::net_of $spef {*}[lrange $node 1 2]]}]
        if {$net ni $path_nets} {
            lappend path_nets $net
        }
    }
    set instances {}
    foreach node [dict get $trace path] {
        if {[lindex $node 0] eq "pin" && [lindex $node 1] ni $instances} {
            lappend instances [lindex $node 1]
        }
    }
    dict for {port facts} [dict get $trace sides] {
        foreach instance [dict get $facts cells] {
            if {$instance ni $instances} {
                lappend instances $instance
            }
        }
    }
    foreach net $path_nets {
        foreach entry [dict get [carry::net $spef $net] conn] {
            lassign $entry node
            if {[lindex $node 0] eq "pin" && [lindex $node 1] ni $instances} {
                lappend instances [lindex $node 1]
            }
        }
    }
    set nets {}
    foreach instance $instances {
        dict for {pin net} [dict get $spef pins $instance] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [dict create instances $instances nets $nets path_nets $path_nets]
}

# every node of a net joined to the others by its resistances
proc carry::check_joined {spef net} {
    set facts [carry::net $spef $net]
    set nodes {}
    foreach entry [dict get $facts conn] {
        lappend nodes [lindex $entry 0]
    }
    foreach entry [dict get $facts caps] {
        lappend nodes [lindex $entry 0]
    }
    foreach entry [dict get $facts res] {
        lappend nodes [lindex $entry 0] [lindex $entry 1]
    }
    set nodes [lsort -unique $nodes]
    set reached [list [lindex $nodes 0]]
    set grown 1
    while {$grown} {
        set grown 0
        foreach entry [dict get $facts res] {
            lassign $entry first second
            if {($first in $reached) != ($second in $reached)} {
                lappend reached [expr {$first in $reached ? $second : $first}]
                set grown 1
            }
        }
    }
    foreach node $nodes {
        if {$node ni $reached} {
            carry::fail "net $net: [carry::label $node] is not joined to [carry::label [lindex $nodes 0]] by its resistances"
        }
    }
}

proc carry::ramp {transition} {
    variable shortest_ramp
    return [expr {max($shortest_ramp, [char::ramp $transition] * 1e-9)}]
}

# one spice name for one thing
proc carry::claim {used_name name what} {
    upvar 1 $used_name used
    if {[dict exists $used $name] && [dict get $used $name] ne $what} {
        carry::fail "the spice name $name stands for both [dict get $used $name] and $what"
    }
    dict set used $name $what
    return $name
}

proc carry::connections {ports map} {
    set connections {}
    foreach port $ports {
        switch -- $port {
            VDD { lappend connections vdd }
            VSS { lappend connections vss }
            default {
                if {![dict exists $map $port]} {
                    carry::fail "no node for the port $port"
                }
                lappend connections [dict get $map $port]
            }
        }
    }
    return [join $connections { }]
}

proc carry::deck {spef sdc trace options} {
    variable settle
    set corner [char::corner [dict get $options corner]]
    set vdd [dict get $corner vdd]
    set parts [carry::deck_parts $spef $trace]
    set instances [dict get $parts instances]
    set carry_in [dict get $options carry_in]
    set sides [dict get $trace sides]
    set used {}

    # cells and their netlists
    set cells {}
    foreach instance $instances {
        dict set cells [carry::cell_of $spef $instance] {}
    }
    set drive {}
    if {[dict exists $sdc drive $carry_in]} {
        set drive [dict get $sdc drive $carry_in]
        dict set cells [dict get $drive cell] {}
    }
    set netlists {}
    foreach cell [lsort [dict keys $cells]] {
        set netlist [file normalize [file join [dict get $options cells] $cell.spice]]
        if {![file readable $netlist]} {
            carry::fail "no extracted netlist $netlist"
        }
        if {[catch {char::ports $netlist $cell} ports]} {
            carry::fail $ports
        }
        dict set cells $cell $ports
        lappend netlists $netlist
    }
    set lines [char::header "carry path of [dict get $options adder] at [dict get $options corner]" \
        [dict get $options kit] $corner [lindex $netlists 0]]
    foreach netlist [lrange $netlists 1 end] {
        lappend lines ".include \"$netlist\""
    }
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"

    # carry-in: the sdc's driving cell from a ramp of its input transition, or the sdc's ramp at the port
    set port_node [carry::claim used [carry::spice_name [list port $carry_in]] $carry_in]
    set transition {rise 0.0 fall 0.0}
    lappend lines "* carry-in"
    if {$drive ne ""} {
        set stage [carry::stage [dict get $drive cell]]
        if {$stage eq "" || [lindex $stage 1] ne [dict get $drive pin]} {
            carry::fail "the driving cell [dict get $drive cell]/[dict get $drive pin] of $carry_in is not a buffer or an inverter"
        }
        set map [list [lindex $stage 0] drive [lindex $stage 1] $port_node]
        lappend lines "xdrive [carry::connections [dict get $cells [dict get $drive cell]] $map] [dict get $drive cell]"
        lappend lines "vdrive drive 0 pwl(0 0 1 0)"
        set inverted [lindex $stage 2]
        set transition [list rise [dict get $drive rise] fall [dict get $drive fall]]
        set source drive
    } else {
        lappend lines "vdrive $port_node 0 pwl(0 0 1 0)"
        set inverted 0
        set source $port_node
    }
    if {[dict exists $sdc transition $carry_in]} {
        if {$drive ne ""} {
            carry::fail "the SDC gives $carry_in both a driving cell and an input transition"
        }
        set transition [dict merge $transition [dict get $sdc transition $carry_in]]
    }

    # side inputs at their ports
    lappend lines "* side inputs"
    dict for {port facts} $sides {
        set node [carry::claim used [carry::spice_name [list port $port]] $port]
        lappend lines "vside_$node $node 0 [char::number [expr {[dict get $facts level] * $vdd}]]"
    }

    # instances
    lappend lines "* instances"
    foreach instance $instances {
        set cell [carry::cell_of $spef $instance]
        set map {}
        dict for {pin net} [dict get $spef pins $instance] {
            dict set map $pin [carry::claim used [carry::spice_name [list pin $instance $pin]] $instance/$pin]
        }
        set name [carry::claim used [regsub -all {[^a-z0-9_]} "x_[string tolower $instance]" _] "instance $instance"]
        lappend lines "$name [carry::connections [dict get $cells $cell] $map] $cell"
    }

    # routed nets, couplings to ground
    set resistors 0
    set capacitors 0
    foreach net [dict get $parts nets] {
        carry::check_joined $spef $net
        set facts [carry::net $spef $net]
        lappend lines "* net $net"
        foreach entry [dict get $facts res] {
            lassign $entry first second value
            set names {}
            foreach node [list $first $second] {
                lappend names [carry::claim used [carry::spice_name $node] [carry::label $node]]
            }
            lappend lines "r[incr resistors] [join $names { }] [char::number $value]"
        }
        foreach entry [dict get $facts caps] {
            lassign $entry node value
            set name [carry::claim used [carry::spice_name $node] [carry::label $node]]
            if {$value > 0} {
                lappend lines "c[incr capacitors] $name 0 [char::number $value]"
            }
        }
        foreach entry [dict get $facts conn] {
            lassign $entry node direction
            set name [carry::claim used [carry::spice_name $node] [carry::label $node]]
            switch -- [lindex $node 0] {
                port {
                    set port [lindex $node 1]
                    if {$direction eq "O"} {
                        if {[dict exists $sdc load $port] && [dict get $sdc load $port] > 0} {
                            lappend lines "c[incr capacitors] $name 0 [char::number [expr {[dict get $sdc load $port] * 1e-12}]]"
                        }
                    } elseif {$port ne $carry_in && ![dict exists $sides $port]} {
                        carry::fail "net $net comes from the port $port, which the run holds at no level"
                    }
                }
                pin {
                    lassign $node - instance pin
                    if {$instance in $instances} {
                        continue
                    }
                    if {$direction ne "I"} {
                        carry::fail "net $net is driven by $instance/$pin, a cell outside the deck"
                    }
                    set value [carry::liberty_capacitance [dict get $options liberty] [carry::cell_of $spef $instance] $pin]
                    lappend lines "c[incr capacitors] $name 0 [char::number [expr {$value * 1e-12}]]"
                }
            }
        }
    }

    # two transients, each from its own operating point
    lappend lines [char::transient_options $vdd] .control
    set path [dict get $trace path]
    set half [char::number [expr {0.5 * $vdd}]]
    foreach edge {rise fall} {
        set levels [carry::levels $spef $trace $edge]
        set from [expr {(($edge eq "rise" ? 0 : 1) ^ $inverted) * $vdd}]
        set to [expr {$vdd - $from}]
        set start $char::ramp_start
        set ramp [carry::ramp [dict get $transition [expr {$from == 0 ? "rise" : "fall"}]]]
        set stop [expr {$start + $ramp + $settle}]
        lappend lines "alter @vdrive\[pwl\] = \[ [char::pwl [list 0 $from $start $from [expr {$start + $ramp}] $to 1 $to]] \]"
        lappend lines "tran [char::number [expr {$char::step_limit / 10}]] [char::number $stop] 0 [char::number $char::step_limit]"
        lappend lines "meas tran tdrive when v($source)=$half [expr {$from == 0 ? "rise" : "fall"}]=1"
        set fields {}
        set index 0
        foreach node $path {
            set direction [expr {[dict get $levels $node after] ? "rise" : "fall"}]
            lappend lines "meas tran t$index when v([carry::spice_name $node])=$half $direction=last"
            lappend fields "node $edge $index \$&t$index"
            incr index
        }
        lappend lines "let points = length(time)"
        lappend lines "let largest = vecmax(time\[1,points-1\] - time\[0,points-2\])"
        lappend lines "let vend = v([carry::spice_name [lindex $path end]])\[points-1\]"
        lappend lines "echo \"edge $edge drive \$&tdrive step \$&largest vend \$&vend\""
        foreach field $fields {
            lappend lines "echo \"$field\""
        }
        lappend lines "destroy all"
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return [dict create text "[join $lines \n]\n" parts $parts vdd $vdd]
}

# the ngspice log: per edge the driver's input, every path node and the run's checks
proc carry::read_log {text count} {
    set failed [char::failures $text]
    if {[llength $failed] > 0} {
        carry::fail "ngspice failed: [join [lrange $failed 0 4] { / }]"
    }
    if {![regexp -line {^crow8 done$} $text]} {
        carry::fail "the ngspice log stops before its last line (crow8 done)"
    }
    set figures {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            edge {
                lassign $words - edge drive_key drive step_key step vend_key vend
                if {[llength $words] != 8 || $edge ni {rise fall} || "$drive_key $step_key $vend_key" ne "drive step vend"
                        || ![string is double -strict $drive] || ![string is double -strict $step] || ![string is double -strict $vend]} {
                    carry::fail "garbled ngspice line: $line"
                }
                if {[dict exists $figures $edge drive]} {
                    carry::fail "ngspice gave the $edge edge twice"
                }
                dict set figures $edge drive $drive
                dict set figures $edge step $step
                dict set figures $edge vend $vend
            }
            node {
                lassign $words - edge index value
                if {[llength $words] != 4 || $edge ni {rise fall} || ![string is digit -strict $index]
                        || $index >= $count || ![string is double -strict $value]} {
                    carry::fail "garbled ngspice line: $line"
                }
                if {[dict exists $figures $edge nodes $index]} {
                    carry::fail "ngspice gave node $index of the $edge edge twice"
                }
                dict set figures $edge nodes $index $value
            }
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $figures $edge drive]} {
            carry::fail "ngspice gave no figures for the $edge edge"
        }
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $figures $edge nodes $index]} {
                carry::fail "ngspice gave no time for node $index on the $edge edge"
            }
        }
    }
    return $figures
}

proc carry::sta_script {spef trace options nets} {
    set lines {}
    lappend lines [list read_liberty [file normalize [dict get $options liberty]]]
    lappend lines [list read_verilog [file normalize [file join [dict get $options results] 6_final.v]]]
    lappend lines [list link_design [dict get $spef design]]
    lappend lines [list read_sdc [file normalize [file join [dict get $options results] 6_final.sdc]]]
    lappend lines [list read_spef [file normalize [file join [dict get $options results] 6_final.spef]]]
    dict for {port facts} [dict get $trace sides] {
        lappend lines "set_case_analysis [dict get $facts level] \[[list get_ports $port]\]"
    }
    set last [lindex [dict get $trace path] end]
    foreach edge {rise fall} {
        lappend lines "set paths \[find_timing_paths -${edge}_from \[[list get_ports [dict get $options carry_in]]\] -through \[[list get_pins [lindex $last 1]/[lindex $last 2]]\] -to \[[list get_ports [dict get $options carry_out]]\] -path_delay max\]"
        lappend lines "if {\[llength \$paths\] > 0} {"
        lappend lines "  foreach point \[get_property \[lindex \$paths 0\] points\] {"
        lappend lines "    puts \[list point $edge \[get_full_name \[\$point pin\]\] \[\$point arrival\] \[\$point edge\]\]"
        lappend lines "  }"
        lappend lines "}"
    }
    foreach net $nets {
        lappend lines "sta::redirect_string_begin"
        lappend lines "report_net -digits 8 [list $net]"
        lappend lines "if {\[regexp {Wire capacitance: (\\S+)} \[sta::redirect_string_end\] -> value\]} {"
        lappend lines "  puts \[list capacitance [list $net] \$value\]"
        lappend lines "}"
    }
    lappend lines "puts {sta done}"
    return "[join $lines \n]\n"
}

# the arrivals of each edge's path in seconds, and the wire capacitance of each net in farads
proc carry::read_sta {text path nets} {
    if {![regexp -line {^sta done$} $text]} {
        carry::fail "the OpenSTA log stops before its last line (sta done)"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[string match {point *} $line]} {
            if {[catch {llength $line} count] || $count != 5} {
                carry::fail "garbled OpenSTA line: $line"
            }
            lassign $line - edge pin arrival direction
            if {$edge ni {rise fall} || ![string is double -strict $arrival] || $direction ni {^ v}} {
                carry::fail "garbled OpenSTA line: $line"
            }
            dict lappend figures $edge [list $pin $arrival $direction]
        } elseif {[string match {capacitance *} $line]} {
            # report_net gives a range, least to greatest, where the corners' values differ
            set number {[0-9.]+(?:[eE][-+]?[0-9]+)?}
            if {[catch {llength $line} count] || $count != 3
                    || ![regexp "^($number)(?:-($number))?\$" [lindex $line 2] -> least greatest]} {
                carry::fail "garbled OpenSTA line: $line"
            }
            set value [expr {$greatest eq "" ? $least : max($least, $greatest)}]
            dict set figures capacitance [lindex $line 1] [expr {$value * 1e-12}]
        }
    }
    foreach net $nets {
        if {![dict exists $figures capacitance $net]} {
            carry::fail "OpenSTA gives no wire capacitance of net $net"
        }
    }
    set names {}
    foreach node $path {
        lappend names [expr {[lindex $node 0] eq "port" ? [lindex $node 1] : "[lindex $node 1]/[lindex $node 2]"}]
    }
    foreach edge {rise fall} {
        if {![dict exists $figures $edge]} {
            carry::fail "OpenSTA gives no path for the $edge edge of [lindex $names 0] through [lindex $names end]"
        }
        set points [lrange [dict get $figures $edge] 0 [expr {[llength $names] - 1}]]
        set found {}
        foreach point $points {
            lappend found [lindex $point 0]
        }
        if {$found ne $names} {
            carry::fail "OpenSTA's $edge path runs [join $found { }], not [join $names { }]"
        }
        dict set figures $edge $points
    }
    return $figures
}

proc carry::run_sta {folder script} {
    file mkdir $folder
    set handle [open [file join $folder sta.tcl] w]
    puts -nonewline $handle $script
    close $handle
    set log [file join $folder sta.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $folder sta.tcl] > $log 2>@1} message]} {
        carry::fail "OpenSTA stopped ($message), see $log"
    }
    return [carry::read_text $log]
}

# each path net's wire capacitance as read here and as OpenSTA reads it, within 0.1%
proc carry::check_capacitances {spef theirs nets} {
    set figures {}
    foreach net $nets {
        set mine [carry::wire_capacitance $spef $net]
        if {![dict exists $theirs $net]} {
            carry::fail "OpenSTA gives no wire capacitance of net $net"
        }
        set value [dict get $theirs $net]
        if {abs($mine - $value) > 1e-3 * abs($value) + 1e-21} {
            carry::fail [format "net %s: %.6g fF from the SPEF here, %.6g fF in OpenSTA" $net [expr {$mine * 1e15}] [expr {$value * 1e15}]]
        }
        lappend figures [list $net $mine $value]
    }
    return $figures
}

# OpenSTA less ngspice, over ngspice, in %; over the bar either way is a miss
proc carry::verdict {ngspice sta} {
    variable bar
    foreach {name value} [list ngspice $ngspice OpenSTA $sta] {
        if {![string is double -strict $value] || $value <= 0} {
            carry::fail "no $name delay ('$value')"
        }
    }
    set difference [expr {100.0 * ($sta - $ngspice) / $ngspice}]
    return [list $difference [expr {abs($difference) > $bar}]]
}

proc carry::line {result edge} {
    variable bar
    set facts [dict get $result edges $edge]
    set text [format "carry path %s %s %s: ngspice %.3f ns, OpenSTA %.3f ns, difference %+.1f%%" \
        [dict get $result adder] [dict get $result corner] $edge \
        [expr {[dict get $facts ngspice] * 1e9}] [expr {[dict get $facts sta] * 1e9}] [dict get $facts difference]]
    if {[dict get $facts miss]} {
        return "$text MISS (over [format %g $bar]%)"
    }
    return "$text (within [format %g $bar]%)"
}

# a command line of the carry scripts: every known option once, --a-level 1 unless given
proc carry::options {arguments {known {adder bits carry-in a b carry-out a-level corner kit cells results liberty folder out}}} {
    set options {a_level 1}
    foreach {key value} $arguments {
        if {![regexp {^--([a-z-]+)$} $key -> name] || $name ni $known} {
            carry::fail "unknown option '$key' (options: --[join $known { --}])"
        }
        dict set options [string map {- _} $name] $value
    }
    foreach name $known {
        if {![dict exists $options [string map {- _} $name]]} {
            carry::fail "option --$name is missing"
        }
    }
    if {[dict get $options a_level] ni {0 1}} {
        carry::fail "--a-level must be 0 or 1"
    }
    return $options
}

proc carry::run {options} {
    variable settled
    set results [dict get $options results]
    set spef [carry::read_spef [file join $results 6_final.spef]]
    set sdc [carry::read_sdc [file join $results 6_final.sdc]]
    char::corner [dict get $options corner]
    dict set options kit [char::kit [dict get $options kit]]
    set trace [carry::trace $spef $options]
    set deck [carry::deck $spef $sdc $trace $options]
    set folder [dict get $options folder]
    file mkdir $folder
    set path [dict get $trace path]
    set path_nets [dict get $deck parts path_nets]

    # OpenSTA on the same netlist, parasitics and corner
    set sta [carry::read_sta [carry::run_sta $folder [carry::sta_script $spef $trace $options $path_nets]] $path $path_nets]

    # ngspice
    if {[catch {char::simulate $folder [dict get $deck text] [dict get $options kit]} outcome]} {
        carry::fail $outcome
    }
    lassign $outcome text seconds
    set spice [carry::read_log $text [llength $path]]
    set vdd [dict get $deck vdd]

    set result [dict create adder [dict get $options adder] corner [dict get $options corner] \
        bits [dict get $trace bits] carry_in [dict get $options carry_in] a_level [dict get $options a_level] \
        last [carry::label [lindex $path end]] seconds $seconds \
        sides [dict get $trace sides] instances [dict get $deck parts instances] nets [dict get $deck parts nets]]
    foreach edge {rise fall} {
        set times [dict get $spice $edge nodes]
        if {[dict get $spice $edge step] > $char::step_limit * (1 + 1e-6)} {
            carry::fail [format "the %s edge took a time step of %.3g ps" $edge [expr {[dict get $spice $edge step] * 1e12}]]
        }
        set levels [carry::levels $spef $trace $edge]
        set rail [expr {[dict get $levels [lindex $path end] after] * $vdd}]
        if {abs([dict get $spice $edge vend] - $rail) > $settled * $vdd} {
            carry::fail [format "%s ends the %s edge at %.3g V, not within %g%% of %s V" \
                [carry::label [lindex $path end]] $edge [dict get $spice $edge vend] [expr {$settled * 100}] $rail]
        }
        set ngspice [expr {[dict get $times [expr {[llength $path] - 1}]] - [dict get $times 0]}]

        # OpenSTA puts the driving cell's delay on the edge from the port to its load, so the port's
        # own time is the arrival at that load, as report_checks prints it
        set points [dict get $sta $edge]
        set port_time [lindex $points 1 1]
        set end_time [lindex $points end 1]
        set delay [expr {$end_time - $port_time}]
        lassign [carry::verdict $ngspice $delay] difference miss
        set arrivals {}
        set index 0
        foreach node $path point $points {
            lappend arrivals [list [carry::label $node] \
                [expr {[dict get $times $index] - [dict get $times 0]}] [expr {[lindex $point 1] - $port_time}]]
            incr index
        }
        dict set result edges $edge [dict create ngspice $ngspice sta $delay difference $difference miss $miss \
            ngspice_drive [expr {[dict get $times 0] - [dict get $spice $edge drive]}] \
            sta_drive [expr {$port_time - [lindex $points 0 1]}] \
            ngspice_wire [expr {[dict get $times 1] - [dict get $times 0]}] \
            direction [expr {[dict get $levels [lindex $path end] after] ? "rise" : "fall"}] arrivals $arrivals]
    }

    dict set result capacitances [carry::check_capacitances $spef [dict get $sta capacitance] $path_nets]
    char::write_dict [dict get $options out] $result
    foreach edge {rise fall} {
        puts [carry::line $result $edge]
    }
}

# a result dict of one of the carry scripts, with its keys and each edge's keys present
proc carry::read_checked {path what keys edge_keys} {
    if {![file exists $path]} {
        carry::fail "missing $what $path"
    }
    set result [carry::read_text $path]
    if {[catch {dict size $result}]} {
        carry::fail "garbled $what $path"
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            carry::fail "$what $path has no $key"
        }
    }
    foreach edge {rise fall} {
        foreach key $edge_keys {
            if {![dict exists $result edges $edge $key]} {
                carry::fail "$what $path has no $key for the $edge edge"
            }
        }
    }
    return $result
}

proc carry::read_result {path} {
    return [carry::read_checked $path "carry path result" {adder corner bits carry_in a_level last edges} \
        {ngspice sta difference miss}]
}

# the comparison lines of stored results, and a count of misses
proc carry::show {paths} {
    if {[llength $paths] == 0} {
        carry::fail "no carry path results to show"
    }
    set misses 0
    set count 0
    foreach path $paths {
        set result [carry::read_result $path]
        foreach edge {rise fall} {
            puts [carry::line $result $edge]
            incr count
            incr misses [dict get $result edges $edge miss]
        }
    }
    puts "carry path misses: $misses of $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            run { carry::run [carry::options [lrange $argv 1 end]] }
            show { carry::show [lrange $argv 1 end] }
            default { carry::fail "usage: carry_path.tcl run --option value ... | show RESULT ..." }
        }
    } message]} {
        puts stderr "carry_path: $message"
        exit 1
    }
}
