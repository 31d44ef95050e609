# Run as: CELL=name BUILD=folder magic -dnull -noconsole -rcfile MAGICRC layout/build.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]
foreach part {cell devices wiring} {
    source [file join $root layout $part.tcl]
}

set cell $env(CELL)
set build $env(BUILD)
file mkdir [file join $build gds] [file join $build lef]

if {[catch {
    source [file join $root cells $cell $cell.tcl]
    layout::write [file join $build gds] [file join $build lef]
} message]} {
    puts stderr "build.tcl: $cell: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
