# Tied gates and merged pads

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tech magic.tcl]

# Record painted shapes in place of Magic
set painted {}
proc gs::paint {layer rect} {
    lappend ::painted [list $layer $rect]
}

# Describe a strip as gs::strip returns it
proc fake_strip {lengths levels} {
    set positions [gs::strip_positions 1.0 $lengths]
    return [dict merge $positions [dict create levels $levels]]
}

test tie-vpwr {a 1.0 um gate at the high level is tied up to the row top} -body {
    set ::painted {}
    gs::tie [fake_strip {0.15 1.0} {low high}] 1 VPWR
    set ::painted
} -result {{locali {2.0 1.55 2.17 3.33}}}

test tie-vgnd {a gate at the low level is tied down to the row bottom} -body {
    set ::painted {}
    gs::tie [fake_strip {0.6} {low}] 0 VGND
    lindex $::painted 0 1
} -result {1.36 0 1.53 1.38}

test tie-just-long {a 0.4 um gate leaves li1 spacing to both contacts} -body {
    set ::painted {}
    gs::tie [fake_strip {0.4} {high}] 0 VPWR
    llength $::painted
} -result 1

test tie-short {a 0.35 um gate is too short to tie through the row} -body {
    gs::tie [fake_strip {0.35} {high}] 0 VPWR
} -returnCodes error -result {gate 0 is too short to tie through the row}

test tie-rail {a tie to any other net fails} -body {
    gs::tie [fake_strip {1.0} {high}] 0 X
} -returnCodes error -result {a gate is tied to VPWR or VGND: 'X'}

test merge-pads {two low pads are joined by poly between their centres} -body {
    set ::painted {}
    gs::merge_pads [fake_strip {0.15 0.15} {low low}] 0 1
    set ::painted
} -result {{poly {1.2200 1.04 1.6600 1.37}}}

test merge-levels {pads at two levels are not merged} -body {
    gs::merge_pads [fake_strip {0.15 0.15} {low high}] 0 1
} -returnCodes error -result {gates 0 and 1 are at different levels}

cleanupTests
