namespace eval char {}

# liberty boolean expressions
proc char::parse {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
    foreach token $tokens {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])$} $token]} {
            error "function '$text' holds '$token', which is not Liberty syntax"
        }
    }
    set position 0
    set tree [char::parse_or $tokens position $text]
    if {$position < [llength $tokens]} {
        error "function '$text' has '[lindex $tokens $position]' where it should end"
    }
    return $tree
}

proc char::parse_or {tokens positionName text} {
    upvar 1 $positionName position
    set tree [char::parse_and $tokens position $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [char::parse_and $tokens position $text]]
    }
    return $tree
}

# a term that follows another with no operator is an and, as in "A B"
proc char::parse_and {tokens positionName text} {
    upvar 1 $positionName position
    set tree [char::parse_xor $tokens position $text]
    while {1} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        set tree [list and $tree [char::parse_xor $tokens position $text]]
    }
    return $tree
}

proc char::parse_xor {tokens positionName text} {
    upvar 1 $positionName position
    set tree [char::parse_unary $tokens position $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [char::parse_unary $tokens position $text]]
    }
    return $tree
}

proc char::parse_unary {tokens positionName text} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [list not [char::parse_unary $tokens position $text]]
    }
    if {$token eq "("} {
        incr position
        set tree [char::parse_or $tokens position $text]
        if {[lindex $tokens $position] ne ")"} {
            error "function '$text' lacks a closing parenthesis"
        }
        incr position
    } elseif {$token in {0 1}} {
        incr position
        set tree [list constant $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        incr position
        set tree [list pin $token]
    } else {
        error "function '$text' has '$token' where a pin, a constant or '(' should be"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc char::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        constant {return [lindex $tree 1]}
        pin {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                error "pin $name has no value in [list $values]"
            }
            return [dict get $values $name]
        }
        not {return [expr {![char::evaluate [lindex $tree 1] $values]}]}
        and {return [expr {[char::evaluate [lindex $tree 1] $values] && [char::evaluate [lindex $tree 2] $values]}]}
        or {return [expr {[char::evaluate [lindex $tree 1] $values] || [char::evaluate [lindex $tree 2] $values]}]}
        xor {return [expr {[char::evaluate [lindex $tree 1] $values] ^ [char::evaluate [lindex $tree 2] $values]}]}
    }
    error "unknown node [lindex $tree 0]"
}

proc char::names {tree} {
    switch -- [lindex $tree 0] {
        constant {return {}}
        pin {return [list [lindex $tree 1]]}
        not {return [char::names [lindex $tree 1]]}
    }
    return [lsort -unique [concat [char::names [lindex $tree 1]] [char::names [lindex $tree 2]]]]
}

# every assignment of the pins, the first pin most significant
proc char::vectors {pins} {
    set vectors [list {}]
    foreach pin $pins {
        set longer {}
        foreach vector $vectors {
            lappend longer [dict merge $vector [list $pin 0]] [dict merge $vector [list $pin 1]]
        }
        set vectors $longer
    }
    return $vectors
}

proc char::condition {vector} {
    set terms {}
    dict for {pin value} $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# cell descriptions
proc char::pins {cell direction} {
    set found {}
    dict for {pin facts} [dict get $cell pins] {
        if {[dict get $facts direction] eq $direction} {
            lappend found $pin
        }
    }
    return $found
}

proc char::describe {cells name} {
    if {![dict exists $cells $name]} {
        error "cell $name has no description in char/cells.tcl"
    }
    set cell [dict get $cells $name]
    set inputs [char::pins $cell input]
    foreach output [char::pins $cell output] {
        set function [dict get $cell pins $output function]
        foreach pin [char::names [char::parse $function]] {
            if {$pin ni $inputs} {
                error "function '$function' of $name/$output names $pin, which is not an input"
            }
        }
    }
    return $cell
}

proc char::defaults {cell} {
    set arcs {}
    set inputs [char::pins $cell input]
    foreach output [char::pins $cell output] {
        set support [char::names [char::parse [dict get $cell pins $output function]]]
        foreach input $inputs {
            if {$input in $support} {
                lappend arcs [dict create pin $output related $input when {}]
            }
        }
    }
    return $arcs
}

proc char::run_name {related output state} {
    set name $related-$output
    dict for {pin value} $state {
        append name _$pin$value
    }
    return $name
}

# each side state in which an edge of the related pin moves the output is one case, and one run
proc char::arcs {cell} {
    set inputs [char::pins $cell input]
    if {[dict exists $cell arcs]} {
        set arcs [dict get $cell arcs]
    } else {
        set arcs [char::defaults $cell]
    }
    set planned {}
    foreach arc $arcs {
        set output [dict get $arc pin]
        set related [dict get $arc related]
        set when [dict get $arc when]
        set function [char::parse [dict get $cell pins $output function]]
        set edges {rise fall}
        if {[dict exists $arc edges]} {
            set edges [dict get $arc edges]
        }
        set others [lsearch -all -inline -exact -not $inputs $related]
        if {$when ne "" && $related in [char::names [char::parse $when]]} {
            error "the when '$when' of arc $related to $output names its own related pin"
        }
        set cases {}
        set senses {}
        foreach state [char::vectors $others] {
            if {$when ne "" && ![char::evaluate [char::parse $when] $state]} {
                continue
            }
            set low [char::evaluate $function [dict merge $state [list $related 0]]]
            set high [char::evaluate $function [dict merge $state [list $related 1]]]
            if {$low == $high} {
                continue
            }
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            set outputs {}
            foreach edge $edges {
                dict set outputs $edge [expr {($edge eq "rise") == $high ? "rise" : "fall"}]
            }
            lappend cases [dict create run [char::run_name $related $output $state] state $state outputs $outputs]
        }
        if {[llength $cases] == 0} {
            error "no side state lets $related move $output (when '$when')"
        }
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend planned [dict create pin $output related $related when $when sense $sense cases $cases]
    }
    return $planned
}

proc char::runs {cell} {
    set runs [dict create leakage [dict create kind leakage]]
    foreach pin [char::pins $cell input] {
        dict set runs capacitance_$pin [dict create kind capacitance pin $pin]
    }
    foreach arc [char::arcs $cell] {
        foreach case [dict get $arc cases] {
            set edges [dict keys [dict get $case outputs]]
            if {[dict exists $runs [dict get $case run]]} {
                set edges [lsort -unique [concat $edges [dict get $runs [dict get $case run] edges]]]
            }
            dict set runs [dict get $case run] [dict create kind arc pin [dict get $arc pin] \
                related [dict get $arc related] state [dict get $case state] edges [lsort -decreasing $edges]]
        }
    }
    return $runs
}
