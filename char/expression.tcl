namespace eval expression {}

# Liberty syntax: ! and postfix ' for not, & or * or a bare space for and, | or + for or, ^ for xor
proc expression::fail {text {token ""}} {
    if {$token eq ""} {
        throw {EXPRESSION} "cannot parse '$text' at its end"
    }
    throw {EXPRESSION} "cannot parse '$text' at '$token'"
}

# precedence follows Liberty: ! above ^ above & above |
proc expression::parse {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
    foreach token $tokens {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])$} $token]} {
            fail $text $token
        }
    }
    if {[llength $tokens] == 0} {
        fail $text
    }
    set position 0
    set tree [parse_or $tokens position $text]
    if {$position < [llength $tokens]} {
        fail $text [lindex $tokens $position]
    }
    return $tree
}

proc expression::parse_or {tokens positionName text} {
    upvar 1 $positionName position
    set tree [parse_and $tokens position $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [parse_and $tokens position $text]]
    }
    return $tree
}

# a term that follows another with no operator is an and, as in "A B"
proc expression::parse_and {tokens positionName text} {
    upvar 1 $positionName position
    set tree [parse_xor $tokens position $text]
    while {1} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        set tree [list and $tree [parse_xor $tokens position $text]]
    }
    return $tree
}

proc expression::parse_xor {tokens positionName text} {
    upvar 1 $positionName position
    set tree [parse_unary $tokens position $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [parse_unary $tokens position $text]]
    }
    return $tree
}

proc expression::parse_unary {tokens positionName text} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [list not [parse_unary $tokens position $text]]
    }
    if {$token eq "("} {
        incr position
        set tree [parse_or $tokens position $text]
        if {[lindex $tokens $position] ne ")"} {
            fail $text [lindex $tokens $position]
        }
        incr position
    } elseif {$token in {0 1}} {
        incr position
        set tree [list constant $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        incr position
        set tree [list pin $token]
    } else {
        fail $text $token
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc expression::pins {tree} {
    switch -- [lindex $tree 0] {
        pin {
            return [lrange $tree 1 1]
        }
        constant {
            return {}
        }
        default {
            set names {}
            foreach operand [lrange $tree 1 end] {
                lappend names {*}[pins $operand]
            }
            return [lsort -unique $names]
        }
    }
}

proc expression::evaluate {tree values} {
    lassign $tree operator first second
    switch -- $operator {
        pin {
            if {![dict exists $values $first]} {
                error "pin $first has no value in [list $values]"
            }
            return [dict get $values $first]
        }
        constant {
            return $first
        }
        not {
            return [expr {![evaluate $first $values]}]
        }
        and {
            return [expr {[evaluate $first $values] && [evaluate $second $values]}]
        }
        or {
            return [expr {[evaluate $first $values] || [evaluate $second $values]}]
        }
        xor {
            return [expr {[evaluate $first $values] != [evaluate $second $values]}]
        }
    }
    error "unknown node $operator"
}

# Verilog text, with parentheses wherever operators differ
proc expression::verilog {tree} {
    lassign $tree operator first second
    switch -- $operator {
        pin {
            return $first
        }
        constant {
            return 1'b$first
        }
        not {
            return ~[operand $first not]
        }
        default {
            set symbol [dict get {and & or | xor ^} $operator]
            return "[operand $first $operator] $symbol [operand $second $operator]"
        }
    }
}

proc expression::operand {tree parent} {
    set operator [lindex $tree 0]
    if {$operator in {and or xor} && $operator ne $parent} {
        return ([verilog $tree])
    }
    return [verilog $tree]
}

# the SDF and specify form: a product of pins as comparisons, anything else as Verilog
proc expression::condition {tree} {
    set terms {}
    foreach factor [factors $tree] {
        if {[lindex $factor 0] eq "pin"} {
            lappend terms "[lindex $factor 1] == 1'b1"
        } elseif {[lindex $factor 0] eq "not" && [lindex $factor 1 0] eq "pin"} {
            lappend terms "[lindex $factor 1 1] == 1'b0"
        } else {
            return [verilog $tree]
        }
    }
    return [join $terms " && "]
}

proc expression::factors {tree} {
    if {[lindex $tree 0] eq "and"} {
        return [concat [factors [lindex $tree 1]] [factors [lindex $tree 2]]]
    }
    return [list $tree]
}

# the sense of function towards pin over the vectors of inputs where condition holds
proc expression::sense {function pin inputs condition} {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set rising 0
    set falling 0
    for {set vector 0} {$vector < (1 << [llength $others])} {incr vector} {
        set values {}
        set bit 0
        foreach name $others {
            dict set values $name [expr {($vector >> $bit) & 1}]
            incr bit
        }
        dict set values $pin 0
        if {$condition ne "" && ![evaluate $condition $values]} {
            continue
        }
        set low [evaluate $function $values]
        dict set values $pin 1
        set high [evaluate $function $values]
        if {$high > $low} {
            set rising 1
        } elseif {$high < $low} {
            set falling 1
        }
    }
    if {$rising && $falling} {
        return non_unate
    } elseif {$rising} {
        return positive_unate
    } elseif {$falling} {
        return negative_unate
    }
    return ""
}
