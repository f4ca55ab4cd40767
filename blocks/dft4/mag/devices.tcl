# Each line of the list names a cell, a generator of the kit and its parameters.
# Cells are placed 5 um apart in a row so that no implant is shared between them.
set listing [open $::env(DEVICE_LIST)]
set devices [split [string trim [read $listing]] "\n"]
close $listing

load $::env(DEVICE_TOP)
box values 0 0 0 0

set x 0
foreach line $devices {
    if {[string trim $line] eq ""} {
        continue
    }
    set name [lindex $line 0]
    set generator [lindex $line 1]
    box position ${x}um 0um
    magic::gencell sky130::$generator $name {*}[lrange $line 2 end]
    cellname rename [instance list celldef $name] $name
    select cell $name
    set x [expr {[magic::i2u [lindex [box values] 2]] + 5}]
    select clear
}

select top cell
gds write $::env(DEVICE_GDS)
quit -noprompt
