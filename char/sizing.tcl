set directory [file dirname [file normalize [info script]]]
foreach part {expression setup logic deck measure cells shoulder} {
    source [file join $directory $part.tcl]
}
namespace eval sizing {}

# the devices of a netlist's X lines as {name model drain gate source line}, nets in lower case
proc sizing::devices {text} {
    set found {}
    set index 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} {
            incr index
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source bulk model
        if {![string match sg13_*mos $model]} {
            error "line [expr {$index + 1}] is no MOS device of the kit: $line"
        }
        lappend found [list $name $model [string tolower $drain] [string tolower $gate] [string tolower $source] $index]
        incr index
    }
    return $found
}

proc sizing::key {device} {
    lassign $device name model drain gate source
    return [list $model $gate [lsort [list $drain $source]]]
}

# the line of the extracted netlist that is the named schematic device, matched by its model, gate
# and channel nets
proc sizing::find {drawn named name} {
    set wanted [lsearch -inline -index 0 -nocase $named X$name]
    if {$wanted eq ""} {
        error "the schematic has no device $name"
    }
    set matches {}
    foreach device $drawn {
        if {[sizing::key $device] eq [sizing::key $wanted]} {
            lappend matches $device
        }
    }
    if {[llength $matches] != 1} {
        error "$name matches [llength $matches] devices of the extracted netlist, not one"
    }
    return [lindex $matches 0 5]
}

proc sizing::check_width {name width} {
    if {!([string is double -strict $width] && $width >= 0.15 && $width <= 20)} {
        error "width '$width' of $name is not a width in um from 0.15 to 20"
    }
}

# the extracted netlist after a variant's edits, each one of
#   width NAME W                  a schematic device at a new width in um; the diffusion areas follow
#                                 the width and the perimeters grow by twice its change
#   rewire NAME FROM TO           a channel net of a schematic device moved to another net
#   add NAME n|p DRAIN GATE SOURCE W   a device that the drawn cell does not have
# devices are named as in the schematic, and every edit applies to the drawn cell's line
proc sizing::edit {extracted schematic edits} {
    set lines [split $extracted \n]
    set drawn [sizing::devices $extracted]
    set named [sizing::devices $schematic]
    set added {}
    while {[llength $edits] > 0} {
        set kind [lindex $edits 0]
        switch -- $kind {
            width {
                if {[llength $edits] < 3} {
                    error "edit 'width' needs a device and a width"
                }
                lassign $edits -> name width
                set edits [lrange $edits 3 end]
                sizing::check_width $name $width
                set index [sizing::find $drawn $named $name]
                set line [lindex $lines $index]
                if {![regexp {\mw=([0-9.]+)u} $line -> old]} {
                    error "no width in um on the extracted line of $name: $line"
                }
                set ratio [expr {$width / $old}]
                foreach field {ad as} {
                    if {[regexp "\\m$field=(\[0-9.e+-\]+)p" $line -> value]} {
                        regsub "\\m$field=\[0-9.e+-\]+p" $line "$field=[format %.6g [expr {$value * $ratio}]]p" line
                    }
                }
                foreach field {pd ps} {
                    if {[regexp "\\m$field=(\[0-9.e+-\]+)u" $line -> value]} {
                        regsub "\\m$field=\[0-9.e+-\]+u" $line "$field=[format %.6g [expr {$value + 2 * ($width - $old)}]]u" line
                    }
                }
                regsub {\mw=[0-9.]+u} $line "w=[format %.6g $width]u" line
                lset lines $index $line
            }
            rewire {
                if {[llength $edits] < 4} {
                    error "edit 'rewire' needs a device, a net and a new net"
                }
                lassign $edits -> name from to
                set edits [lrange $edits 4 end]
                set index [sizing::find $drawn $named $name]
                set words [regexp -all -inline {\S+} [lindex $lines $index]]
                set moved 0
                foreach position {1 3} {
                    if {[string equal -nocase [lindex $words $position] $from]} {
                        lset words $position $to
                        incr moved
                    }
                }
                if {$moved != 1} {
                    error "$name has no channel on net $from"
                }
                lset lines $index [join $words " "]
            }
            add {
                if {[llength $edits] < 7} {
                    error "edit 'add' needs a name, n or p, three nets and a width"
                }
                lassign $edits -> name type drain gate source width
                set edits [lrange $edits 7 end]
                if {$type ni {n p}} {
                    error "device $name is '$type', not n or p"
                }
                sizing::check_width $name $width
                set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                set bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
                # an added device gets the diffusions of an unshared contacted end, 0.29 um long
                set area [format %.6g [expr {$width * 0.29}]]
                set perimeter [format %.6g [expr {2 * ($width + 0.29)}]]
                lappend added "X$name $drain $gate $source $bulk $model ad=${area}p pd=${perimeter}u as=${area}p ps=${perimeter}u w=${width}u l=0.13u"
            }
            default {
                error "unknown edit '$kind' (width, rewire, add)"
            }
        }
    }
    set ends [lsearch -regexp $lines {^\.ends}]
    if {$ends < 0} {
        error "the extracted netlist has no .ends"
    }
    return [join [linsert $lines $ends {*}$added] \n]
}

# one deck for each arc run: every start of each of its edges at each grid point, the output's
# waveform from the edge's start written to its own file; as in the characteriser, the hold and the
# time after the edge grow with the load by the cell's settling time per farad. The vector after the
# edge ends the given time after the input's 50% point, and the output's level there is its end
proc sizing::deck {name cell corner_name kit netlist ports run_name run holds points after} {
    variable ::char::ramp_start
    variable ::char::preceding_slew
    set opening [char::arc_opening "$name $run_name starts at $corner_name" $name $cell $corner_name $kit \
        $netlist $ports $run 10e-12]
    dict with opening {}
    set inputs [char::pins $cell input]
    set trials {}
    set index 0
    foreach edge [dict get $run edges] {
        set before [dict merge [dict get $run state] [list $related [expr {$edge eq "rise" ? 0 : 1}]]]
        set direction [expr {[expression::evaluate $function $before] ? "fall" : "rise"}]
        set starts [list op]
        foreach vector [char::vectors $inputs] {
            if {[char::condition $vector] ne [char::condition [char::order $before $inputs]]} {
                foreach hold $holds {
                    lappend starts [list $vector $hold]
                }
            }
        }
        foreach point $points {
            lassign $point slew load
            set ramp [expr {[char::ramp $slew] * 1e-9}]
            set longer [expr {[char::settle $cell [expr {$load * 1e-12}]] - [char::settle $cell 0]}]
            foreach from $starts {
                if {$from eq "op"} {
                    set start $ramp_start
                    set preceding $before
                    set held 0
                    set hold 0
                } else {
                    lassign $from preceding hold
                    set held [expr {$ramp_start + [char::ramp $preceding_slew] * 1e-9}]
                    set start [expr {$held + $hold + $longer}]
                }
                foreach pin $inputs {
                    set from_level [expr {[dict get $preceding $pin] * $vdd}]
                    set to_level [expr {[dict get $before $pin] * $vdd}]
                    set levels [list 0 $from_level]
                    if {$held > 0} {
                        lappend levels $ramp_start $from_level $held $to_level
                    }
                    if {$pin eq $related} {
                        set final [expr {$edge eq "rise" ? $vdd : 0}]
                        lappend levels $start $to_level [expr {$start + $ramp}] $final
                        set to_level $final
                    }
                    lappend levels 1 $to_level
                    lappend lines "alter @vpin_[string tolower $pin]\[pwl\] = \[ [char::pwl $levels] \]"
                }
                set stop [expr {$start + $ramp / 2 + $after + $longer}]
                set file [format w%04d.txt $index]
                lappend lines "alter cload_[string tolower $output] = [char::number [expr {$load * 1e-12}]]"
                lappend lines "tran 1e-12 [char::number $stop] [char::number $start] 10e-12"
                lappend lines "wrdata $file v([string tolower $output])" "destroy all"
                set label [expr {$from eq "op" ? "op" : "[char::condition [char::order $preceding $inputs]]@[format %.3g [expr {$hold * 1e9}]]ns"}]
                lappend trials [dict create file $file run $run_name output $output related $related edge $edge \
                    direction $direction start $start tin [expr {$start + $ramp / 2}] from $label slew $slew load $load]
                incr index
            }
        }
    }
    lappend lines "echo \"crow8 done\"" quit .endc .end
    return [list "[join $lines \n]\n" $trials]
}

# every trial of one variant: decks written, run with one ngspice thread each, waveforms judged
proc sizing::variant {name cell corner_name kit extracted schematic edits holds points jobs folder} {
    set vdd [dict get [char::corner $corner_name] vdd]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder $name.spice]
    set handle [open $netlist w]
    puts -nonewline $handle [sizing::edit $extracted $schematic $edits]
    close $handle
    set ports [char::ports $netlist $name]
    char::check_ports $cell $name $ports

    set all {}
    set listed {}
    dict for {run_name run} [char::runs $cell] {
        if {[dict get $run kind] ne "arc"} {
            continue
        }
        lassign [sizing::deck $name $cell $corner_name $kit $netlist $ports $run_name $run $holds $points 2e-9] deck trials
        set run_folder [file join $folder $run_name]
        file mkdir $run_folder
        foreach {file text} [list deck.sp $deck .spiceinit [char::spiceinit $kit]] {
            set handle [open [file join $run_folder $file] w]
            puts -nonewline $handle $text
            close $handle
        }
        foreach trial $trials {
            lappend all [dict set trial folder $run_folder]
        }
        lappend listed $run_folder
    }
    set handle [open [file join $folder decks.txt] w]
    puts $handle [join $listed \n]
    close $handle
    exec sh -c {xargs -P "$1" -I@ sh -c 'cd "@" && HOME="@" OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1' < "$2"} \
        sh $jobs [file join $folder decks.txt]
    foreach run_folder $listed {
        set handle [open [file join $run_folder ngspice.log]]
        set text [read $handle]
        close $handle
        if {![string match "*crow8 done*" $text]} {
            error "ngspice in $run_folder stopped before its last line"
        }
    }

    set rows {}
    foreach trial $all {
        set path [file join [dict get $trial folder] [dict get $trial file]]
        lassign [shoulder::read_wave $path] times values
        set verdict [shoulder::judge $times $values $vdd [dict get $trial start] [dict get $trial direction]]
        file delete $path
        set delay [expr {[dict get $verdict crossed] ? [dict get $verdict t50] - [dict get $trial tin] : ""}]
        lappend rows [dict merge $trial $verdict [list delay $delay]]
    }
    return $rows
}

proc sizing::number {value format} {
    return [expr {$value eq "" ? "-" : [format $format $value]}]
}

# the figures of one variant: shoulders inside the band, the largest step ratio there, the least share
# of the swing at the vector's end, and the widest spread of an arc's delay over its starts
proc sizing::summary {rows vdd} {
    set shoulders 0
    set unsettled 0
    set missing 0
    set worst_ratio ""
    set worst_end ""
    set spreads {}
    foreach row $rows {
        set what "[dict get $row run] [dict get $row edge] [dict get $row slew] ns [expr {[dict get $row load] * 1e3}] fF"
        incr shoulders [dict get $row flagged]
        incr unsettled [expr {![dict get $row settled]}]
        set end [dict get $row vend]
        set share [expr {[dict get $row direction] eq "rise" ? $end / $vdd : 1 - $end / $vdd}]
        if {$worst_end eq "" || $share < [lindex $worst_end 0]} {
            set worst_end [list $share "$what after [dict get $row from]"]
        }
        set steps [dict get $row steps]
        if {$steps ne "" && ($worst_ratio eq "" || $steps > [lindex $worst_ratio 0])} {
            set worst_ratio [list $steps "$what after [dict get $row from]" [dict get $row level]]
        }
        if {[dict get $row delay] eq ""} {
            incr missing
        } else {
            dict lappend spreads $what [dict get $row delay]
        }
    }
    set spread ""
    dict for {what delays} $spreads {
        set low [tcl::mathfunc::min {*}$delays]
        set high [tcl::mathfunc::max {*}$delays]
        if {$spread eq "" || $high - $low > [lindex $spread 0]} {
            set spread [list [expr {$high - $low}] $what $low $high]
        }
    }
    return [dict create trials [llength $rows] shoulders $shoulders unsettled $unsettled missing $missing \
        ratio $worst_ratio end $worst_end spread $spread]
}

proc sizing::trial_lines {rows} {
    set lines [list "run edge slew_ns load_pF from delay_ps band_step_ratio band_level_V end_V shoulder settled"]
    foreach row $rows {
        dict with row {}
        lappend lines [join [list $run $edge $slew $load $from \
            [sizing::number [expr {$delay eq "" ? "" : $delay * 1e12}] %.1f] [sizing::number $steps %.2f] \
            [sizing::number $level %.3f] [format %.3f $vend] $flagged $settled] " "]
    }
    return [join $lines \n]
}

proc sizing::table {corner_name holds summaries variants} {
    set shown [lmap hold $holds {format "%.3g ns" [expr {$hold * 1e9}]}]
    set lines [list "## $corner_name" "" "Holds of the preceding vector: [join $shown {, }]." "" \
        "| Variant | Devices | Sites | Shoulders in the band | Largest step ratio in the band | Least end share | Widest delay spread over starts |" \
        "|---|---|---|---|---|---|---|"]
    dict for {name summary} $summaries {
        set facts [dict get $variants $name]
        set ratio [dict get $summary ratio]
        set spread [dict get $summary spread]
        set end [dict get $summary end]
        lappend lines "| $name | [dict get $facts devices] | [dict get $facts sites] |\
            [dict get $summary shoulders] of [dict get $summary trials] |\
            [format %.1f [lindex $ratio 0]] at [format %.3f [lindex $ratio 2]] V ([lindex $ratio 1]) |\
            [format %.3f [lindex $end 0]] ([lindex $end 1]) |\
            [format %.1f [expr {[lindex $spread 0] * 1e12}]] ps, [format %.1f [expr {[lindex $spread 2] * 1e12}]] to\
            [format %.1f [expr {[lindex $spread 3] * 1e12}]] ps ([lindex $spread 1]) |"
        if {[dict get $summary missing] > 0 || [dict get $summary unsettled] > 0} {
            lappend lines "| | | | [dict get $summary missing] trials with no 50% crossing, [dict get $summary unsettled] unsettled | | | |"
        }
    }
    return [join $lines \n]
}

# the variants file sets variants, a dict of name to {devices N sites S edits {...}}
proc sizing::read_variants {path} {
    if {![file readable $path]} {
        error "no variants file $path"
    }
    set reader [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "variants file $path: $message"
    }
    if {![$reader eval {info exists variants}]} {
        interp delete $reader
        error "variants file $path sets no variants"
    }
    set variants [$reader eval {set variants}]
    interp delete $reader
    if {[catch {dict size $variants}] || [dict size $variants] == 0} {
        error "variants in $path is no dict of variants"
    }
    dict for {name facts} $variants {
        foreach key {devices sites edits} {
            if {[catch {dict exists $facts $key} exists] || !$exists} {
                error "variant $name in $path has no $key"
            }
        }
    }
    return $variants
}

proc sizing::main {arguments} {
    variable ::char::cells
    set options [char::options $arguments {cell corner kit netlist schematic variants holds points jobs folder out}]
    set name [dict get $options cell]
    set corner_name [dict get $options corner]
    set vdd [dict get [char::corner $corner_name] vdd]
    set kit [char::kit [dict get $options kit]]
    set cell [char::describe $cells $name]
    set jobs [dict get $options jobs]
    if {!([string is integer -strict $jobs] && $jobs >= 1)} {
        error "jobs '$jobs' is not a count of one or more"
    }
    foreach hold [dict get $options holds] {
        if {!([string is double -strict $hold] && $hold > 0)} {
            error "hold '$hold' is not a time above 0 s"
        }
    }
    foreach point [dict get $options points] {
        lassign $point slew load
        if {[llength $point] != 2 || ![string is double -strict $slew] || ![string is double -strict $load] || $slew <= 0 || $load <= 0} {
            error "point '$point' is not a slew in ns and a load in pF"
        }
    }
    set texts {}
    foreach key {netlist schematic} {
        set path [dict get $options $key]
        if {![file readable $path]} {
            error "no netlist $path"
        }
        set handle [open $path]
        dict set texts $key [read $handle]
        close $handle
    }
    set variants [sizing::read_variants [dict get $options variants]]
    set folder [file normalize [dict get $options folder]]
    set summaries {}
    dict for {variant facts} $variants {
        set rows [sizing::variant $name $cell $corner_name $kit [dict get $texts netlist] [dict get $texts schematic] \
            [dict get $facts edits] [dict get $options holds] [dict get $options points] $jobs [file join $folder $variant]]
        set handle [open [file join $folder $variant.txt] w]
        puts $handle [sizing::trial_lines $rows]
        close $handle
        dict set summaries $variant [sizing::summary $rows $vdd]
    }
    set handle [open [dict get $options out] w]
    puts $handle [sizing::table $corner_name [dict get $options holds] $summaries $variants]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 2
    }
}
