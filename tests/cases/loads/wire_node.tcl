# One node's routing, drawn alone
#
# Run from a scratch folder, then copy wire_node.spice here:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc wire_node.tcl
# The wires have the array's widths and the lengths of doc/runs/array_lengths.txt taken by
# layer: OUT strip 3.840 um of metal 2, ring wire 9.795 um of metal 3, coupling wire
# 16.745 um of metal 4. Vias join them, so they extract as one net.
drc off
snap internal
load wire_node

# Draw the metal 2 strip and its via 2
box 0um 0um 0.28um 3.84um
paint metal2
box 0um 3.56um 0.28um 3.84um
paint via2

# Draw the metal 3 wire and its via 3
box 0um 3.50um 9.795um 3.84um
paint metal3
box 9.475um 3.52um 9.795um 3.84um
paint via3

# Draw the metal 4 wire
box 9.455um -12.905um 9.795um 3.84um
paint metal4

# Label the node
box 0um 0um 0.28um 0.28um
label P_0 c metal2
port make
save wire_node

# Extract every capacitance to substrate
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o wire_node.spice
quit -noprompt
