# Pull-up and pull-down overlap on a dynamic node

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

# Read the ports and transistors of one cell
proc contention::cell {netlist name} {
    set inside 0
    set ports {}
    set devices {}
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
            return [dict create ports $ports devices $devices]
        }

        # Keep the kit's transistors by their model
        set model [lsearch -regexp $words {^sky130_fd_pr__[np]fet}]
        if {$model < 0} continue
        if {$model < 5} {error "$name in $netlist has a garbled transistor: $line"}
        lassign [lrange $words [expr {$model - 4}] [expr {$model - 1}]] drain gate source
        set kind [string index [lindex $words $model] 14]
        lappend devices [dict create name [lindex $words 0] kind $kind drain $drain gate $gate source $source]
    }
    if {$inside} {error "$name in $netlist has no .ends"}
    error "$netlist has no subcircuit $name"
}

# List the gates along every channel path from a node to a rail
# Devices gated by the keeper net are left out, because a keeper is sized to lose every fight.
proc contention::paths {devices kind from to keeper {visited {}}} {
    variable depth
    set found {}
    lappend visited $from
    if {[llength $visited] > $depth} {return {}}
    foreach device $devices {
        if {[dict get $device kind] ne $kind || [dict get $device gate] eq $keeper} continue
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain eq $from} {
            set next $source
        } elseif {$source eq $from} {
            set next $drain
        } else {
            continue
        }
        set gate [dict get $device gate]
        if {$next eq $to} {
            lappend found [list $gate]
        } elseif {$next ni $visited && $next ni {vpwr vgnd}} {
            foreach path [contention::paths $devices $kind $next $to $keeper $visited] {
                lappend found [linsert $path 0 $gate]
            }
        }
    }
    return $found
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

# Measure the time that both a pull-up and a pull-down path conduct
# A transistor counts as conducting while its gate is past half the supply.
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

# Measure one run of a bench
proc contention::measure {deck name node keeper netlist data vdd} {
    set instance [contention::instance $deck $name]
    dict set instance name [string tolower $name]
    set cell [contention::cell $netlist [dict get $instance cell]]
    set ports [dict get $cell ports]
    if {[llength $ports] != [llength [dict get $instance nodes]]} {
        error "$name in $deck has [llength [dict get $instance nodes]] nodes for [llength $ports] ports"
    }
    set node [string tolower $node]
    set keeper [string tolower $keeper]
    set devices [dict get $cell devices]

    # Trace the paths that load the node
    set up [contention::paths $devices p $node vpwr $keeper]
    set down [contention::paths $devices n $node vgnd $keeper]
    puts "contention: [llength $up] pull-up and [llength $down] pull-down paths on $node"

    # Read the gates' waveforms
    set vectors [dict create]
    foreach path [concat $up $down] {
        foreach gate $path {
            dict set vectors $gate [contention::vector $instance $ports $gate]
        }
    }
    set wave [waveform::read $data]
    return [expr {[contention::overlap $wave $vdd $up $down $vectors] * 1e12}]
}

# Run as a bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh contention.tcl DECK INSTANCE NODE KEEPER_GATE"
        exit 1
    }
    lassign $argv deck name node keeper
    if {[catch {
        foreach variable {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists env($variable)]} {error "$variable is not set"}
        }
        set data [file join $env(SIGNOFF_DIR) contention.txt]
        set overlap [contention::measure $deck $name $node $keeper $env(SIGNOFF_NETLIST) $data $env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "contention: $message"
        exit 1
    }
    puts [format "contention_ps = %.3f" $overlap]
}
