namespace eval libertyfile {
    variable tokens {}
    variable position 0
    variable source ""
}

proc libertyfile::refuse {message} {
    throw {LIBERTYFILE} $message
}

proc libertyfile::read_text {path} {
    if {![file isfile $path]} {
        refuse "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        refuse "$path: cannot read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# liberty tokens as {kind text line}
proc libertyfile::tokens {path text} {
    set tokens {}
    set index 0
    set line 1
    set length [string length $text]
    while {$index < $length} {
        if {[regexp -start $index {\A(\s+|\\\n)} $text match]
            || [regexp -start $index {\A/\*.*?\*/} $text match]} {
            set kind space
        } elseif {[string range $text $index $index+1] eq "/*"} {
            refuse "$path:$line: comment is not closed"
        } elseif {[regexp -start $index {\A"[^"]*"} $text match]} {
            set kind string
        } elseif {[string index $text $index] eq "\""} {
            refuse "$path:$line: string is not closed"
        } elseif {[regexp -start $index {\A[(){}:;,]} $text match]} {
            set kind mark
        } elseif {[regexp -start $index {\A[^\s(){}:;,"\\]+} $text match]} {
            set kind word
        } else {
            refuse "$path:$line: cannot read '[string index $text $index]'"
        }
        if {$kind ne "space"} {
            lappend tokens [list $kind $match $line]
        }
        incr line [regexp -all \n $match]
        incr index [string length $match]
    }
    return $tokens
}

# statements as {group NAME ARGUMENTS CHILDREN}, {simple NAME VALUE} or {complex NAME ARGUMENTS}
proc libertyfile::parse {path} {
    variable tokens
    variable position
    variable source $path
    set text [libertyfile::read_text $path]
    set tokens [tokens $path $text]
    set position 0
    set statements {}
    while {$position < [llength $tokens]} {
        lappend statements [statement]
    }
    return $statements
}

proc libertyfile::token {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc libertyfile::unexpected {} {
    variable source
    variable tokens
    set token [token]
    if {$token eq ""} {
        set line [lindex $tokens end 2]
        refuse "$source:$line: the file ends inside a statement"
    }
    lassign $token kind text line
    refuse "$source:$line: cannot parse the Liberty at '$text'"
}

proc libertyfile::expect {text} {
    variable position
    if {[lindex [token] 1] ne $text || [lindex [token] 0] ne "mark"} {
        unexpected
    }
    incr position
}

proc libertyfile::value {} {
    variable position
    lassign [token] kind text
    if {$kind eq "string"} {
        incr position
        return [string range $text 1 end-1]
    }
    if {$kind eq "word"} {
        incr position
        return $text
    }
    unexpected
}

proc libertyfile::statement {} {
    variable position
    if {[lindex [token] 0] ne "word"} {
        unexpected
    }
    set name [value]
    lassign [token] kind text
    if {$kind eq "mark" && $text eq ":"} {
        incr position
        set words {}
        while {[lindex [token] 1] ne ";" && [lindex [token] 0] ne "mark"} {
            lappend words [value]
        }
        expect ";"
        return [list simple $name [join $words " "]]
    }
    expect "("
    set arguments {}
    while {[lindex [token] 1] ne ")"} {
        lappend arguments [value]
        if {[lindex [token] 1] eq ","} {
            incr position
        } elseif {[lindex [token] 1] ne ")"} {
            unexpected
        }
    }
    expect ")"
    if {[lindex [token] 1] eq "\{"} {
        incr position
        set children {}
        while {[lindex [token] 1] ne "\}"} {
            if {[token] eq ""} {
                unexpected
            }
            lappend children [statement]
        }
        expect "\}"
        return [list group $name $arguments $children]
    }
    expect ";"
    return [list complex $name $arguments]
}

proc libertyfile::groups {statements name} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc libertyfile::attribute {statements name {default ""}} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return $default
}
