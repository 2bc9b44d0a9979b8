# Draws and extracts magic_metal3_wire, run as: magic -dnull -noconsole draw.tcl
#
# The wire is a minimum-width Metal3 line from (0, 0) east to (1000, 0) and north
# to (1000, 500), with stacked via1 and via2 on Metal1 and Metal2 pads at each
# end. A second cell, magic_metal3_wire_bare, holds the same Metal3 alone with its
# ports on Metal3 over the vias, so that the two netlists differ by what the via
# stacks and pads add.

# We take the technology file from the environment only, because the system
# .magicrc would load whichever kit $PDK names.
if {![info exists env(AVTRUNC_MAGIC_TECH)]} {
    puts stderr "draw.tcl: AVTRUNC_MAGIC_TECH is not set"
    exit 2
}
if {![file readable $env(AVTRUNC_MAGIC_TECH)]} {
    puts stderr "draw.tcl: cannot read $env(AVTRUNC_MAGIC_TECH)"
    exit 2
}
if {[catch {tech load $env(AVTRUNC_MAGIC_TECH)}] || [tech name] ne "ihp-sg13g2"} {
    puts stderr "draw.tcl: $env(AVTRUNC_MAGIC_TECH) does not load as ihp-sg13g2"
    exit 2
}

proc square {x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
}

# Metal3 0.2 um wide, reaching 0.05 um past each via2
proc draw_metal3 {} {
    box values -0.15um -0.1um 1000.1um 0.1um
    paint metal3
    box values 999.9um -0.1um 1000.1um 500.15um
    paint metal3
}

# Pads of 0.4 um meet the Metal1 and Metal2 minimum areas
proc draw_stack {x y} {
    square $x $y 0.2
    paint metal1
    paint metal2
    square $x $y 0.1
    paint via1
    paint via2
}

proc check_drc {cell} {
    select top cell
    drc check
    drc catchup
    puts "draw.tcl: $cell DRC count [drc list count total]"
}

# Magic 8.3.629 crashes in extresist on a net with two ports, so the resistor
# network is extracted while the driver is the only port and the sink a plain
# label. The sink is then made a port and the cell extracted again without
# resistance, and ext2spice merges the .res.ext file of the first pass.
proc extract_net {cell layer half} {
    square 0 0 $half
    label drv_Z c $layer
    port make 1
    square 1000 500 $half
    label ld1_A c $layer
    extract no resistance
    extract all
    extresist tolerance 10
    extresist all
    square 1000 500 $half
    port make 2
    save $cell
    extract all
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $cell.spice
}

# Wire with via stacks
cellname rename (UNNAMED) magic_metal3_wire
load magic_metal3_wire
draw_metal3
draw_stack 0 0
draw_stack 1000 500
check_drc magic_metal3_wire
extract_net magic_metal3_wire metal1 0.2

# Metal3 alone
cellname create magic_metal3_wire_bare
load magic_metal3_wire_bare
draw_metal3
check_drc magic_metal3_wire_bare
extract_net magic_metal3_wire_bare metal3 0.1

quit -noprompt
