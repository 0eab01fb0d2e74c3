# Flat RC extraction of one cell for the sign-off netlist
#
# Run from the cell's own folder with PEX_CELL and PEX_GDS set. Writes CELL.cap.spice
# (capacitance only) and CELL.rc.spice (every resistor, the rails' included), which
# python -m urban_lattice.extraction reduces to the sign-off netlist.

crashbackups stop
drc off
set cell $::env(PEX_CELL)

# Read and flatten, keeping the top cell's labels only; with the subcells' labels
# extresist crashes, and without any label the ports are lost
gds read $::env(PEX_GDS)
if {[cellname list exists $cell] eq 0} { error "the GDS holds no cell $cell" }
load $cell
select top cell
expand
flatten -dotoplabels ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell
port makeall

# Capacitance only, coupling included
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}.cap.spice
puts "extraction: wrote ${cell}.cap.spice"

# Resistance of every net
extresist threshold 0
extresist tolerance 1e-6
extresist simplify off
extresist all
ext2spice extresist on
ext2spice -o ${cell}.rc.spice
puts "extraction: wrote ${cell}.rc.spice"
quit -noprompt
