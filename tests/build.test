# Build rules of the Makefile

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gatedsampling_build_[pid]]
file mkdir $scratch

# Copy the sources into a fresh folder
# The copy follows symbolic links, since a case deletes files in it and a copied link
# would delete them from the sources.
proc copy_sources {name} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach item {Makefile tech cells} {
        exec cp -RL [file join $root $item] $folder
    }
    return $folder
}

# Run make on the inverter alone
proc make_inverter {folder args} {
    exec make -C $folder CELLS=gs_inv_1 {*}$args 2>@1
}

# Read a whole file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test build-inverter {the inverter builds to the LEF in views/lef} -body {
    puts "build: drawing gs_inv_1 in a copy"
    set folder [copy_sources inverter]
    make_inverter $folder cells
    string equal [slurp [file join $folder build lef gs_inv_1.lef]] [slurp [file join $root views lef gs_inv_1.lef]]
} -result 1

test build-layout-removed {a removed layout stops a built tree} -body {
    puts "build: removing the layout of a built gs_inv_1"
    set folder [copy_sources layout]
    make_inverter $folder cells
    file delete [file join $folder cells gs_inv_1 layout.tcl]
    make_inverter $folder cells
} -returnCodes error -match glob -result {*No rule to make target 'cells/gs_inv_1/layout.tcl'*}

test build-schematic-removed {a removed schematic stops a built tree} -body {
    puts "build: removing the schematic of a built gs_inv_1"
    set folder [copy_sources schematic]
    make_inverter $folder cells
    file delete [file join $folder cells gs_inv_1 gs_inv_1.spice]
    make_inverter $folder cells
} -returnCodes error -match glob -result {*No rule to make target 'cells/gs_inv_1/gs_inv_1.spice'*}

test build-tests-wait {the tests wait for the cells to be drawn} -body {
    puts "build: listing make tests in a copy without build/"
    set plan [make_inverter [copy_sources order] -n tests]
    set drawing [string first {[magic] drawing gs_inv_1} $plan]
    set testing [string first {tclsh tests/all.tcl} $plan]
    list [expr {$drawing >= 0}] [expr {$drawing < $testing}]
} -result {1 1}

test build-half-layout {a layout cut to its first half fails on the missing pins} -body {
    puts "build: drawing the first half of the gs_inv_1 layout"
    set folder [copy_sources half]
    set path [file join $folder cells gs_inv_1 layout.tcl]
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 [expr {[llength $lines] / 2 - 1}]] "\n"]
    close $handle
    list [catch {make_inverter $folder cells} output] [string match {*missing pins A Y*} $output] \
        [file exists [file join $folder build lef gs_inv_1.lef]]
} -result {1 1 0}

test build-draw-tech-removed {a removed drawing script stops a built tree} -body {
    puts "build: removing tech/stages.tcl from a built copy"
    set folder [copy_sources draw_tech]
    make_inverter $folder cells
    file delete [file join $folder tech stages.tcl]
    make_inverter $folder cells
} -returnCodes error -match glob -result {*No rule to make target 'tech/stages.tcl'*}

test build-lef-tech-removed {a removed LEF finishing script stops a built tree} -body {
    puts "build: removing tech/finish_lef.tcl from a built copy"
    set folder [copy_sources lef_tech]
    make_inverter $folder cells
    file delete [file join $folder tech finish_lef.tcl]
    make_inverter $folder cells
} -returnCodes error -match glob -result {*No rule to make target 'tech/finish_lef.tcl'*}

file delete -force $scratch
cleanupTests
