namespace eval template {
    variable kinds {
        site_name           word
        site_width          length
        row_height          length
        grid                length
        track_pitch_y       length
        track_pitch_x       length
        track_offset_x      length
        pin_track_low       count
        pin_track_high      count
        landing_width       length
        landing_height      length
        rail_width          length
        nwell_bottom        length
        nwell_top           length
        nwell_overhang      length
        psd_bottom          length
        psd_top             length
        psd_overhang        length
        nmos_window_bottom  length
        nmos_window_top     length
        pmos_window_bottom  length
        pmos_window_top     length
        edge_activ          length
        edge_gatpoly        length
        edge_cont           length
        edge_metal1         length
        metal2_edge         length
        tap_ptap_psd_inset  length
        tap_ntap_top_inset  length
        tap_ntap_side_inset length
        tap_distance        length
        tap_reach           length
    }
}

proc template::fail {path line message} {
    set place $path
    if {$line ne ""} {
        append place :$line
    }
    return -code error -errorcode [list TEMPLATE $path $line] "template: $place: $message"
}

proc template::grid_steps {value grid} {
    return [expr {round($value / $grid)}]
}

proc template::on_grid {value grid} {
    set steps [grid_steps $value $grid]
    return [expr {abs($value - $steps * $grid) < 1e-6 * $grid}]
}

proc template::read {path} {
    variable kinds

    if {[catch {open $path r} channel]} {
        fail $path "" "cannot read: $channel"
    }
    if {[catch {::read $channel} text]} {
        close $channel
        fail $path "" "cannot read: $text"
    }
    close $channel

    # key and value lines
    set values [dict create]
    set number 0
    foreach entry [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $entry]
        if {[llength $words] == 0 || [string match #* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 2} {
            fail $path $number "expected a key and a value, found [llength $words] words"
        }
        lassign $words key value
        if {![dict exists $kinds $key]} {
            fail $path $number "unknown key $key"
        }
        if {[dict exists $values $key]} {
            fail $path $number "$key given twice, first on line $line($key)"
        }
        switch [dict get $kinds $key] {
            word {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                    fail $path $number "$key $value is not a word"
                }
            }
            count {
                if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                    fail $path $number "$key $value is not a whole number"
                }
            }
            length {
                # leading zeros are refused because expr reads 010 as octal
                if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} {
                    fail $path $number "$key $value is not a number"
                }
                if {$value <= 0} {
                    fail $path $number "$key $value is not positive"
                }
            }
        }
        dict set values $key $value
        set line($key) $number
    }

    dict for {key kind} $kinds {
        if {![dict exists $values $key]} {
            fail $path "" "missing key $key"
        }
    }

    # lengths in grid steps
    set grid [dict get $values grid]
    dict for {key value} $values {
        if {[dict get $kinds $key] ne "length"} {
            continue
        }
        if {![on_grid $value $grid]} {
            fail $path $line($key) "$key $value is not on the $grid grid"
        }
        set step($key) [grid_steps $value $grid]
    }

    # tracks
    if {$step(row_height) % $step(track_pitch_y) != 0} {
        fail $path $line(row_height) "row_height is not a whole number of track_pitch_y"
    }
    if {$step(site_width) % $step(track_pitch_x) != 0} {
        fail $path $line(site_width) "site_width is not a whole number of track_pitch_x"
    }
    if {2 * $step(track_offset_x) != $step(track_pitch_x)} {
        fail $path $line(track_offset_x) "track_offset_x is not half of track_pitch_x"
    }
    if {[dict get $values pin_track_low] > [dict get $values pin_track_high]} {
        fail $path $line(pin_track_low) "pin_track_low is above pin_track_high"
    }

    return $values
}
