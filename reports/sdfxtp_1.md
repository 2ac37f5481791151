# sky130_fd_sc_hd__sdfxtp_1

sdfxtp_1 is the library's flop: a rising-edge D flop with a scan multiplexer in front of it. Q takes
`(D&!SCE) | (SCD&SCE)` on the rising edge of CLK. The netlist is `snorc extract`'s R+C netlist with stress
parameters, as for every other cell (reports/extraction.md), and README.md ("Characterising a flop") gives the
method.

| pin | direction | Liberty |
|-----|-----------|---------|
| CLK | input | `clock : "true"`, min_pulse_width |
| D | input | nextstate_type data, setup_rising and hold_rising |
| SCD | input | nextstate_type scan_in, setup_rising and hold_rising |
| SCE | input | nextstate_type scan_enable, setup_rising and hold_rising |
| Q | output | function IQ, rising_edge from CLK, non_unate |

## Definitions

| figure | definition |
|--------|------------|
| CLK to Q | 50% of CLK to 50% of Q, with the data settled a settle time before the clock and Q stored at the other level by a pulse of fast clock edges |
| setup | the latest data edge before CLK (both at 50%) at which Q takes the new level no more than 10% later than with the data settled long before |
| hold | the earliest data change after CLK at which Q still takes the old level by the same 10% |
| minimum pulse width | the shortest CLK pulse after which Q takes the data by the same 10%, never narrower than the clock's own ramp |
| leakage | an operating point for each state of CLK, D, SCD, SCE and Q, from a nodeset of the state that a transient stored, stepped down in gmin |
| input internal power | the energy of each pin's edge with Q held, less leakage, averaged over the side states (a data pin with the clock low and high) |

Q carries a fixed load while a constraint is found, the third of the kit's Q load index (3.44 fF at tt), stated in
the header of every library. The search windows and settle times of each corner are in snorc/char/flop.py
(`TIMES`).
