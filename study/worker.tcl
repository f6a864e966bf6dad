# SET error-map worker

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches waveform.tcl]
source [file join $here errormap.tcl]

# Read a task file
proc read_task {path} {
    if {[catch {open $path} handle]} {error "cannot read task $path"}
    set task [read $handle]
    close $handle
    foreach key {kind cell corner node polarity header netlists folder vdd label} {
        if {![dict exists $task $key]} {error "task $path has no $key"}
    }
    return $task
}

# Write a file in one piece
proc write_file {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Run the task
proc run {task} {
    set vdd [dict get $task vdd]
    errormap::start [dict get $task folder] [dict get $task cell] [dict get $task header] \
        [dict get $task netlists] [dict get $task node] [dict get $task polarity]
    set result [dict create]

    switch -- [dict get $task kind] {
        check {
            set result [errormap::check $vdd]
        }
        grid {
            foreach point [dict get $task points] {
                lassign $point stored q_fc t0_ps
                errormap::point $stored $q_fc $t0_ps $vdd grid
            }
        }
        aimed {
            set late [errormap::latest [dict get $task target_ps] [dict get $task window1_ps] [dict get $task step_ps] $vdd]
            if {$late ne ""} {
                set row [dict get $late row]
                if {![dict exists $task promote] || [dict get $task promote]} {set row [errormap::promote $row]}
                dict set result latest $row
                if {[dict exists $task early_ps]} {
                    set early [errormap::earliest [dict get $task early_ps] [dict get $task widest_ps] $late $vdd]
                    if {$early ne ""} {dict set result earliest [errormap::promote $early]}
                }
                if {[dict get $task filter]} {
                    lassign [errormap::filter_edge [dict get $row start_ps] [dict get $late first] \
                        [dict get $row q_fc] $vdd] kept lost at_worst
                    if {$lost eq ""} {
                        dict set result filter_edge_above_ps [dict get $kept pulse_ps]
                        dict set result filter_ceiling $kept
                    } else {
                        dict set result filter_edge_ps [dict get $kept pulse_ps]
                        dict set result filter_lost_ps [dict get $lost pulse_ps]
                        dict set result filter_start_ps [dict get $lost start_ps]
                        dict set result filter_kept $at_worst
                        dict set result filter_lost $lost
                    }
                }
            }
        }
        narrow {
            set placed [errormap::narrow [dict get $task separation_ps] [dict get $task window1_ps] \
                [dict get $task fractions] $vdd]
            dict set result narrow $placed
        }
        exposure {
            set found [errormap::exposure [dict get $task q_fc] $vdd]
            if {$found ne ""} {
                lassign $found caught missed
                dict set result exposure_0to1_ps [dict get $caught start_ps]
                dict set result exposure_missed_ps [dict get $missed start_ps]
            }
        }
        default {
            error "unknown task kind [dict get $task kind]"
        }
    }
    dict set result runs [dict get $errormap::live runs]
    errormap::finish
    return $result
}

# Run and write the rows and the result
set task [read_task [lindex $argv 0]]
set folder [dict get $task folder]
if {[catch {run $task} result]} {
    puts "[dict get $task label] failed: $result"
    set lines [list [join $errormap::columns ,] {*}[errormap::csv $errormap::rows [dict get $task corner]]]
    catch {write_file [file join $folder failed.csv] "[join $lines \n]\n"}
    exit 1
}
set lines [list [join $errormap::columns ,] {*}[errormap::csv $errormap::rows [dict get $task corner]]]
write_file [file join $folder rows.csv] "[join $lines \n]\n"
write_file [file join $folder result.txt] "$result\n"
set errors 0
foreach row $errormap::rows {incr errors [dict get $row error]}
puts "[dict get $task label] done: [dict get $result runs] runs, [llength $errormap::rows] points, $errors with errors"
