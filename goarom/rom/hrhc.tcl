crashbackups stop
drc off
set cell $::env(HRHC_CELL)
gds read $::env(HRHC_GDS)
load $cell

# flat copy under the cell's own name
# extresist works on the top cell's own geometry only. Subcell labels come along as INSTANCE.LABEL, so
# labels of equal name in different instances name different nets
select top cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
load $cell
select top cell

# ports in the schematic's order
set index 1
foreach name $::env(HRHC_PORTS) {
    port $name index $index
    incr index
}

# extraction
cd $::env(HRHC_DIR)
extract style ngspice(hrhc)
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# netlist
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $::env(HRHC_OUT)
quit -noprompt
