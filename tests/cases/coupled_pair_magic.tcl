# Draws a coupled Metal2 pair in Magic and extracts its capacitance, run as:
# magic -dnull -noconsole coupled_pair_magic.tcl, with AVTRUNC_MAGIC_TECH naming the kit's tech file
# and AVTRUNC_PAIR_SPACING_UM the spacing (0.21 for coupled_metal2_1mm, 1.1 for the spaced pair)

if {![info exists env(AVTRUNC_MAGIC_TECH)] || [catch {tech load $env(AVTRUNC_MAGIC_TECH)}]} {
    puts stderr "coupled_pair_magic.tcl: set AVTRUNC_MAGIC_TECH to a readable technology file"
    exit 2
}
if {![info exists env(AVTRUNC_PAIR_SPACING_UM)] || ![string is double -strict $env(AVTRUNC_PAIR_SPACING_UM)]} {
    puts stderr "coupled_pair_magic.tcl: set AVTRUNC_PAIR_SPACING_UM to the spacing in um"
    exit 2
}
set bottom [expr {0.2 + $env(AVTRUNC_PAIR_SPACING_UM)}]
set top [expr {$bottom + 0.2}]
snap internal
cellname rename (UNNAMED) coupled_pair
load coupled_pair

# two minimum-width Metal2 lines, 1000 um long
box values 0 0 1000um 0.2um
paint metal2
box values 0 ${bottom}um 1000um ${top}um
paint metal2
box values 0 0 0.2um 0.2um
label victim
port make
box values 0 ${bottom}um 0.2um ${top}um
label aggressor
port make

extract no resistance
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o coupled_pair.spice
quit -noprompt
