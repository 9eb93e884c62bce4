# Magic's extraction of the drawn driver, capacitance only, flat, from the GDS that
# layout/driver.tcl writes:
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
#
# writes build/layout/driver_extracted.spice; layout/merge.py then joins each leg's parallel
# fingers and puts the ports in the schematic's order.

set root [file dirname [file dirname [file normalize [info script]]]]
cd [file join $root build layout extract]
drc off
gds readonly true
gds read ../driver.gds
load driver
select top cell
expand
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ../driver_extracted.spice
puts "driver_extracted = [file join $root build layout driver_extracted.spice]"
quit -noprompt
