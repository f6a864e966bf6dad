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

# Read a case file
proc case_text {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Write a variant of a case into the scratch folder
proc variant {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run finish_lef on an abstract and a schematic
proc finish_lef {lef schematic} {
    global root scratch
    exec tclsh [file join $root tech finish_lef.tcl] $lef $schematic [file join $scratch finished.lef]
}

set wells_schematic [makeFile "* case_cell schematic\n\n.subckt case_cell VPWR\n+ VPB VNB\n.ends" wells.spice $scratch]
set inverter_schematic [makeFile "* gs_inv_1 schematic\n\n.subckt gs_inv_1 A Y VPWR VGND VPB VNB\n.ends" inverter.spice $scratch]
set inverter [file join $root tests cases lef_inv_1.lef]

test finish-lef-wells-1 {well shapes are dropped and the substrate pin is added} -body {
    set target [file join $scratch wells.lef]
    exec tclsh [file join $root tech finish_lef.tcl] [file join $root tests cases magic_well_pins.lef] $wells_schematic $target
    set handle [open $target]
    set text [read $handle]
    close $handle
    list [regexp {nwell} $text] [regexp {PIN VNB\s+DIRECTION INOUT ;\s+USE GROUND ;\s+END VNB} $text] \
        [regexp {PIN VPB\s+DIRECTION INOUT ;\s+USE POWER ;\s+END VPB} $text] [regexp {LAYER met1} $text]
} -result {0 1 1 1}

test finish-lef-inverter {Magic's inverter abstract passes with all six pins} -body {
    finish_lef $inverter $inverter_schematic
    set handle [open [file join $scratch finished.lef]]
    set text [read $handle]
    close $handle
    regexp -all -inline -line {^\s*PIN \S+$} $text
} -result {{  PIN A} {  PIN Y} {  PIN VPWR} {  PIN VGND} {  PIN VPB} {  PIN VNB}}

test finish-lef-no-well {a cell without a well pin gets no substrate pin} -body {
    set text [case_text magic_well_pins.lef]
    regsub {  PIN VPB\n.*  END VPB\n} $text {} text
    finish_lef [variant no_well.lef $text] [makeFile ".subckt case_cell VPWR" no_well.spice $scratch]
} -result {finish_lef: case_cell}

test finish-lef-units {a LEF with a closed UNITS block passes} -body {
    set text [string map {"MACRO gs_inv_1\n" "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nMACRO gs_inv_1\n"} [case_text lef_inv_1.lef]]
    finish_lef [variant units.lef $text] $inverter_schematic
} -result {finish_lef: gs_inv_1}

test finish-lef-units-open {a UNITS block closed by END alone fails} -body {
    set text [string map {"MACRO gs_inv_1\n" "UNITS\n  DATABASE MICRONS 1000 ;\nEND\nMACRO gs_inv_1\n"} [case_text lef_inv_1.lef]]
    finish_lef [variant units_open.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*units_open.lef line 7: END inside UNITS of line 5}

test finish-lef-no-end {a LEF with its END lines removed fails} -body {
    regsub -all -line {^\s*END\M.*\n} [case_text magic_well_pins.lef] {} text
    finish_lef [variant no_end.lef $text] $wells_schematic
} -returnCodes error -match glob -result {*no_end.lef line 12: PIN inside PORT of line 9}

test finish-lef-cut {a LEF cut at 600 bytes inside a pin fails} -body {
    finish_lef [variant cut.lef [string range [case_text lef_inv_1.lef] 0 599]] $inverter_schematic
} -returnCodes error -match glob -result {*cut.lef line 29: file ends inside PORT of line 25}

test finish-lef-no-library-end {a LEF that stops just before END LIBRARY fails} -body {
    regsub {END LIBRARY\n*$} [case_text lef_inv_1.lef] {} text
    finish_lef [variant no_library_end.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*no_library_end.lef line 62: file ends without END LIBRARY}

test finish-lef-after-library {text after END LIBRARY fails} -body {
    finish_lef [variant after_library.lef "[case_text lef_inv_1.lef]VERSION 5.7 ;\n"] $inverter_schematic
} -returnCodes error -match glob -result {*after_library.lef line 65: text after END LIBRARY}

test finish-lef-no-semicolon {a statement without ';' fails} -body {
    set text [string map {"USE SIGNAL ;" "USE SIGNAL"} [case_text lef_inv_1.lef]]
    finish_lef [variant no_semicolon.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*no_semicolon.lef line 14: statement not ended by ' ;'}

test finish-lef-joined-semicolon {a ';' joined to its last word fails} -body {
    set text [string map {"SIZE 1.440 BY 3.330 ;" "SIZE 1.440 BY 3.330;"} [case_text lef_inv_1.lef]]
    finish_lef [variant joined.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*joined.lef line 9: statement not ended by ' ;'}

test finish-lef-wrong-end {a pin closed by another pin's name fails} -body {
    set text [string map {"END A" "END Y"} [case_text lef_inv_1.lef]]
    finish_lef [variant wrong_end.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*wrong_end.lef line 20: END Y inside PIN A of line 12}

test finish-lef-port-outside {a port outside a pin fails} -body {
    set text [string map {"  PIN A\n" ""} [case_text lef_inv_1.lef]]
    finish_lef [variant port_outside.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*port_outside.lef line 15: PORT inside MACRO gs_inv_1 of line 5}

test finish-lef-pin-short {a LEF one pin short of the schematic fails and names it} -body {
    regsub {  PIN A\n.*  END A\n} [case_text lef_inv_1.lef] {} text
    finish_lef [variant pin_short.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*pin_short.lef against *inverter.spice: missing pins A}

test finish-lef-pin-extra {a LEF with a pin the schematic lacks fails and names it} -body {
    regexp {  PIN A\n.*  END A\n} [case_text lef_inv_1.lef] block
    set text [string map [list "  PIN Y\n" "[string map {"PIN A" "PIN Z" "END A" "END Z"} $block]  PIN Y\n"] [case_text lef_inv_1.lef]]
    finish_lef [variant pin_extra.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*pin_extra.lef against *inverter.spice: extra pins Z}

test finish-lef-pin-renamed {a renamed pin is named as missing and as extra} -body {
    set text [string map {"PIN A\n" "PIN B\n" "END A\n" "END B\n"} [case_text lef_inv_1.lef]]
    finish_lef [variant pin_renamed.lef $text] $inverter_schematic
} -returnCodes error -match glob -result {*pin_renamed.lef against *inverter.spice: missing pins A, extra pins B}

test finish-lef-no-subckt {a schematic without the cell's subcircuit fails} -body {
    finish_lef $inverter [makeFile ".subckt gs_inv_2 A Y VPWR VGND VPB VNB\n.ends" other.spice $scratch]
} -returnCodes error -match glob -result {*no .subckt gs_inv_1 in *other.spice}

test finish-lef-no-schematic {a missing schematic fails} -body {
    finish_lef $inverter [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*cannot read *absent.spice}

test finish-lef-no-macro {a LEF without a macro fails} -body {
    finish_lef [file join $root tests cases no_macro.lef] $wells_schematic
} -returnCodes error -match glob -result {*no MACRO*}

test finish-lef-missing {a missing LEF fails} -body {
    finish_lef [file join $scratch absent.lef] $wells_schematic
} -returnCodes error -match glob -result {*absent.lef*}

test finish-lef-two-arguments {the old two-argument call fails} -body {
    exec tclsh [file join $root tech finish_lef.tcl] $inverter [file join $scratch two.lef]
} -returnCodes error -match glob -result {usage: *}

file delete -force $scratch
cleanupTests
