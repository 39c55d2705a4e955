# capacitance-only extraction of the drawn comparator, with equal parallel
# devices merged into one line each; layout/netlist.py then puts it in the
# schematic's port order

if {![info exists gds_file]} {set gds_file build/layout/comparator.gds}
if {![info exists raw_file]} {set raw_file build/layout/comparator_raw.spice}
set gds_file [file normalize $gds_file]
set raw_file [file normalize $raw_file]

# magic writes one .ext file a cell into the working folder
set work [file join [file dirname $raw_file] ext]
file mkdir $work
cd $work

gds read $gds_file
load comparator
select top cell
extract no resistance
extract all
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o $raw_file
quit -noprompt
