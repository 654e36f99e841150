# Resistance extraction of term for make access-check, run in build/access-check

path search [concat ../layout [path search]]
load term -silent
flatten term_flat
load term_flat -silent

# Every label becomes a port, so that the east ground pin, a label in term, is a
# drive point of vss like the west one and both pins end on the one node vss.
select top cell
box values {*}[select bbox]
select clear
port makeall

# The copy and every file that Magic writes stay here, never beside the built cells.
cellname filepath term_flat [pwd]
save term_flat

extract style ngspice(hrhc)
extract do resistance
extract path [pwd]
extract all
ext2sim labels on
ext2sim
extresist tolerance 0.001
extresist all
ext2spice extresist on
ext2spice rthresh 0
ext2spice
quit -noprompt
