namespace eval adders {
    # a row: its label, the subcircuit measured, its input pins in the order of the stimulus bits,
    # and each output with its function of those inputs
    variable rows {
        fa28_1 {cell crow8_fa28_1 inputs {A B CI} outputs {S sum CO carry}}
        fatg_1 {cell crow8_fatg_1 inputs {A B CI} outputs {S sum CO carry}}
        fa15_1 {cell crow8_fa15_1 inputs {A B CI} outputs {S sum CO carry}}
        kit_fa {cell kit_fa inputs {A B CI} outputs {S sum CO carry}}
        kit_xor2_1 {cell sg13g2_xor2_1 inputs {A B} outputs {X xor}}
    }
    variable stimulus_inputs {A B CI}
    variable driver crow8_buf_1
    variable load crow8_inv_1
    variable loads_per_output 2

    # seconds: the time a vector is held, which is the characteriser's hold of a preceding vector,
    # the full ramp of the ideal sources in front of the drivers, and the longest time step
    variable vector_time 2e-9
    variable source_ramp 100e-12
    variable step_limit 5e-12

    # an output that ends its vector farther than this share of the supply from its rail is counted
    # as unsettled, and the next vector starts from where it is
    variable settle_share 0.1

    # names under which the kit's Liberty file is searched for a full adder
    variable search_patterns {*_fa_* *_fa *_fah* *_ha_* *add* *sum* *carry* *maj* *xor3* *xnor3*}

    # table 3 of the first paper (VDD = 1 V, 45 nm): 28T-FA, TG-FA, H-FA, PTL-FA and 15T-FA
    variable paper_table {
        "Average power (nW)" {256.253 225.331 175.601 189.073 172.306}
        "Sum delay (ps)" {70.6453 50.4574 43.2587 26.097 37.1098}
        "Carry delay (ps)" {42.8188 39.5295 48.0519 33.0027 32.1969}
        "Worst delay (ps)" {70.6453 50.4574 48.0519 33.0027 37.1098}
        "PDP (aJ)" {18.103 11.3696 8.4379 6.2399 6.3942}
        "Transistors" {28 20 18 18 15}
        "Area (um2)" {10.011 6.2186 5.6304 5.5913 4.701}
    }
}

proc adders::fail {message} {
    return -code error -errorcode {ADDERS} $message
}

proc adders::read_text {path} {
    if {![file readable $path]} {
        adders::fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc adders::function {name bits} {
    lassign $bits a b c
    switch -- $name {
        sum { return [expr {$a ^ $b ^ $c}] }
        carry { return [expr {($a & $b) | ($a & $c) | ($b & $c)}] }
        xor { return [expr {$a ^ $b}] }
    }
    adders::fail "no function '$name'"
}

# every vector of the stimulus inputs to every other one exactly once, as one walk from all zeros
# (an Euler circuit of the complete directed graph on the vectors)
proc adders::sequence {} {
    variable stimulus_inputs
    set count [expr {1 << [llength $stimulus_inputs]}]
    for {set from 0} {$from < $count} {incr from} {
        set next($from) {}
        for {set to 0} {$to < $count} {incr to} {
            if {$to != $from} {
                lappend next($from) $to
            }
        }
    }
    set stack {0}
    set walk {}
    while {[llength $stack] > 0} {
        set top [lindex $stack end]
        if {[llength $next($top)] > 0} {
            lappend stack [lindex $next($top) 0]
            set next($top) [lrange $next($top) 1 end]
        } else {
            lappend walk $top
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

proc adders::bits {vector} {
    variable stimulus_inputs
    set width [llength $stimulus_inputs]
    set bits {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend bits [expr {($vector >> $i) & 1}]
    }
    return $bits
}

proc adders::label {vector} {
    return [join [adders::bits $vector] ""]
}

# the bits of a row's own inputs, which are the first ones of the stimulus
proc adders::row_bits {row vector} {
    return [lrange [adders::bits $vector] 0 [expr {[llength [dict get $row inputs]] - 1}]]
}

proc adders::net {pin row} {
    return [string tolower ${pin}_$row]
}

proc adders::number {value} {
    return [format %.6g $value]
}

# the port order of a subcircuit in a SPICE file
proc adders::ports {path name} {
    set text [adders::read_text $path]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    adders::fail "$path holds no subcircuit $name"
}

# the adder that Yosys mapped onto the kit's cells, from its JSON netlist, as a subcircuit whose cells
# take the kit's port order
proc adders::mapped_subcircuit {json name port_files} {
    package require json
    if {[catch {json::json2dict [adders::read_text $json]} netlist]} {
        adders::fail "garbled JSON in $json"
    }
    if {![dict exists $netlist modules $name]} {
        adders::fail "$json holds no module $name"
    }
    set module [dict get $netlist modules $name]
    set names {}
    set ports {}
    dict for {port facts} [dict get $module ports] {
        if {[llength [dict get $facts bits]] != 1} {
            adders::fail "port $port of $name is not one bit wide"
        }
        dict set names [lindex [dict get $facts bits] 0] $port
        lappend ports $port
    }
    set lines [list ".subckt $name [join $ports { }] VDD VSS"]
    set used {}
    set index 0
    foreach instance [lsort -dictionary [dict keys [dict get $module cells]]] {
        set cell [dict get $module cells $instance]
        set type [dict get $cell type]
        set order {}
        foreach path $port_files {
            if {![catch {adders::ports $path $type} order]} {
                break
            }
            set order {}
        }
        if {$order eq {}} {
            adders::fail "no SPICE subcircuit of $type, which the mapped adder uses"
        }
        set nets {}
        foreach pin $order {
            if {$pin in {VDD VSS}} {
                lappend nets $pin
                continue
            }
            if {![dict exists $cell connections $pin]} {
                adders::fail "instance $instance of $type leaves pin $pin open"
            }
            set bit [lindex [dict get $cell connections $pin] 0]
            lappend nets [expr {[dict exists $names $bit] ? [dict get $names $bit] : "n$bit"}]
        }
        lappend lines "x[incr index] [join $nets { }] $type"
        lappend used $type
    }
    lappend lines ".ends"
    return [list lines $lines ports [concat $ports VDD VSS] cells $used]
}

proc adders::pwl {points} {
    set words {}
    foreach {time level} $points {
        lappend words [adders::number $time] $level
    }
    return "pwl([join $words { }])"
}

# the deck: one ideal source per stimulus input, and for each row its own supply, which feeds its
# drivers and the measured cells, while the loads have a supply of their own
proc adders::deck {options} {
    variable rows
    variable stimulus_inputs
    variable driver
    variable load
    variable loads_per_output
    variable vector_time
    variable source_ramp
    variable step_limit
    set port_files [dict get $options port_files]
    set mapped [adders::mapped_subcircuit [dict get $options mapped] kit_fa $port_files]
    set walk [adders::sequence]
    set stop [expr {[llength $walk] * $vector_time}]

    set lines [list "crow8 adder figures: the library's full adders and the kit's references on one stimulus" ""]
    lappend lines "* generated by benches/adders.tcl (make benches); edit the script, not this deck"
    lappend lines "* the kit's full adder as Yosys maps it from the kit's typical Liberty file"
    lappend lines {*}[dict get $mapped lines] ""

    lappend lines "* every vector to every other one, [adders::number [expr {$vector_time * 1e9}]] ns a vector"
    foreach pin $stimulus_inputs {
        set i [lsearch -exact $stimulus_inputs $pin]
        set level [expr {[lindex [adders::bits [lindex $walk 0]] $i] ? "{vdd}" : 0}]
        set points [list 0 $level]
        for {set k 1} {$k < [llength $walk]} {incr k} {
            set before [lindex [adders::bits [lindex $walk [expr {$k - 1}]]] $i]
            set after [lindex [adders::bits [lindex $walk $k]] $i]
            if {$before != $after} {
                set time [expr {$k * $vector_time}]
                lappend points $time [expr {$before ? "{vdd}" : 0}] [expr {$time + $source_ramp}] [expr {$after ? "{vdd}" : 0}]
            }
        }
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 [adders::pwl $points]"
    }
    lappend lines "vload vload 0 {vdd}" ""

    set driver_ports [adders::ports [adders::find_ports $driver $port_files] $driver]
    set load_ports [adders::ports [adders::find_ports $load $port_files] $load]
    set saved {}
    dict for {label row} $rows {
        set cell [dict get $row cell]
        set cell_ports [expr {$cell eq "kit_fa" ? [dict get $mapped ports] : [adders::ports [adders::find_ports $cell $port_files] $cell]}]
        set supply vdd_$label
        lappend lines "* row $label"
        lappend lines "v$label $supply 0 {vdd}"
        foreach pin [dict get $row inputs] {
            set nets [dict create A [string tolower $pin] X [adders::net $pin $label] VDD $supply VSS 0]
            lappend lines "x${label}_[string tolower $pin] [adders::connect $driver_ports $nets $driver] $driver"
            lappend saved [adders::net $pin $label]
        }
        set nets [dict create VDD $supply VSS 0]
        foreach pin [concat [dict get $row inputs] [dict keys [dict get $row outputs]]] {
            dict set nets $pin [adders::net $pin $label]
        }
        lappend lines "x$label [adders::connect $cell_ports $nets $cell] $cell"
        foreach pin [dict keys [dict get $row outputs]] {
            for {set i 0} {$i < $loads_per_output} {incr i} {
                set nets [dict create A [adders::net $pin $label] Y [adders::net $pin $label]_$i VDD vload VSS 0]
                lappend lines "x${label}_[string tolower $pin]_$i [adders::connect $load_ports $nets $load] $load"
            }
            lappend saved [adders::net $pin $label]
        }
        lappend lines ""
    }

    set first [adders::number $vector_time]
    lappend lines ".option noinit"
    lappend lines .control
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran [adders::number $step_limit] [adders::number $stop] 0 [adders::number $step_limit]"
    set vectors {}
    foreach net $saved {
        lappend vectors "v($net)"
    }
    lappend lines "wrdata adders.txt [join $vectors { }]"
    foreach label [dict keys $rows] {
        lappend lines "meas tran charge_$label integ i(v$label) from=$first to=[adders::number $stop]"
    }
    lappend lines "echo \"adders done\"" .endc .end
    return "[join $lines \n]\n"
}

proc adders::find_ports {name files} {
    foreach path $files {
        if {![catch {adders::ports $path $name}]} {
            return $path
        }
    }
    adders::fail "no SPICE subcircuit of $name in [join $files {, }]"
}

proc adders::connect {ports nets name} {
    set words {}
    foreach port $ports {
        if {![dict exists $nets $port]} {
            adders::fail "port $port of $name has no net in the bench"
        }
        lappend words [dict get $nets $port]
    }
    return [join $words { }]
}

# the waveforms that the deck wrote: the time column and one column for each saved node
proc adders::read_waves {path} {
    set text [adders::read_text $path]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        adders::fail "$path holds no waveform"
    }
    set names {}
    foreach word [lindex $lines 0] {
        lappend names [string tolower $word]
    }
    if {[lindex $names 0] ne "time"} {
        adders::fail "$path does not begin with a time column"
    }
    set width [llength $names]
    set columns {}
    for {set i 0} {$i < $width} {incr i} {
        lappend columns {}
    }
    set number 1
    set previous -1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            adders::fail "$path line $number has not $width columns"
        }
        foreach value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                adders::fail "$path line $number: '$value' is not a number"
            }
        }
        if {[lindex $line 0] < $previous} {
            adders::fail "$path line $number goes back in time"
        }
        set previous [lindex $line 0]
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $line $i]
        }
    }
    set waves {}
    foreach name $names column $columns {
        if {[dict exists $waves $name]} {
            adders::fail "$path has column $name twice"
        }
        dict set waves $name $column
    }
    return $waves
}

# the charge that each row's supply delivered, from the log's measures
proc adders::read_charges {text labels} {
    if {![regexp -line {^adders done$} $text]} {
        adders::fail "the ngspice log stops before its last line (adders done)"
    }
    set charges {}
    foreach label $labels {
        set found [regexp -all -inline -line "^charge_$label\\s+=\\s*(\\S+)" $text]
        if {[llength $found] == 0} {
            adders::fail "the ngspice log has no measure charge_$label"
        }
        if {[llength $found] > 2} {
            adders::fail "the ngspice log has the measure charge_$label twice"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            adders::fail "garbled measure charge_$label: '$value'"
        }
        dict set charges $label $value
    }
    return $charges
}

# the times at which a wave crosses a level between two times, each with its direction
proc adders::crossings {times values level start stop first} {
    set found {}
    set count [llength $times]
    for {set i [expr {max($first, 1)}]} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 >= $stop} {
            break
        }
        if {$t1 <= $start} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($v0 - $level) * ($v1 - $level) < 0 || ($v1 == $level && $v0 != $level)} {
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time >= $start && $time < $stop} {
                lappend found [list $time [expr {$v1 > $v0 ? "rise" : "fall"}]]
            }
        }
    }
    return $found
}

# the first sample index at or after a time
proc adders::index_at {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc adders::value_at {times values time} {
    set i [adders::index_at $times $time]
    if {$i >= [llength $times]} {
        return [lindex $values end]
    }
    if {$i == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times [expr {$i - 1}]]
    set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# each output transition of every row: the input that switched first, its 20% to 80% time, and the
# delay from its 50% crossing to the output's last 50% crossing in the same vector
proc adders::transitions {waves vdd} {
    variable rows
    variable vector_time
    variable settle_share
    set walk [adders::sequence]
    set stop [expr {[llength $walk] * $vector_time}]
    if {![dict exists $waves time]} {
        adders::fail "the waveforms have no time column"
    }
    set times [dict get $waves time]
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        adders::fail "the waveforms stop at [adders::number [lindex $times end]] s, before the stimulus ends at [adders::number $stop] s"
    }
    set half [expr {$vdd / 2}]
    set result {}
    set glitch_counts {}
    set unsettled {}
    dict for {label row} $rows {
        foreach pin [concat [dict get $row inputs] [dict keys [dict get $row outputs]]] {
            if {![dict exists $waves "v([adders::net $pin $label])"]} {
                adders::fail "the waveforms have no column v([adders::net $pin $label])"
            }
        }
        set glitches 0
        for {set k 1} {$k < [llength $walk]} {incr k} {
            set start [expr {$k * $vector_time}]
            set end [expr {$start + $vector_time}]
            set first [adders::index_at $times $start]
            set before [adders::row_bits $row [lindex $walk [expr {$k - 1}]]]
            set after [adders::row_bits $row [lindex $walk $k]]
            set reference {}
            foreach pin [dict get $row inputs] old $before new $after {
                if {$old == $new} {
                    continue
                }
                set edge [expr {$new ? "rise" : "fall"}]
                set values [dict get $waves "v([adders::net $pin $label])"]
                set found [adders::crossings $times $values $half $start $end $first]
                if {[llength $found] == 0} {
                    adders::fail "input $pin of $label does not cross 50% from [adders::label [lindex $walk [expr {$k - 1}]]] to [adders::label [lindex $walk $k]]"
                }
                set time [lindex $found 0 0]
                if {$reference eq {} || $time < [dict get $reference time]} {
                    set low [adders::crossings $times $values [expr {0.2 * $vdd}] $start $end $first]
                    set high [adders::crossings $times $values [expr {0.8 * $vdd}] $start $end $first]
                    if {[llength $low] == 0 || [llength $high] == 0} {
                        adders::fail "input $pin of $label does not cross 20% and 80% from [adders::label [lindex $walk [expr {$k - 1}]]] to [adders::label [lindex $walk $k]]"
                    }
                    set slew [expr {abs([lindex $high 0 0] - [lindex $low 0 0])}]
                    set reference [dict create pin $pin time $time slew $slew]
                }
            }
            dict for {pin function} [dict get $row outputs] {
                set old [adders::function $function $before]
                set new [adders::function $function $after]
                set values [dict get $waves "v([adders::net $pin $label])"]
                set found [adders::crossings $times $values $half $start $end $first]
                set level [adders::value_at $times $values [expr {$end - 1e-12}]]
                if {abs($level - $new * $vdd) > $settle_share * $vdd} {
                    lappend unsettled [dict create row $label step $k from [adders::label [lindex $walk [expr {$k - 1}]]] \
                        to [adders::label [lindex $walk $k]] output $pin level $level]
                }
                if {$old == $new} {
                    if {[llength $found] > 0} {
                        incr glitches
                    }
                    continue
                }
                set edge [expr {$new ? "rise" : "fall"}]
                if {[llength $found] == 0 || [lindex $found end 1] ne $edge} {
                    adders::fail "output $pin of $label does not $edge through 50% from [adders::label [lindex $walk [expr {$k - 1}]]] to [adders::label [lindex $walk $k]]"
                }
                lappend result [dict create row $label step $k from [adders::label [lindex $walk [expr {$k - 1}]]] \
                    to [adders::label [lindex $walk $k]] output $pin edge $edge input [dict get $reference pin] \
                    slew [dict get $reference slew] delay [expr {[lindex $found end 0] - [dict get $reference time]}]]
            }
        }
        dict set glitch_counts $label $glitches
    }
    return [list transitions $result glitches $glitch_counts unsettled $unsettled]
}

# the transition of greatest delay of one row; the earlier one of equal delays
proc adders::worst {transitions label} {
    set worst {}
    foreach transition $transitions {
        if {[dict get $transition row] ne $label} {
            continue
        }
        if {$worst eq {} || [dict get $transition delay] > [dict get $worst delay]} {
            set worst $transition
        }
    }
    if {$worst eq {}} {
        adders::fail "row $label has no output transition"
    }
    return $worst
}

# every figure of every row from one run folder: worst delay, average power over the stimulus and PDP
proc adders::figures {folder {vdd {}}} {
    variable rows
    variable vector_time
    if {$vdd eq {}} {
        set vdd [adders::supply [adders::read_text [file join $folder run.sp]]]
    }
    set waves [adders::read_waves [file join $folder adders.txt]]
    set charges [adders::read_charges [adders::read_text [file join $folder run.log]] [dict keys $rows]]
    set measured [adders::transitions $waves $vdd]
    set transitions [dict get $measured transitions]
    set span [expr {([llength [adders::sequence]] - 1) * $vector_time}]
    set figures {}
    dict for {label row} $rows {
        set worst [adders::worst $transitions $label]
        set power [expr {-[dict get $charges $label] * $vdd / $span}]
        if {$power <= 0} {
            adders::fail "the supply of $label delivered no energy over the stimulus"
        }
        set late {}
        foreach item [dict get $measured unsettled] {
            if {[dict get $item row] eq $label} {
                lappend late $item
            }
        }
        dict set figures $label [dict create worst $worst power $power pdp [expr {$power * [dict get $worst delay]}] \
            glitches [dict get $measured glitches $label] unsettled $late]
    }
    return [list figures $figures transitions $transitions unsettled [dict get $measured unsettled]]
}

# the supply of a run, from the parameter that signoff writes into its deck
proc adders::supply {deck} {
    set found [regexp -all -inline -line {^\.param vdd=(\S+)$} $deck]
    if {[llength $found] == 0} {
        adders::fail "the deck sets no parameter vdd"
    }
    set values [lsort -unique [lmap {- value} $found {set value}]]
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        adders::fail "the deck sets vdd to [join $values { and }]"
    }
    return [lindex $values 0]
}

# run by signoff after each run of the deck: prints each row's figures
proc adders::post {} {
    variable rows
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            adders::fail "$name is not set: the post step runs under signoff"
        }
    }
    set result [adders::figures $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]
    dict for {label facts} [dict get $result figures] {
        puts [format "%s_delay_ps = %.2f" $label [expr {[dict get $facts worst delay] * 1e12}]]
        puts [format "%s_power_uw = %.4f" $label [expr {[dict get $facts power] * 1e6}]]
        puts [format "%s_pdp_fj = %.4f" $label [expr {[dict get $facts pdp] * 1e15}]]
        puts [format "%s_unsettled = %d" $label [llength [dict get $facts unsettled]]]
    }
}

# the area of a macro's SIZE in a LEF file, in um2
proc adders::lef_area {path name} {
    set text [adders::read_text $path]
    if {![regexp "MACRO $name\\s.*?\\mSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        adders::fail "$path gives no SIZE of $name"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        adders::fail "garbled SIZE of $name in $path"
    }
    return [expr {$width * $height}]
}

# the transistors and the cells of one subcircuit in a SPICE text
proc adders::contents {text name} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set transistors 0
    set cells {}
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            incr found $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $head 0] eq "x"} {
            set model [lindex [lsearch -all -inline -not -regexp $words {=}] end]
            if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
                incr transistors
            } else {
                lappend cells $model
            }
        } elseif {[string index $head 0] eq "m"} {
            incr transistors
        }
    }
    if {$found == 0} {
        adders::fail "no subcircuit $name"
    }
    return [list transistors $transistors cells $cells]
}

proc adders::kit_cells {liberty} {
    set text [adders::read_text $liberty]
    set names {}
    foreach {- name} [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        adders::fail "$liberty holds no cell"
    }
    return $names
}

proc adders::format_ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# reports/adders.md and its CSV from the runs of both corners, the checks and the views
proc adders::report {options} {
    variable rows
    variable vector_time
    variable search_patterns
    variable paper_table
    set corners [dict get $options corners]
    set runs [dict get $options runs]
    set per_corner {}
    foreach corner $corners {
        set folder [file join $runs $corner]
        dict set per_corner $corner [adders::figures $folder]
    }
    set netlists [adders::read_text [file join $runs [lindex $corners 0] cells.spice]]
    set deck [adders::read_text [file join $runs [lindex $corners 0] run.sp]]
    set check [adders::read_text [dict get $options check]]
    if {[catch {dict size $check}] || ![dict exists $check arc bench] || ![dict exists $check history bench] || ![dict exists $check power bench]} {
        adders::fail "garbled checks in [dict get $options check]"
    }

    set facts {}
    dict for {label row} $rows {
        set cell [dict get $row cell]
        if {[string match crow8_* $cell]} {
            set parts [list $cell]
            set area [adders::lef_area [file join [dict get $options cells] $cell $cell.lef] $cell]
            set transistors [dict get [adders::contents $netlists $cell] transistors]
        } else {
            set parts [expr {$cell eq "kit_fa" ? [dict get [adders::contents $deck $cell] cells] : [list $cell]}]
            set area 0.0
            set transistors 0
            foreach part $parts {
                set area [expr {$area + [adders::lef_area [dict get $options kit_lef] $part]}]
                incr transistors [dict get [adders::contents $netlists $part] transistors]
            }
        }
        dict set facts $label [dict create parts $parts area $area transistors $transistors]
    }
    set ranked [lsort -command [list adders::by_area $facts] [dict keys $rows]]

    set lines {}
    lappend lines "# Adder figures" ""
    lappend lines "This file and reports/adders.csv are generated by benches/adders.tcl (`make adders`, or `make check` after its sign-off) from the runs of `[dict get $options command]` at [join $corners { and }], on the netlists that signoff extracted, and from benches/adders_check.tcl. Edit the scripts, not these files." ""
    lappend lines "Each row is a cell or a group of cells on its own supply. Its inputs come from crow8_buf_1 drivers on that same supply, for the kit's rows too, because pass-transistor and transmission-gate cells draw much of their charge through their inputs. Each output drives two crow8_inv_1 on a supply of their own. The stimulus takes the inputs A, B and CI from every vector to every other one, [expr {[llength [adders::sequence]] - 1}] input transitions with [format %g [expr {$vector_time * 1e9}]] ns a vector, which give [llength [dict get [dict get $per_corner [lindex $corners 0]] transitions]] output transitions over all rows. sg13g2_xor2_1 takes A and B of the same stimulus." ""
    lappend lines "The delay of a transition runs from the 50% crossing of the first input to switch, at the cell's pin, to the output's last 50% crossing in the same vector. A row's delay is the greatest over its transitions. Power is the charge that the row's supply delivers over the 56 vectors times VDD, over their [format %g [expr {56 * $vector_time * 1e9}]] ns, so it includes the drivers. PDP is the delay times the power. Area is the SIZE of each cell's LEF, which is its PR boundary, and the transistors are counted in the simulated netlist. Rows are ranked by area, least first." ""

    foreach corner $corners {
        set result [dict get $per_corner $corner]
        lappend lines "## $corner" ""
        lappend lines "| Rank | Row | Cells | Area (um2) | Transistors | Area per transistor (um2) | Delay (ps) | Worst transition | Power (uW) | PDP (fJ) | Glitches | Unsettled |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
        set rank 0
        foreach label $ranked {
            set fact [dict get $facts $label]
            set figure [dict get $result figures $label]
            set worst [dict get $figure worst]
            lappend lines [format "| %d | %s | %s | %.2f | %d | %.3f | %s | %s %s, %s to %s (from %s) | %.3f | %.3f | %d | %d |" \
                [incr rank] $label [join [dict get $fact parts] {, }] [dict get $fact area] [dict get $fact transistors] \
                [expr {[dict get $fact area] / [dict get $fact transistors]}] [adders::format_ps [dict get $worst delay]] \
                [dict get $worst output] [dict get $worst edge] [dict get $worst from] [dict get $worst to] [dict get $worst input] \
                [expr {[dict get $figure power] * 1e6}] [expr {[dict get $figure pdp] * 1e15}] [dict get $figure glitches] \
                [llength [dict get $figure unsettled]]]
        }
        lappend lines ""
        foreach item [dict get $result unsettled] {
            lappend lines [format "At %s, output %s of %s ends the vector from %s to %s at %.3f V, farther than 10%% of the supply from its rail, so the next vector starts from there." \
                $corner [dict get $item output] [dict get $item row] [dict get $item from] [dict get $item to] [dict get $item level]]
            lappend lines ""
        }
    }

    set kit_names [adders::kit_cells [dict get $options kit_lib]]
    set matched {}
    foreach pattern $search_patterns {
        foreach name $kit_names {
            if {[string match $pattern $name]} {
                lappend matched $name
            }
        }
    }
    lappend lines "## The kit's full adder" ""
    lappend lines "The kit ships no full adder. Its typical Liberty file holds [llength $kit_names] cells, and none of their names matches [join [lmap pattern $search_patterns {string cat "`" $pattern "`"}] {, }][expr {[llength $matched] ? " except [join $matched {, }]" : ""}]. The row kit_fa stands in for it: the adder that Yosys with ABC maps from the kit's typical Liberty file (benches/kit_fa.v), which is [join [dict get $facts kit_fa parts] {, }]. The kit's cells are extracted by `signoff extract` as the library's are." ""

    lappend lines "## Checks of the measurement" ""
    set arc [dict get $check arc]
    set transition [dict get $arc transition]
    lappend lines [format "The bench's delay of %s %s %s from %s to %s (%s switching, %s ps at the pin from 20%% to 80%%) is %s ps at typ_1p20V_25C. OpenSTA gives %s ps from the Liberty table at the same slew, with two crow8_inv_1 on each output and the other inputs held, so the bench lies %+.1f%% from it (allowed 10%%)." \
        [dict get $arc row] [dict get $transition output] [dict get $transition edge] [dict get $transition from] [dict get $transition to] \
        [dict get $transition input] [adders::format_ps [dict get $transition slew]] [adders::format_ps [dict get $arc bench]] \
        [adders::format_ps [dict get $arc sta]] [expr {100.0 * ([dict get $arc bench] - [dict get $arc sta]) / [dict get $arc sta]}]]
    lappend lines ""
    set history [dict get $check history]
    set transition [dict get $history transition]
    lappend lines [format "The worst delay of %s at typ_1p20V_25C is %s ps, %s %s from %s to %s. OpenSTA's greatest delay from the same edge of %s to that edge of %s over every state of the other inputs, at the same slew and load, is %s ps, and the bench lies %+.1f%% from it. No limit is set here, because the characteriser starts such a cell from its slowest preceding vector held for 2 ns, which no single walk through the vectors repeats." \
        [dict get $history row] [adders::format_ps [dict get $history bench]] [dict get $transition output] [dict get $transition edge] \
        [dict get $transition from] [dict get $transition to] [dict get $transition input] [dict get $transition output] \
        [adders::format_ps [dict get $history sta]] [expr {100.0 * ([dict get $history bench] - [dict get $history sta]) / [dict get $history sta]}]]
    lappend lines ""
    set power [dict get $check power]
    lappend lines [format "The power of %s at typ_1p20V_25C is %.3f uW. A hand sum of the switched capacitance gives %.3f uW: every net that the row's supply charges, with its extracted wiring and its devices' capacitances at the operating point of each vector, times VDD squared and the number of its rises over the walk, over the walk's time. The ratio is %.3f (allowed a factor of 1.5). The hand sum leaves out short-circuit current and glitches." \
        [dict get $power row] [expr {[dict get $power bench] * 1e6}] [expr {[dict get $power hand] * 1e6}] [expr {[dict get $power bench] / [dict get $power hand]}]]
    lappend lines ""

    lappend lines "## The first paper's figures at 45 nm" ""
    lappend lines "Table 3 in section 5.2 of *Design and analysis of a low-power and low-area full adder circuit using 45 nm CMOS technology* gives these figures at VDD = 1 V in a 45 nm process. They are context only, and none of them is compared with the figures above." ""
    lappend lines "| Figure | 28T-FA | TG-FA | H-FA | PTL-FA | 15T-FA |" "|---|---|---|---|---|---|"
    foreach {figure values} $paper_table {
        lappend lines "| $figure | [join $values { | }] |"
    }
    lappend lines ""

    set csv [list "# generated by benches/adders.tcl (make adders or make check) from the runs of [dict get $options command]" \
        "corner,row,step,from,to,output,edge,input,input_slew_ps,delay_ps"]
    foreach corner $corners {
        foreach transition [dict get $per_corner $corner transitions] {
            lappend csv [join [list $corner [dict get $transition row] [dict get $transition step] [dict get $transition from] \
                [dict get $transition to] [dict get $transition output] [dict get $transition edge] [dict get $transition input] \
                [adders::format_ps [dict get $transition slew]] [format %.2f [expr {[dict get $transition delay] * 1e12}]]] ,]
        }
    }
    foreach {key text} [list out "[join $lines \n]" csv "[join $csv \n]\n"] {
        set path [dict get $options $key]
        set handle [open $path.part w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $path.part $path
    }
}

proc adders::by_area {facts first second} {
    set a [dict get $facts $first area]
    set b [dict get $facts $second area]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : [string compare $first $second])}]
}

proc adders::arguments {words allowed} {
    set options {}
    foreach {key value} $words {
        if {![string match --* $key] || [string range $key 2 end] ni $allowed} {
            adders::fail "unknown option '$key' (allowed: [join $allowed {, }])"
        }
        dict lappend options [string range $key 2 end] $value
    }
    return $options
}

proc adders::main {words} {
    set command [lindex $words 0]
    switch -- $command {
        deck {
            set options [adders::arguments [lrange $words 1 end] {mapped ports out}]
            foreach key {mapped ports out} {
                if {![dict exists $options $key]} {
                    adders::fail "deck needs --$key"
                }
            }
            set text [adders::deck [dict create mapped [lindex [dict get $options mapped] 0] port_files [dict get $options ports]]]
            set out [lindex [dict get $options out] 0]
            file mkdir [file dirname $out]
            set handle [open $out.part w]
            puts -nonewline $handle $text
            close $handle
            file rename -force $out.part $out
        }
        post {
            adders::post
        }
        report {
            set keys {runs command corner check cells kit_lef kit_lib out csv}
            set options [adders::arguments [lrange $words 1 end] $keys]
            foreach key $keys {
                if {![dict exists $options $key]} {
                    adders::fail "report needs --$key"
                }
            }
            if {![regexp {^signoff (sim|run) signoff/\S+\.toml} [lindex [dict get $options command] 0]]} {
                adders::fail "--command '[lindex [dict get $options command] 0]' is not a signoff sim or signoff run of a configuration"
            }
            set settings [dict create corners [dict get $options corner]]
            foreach key {runs command check cells kit_lef kit_lib out csv} {
                dict set settings $key [lindex [dict get $options $key] 0]
            }
            adders::report $settings
        }
        default {
            adders::fail "usage: adders.tcl deck --mapped JSON --ports SPICE ... --out DECK | post | report --runs FOLDER --command SIGNOFF_COMMAND --corner NAME ... --check DICT --cells FOLDER --kit_lef LEF --kit_lib LIB --out MD --csv CSV"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {adders::main $argv} message]} {
        puts stderr "adders: $message"
        exit 1
    }
}
