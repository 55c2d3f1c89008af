set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow template.tcl]

namespace eval deck {
    variable root $::root
    variable categories {tap_reach_nwell tap_reach_pwell}
    variable usage "usage: tclsh qa/rules/template_deck.tcl ?--template FILE? ?--top CELL? ?--report FILE.lyrdb? FILE.gds"
}

proc deck::refuse {message} {
    throw {DECK REFUSED} "template.drc: $message"
}

proc deck::arguments {words} {
    variable root
    variable usage

    set options [dict create template [file join $root flow crow8.template] top ""]
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        switch -glob -- $flag {
            --template - --top - --report {
                if {[llength $words] == 0} {
                    refuse "$flag needs a value\n$usage"
                }
                set words [lassign $words value]
                dict set options [string range $flag 2 end] $value
            }
            -* {
                refuse "unknown argument $flag\n$usage"
            }
            default {
                if {[dict exists $options gds]} {
                    refuse "one GDS file at a time\n$usage"
                }
                dict set options gds $flag
            }
        }
    }
    if {![dict exists $options gds]} {
        refuse "no GDS file given\n$usage"
    }
    if {![dict exists $options report]} {
        dict set options report [file rootname [dict get $options gds]].lyrdb
    }
    return $options
}

proc deck::unescape {text} {
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text]
}

proc deck::bounds {value} {
    set xs {}
    set ys {}
    foreach {-> x y} [regexp -all -inline {(-?[0-9.]+(?:e[-+]?[0-9]+)?),(-?[0-9.]+(?:e[-+]?[0-9]+)?)} $value] {
        lappend xs $x
        lappend ys $y
    }
    if {[llength $xs] == 0} {
        return ""
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return "([lindex $xs 0],[lindex $ys 0];[lindex $xs end],[lindex $ys end])"
}

# categories with their descriptions, and the items in order
proc deck::read_report {path} {
    variable categories

    if {[catch {open $path r} channel]} {
        refuse "$path: the deck wrote no report"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    set descriptions [dict create]
    foreach {-> name description} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        dict set descriptions [string trim [unescape $name] '] [unescape $description]
    }
    foreach category $categories {
        if {![dict exists $descriptions $category]} {
            refuse "$path: the report lacks $category, so the deck did not finish"
        }
    }

    set items {}
    foreach {-> body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        regexp {<category>([^<]*)</category>} $body -> category
        regexp {<cell>([^<]*)</cell>} $body -> cell
        set places {}
        foreach {-> value} [regexp -all -inline {<value>([^<]*)</value>} $body] {
            lappend places [bounds $value]
        }
        lappend items [list [string trim [unescape $category] '] [unescape $cell] [join $places " "]]
    }
    return [list $descriptions $items]
}

proc deck::main {words} {
    variable root

    set options [arguments $words]
    set gds [dict get $options gds]
    set report [dict get $options report]
    set reach [dict get [template::read [dict get $options template]] tap_reach]
    if {![file isfile $gds]} {
        refuse "$gds: no such file"
    }

    # a report left from an earlier run must not be read as this run's
    file delete $report
    file mkdir [file dirname $report]

    set klayout klayout
    if {[info exists ::env(KLAYOUT)] && $::env(KLAYOUT) ne ""} {
        set klayout $::env(KLAYOUT)
    }
    set command [list $klayout -b -r [file join $root qa rules template.drc] \
        -rd input=$gds -rd report=$report -rd reach=$reach]
    if {[dict get $options top] ne ""} {
        lappend command -rd top=[dict get $options top]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        if {[regexp -line {template\.drc: template\.drc: (.*)$} $output -> message]} {
            refuse $message
        }
        refuse "$gds: klayout did not finish\n[string trim $output]"
    }

    lassign [read_report $report] descriptions items
    foreach item $items {
        lassign $item category cell place
        set description ""
        if {[dict exists $descriptions $category]} {
            set description ": [dict get $descriptions $category]"
        }
        puts "$category at $place in $cell$description"
    }

    set count [llength $items]
    if {$count == 0} {
        puts "template.drc: $gds: passed, tap reach $reach um"
        return 0
    }
    puts "template.drc: $gds: $count [expr {$count == 1 ? "violation" : "violations"}], tap reach $reach um"
    return 1
}

# a check that cannot run exits 2, never 0
try {
    exit [deck::main $argv]
} trap {DECK REFUSED} {message} {
    puts stderr $message
    exit 2
} trap {TEMPLATE} {message} {
    puts stderr $message
    exit 2
} on error {message options} {
    puts stderr [dict get $options -errorinfo]
    exit 2
}
