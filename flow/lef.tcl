source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval lef {
    variable classes {
        core    CORE
        welltap {CORE WELLTAP}
        spacer  {CORE SPACER}
    }
    variable supplies {
        VDD POWER
        VSS GROUND
    }
    variable library_keywords {VERSION NAMESCASESENSITIVE NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS}
    variable usage "usage: tclsh flow/lef.tcl --template FILE (--class core|welltap|spacer --in RAW.lef | --site) --out FILE"
}

proc lef::refuse {message} {
    throw {LEF REFUSED} "lef: $message"
}

proc lef::arguments {words} {
    variable classes
    variable usage

    set options [dict create site 0]
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        switch -- $flag {
            --site {
                dict set options site 1
            }
            --template - --class - --in - --out {
                if {[llength $words] == 0} {
                    refuse "$flag needs a value\n$usage"
                }
                set words [lassign $words value]
                dict set options [string range $flag 2 end] $value
            }
            default {
                refuse "unknown argument $flag\n$usage"
            }
        }
    }

    if {[dict get $options site]} {
        set required {template out}
        foreach flag {class in} {
            if {[dict exists $options $flag]} {
                refuse "--site takes no --$flag\n$usage"
            }
        }
    } else {
        set required {template class in out}
    }
    foreach flag $required {
        if {![dict exists $options $flag]} {
            refuse "missing --$flag\n$usage"
        }
    }
    if {[dict exists $options class] && ![dict exists $classes [dict get $options class]]} {
        refuse "unknown class [dict get $options class], expected core, welltap or spacer"
    }
    return $options
}

# lengths in grid steps
proc lef::steps {value grid} {
    set count [expr {round($value / $grid)}]
    if {abs($value - $count * $grid) > 1e-6 * $grid} {
        return ""
    }
    return $count
}

proc lef::length {count grid} {
    return [format %.3f [expr {$count * $grid}]]
}

# leading zeros are refused because expr reads 010 as octal
proc lef::number {word} {
    return [regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $word]
}

proc lef::read_template {path} {
    set values [template::read $path]
    set grid [dict get $values grid]
    dict set values site_steps [steps [dict get $values site_width] $grid]
    dict set values row_steps [steps [dict get $values row_height] $grid]
    return $values
}

proc lef::read_lines {path} {
    if {![file isfile $path]} {
        refuse "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        refuse "$path: cannot read: $channel"
    }
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc lef::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc lef::skippable {words} {
    return [expr {[llength $words] == 0 || [string match #* [lindex $words 0]]}]
}

proc lef::cell {path class template} {
    variable classes
    variable supplies
    variable library_keywords

    set grid [dict get $template grid]
    set library {}
    set body {}
    set macro ""
    set size ""
    set phase library
    set block ""
    set port 0
    set pins {}
    set number 0

    foreach line [read_lines $path] {
        incr number
        set place $path:$number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]

        if {$keyword eq "MACRO" && $phase ne "library"} {
            refuse "$place: more than one MACRO"
        }

        # library statements before the macro
        if {$phase eq "library"} {
            if {[skippable $words]} {
                continue
            }
            if {$keyword eq "MACRO" && [llength $words] == 2} {
                set macro [lindex $words 1]
                set phase header
            } elseif {$words eq {END LIBRARY}} {
                set phase after
            } elseif {$keyword in $library_keywords && [lindex $words end] eq ";"} {
                lappend library $line
            } else {
                refuse "$place: cannot parse '[string trim $line]'"
            }
            continue
        }

        # macro header, rewritten
        if {$phase eq "header"} {
            if {[skippable $words]} {
                continue
            }
            if {$keyword in {PIN OBS END}} {
                set phase body
            } elseif {[lindex $words end] ne ";"} {
                refuse "$place: cannot parse '[string trim $line]'"
            } elseif {$keyword in {CLASS SYMMETRY SITE} && [llength $words] > 2} {
                continue
            } elseif {$keyword eq "FOREIGN" && [llength $words] in {3 5 6}} {
                lassign $words -> name x y
                if {$name ne $macro} {
                    refuse "$place: FOREIGN $name is not the macro $macro"
                }
                if {[llength $words] > 3} {
                    if {![number $x] || ![number $y]} {
                        refuse "$place: cannot parse '[string trim $line]'"
                    }
                    if {[steps $x $grid] ne "0" || [steps $y $grid] ne "0"} {
                        refuse "$place: FOREIGN offset $x $y is not 0 0"
                    }
                }
                continue
            } elseif {$keyword eq "ORIGIN" && [llength $words] == 4} {
                lassign $words -> x y
                if {![number $x] || ![number $y]} {
                    refuse "$place: cannot parse '[string trim $line]'"
                }
                if {[steps $x $grid] ne "0" || [steps $y $grid] ne "0"} {
                    refuse "$place: ORIGIN $x $y is not 0 0"
                }
                continue
            } elseif {$keyword eq "SIZE" && [llength $words] == 5 && [lindex $words 2] eq "BY"} {
                lassign $words -> width -> height
                if {![number $width] || ![number $height]} {
                    refuse "$place: cannot parse '[string trim $line]'"
                }
                set size [list $width $height $place]
                continue
            } else {
                refuse "$place: cannot parse '[string trim $line]'"
            }
        }

        # pins and obstructions, kept but for the supply pins
        if {$phase eq "body"} {
            if {$block eq ""} {
                if {$keyword eq "PIN" && [llength $words] == 2} {
                    set block [lindex $words 1]
                    set port 0
                    dict set pins $block 1
                    lappend body $line
                    if {[dict exists $supplies $block]} {
                        regexp {^\s*} $line indent
                        lappend body "$indent  DIRECTION INOUT ;"
                        lappend body "$indent  USE [dict get $supplies $block] ;"
                        lappend body "$indent  SHAPE ABUTMENT ;"
                    }
                } elseif {$words eq "OBS"} {
                    set block OBS
                    lappend body $line
                } elseif {$words eq [list END $macro]} {
                    set phase after
                } else {
                    lappend body $line
                }
            } elseif {$block eq "OBS"} {
                if {$words eq "END"} {
                    set block ""
                }
                lappend body $line
            } elseif {$port} {
                if {$words eq "END"} {
                    set port 0
                }
                lappend body $line
            } elseif {$keyword eq "PORT"} {
                set port 1
                lappend body $line
            } elseif {$words eq [list END $block]} {
                set block ""
                lappend body $line
            } elseif {!([dict exists $supplies $block] && $keyword in {DIRECTION USE SHAPE})} {
                lappend body $line
            }
            continue
        }

        # after the macro
        if {![skippable $words] && $words ne {END LIBRARY}} {
            refuse "$place: cannot parse '[string trim $line]'"
        }
    }

    # whole-file checks
    if {$macro eq ""} {
        refuse "$path: no MACRO"
    }
    if {$size eq ""} {
        refuse "$path: MACRO $macro has no SIZE"
    }
    if {$phase ne "after"} {
        refuse "$path: MACRO $macro has no END $macro"
    }
    foreach supply [dict keys $supplies] {
        if {![dict exists $pins $supply]} {
            refuse "$path: MACRO $macro has no $supply pin"
        }
    }

    # size on the site grid
    lassign $size width height place
    set width_steps [steps $width $grid]
    set height_steps [steps $height $grid]
    if {$height_steps eq "" || $height_steps != [dict get $template row_steps]} {
        refuse "$place: SIZE height $height is not the row height [dict get $template row_height]"
    }
    if {$width_steps eq "" || $width_steps <= 0 || $width_steps % [dict get $template site_steps] != 0} {
        refuse "$place: SIZE width $width is not a whole number of [dict get $template site_width] sites"
    }

    set zero [length 0 $grid]
    set lines [list "# generated by flow/lef.tcl"]
    lappend lines {*}$library
    lappend lines "MACRO $macro"
    lappend lines "  CLASS [dict get $classes $class] ;"
    lappend lines "  FOREIGN $macro $zero $zero ;"
    lappend lines "  ORIGIN $zero $zero ;"
    lappend lines "  SIZE [length $width_steps $grid] BY [length $height_steps $grid] ;"
    lappend lines "  SYMMETRY X Y ;"
    lappend lines "  SITE [dict get $template site_name] ;"
    lappend lines {*}$body
    lappend lines "END $macro"
    lappend lines "END LIBRARY"
    return "[join $lines \n]\n"
}

proc lef::site {template} {
    set grid [dict get $template grid]
    set name [dict get $template site_name]
    set width [length [dict get $template site_steps] $grid]
    set height [length [dict get $template row_steps] $grid]
    set lines [list \
        "# generated by flow/lef.tcl" \
        "VERSION 5.7 ;" \
        "  DIVIDERCHAR \"/\" ;" \
        "  BUSBITCHARS \"\[\]\" ;" \
        "SITE $name" \
        "  CLASS CORE ;" \
        "  SYMMETRY Y ;" \
        "  SIZE $width BY $height ;" \
        "END $name" \
        "END LIBRARY"]
    return "[join $lines \n]\n"
}

proc lef::main {words} {
    set options [arguments $words]
    set template [read_template [dict get $options template]]
    if {[dict get $options site]} {
        set text [site $template]
    } else {
        set text [cell [dict get $options in] [dict get $options class] $template]
    }
    write_text [dict get $options out] $text
}

# refusals and template errors are reported plainly, anything else with its trace
try {
    lef::main $argv
} trap {LEF REFUSED} {message} {
    puts stderr $message
    exit 1
} trap {TEMPLATE} {message} {
    puts stderr $message
    exit 1
} on error {message options} {
    puts stderr [dict get $options -errorinfo]
    exit 1
}
