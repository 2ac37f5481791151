# R+C extraction of one cell
load ${cell}
select top cell
extract path .

# Extract with resistance classes
extract do resistance
extract all

# resolve.tcl resolves the nets and writes the netlist once the coupling lines are sorted
quit -noprompt
