set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow template.tcl]
source [file join $root qa netlist.tcl]

namespace eval deck {
    variable root $::root
    variable modes {
        cell {rail_width rail_layer pin_off_track nwell_edge psd_edge gate_window edge_clearance metal2_edge cell_width boundary}
        array {master orientation origin_grid row_rails rail_continuity nwell_band psd_band}
        block {master orientation origin_grid row_rails rail_continuity nwell_band psd_band tap_reach_nwell tap_reach_pwell}
        reach {tap_reach_nwell tap_reach_pwell}
    }
    variable usage "usage: tclsh qa/rules/template_deck.tcl --mode cell|array|block|reach ?--template FILE? ?--top CELL? ?--report FILE.lyrdb? ?--lef FILE? ?--schematic FILE? ?--tap CELL? ?--cells NAMES? FILE.gds"
}

proc deck::refuse {message} {
    throw {DECK REFUSED} "template.drc: $message"
}

proc deck::arguments {words} {
    variable root
    variable usage

    set options [dict create template [file join $root flow crow8.template] top "" tap "" cells ""]
    while {[llength $words] > 0} {
        set words [lassign $words flag]
        switch -glob -- $flag {
            --template - --top - --report - --mode - --lef - --schematic - --tap - --cells {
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
    if {![dict exists $options mode] || ![dict exists $::deck::modes [dict get $options mode]]} {
        refuse "--mode must be one of [join [dict keys $::deck::modes] {, }]\n$usage"
    }
    if {[dict get $options mode] eq "cell"} {
        foreach key {lef schematic} {
            if {![dict exists $options $key]} {
                refuse "--mode cell needs --$key\n$usage"
            }
        }
    }
    if {[dict get $options mode] in {array block} && [dict get $options cells] eq ""} {
        refuse "--mode [dict get $options mode] needs --cells\n$usage"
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
proc deck::read_report {path categories} {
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

# the SIZE of the one macro of a LEF file
proc deck::lef_size {path name} {
    if {[catch {open $path r} channel]} {
        refuse "$path: cannot read"
    }
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $name\\s.*?\\mSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        refuse "$path: no SIZE of $name"
    }
    return [list $width $height]
}

# the signal ports of a cell's schematic netlist, read by the netlist checks' own reader
proc deck::signal_ports {path name} {
    try {
        set cell [netlist::read $path $name]
    } trap {NETLIST} {message} {
        refuse $message
    }
    return [lmap port [dict get $cell ports] {expr {[netlist::is_rail $port] ? [continue] : $port}}]
}

proc deck::main {words} {
    variable root
    variable modes

    set options [arguments $words]
    set gds [dict get $options gds]
    set report [dict get $options report]
    set mode [dict get $options mode]
    set values [template::read [dict get $options template]]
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
        -rd input=$gds -rd report=$report -rd mode=$mode -rd reach=[dict get $values tap_reach]]
    dict for {key value} $values {
        lappend command -rd $key=$value
    }
    if {$mode eq "cell"} {
        set name [expr {[dict get $options top] ne "" ? [dict get $options top] : [file rootname [file tail $gds]]}]
        lassign [lef_size [dict get $options lef] $name] width height
        lappend command -rd lef_width=$width -rd lef_height=$height \
            -rd ports=[join [signal_ports [dict get $options schematic] $name] { }] -rd tap=[dict get $options tap]
    }
    if {$mode in {array block}} {
        lappend command -rd cells=[dict get $options cells] -rd tap=[dict get $options tap]
    }
    if {[dict get $options top] ne ""} {
        lappend command -rd top=[dict get $options top]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        if {[regexp -line {template\.drc: template\.drc: (.*)$} $output -> message]} {
            refuse $message
        }
        refuse "$gds: klayout did not finish\n[string trim $output]"
    }

    set placed ""
    if {$mode in {array block}} {
        if {![regexp -line {^template\.drc: placed ([0-9]+) cells$} $output -> number]} {
            refuse "$gds: the deck gave no count of placed cells"
        }
        set placed ", $number placed cells"
    }
    lassign [read_report $report [dict get $modes $mode]] descriptions items
    set counts [dict create]
    foreach item $items {
        lassign $item category cell place
        set description ""
        if {[dict exists $descriptions $category]} {
            set description ": [dict get $descriptions $category]"
        }
        puts "$category at $place in $cell$description"
        dict incr counts $category
    }

    set left_out ""
    switch -- $mode {
        cell { set left_out ", tap reach left out (a cell alone is out of reach by design)" }
        array { set left_out ", tap reach left out (the array does not hold a tap within reach of every cell)" }
    }
    set reach [dict get $values tap_reach]
    set judged [expr {$mode in {block reach} ? ", tap reach $reach um" : ""}]
    set rules [expr {$mode eq "reach" ? "" : " ($mode rules$placed"}]
    set count [llength $items]
    if {$count == 0} {
        puts "template.drc: $gds: passed$judged[expr {$rules eq "" ? "" : "$rules)"}]$left_out"
        return 0
    }
    set listed {}
    dict for {category number} $counts {
        lappend listed "$category $number"
    }
    set kinds [expr {$rules eq "" ? "" : "$rules: [join $listed {, }])"}]
    puts "template.drc: $gds: $count [expr {$count == 1 ? "violation" : "violations"}]$judged$kinds$left_out"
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
