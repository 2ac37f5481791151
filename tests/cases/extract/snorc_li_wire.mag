magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< locali >>
rect 100 100 500 140
<< labels >>
flabel locali 100 100 140 140 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
<< end >>
