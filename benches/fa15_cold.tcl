source [file join [file dirname [info script]] .. flow libertyfile.tcl]
source [file join [file dirname [info script]] .. char logic.tcl]
source [file join [file dirname [info script]] adders.tcl]

namespace eval cold {
    # parsed Liberty files by path, so that a run reads each once
    variable parsed {}

    variable cell crow8_fa15_1
    variable liberty lib/crow8_slow_1p08V_125C.lib

    # each edge starts from the operating point of the vector before it, with a straight ramp of
    # slew / 0.6 from rail to rail (the Liberty file's own input); slew in ns, load on S in pF
    variable arcs {
        ci_s_rise {pin CI edge rise side {A 0 B 0} slew 0.04 load 0.0005 probe {x sn}}
        ci_s_rise_loaded {pin CI edge rise side {A 0 B 0} slew 0.15 load 0.01}
        a_s_fall {pin A edge fall side {B 0 CI 0} slew 0.04 load 0.0005 probe x}
        a_s_rise {pin A edge rise side {B 0 CI 0} slew 0.04 load 0.0005}
        b_s_fall {pin B edge fall side {A 0 CI 0} slew 0.04 load 0.0005}
        b_s_rise {pin B edge rise side {A 0 CI 0} slew 0.04 load 0.0005}
    }
    variable output S
    variable co_load 0.0005
    variable edge_time 1e-9

    # an inner node named in an arc's probe is read this long after the input's 50% point
    variable probe_time 2e-9

    # signoff's bar on a table entry: 5% or 2 ps, whichever is wider
    variable bar_share 0.05
    variable bar_ps 2.0

    # the fa15 adder of block/adders4.v under its SDC: the driving cell on every input port, launch
    # after the clock edge, capture before the next one, the load on every output port and a wire on
    # every net; seconds and farads
    variable prefix fa15_
    # input ports with their widths, in the order of a vector's words
    variable inputs {fa15_a 4 fa15_b 4 fa15_carry_in 1}
    variable outputs {fa15_sum[0] fa15_sum[1] fa15_sum[2] fa15_sum[3] fa15_carry_out}
    variable driver crow8_buf_1
    variable period 4.5e-9
    variable input_delay 0.4e-9
    variable output_delay 0.4e-9
    variable port_load 5e-15
    variable wire 1e-15
    variable source_ramp 50e-12
    variable step_limit 10e-12

    # carry ripple both ways through all four bits, generate and kill, then random vectors
    # {a b carry_in}, with the seed fixed
    variable directed {
        {15 0 0} {15 0 1} {15 0 0} {0 15 1} {0 15 0} {1 15 0} {0 15 0} {15 15 0} {0 0 0}
        {0 0 1} {15 15 1} {0 0 1} {14 1 1} {14 1 0} {7 8 1} {5 10 1} {10 5 0}
    }
    variable random_count 24
    variable seed 20261
}

proc cold::fail {message} {
    return -code error -errorcode {COLD} $message
}

proc cold::number {value} {
    return [format %.6g $value]
}

# every vector of the adder as {a b carry_in}
proc cold::vectors {} {
    variable directed
    variable random_count
    variable seed
    set vectors $directed
    set state $seed
    for {set index 0} {$index < $random_count} {incr index} {
        set vector {}
        foreach width {4 4 1} {
            set state [expr {(1103515245 * $state + 12345) % 2147483648}]
            lappend vector [expr {($state >> 16) % (1 << $width)}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# the adder's outputs for a vector, in the order of cold::outputs
proc cold::expected {vector} {
    lassign $vector a b carry
    set total [expr {$a + $b + $carry}]
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($total >> $bit) & 1}]
    }
    lappend bits [expr {($total >> 4) & 1}]
    return $bits
}

proc cold::spice_node {net} {
    return [regsub -all {\[(\d+)\]} $net {_\1}]
}

# the instances of the block's netlist whose names start with the prefix, as {master name pins}
proc cold::instances {path prefix} {
    set found {}
    set text [adders::read_text $path]
    foreach line [split $text \n] {
        if {![regexp {^\s*(crow8_\w+)\s+(\w+)\s*\((.*)\);\s*$} $line -> master name body]} {
            continue
        }
        if {[string first $prefix $name] != 0} {
            continue
        }
        set pins {}
        set rest [regsub -all {\.(\w+)\(\s*([\w\[\]]+)\s*\)} $body {}]
        if {[string trim [string map {, {}} $rest]] ne ""} {
            cold::fail "$path: cannot read the connections of $name: $body"
        }
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(\s*([\w\[\]]+)\s*\)} $body] {
            dict set pins $pin $net
        }
        lappend found [list $master $name $pins]
    }
    if {$found eq ""} {
        cold::fail "$path has no instance whose name starts with $prefix"
    }
    return $found
}

proc cold::pwl {points} {
    set values {}
    foreach {time level} $points {
        lappend values [cold::number $time] $level
    }
    return "pwl([join $values { }])"
}

proc cold::level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

proc cold::arc_lines {name arc port_order} {
    variable cell
    variable output
    variable co_load
    variable edge_time
    variable probe_time
    set pin [dict get $arc pin]
    set ramp [expr {[dict get $arc slew] * 1e-9 / 0.6}]
    set lines [list "* $name: [dict get $arc pin] [dict get $arc edge] with [join [lmap {side bit} [dict get $arc side] {string cat $side " = " $bit}] {, }], [dict get $arc slew] ns into [cold::number [expr {[dict get $arc load] * 1000}]] fF on $output"]
    set before [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]
    foreach input {A B CI} {
        set node [string tolower ${name}_$input]
        if {$input eq $pin} {
            set points [list 0 [cold::level $before] $edge_time [cold::level $before] [expr {$edge_time + $ramp}] [cold::level [expr {!$before}]]]
            lappend lines "v$node $node 0 [cold::pwl $points]"
        } elseif {[dict exists $arc side $input]} {
            lappend lines "v$node $node 0 [cold::level [dict get $arc side $input]]"
        } else {
            cold::fail "arc $name gives no level for $input"
        }
    }
    set nodes {}
    foreach port $port_order {
        switch -- $port {
            VDD { lappend nodes vdd }
            VSS { lappend nodes 0 }
            default { lappend nodes [string tolower ${name}_$port] }
        }
    }
    lappend lines "x$name [join $nodes { }] $cell"
    lappend lines "c${name}_s [string tolower ${name}_$output] 0 [cold::number [expr {[dict get $arc load] * 1e-12}]]"
    lappend lines "c${name}_co [string tolower ${name}_CO] 0 [cold::number [expr {$co_load * 1e-12}]]"
    set out_edge [cold::output_edge $arc]
    foreach node [expr {[dict exists $arc probe] ? [dict get $arc probe] : {}}] {
        set time [expr {$edge_time + $ramp / 2 + $probe_time}]
        lappend lines ".meas tran ${name}_${node}_level find v(x$name.$node) at=[cold::number $time]"
    }
    lappend lines ".meas tran ${name}_delay trig v([string tolower ${name}_$pin]) val={vdd/2} [dict get $arc edge]=1 targ v([string tolower ${name}_$output]) val={vdd/2} ${out_edge}=1"
    return $lines
}

# the edge of S after the arc's input edge
proc cold::output_edge {arc} {
    set after [expr {[dict get $arc edge] eq "rise"}]
    set sum $after
    dict for {side bit} [dict get $arc side] {
        set sum [expr {$sum ^ $bit}]
    }
    return [expr {$sum ? "rise" : "fall"}]
}

proc cold::deck {block_netlist port_files} {
    variable arcs
    variable cell
    variable prefix
    variable inputs
    variable outputs
    variable driver
    variable period
    variable input_delay
    variable output_delay
    variable port_load
    variable wire
    variable source_ramp
    variable step_limit
    set vectors [cold::vectors]

    set port_order {}
    foreach master [list $cell $driver] {
        dict set port_order $master [cold::ports_of $master $port_files]
    }

    set lines [list "crow8_fa15_1 on slow transistors below 125 C: six arcs against the slow corner's Liberty, and the fa15 adder of adders4 at its SDC capture" ""]
    lappend lines "* generated by benches/fa15_cold.tcl (make benches); edit the script, not this deck"
    lappend lines "vdd vdd 0 {vdd}" ""
    lappend lines "* arcs, each from the operating point of the vector before its edge"
    dict for {name arc} $arcs {
        lappend lines {*}[cold::arc_lines $name $arc [dict get $port_order $cell]]
    }

    set instances [cold::instances $block_netlist $prefix]
    set nets {}
    lappend lines "" "* the adder of $block_netlist whose instances start with $prefix"
    foreach instance $instances {
        lassign $instance master name pins
        if {![dict exists $port_order $master]} {
            dict set port_order $master [cold::ports_of $master $port_files]
        }
        set nodes {}
        foreach port [dict get $port_order $master] {
            switch -- $port {
                VDD { lappend nodes vdd }
                VSS { lappend nodes 0 }
                default {
                    if {![dict exists $pins $port]} {
                        cold::fail "$name leaves its pin $port unconnected"
                    }
                    set node [cold::spice_node [dict get $pins $port]]
                    lappend nodes $node
                    dict set nets $node 1
                }
            }
        }
        lappend lines "x$name [join $nodes { }] $master"
    }

    lappend lines "" "* the driving cell on every input port, launched after each clock edge"
    set launch {}
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        lappend launch [expr {$index * $period + $input_delay}]
    }
    set position 0
    foreach {port width} $inputs {
        for {set bit 0} {$bit < $width} {incr bit} {
            set net [expr {$width > 1 ? "${port}_$bit" : $port}]
            if {![dict exists $nets $net]} {
                cold::fail "no instance of $prefix reads the input port $net"
            }
            set points [list 0 0]
            set last 0
            foreach vector $vectors time $launch {
                set value [expr {([lindex $vector $position] >> $bit) & 1}]
                if {$value != $last} {
                    lappend points [expr {$time - $source_ramp / 2}] [cold::level $last] [expr {$time + $source_ramp / 2}] [cold::level $value]
                    set last $value
                }
            }
            set driver_nodes {}
            foreach port_name [dict get $port_order $driver] {
                switch -- $port_name {
                    A { lappend driver_nodes ${net}_source }
                    X { lappend driver_nodes $net }
                    VDD { lappend driver_nodes vdd }
                    VSS { lappend driver_nodes 0 }
                    default { cold::fail "the driving cell $driver has the pin $port_name" }
                }
            }
            lappend lines "v${net}_source ${net}_source 0 [cold::pwl $points]"
            lappend lines "xdrive_$net [join $driver_nodes { }] $driver"
        }
        incr position
    }

    lappend lines "" "* the load on every output port and a wire on every net"
    foreach port $outputs {
        set net [cold::spice_node $port]
        if {![dict exists $nets $net]} {
            cold::fail "no instance of $prefix drives the output port $net"
        }
        lappend lines "cport_$net $net 0 [cold::number $port_load]"
    }
    foreach net [lsort [dict keys $nets]] {
        lappend lines "cwire_$net $net 0 [cold::number $wire]"
    }

    lappend lines "" "* the outputs at each capture, one clock period after the launch less the output delay"
    set stop [expr {[llength $vectors] * $period}]
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        set capture [expr {($index + 1) * $period - $output_delay}]
        foreach port $outputs {
            set net [cold::spice_node $port]
            lappend lines ".meas tran capture_${index}_$net find v($net) at=[cold::number $capture]"
        }
    }
    lappend lines "" ".option noinit" ".tran [cold::number $step_limit] [cold::number $stop] 0 [cold::number $step_limit]" ".end"
    return "[join $lines \n]\n"
}

proc cold::ports_of {master port_files} {
    foreach path $port_files {
        if {![catch {adders::ports $path $master} ports]} {
            return $ports
        }
    }
    cold::fail "no --ports file holds the subcircuit $master"
}

# name = value lines of an ngspice log, the first value of each name
proc cold::values {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && ![dict exists $values [string tolower $name]]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc cold::value {values name} {
    if {![dict exists $values $name]} {
        cold::fail "the run printed no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        cold::fail "the run printed $name = $value, not a number"
    }
    return $value
}

# the delay of a timing arc of the Liberty file at a grid point of its table, in ns
proc cold::liberty_delay {path cell pin related when edge slew load} {
    variable parsed
    if {![dict exists $parsed $path]} {
        try {
            dict set parsed $path [lindex [libertyfile::parse $path] 0]
        } trap {LIBERTYFILE} {message} {
            cold::fail $message
        }
    }
    set library [dict get $parsed $path]
    set templates {}
    foreach template [libertyfile::groups [lindex $library 3] lu_table_template] {
        set indices {}
        foreach statement [lindex $template 3] {
            if {[lindex $statement 0] eq "complex" && [lindex $statement 1] in {index_1 index_2}} {
                dict set indices [lindex $statement 1] [lmap word [split [lindex $statement 2 0] ,] {string trim $word}]
            }
        }
        dict set templates [lindex $template 2 0] $indices
    }
    set cells [lmap group [libertyfile::groups [lindex $library 3] cell] {
        expr {[lindex $group 2 0] eq $cell ? $group : [continue]}
    }]
    if {[llength $cells] != 1} {
        cold::fail "$path holds [llength $cells] cells $cell"
    }
    set pins [lmap group [libertyfile::groups [lindex $cells 0 3] pin] {
        expr {[lindex $group 2 0] eq $pin ? $group : [continue]}
    }]
    if {[llength $pins] != 1} {
        cold::fail "$path holds [llength $pins] pins $pin of $cell"
    }
    set timings [lmap group [libertyfile::groups [lindex $pins 0 3] timing] {
        set statements [lindex $group 3]
        expr {[string trim [libertyfile::attribute $statements related_pin] \"] eq $related
            && [string trim [libertyfile::attribute $statements when] \"] eq $when ? $group : [continue]}
    }]
    if {[llength $timings] != 1} {
        cold::fail "$path holds [llength $timings] timing arcs from $related to $pin of $cell when $when"
    }
    set tables [libertyfile::groups [lindex $timings 0 3] cell_$edge]
    if {[llength $tables] != 1} {
        cold::fail "$path holds [llength $tables] cell_$edge tables from $related to $pin of $cell when $when"
    }
    set table [lindex $tables 0]
    set template [lindex $table 2 0]
    if {![dict exists $templates $template index_1] || ![dict exists $templates $template index_2]} {
        cold::fail "$path has no template $template with both indices"
    }
    set row [lsearch -exact -real [dict get $templates $template index_1] $slew]
    set column [lsearch -exact -real [dict get $templates $template index_2] $load]
    if {$row < 0 || $column < 0} {
        cold::fail "slew $slew ns and load $load pF are not a grid point of $template in $path"
    }
    set rows {}
    foreach statement [lindex $table 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "values"} {
            set rows [lindex $statement 2]
        }
    }
    set value [string trim [lindex [split [lindex $rows $row] ,] $column]]
    if {![string is double -strict $value]} {
        cold::fail "$path: cell_$edge from $related to $pin of $cell when $when has no value at row $row, column $column"
    }
    return $value
}

# the figures of one run: each arc's delay, its table entry, its share of signoff's bar and the levels
# of its probed nodes, and the captured adder outputs on the wrong side of half the supply
proc cold::figures {log liberty vdd} {
    variable arcs
    variable cell
    variable output
    variable outputs
    variable bar_share
    variable bar_ps
    set values [cold::values [adders::read_text $log]]
    set figures {}
    dict for {name arc} $arcs {
        set delay [expr {[cold::value $values ${name}_delay] * 1e12}]
        if {$delay <= 0} {
            cold::fail "the run printed ${name}_delay = [dict get $values ${name}_delay], which is no delay"
        }
        set table [expr {1000 * [cold::liberty_delay $liberty $cell $output [dict get $arc pin] \
            [char::condition [dict get $arc side]] [cold::output_edge $arc] [dict get $arc slew] [dict get $arc load]]}]
        set bar [expr {max($table * (1 + $bar_share), $table + $bar_ps)}]
        dict set figures ${name}_ps $delay
        dict set figures ${name}_liberty_ps $table
        dict set figures ${name}_ratio [expr {$delay / $bar}]
        foreach node [expr {[dict exists $arc probe] ? [dict get $arc probe] : {}}] {
            dict set figures ${name}_${node}_level [cold::value $values ${name}_${node}_level]
        }
    }
    set wrong 0
    set vectors [cold::vectors]
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        foreach port $outputs bit [cold::expected [lindex $vectors $index]] {
            set level [cold::value $values capture_${index}_[cold::spice_node $port]]
            if {($level > $vdd / 2) != $bit} {
                incr wrong
            }
        }
    }
    dict set figures adder_wrong_bits $wrong
    dict set figures adder_bits [expr {[llength $vectors] * [llength $outputs]}]
    return $figures
}

proc cold::post {} {
    variable liberty
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            cold::fail "$name is not set: the post step runs under signoff"
        }
    }
    set figures [cold::figures [file join $::env(SIGNOFF_DIR) run.log] $liberty $::env(SIGNOFF_VDD)]
    dict for {name value} $figures {
        if {[string match *_ratio $name] || [string match *_level $name]} {
            puts [format "%s = %.4f" $name $value]
        } elseif {[string match *_ps $name]} {
            puts [format "%s = %.1f" $name $value]
        } else {
            puts "$name = $value"
        }
    }
}

proc cold::main {words} {
    switch -- [lindex $words 0] {
        deck {
            set block ""
            set ports {}
            set out ""
            foreach {key value} [lrange $words 1 end] {
                switch -- $key {
                    --block { set block $value }
                    --ports { lappend ports $value }
                    --out { set out $value }
                    default { cold::fail "unknown option $key" }
                }
            }
            if {$block eq "" || $ports eq "" || $out eq ""} {
                cold::fail "deck needs --block, --ports and --out"
            }
            set text [cold::deck $block $ports]
            file mkdir [file dirname $out]
            set handle [open $out.part w]
            puts -nonewline $handle $text
            close $handle
            file rename -force $out.part $out
        }
        post {
            cold::post
        }
        default {
            cold::fail "usage: fa15_cold.tcl deck --block VERILOG --ports SPICE ... --out DECK | post"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cold::main $argv} message]} {
        puts stderr "fa15_cold: $message"
        exit 1
    }
}
