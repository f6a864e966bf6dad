# Row cell abstract finishing

# Read the arguments
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh finish_lef.tcl IN.lef SCHEMATIC.spice OUT.lef"
    exit 1
}
lassign $argv source schematic target

# Read a whole file
proc slurp {path} {
    if {[catch {open $path} handle]} {
        puts stderr "finish_lef: cannot read $path"
        exit 1
    }
    set text [read $handle]
    close $handle
    return $text
}

# Stop at a line of the abstract
proc fail {number message} {
    puts stderr "finish_lef: $::source line $number: $message"
    exit 1
}

set text [slurp $source]

# Check the nesting of the abstract
# Magic writes one statement a line, so a line that opens or closes no block must end with ' ;'.
set inside {"" {MACRO UNITS} MACRO {PIN OBS} PIN PORT PORT {} OBS {} UNITS {}}
set blocks {}
set macro ""
set library_end 0
set number 0
set last 0
foreach line [split $text "\n"] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
    set last $number
    if {$library_end} {fail $number "text after END LIBRARY"}
    set keyword [lindex $words 0]
    lassign [lindex $blocks end] kind name start
    set where [expr {$kind eq "" ? "outside any block" : "inside [string trim "$kind $name"] of line $start"}]

    # Open a block
    if {$keyword in {MACRO PIN PORT OBS UNITS} && [lindex $words end] ne ";"} {
        set named [expr {$keyword in {MACRO PIN}}]
        if {[llength $words] != 1 + $named} {fail $number "garbled $keyword line"}
        if {$keyword ni [dict get $inside $kind]} {fail $number "$keyword $where"}
        if {$keyword eq "MACRO"} {
            if {$macro ne ""} {fail $number "second MACRO after $macro"}
            set macro [lindex $words 1]
        }
        lappend blocks [list $keyword [lindex $words 1] $number]
        continue
    }

    # Close a block
    if {$keyword eq "END"} {
        if {[llength $words] > 2} {fail $number "garbled END line"}
        set closes [lindex $words 1]
        if {$kind eq "" && $closes eq "LIBRARY"} {
            set library_end 1
            continue
        }
        set expected [expr {$kind eq "UNITS" ? "UNITS" : $name}]
        if {$kind eq "" || $closes ne $expected} {fail $number "[string trim "END $closes"] $where"}
        set blocks [lrange $blocks 0 end-1]
        continue
    }

    # End each statement
    if {[lindex $words end] ne ";"} {fail $number "statement not ended by ' ;'"}
}
if {[llength $blocks] > 0} {
    lassign [lindex $blocks end] kind name start
    fail $last "file ends inside [string trim "$kind $name"] of line $start"
}
if {!$library_end} {fail $last "file ends without END LIBRARY"}
if {$macro eq ""} {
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

# Read the ports of the schematic
set lines [split [slurp $schematic] "\n"]
set ports {}
set found 0
for {set i 0} {$i < [llength $lines]} {incr i} {
    set words [regexp -all -inline {\S+} [lindex $lines $i]]
    if {![string equal -nocase [lindex $words 0] .subckt] || [lindex $words 1] ne $macro} continue
    set found 1
    set ports [lrange $words 2 end]
    while {[regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> rest]} {
        lappend ports {*}[regexp -all -inline {\S+} $rest]
        incr i
    }
    break
}
if {!$found} {
    puts stderr "finish_lef: no .subckt $macro in $schematic"
    exit 1
}
set ports [lsearch -all -inline -not -nocase -regexp $ports {=|^params:$}]

# Compare the pins with the ports
set pins {}
foreach line $result {
    if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {lappend pins $pin}
}
set missing {}
foreach port [lsort -unique $ports] {
    if {$port ni $pins} {lappend missing $port}
}
set extra {}
foreach pin [lsort -unique $pins] {
    if {$pin ni $ports} {lappend extra $pin}
}
if {[llength $missing] > 0 || [llength $extra] > 0} {
    set faults {}
    if {[llength $missing] > 0} {lappend faults "missing pins $missing"}
    if {[llength $extra] > 0} {lappend faults "extra pins $extra"}
    puts stderr "finish_lef: $macro in $source against $schematic: [join $faults {, }]"
    exit 1
}

# Say where the file comes from
set result [linsert $result 0 "# $macro abstract, generated by Magic's lef write and tech/finish_lef.tcl from cells/$macro/layout.tcl"]

set handle [open $target w]
puts -nonewline $handle [join $result "\n"]
close $handle
puts "finish_lef: $macro"
