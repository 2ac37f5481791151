# R+C extraction of one cell
load ${cell}
select top cell
extract path .

# Resolve every net, not only those whose delay Magic judges worth it
extresist all
extract do resistance
extract all

# Write flat ngspice with every coupling capacitor
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${netlist}
quit -noprompt
