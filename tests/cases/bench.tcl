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
# or cells is using.
proc bench::figures {project bench corner out {options {}}} {
    puts "  signoff sim $bench at $corner $options"
    set config [file join $project signoff gatedsampling.toml]
    set output [bench::signoff $project sim $config $bench --corner $corner --out $out {*}$options]
    if {![regexp -line "^$bench $corner: (.*)\$" $output -> line]} {error "signoff sim $bench printed no figures:\n$output"}
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+)=([-+0-9.e]+)(?:,|$)} $line] {
        dict set figures $name $value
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
