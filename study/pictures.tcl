# Error-map pictures

set here [file dirname [file normalize [info script]]]
source [file join $here errormap.tcl]

namespace eval pictures {
    # Panel size and margins, in SVG units
    variable width 360
    variable height 260
    variable left 56
    variable right 16
    variable top 48
    variable bottom 44
}

# Print a progress line
proc pictures::say {message} {
    puts "\[pictures\] $message"
    flush stdout
}

# Escape text for SVG
proc pictures::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Pick a round tick step that gives about five ticks
proc pictures::step {low high} {
    set span [expr {double($high - $low)}]
    if {$span <= 0} {return 1}
    set rough [expr {$span / 5.0}]
    set power [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 2.5 5 10} {
        if {$factor * $power >= $rough} {return [expr {$factor * $power}]}
    }
}

# Format a tick label without a trailing .0
proc pictures::label {value} {
    if {$value == round($value)} {return [expr {round($value)}]}
    return [format %g $value]
}

# Group rows into maps by cell, corner, node and polarity
# Only grid points are drawn. Aimed and search points crowd the boundaries off the grid.
proc pictures::maps {rows} {
    set maps [dict create]
    foreach row $rows {
        if {[dict get $row kind] ne "grid"} continue
        set key [list [dict get $row cell] [dict get $row corner] [dict get $row node] [dict get $row polarity]]
        dict lappend maps $key $row
    }
    return $maps
}

# Draw one map as SVG text
# Each stored value gets a panel of charge against strike time. A point that erred is red, the others
# grey.
proc pictures::svg {key rows} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    lassign $key cell corner node polarity
    if {[llength $rows] == 0} {error "no grid points to draw for $key"}

    # Find the ranges and the panels
    set times {}
    set charges {}
    set panels [dict create]
    foreach row $rows {
        lappend times [dict get $row t0_ps]
        lappend charges [dict get $row q_fc]
        dict lappend panels [dict get $row stored] $row
    }
    set t_low [tcl::mathfunc::min {*}$times]
    set t_high [tcl::mathfunc::max {*}$times]
    set q_low [tcl::mathfunc::min {*}$charges]
    set q_high [tcl::mathfunc::max {*}$charges]
    if {$t_high == $t_low} {set t_high [expr {$t_low + 1}]}
    if {$q_high == $q_low} {set q_high [expr {$q_low + 1}]}

    # Leave room so that no mark sits on the frame
    set t_pad [expr {0.04 * ($t_high - $t_low)}]
    set q_pad [expr {0.04 * ($q_high - $q_low)}]
    set t_low [expr {$t_low - $t_pad}]
    set t_high [expr {$t_high + $t_pad}]
    set q_low [expr {$q_low - $q_pad}]
    set q_high [expr {$q_high + $q_pad}]
    set stored_values [lsort -integer -decreasing [dict keys $panels]]

    # Size the marks to the grid spacing
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set columns [llength [lsort -unique -real $times]]
    set levels [llength [lsort -unique -real $charges]]
    set radius [expr {max(1.0, min(4.0, 0.35 * min($plot_width / max(1, $columns - 1), $plot_height / max(1, $levels - 1))))}]

    set total_width [expr {$width * [llength $stored_values]}]
    set total_height [expr {$height + 24}]
    set article [expr {$polarity eq "nfet" ? "an" : "a"}]
    set title "$cell at $corner, $node struck as $article $polarity drain"
    set svg [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$total_width\" height=\"$total_height\" viewBox=\"0 0 $total_width $total_height\" font-family=\"sans-serif\" font-size=\"11\">"]
    lappend svg "<title>[pictures::escape $title]</title>"
    lappend svg "<rect width=\"$total_width\" height=\"$total_height\" fill=\"white\"/>"
    lappend svg "<text x=\"[expr {$total_width / 2}]\" y=\"18\" text-anchor=\"middle\" font-size=\"13\">[pictures::escape $title]</text>"

    set panel 0
    foreach stored $stored_values {
        set x0 [expr {$panel * $width + $left}]
        set y0 [expr {24 + $top}]
        set x1 [expr {$x0 + $plot_width}]
        set y1 [expr {$y0 + $plot_height}]
        set errors 0
        set count [llength [dict get $panels $stored]]
        foreach row [dict get $panels $stored] {incr errors [dict get $row error]}

        # Draw the frame and the panel title
        lappend svg "<g class=\"panel\" data-stored=\"$stored\">"
        lappend svg "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"[expr {$y0 - 10}]\" text-anchor=\"middle\">stored $stored, $errors of $count points in error</text>"
        foreach {xa ya xb yb} [list $x0 $y0 $x1 $y0 $x1 $y0 $x1 $y1 $x1 $y1 $x0 $y1 $x0 $y1 $x0 $y0] {
            lappend svg "<line x1=\"$xa\" y1=\"$ya\" x2=\"$xb\" y2=\"$yb\" stroke=\"black\" stroke-width=\"1\"/>"
        }

        # Draw the ticks
        set step [pictures::step $t_low $t_high]
        for {set t [expr {ceil($t_low / $step) * $step}]} {$t <= $t_high + 1e-9} {set t [expr {$t + $step}]} {
            set x [format %.1f [expr {$x0 + ($t - $t_low) / double($t_high - $t_low) * $plot_width}]]
            lappend svg "<line x1=\"$x\" y1=\"$y1\" x2=\"$x\" y2=\"[expr {$y1 + 4}]\" stroke=\"black\"/>"
            lappend svg "<text x=\"$x\" y=\"[expr {$y1 + 16}]\" text-anchor=\"middle\">[pictures::label $t]</text>"
        }
        set step [pictures::step $q_low $q_high]
        for {set q [expr {ceil($q_low / $step) * $step}]} {$q <= $q_high + 1e-9} {set q [expr {$q + $step}]} {
            set y [format %.1f [expr {$y1 - ($q - $q_low) / double($q_high - $q_low) * $plot_height}]]
            lappend svg "<line x1=\"[expr {$x0 - 4}]\" y1=\"$y\" x2=\"$x0\" y2=\"$y\" stroke=\"black\"/>"
            lappend svg "<text x=\"[expr {$x0 - 7}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[pictures::label $q]</text>"
        }
        lappend svg "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"[expr {$y1 + 34}]\" text-anchor=\"middle\">strike time from the edge (ps)</text>"
        lappend svg "<text x=\"[expr {$x0 - 40}]\" y=\"[expr {($y0 + $y1) / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 [expr {$x0 - 40}] [expr {($y0 + $y1) / 2}])\">charge (fC)</text>"

        # Mark the measured edge
        if {$t_low <= 0 && $t_high >= 0} {
            set x [format %.1f [expr {$x0 - $t_low / double($t_high - $t_low) * $plot_width}]]
            lappend svg "<line x1=\"$x\" y1=\"$y0\" x2=\"$x\" y2=\"$y1\" stroke=\"gray\" stroke-width=\"1\" stroke-dasharray=\"4 3\"/>"
        }

        # Draw the points
        foreach row [dict get $panels $stored] {
            set x [format %.1f [expr {$x0 + ([dict get $row t0_ps] - $t_low) / double($t_high - $t_low) * $plot_width}]]
            set y [format %.1f [expr {$y1 - ([dict get $row q_fc] - $q_low) / double($q_high - $q_low) * $plot_height}]]
            set size [format %.1f $radius]
            if {[dict get $row error]} {
                lappend svg "<circle class=\"error\" cx=\"$x\" cy=\"$y\" r=\"$size\" fill=\"#c0392b\" stroke=\"#c0392b\"/>"
            } else {
                lappend svg "<circle class=\"kept\" cx=\"$x\" cy=\"$y\" r=\"$size\" fill=\"#d5dbdb\" stroke=\"#7f8c8d\" stroke-width=\"1\"/>"
            }
        }
        lappend svg "</g>"
        incr panel
    }
    lappend svg "</svg>"
    return "[join $svg \n]\n"
}

# Name the picture of a map
proc pictures::name {key} {
    return "[join $key _].svg"
}

# Draw every map of some CSV files into a folder
proc pictures::main {folder paths} {
    if {[llength $paths] == 0} {error "no error maps given"}
    set rows {}
    foreach path $paths {
        lappend rows {*}[errormap::read_csv $path]
    }
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.svg] {file delete $old}
    set maps [pictures::maps $rows]
    if {[dict size $maps] == 0} {error "the error maps hold no grid points"}
    dict for {key map_rows} $maps {
        set handle [open [file join $folder [pictures::name $key]] w]
        puts -nonewline $handle [pictures::svg $key $map_rows]
        close $handle
    }
    pictures::say "drew [dict size $maps] maps into $folder"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts "usage: pictures.tcl FOLDER CSV ..."
        exit 1
    }
    if {[catch {pictures::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts "pictures failed: $message"
        exit 1
    }
}
