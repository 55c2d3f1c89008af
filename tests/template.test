package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow template.tcl]

proc case {name} {
    return [file join $::root tests cases template $name.template]
}

# the real template
test template-real-1 {crow8.template reads} -body {
    set values [template::read [file join $root flow crow8.template]]
    list [dict get $values row_height] [dict get $values site_width] [dict get $values site_name]
} -result {3.36 0.48 crow8Site}

test template-real-2 {every key of crow8.template is returned} -body {
    dict size [template::read [file join $root flow crow8.template]]
} -result [dict size $template::kinds]

# file and line form
test template-form-1 {missing file} -body {
    template::read [case absent]
} -returnCodes error -match regexp -result {^template: \S*absent\.template: cannot read}

test template-form-2 {three words on a line} -body {
    template::read [case garbled_line]
} -returnCodes error -match regexp -result {^template: \S*garbled_line\.template:6: expected a key and a value, found 3 words$}

test template-form-3 {unknown key} -body {
    template::read [case unknown_key]
} -returnCodes error -match regexp -result {^template: \S*unknown_key\.template:20: unknown key rail_thickness$}

test template-form-4 {duplicated key} -body {
    template::read [case duplicate_key]
} -returnCodes error -match regexp -result {^template: \S*duplicate_key\.template:8: row_height given twice, first on line 7$}

test template-form-5 {missing key} -body {
    template::read [case missing_key]
} -returnCodes error -match regexp -result {^template: \S*missing_key\.template: missing key rail_width$}

test template-form-6 {error code names file and line} -body {
    catch {template::read [case unknown_key]} message options
    lassign [dict get $options -errorcode] code path line
    list $code [file tail $path] $line
} -result {TEMPLATE unknown_key.template 20}

# values
test template-value-1 {length that is not a number} -body {
    template::read [case not_number]
} -returnCodes error -match regexp -result {^template: \S*not_number\.template:20: rail_width thick is not a number$}

test template-value-2 {length with a leading zero} -body {
    template::read [case leading_zero]
} -returnCodes error -match regexp -result {^template: \S*leading_zero\.template:48: tap_distance 030 is not a number$}

test template-value-3 {count that is not whole} -body {
    template::read [case count_not_whole]
} -returnCodes error -match regexp -result {^template: \S*count_not_whole\.template:14: pin_track_low 2.5 is not a whole number$}

test template-value-4 {zero length} -body {
    template::read [case zero_length]
} -returnCodes error -match regexp -result {^template: \S*zero_length\.template:20: rail_width 0 is not positive$}

test template-value-5 {negative length} -body {
    template::read [case negative_length]
} -returnCodes error -match regexp -result {^template: \S*negative_length\.template:20: rail_width -0.28 is not positive$}

# grid
test template-grid-1 {length half a grid step off} -body {
    template::read [case off_grid_fine]
} -returnCodes error -match regexp -result {^template: \S*off_grid_fine\.template:16: landing_width 0.2925 is not on the 0.005 grid$}

test template-grid-2 {length one nanometre off the grid} -body {
    template::read [case off_grid_step]
} -returnCodes error -match regexp -result {^template: \S*off_grid_step\.template:16: landing_width 0.293 is not on the 0.005 grid$}

test template-grid-3 {grid steps of a length} -body {
    list [template::grid_steps 3.36 0.005] [template::grid_steps 0.42 0.005] [template::grid_steps 30 0.005]
} -result {672 84 6000}

test template-grid-4 {on_grid} -body {
    list [template::on_grid 0.29 0.005] [template::on_grid 0.293 0.005] [template::on_grid 0.2925 0.005]
} -result {1 0 0}

# tracks
test template-track-1 {row_height one grid step past 8 tracks} -body {
    template::read [case row_height_past]
} -returnCodes error -match regexp -result {^template: \S*row_height_past\.template:7: row_height is not a whole number of track_pitch_y$}

test template-track-2 {row_height on 9 tracks} -body {
    dict get [template::read [case row_height_on]] row_height
} -result 3.78

test template-track-3 {site_width one grid step past a track} -body {
    template::read [case site_width_past]
} -returnCodes error -match regexp -result {^template: \S*site_width_past\.template:6: site_width is not a whole number of track_pitch_x$}

test template-track-4 {site_width on 2 tracks} -body {
    dict get [template::read [case site_width_on]] site_width
} -result 0.96

test template-track-5 {track_offset_x not half the pitch} -body {
    template::read [case track_offset_off]
} -returnCodes error -match regexp -result {^template: \S*track_offset_off\.template:13: track_offset_x is not half of track_pitch_x$}

test template-track-6 {pin_track_low above pin_track_high} -body {
    template::read [case pin_tracks_crossed]
} -returnCodes error -match regexp -result {^template: \S*pin_tracks_crossed\.template:14: pin_track_low is above pin_track_high$}

test template-track-7 {pin_track_low equal to pin_track_high} -body {
    set values [template::read [case pin_tracks_equal]]
    list [dict get $values pin_track_low] [dict get $values pin_track_high]
} -result {6 6}

cleanupTests
