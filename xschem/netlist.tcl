#!/usr/bin/env tclsh
# Netlists leaf cells to build/netlist/CELL.spice with the kit's xschemrc.
# Usage: tclsh xschem/netlist.tcl ?CELL ...?  (no argument: every xschem/*.sch)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
file mkdir $out

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "netlist: PDK_ROOT must hold ihp-sg13g2"
    exit 2
}
set env(PDK) ihp-sg13g2
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem exits without a netlist when HOME has no .xschem folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file join $root build home]
}
file mkdir [file join $env(HOME) .xschem]

if {$argc > 0} {
    set cells $argv
} else {
    set cells {}
    foreach path [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]] {
        lappend cells [file rootname [file tail $path]]
    }
}

set failed 0
foreach cell $cells {
    set schematic [file join $root xschem $cell.sch]
    set netlist [file join $out $cell.spice]
    if {![file exists $schematic]} {
        puts stderr "netlist: no schematic $schematic"
        incr failed
        continue
    }
    file delete -force $netlist
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory; set top_is_subckt 1} \
                    -o $out -N $cell.spice $schematic 2>@1} log]} {
        puts stderr "netlist: xschem failed on $cell:\n$log"
        incr failed
        continue
    }
    if {![file exists $netlist] || ![regexp -line {^\.subckt } [read [set f [open $netlist]]][close $f]]} {
        puts stderr "netlist: $cell gave no subcircuit"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed > 0}]
