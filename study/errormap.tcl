# SET error maps

namespace eval errormap {
    # Clock of every point, in ps
    # CLK has 50 ps ramps and crosses half swing at 500, 2500 and 4500 ps. The driver's input
    # switches with CLK falling at 1500 ps, so D holds the opposite of the stored value for the
    # first edge and the stored value for the measured edge at 2500 ps. Q is read 50 ps before the
    # next edge, because after a pulse that hides D from S1 it can fall and recover late in the
    # high phase.
    variable period 2000
    variable edge 2500
    variable read_at 4450
    variable stop 4500
    variable check_stop 6500

    # Transient step
    variable step 10

    # Collected charge
    # tau is 50 ps, the time constant of the project's first injection runs. With it the CI grid's
    # 0 to 100 fC gives pulses at D from none to past tau_max_ps at tt, so the grid covers both
    # sides of the widest pulse that the dual-sampling flip-flop must filter.
    variable tau_ps 50

    # Search steps
    variable start_resolution 1
    variable log_resolution 0.005
    variable charge_ceiling 25600

    # Starts of the filter-edge search, in ps
    # Coarse starts lie 10 ps apart over the hidden starts. Each trial charge is struck at starts
    # 2 ps apart within 4 ps of the worst start, since at tt the 1 is lost and kept at starts 2 ps
    # apart.
    variable coarse_step 10.0
    variable fine_step 2.0
    variable fine_reach 4.0

    # Starts of the narrow cases, in ps from the edge and from the close of the S1 window
    variable narrow_lead 10.0
    variable narrow_margin 20.0

    variable columns {cell corner node polarity stored q_fc t0_ps pulse_ps error start_ps ended hidden q_v kind}

    # The worker of this process, the points it simulated and those of the current search
    variable live {}
    variable rows {}
    variable searched {}
    variable worker_script [file join [file dirname [file normalize [info script]]] worker.tcl]

    # Instance nodes and the inner nets that the measurements read
    variable flops {
        gs_dsff_1 {nodes {clk d q vdd 0 vdd 0} nets {x clkb clkd clkbd}}
        gs_sdff_1 {nodes {clk d q vdd 0 vdd 0} nets {x clkb}}
        sky130_fd_sc_hd__dfxtp_1 {nodes {clk d 0 0 vdd vdd q} nets {}}
    }
}

# Look up a flip-flop
proc errormap::flop {cell} {
    variable flops
    if {![dict exists $flops $cell]} {error "no error-map set-up for cell $cell"}
    return [dict get $flops $cell]
}

# Name the vector of a struck node
# D and Q are ports, so they are struck on the nets that the instance connects to them.
proc errormap::vector {node} {
    if {$node in {D Q}} {return "v([string tolower $node])"}
    return "v(xdut.[string tolower $node])"
}

# Write the collected-charge source
# A strike at an nfet drain removes charge from the node, so its current leaves the node. A
# strike at a pfet drain adds charge.
proc errormap::strike {node polarity} {
    set target [string range [errormap::vector $node] 2 end-1]
    set current "(time >= t0) ? 2*q/(tau*sqrt(pi))*sqrt((time-t0)/tau)*exp(-(time-t0)/tau) : 0"
    switch -- $polarity {
        nfet {return "Bstrike $target 0 I = $current"}
        pfet {return "Bstrike 0 $target I = $current"}
        default {error "polarity must be nfet or pfet: '$polarity'"}
    }
}

# Write the deck of one worker
proc errormap::deck {cell header netlists node polarity} {
    variable tau_ps
    set nodes [dict get [errormap::flop $cell] nodes]

    set lines [list "SET error-map points of $cell, charge collected at $node ($polarity drain)"]
    lappend lines "" "* Models, corner and cells"
    lappend lines ".include \"$header\""
    foreach netlist $netlists {lappend lines ".include \"$netlist\""}

    lappend lines "" "* Strike, stored levels and charge"
    lappend lines ".param q=0 t0=0 tau=${tau_ps}p d0=0 d1=1 d2=1"

    lappend lines "" "* Supply and clock"
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Vclk clk 0 pulse(0 {vdd} 475p 50p 50p 950p 2n)"

    lappend lines "" "* D from gs_inv_1, its input switching as CLK falls"
    lappend lines "Va a 0 pwl(0 {vdd*(1-d0)} 1475p {vdd*(1-d0)} 1525p {vdd*(1-d1)} 3475p {vdd*(1-d1)} 3525p {vdd*(1-d2)})"
    lappend lines "Xdriver a d vdd 0 vdd 0 gs_inv_1"

    lappend lines "" "* Flip-flop with an inverter load"
    lappend lines "Xdut [join $nodes] $cell"
    lappend lines "Xload q qb vdd 0 vdd 0 gs_inv_1"

    lappend lines "" "* Collected charge"
    lappend lines [errormap::strike $node $polarity]

    # Force a time point at the strike
    # The B source gives ngspice no breakpoint, so a source with an edge at t0 makes one, and the
    # steep start of a large strike is not stepped over.
    lappend lines "Vtick tick 0 pulse(0 1 {t0} 1p 1p 1n 10n)"
    lappend lines "Rtick tick 0 1k"

    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Start a worker's ngspice in pipe mode
proc errormap::start {folder cell header netlists node polarity} {
    file mkdir $folder
    set path [file join $folder points.spice]
    set handle [open $path w]
    puts -nonewline $handle [errormap::deck $cell $header $netlists $node $polarity]
    close $handle

    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -p points.spice 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    variable live [dict create channel $channel folder $folder cell $cell node $node polarity $polarity runs 0 \
        reference {} delays {}]
    variable rows {}
    errormap::command "echo loaded"
}

# Stop the worker
proc errormap::finish {} {
    variable live
    catch {puts [dict get $live channel] quit}
    catch {close [dict get $live channel]}
    set live {}
}

# Send commands and read their output
# ngspice reports a failed analysis only in its output, so every line is searched for the
# messages that make a result worthless.
proc errormap::command {text} {
    variable live
    set channel [dict get $live channel]
    puts $channel $text
    puts $channel "echo @@ready"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice in [dict get $live folder] ended:\n[join [lrange $lines end-10 end] \n]"
        }
        if {$line eq "@@ready"} break
        lappend lines $line
    }
    foreach line $lines {
        if {[errormap::failure $line]} {
            error "ngspice in [dict get $live folder] failed: [string trim $line]"
        }
    }
    return $lines
}

# Tell whether a line of ngspice output voids a result
proc errormap::failure {line} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\b}
        {error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {Undefined parameter}
        {Unable to open}
        {can't find}
        {singular matrix}
    }
    foreach pattern $patterns {
        if {[regexp -nocase -- $pattern $line]} {return 1}
    }
    return 0
}

# Run one transient and read its waveform
proc errormap::simulate {parameters stop} {
    variable step
    variable live
    set cell [dict get $live cell]
    set vectors [list v(clk) v(d) v(q)]
    foreach net [dict get [errormap::flop $cell] nets] {lappend vectors "v(xdut.$net)"}
    set struck [errormap::vector [dict get $live node]]
    if {$struck ni $vectors} {lappend vectors $struck}

    set file [file join [dict get $live folder] wave.txt]
    file delete $file
    set commands {}
    dict for {name value} $parameters {lappend commands "alterparam $name=$value"}
    lappend commands reset "tran ${step}p ${stop}p" "wrdata wave.txt [join $vectors]" "destroy all"
    errormap::command [join $commands \n]
    dict incr live runs

    set wave [waveform::read $file]
    lassign [waveform::span $wave] first last slack
    if {$last < $stop * 1e-12 - $slack} {
        error "the transient in [dict get $live folder] ended at $last s, before [expr {$stop * 1e-12}] s"
    }
    return $wave
}

# Take a vector as lists of times and values
proc errormap::series {wave name} {
    set column [waveform::column $wave $name]
    set times {}
    set values {}
    foreach row [dict get $wave rows] {
        lappend times [lindex $row 0]
        lappend values [lindex $row $column]
    }
    return [list $times $values]
}

# Subtract a reference waveform, sampled at the struck run's times
proc errormap::deviation {wave reference name} {
    lassign [errormap::series $wave $name] times values
    lassign [errormap::series $reference $name] ref_times ref_values
    set count [llength $ref_times]
    if {$count < 2} {error "the reference waveform of $name has fewer than two samples"}

    set result {}
    set j 0
    foreach time $times value $values {
        while {$j < $count - 2 && [lindex $ref_times [expr {$j + 1}]] < $time} {incr j}
        set t0 [lindex $ref_times $j]
        set t1 [lindex $ref_times [expr {$j + 1}]]
        set v0 [lindex $ref_values $j]
        set v1 [lindex $ref_values [expr {$j + 1}]]
        if {$time <= $t0} {
            set level $v0
        } elseif {$time >= $t1} {
            set level $v1
        } else {
            set level [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lappend result [expr {$value - $level}]
    }
    return [list $times $result]
}

# Find a pulse past a level after a time
# sense is below or above. The pulse starts at the first crossing into the region after the time
# and ends at the crossing back, so a signal that is already inside at the start makes no pulse. Returns nothing where there is no pulse, else its start, its end
# and whether it ended before the last sample.
proc errormap::pulse {times values level sense after} {
    if {$sense ni {below above}} {error "sense must be below or above: '$sense'"}
    if {[llength $times] != [llength $values] || [llength $times] < 2} {error "a pulse needs two or more samples"}

    set inside [expr {$sense eq "below" ? "\$v < $level" : "\$v > $level"}]
    set start ""
    set previous {}
    foreach time $times v $values {
        if {![string is double -strict $v] || ![string is double -strict $time]} {error "garbled sample at $time: $v"}
        set in [expr $inside]
        if {$previous ne ""} {
            lassign $previous time0 value0 in0
            if {$time > $after && $start eq "" && $in && !$in0} {
                set start [expr {$time0 + ($level - $value0) * ($time - $time0) / ($v - $value0)}]
                set start [expr {max($start, $after)}]
            } elseif {$start ne "" && !$in && $in0} {
                set end [expr {$time0 + ($level - $value0) * ($time - $time0) / ($v - $value0)}]
                return [list $start $end 1]
            }
        }
        set previous [list $time $v $in]
    }
    if {$start eq ""} {return {}}
    return [list $start [lindex $times end] 0]
}

# Measure one point against its reference run
proc errormap::measure {wave reference cell node polarity stored t0_ps vdd} {
    variable edge
    variable period
    variable read_at
    set half [expr {$vdd / 2.0}]
    set vector [errormap::vector $node]

    # Find the pulse at the struck node
    set strike [expr {($edge + $t0_ps) * 1e-12}]
    lassign [errormap::deviation $wave $reference $vector] times deviation
    if {$polarity eq "nfet"} {
        set found [errormap::pulse $times $deviation [expr {-$half}] below $strike]
    } else {
        set found [errormap::pulse $times $deviation $half above $strike]
    }
    if {$found eq ""} {
        set pulse_ps 0.0
        set start_ps ""
        set ended 1
    } else {
        lassign $found start end ended
        set pulse_ps [expr {($end - $start) * 1e12}]
        set start_ps [expr {$start * 1e12 - $edge}]
    }

    # Read Q before the next edge
    set q_v [waveform::at $wave v(q) [expr {$read_at * 1e-12}]]
    if {$stored == 1} {
        set error [expr {$q_v < 0.9 * $vdd}]
    } else {
        set error [expr {$q_v > 0.1 * $vdd}]
    }

    # Tell whether D was hidden from S1
    set hidden ""
    if {"clkb" in [dict get [errormap::flop $cell] nets]} {
        set hidden 0
        set close [errormap::crossing $wave v(xdut.clkb) $half fall [expr {$edge * 1e-12}] [expr {($edge + $period / 2) * 1e-12}]]
        if {$close ne "" && [waveform::at $wave v(xdut.x) $close] > $half} {set hidden 1}
    }

    return [dict create pulse_ps [format %.1f $pulse_ps] start_ps [expr {$start_ps eq "" ? "" : [format %.1f $start_ps]}] \
        ended $ended hidden $hidden q_v [format %.4f $q_v] error $error]
}

# Find a crossing between two times, or nothing
proc errormap::crossing {wave name level edge from to} {
    if {[catch {waveform::crossing $wave $name $level $edge $from} time]} {
        if {[string match "*never makes*" $time]} {return ""}
        error $time
    }
    if {$time > $to} {return ""}
    return $time
}

# Check that the flip-flop stores 1, 0 and 1 with no strike
# Also reads the windows with D low at the second edge, where the cell has them.
proc errormap::check {vdd} {
    variable live
    variable edge
    variable period
    variable read_at
    variable check_stop
    set half [expr {$vdd / 2.0}]
    set cell [dict get $live cell]
    set wave [errormap::simulate [dict create q 0 d0 1 d1 0 d2 1] $check_stop]

    set levels {}
    foreach read [list [expr {$read_at - $period}] $read_at [expr {$read_at + $period}]] expected {1 0 1} {
        set q_v [waveform::at $wave v(q) [expr {$read * 1e-12}]]
        if {$expected ? $q_v < 0.9 * $vdd : $q_v > 0.1 * $vdd} {
            error "with no strike, $cell did not store 1, 0, 1: Q is $q_v V at $read ps"
        }
        lappend levels [format %.4f $q_v]
    }
    set result [dict create stored_v $levels]

    set nets [dict get [errormap::flop $cell] nets]
    set from [expr {$edge * 1e-12}]
    if {"clkb" in $nets} {
        set close [waveform::crossing $wave v(xdut.clkb) $half fall $from]
        dict set result window1_ps [format %.1f [expr {$close * 1e12 - $edge}]]
    }
    if {"clkd" in $nets} {
        set delayed [waveform::crossing $wave v(xdut.clkd) $half rise $from]
        set close [waveform::crossing $wave v(xdut.clkbd) $half fall $delayed]
        dict set result separation_ps [format %.1f [expr {$delayed * 1e12 - $edge}]]
        dict set result window2_ps [format %.1f [expr {($close - $delayed) * 1e12}]]
    }
    return $result
}

# Simulate one point and measure it
# t0_ps counts from the measured edge. A reference run with no strike is kept for each stored
# value, and it must store that value.
proc errormap::point {stored q_fc t0_ps vdd kind} {
    variable live
    variable rows
    variable stop
    set cell [dict get $live cell]
    set node [dict get $live node]

    if {![dict exists $live reference $stored]} {
        set reference [errormap::simulate [errormap::levels $stored 0 0] $stop]
        set check [errormap::measure $reference $reference $cell D nfet $stored 0 $vdd]
        if {[dict get $check error]} {
            error "with no strike, $cell did not store $stored (Q [dict get $check q_v] V)"
        }
        dict set live reference $stored $reference
    }

    set wave [errormap::simulate [errormap::levels $stored $q_fc $t0_ps] $stop]
    set measured [errormap::measure $wave [dict get $live reference $stored] $cell $node \
        [dict get $live polarity] $stored $t0_ps $vdd]

    # Fail a pulse at D that the driver did not end
    if {$node eq "D" && ![dict get $measured ended]} {
        error "the pulse at D of $q_fc fC at $t0_ps ps did not end before the read"
    }

    set row [dict merge [dict create cell $cell node $node polarity [dict get $live polarity] stored $stored \
        q_fc $q_fc t0_ps $t0_ps kind $kind] $measured]
    lappend rows $row
    return $row
}

# Give the parameters of a point
proc errormap::levels {stored q_fc t0_ps} {
    variable edge
    return [dict create q ${q_fc}e-15 t0 [expr {($edge + $t0_ps) * 1e-12}] d0 [expr {1 - $stored}] d1 $stored d2 $stored]
}

# Simulate a pulse that starts at a given time after the edge
# The strike leads the pulse at D by a delay that depends on the charge, so the strike time is
# corrected from the last pulse of the same charge, and once more where the start still misses.
proc errormap::aim {stored q_fc start_ps vdd} {
    variable live
    variable start_resolution
    set delay [errormap::delay $q_fc]

    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set t0 [format %.1f [expr {$start_ps - $delay}]]
        set row [errormap::point $stored $q_fc $t0 $vdd search]
        if {[dict get $row start_ps] eq ""} {return $row}
        set delay [expr {[dict get $row start_ps] - $t0}]
        dict set live delays $q_fc $delay
        if {abs([dict get $row start_ps] - $start_ps) <= $start_resolution} break
    }
    return $row
}

# Guess the delay from a strike to the start of its pulse
# The delay of the nearest charge already struck is taken, since the delay changes slowly with the
# charge, and 20 ps where none was.
proc errormap::delay {q_fc} {
    variable live
    set delays [dict get $live delays]
    if {[dict exists $delays $q_fc]} {return [dict get $delays $q_fc]}
    set delay 20.0
    set nearest ""
    dict for {charge value} $delays {
        if {$charge <= 0 || $q_fc <= 0} continue
        set distance [expr {abs(log($charge / double($q_fc)))}]
        if {$nearest eq "" || $distance < $nearest} {
            set nearest $distance
            set delay $value
        }
    }
    return $delay
}

# Bisect between two values whose outcomes differ
# outcome is a command prefix that simulates a value and returns 0 or 1. Both ends are simulated,
# and ends with the same outcome give nothing.
proc errormap::bisect {outcome low high resolution} {
    set low_outcome [{*}$outcome $low]
    set high_outcome [{*}$outcome $high]
    if {$low_outcome == $high_outcome} {return {}}
    while {abs($high - $low) > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$outcome $middle] == $low_outcome} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high $low_outcome]
}

# Remember the row of each value that a search tried
proc errormap::tried {key row} {
    variable searched
    dict set searched $key $row
    return $row
}

# Give the row that a search tried
proc errormap::row {key} {
    variable searched
    if {![dict exists $searched $key]} {error "no point was simulated for $key"}
    return [dict get $searched $key]
}

# Outcomes of the searches
# Charges are searched on their logarithm, since the pulse at D grows with the log of the charge
# once D is driven past the driver's junctions.
proc errormap::charge {log_q} {
    return [format %.3f [expr {exp($log_q)}]]
}

proc errormap::wider {target_ps t0_ps vdd log_q} {
    variable searched
    set key [list width $t0_ps $log_q]
    if {![dict exists $searched $key]} {
        errormap::tried $key [errormap::point 1 [errormap::charge $log_q] $t0_ps $vdd search]
    }
    return [expr {[dict get $searched $key pulse_ps] > $target_ps}]
}

proc errormap::wider_from {target_ps start_ps vdd log_q} {
    variable searched
    set key [list width $start_ps $log_q]
    if {![dict exists $searched $key]} {
        errormap::tried $key [errormap::aim 1 [errormap::charge $log_q] $start_ps $vdd]
    }
    return [expr {[dict get $searched $key pulse_ps] > $target_ps}]
}

proc errormap::hides {q_fc vdd start_ps} {
    set row [errormap::tried [list start $q_fc $start_ps] [errormap::aim 1 $q_fc $start_ps $vdd]]
    return [expr {[dict get $row hidden] eq "1"}]
}

proc errormap::captures {q_fc vdd start_ps} {
    set row [errormap::tried [list start $q_fc $start_ps] [errormap::aim 0 $q_fc $start_ps $vdd]]
    return [dict get $row error]
}

# Find the charge of a 1-to-0 pulse no wider than a target
# outcome is errormap::wider with the strike time, or errormap::wider_from with the pulse start.
# Charges that the search already tried at the same time narrow the bracket, so that a second
# target costs fewer runs.
proc errormap::charge_for {outcome target_ps time_ps vdd} {
    variable log_resolution
    variable charge_ceiling
    variable searched
    set low 0.0
    set high [expr {log(100.0)}]
    set wider_tried ""
    dict for {key row} $searched {
        lassign $key kind time log_q
        if {$kind ne "width" || $time != $time_ps} continue
        if {[dict get $row pulse_ps] > $target_ps} {
            if {$wider_tried eq "" || $log_q < $wider_tried} {set wider_tried $log_q}
        } elseif {$log_q > $low} {
            set low $log_q
        }
    }
    if {$wider_tried ne ""} {set high $wider_tried}

    while {![$outcome $target_ps $time_ps $vdd $high]} {
        set high [expr {$high + log(2.0)}]
        if {exp($high) > $charge_ceiling} {error "no charge up to $charge_ceiling fC gives a pulse wider than $target_ps ps"}
    }
    set found [errormap::bisect [list $outcome $target_ps $time_ps $vdd] $low $high $log_resolution]
    if {$found eq ""} {error "[errormap::charge $low] fC already gives a pulse wider than $target_ps ps"}
    return [errormap::row [list width $time_ps [lindex $found 0]]]
}

# Scan the starts of a pulse for those that hide D from S1
proc errormap::scan {q_fc from to step vdd} {
    set hidden {}
    for {set start $from} {$start <= $to} {set start [expr {$start + $step}]} {
        set start [format %.1f $start]
        if {[errormap::hides $q_fc $vdd $start]} {lappend hidden $start}
    }
    return $hidden
}

# Bisect the boundary of the hidden starts between a hidden and an open start
proc errormap::boundary {q_fc inside outside vdd} {
    variable start_resolution
    set found [errormap::bisect [list errormap::hides $q_fc $vdd] $inside $outside $start_resolution]
    if {$found eq ""} {error "no boundary of the hidden starts between $inside and $outside ps with $q_fc fC"}
    lassign $found low high low_outcome
    return [errormap::row [list start $q_fc [expr {$low_outcome ? $low : $high}]]]
}

# Find the latest start of a pulse of a target width that hides D from S1
# The charge is first sized with the strike just before the edge, the starts are scanned from a
# pulse that ends at the edge to one that starts as the S1 window closes, and the charge is sized
# again at the latest hidden start, since the width moves by a few ps with the phase of the clock.
# The boundary is then bisected with the final charge. Gives nothing where no start hides, else
# the aimed row and the first and last hidden starts of the scan.
proc errormap::latest {target_ps window1_ps step vdd} {
    variable searched {}
    set sized [errormap::charge_for errormap::wider $target_ps -50 $vdd]
    set hidden [errormap::scan [dict get $sized q_fc] [expr {-[dict get $sized pulse_ps]}] $window1_ps $step $vdd]
    if {$hidden eq ""} {return {}}

    set start [lindex $hidden end]
    set q_fc [dict get [errormap::charge_for errormap::wider_from $target_ps $start $vdd] q_fc]
    set inside $start
    for {set k 0} {![errormap::hides $q_fc $vdd $inside]} {incr k} {
        if {$k == 6} {error "with $q_fc fC no start within $step ps before $start ps hides D from S1"}
        set inside [format %.1f [expr {$inside - $step / 6.0}]]
    }
    set row [errormap::boundary $q_fc $inside [expr {$start + $step}] $vdd]
    return [dict create row $row first [lindex $hidden 0] last $start width [dict get $sized pulse_ps]]
}

# Find the earliest start of a narrower pulse that hides D from S1
# A pulse that hides D also does inside any wider pulse that covers it, so the starts of a narrower
# hiding pulse lie within those that the wider search found, shifted by the difference in width.
# Where none hides at the target, the target is widened by the step up to the widest given.
proc errormap::earliest {target_ps widest_ps wider vdd} {
    variable searched {}
    set step 10.0
    while {$target_ps <= $widest_ps} {
        set sized [errormap::charge_for errormap::wider $target_ps -50 $vdd]
        set width [dict get $sized pulse_ps]
        set from [expr {[dict get $wider first] - $step}]
        set to [expr {[dict get $wider last] + [dict get $wider width] - $width + $step}]
        set hidden [errormap::scan [dict get $sized q_fc] $from $to $step $vdd]
        if {$hidden ne ""} {
            set inside [lindex $hidden 0]
            return [errormap::boundary [dict get $sized q_fc] $inside [expr {$inside - $step}] $vdd]
        }
        set target_ps [expr {$target_ps + $step}]
    }
    return {}
}

# Find the widest 1-to-0 pulse that still stores the 1
# Close to the latest hiding start, S1 has pulled X part of the way down before the pulse, and the
# keeper nfet completes the discharge once CLKD rises, so the 1 is stored at any width. An earlier
# start ends the pulse sooner in the S2 window. The worst start lies between, 21 to 28 ps after the
# edge at tt. The loss is not monotonic in the start: a charge can lose the 1 at two starts and keep
# it at a start 2 ps between them, so the start is scanned, not bisected.
#
# The charge is raised 4 times a step until a coarse start loses the 1, and halved until the coarse
# starts that lose are neighbours. Each trial charge of the bisection is then struck at the fine
# starts around the worst start, which moves to the middle of the starts that lost, so the window
# follows the loss as it narrows. The kept charge is struck at every coarse start as well, and a
# loss there moves the window and resumes the bisection. Gives the row of the kept charge with the
# narrowest pulse over its starts, the losing row of the lost charge at the worst start, and the row
# of the kept charge at that start. Where no charge up to the ceiling loses the 1, gives the row of the
# largest charge with the narrowest pulse over the coarse starts and no other row, since that pulse
# is then only a lower bound of the edge.
proc errormap::filter_edge {latest_ps first_ps q_fc vdd} {
    variable log_resolution
    variable charge_ceiling
    variable searched {}
    set floor [expr {max($first_ps, -10.0)}]
    set coarse [errormap::coarse_starts $latest_ps $floor]
    set bounds [list $floor [lindex $coarse 0]]

    # Bracket the charge with the coarse starts
    # The charge of the sizing pulse is taken as kept here, and is checked with the window below.
    set low [expr {log($q_fc)}]
    set high $low
    set lost {}
    while {$lost eq ""} {
        set low $high
        set high [expr {$high + log(4.0)}]
        if {exp($high) > $charge_ceiling} {return [list [errormap::narrowest $low] {} {}]}
        set lost [errormap::losses $high $coarse $vdd]
    }

    # Halve the bracket until the coarse starts that lose the 1 are neighbours and some keep it
    while {![errormap::gathered $lost $coarse] && $high - $low > $log_resolution} {
        set middle [expr {($low + $high) / 2.0}]
        set found [errormap::losses $middle $coarse $vdd]
        if {$found eq ""} {
            set low $middle
        } else {
            set high $middle
            set lost $found
        }
    }
    set worst [errormap::middle $lost]

    while {1} {
        # Lower the kept charge until the window around the worst start keeps the 1
        set step [expr {4 * $log_resolution}]
        while {[set found [errormap::window $low $worst $bounds $vdd]] ne ""} {
            set high $low
            set worst [errormap::middle $found]
            set low [expr {$low - $step}]
            set step [expr {2 * $step}]
            if {$low < 0} {error "a pulse of 1 fC loses the 1 at a start of $worst ps"}
        }

        # Bisect the charge in the window around the worst start
        while {$high - $low > $log_resolution} {
            set middle [expr {($low + $high) / 2.0}]
            set lost [errormap::window $middle $worst $bounds $vdd]
            if {$lost eq ""} {
                set low $middle
            } else {
                set high $middle
                set worst [errormap::middle $lost]
            }
        }

        # Check the kept charge around the worst start and at every coarse start
        set lost [concat [errormap::window $low $worst $bounds $vdd] [errormap::losses $low $coarse $vdd]]
        if {$lost eq ""} break
        set worst [errormap::middle [errormap::window $low [errormap::middle $lost] $bounds $vdd]]
    }

    set lost_row [errormap::losing [errormap::strike_rows $high $worst $vdd]]
    set kept_row [lindex [errormap::strike_rows $low $worst $vdd] end]
    return [list [errormap::narrowest $low] $lost_row $kept_row]
}

# Give the narrowest pulse of a charge over the starts that the filter search struck
proc errormap::narrowest {log_q} {
    variable searched
    set kept {}
    dict for {key struck} $searched {
        lassign $key kind charge
        if {$kind ne "filter" || [errormap::charge $charge] ne [errormap::charge $log_q]} continue
        foreach row $struck {
            if {$kept eq "" || [dict get $row pulse_ps] < [dict get $kept pulse_ps]} {set kept $row}
        }
    }
    if {$kept eq ""} {error "the filter search struck no start with [errormap::charge $log_q] fC"}
    return $kept
}

# Give the coarse starts of the filter edge
# They lie 10 ps apart from 5 ps before the latest hiding start down to the floor.
proc errormap::coarse_starts {latest_ps floor_ps} {
    variable coarse_step
    set starts [list [format %.1f [expr {$latest_ps - 5}]]]
    while {[lindex $starts end] - $coarse_step >= $floor_ps} {
        lappend starts [format %.1f [expr {[lindex $starts end] - $coarse_step}]]
    }
    return $starts
}

# Strike a charge at a start and give every row that the aim simulated
# The aim may take more than one run to land, and a loss at any of them counts.
proc errormap::strike_rows {log_q start_ps vdd} {
    variable rows
    variable searched
    set key [list filter $log_q $start_ps]
    if {![dict exists $searched $key]} {
        set before [llength $rows]
        errormap::aim 1 [errormap::charge $log_q] $start_ps $vdd
        dict set searched $key [lrange $rows $before end]
    }
    return [dict get $searched $key]
}

# Give the first row that lost the 1, or nothing
proc errormap::losing {struck} {
    foreach row $struck {
        if {[dict get $row error]} {return $row}
    }
    return {}
}

# Strike a charge at starts and give those that lost the 1
proc errormap::losses {log_q starts vdd} {
    set lost {}
    foreach start $starts {
        if {[errormap::losing [errormap::strike_rows $log_q $start $vdd]] ne ""} {lappend lost $start}
    }
    return $lost
}

# Strike a charge at the fine starts around the worst start
# Starts stay within the bounds. Gives the losing starts in order.
proc errormap::window {log_q worst_ps bounds vdd} {
    variable fine_step
    variable fine_reach
    lassign $bounds floor top
    set reach [expr {int(round($fine_reach / $fine_step))}]
    set starts {}
    for {set k -$reach} {$k <= $reach} {incr k} {
        set start [expr {$worst_ps + $k * $fine_step}]
        if {$start >= $floor && $start <= $top} {lappend starts [format %.1f $start]}
    }
    if {$starts eq ""} {error "no fine start around $worst_ps ps lies between $floor and $top ps"}
    return [errormap::losses $log_q $starts $vdd]
}

# Tell whether the losing starts are neighbours among the coarse starts and some start keeps the 1
proc errormap::gathered {lost coarse} {
    set places [lsort -integer [lmap start $lost {lsearch -exact $coarse $start}]]
    if {[llength $lost] == [llength $coarse]} {return 0}
    return [expr {[lindex $places end] - [lindex $places 0] == [llength $places] - 1}]
}

# Pick the losing start nearest the middle of the losing starts
proc errormap::middle {lost} {
    set lost [lsort -real $lost]
    set centre [expr {([lindex $lost 0] + [lindex $lost end]) / 2.0}]
    set picked [lindex $lost 0]
    foreach start $lost {
        if {abs($start - $centre) < abs($picked - $centre)} {set picked $start}
    }
    return $picked
}

# Give the starts of the narrow cases across the S1 window
# A pulse starts 10 ps before the edge, in the middle of the window, and 20 ps before the window
# closes. Each start lies before the close, and a pulse wider than 10 ps from the first start ends
# after the edge, so every pulse overlaps the window.
proc errormap::across {window1_ps} {
    variable narrow_lead
    variable narrow_margin
    if {![string is double -strict $window1_ps] || $window1_ps <= $narrow_margin} {
        error "the S1 window of $window1_ps ps leaves no start $narrow_margin ps before it closes"
    }
    return [list [format %.1f [expr {-$narrow_lead}]] [format %.1f [expr {$window1_ps / 2.0}]] \
        [format %.1f [expr {$window1_ps - $narrow_margin}]]]
}

# Place 1-to-0 pulses narrower than the separation across the S1 window
# The charge of each fraction of the separation is sized once with the strike 50 ps before the
# edge, since the width hardly depends on the start, and the pulse is then struck at each start.
# A placed pulse as wide as the separation is sized again at its own start. Gives the placed rows,
# marked as aimed points.
proc errormap::narrow {separation_ps window1_ps fractions vdd} {
    variable searched {}
    if {![string is double -strict $separation_ps] || $separation_ps <= 0} {error "the separation must be a positive width: '$separation_ps'"}
    if {$fractions eq ""} {error "no fraction of the separation to place"}
    set starts [errormap::across $window1_ps]
    set placed {}
    foreach fraction [lsort -real $fractions] {
        if {$fraction <= 0 || $fraction >= 1} {error "a fraction of the separation must lie between 0 and 1: '$fraction'"}
        set target [expr {$fraction * $separation_ps}]
        set q_fc [dict get [errormap::charge_for errormap::wider $target -50 $vdd] q_fc]
        foreach start $starts {
            set row [errormap::aim 1 $q_fc $start $vdd]
            if {[dict get $row pulse_ps] >= $separation_ps} {
                set row [errormap::charge_for errormap::wider_from $target $start $vdd]
            }
            if {!([dict get $row pulse_ps] < $separation_ps)} {
                error "the pulse of $fraction of the separation from $start ps is [dict get $row pulse_ps] ps, not narrower than $separation_ps ps"
            }
            if {![errormap::overlaps $row $window1_ps]} {
                error "the pulse of $fraction of the separation aimed at $start ps starts at [dict get $row start_ps] ps and misses the S1 window"
            }
            lappend placed [errormap::promote $row]
        }
    }
    return $placed
}

# Find the latest start after the edge of a 0-to-1 pulse that is stored
proc errormap::exposure {q_fc vdd} {
    variable period
    variable start_resolution
    variable searched {}
    set found [errormap::bisect [list errormap::captures $q_fc $vdd] 0.0 [expr {$period / 2.0 - 50}] $start_resolution]
    if {$found eq ""} {return {}}
    lassign $found low high low_outcome
    if {!$low_outcome} {return {}}
    return [list [errormap::row [list start $q_fc $low]] [errormap::row [list start $q_fc $high]]]
}

# Mark a searched point as an aimed one
proc errormap::promote {row} {
    variable rows
    set index [lsearch -exact $rows $row]
    if {$index < 0} {error "the aimed point is not among the simulated ones"}
    dict set row kind aimed
    lset rows $index $row
    return $row
}

# Run task files in parallel workers
# Each task is one worker process with its own ngspice and folder. say is a command prefix that
# takes each line that a worker prints. Gives the failed tasks with their last lines.
proc errormap::pool {tasks workers say} {
    variable queue $tasks
    variable running 0
    variable failures {}
    variable finished 0
    variable reporter $say
    variable output [dict create]
    if {$workers < 1} {error "a pool needs one worker or more"}
    if {[llength $tasks] == 0} {return {}}

    while {$running < $workers && [llength $queue] > 0} {errormap::launch}
    vwait errormap::finished
    return $failures
}

# Start the next task of the pool
proc errormap::launch {} {
    variable queue
    variable running
    variable worker_script
    variable output
    set task [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open |[list [info nameofexecutable] $worker_script $task 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    dict set output $task {}
    fileevent $channel readable [list errormap::collect $channel $task]
    incr running
}

# Read a worker's output and start another task when it ends
proc errormap::collect {channel task} {
    variable running
    variable queue
    variable failures
    variable finished
    variable reporter
    variable output
    while {[gets $channel line] >= 0} {
        dict lappend output $task $line
        {*}$reporter $line
    }
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures $task [join [lrange [dict get $output $task] end-5 end] "\n"]
    }
    incr running -1
    if {[llength $queue] > 0} {
        errormap::launch
    } elseif {$running == 0} {
        set finished 1
    }
}

# Write rows as CSV
proc errormap::csv {rows corner} {
    variable columns
    set lines {}
    foreach row $rows {
        set fields {}
        foreach column $columns {
            if {$column eq "corner"} {
                lappend fields $corner
            } else {
                lappend fields [dict get $row $column]
            }
        }
        lappend lines [join $fields ,]
    }
    return $lines
}

# Read an error-map CSV
# Every field is checked, since the counts take a missing or garbled one for a value.
proc errormap::read_csv {path} {
    variable columns
    if {[catch {open $path} handle]} {error "cannot read error map $path"}
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne [join $columns ,]} {error "error map $path has another header: [lindex $lines 0]"}
    if {[llength $lines] < 2} {error "error map $path has no points"}

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {error "error map $path line $number has [llength $fields] fields: $line"}
        set row [dict create]
        foreach column $columns field $fields {dict set row $column $field}
        errormap::validate $row "error map $path line $number"
        lappend rows $row
    }
    return $rows
}

# Check the fields of one row
proc errormap::validate {row where} {
    foreach column {q_fc t0_ps pulse_ps q_v} {
        if {![string is double -strict [dict get $row $column]] || [regexp -nocase {nan|inf} [dict get $row $column]]} {
            error "$where has a garbled $column: '[dict get $row $column]'"
        }
    }
    foreach column {stored error ended} {
        if {[dict get $row $column] ni {0 1}} {error "$where has a garbled $column: '[dict get $row $column]'"}
    }
    if {[dict get $row hidden] ni {0 1 ""}} {error "$where has a garbled hidden: '[dict get $row hidden]'"}
    if {[dict get $row polarity] ni {nfet pfet}} {error "$where has a garbled polarity: '[dict get $row polarity]'"}
    if {[dict get $row kind] ni {grid aimed search}} {error "$where has a garbled kind: '[dict get $row kind]'"}
    set start [dict get $row start_ps]
    if {[dict get $row pulse_ps] > 0 && ![string is double -strict $start]} {error "$where has a pulse with no start"}
    if {[dict get $row pulse_ps] < 0} {error "$where has a negative pulse"}
}

# Tell whether a pulse overlapped a window after the edge
proc errormap::overlaps {row window_ps} {
    if {[dict get $row pulse_ps] <= 0} {return 0}
    set start [dict get $row start_ps]
    set end [expr {$start + [dict get $row pulse_ps]}]
    return [expr {$start < $window_ps && $end > 0}]
}

# Count the figures of a DSFF map
# Errors are counted over every point at D, searches included. The cases count grid and aimed
# points, so that neither rests on search steps.
proc errormap::counts {rows separation_ps tau_max_ps window1_ps} {
    set counts [dict create errors_1to0_narrow 0 errors_1to0_tau_max 0 cases_narrow 0 cases_hidden 0 errors_0to1 0]
    foreach row $rows {
        if {[dict get $row node] ne "D"} continue
        set pulse [dict get $row pulse_ps]
        set error [dict get $row error]
        set kind [dict get $row kind]
        if {[dict get $row stored] == 0} {
            if {$kind eq "grid" && $error} {dict incr counts errors_0to1}
            continue
        }
        if {$pulse < $separation_ps && $error} {dict incr counts errors_1to0_narrow}
        if {$pulse < $tau_max_ps && $error} {dict incr counts errors_1to0_tau_max}
        if {$kind ne "search" && $pulse < $separation_ps && [errormap::overlaps $row $window1_ps]} {
            dict incr counts cases_narrow
        }
        if {$kind ne "search" && $pulse > 0 && $pulse < $tau_max_ps && [dict get $row hidden] eq "1"} {
            dict incr counts cases_hidden
        }
    }
    return $counts
}
