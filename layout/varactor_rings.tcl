# Magic script for `make pex`: extracts the varactor cells alone, drawn apart by
# layout/lanvara_core.py --rings, so the wiring table can show their rings' own capacitance.
# Run from build/extracted/rings.
gds readonly true
gds read ../../gds/varactor_rings.gds
load varactor_rings
select top cell
expand
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ../varactor_rings.spice
quit -noprompt
