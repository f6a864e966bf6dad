# SET benches at D

set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here .. study errormap.tcl]

namespace eval setbench {
    # CI grid at D, charges in fC and strike times from the edge in ps
    # Strikes take errormap's tau of 50 ps, the time constant of the project's first injection
    # runs, with which 0 to 100 fC gives pulses at D from none to past tau_max_ps at tt.
    variable charges {0 20 40 60 80 100}
    variable times {}
    for {set k 0} {$k < 16} {incr k} {lappend times [expr {-875 + 125 * $k}]}
    variable job_points 32

    # Points a job of dsff_sweep
    # Its 16 points go to three workers, which with their reference runs and the check make 20 runs.
    # The strikes around the widest pulse add two jobs of four points, 10 runs more.
    variable sweep_job_points 6

    # Strike offsets around the widest pulse of dsff_sweep, in ps
    # The widest pulse lies across CLK's falling edge, where the grid's 125 ps steps miss its peak by
    # a few ps.
    variable sweep_offsets {-50 -37.5 -25 -12.5 12.5 25 37.5 50}

    # Fractions of the separation placed across the S1 window
    variable narrow_fractions {0.5 0.75 0.95}

    # Flip-flop and stored values of each bench
    # dsff_sweep strikes at the grid's largest charge only.
    variable benches {
        dsff_set {cell gs_dsff_1 stored {1 0} aimed 1 sweep 0}
        sdff_set {cell gs_sdff_1 stored {1} aimed 0 sweep 0}
        dfxtp_set {cell sky130_fd_sc_hd__dfxtp_1 stored {1} aimed 0 sweep 0}
        dsff_sweep {cell gs_dsff_1 stored {1} aimed 0 sweep 1}
    }
}

# Print a progress line
proc setbench::say {bench message} {
    puts "\[$bench\] $message"
    flush stdout
}

# Read a variable that signoff sets
proc setbench::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set; the bench runs under signoff"}
    return $env($name)
}

# Write a task file for a worker
proc setbench::task {folder name fields} {
    file mkdir [file join $folder $name]
    set path [file join $folder $name task.txt]
    set handle [open $path w]
    puts $handle [dict merge $fields [dict create folder [file join $folder $name] label $name]]
    close $handle
    return $path
}

# Split the grid into jobs
proc setbench::grid_jobs {stored_values charges job_points} {
    variable times
    set jobs {}
    foreach stored $stored_values {
        set points {}
        foreach q_fc $charges {
            foreach t0_ps $times {lappend points [list $stored $q_fc $t0_ps]}
        }
        for {set first 0} {$first < [llength $points]} {incr first $job_points} {
            lappend jobs [list $stored [lrange $points $first [expr {$first + $job_points - 1}]]]
        }
    }
    return $jobs
}

# Read a worker's result file
proc setbench::result {folder} {
    set path [file join $folder result.txt]
    if {[catch {open $path} handle]} {error "the worker in $folder left no result"}
    set result [read $handle]
    close $handle
    if {[catch {dict size $result}]} {error "the result in $folder is garbled"}
    return $result
}

# Split the strikes around the widest pulse into two jobs
proc setbench::fine_jobs {t0_ps q_fc} {
    variable sweep_offsets
    set points [lmap offset $sweep_offsets {list 1 $q_fc [expr {$t0_ps + $offset}]}]
    set half [expr {[llength $points] / 2}]
    return [list [lrange $points 0 [expr {$half - 1}]] [lrange $points $half end]]
}

# Give the figures of dsff_sweep
# rows are the sweep's points and windows the check's result. The widest pulse is taken over the
# stored 1s at the charge q_fc, wherever they lie against the clock. Fails where a row is garbled,
# a pulse did not end, no point at q_fc gave a pulse, or the check measured no separation. Gives
# the figures and the row of the widest pulse.
proc setbench::sweep_figures {rows q_fc windows} {
    set widest {}
    foreach row $rows {
        if {[catch {dict size $row}]} {error "a point of the sweep is garbled: $row"}
        foreach column $errormap::columns {
            if {![dict exists $row $column]} {error "a point of the sweep is garbled: it has no $column"}
        }
        errormap::validate $row "a point of the sweep"
        if {![dict get $row ended]} {
            error "the pulse at D of [dict get $row q_fc] fC at [dict get $row t0_ps] ps did not end"
        }
        if {[dict get $row node] ne "D" || [dict get $row stored] != 1 || [dict get $row q_fc] != $q_fc} continue
        if {$widest eq "" || [dict get $row pulse_ps] > [dict get $widest pulse_ps]} {set widest $row}
    }
    if {$widest eq ""} {error "the sweep has no point of a stored 1 at $q_fc fC"}
    if {[dict get $widest pulse_ps] <= 0} {error "no strike of $q_fc fC gave a pulse at D"}

    if {![dict exists $windows separation_ps]} {error "the check measured no separation"}
    set separation [dict get $windows separation_ps]
    if {![string is double -strict $separation] || [regexp -nocase {nan|inf} $separation] || $separation <= 0} {
        error "the check's separation is garbled: '$separation'"
    }
    set widest_ps [dict get $widest pulse_ps]
    set figures [dict create widest_pulse_ps $widest_ps separation_ps $separation \
        separation_margin_ps [format %.1f [expr {$separation - $widest_ps}]]]
    return [list $figures $widest]
}

# Run the bench
proc setbench::main {bench} {
    variable benches
    variable narrow_fractions
    variable charges
    variable job_points
    variable sweep_job_points
    variable sweep_offsets
    if {![dict exists $benches $bench]} {error "unknown SET bench $bench"}
    set cell [dict get $benches $bench cell]
    set sweep [dict get $benches $bench sweep]
    set struck [expr {$sweep ? [lrange $charges end end] : $charges}]
    set folder [setbench::setting SIGNOFF_DIR]
    set corner [setbench::setting SIGNOFF_CORNER]
    set vdd [setbench::setting SIGNOFF_VDD]
    set tau_max [setbench::setting SIGNOFF_TAU_MAX_PS]
    set common [dict create cell $cell corner $corner header [setbench::setting SIGNOFF_HEADER] \
        netlists [list [setbench::setting SIGNOFF_NETLIST]] vdd $vdd]

    # Take the cores that this process may use
    # nproc counts the cores of the process's affinity, so taskset limits the workers too. signoff
    # sets OMP_NUM_THREADS to 1 for ngspice, which nproc would otherwise take as the count.
    set workers [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    set say [list setbench::say $bench]

    # Check the flip-flop with no strike
    {*}$say "$cell at $corner: checking that it stores 1, 0, 1 with no strike"
    set check [setbench::task $folder check [dict merge $common {kind check node D polarity nfet}]]
    set failed [errormap::pool [list $check] 1 $say]
    if {$failed ne ""} {error "the check with no strike failed: [lindex $failed 1]"}
    set windows [setbench::result [file join $folder check]]

    # Write the grid jobs and the searches
    set tasks {}
    set number 0
    foreach job [setbench::grid_jobs [dict get $benches $bench stored] $struck \
        [expr {$sweep ? $sweep_job_points : $job_points}]] {
        lassign $job stored points
        set polarity [expr {$stored ? "nfet" : "pfet"}]
        lappend tasks [setbench::task $folder grid[incr number] [dict merge $common \
            [dict create kind grid node D polarity $polarity points $points]]]
    }
    if {[dict get $benches $bench aimed]} {
        set window1 [dict get $windows window1_ps]
        set separation [dict get $windows separation_ps]
        lappend tasks [setbench::task $folder aimed_tau [dict merge $common [dict create kind aimed node D \
            polarity nfet target_ps [expr {0.98 * $tau_max}] early_ps [expr {0.6 * $tau_max}] \
            widest_ps [expr {$tau_max - 10}] step_ps 10 window1_ps $window1 filter 0]]]
        lappend tasks [setbench::task $folder aimed_separation [dict merge $common [dict create kind aimed node D \
            polarity nfet target_ps [format %.1f [expr {0.95 * $separation}]] step_ps 30 window1_ps $window1 filter 0]]]
        lappend tasks [setbench::task $folder aimed_narrow [dict merge $common [dict create kind narrow node D \
            polarity nfet separation_ps $separation window1_ps $window1 fractions $narrow_fractions]]]

        # Search the filter edge from a pulse as wide as the S1 window
        # Such a pulse hides D from S1 at some start on any cell, while the aimed pulses need not.
        lappend tasks [setbench::task $folder filter [dict merge $common [dict create kind aimed node D \
            polarity nfet target_ps $window1 step_ps 30 window1_ps $window1 filter 1 promote 0]]]
        lappend tasks [setbench::task $folder exposure [dict merge $common [dict create kind exposure node D \
            polarity pfet q_fc 100]]]
    }

    # Run them on the cores
    {*}$say "running [llength $tasks] jobs on $workers workers"
    set failed [errormap::pool $tasks $workers $say]
    if {$failed ne ""} {
        foreach {task lines} $failed {puts "[file tail [file dirname $task]] failed:\n$lines"}
        error "[expr {[llength $failed] / 2}] of [llength $tasks] jobs failed"
    }

    # Strike around the widest pulse of the sweep
    if {$sweep} {
        set struck_rows {}
        foreach task $tasks {lappend struck_rows {*}[errormap::read_csv [file join [file dirname $task] rows.csv]]}
        set widest [lindex [setbench::sweep_figures $struck_rows [lindex $struck end] $windows] 1]
        set fine [setbench::fine_jobs [dict get $widest t0_ps] [lindex $struck end]]
        set fine_tasks {}
        foreach points $fine {
            lappend fine_tasks [setbench::task $folder grid[incr number] [dict merge $common \
                [dict create kind grid node D polarity nfet points $points]]]
        }
        {*}$say "striking [llength $sweep_offsets] times around the widest pulse, from [dict get $widest t0_ps] ps"
        set failed [errormap::pool $fine_tasks $workers $say]
        if {$failed ne ""} {
            foreach {task lines} $failed {puts "[file tail [file dirname $task]] failed:\n$lines"}
            error "[expr {[llength $failed] / 2}] of [llength $fine_tasks] jobs around the widest pulse failed"
        }
        lappend tasks {*}$fine_tasks
    }

    # Gather the points into one map
    set rows {}
    set runs [dict get $windows runs]
    set results [dict create]
    foreach task $tasks {
        set job [file dirname $task]
        lappend rows {*}[errormap::read_csv [file join $job rows.csv]]
        set result [setbench::result $job]
        incr runs [dict get $result runs]
        dict set results [file tail $job] $result
    }
    set lines [list [join $errormap::columns ,] {*}[errormap::csv $rows $corner]]
    set handle [open [file join $folder errormap.csv] w]
    puts $handle [join $lines \n]
    close $handle
    {*}$say "wrote [llength $rows] points to errormap.csv"

    # Count and print the figures
    set figures [dict create]
    if {[dict get $benches $bench aimed]} {
        set separation [dict get $windows separation_ps]
        set figures [errormap::counts $rows $separation $tau_max [dict get $windows window1_ps]]
        dict set figures separation_ps $separation
        dict set figures window1_ps [dict get $windows window1_ps]
        foreach {job key} {aimed_tau latest aimed_tau earliest aimed_separation latest} {
            if {[dict exists $results $job $key]} {
                set row [dict get $results $job $key]
                {*}$say "aimed $job $key: [dict get $row pulse_ps] ps from [dict get $row start_ps] ps, [dict get $row q_fc] fC, hidden [dict get $row hidden], error [dict get $row error]"
            } else {
                {*}$say "aimed $job $key: no start hides D from S1"
            }
        }
        if {![dict exists $results aimed_narrow narrow]} {error "the narrow cases gave no result"}
        foreach row [dict get $results aimed_narrow narrow] {
            {*}$say "aimed narrow: [dict get $row pulse_ps] ps from [dict get $row start_ps] ps, [dict get $row q_fc] fC, hidden [dict get $row hidden], error [dict get $row error]"
        }
        if {[dict exists $results filter filter_lost]} {
            set kept [dict get $results filter filter_kept]
            set lost [dict get $results filter filter_lost]
            {*}$say "filter edge: [dict get $kept q_fc] fC from [dict get $kept start_ps] ps (strike at [dict get $kept t0_ps] ps) stores the 1,\
                [dict get $lost q_fc] fC from [dict get $lost start_ps] ps (strike at [dict get $lost t0_ps] ps) loses it"
        }

        # State a filter edge beyond the charge ceiling as a lower bound
        if {[dict exists $results filter filter_ceiling]} {
            set kept [dict get $results filter filter_ceiling]
            {*}$say "filter edge: no charge up to $errormap::charge_ceiling fC loses the 1, so the edge lies above\
                [dict get $kept pulse_ps] ps, the narrowest pulse of [dict get $kept q_fc] fC over the starts struck"
            dict set figures filter_edge_above_ps [dict get $kept pulse_ps]
        }
        foreach {job key name} {filter filter_edge_ps filter_edge_ps filter filter_start_ps filter_start_ps
            exposure exposure_0to1_ps exposure_0to1_ps} {
            if {[dict exists $results $job $key]} {
                dict set figures $name [dict get $results $job $key]
            } else {
                {*}$say "no $name: the search found no boundary"
            }
        }
    } elseif {$sweep} {
        lassign [setbench::sweep_figures $rows [lindex $struck end] $windows] figures widest
        {*}$say "widest pulse: [dict get $widest pulse_ps] ps from [dict get $widest start_ps] ps,\
            [dict get $widest q_fc] fC struck at [dict get $widest t0_ps] ps, error [dict get $widest error]"
    } else {
        set counts [errormap::counts $rows 0 $tau_max 0]
        dict set figures errors_1to0_tau_max [dict get $counts errors_1to0_tau_max]
    }
    dict set figures tau_ps $errormap::tau_ps
    dict set figures points [llength $rows]
    dict set figures runs $runs

    set handle [open [file join $folder summary.txt] w]
    puts $handle $figures
    close $handle
    dict for {name value} $figures {puts "$name = $value"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {setbench::main [lindex $argv 0]} message]} {
        puts "[lindex $argv 0] failed: $message"
        exit 1
    }
}
