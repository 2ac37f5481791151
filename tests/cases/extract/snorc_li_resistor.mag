magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< locali >>
rect 100 100 500 140
<< labels >>
flabel locali 100 100 120 140 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali 480 100 500 140 0 FreeSans 100 0 0 0 B
port 2 nsew signal output
<< end >>
