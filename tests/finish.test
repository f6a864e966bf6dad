# Finishing steps for GDS and LEF

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set scratch [file join $root build tests finish_[pid]]
file mkdir $scratch

# Run finish_gds on a generated case
proc finish_case {case} {
    global root python scratch
    set source [file join $scratch $case.gds]
    set target [file join $scratch $case.out.gds]
    exec $python [file join $root tests cases implant_case.py] $source $case
    exec $python [file join $root tech finish_gds.py] [file join $root tech template.tcl] $source $target case
    return $target
}

# Read the merged boxes of one layer
proc boxes {gds layer} {
    global root python
    return [split [string trim [exec $python [file join $root tests cases gds_boxes.py] $gds case $layer]] "\n"]
}

test finish-gds-plain-1 {a plain cell gets one band of each implant} -body {
    set gds [finish_case plain]
    list [boxes $gds 93/44] [boxes $gds 94/20] [boxes $gds 81/4]
} -result {{{0.000 -0.190 1.440 1.665}} {{0.000 1.665 1.440 3.520}} {{0.000 0.000 1.440 3.330}}}

test finish-gds-tap-1 {a tap's implants swap over the cell width and keep the rail strips} -body {
    set gds [finish_case tap]
    list [boxes $gds 93/44] [boxes $gds 94/20]
} -result {{{0.000 -0.190 0.480 0.225} {0.000 0.925 0.480 1.665} {0.000 2.405 0.480 3.105}} {{0.000 0.225 0.480 0.925} {0.000 1.665 0.480 2.405} {0.000 3.105 0.480 3.520}}}

test finish-gds-strip-exact {an island that leaves exactly the strip is kept} -body {
    boxes [finish_case strip_exact] 94/20
} -result {{0.000 0.190 0.480 1.285} {0.000 1.665 0.480 3.520}}

test finish-gds-strip-short {an island 0.005 um into the bottom strip fails} -body {
    finish_case strip_short
} -returnCodes error -match glob -result {*leaving less than the implant strip*}

test finish-gds-strip-short-top {an island 0.005 um into the top strip fails} -body {
    finish_case strip_short_top
} -returnCodes error -match glob -result {*leaving less than the implant strip*}

test finish-gds-straddle {an implant across the split fails} -body {
    finish_case straddle
} -returnCodes error -match glob -result {*across the implant split*}

test finish-gds-tall {an outline 0.005 um taller than a row fails} -body {
    finish_case tall
} -returnCodes error -match glob -result {*is not a row cell*}

test finish-gds-no-boundary {a layout without a boundary fails} -body {
    finish_case no_boundary
} -returnCodes error -match glob -result {*has no boundary*}

test finish-gds-garbled {a file that is not GDS fails} -body {
    set source [makeFile "not a layout" garbled.gds $scratch]
    exec $python [file join $root tech finish_gds.py] [file join $root tech template.tcl] $source [file join $scratch garbled.out.gds] case
} -returnCodes error -match glob -result {*cannot read*}

test finish-lef-wells-1 {well shapes are dropped and the substrate pin is added} -body {
    set target [file join $scratch wells.lef]
    exec tclsh [file join $root tech finish_lef.tcl] [file join $root tests cases magic_well_pins.lef] $target
    set handle [open $target]
    set text [read $handle]
    close $handle
    list [regexp {nwell} $text] [regexp {PIN VNB\s+DIRECTION INOUT ;\s+USE GROUND ;\s+END VNB} $text] \
        [regexp {PIN VPB\s+DIRECTION INOUT ;\s+USE POWER ;\s+END VPB} $text] [regexp {LAYER met1} $text]
} -result {0 1 1 1}

test finish-lef-no-macro {a LEF without a macro fails} -body {
    exec tclsh [file join $root tech finish_lef.tcl] [file join $root tests cases no_macro.lef] [file join $scratch none.lef]
} -returnCodes error -match glob -result {*no MACRO*}

test finish-lef-missing {a missing LEF fails} -body {
    exec tclsh [file join $root tech finish_lef.tcl] [file join $scratch absent.lef] [file join $scratch absent.out.lef]
} -returnCodes error -match glob -result {*absent.lef*}

file delete -force $scratch
cleanupTests
