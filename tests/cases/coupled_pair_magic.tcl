# Draws the coupled_metal2_1mm pair in Magic and extracts its capacitance, run as:
# magic -dnull -noconsole coupled_pair_magic.tcl, with AVTRUNC_MAGIC_TECH naming the kit's tech file

if {![info exists env(AVTRUNC_MAGIC_TECH)] || [catch {tech load $env(AVTRUNC_MAGIC_TECH)}]} {
    puts stderr "coupled_pair_magic.tcl: set AVTRUNC_MAGIC_TECH to a readable technology file"
    exit 2
}
snap internal
cellname rename (UNNAMED) coupled_pair
load coupled_pair

# two minimum-width Metal2 lines, 1000 um long, 0.21 um apart
box values 0 0 1000um 0.2um
paint metal2
box values 0 0.41um 1000um 0.61um
paint metal2
box values 0 0 0.2um 0.2um
label victim
port make
box values 0 0.41um 0.2um 0.61um
label aggressor
port make

extract no resistance
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o coupled_pair.spice
quit -noprompt
