# SET study over every node

set here [file dirname [file normalize [info script]]]
source [file join $here errormap.tcl]

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build study]
    variable limits [file join $root signoff gatedsampling.limits.toml]
    variable config signoff/gatedsampling.toml

    # Flip-flops and their corners
    variable cells {
        gs_dsff_1 {tt ss}
        gs_sdff_1 {tt ss}
        sky130_fd_sc_hd__dfxtp_1 {tt}
    }

    # Full grid, charges in fC and strike times from the edge in ps
    variable charges {}
    for {set q 0} {$q <= 100} {incr q 5} {lappend charges $q}
    variable times {}
    for {set k 0} {$k < 40} {incr k} {lappend times [expr {-875 + 50 * $k}]}
    variable job_limit 64

    variable supplies {VPWR VGND VPB VNB CLK}
}

# Print a progress line
proc study::say {message} {
    puts "\[study\] $message"
    flush stdout
}

# Read a whole file
proc study::slurp {path} {
    if {[catch {open $path} handle]} {error "cannot read $path"}
    set text [read $handle]
    close $handle
    return $text
}

# Write a file only where its text changed
# Make reruns a job whose task file is newer than its rows, so an unchanged file keeps its time.
proc study::keep {path text} {
    if {[file exists $path] && [study::slurp $path] eq $text} {return 0}
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
    return 1
}

# Read the corners of a limits file
# Only the keys of each [[corner]] table are read, with numbers, strings and an inline table of
# parameters as values.
proc study::corners {path} {
    set corners [dict create]
    set current [dict create]
    set inside 0
    set number 0
    foreach line [split [study::slurp $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {study::corner corners $current $path}
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {error "$path line $number is garbled: $line"}
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[regexp {^\{(.*)\}$} $value -> inner]} {
            set params [dict create]
            foreach pair [split $inner ,] {
                if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> name number_value]} {
                    error "$path line $number has a garbled parameter: $pair"
                }
                dict set params $name $number_value
            }
            dict set current $key $params
        } elseif {[string is double -strict $value]} {
            dict set current $key $value
        } else {
            error "$path line $number has a garbled value: $line"
        }
    }
    if {$inside} {study::corner corners $current $path}
    if {[dict size $corners] == 0} {error "$path has no corners"}
    return $corners
}

# Add a corner that has the keys of a header
proc study::corner {table corner path} {
    upvar 1 $table corners
    if {![dict exists $corner name]} {error "a corner in $path has no name"}
    set name [dict get $corner name]
    foreach key {process vdd temp params} {
        if {![dict exists $corner $key]} {error "corner $name in $path has no $key"}
    }
    if {![dict exists $corner params tau_max_ps]} {error "corner $name in $path has no tau_max_ps"}
    dict set corners $name $corner
}

# Write the header of a corner
# The cells hold no kit resistors or capacitors, so the res and cap corners need no section.
proc study::header {name corner pdk_root} {
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* SET study models and conditions, corner $name"]
    lappend lines ".lib \"$library\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {parameter value} [dict get $corner params] {
        lappend lines ".param $parameter=$value"
    }
    return "[join $lines \n]\n"
}

# List the struck nodes of a cell from its extracted netlist
# A net is struck as an nfet drain where it meets an nfet's drain or source, and as a pfet drain
# where it meets a pfet's. Of the ports only Q is struck, on the net that the instance drives, and
# D is struck at its driver instead.
proc study::nodes {path cell} {
    variable supplies
    set text [string map [list "\n+" " "] [study::slurp $path]]
    set inside 0
    set ports {}
    set found [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {![regexp {^[xm]} $first] || [llength $words] < 6} continue

        set model [lindex $words 5]
        if {[string match -nocase *nfet* $model]} {
            set polarity nfet
        } elseif {[string match -nocase *pfet* $model]} {
            set polarity pfet
        } else {
            continue
        }
        foreach net [list [lindex $words 1] [lindex $words 3]] {
            if {[lsearch -exact -nocase $supplies $net] >= 0} continue
            if {$net in $ports && [string toupper $net] ne "Q"} continue
            if {$net in $ports} {set net Q}
            dict set found $net $polarity 1
        }
    }
    if {!$inside} {error "no .subckt $cell in $path"}
    if {[dict size $found] == 0} {error "no transistor of $cell in $path has an inner net"}

    set nodes {}
    foreach net [lsort -dictionary [dict keys $found]] {
        foreach polarity {nfet pfet} {
            if {[dict exists $found $net $polarity]} {lappend nodes [list $net $polarity]}
        }
    }
    return $nodes
}

# Give the maps of a cell, each a node, a polarity and its stored values
# At D the driver's strike matches the stored value, as in the benches, while inner nodes take both.
proc study::maps {nodes chosen} {
    set maps [list [list D nfet 1] [list D pfet 0]]
    foreach node $nodes {
        lappend maps [list {*}$node {1 0}]
    }
    if {$chosen eq ""} {return $maps}

    set kept {}
    foreach map $maps {
        if {[lindex $map 0] in $chosen} {lappend kept $map}
    }
    return $kept
}

# List the grid points of a map
proc study::points {stored_values charges times} {
    set points {}
    foreach stored $stored_values {
        foreach q_fc $charges {
            foreach t0_ps $times {lappend points [list $stored $q_fc $t0_ps]}
        }
    }
    return $points
}

# Split points into jobs of at most a limit
# The jobs of a map differ in size by one point at most, so that they end together.
proc study::batches {points limit} {
    if {$limit < 1} {error "a job needs room for one point or more"}
    set total [llength $points]
    if {$total == 0} {return {}}
    set count [expr {($total + $limit - 1) / $limit}]
    set jobs {}
    set first 0
    for {set k 0} {$k < $count} {incr k} {
        set size [expr {$total / $count + ($k < $total % $count ? 1 : 0)}]
        lappend jobs [lrange $points $first [expr {$first + $size - 1}]]
        incr first $size
    }
    return $jobs
}

# Check a list of numbers from the command line
proc study::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name has a garbled value: '$value'"
        }
    }
    return $values
}

# Read the options of the prepare step
proc study::options {arguments} {
    variable cells
    variable charges
    variable times
    set options [dict create cells {} corners {} nodes {} charges {} times {}]
    if {[llength $arguments] % 2} {error "options come in pairs: $arguments"}
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $options $key]} {error "unknown option $name"}
        dict set options $key $value
    }

    # Fill in the defaults
    if {[dict get $options cells] eq ""} {dict set options cells [dict keys $cells]}
    if {[dict get $options corners] eq ""} {dict set options corners {tt ss}}
    if {[dict get $options charges] eq ""} {dict set options charges $charges}
    if {[dict get $options times] eq ""} {dict set options times $times}
    study::numbers charges [dict get $options charges]
    study::numbers times [dict get $options times]
    foreach cell [dict get $options cells] {
        if {![dict exists $cells $cell]} {error "no study of cell $cell; there are [dict keys $cells]"}
    }
    return $options
}

# Write a task file for a worker
proc study::task {folder fields} {
    set path [file join $folder task.txt]
    study::keep $path "[dict merge $fields [dict create folder $folder]]\n"
    return $path
}

# Write the make rules of the jobs
proc study::fragment {rules init_folder} {
    variable root
    set lines [list "# SET study jobs, written by study/study.tcl" ""]
    lappend lines "export SPICE_USERINIT_DIR := $init_folder"
    lappend lines "WORKER := tclsh [file join $root study worker.tcl]" ""
    lappend lines ".PHONY: jobs" ".DELETE_ON_ERROR:" ""
    set targets {}
    foreach rule $rules {lappend targets [lindex $rule 0]}
    lappend lines "jobs: [join $targets " \\\n\t"]" ""
    foreach rule $rules {
        lassign $rule target needs
        lappend lines "$target: [join $needs]" "\t@rm -f \$@ && \$(WORKER) \$<" ""
    }
    return [join $lines \n]
}

# Give a path below the project's root
proc study::relative {path} {
    variable root
    if {[string first $root/ $path] != 0} {return $path}
    return [string range $path [expr {[string length $root] + 1}] end]
}

# Prepare the tasks, headers and make rules
proc study::prepare {arguments} {
    global env
    variable root
    variable folder
    variable limits
    variable config
    variable cells
    variable job_limit
    set options [study::options $arguments]
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set corners [study::corners $limits]

    # Choose the cells and corners
    set runs {}
    foreach cell [dict get $options cells] {
        foreach corner [dict get $options corners] {
            if {![dict exists $corners $corner]} {error "no corner $corner in [file tail $limits]"}
            if {$corner in [dict get $cells $cell]} {lappend runs [list $cell $corner]}
        }
    }
    if {$runs eq ""} {error "the chosen cells and corners leave nothing to run"}

    # Extract the cells
    # signoff refuses an output folder that holds files it did not write, so both are cleared.
    set extracted [file join $folder extracted]
    set log [file join $folder extract_log]
    file delete -force $extracted $log
    file mkdir $folder
    study::say "signoff extract into [study::relative $extracted]"
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract $config gs_dsff_1 gs_sdff_1 gs_inv_1 sky130_fd_sc_hd__dfxtp_1 \
        --to [study::relative $extracted] --out [study::relative $log] 2>@1} output]
    cd $here
    if {$failed} {error "signoff extract failed:\n$output"}

    # Keep a netlist's copy where it did not change
    set netlists [file join $folder netlists]
    foreach cell [list {*}[dict keys $cells] gs_inv_1] {
        set text [study::slurp [file join $extracted $cell.spice]]
        study::keep [file join $netlists $cell.spice] $text
    }

    # Write the kit's start-up file and the headers
    set init_folder [file join $folder spiceinit]
    study::keep [file join $init_folder .spiceinit] [study::slurp [file join $pdk_root sky130A libs.tech combined spinit]]
    dict for {name corner} $corners {
        study::keep [file join $folder headers $name.spice] [study::header $name $corner $pdk_root]
    }

    # Write the check and the grid jobs of each cell and corner
    # A new engine or netlist reruns the check, and the check reruns every job after it.
    set engine {study/errormap.tcl study/worker.tcl benches/waveform.tcl}
    set rules {}
    set maps [dict create]
    set used {}
    foreach run $runs {
        lassign $run cell corner
        set netlist [file join $netlists $cell.spice]
        set header [file join $folder headers $corner.spice]
        set common [dict create cell $cell corner $corner header $header \
            netlists [list $netlist [file join $netlists gs_inv_1.spice]] vdd [dict get $corners $corner vdd]]
        set base [file join $folder jobs ${cell}_$corner]

        set check [study::task [file join $base check] [dict merge $common \
            [dict create kind check node D polarity nfet label "$cell $corner check"]]]
        set check_result [file join $base check result.txt]
        lappend rules [list [study::relative $check_result] [list [study::relative $check] \
            [study::relative $netlist] [study::relative $header] {*}$engine]]

        set chosen [study::maps [study::nodes $netlist $cell] [dict get $options nodes]]
        lappend used {*}[lmap map $chosen {lindex $map 0}]
        set jobs {}
        set points 0
        foreach map $chosen {
            lassign $map node polarity stored_values
            set parts [study::batches [study::points $stored_values [dict get $options charges] [dict get $options times]] $job_limit]
            set number 0
            foreach part $parts {
                incr number
                set job [file join $base [format %s-%s-%02d $node $polarity $number]]
                set label "$cell $corner $node $polarity $number/[llength $parts]"
                set path [study::task $job [dict merge $common [dict create kind grid node $node polarity $polarity \
                    points $part label $label]]]
                lappend rules [list [study::relative [file join $job rows.csv]] \
                    [list [study::relative $path] [study::relative $check_result]]]
                lappend jobs $job
                incr points [llength $part]
            }
        }
        if {$jobs eq ""} {error "no chosen node is a node of $cell"}
        dict set maps ${cell}_$corner [dict create cell $cell corner $corner jobs $jobs \
            csv [file join $folder ${cell}_$corner.csv]]
        study::say "$cell $corner: [llength $chosen] maps, [llength $jobs] jobs, $points points"
    }

    # Refuse a node that no cell has
    foreach node [dict get $options nodes] {
        if {$node ni $used} {error "no chosen cell has a node $node"}
    }

    study::keep [file join $folder jobs.mk] "[study::fragment $rules $init_folder]\n"
    study::keep [file join $folder manifest.txt] "[dict create maps $maps]\n"
    study::say "wrote [study::relative [file join $folder jobs.mk]] with [llength $rules] jobs"
}

# Merge the jobs of each cell and corner into one map
proc study::merge {} {
    variable folder
    set manifest [study::slurp [file join $folder manifest.txt]]
    if {[catch {dict get $manifest maps} maps]} {error "the study's manifest is garbled"}
    set written {}
    dict for {name map} $maps {
        set rows {}
        foreach job [dict get $map jobs] {
            lappend rows {*}[errormap::read_csv [file join $job rows.csv]]
        }
        set lines [list [join $errormap::columns ,] {*}[errormap::csv $rows [dict get $map corner]]]
        set csv [dict get $map csv]
        study::keep $csv "[join $lines \n]\n"
        study::say "merged [llength [dict get $map jobs]] jobs into [study::relative $csv], [llength $rows] points"
        lappend written [study::relative $csv]
    }
    study::keep [file join $folder maps.txt] "[join $written \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set step [lindex $argv 0]
    if {[catch {
        switch -- $step {
            prepare {study::prepare [lrange $argv 1 end]}
            merge {study::merge}
            default {error "usage: study.tcl prepare ?--cells LIST? ?--corners LIST? ?--nodes LIST? ?--charges LIST? ?--times LIST? | merge"}
        }
    } message]} {
        puts "study $step failed: $message"
        exit 1
    }
}
