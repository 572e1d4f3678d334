# Netlist of the drawn pump core for simulation, with parallel unit devices merged
#
# The common-centroid arrays extract as one device a unit. Merging units that
# share all four nets and their size cuts the loop decks' device count by a
# quarter at the same currents; Magic gives the merged device the first unit's
# diffusion areas.

crashbackups stop
drc off

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
set scratch [file join $build lo_cp_extract]
source [file join $root layout lo_cp_draw.tcl]
scratch_folder $scratch

gds read [file join $build lo_cp.gds]
load lo_cp
cellname rename lo_cp lo_cp_drawn
select top cell
expand
flatten lo_cp
load lo_cp

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o [file join $build lo_cp_extracted.spice]
quit -noprompt
