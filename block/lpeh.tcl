# Hierarchical extraction of the routed block, run by `make lpeh` in build/lpeh.
gds readonly true
gds read $::env(BLOCK_GDS)
load almon_block -silent
select top cell
extract no all
extract do capacitance
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice -o almon_block.spice
quit -noprompt
