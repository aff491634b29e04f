# aitsinc core extraction, capacitance only

crashbackups stop
drc off
gds read core.gds
load core
flatten core_flat
load core_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o core_flat.spice
puts "core: wrote core_flat.spice"
quit -noprompt
