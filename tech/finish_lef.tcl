# Well pins of a row cell abstract

# Read the arguments
lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh finish_lef.tcl IN.lef OUT.lef"
    exit 1
}
set handle [open $source]
set text [read $handle]
close $handle
if {![regexp -line {^MACRO\s+(\S+)} $text -> macro]} {
    puts stderr "finish_lef: no MACRO in $source"
    exit 1
}
set has_vnb [regexp -line {^\s*PIN\s+VNB\s*$} $text]

# Drop the well shapes that Magic writes
# The technology LEF has no nwell or pwell layer, so a well pin keeps its use and loses its port.
set result {}
set well ""
set skip 0
foreach line [split $text "\n"] {
    if {[regexp {^\s*PIN\s+(VPB|VNB)\s*$} $line -> well]} {
        lappend result $line
        continue
    }
    if {$well ne ""} {
        if {[regexp {^\s*PORT\s*$} $line]} {set skip 1; continue}
        if {$skip} {
            if {[regexp {^\s*END\s*$} $line]} {set skip 0}
            continue
        }
        lappend result $line
        if {[regexp "^\\s*END\\s+$well\\s*\$" $line]} {
            # Add the substrate pin, which Magic does not write from a pwell label
            if {$well eq "VPB" && !$has_vnb} {
                lappend result "  PIN VNB" "    DIRECTION INOUT ;" "    USE GROUND ;" "  END VNB"
            }
            set well ""
        }
        continue
    }
    lappend result $line
}

set handle [open $target w]
puts -nonewline $handle [join $result "\n"]
close $handle
puts "finish_lef: $macro"
