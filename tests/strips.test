# Strip placement and schematic sizes

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tech geometry.tcl]
set cases [file join $here cases schematics]

# Place strip columns
test strip-positions-1 {two minimum gates share the middle contact at 0.22 um steps} -body {
    gs::strip_positions 0.7 {0.15 0.15}
} -result {gates {0.9200 1.3600} contacts {0.7000 1.1400 1.5800}}

test strip-positions-long {a 0.5 um gate moves its contacts 0.395 um either side} -body {
    dict get [gs::strip_positions 1.0 {0.5}] contacts
} -result {1.0000 1.7900}

test strip-positions-mixed {a short gate after a long one} -body {
    gs::strip_positions 0 {1.0 0.15}
} -result {gates {0.6450 1.5100} contacts {0.0000 1.2900 1.7300}}

test strip-length-minimum {a gate of exactly 0.15 um is accepted} -body {
    dict get [gs::strip_positions 0 {0.15}] gates
} -result 0.2200

test strip-length-short {a gate 0.005 um under the minimum fails} -body {
    gs::strip_positions 0 {0.145}
} -returnCodes error -match glob -result {gate length 0.145 is below the 0.15 um minimum}

test strip-empty {a strip without gates fails} -body {
    gs::strip_positions 0 {}
} -returnCodes error -match glob -result {a strip needs at least one gate}

test strip-text {a word for a length fails} -body {
    gs::strip_positions 0 {long}
} -returnCodes error -match glob -result {gate length is not a number*}

# Give the end of a strip
test strip-end-1 {the last contact of a column list} -body {
    gs::strip_end 0.7 {{CLK 0.15 0.42 0.64 high} {CLKN 0.4 0.42 0.64 low}}
} -result 1.8300

test strip-end-empty {a strip end without columns fails} -body {
    gs::strip_end 0.7 {}
} -returnCodes error -match glob -result {a strip needs at least one gate}

# Give contact levels
test level-low {the low level reaches the met1 track at 1.295 um} -body {
    gs::level low
} -result {1.03 1.38 1.205 1.295}

test level-high {the high level reaches the met1 track at 1.665 um} -body {
    gs::level high
} -result {1.55 1.90 1.725 1.665}

test level-unknown {an unknown level fails} -body {
    gs::level middle
} -returnCodes error -match glob -result {gate contact level must be low or high*}

# Find li1 tracks
test track-after-exact {a position on a track returns that track} -body {
    gs::track_at_or_after 0.72
} -result 0.7200

test track-after-past {a position 0.005 um past a track returns the next one} -body {
    gs::track_at_or_after 0.725
} -result 1.2000

test track-after-before {a position before the first track returns the first} -body {
    gs::track_at_or_after -0.3
} -result 0.2400

test track-after-text {a word for a position fails} -body {
    gs::track_at_or_after left
} -returnCodes error -match glob -result {position is not a number*}

# Read schematic sizes
test sizes-read {sizes are read by device name} -body {
    set sizes [gs::schematic_sizes [file join $cases pair.spice]]
    list [dict get $sizes XMN] [dict get $sizes XMP]
} -result {{0.42 0.15} {0.64 0.5}}

test sizes-missing {a missing schematic fails} -body {
    gs::schematic_sizes [file join $cases absent.spice]
} -returnCodes error -match glob -result {no schematic*}

test sizes-no-length {a device without a length fails} -body {
    gs::schematic_sizes [file join $cases no_length.spice]
} -returnCodes error -match glob -result {device XMN in * has no w or l}

test sizes-garbled {a width that is not a number fails} -body {
    gs::schematic_sizes [file join $cases garbled.spice]
} -returnCodes error -match glob -result {width of XMN is not a number*}

test sizes-empty {a schematic without transistors fails} -body {
    gs::schematic_sizes [file join $cases empty.spice]
} -returnCodes error -match glob -result {no transistors in*}

# Describe columns
test column-both {a column with both rows} -body {
    gs::column [gs::schematic_sizes [file join $cases pair.spice]] A XMN - low
} -result {A 0.15 0.42 0 low}

test column-lengths {devices of unequal length in one column fail} -body {
    gs::column [gs::schematic_sizes [file join $cases pair.spice]] A XMN XMP low
} -returnCodes error -match glob -result {devices of the A column have lengths 0.15 and 0.5}

test column-lengths-swapped {the same mismatch fails in the other order} -body {
    gs::column [gs::schematic_sizes [file join $cases pair.spice]] A XMP2 XMN2 low
} -returnCodes error -match glob -result {devices of the A column have lengths 0.5 and 0.15}

test column-absent {a device missing from the schematic fails} -body {
    gs::column [gs::schematic_sizes [file join $cases pair.spice]] A XMQ - low
} -returnCodes error -match glob -result {no device XMQ in the schematic}

test column-none {a column with no device fails} -body {
    gs::column [gs::schematic_sizes [file join $cases pair.spice]] A - - low
} -returnCodes error -match glob -result {the A column has no device}

cleanupTests
