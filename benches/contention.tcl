# Contention and crowbar charge on a dynamic node

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval contention {
    variable depth 6
}

# Read a netlist or deck as logical lines
proc contention::lines {path} {
    if {![file exists $path]} {error "no file $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split [string tolower $text] "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $result] == 0} {error "$path starts with a continuation line"}
            lset result end "[lindex $result end] $rest"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Find what an instance of the deck connects to
proc contention::instance {deck name} {
    set name [string tolower $name]
    foreach line [contention::lines $deck] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            if {[llength $words] < 3} {error "$deck has a garbled instance $name"}
            return [dict create cell [lindex $words end] nodes [lrange $words 1 end-1]]
        }
    }
    error "$deck has no instance $name"
}

# Read the ports, transistors and resistors of one cell
# The resistors are kept only to join the pieces of a net that an RC extraction splits.
proc contention::cell {netlist name} {
    set inside 0
    set ports {}
    set devices {}
    set wires {}
    foreach line [contention::lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            if {[llength $devices] == 0} {error "$name in $netlist has no transistor"}
            return [dict create name $name ports $ports devices $devices wires $wires]
        }

        # Keep a resistor's two nodes
        if {[string index [lindex $words 0] 0] eq "r"} {
            if {[llength $words] < 4} {error "$name in $netlist has a garbled resistor: $line"}
            lappend wires [lrange $words 1 2]
            continue
        }

        # Keep the kit's transistors by their model
        set model [lsearch -regexp $words {^sky130_fd_pr__[np]fet}]
        if {$model < 0} continue
        if {$model < 5} {error "$name in $netlist has a garbled transistor: $line"}
        lassign [lrange $words [expr {$model - 4}] [expr {$model - 1}]] drain gate source
        set kind [string index [lindex $words $model] 14]
        lappend devices [dict create name [lindex $words 0] model [lindex $words $model] kind $kind \
            drain $drain gate $gate source $source]
    }
    if {$inside} {error "$name in $netlist has no .ends"}
    error "$netlist has no subcircuit $name"
}

# Name each net of a cell by the net it belongs to
# Nets joined by resistors are one net, named by its shortest member, so the pieces x, x__a_1 and
# x__a_2 of an RC extraction are all x.
proc contention::nets {cell} {
    set neighbours [dict create]
    foreach net [dict get $cell ports] {dict set neighbours $net {}}
    foreach device [dict get $cell devices] {
        foreach terminal {drain gate source} {
            dict lappend neighbours [dict get $device $terminal]
        }
    }
    foreach wire [dict get $cell wires] {
        lassign $wire a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }

    set owner [dict create]
    foreach net [lsort [dict keys $neighbours]] {
        if {[dict exists $owner $net]} continue
        set members [list $net]
        set queue [list $net]
        set seen [dict create $net 1]
        while {[llength $queue] > 0} {
            set queue [lassign $queue next]
            foreach other [dict get $neighbours $next] {
                if {![dict exists $seen $other]} {
                    dict set seen $other 1
                    lappend members $other
                    lappend queue $other
                }
            }
        }
        set main [lindex [lsort -command contention::shorter $members] 0]
        foreach member $members {dict set owner $member $main}
    }
    return $owner
}

# Order net names by length, then alphabetically
proc contention::shorter {a b} {
    set order [expr {[string length $a] - [string length $b]}]
    if {$order != 0} {return $order}
    return [string compare $a $b]
}

# Find the net that a name given to the script means
# A net named NAME__* that no resistor joins to NAME would be a piece left out of the trace, so it
# fails rather than shortening the path list.
proc contention::net {cell owner name what} {
    if {![dict exists $owner $name]} {
        error "$what $name is no net of [dict get $cell name]"
    }
    set main [dict get $owner $name]
    foreach other [dict keys $owner] {
        if {[string equal -length [string length ${name}__] ${name}__ $other] && [dict get $owner $other] ne $main} {
            error "$other looks like a piece of $name in [dict get $cell name], but no resistor joins it to $name"
        }
    }
    return $main
}

# List every channel path from a net to a rail
# A path is a list of steps, one for each transistor from the net outwards, each giving the
# transistor and its terminals on the near and far side as the netlist names them. Devices
# gated by the keeper net are left out, because a keeper is sized to lose every fight.
proc contention::paths {devices owner kind from to keeper rails {visited {}}} {
    variable depth
    set found {}
    lappend visited $from
    if {[llength $visited] > $depth} {
        error "a path from [lindex $visited 0] passes more than $depth transistors; raise contention::depth"
    }
    foreach device $devices {
        if {[dict get $device kind] ne $kind || [dict get $owner [dict get $device gate]] eq $keeper} continue
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {[dict get $owner $drain] eq $from} {
            lassign [list $drain $source] near far
        } elseif {[dict get $owner $source] eq $from} {
            lassign [list $source $drain] near far
        } else {
            continue
        }
        set step [dict create device $device near $near far $far]
        set next [dict get $owner $far]
        if {$next eq $to} {
            lappend found [list $step]
        } elseif {$next ni $visited && $next ni $rails} {
            foreach path [contention::paths $devices $owner $kind $next $to $keeper $rails $visited] {
                lappend found [linsert $path 0 $step]
            }
        }
    }
    return $found
}

# Give the gates of a path as the netlist names them
proc contention::gates {path} {
    return [lmap step $path {dict get $step device gate}]
}

# Name the waveform vector of a net inside the instance
# A port takes the deck's node, and ground has no vector.
proc contention::vector {instance ports net} {
    set index [lsearch -exact $ports $net]
    if {$index < 0} {return "[dict get $instance name].$net"}
    set node [lindex [dict get $instance nodes] $index]
    if {$node in {0 gnd}} {return ""}
    return $node
}

# Name the vector of a transistor's channel current
# The kit's transistor is a subcircuit whose device is named m and the model.
proc contention::current {instance device} {
    return "@m.[dict get $instance name].[dict get $device name].m[dict get $device model]\[id\]"
}

# Trace the paths that load a node of an instance
# Every name given must be a net of the cell, and each kind of path must exist, since a missing
# path would make every figure of the script read 0.
proc contention::trace {deck name node keeper netlist} {
    set instance [contention::instance $deck $name]
    dict set instance name [string tolower $name]
    set cell [contention::cell $netlist [dict get $instance cell]]
    set ports [dict get $cell ports]
    if {[llength $ports] != [llength [dict get $instance nodes]]} {
        error "$name in $deck has [llength [dict get $instance nodes]] nodes for [llength $ports] ports"
    }
    set owner [contention::nets $cell]
    set node [contention::net $cell $owner [string tolower $node] node]
    set keeper [contention::net $cell $owner [string tolower $keeper] "keeper gate"]
    set vpwr [contention::net $cell $owner vpwr rail]
    set vgnd [contention::net $cell $owner vgnd rail]

    set devices [dict get $cell devices]
    set rails [list $vpwr $vgnd]
    set up [contention::paths $devices $owner p $node $vpwr $keeper $rails]
    set down [contention::paths $devices $owner n $node $vgnd $keeper $rails]
    set counts "[llength $up] pull-up and [llength $down] pull-down paths on $node"
    if {[llength $up] == 0 || [llength $down] == 0} {
        error "$counts in [dict get $cell name]: a node that is not pulled both ways has no contention to measure"
    }
    return [dict create instance $instance cell $cell ports $ports owner $owner node $node \
        up $up down $down counts $counts]
}

# Find the gate net of the sampler that the crowbar charge is measured against
proc contention::sampler {traced name} {
    return [contention::net [dict get $traced cell] [dict get $traced owner] [string tolower $name] "sampler gate"]
}

# Measure the time that both a pull-up and a pull-down path conduct
# A transistor counts as conducting while its gate is past half the supply. Each path is a list
# of its gates.
proc contention::overlap {wave vdd up down vectors} {
    set half [expr {$vdd / 2.0}]
    set columns [dict create]
    dict for {net vector} $vectors {
        dict set columns $net [expr {$vector eq "" ? -1 : [waveform::column $wave $vector]}]
    }

    set total 0.0
    set previous {}
    foreach row [dict get $wave rows] {
        set level [dict create]
        dict for {net column} $columns {
            dict set level $net [expr {$column < 0 ? 0.0 : [lindex $row $column]}]
        }
        set pulled_up 0
        foreach path $up {
            set on 1
            foreach gate $path {
                if {[dict get $level $gate] >= $half} {set on 0; break}
            }
            if {$on} {set pulled_up 1; break}
        }
        set pulled_down 0
        foreach path $down {
            set on 1
            foreach gate $path {
                if {[dict get $level $gate] <= $half} {set on 0; break}
            }
            if {$on} {set pulled_down 1; break}
        }
        set both [expr {$pulled_up && $pulled_down}]
        set time [lindex $row 0]
        if {$previous ne ""} {
            lassign $previous time0 both0
            set total [expr {$total + ($time - $time0) * ($both + $both0) / 2.0}]
        }
        set previous [list $time $both]
    }
    return $total
}

# Give the contention of a traced node in ps
proc contention::overlap_ps {traced wave vdd} {
    set instance [dict get $traced instance]
    set ports [dict get $traced ports]
    set up [lmap path [dict get $traced up] {contention::gates $path}]
    set down [lmap path [dict get $traced down] {contention::gates $path}]
    set vectors [dict create]
    foreach path [concat $up $down] {
        foreach gate $path {
            dict set vectors $gate [contention::vector $instance $ports $gate]
        }
    }
    return [expr {[contention::overlap $wave $vdd $up $down $vectors] * 1e12}]
}

# Choose the two groups of paths that the crowbar charge passes
# The pull-up group is every pull-up path (on gs_dsff_1, the precharge), and the pull-down group is
# every pull-down path that passes a transistor gated by the sampler's gate net (CLKD for S2). The
# result is a dict of the two groups' paths and of the other pull-down paths.
# Tell whether a pull-down path of the node passes a transistor gated by the sampler's gate net
proc contention::sampled {traced sampler} {
    set owner [dict get $traced owner]
    foreach path [dict get $traced down] {
        foreach gate [contention::gates $path] {
            if {[dict get $owner $gate] eq $sampler} {return 1}
        }
    }
    return 0
}

proc contention::groups {traced sampler} {
    set owner [dict get $traced owner]
    set chosen {}
    set others {}
    foreach path [dict get $traced down] {
        set gated 0
        foreach gate [contention::gates $path] {
            if {[dict get $owner $gate] eq $sampler} {set gated 1}
        }
        if {$gated} {lappend chosen $path} else {lappend others $path}
    }
    if {[llength $chosen] == 0} {
        error "no pull-down path on [dict get $traced node] passes a transistor gated by $sampler"
    }
    return [dict create up [dict get $traced up] down $chosen others $others]
}

# Cut a group of paths into sets of transistors in parallel
# Counting from the node and from the rail, the transistors at one place along the paths carry
# all the group's current between them, so each such set is a cut of the group. The cuts stop at
# the shortest path, and the first cut is the one next to the node. A transistor must take one
# place from each end, and must carry no path outside the group, or its current could not be given
# to the group alone.
proc contention::cuts {group others} {
    set inside [dict create]
    foreach path $group {
        foreach step $path {dict set inside [dict get $step device name] 1}
    }
    foreach path $others {
        foreach step $path {
            set name [dict get $step device name]
            if {[dict exists $inside $name]} {
                error "$name carries pull-down paths through the sampler's gate and paths that are not, so its current can't be split"
            }
        }
    }

    set shortest [tcl::mathfunc::min {*}[lmap path $group {llength $path}]]
    set cuts {}
    set known {}
    foreach end {node rail} {
        set place [dict create]
        set sets [lrepeat $shortest {}]
        set names [lrepeat $shortest {}]
        foreach path $group {
            set length [llength $path]
            for {set k 0} {$k < $length} {incr k} {
                set step [lindex $path [expr {$end eq "node" ? $k : $length - 1 - $k}]]
                set name [dict get $step device name]
                if {[dict exists $place $name] && [dict get $place $name] != $k} {
                    error "$name lies at two places from the $end along its group of paths"
                }
                dict set place $name $k
                if {$k < $shortest && $name ni [lindex $names $k]} {
                    lset sets $k [concat [lindex $sets $k] [list $step]]
                    lset names $k [concat [lindex $names $k] [list $name]]
                }
            }
        }
        foreach set $sets members $names {
            if {[lsort $members] ni $known} {
                lappend cuts $set
                lappend known [lsort $members]
            }
        }
    }
    return $cuts
}

# Measure the crowbar charge through the node
# Each transistor's current is the size of ngspice's channel current id, which for the kit's
# BSIM4 model does not say which way it flows, taken from the higher of its channel terminals to
# the lower. A group's current at a cut is the sum over the cut's transistors in the group's
# direction: from the rail to the node for the pull-up group, from the node to the rail for the
# pull-down group. What a group carries through at one moment is the smallest of its cuts, or 0
# when that is negative.
#
# crowbar is the integral over the whole waveform of the smaller of the two groups' currents
# carried through: the charge that passes at the same time from VPWR through the pull-up group
# into the node and from the node through the pull-down group to VGND. at_node is the same
# integral of the two groups' currents at their cuts next to the node, so it also counts charge
# that a group's inner node gives up or takes in. Both are in coulombs.
proc contention::crowbar {traced wave sampler} {
    set instance [dict get $traced instance]
    set ports [dict get $traced ports]
    set chosen [contention::groups $traced $sampler]
    set groups [dict create \
        up [contention::cuts [dict get $chosen up] {}] \
        down [contention::cuts [dict get $chosen down] [dict get $chosen others]]]

    # Find the columns of each transistor's current and terminals
    set columns [dict create]
    dict for {kind cuts} $groups {
        foreach cut $cuts {
            foreach step $cut {
                set device [dict get $step device]
                set terminals {}
                foreach net [list [dict get $step near] [dict get $step far]] {
                    set vector [contention::vector $instance $ports $net]
                    lappend terminals [expr {$vector eq "" ? -1 : [waveform::column $wave $vector]}]
                }
                dict set columns [dict get $device name] [list \
                    [waveform::column $wave [contention::current $instance $device]] {*}$terminals]
            }
        }
    }

    set total 0.0
    set at_node 0.0
    set previous {}
    foreach row [dict get $wave rows] {
        # Give each transistor's current from its near terminal to its far one
        set flow [dict create]
        dict for {name place} $columns {
            lassign $place current near far
            set from [expr {$near < 0 ? 0.0 : [lindex $row $near]}]
            set to [expr {$far < 0 ? 0.0 : [lindex $row $far]}]
            set size [expr {abs([lindex $row $current])}]
            dict set flow $name [expr {$from > $to ? $size : ($from < $to ? -$size : 0.0)}]
        }

        # Carry each group's current through its cuts, towards the node for the pull-ups
        set through [dict create]
        set first [dict create]
        dict for {kind cuts} $groups {
            set sign [expr {$kind eq "up" ? -1.0 : 1.0}]
            set sums {}
            foreach cut $cuts {
                set sum 0.0
                foreach step $cut {
                    set sum [expr {$sum + $sign * [dict get $flow [dict get $step device name]]}]
                }
                lappend sums $sum
            }
            dict set through $kind [expr {max(0.0, [tcl::mathfunc::min {*}$sums])}]
            dict set first $kind [expr {max(0.0, [lindex $sums 0])}]
        }
        set both [expr {min([dict get $through up], [dict get $through down])}]
        set near [expr {min([dict get $first up], [dict get $first down])}]

        set time [lindex $row 0]
        if {$previous ne ""} {
            lassign $previous time0 both0 near0
            set total [expr {$total + ($time - $time0) * ($both + $both0) / 2.0}]
            set at_node [expr {$at_node + ($time - $time0) * ($near + $near0) / 2.0}]
        }
        set previous [list $time $both $near]
    }
    return [dict create crowbar $total at_node $at_node]
}

# Measure one run of a bench
proc contention::measure {deck name node keeper netlist data vdd} {
    set traced [contention::trace $deck $name $node $keeper $netlist]
    puts "contention: [dict get $traced counts]"
    return [contention::overlap_ps $traced [waveform::read $data] $vdd]
}

# Measure the crowbar charge of one run in fC
# The result is the charge carried through from rail to rail and the charge at the node alone.
proc contention::charge {deck name node keeper sampler netlist data} {
    set traced [contention::trace $deck $name $node $keeper $netlist]
    set charge [contention::crowbar $traced [waveform::read $data] [contention::sampler $traced $sampler]]
    return [list [expr {[dict get $charge crowbar] * 1e15}] [expr {[dict get $charge at_node] * 1e15}]]
}

# Name the currents that the crowbar charge needs, for a deck's save command
proc contention::saves {deck name node keeper sampler netlist} {
    set traced [contention::trace $deck $name $node $keeper $netlist]
    set instance [dict get $traced instance]
    set sampler [contention::sampler $traced $sampler]
    if {![contention::sampled $traced $sampler]} {return {}}
    set chosen [contention::groups $traced $sampler]
    set names {}
    foreach path [concat [dict get $chosen up] [dict get $chosen down]] {
        foreach step $path {
            set vector [contention::current $instance [dict get $step device]]
            if {$vector ni $names} {lappend names $vector}
        }
    }
    return $names
}

# Run as a bench's post script, or name the currents for the deck
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh contention.tcl DECK INSTANCE NODE KEEPER_GATE SAMPLER_GATE\n       tclsh contention.tcl saves NETLIST DECK INSTANCE NODE KEEPER_GATE SAMPLER_GATE"
    if {[lindex $argv 0] eq "saves"} {
        if {[llength $argv] != 7} {
            puts stderr $usage
            exit 1
        }
        lassign $argv -> netlist deck name node keeper sampler
        if {[catch {contention::saves $deck $name $node $keeper $sampler $netlist} names]} {
            puts stderr "contention: $names"
            exit 1
        }
        puts [join $names " "]
        exit 0
    }
    if {[llength $argv] != 5} {
        puts stderr $usage
        exit 1
    }
    lassign $argv deck name node keeper sampler

    # Measure every figure before printing any, so that a failure prints none
    if {[catch {
        foreach variable {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists env($variable)]} {error "$variable is not set"}
        }
        set netlist $env(SIGNOFF_NETLIST)
        set traced [contention::trace $deck $name $node $keeper $netlist]
        puts "contention: [dict get $traced counts]"
        set wave [waveform::read [file join $env(SIGNOFF_DIR) contention.txt]]
        set overlap [contention::overlap_ps $traced $wave $env(SIGNOFF_VDD)]
        set sampler [contention::sampler $traced $sampler]
        set charge {}
        if {[contention::sampled $traced $sampler]} {
            set charge [contention::crowbar $traced $wave $sampler]
        }
    } message]} {
        puts stderr "contention: $message"
        exit 1
    }
    puts [format "contention_ps = %.3f" $overlap]

    # Leave out the crowbar charge of a node that the sampler does not pull down
    # A cell whose sampler no longer reaches the node, such as one with S2 cut off, still gives the
    # contention of its other paths, and no crowbar charge passes through the sampler.
    if {$charge eq ""} {
        puts "contention: no crowbar charge, since no pull-down path on $node passes a transistor gated by $sampler"
    } else {
        puts [format "crowbar_fc = %.4g" [expr {[dict get $charge crowbar] * 1e15}]]
        puts [format "crowbar_at_node_fc = %.4g" [expr {[dict get $charge at_node] * 1e15}]]
    }
}
