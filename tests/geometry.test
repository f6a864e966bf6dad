# Template geometry tests

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tech geometry.tcl]

# Check numbers
test number-integer-1 {whole number is accepted} -body {
    gs::number 3 width
} -result 3

test number-decimal-1 {decimal is returned unchanged} -body {
    gs::number 0.185 width
} -result 0.185

test number-negative-1 {negative coordinate is accepted} -body {
    gs::number -0.19 "implant edge"
} -result -0.19

test number-exponent-1 {exponent form is accepted} -body {
    gs::number 1e-3 step
} -result 1e-3

test number-empty-1 {empty value} -body {
    gs::number "" width
} -returnCodes error -match glob -result {width is not a number: ''}

test number-text-1 {word instead of a number} -body {
    gs::number wide "cell width"
} -returnCodes error -match glob -result {cell width is not a number: 'wide'}

test number-dots-1 {two decimal points} -body {
    gs::number 1.2.3 width
} -returnCodes error -match glob -result {width is not a number: '1.2.3'}

test number-list-1 {two numbers in one value} -body {
    gs::number {0.1 0.2} width
} -returnCodes error -match glob -result {width is not a number: '0.1 0.2'}

test number-nan-1 {not-a-number is rejected} -body {
    gs::number NaN width
} -returnCodes error -match glob -result {width is not a number: 'NaN'}

test number-inf-1 {infinity is rejected} -body {
    gs::number Inf width
} -returnCodes error -match glob -result {width is not a number: 'Inf'}

# Snap to the grid
test snap-grid-1 {value on the grid is kept} -body {
    gs::snap 0.24
} -result 0.2400

test snap-grid-2 {value 0.001 above the grid rounds down} -body {
    gs::snap 0.241
} -result 0.2400

test snap-grid-3 {value 0.001 below the grid rounds up} -body {
    gs::snap 0.239
} -result 0.2400

test snap-grid-4 {value 0.004 above the grid rounds up} -body {
    gs::snap 0.244
} -result 0.2450

test snap-zero-1 {zero} -body {
    gs::snap 0
} -result 0.0000

test snap-negative-1 {negative value rounds towards the nearest point} -body {
    gs::snap -0.237
} -result -0.2350

test snap-noise-1 {floating point noise is removed} -body {
    gs::snap [expr {0.1 + 0.2}]
} -result 0.3000

test snap-step-1 {coarser step} -body {
    gs::snap 0.237 0.01
} -result 0.2400

test snap-step-2 {site step} -body {
    gs::snap 1.3 0.48
} -result 1.4400

test snap-step-3 {empty step falls back to the grid} -body {
    gs::snap 0.237 ""
} -result 0.2350

test snap-empty-1 {empty value} -body {
    gs::snap ""
} -returnCodes error -match glob -result {value is not a number: ''}

test snap-text-1 {word instead of a value} -body {
    gs::snap edge
} -returnCodes error -match glob -result {value is not a number: 'edge'}

test snap-step-text-1 {word instead of a step} -body {
    gs::snap 1 fine
} -returnCodes error -match glob -result {grid step is not a number: 'fine'}

test snap-step-zero-1 {zero step} -body {
    gs::snap 1 0
} -returnCodes error -match glob -result {grid step must be positive: 0}

test snap-step-negative-1 {negative step} -body {
    gs::snap 1 -0.005
} -returnCodes error -match glob -result {grid step must be positive: -0.005}

# Convert to internal units
test internal-grid-1 {coordinate on the grid} -body {
    gs::internal 0.235
} -result 47

test internal-grid-2 {coordinate 0.001 above the grid} -body {
    gs::internal 0.236
} -returnCodes error -match glob -result {coordinate 0.236 um is off the 0.005 um grid}

test internal-grid-3 {coordinate 0.001 below the grid} -body {
    gs::internal 0.234
} -returnCodes error -match glob -result {coordinate 0.234 um is off the 0.005 um grid}

test internal-row-1 {row height} -body {
    gs::internal 3.33
} -result 666

test internal-zero-1 {zero} -body {
    gs::internal 0
} -result 0

test internal-negative-1 {implant bottom below the row} -body {
    gs::internal -0.19
} -result -38

test internal-snapped-1 {snapped value converts cleanly} -body {
    gs::internal [gs::snap 0.237]
} -result 47

test internal-empty-1 {empty coordinate} -body {
    gs::internal ""
} -returnCodes error -match glob -result {coordinate is not a number: ''}

test internal-text-1 {word instead of a coordinate} -body {
    gs::internal left
} -returnCodes error -match glob -result {coordinate is not a number: 'left'}

# Size cells
test width-sites-1 {one site} -body {
    gs::cell_width 1
} -result 0.4800

test width-sites-2 {three sites} -body {
    gs::cell_width 3
} -result 1.4400

test width-sites-3 {seven sites} -body {
    gs::cell_width 7
} -result 3.3600

test width-zero-1 {no sites} -body {
    gs::cell_width 0
} -returnCodes error -match glob -result {site count must be a positive whole number: '0'}

test width-negative-1 {negative site count} -body {
    gs::cell_width -2
} -returnCodes error -match glob -result {site count must be a positive whole number: '-2'}

test width-fraction-1 {half a site} -body {
    gs::cell_width 1.5
} -returnCodes error -match glob -result {site count must be a positive whole number: '1.5'}

test width-decimal-1 {whole count written as a decimal} -body {
    gs::cell_width 2.0
} -returnCodes error -match glob -result {site count must be a positive whole number: '2.0'}

test width-empty-1 {empty site count} -body {
    gs::cell_width ""
} -returnCodes error -match glob -result {site count must be a positive whole number: ''}

test width-text-1 {word instead of a count} -body {
    gs::cell_width two
} -returnCodes error -match glob -result {site count must be a positive whole number: 'two'}

# List li1 tracks
test li1-tracks-1 {one site} -body {
    gs::li1_tracks 0.48
} -result 0.2400

test li1-tracks-2 {two sites} -body {
    gs::li1_tracks 0.96
} -result {0.2400 0.7200}

test li1-tracks-3 {five sites} -body {
    gs::li1_tracks 2.4
} -result {0.2400 0.7200 1.2000 1.6800 2.1600}

test li1-tracks-4 {width from a site count} -body {
    gs::li1_tracks [gs::cell_width 4]
} -result {0.2400 0.7200 1.2000 1.6800}

test li1-edge-1 {track on the right edge is left out} -body {
    gs::li1_tracks 0.72
} -result 0.2400

test li1-edge-2 {track 0.005 inside the right edge is listed} -body {
    gs::li1_tracks 0.725
} -result {0.2400 0.7200}

test li1-empty-1 {empty width} -body {
    gs::li1_tracks ""
} -returnCodes error -match glob -result {cell width is not a number: ''}

test li1-text-1 {word instead of a width} -body {
    gs::li1_tracks wide
} -returnCodes error -match glob -result {cell width is not a number: 'wide'}

test li1-width-zero-1 {zero width} -body {
    gs::li1_tracks 0
} -returnCodes error -match glob -result {cell width must be positive*}

test li1-width-negative-1 {negative width} -body {
    gs::li1_tracks -0.48
} -returnCodes error -match glob -result {cell width must be positive*}

# List met1 tracks
test met1-tracks-1 {nine tracks on the 0.37 pitch} -body {
    gs::met1_tracks
} -result {0.1850 0.5550 0.9250 1.2950 1.6650 2.0350 2.4050 2.7750 3.1450}

test met1-symmetry-1 {outer tracks sit evenly about the row centre} -body {
    set tracks [gs::met1_tracks]
    format %.3f [expr {[lindex $tracks 0] + [lindex $tracks end]}]
} -result 3.330

test met1-args-1 {stray argument} -body {
    gs::met1_tracks 9
} -returnCodes error -match glob -result {wrong # args*}

# List free met1 tracks
test free-tracks-1 {tracks between the rails} -body {
    gs::free_met1_tracks
} -result {0.5550 0.9250 1.2950 1.6650 2.0350 2.4050 2.7750}

# Move the track offset so that a track lands on the lowest free centre.
# That centre is 0.24 + 0.14 + 0.085 + 0.03 = 0.495 um, and the highest is 3.33 - 0.495 = 2.835 um.
test free-lowest-1 {track exactly at the lowest free position is kept} -setup {
    set saved_offset $gs::met1_offset
    set gs::met1_offset 0.125
} -body {
    gs::free_met1_tracks
} -cleanup {
    set gs::met1_offset $saved_offset
} -result {0.4950 0.8650 1.2350 1.6050 1.9750 2.3450 2.7150}

test free-lowest-2 {track 0.005 below the lowest free position is dropped} -setup {
    set saved_offset $gs::met1_offset
    set gs::met1_offset 0.12
} -body {
    gs::free_met1_tracks
} -cleanup {
    set gs::met1_offset $saved_offset
} -result {0.8600 1.2300 1.6000 1.9700 2.3400 2.7100}

test free-highest-1 {track exactly at the highest free position is kept} -setup {
    set saved_offset $gs::met1_offset
    set gs::met1_offset 0.245
} -body {
    gs::free_met1_tracks
} -cleanup {
    set gs::met1_offset $saved_offset
} -result {0.6150 0.9850 1.3550 1.7250 2.0950 2.4650 2.8350}

test free-highest-2 {track 0.005 above the highest free position is dropped} -setup {
    set saved_offset $gs::met1_offset
    set gs::met1_offset 0.25
} -body {
    gs::free_met1_tracks
} -cleanup {
    set gs::met1_offset $saved_offset
} -result {0.6200 0.9900 1.3600 1.7300 2.1000 2.4700}

test free-args-1 {stray argument} -body {
    gs::free_met1_tracks all
} -returnCodes error -match glob -result {wrong # args*}

# Check rectangles
test rect-ok-1 {cell outline} -body {
    gs::rect {0 0 0.48 3.33}
} -result {0 0 0.48 3.33}

test rect-negative-1 {implant band below the row} -body {
    gs::rect {-0.19 -0.19 0.67 3.52}
} -result {-0.19 -0.19 0.67 3.52}

test rect-small-1 {one grid step square} -body {
    gs::rect {0 0 0.005 0.005}
} -result {0 0 0.005 0.005}

test rect-empty-1 {empty rectangle} -body {
    gs::rect ""
} -returnCodes error -match glob -result {rectangle needs four numbers: ''}

test rect-three-1 {three coordinates} -body {
    gs::rect {0 0 1}
} -returnCodes error -match glob -result {rectangle needs four numbers: '0 0 1'}

test rect-five-1 {five coordinates} -body {
    gs::rect {0 0 1 1 1}
} -returnCodes error -match glob -result {rectangle needs four numbers: '0 0 1 1 1'}

test rect-text-1 {word among the coordinates} -body {
    gs::rect {0 0 right 1}
} -returnCodes error -match glob -result {rectangle coordinate is not a number: 'right'}

test rect-brace-1 {unbalanced brace} -body {
    gs::rect "\{0 0 1 1"
} -returnCodes error -match glob -result {unmatched open brace in list}

test rect-inverted-1 {left and right swapped} -body {
    gs::rect {1 0 0 1}
} -returnCodes error -match glob -result {rectangle is empty or inverted: '1 0 0 1'}

test rect-inverted-2 {bottom and top swapped} -body {
    gs::rect {0 1 1 0}
} -returnCodes error -match glob -result {rectangle is empty or inverted: '0 1 1 0'}

test rect-zero-width-1 {zero width} -body {
    gs::rect {0.24 0 0.24 1}
} -returnCodes error -match glob -result {rectangle is empty or inverted: '0.24 0 0.24 1'}

test rect-zero-height-1 {zero height} -body {
    gs::rect {0 0.5 1 0.5}
} -returnCodes error -match glob -result {rectangle is empty or inverted: '0 0.5 1 0.5'}

# Find pin crossings
test crossings-exact-1 {pin holds one mcon exactly} -body {
    gs::track_crossings {0.155 1.58 0.325 1.75} 0.96
} -result {{0.2400 1.6650}}

test crossings-short-1 {pin 0.005 short on the right} -body {
    gs::track_crossings {0.155 1.58 0.32 1.75} 0.96
} -result {}

test crossings-short-2 {pin 0.005 short on the left} -body {
    gs::track_crossings {0.16 1.58 0.325 1.75} 0.96
} -result {}

test crossings-short-3 {pin 0.005 short at the top} -body {
    gs::track_crossings {0.155 1.58 0.325 1.745} 0.96
} -result {}

test crossings-short-4 {pin 0.005 short at the bottom} -body {
    gs::track_crossings {0.155 1.585 0.325 1.75} 0.96
} -result {}

test crossings-column-1 {tall pin holds every free track} -body {
    gs::track_crossings {0.155 0.47 0.325 2.86} 0.96
} -result {{0.2400 0.5550} {0.2400 0.9250} {0.2400 1.2950} {0.2400 1.6650} {0.2400 2.0350} {0.2400 2.4050} {0.2400 2.7750}}

test crossings-block-1 {wide pin lists crossings column by column} -body {
    gs::track_crossings {0.155 1.21 0.805 1.75} 0.96
} -result {{0.2400 1.2950} {0.2400 1.6650} {0.7200 1.2950} {0.7200 1.6650}}

test crossings-rail-1 {rail track is not offered} -body {
    gs::track_crossings {0.1 0 0.4 0.4} 0.96
} -result {}

test crossings-outside-1 {pin past the cell edge} -body {
    gs::track_crossings {1.0 1.58 1.3 1.75} 0.96
} -result {}

test crossings-outside-2 {same pin in a wider cell} -body {
    gs::track_crossings {1.0 1.58 1.3 1.75} 1.44
} -result {{1.2000 1.6650}}

test crossings-rect-1 {three coordinates} -body {
    gs::track_crossings {0.155 1.58 0.325} 0.96
} -returnCodes error -match glob -result {rectangle needs four numbers*}

test crossings-rect-2 {inverted pin} -body {
    gs::track_crossings {0.325 1.58 0.155 1.75} 0.96
} -returnCodes error -match glob -result {rectangle is empty or inverted*}

test crossings-width-empty-1 {empty cell width} -body {
    gs::track_crossings {0.155 1.58 0.325 1.75} ""
} -returnCodes error -match glob -result {cell width is not a number: ''}

test crossings-width-zero-1 {zero cell width} -body {
    gs::track_crossings {0.155 1.58 0.325 1.75} 0
} -returnCodes error -match glob -result {cell width must be positive*}

# Place gates
test gates-one-1 {single finger sits on the centre} -body {
    gs::gate_centres 0.48 1 0.5
} -result 0.4800

test gates-two-1 {two fingers} -body {
    gs::gate_centres 0.48 2 0.5
} -result {0.2300 0.7300}

test gates-three-1 {three fingers} -body {
    gs::gate_centres 0.72 3 0.43
} -result {0.2900 0.7200 1.1500}

test gates-four-1 {four fingers} -body {
    gs::gate_centres 0.96 4 0.43
} -result {0.3150 0.7450 1.1750 1.6050}

test gates-snap-1 {each centre is snapped to the grid} -body {
    gs::gate_centres 0.48 2 0.433
} -result {0.2650 0.6950}

test gates-fingers-zero-1 {no fingers} -body {
    gs::gate_centres 0.48 0 0.5
} -returnCodes error -match glob -result {finger count must be a positive whole number: '0'}

test gates-fingers-negative-1 {negative finger count} -body {
    gs::gate_centres 0.48 -2 0.5
} -returnCodes error -match glob -result {finger count must be a positive whole number: '-2'}

test gates-fingers-fraction-1 {fractional finger count} -body {
    gs::gate_centres 0.48 1.5 0.5
} -returnCodes error -match glob -result {finger count must be a positive whole number: '1.5'}

test gates-fingers-empty-1 {empty finger count} -body {
    gs::gate_centres 0.48 "" 0.5
} -returnCodes error -match glob -result {finger count must be a positive whole number: ''}

test gates-pitch-zero-1 {zero pitch} -body {
    gs::gate_centres 0.48 2 0
} -returnCodes error -match glob -result {gate pitch must be positive: 0}

test gates-pitch-negative-1 {negative pitch} -body {
    gs::gate_centres 0.48 2 -0.43
} -returnCodes error -match glob -result {gate pitch must be positive: -0.43}

test gates-pitch-empty-1 {empty pitch} -body {
    gs::gate_centres 0.48 2 ""
} -returnCodes error -match glob -result {gate pitch is not a number: ''}

test gates-centre-text-1 {word instead of a centre} -body {
    gs::gate_centres middle 2 0.5
} -returnCodes error -match glob -result {device centre is not a number: 'middle'}

# Check side clearances
test sides-li1-1 {li1 exactly at both clearances} -body {
    gs::check_sides li1 {0.085 0.5 0.875 1.0} 0.96
} -result {0.085 0.5 0.875 1.0}

test sides-li1-2 {li1 0.005 over the left clearance} -body {
    gs::check_sides li1 {0.08 0.5 0.875 1.0} 0.96
} -returnCodes error -match glob -result {li1 shape 0.08 0.5 0.875 1.0 lies within 0.085 um of a side}

test sides-li1-3 {li1 0.005 over the right clearance} -body {
    gs::check_sides li1 {0.085 0.5 0.88 1.0} 0.96
} -returnCodes error -match glob -result {li1 shape 0.085 0.5 0.88 1.0 lies within 0.085 um of a side}

test sides-met1-1 {met1 exactly at both clearances} -body {
    gs::check_sides met1 {0.07 0.5 0.89 1.0} 0.96
} -result {0.07 0.5 0.89 1.0}

test sides-met1-2 {met1 0.005 over the left clearance} -body {
    gs::check_sides met1 {0.065 0.5 0.89 1.0} 0.96
} -returnCodes error -match glob -result {met1 shape 0.065 0.5 0.89 1.0 lies within 0.070 um of a side}

test sides-met1-3 {met1 0.005 over the right clearance} -body {
    gs::check_sides met1 {0.07 0.5 0.895 1.0} 0.96
} -returnCodes error -match glob -result {met1 shape 0.07 0.5 0.895 1.0 lies within 0.070 um of a side}

test sides-poly-1 {poly exactly at both clearances} -body {
    gs::check_sides poly {0.105 0.5 0.855 1.0} 0.96
} -result {0.105 0.5 0.855 1.0}

test sides-poly-2 {poly 0.005 over the left clearance} -body {
    gs::check_sides poly {0.1 0.5 0.855 1.0} 0.96
} -returnCodes error -match glob -result {poly shape 0.1 0.5 0.855 1.0 lies within 0.105 um of a side}

test sides-poly-3 {poly 0.005 over the right clearance} -body {
    gs::check_sides poly {0.105 0.5 0.86 1.0} 0.96
} -returnCodes error -match glob -result {poly shape 0.105 0.5 0.86 1.0 lies within 0.105 um of a side}

test sides-diff-1 {diff exactly at both clearances} -body {
    gs::check_sides diff {0.135 0.5 0.825 1.0} 0.96
} -result {0.135 0.5 0.825 1.0}

test sides-diff-2 {diff 0.005 over the left clearance} -body {
    gs::check_sides diff {0.13 0.5 0.825 1.0} 0.96
} -returnCodes error -match glob -result {diff shape 0.13 0.5 0.825 1.0 lies within 0.135 um of a side}

test sides-diff-3 {diff 0.005 over the right clearance} -body {
    gs::check_sides diff {0.135 0.5 0.83 1.0} 0.96
} -returnCodes error -match glob -result {diff shape 0.135 0.5 0.83 1.0 lies within 0.135 um of a side}

test sides-layer-1 {layer without a side rule} -body {
    gs::check_sides met2 {0.2 0.5 0.7 1.0} 0.96
} -returnCodes error -match glob -result {no side clearance for layer 'met2'}

test sides-layer-2 {empty layer} -body {
    gs::check_sides "" {0.2 0.5 0.7 1.0} 0.96
} -returnCodes error -match glob -result {no side clearance for layer ''}

test sides-rect-1 {three coordinates} -body {
    gs::check_sides li1 {0.2 0.5 0.7} 0.96
} -returnCodes error -match glob -result {rectangle needs four numbers*}

test sides-rect-2 {inverted shape} -body {
    gs::check_sides li1 {0.7 0.5 0.2 1.0} 0.96
} -returnCodes error -match glob -result {rectangle is empty or inverted*}

test sides-width-text-1 {word instead of a cell width} -body {
    gs::check_sides li1 {0.2 0.5 0.7 1.0} wide
} -returnCodes error -match glob -result {cell width is not a number: 'wide'}

test sides-width-zero-1 {zero cell width} -body {
    gs::check_sides li1 {0.2 0.5 0.7 1.0} 0
} -returnCodes error -match glob -result {cell width must be positive*}

# Turn wires into rectangles
test segment-horizontal-1 {a horizontal li1 wire} -body {
    gs::segment 0.24 1.295 1.2 1.295 0.17
} -result {0.2400 1.2100 1.2000 1.3800}

test segment-vertical-1 {a vertical wire drawn downwards} -body {
    gs::segment 0.72 2.775 0.72 0.555 0.14
} -result {0.6500 0.5550 0.7900 2.7750}

test segment-diagonal-1 {a wire 0.005 um off straight fails} -body {
    gs::segment 0.24 1.295 1.2 1.3 0.17
} -returnCodes error -match glob -result {*is not straight or has no length}

test segment-point-1 {a wire of no length fails} -body {
    gs::segment 0.24 1.295 0.24 1.295 0.17
} -returnCodes error -match glob -result {*is not straight or has no length}

test segment-width-zero-1 {a wire of no width fails} -body {
    gs::segment 0.24 1.295 1.2 1.295 0
} -returnCodes error -match glob -result {wire width must be positive*}

test segment-text-1 {a word for an end fails} -body {
    gs::segment left 1.295 1.2 1.295 0.17
} -returnCodes error -match glob -result {wire end is not a number*}

# Size mcon pads
test mcon-pads-1 {pads of an mcon on a crossing} -body {
    set pads [gs::mcon_pads 0.72 1.295]
    list [dict get $pads mcon] [dict get $pads li1] [dict get $pads met1]
} -result {{0.6350 1.2100 0.8050 1.3800} {0.6350 1.2100 0.8050 1.3800} {0.5750 1.1800 0.8650 1.4100}}

test mcon-pads-text-1 {a word for a position fails} -body {
    gs::mcon_pads 0.72 track
} -returnCodes error -match glob -result {via y is not a number*}

# Shift rectangles
test shift-1 {a rectangle moved up and left} -body {
    gs::shift {0.135 -0.41 0.305 -0.24} -0.22 1.2
} -result {-0.0850 0.7900 0.0850 0.9600}

test shift-garbled-1 {a rectangle of three numbers fails} -body {
    gs::shift {0.135 -0.41 0.305} 0 0
} -returnCodes error -match glob -result {rectangle needs four numbers*}

test shift-text-1 {a word for the shift fails} -body {
    gs::shift {0.135 -0.41 0.305 -0.24} up 0
} -returnCodes error -match glob -result {shift is not a number*}

cleanupTests
