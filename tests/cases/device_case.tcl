# Device placement case in Magic

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech magic.tcl]

# Read the case
lassign [lrange $argv end-1 end] case output
set handle [open $output w]

# Place the devices and report their geometry
if {[catch {
    gs::cell_begin device_case 6
    switch -- $case {
        nfet_1 {set placed [gs::device nfet 0.55 0.15 1 0.72 0.29 bottom top]}
        nfet_3 {set placed [gs::device nfet 0.42 0.15 3 1.44 0.29 bottom none]}
        pfet_2 {set placed [gs::device pfet 1.0 0.15 2 1.44 3.05 top none]}
        pfet_long {set placed [gs::device pfet 0.42 0.5 1 1.44 3.05 top none]}
        crowded {
            gs::device nfet 0.55 0.15 1 0.72 0.29 bottom none
            set placed [gs::device nfet 0.55 0.15 1 1.20 0.29 bottom none]
        }
        no_fingers {set placed [gs::device nfet 0.42 0.15 0 0.72 0.29 bottom none]}
        bad_kind {set placed [gs::device pnp 0.42 0.15 1 0.72 0.29 bottom top]}
        bad_width {set placed [gs::device nfet wide 0.15 1 0.72 0.29 bottom top]}
        default {error "unknown case $case"}
    }
    foreach key {diff gates columns pitch} {
        puts $handle "$key [dict get $placed $key]"
    }

    # Count Magic's DRC errors in the placed devices
    magic::select top cell
    magic::drc check
    magic::drc catchup
    puts $handle "drc [magic::drc list count total]"
} message]} {
    puts $handle "error $message"
}
close $handle
quit -noprompt
