# Bench runs for the project tests

namespace eval bench {}

# Run signoff from a project folder
proc bench::signoff {project args} {
    set here [pwd]
    cd $project
    catch {exec signoff {*}$args 2>@1} output
    cd $here
    return $output
}

# Read the figures that a bench prints at one corner
# Each run gets its own folder, because signoff refuses a folder that another run of the same bench
# or cells is using. signoff's summary line names at most 30 figures, so the figures are read from
# the bench's own logs in that folder, the deck's and the post script's.
proc bench::figures {project bench corner out {options {}}} {
    puts "  signoff sim $bench at $corner $options"
    set config [file join $project signoff gatedsampling.toml]
    set output [bench::signoff $project sim $config $bench --corner $corner --out $out {*}$options]
    if {![regexp -line "^$bench $corner: " $output]} {error "signoff sim $bench printed no figures:\n$output"}
    set figures [dict create]
    foreach log {run.log post.log} {
        set path [file join $out spec $bench $corner $log]
        if {![file exists $path]} {
            if {$log eq "run.log"} {error "signoff sim $bench left no $path"}
            continue
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {-> name value} [regexp -all -line -inline {^(\w+) = ([-+0-9.e]+)$} $text] {
            dict set figures $name $value
        }
    }
    return $figures
}

# Copy the project's sources and plant a test bug in the copy
proc bench::planted {root folder patch} {
    puts "  planting [file tail $patch] in a copy"
    file delete -force $folder
    file mkdir $folder
    foreach entry [glob -directory $root *] {
        if {[file tail $entry] ne "build"} {file copy $entry $folder}
    }
    exec patch -s -p1 -d $folder -i $patch
    return $folder
}

# Read one bound of a row of the specification
proc bench::limit {root row bound} {
    set handle [open [file join $root signoff gatedsampling.limits.toml]]
    set text [read $handle]
    close $handle
    foreach block [split [string map [list "\[\[" \x01] $text] \x01] {
        if {[regexp -line "^name = \"$row\"\$" $block] && [regexp -line "^$bound = (\\S+)\$" $block -> value]} {
            return $value
        }
    }
    error "the specification has no $bound for row $row"
}

# Run a bench deck on model cells with plain ngspice
# The supply and the cells go after the title line, where signoff puts the kit and the netlists.
# A deck that stops before it prints its run count fails, and lines of its own figures are read as
# signoff reads them.
proc bench::model_figures {project bench cells folder} {
    file mkdir $folder
    set handle [open [file join $project benches $bench.spice]]
    set lines [split [read $handle] "\n"]
    close $handle
    set deck [file join $folder $bench.spice]
    set handle [open $deck w]
    puts $handle [join [linsert $lines 1 ".param vdd=1.8" ".include [file normalize $cells]"] "\n"]
    close $handle

    puts "  ngspice $bench on [file tail $folder]"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1} output
    cd $here
    if {![regexp -line {^ngspice runs: \d+$} $output]} {error "$bench on [file tail $folder] stopped early:\n$output"}
    set figures [dict create]
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = ([-+0-9.e]+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}
