# Extraction of the drawn core for simulation: every finger as Magic finds it, with wiring capacitance to
# ground and between nets. scripts/extracted.py then joins the fingers of each device and puts the ports in
# the schematic's order. Usage: magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl
file mkdir build/layout/extract
cd build/layout/extract
gds read ../ota_core.gds
load ota_core
select top cell
flatten ota_core_flat
load ota_core_flat
extract all
# The LVS settings write a .subckt with the ports; capacitance is then put back in, down to any value.
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ota_core_fingers.spice
quit -noprompt
