# Three columns side by side, extracted once for capacitance only
# Run from the project root after layout/column.tcl.

set width 5.2
file mkdir build/layout/abutted
cd build/layout/abutted
path search ../column
snap internal

load abutted
for {set i 0} {$i < 3} {incr i} {
    box [format %.3fum [expr {$i * $width}]] 0um [format %.3fum [expr {$i * $width}]] 0um
    getcell column child 0 0
    select clear
}
select top cell
extract style ngspice()
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice
quit -noprompt
