# R+C netlist again from the sorted .ext file
load ${cell}
select top cell
extract path .

# Resolve every net of the .ext file as it stands, without extracting again
extresist all

# Write flat ngspice with every coupling capacitor
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${netlist}
quit -noprompt
