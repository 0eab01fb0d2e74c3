# Two facing ring tracks, bare and shielded
#
# Run from a scratch folder, then copy wire_pair.spice and wire_pair_shielded.spice here:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc wire_pair.tcl
# The committed .spice files are Magic 8.3.629's output of this script, unedited.
# Both cells hold two metal 3 wires as the array's tracks, 0.34 um wide, 10 um long and
# 0.30 um apart, labelled P_0 and P_1. In wire_pair_shielded a 0.30 um VSS wire runs between
# them, 0.30 um from each.
drc off

# Draw the bare pair
load wire_pair
box 0um 0um 10um 0.34um
paint metal3
box 0um 0.64um 10um 0.98um
paint metal3

# Label the bare pair
box 0um 0um 0.34um 0.34um
label P_0 c metal3
port make
box 0um 0.64um 0.34um 0.98um
label P_1 c metal3
port make
save wire_pair

# Extract the bare pair with every capacitor
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice

# Draw the shielded pair
load wire_pair_shielded
box 0um 0um 10um 0.34um
paint metal3
box 0um 0.64um 10um 0.94um
paint metal3
box 0um 1.24um 10um 1.58um
paint metal3

# Label the shielded pair and its shield
box 0um 0um 0.34um 0.34um
label P_0 c metal3
port make
box 0um 0.64um 0.30um 0.94um
label VSS c metal3
port make
box 0um 1.24um 0.34um 1.58um
label P_1 c metal3
port make
save wire_pair_shielded

# Extract the shielded pair with every capacitor
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice
quit -noprompt
