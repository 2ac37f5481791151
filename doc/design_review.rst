Design review
=============

The plan of snorc was worked through concrete failing cases before design work started. Each row below gives
the case, its severity, the change made to the plan (or the reason for none) and the test or run that covers
it. Rows O1 to B5 come from the first review of the architecture, where a merged id is one fault found from two
sides. Rows S1 to S4 come from a second review of the plan and belong to parts that are not built yet. Rows E1
to E6 were found while the extraction and the first library were built, and rows R1 to R5 by a review of that
extraction change, and rows D1 to D4 while the reduction was built. Rows R2-1 to R2-5 come from the second round
of the design review (extraction to the transistor, corners, leakage and the added cells), and rows T1 to T4 were
found while that part was built, and rows T5 to T8 while the cells with several outputs and input-pin power were
built. Rows T9 to T13 and D5 to D7 come from a review that ran the landed libraries against ngspice with a new
random draw, compared signoff's grid-point runs with the tables, and ran kit cells outside the eight through
``snorc extract``, ``snorc lib`` and ``snorc reduce``. Rows R3-1 to R3-4 come from the third round of the
design review (the block's paths, the bisection of constraints, OpenSTA's choice of arc and the cost of grid
centres), and rows T14 and T15 were found while grid refinement was built, and rows T16 to T20 while the
three-state arcs of ebufn_8 were built, and rows T21 to T31 while sdfxtp_1 was built. Rows R4-1 and R4-2 come from the fourth round (the block's nets, the
paths and the CI plan), and the other rows of that round come with the block's nets and the paths. Where the
cover reads "not yet", the issue
and the test that will cover the row are named.
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1, L2
     - On a bus7-like net of 118 states the computed observability gramian has 43 eigenvalues near -1e-28, so
       a plain Cholesky factor stops at the 19th minor and the inverse that the transform needs does not exist.
     - high
     - Pivoted Cholesky to the numerical rank, R P R\ :sup:`T` diagonalised through the SVD of R L\ :sub:`P`,
       only the kept part of the transform formed, the order capped at the numerical rank, and a tolerance
       beyond it refused with the smallest one that can be met.
     - tests/test_reduce.py (the numerically indefinite Q of bus7 factored to its rank, an order past the rank
       refused, an unreachable tolerance refused with the reachable one, the balanced gramians equal to the kept
       Hankel values to 1e-9 of the largest)
   * - O2, L1
     - A victim sink never crosses 50%, so with far2 on a victim line of bus7 a fourth-order model passed the
       delay test at far1 while its glitch peak at far2 was 128 mV against 322 mV for the full net.
     - high
     - Sinks are sorted by the full net's DC gain, victims are judged by glitch height and time in the order
       search and in the bench, and a victim's DC gain is tested in absolute terms.
     - tests/test_reduce.py (victims sort after driven sinks in both orders), tests/test_bench.py, and the
       signoff bench ``reduce`` with its rows reduce_glitch_height, reduce_glitch_time and reduce_dc_gain
   * - O3, L5
     - A port-current output made the Hankel singular values depend on an arbitrary reference resistance and
       broke the single-output sign identity (DC offset 0.467 against -0.386 from the signed tail at k = 1 on
       the RC tree).
     - high
     - The first release reduces the voltage transfer alone, and the written model draws no current and says
       so. The driving-point admittance becomes its own reduction, with Re Y(jw) >= 0 checked, in release 2.
     - tests/test_reduce.py (plain truncation's DC offset equals twice the signed tail on the RC tree, and the
       DBTR offset is zero), tests/test_subckt.py (the header says the port draws no current)
   * - O4
     - Sinks written as B sources ignore a load attached in ngspice, so 10 fF more at far1 of bus7 moves the
       full net's 50% delay by about 2.2 ps and the model's not at all.
     - high
     - Loads belong to the net (``--load``) and are named in the model's header. The unseen-load check
       reduces again at the chosen order and simulates the written model against the full net.
     - the signoff bench ``reduce`` (each unseen load set reduced again and simulated as written, row
       reduce_delay_slew), tests/test_subckt.py (loads are added to the full net)
   * - O5
     - A three-state disable delay measured at 50% through a 1 kOhm pull grows by 270 ps from 10 fF to 0.39 pF
       on ebufn_8, so it measures the pull, while the kit's tables are flat.
     - medium
     - Disable is the time for Z to leave the level that its driver holds against a 20 kOhm pull to the other
       rail by 5% of the way to that rail, and its transitions are a scalar 0, as the kit writes them. signoff
       1.6c does not simulate three_state_disable entries (its arcs check says so in a note), so nothing of
       signoff's settles the definition, and the hand cases below stand in. The pull's own part is
       20 kOhm x C x 0.051, 0.4 ns at 0.39 pF.
     - tests/test_threestate.py (an ideal switch that lets go of 0.1 pF, -R C ln(1 - x) within 1% on both
       rails for shares 0.05 and 0.3, a driver that never lets go, a share outside 0 to 1, the held level
       just inside and just past 20% of the swing), reports/ebufn_8.md
   * - L3
     - A failed measure in a batched ngspice loop prints "failed!" and exits with 0, so a three-point loop with
       one short stop time gave two values for three points and shifted them.
     - high
     - One record per point keyed by its grid indices, exactly one required, a stop time per point, one rerun
       with twice the window before the run fails, capture judged by the level of Q at a fixed time, and a
       bracket with one passing and one failing end.
     - tests/test_records.py (one record per point, garbled, missing and short records fail) and
       tests/test_measure.py (the rerun with twice the window, and the failure after it). Capture and
       brackets: not yet, sdfxtp_1 issue
   * - L4
     - With only the slowest side state in the tables, a hold check through fa_2 A to SUM at ff_n40C_1v95 with
       B = CIN = 0 takes the slowest delay and is optimistic, and case analysis cannot pick a state.
     - high
     - A ``when`` arc with ``sdf_cond`` for every sensitising state, a default arc holding the slowest state,
       ``sta_cond_default_arcs_disabled``, and a hold path at ff_n40C_1v95 in the bench ``paths``.
     - tests/test_arcs.py (every sensitising state as a when arc, fa_2's states on its truth table, the
       default arc holds the slowest state and input edge for each output edge, unequal values in both orders)
       and signoff ``arcs`` on the when arcs of every committed cell. ``sta_cond_default_arcs_disabled`` and the
       hold path: not yet, paths issue
   * - B1
     - The larger cells cost 2.5 to 3.5 times a2bb2o_1 per transient and sdfxtp_1's setup and hold need 2592
       transients, so a corner costs about 200 core-minutes rather than 10 minutes a cell.
     - high
     - Budgets as transient counts times measured costs, bisection in one ``.control`` loop from the
       neighbour's bracket down to 0.5 ps, and a fixed CI sample rebuilt into its own library.
     - reports/ci-budget.md and reports/a2bb2o_1.md
   * - B2
     - CI was budgeted against 120 minutes although it must end within 60, and no CI step had a measured line.
     - high
     - A costed CI table of 50 minutes on 2 cores, kept measured step by step. A step past its transient count
       fails.
     - reports/ci-budget.md and reports/a2bb2o_1.md
   * - B3
     - One 20 ns transient of 12 extracted cells without routing took 132 s, so several case settings at five
       corners would take 45 to 75 minutes on 2 cores.
     - medium
     - Disjoint paths with their side inputs tied in the netlist, so one transient per corner times them all,
       with a budget line of its own.
     - not yet: paths issue, the signoff bench ``paths`` and its line in reports/ci-budget.md
   * - B4
     - ``solve_continuous_lyapunov`` takes 56 s at 2000 states, and a 500-point sweep of dense solves about
       5 minutes, which does not fit block nets of thousands of states.
     - medium
     - One ``eigh`` of the symmetric A gives frequency and ramp responses. Gramians come from scipy up to 1000
       states and from the eigenbasis above, cross-checked, and DBTR reuses the gramians of G.
     - tests/test_reduce.py (scipy and the eigenbasis agree to 1e-9 on bus7, nets above the limit take the
       eigenbasis, DBTR equals the singular perturbation of the balanced system to 1e-9)
   * - B5
     - Issues 3 to 5 of the first order of work overran three hours, and the corners issue alone came to 800
       core-minutes.
     - medium
     - The cells are split into three issues and the corners into two, and ``snorc lib --arc`` reruns one arc.
     - the order of work. ``snorc lib --arc`` is not yet built (mux2i_4 and fa_2 issue)
   * - S1
     - A capacitor floating between two nodes that have no capacitance to ground makes C singular, so
       A = -C\ :sup:`-1` G cannot be formed.
     - high
     - Nodes without any capacitance are removed exactly by a Schur complement of G. A capacitance matrix
       whose least eigenvalue is under 1e-9 of its largest is refused with the nodes of its null space named.
       The RC tree holds a floating capacitor between two nodes that also have capacitance to ground.
     - tests/test_reduce.py (a capacitor alone between two nodes refused with both named, a node without
       capacitance removed exactly)
   * - S2
     - The gates cover delay and slew only, so an interpolated setup time of 80 ps where a direct bisection
       gives 100 ps fails nothing, and a second bisection that reuses the same deck, edge and label repeats a
       swapped rise and fall constraint.
     - high
     - Not built yet. Setup and hold get a bound of 5% or 2 ps against direct bisections off the grid in both
       axes and in the last interval, and the second opinion is a deck of its own with explicit D edges and
       the expected Q.
     - not yet: sdfxtp_1 issue, tests/test_constraints.py
   * - S3
     - A balanced state of unity gain and 100 ps settles at 18 uV on its 1 pF node, below what ngspice's
       charge tolerance resolves, so in a deck that holds only the written model the time steps grow and
       delays shift without a warning.
     - medium
     - Each state is scaled so that a full port step gives a peak of 1 V on its node, and the written model is
       run alone in a deck.
     - tests/test_subckt.py (scaling keeps G(s) to 1e-12 and brings every state to 1 V), tests/test_bench.py
       (bus7's model alone in a deck matches its own exact figures)
   * - S4
     - If OpenSTA times the design without its SPEF, every net has no wire delay and the SDF looks complete but
       is optimistic.
     - high
     - Not built yet. ``snorc sdf`` finds the design's SPEF and stops when it is missing or a signal net is not
       annotated, and a test checks that one long net has a non-zero SDF delay.
     - not yet: paths issue, tests/test_sdf.py
   * - E1
     - Magic's ``extract do resistance`` moves every coupling capacitor of a resistive net onto its subnodes as
       capacitance to the substrate, and ext2spice still writes the coupling capacitor, so a2bb2o_1 held
       8.69 fF in all against 5.13 fF in a C-only extraction.
     - high
     - Each net's ground capacitors are scaled to its substrate capacitance from the .ext file and every
       coupling capacitor is kept once, within 3% of the C-only total of each signal net.
     - tests/test_extract.py (the double count by hand, the band, a2bb2o_1 within the band)
   * - E2
     - The kit's FET models add rsh*nrs of source and drain resistance by default (nrs = 0.14/w), and Magic
       extracts the same diffusion and contacts, so the resistance was counted twice and a2bb2o_1 at tt stood
       15.15% from the kit's tables.
     - high
     - nrd or nrs is set to 0 on each terminal that lies in one of Magic's resistor networks. A terminal
       outside every network keeps the models' default.
     - tests/test_extract.py (terminals inside and outside a network, a given nrd or nrs fails)
   * - E3
     - ``extract do resistance`` resolved 9 of the 14 nets of a2bb2o_1, so inner nets carried no wire
       resistance, and ``extresist all`` made ext2spice drop every coupling capacitor of the nets it replaced.
     - medium
     - ``extresist all`` resolves every net, and the dropped coupling capacitors are put back from the .ext
       file between the nets' anchor nodes.
     - tests/test_extract.py (every net of a2bb2o_1 resolved, a dropped capacitor restored by hand)
   * - E4
     - Leakage at -40 C is a few fA a state, below ngspice's default gmin and abstol, so the figure followed
       the simulator's settings.
     - medium
     - Leakage is taken at gmin 1e-15 and abstol 1e-17. Below 1e-15 the operating point of floating inner
       nodes moves from state to state.
     - tests/test_measure.py (plain resistors give V^2/R), signoff/pending (one state at ss_n40C_1v60)
   * - E5
     - The kit's driver index at ss_n40C_1v60 holds 1.7747680 and 1.7747683, which seven digits wrote as one
       value, and OpenSTA warned of a non-increasing index.
     - low
     - Index values are written with ten digits.
     - tests/test_liberty.py (near-equal points stay increasing, OpenSTA reads the file without warning)
   * - E6
     - The same leakage deck at ss_n40C_1v60 gave 853 fA and 844 fA in one state from two runs, because all the
       ngspice processes of a cell shared one run folder and rewrote its .spiceinit while others started.
     - medium
     - Every process has a run folder of its own, and a run refuses a folder that another run holds.
     - tests/test_records.py (a folder in use is refused), two runs of ss_n40C_1v60 giving one library
   * - R1
     - A review of the extraction change found that setting nrd=nrs=0 on every FET while Magic resolved 9 of
       14 nets left 13 of the 24 source and drain terminals of a2bb2o_1 with no resistance at all, which made
       A1_N to X fall 13.7 ps fast and the kit median 8.27% instead of 10.57%.
     - high
     - Every net is resolved (E3) and nrd or nrs is set to 0 only on terminals inside a network (E2). The tt
       library then misses the kit median and is left out.
     - tests/test_extract.py (every net resolved, terminals inside and outside a network)
   * - R2
     - sdfxtp_1 holds four sky130_fd_pr__special_nfet_01v8 devices, which the model files included for a deck
       did not define, so its extracted netlist passed every extraction check and could not be simulated.
     - medium
     - The corner's special FET model files are included as the kit's corner file loads them.
     - tests/test_extract.py (an operating point of each of the five extracted cells)
   * - R3
     - No check looked at the resistors, so a resistor network written ten times too large passed every
       extraction check.
     - medium
     - Every written resistor is compared with extresist's .res.ext list, to 1e-3 or 1 mOhm.
     - tests/test_extract.py (a resistor ten times or just past the tolerance too large, a missing one)
   * - R4
     - ``snorc extract --out`` still worked in build/extract, so two extractions of one cell from one tree
       overwrote each other's Magic files.
     - low
     - ``--work`` names the folder of the Magic runs.
     - tests/test_cli.py (extraction into a test's own folders)
   * - R5
     - ``snorc lib`` stopped on ebufn_8 with a Python TypeError, because its three-state tables take their
       index from the template.
     - low
     - A kit table without its own index is refused with one line, as a cell with two outputs is.
     - tests/test_cli.py (ebufn_8 and fa_2 refused with one line)
   * - D1
     - Two nodes joined only by a floating capacitor give a singular capacitance matrix, yet
       ``numpy.linalg.cholesky`` factored it, because rounding left a pivot just above zero, so the net went on
       to a state matrix with entries near 1e28.
     - high
     - The least eigenvalue of C is compared with 1e-9 of the largest before the factor is taken, and the net is
       refused with the nodes named.
     - tests/test_reduce.py (a capacitor alone between two nodes)
   * - D2
     - A bench that stops with an error under a planted fault is no catch, so the skip of the map back from
       G(1/s), which makes the order search refuse bus7, would have gone uncaught by the bench's rows.
     - medium
     - A case that the order search refuses has no model and scores infinite on every gate, and a crossing that
       the model misses while the full net makes it counts as infinite. The bench still fails for a case it
       cannot read or a full net that does not settle.
     - tests/test_bench.py (a refused reduction misses every gate), tests/test_subckt.py (a crossing missed by
       the model alone), the signoff faults skip_map_back_dc_gain and skip_map_back_delay
   * - D3
     - signoff runs a command bench at every corner of the configuration, so the bench ``reduce`` would run five
       times, and fifteen times with its two planted faults, for figures that no corner changes.
     - low
     - The four reduce rows are held at tt_025C_1v80 with that reason. Wire resistance at other temperatures
       stays on the list of unmet figures.
     - signoff/snorc.toml, reports/ci-budget.md
   * - D4
     - With spec rows in the configuration, signoff no longer makes an item for a corner that has no library,
       so the pending rows of tt_025C_1v80, ff_n40C_1v95 and ff_100C_1v95 matched nothing and turned the verdict
       from OPEN to FAIL.
     - low
     - The three corners stand in signoff/pending as project rows with their measured medians, and signoff
       notes them as corners with no library.
     - ``signoff run signoff/snorc.toml`` (the note "corners with no lib")
   * - D5
     - ``snorc reduce`` refused a capacitor of 0 F and a resistor of 0 ohm, and OpenRCX writes 7 to 22 zero
       capacitors at the pin nodes of each net of a routed design, so every net needed editing by hand.
     - medium
     - A capacitor of 0 F is dropped and a resistor of 0 ohm joins its nodes. A port, sink or load on a node joined
       to ground and a net whose every sink is joined to the port are refused with one line. The report and the model header
       count both kinds, and a negative value still fails.
     - tests/test_reduce.py (the RC tree with 0 F and 0 ohm elements gives the same order, Hankel values,
       transfer, Elmore delay and capacitance as the tree, with and without a load; bus7 with a 0 ohm holding
       resistor and joined pins), tests/test_netlist.py, tests/test_cli.py
   * - D6
     - ngspice raises a 0 ohm resistor to 1e-12 ohm, and with three of them in the RC tree the full net's sink
       settled at 1.537 V of 1.8 V, so the bench missed the 90% crossing.
     - high
     - The bench simulates the full net with each 0 ohm resistor written as a 0 V source, and leaves out one
       resistor of each loop of 0 ohm resistors.
     - tests/test_bench.py (the zero-element tree in ngspice against the Python figures)
   * - D7
     - The RC tree with three resistors of 1e-12 ohm in place of 0 ohm stopped the order search with an
       IndexError, because its step response does not reach 50% inside the horizon of its slowest mode.
     - low
     - The order search now fails with one line naming the sink. The net should reduce like the joined one, and
       that case stands as an expected failure and a listed miss.
     - tests/test_reduce.py (the one-line failure, and the expected failure listed as
       plan:case:reduce_sub_milliohm_resistors)
   * - R2-1
     - Stepping gmin until two readings agree within 2% fails the plan's own example. a2bb2o_1 at ss_n40C_1v60 in
       state A1_N&!A2_N&B1&B2 read 18, 4.0, 3.06 and 2.96 fW from gmin 1e-15 to 1e-18 (last step 3.3%), and
       1e-19 has no solution.
     - high
     - Each state steps down by decades from 1e-15 and stops once the extrapolated gmin share
       (P(g) - P(g/10)) / 9 is under 2% of P(g/10), and P(g/10) is written. A state that needs a step past 1e-18
       fails. signoff's reference at gmin 1e-15 stands in signoff/pending as a ``tool:`` row with both figures.
     - tests/test_leakage.py (the rule at 1.99% and 2.01% on both sides, a resistor cell unchanged, a diode cell
       that settles at 1e-18 and one that does not, a2bb2o_1's state equal in a second run to 2%)
   * - R2-2
     - Comparing every single-finger device contacted on both sides with the schematic's sa = sb = 0.265 um
       contradicts the definition through other gates. Seven of the eight such devices of a2bb2o_1 sit at
       0.625 um to 2.915 um.
     - high
     - Only a device alone in its diffusion is compared with 0.265 um. A device in a shared run is compared with
       the pitch (0.68 um on nand2_1).
     - tests/test_stress.py (inv_1's nfet within 0.01 um of 0.265 um, nand2_1's B nfet at the pitch, a2bb2o_1's
       A1_N nfet at 0.845 um and 2.33 um from its drawn coordinates)
   * - R2-3
     - SA and SB have no single value on stepped diffusion. a2bb2o_1's 0.65 um output nfet sees SB of 2.915 um
       over 0.42 um of its width and 0.25 um over the rest, and the choice moves its mobility factor from 0.938
       to 0.862.
     - medium
     - The gate is cut into slices of constant SA and SB, and the slices are combined by width in
       1/(S + L/2).
     - tests/test_stress.py (a stepped gate of the test layout, a2bb2o_1's output nfet by hand),
       tests/test_extract.py (the stepped-gate count of each of the five cells: 2, 0, 13, 8 and 4)
   * - R2-4
     - signoff fails a library that holds a cell missing from its ``[library] cells``, and yosys-abc cannot map
       without an inverter and a buffer, so inv_1, buf_1 and nand2_1 need a place in the configuration.
     - medium
     - The three cells are characterised like the others, and all eight cells stand in ``[library] cells``. A
       cell missing at a corner stands in signoff/pending as its own row, and a library without inv_1, buf_1 or
       nand2_1 lists its mapping as a ``plan:ci:yosys_map`` row. The CI sample holds a2bb2o_1 with the three
       cells, so the library that CI writes is mapped as well.
     - tests/test_maptest.py (the six cells map, each of buf_1, inv_1 and nand2_1 left out fails with Yosys's
       message), the mapping step of ``make test``
   * - R2-5
     - Stated figures were wrong (saref, the range of distances, the gmin figure of signoff's deck against
       snorc's, and "signed off" for a corner that ends OPEN).
     - low
     - The figures were corrected in the plan. The 18 against 24.2 fW difference comes from two sub-ohm
       resistors at the VPWR pin: signoff raises every resistor under 1 Ohm to 1 Ohm, and a current read
       across 47 S carried about 5 fA of rounding.
     - reports/a2bb2o_1.md ("Leakage and gmin", one change at a time)
   * - T1
     - sdfxtp_1's netlist differed from run to run in one VPWR capacitor (0.01874 fF against 0.01875 fF), in 6
       of 40 runs. Magic writes the coupling lines of the .ext file in the order of a hash keyed by memory
       addresses, and extresist adds them up in that order in single precision.
     - low
     - The first Magic session only extracts, the coupling lines of its .ext file are sorted, and a second
       session runs extresist and ext2spice on the sorted file. The writer puts the two nodes of each parasitic
       in name order.
     - tests/test_extract_repeat.py (eight extractions of sdfxtp_1 with identical netlists and .res.ext files)
   * - T2
     - Leakage read at the supplies held at vdd carried a few femtoamperes of rounding, and sub-ohm extracted
       resistors beside gmin 1e-18 left ngspice without an operating point in 6 of the 64 states and gmins of
       a2bb2o_1 at ss_n40C_1v60. A failed op then fell back to a transient op that was read as converged.
     - high
     - The operating points run on the netlist with each net's subnodes joined, leakage is read at the sources
       held at 0 V, and ngspice's transient op is turned off, so a failed op fails the run.
     - tests/test_leakage.py (resistor cells to 1e-6, a cell without an operating point fails)
   * - T3
     - A pin with one sensitising state and no side input (inv_1, buf_1) was written twice, as the default arc
       and again as a state arc without ``when``, so signoff counted its entries twice in the library median.
     - low
     - A state arc is written only where it has a ``when``.
     - tests/test_arcs.py (a lone state gives the default arc alone)
   * - T4
     - With stress parameters, inv_1's state !A at ss_n40C_1v60 leaks 0.025 fW, and its reading still holds
       9.2% gmin current at gmin 1e-18 (2.585, 0.281, 0.0508 and 0.0277 fW from 1e-15), so the rule of R2-1
       fails the state and no inv_1 library can be written at that corner. nand2_1's state !A&!B fails the
       same way at ss_n40C_1v60 (0.0048 fW at 1e-18) and at ff_n40C_1v95 (0.097 fW).
     - medium
     - A state that has not settled on its own share at gmin 1e-18 is accepted when its gmin power there,
       (P(1e-17) - P(1e-18)) / 9, is under 2% of the cell's leakage (the mean of every state's written figure),
       and P(1e-18) is written. The deck is unchanged. A state above that floor fails with its readings, and so
       does every cell whose states all still move, because its largest state then holds 2% or more of the mean.
       The cold states of inv_1 and nand2_1 hold at most 0.0034% of their cell's leakage.
     - tests/test_leakage.py (the floor at 1.99% and 2.01% of the mean, the mean of unequal states in three
       orders, a cell of moving states alone fails in both orders, inv_1 and nand2_1 at ss_n40C_1v60 with every
       state settled)
   * - T5
     - fa_2's COUT and SUM use different load indices (0.2930 pF and 0.2884 pF at the top), so a single grid per
       cell refused the cell.
     - medium
     - One slew index for the cell, checked equal across outputs, and a load index per output, which its
       tables, templates and max_capacitance follow.
     - tests/test_arcs.py (fa_2's plan from the kit), tests/test_liberty.py (two outputs, each with its own
       index, read back and read by OpenSTA)
   * - T6
     - A of fa_2 with B != CIN moves COUT and SUM at once. With the whole energy in both outputs' power groups,
       a power tool counts it twice (at tt, 10 ps and 0.5 fF, about 80 fJ from the supplies against 37 and 39
       fJ written for COUT and SUM).
     - medium
     - The energy of a state is shared equally between the outputs that switch with it. Only the output under
       test carried the load until T10, and the load of every rising output is now taken out of the energy.
     - tests/test_arcs.py (half the energy for two outputs), signoff ``arcs`` energy items of fa_2
   * - T7
     - The input-pin power of mux2i_4's A0 moves by about 2% on the rise and 0.6% on the fall when every window
       is tripled, because an internal node that S turns off settles slowly. Only the output levels are checked
       at the end of a window, not the supply energy.
     - low
     - None yet. signoff's rough energy comparison passes, and a settling check on the supply current is left
       for the power work.
     - plan:figure:input_power_slow_tail (with o311ai_2's case of T12)
   * - T8
     - fa_2's SUM falls about 1 ns after A at ss_n40C_1v60 (B = CIN = 0, 10 ps and 0.5 fF), so the point's
       window of 0.53 ns missed, twice the window still ended 5.6 mV from the rail, and the cell could not be
       characterised at that corner.
     - medium
     - A point that misses twice runs a third time with four times its window, and fails after that. Points
       that settle within twice their window are unchanged.
     - tests/test_measure.py (a 200 ps pole kept from the third run, a 400 ps pole failing after it),
       tests/test_inputpower.py
   * - T9
     - The default arc took the transition of the state with the largest delay, so fa_2's B to SUM
       fall_transition at tt gave 49.6 ps at 40.6 ps and 0.54 fF where another state gives 69.0 ps in ngspice,
       and CIN to SUM rise_transition at ss_n40C_1v60 gave 75.2 ps where another state gives 90.9 ps.
     - medium
     - Each table of the default arc holds, entry by entry, its own greatest value over the states and input
       edges, so the transition may come from another state than the delay.
     - tests/test_arcs.py (greatest delay and greatest transition in both orders of the states, a transition
       from a faster state), signoff ``arcs`` at every corner
   * - T10
     - Two grid-point cases disagreed with signoff's ngspice. mux2i_4's S to Y @!A0&A1 rise at tt took
       106.9 ps as the second edge of a two-edge transient and 111.0 ps from the operating point, because a
       floating stack node keeps the charge of the first edge. fa_2's A to SUM @B&!CIN rise at tt (53 ps,
       34.65 fF) took 708.2 ps with COUT open and 685.4 ps with COUT loaded, which is what signoff simulates.
     - high
     - Each grid point runs one transient for each input edge, from the DC operating point of its input level,
       in the arc and the input-power decks, and every output carries the point's load. The energy of an edge is
       taken less C V\ :sup:`2` for every output that rises in it.
     - tests/test_edge_start.py (both cases against decks written in the test, within 1%, with the old deck
       and the open output shown more than 1% off), tests/test_arcs.py, tests/test_inputpower.py (a floating
       node's fall energy by hand), reports/cells.md (the worst grid-point item of every cell and corner)
   * - T11
     - mux2_1 at tt in state A0&!A1&!S read 0.153 pW where signoff reads 4.36 pW. On the joined netlist the
       supplies delivered 2.41 pA while 0.085 pA returned through the sources at 0 V. The same deck solved with
       Sparse 1.3 balances, so the fault lies in ngspice's KLU solution, not in the joined nets.
     - high
     - The leakage deck solves with Sparse 1.3, and every reading must balance the sources at vdd against those
       at 0 V within 1% of the larger current or 3 fA, or the state fails with one line. Across seven cells at
       the five corners, readings of 100 fA or more balanced within 0.34% and smaller ones within 1.8 fA.
     - tests/test_leakage.py (balance at 0.99% and 1.01% and at 2.99 and 3.01 fA in both orders, a reverse
       diode by hand, mux2_1 at tt within 1.35 times of signoff's figure, missing and garbled records)
   * - T12
     - o311ai_2 stopped ``snorc lib --corner tt`` because Y, held high through three series pull-ups while B1
       opens the pull-down stack to an internal node, was still 6 mV low at the end of the window, and the
       hold check failed at once.
     - medium
     - A held output is judged against the level its function gives. A point still recovering runs again with
       twice and four times its window, and only an output away from its level after the last window fails.
       The supply energy of that state still moves after the voltage has settled (-3.31, -2.95 and -2.63 fJ at
       twice, four and eight times the window), which T7 already names for mux2i_4.
     - tests/test_inputpower.py (o311ai_2's B1 at tt, a slow dip rerun, an output 10% off after the last
       window failing), plan:figure:input_power_slow_tail
   * - T13
     - ``snorc extract`` of the tie cell conb_1 failed because stress parameters were sought for its poly
       resistors, and the resistor models were not loaded.
     - medium
     - Only transistors get sa, sb and sd. The known resistor is written as Magic gives it and compared with
       the kit's SPICE by model, W and L, any other device fails, and the kit's resistor models are included.
       Its netlist holds no junction, so its one leakage state reads exactly 0 A on both sides. Such a reading
       balances and is written as 0 W, and a 0 A return against a supply that is not 0, or a reading that is
       not finite, fails with one line.
     - tests/test_extract_conb.py, tests/test_stress.py (the resistor cases), tests/test_tie_cell.py (conb_1
       through ``snorc lib`` at tt), tests/test_leakage.py (0 A, nan and unbalanced readings),
       plan:case:conb_1_lib (signoff's arcs check simulates nothing of a tie cell)
   * - R3-1
     - The block's paths start and end at sdfxtp_1, but a corner's released library may hold few of the eight
       cells (ss_100C_1v60 held buf_1 alone before grid refinement, and the fast corners hold none). OpenSTA
       with such a library makes a black box of a missing cell and finds no path, so a ``paths`` row has no
       value and fails, and the hold path at ff_n40C_1v95 can never be judged.
     - high
     - The paths gate compares OpenSTA with transistor runs, not with the kit, so the block is timed at every
       corner with a library of every built cell written from the same run records, never released. The report
       names the cells that the released library leaves out, with their kit medians. R4-1 moved these files
       from build/ into the repository.
     - tests/test_block_liberty.py for the libraries (R4-1); the paths themselves come with the paths issue
       (plan:bench:paths)
   * - R3-2
     - A bisection started from the neighbour's 0.5 ps bracket fails at the second entry: the kit's D setup
       fall_constraint is 202 ps at D 0.01 ns and 403 ps at D 0.5 ns. At ss_n40C_1v60 the kit's constraints
       span -2.53 to +3.17 ns.
     - medium
     - Start at the neighbour's value and step outward by doubling from 20 ps until the ends disagree, inside a
       window stated per corner (at least -3 to +4 ns at ss_n40C_1v60), then bisect. A window whose ends agree
       fails the entry, naming both probes.
     - tests/test_flop_search.py (the search in ngspice on stub responses: ends that disagree at once, windows
       whose ends agree on either side, widening just inside and just past the window, setup and hold senses,
       a neighbour 300 ps away), the constraint tables of sdfxtp_1 at every corner (reports/sdfxtp_1.md)
   * - R3-3
     - ``sta_cond_default_arcs_disabled`` has no effect in the installed OpenSTA. With fa_2's A and CIN tied
       high, OpenSTA took the A&CIN arc's delay but the !A&!CIN arc's SUM fall slew (68.5 ps against 48.1 ps in
       the tied state).
     - low
     - The variable is not used. The ``paths`` bench tests arc choice and slew merging with a tied fa_2.
     - not yet: comes with the paths issue (plan:bench:paths)
   * - T14
     - A run record whose delay read NaN was taken as a number. Its centre share was NaN, which is never above
       0.5 and never below it, so the arc was refined around it, the worst centre printed 0.00, and a NaN could
       have reached the Liberty because it never counts as left out.
     - medium
     - A record with a figure that is not a finite number fails with one line naming its point, and a share of a
       value that is not finite fails.
     - tests/test_refine.py (a NaN delay in a record, a share of NaN and of infinity)
   * - T15
     - The first refined library (inv_1 at tt, 11 x 12 tables under the 7 x 7 template) read in OpenSTA with
       no warning, but yosys-abc stopped on an assertion in sclLiberty.c that a table's index has its
       template's size.
     - medium
     - A template is written for each size of table, and each table keeps its own index_1 and index_2.
     - tests/test_refined_liberty.py (a library with an 8 x 9 arc read and mapped, and the same tables under the
       7 x 7 template failing in yosys-abc)
   * - R3-4
     - The budgets left out the grid centres. The plan put one gained slew midpoint at 104 transients a state,
       2.1 times the plain sweep and 2.5 times after a second round.
     - low
     - Centres and gained points are counted in every cell's transients and core-minutes in reports/cells.md,
       and CI is measured again in reports/ci-budget.md. The kit's grids gained more than the plan assumed,
       because many centres of the kit's 7 x 7 grids exceed half the bound in both axes (inv_1 at tt gained 4
       slews and 5 loads, at ss_100C_1v60 8 slews and 9 loads). The six cells took 11030 transients at tt,
       14026 at ss_n40C_1v60, 17686 at ss_100C_1v60, 16340 at ff_n40C_1v95 and 13062 at
       ff_100C_1v95, against 4312 before refinement (2.6 to 4.1 times).
     - reports/cells.md (runs of ``python -m snorc.compare.cells run CORNER`` at 24775c0 on 2026-12-20, which
       gave the same transients as the first runs at 2af24c5 and f0845d5), reports/ci-budget.md
   * - T16
     - An enabled output whose run starts from an operating point with Z held at the other rail leaves the
       internal node of ebufn_8's pull-up stack at 0.49 V, where a pull that acts only before the edge, as in
       signoff's runs, leaves it at 0.85 V. Z then rises 5.5% later at tt (89.8 ps against 84.8 ps at 10 ps and
       10.2 fF, in a one-off comparison deck of 2026-12-20 that is not kept), as large as the arcs bound.
     - medium
     - Z floats at the operating point and is pulled to the other rail for 1.6 ns through 12 time constants of
       its load, and let go 40 ps before the edge.
     - signoff ``arcs`` on ebufn_8 (every enable item within 1% at tt), reports/ebufn_8.md
   * - T17
     - With the driver off, a stack node of ebufn_8 floats and charges in subthreshold, so the current into Z
       falls as 1/t. The current at the end of the ramp's window times the window stays above 1% of the ramp's
       charge with the driver off (0.8% to 1.4% even at 64 times the window), so that rule could not tell an
       off driver from an on one.
     - medium
     - The driver is judged off from the DC current at each ramp's end level, which must carry under 1% of
       the ramp's charge over the window (15 to 36 pA with the driver off, 1.0 mA with it on at tt). Z's
       capacitance is the charge within the window at the least slew, which grows by about 1% when the window
       doubles.
     - tests/test_offcap.py (the rule at 0.99 and 1.01 of its limit, TE_B low failing in one line, and the
       capacitance within 5% of the AC admittance averaged over Z's bias)
   * - T18
     - ebufn_8's 1 to Z disable delay crosses zero at long slews (-331 ps at 1.5 ns and 10.2 fF, +136 ps at
       0.39 pF, at tt), where the bound is its 2 ps floor. Its centres missed by 1.59 of the bound on the kit's
       grid and 1.50 after the first round.
     - low
     - The disable tables are judged and refined like every delay table. The second round brought the arc to
       0.66 of the bound on a 13 x 13 index.
     - reports/ebufn_8.md (refinement at every corner)
   * - T19
     - The run records of every cell carry a digest of every deck template and of every characterisation
       setting, so the new three-state templates and the setting of the held enable pins made the records of
       the six cells stale, which would have meant characterising them again at every corner.
     - low
     - A cell's digest takes the three-state templates only where it has a three-state output, and the held
       pins only where there are any, so the records of the other cells keep their digest.
     - tests/test_threestate.py (a changed three-state template leaves the digest of a cell without one
       unchanged, and an empty set of held pins is digested as before)
   * - T20
     - ebufn_8's enable at ff_n40C_1v95 (16.5 ps, 43.1 fF) stopped on a timestep too small as the pull let go
       at 1.65 ns, and the whole corner failed. The same point ran with twice and four times the window, and
       with the release 0.3 ps later.
     - medium
     - A three-state transient that stalls leaves its point's record short, and the point runs again with the
       next window, as a missed measure does. A stall in every window fails with one line that says so.
     - tests/test_threestate.py (a stall then a full record, a stall in every window, and a stall fatal in
       any other deck), the ff_n40C_1v95 run in reports/ebufn_8.md
   * - R4-1
     - The paths libraries were to be written from the committed run records, but run records live in build/,
       which a clean clone does not have. The ``paths`` bench could not run in CI, and rebuilding the
       libraries there would cost at least 361 core-minutes a corner.
     - high
     - The cell study writes each cell's own library of each corner, from the same run as the released
       library, to tests/cases/block/liberty/CORNER/CELL.lib as a generated test input that is never released.
       One file a cell lets one cell's run replace its own file. A cell that misses the kit median, or whose
       centres miss after refinement, is written as well, and its header says why the released library leaves
       it out. Each file carries a library name of its own, because OpenSTA warns (1140) when a second library
       of one name is read.
     - tests/test_block_liberty.py (every built cell at every corner, each file read with no warning and
       holding exactly its cell, each corner's files read together, two libraries of one name failing),
       reports/cells.md (the cells each corner's files hold that the released library leaves out)
   * - R4-2
     - OpenSTA makes a black box of every cell that no library holds (warning 198). A black-boxed tie turned a
       tied fa_2's A to SUM rise at 122 ps and 12 fF from 0.262 ns into the default arc's 0.631 ns. ebufn_8,
       in no released library, is black-boxed as well, and then no path through it is found.
     - high
     - OpenSTA reads block.v without tap, fill and decap cells, the design ties side inputs as ports, and the
       SPEF is read with the libraries of R4-1. These files settle ebufn_8, which has a library at every
       corner.
     - tests/test_block_liberty.py for ebufn_8 (each corner's seven files read together with no warning); the
       rest comes with the block issue (plan:case:block) and the paths issue (plan:bench:paths)
   * - T21
     - A flop's operating point is not unique, since each latch is bistable, so an ``op`` cannot set a
       leakage state whose Q is given.
     - high
     - A transient stores Q and moves the inputs to the state, and the operating point starts from a nodeset
       of every node at the transient's end. Q is read back in every record, and a state whose Q comes out
       wrong fails with one line.
     - tests/test_flop_power.py (four states at tt with Q read back, Q low and Q high under the same inputs,
       swapped nodesets failing)
   * - T22
     - The search loop compares a value held to six digits against the window's end written to nine, so at a
       pulse's floor (the clock's own ramp) it probed the same value until its limit of 48 probes.
     - medium
     - A step within 0.1 ps of the probe before it has reached the window's end. An entry past 48 probes fails.
     - tests/test_flop_search.py (a floor that passes gives its end after one probe)
   * - T23
     - Constraint centres judged on every side state's table at half the bound grew the D setup tables of
       sdfxtp_1 at tt from 3 x 3 to 5 x 5 in the first round (41 entries with the centres, at about 13 probes
       each), and the second round added more. Judged
       on the written table (the greatest of the side states) alone, they grew to 5 x 4 and 6 x 6, with worst
       centres of 1.63, 1.45 and 0.69 of the bound.
     - medium
     - A constraint table is judged on its written table, and gains points only where a centre exceeds the
       whole bound, in one round. signoff checks a constraint at grid points alone, and the project's own gate
       bounds the table at a centre by 5% or 2 ps. At tt the tables still miss after one round (worst 1.38 to
       3.59 of the bound), so sdfxtp_1 is left out and listed. A second round, which finished for D's setup tables
       before the run was cut to one round, grew them to 8 x 6 for a worst centre of 1.02. Tables whose error sits where the slews are small need
       more points than halving gives within two rounds, and the row stays open in signoff/pending.
     - tests/test_refine.py (a constraint centre at 1.01, 1.0, 0.99 and 0.6 of the bound), the sdfxtp_1 runs
       (reports/sdfxtp_1.md)
   * - T24
     - The minimum pulse width is the clock's own ramp at the kit's larger slews and shorter at 10 ps, so the
       table bends between its points, and a midpoint across the bend missed by several times the bound.
     - medium
     - A missed interval whose lower end is longer than its ramp and whose upper end is the ramp gains the slew
       where the ramp equals the lower end's pulse. Elsewhere it gains its midpoint.
     - tests/test_flop_liberty.py (a floored table gains the bend, a smooth one its midpoint)
   * - T25
     - A window whose end agreed printed both probes under one field name, and the record reader kept the
       second, so the line named one probe.
     - low
     - The two probes have names of their own, and a record that repeats a field fails.
     - tests/test_flop_search.py (both probes named at either end of the window, a repeated field failing)
   * - T26
     - The internal power of a data pin of sdfxtp_1 differs severalfold between the clock low (master latch
       open) and the clock high, and signoff may draw either state.
     - medium
     - A data pin toggles with the clock low and with it high, and the figure is their mean.
     - tests/test_flop_power.py (the sides of each pin, with both clock levels)
   * - T27
     - The pulse that stores Q before a CLK to Q edge was spaced by the corner's settle time alone, so at tt with
       0.163 pF on Q the point at 0.122 ns found Q at 1.292 V before the measured edge, where 1.8 V was stored.
     - high
     - Q settles after the storing edge in the same window, growing with the load, as after the measured edge,
       and a Q off its stored level by more than 10% of vdd at the measured edge fails the point with one line.
     - tests/test_flop_liberty.py (Q 10% of vdd off its stored level, either side), the tt run of sdfxtp_1
   * - T28
     - A flop pin's toggle job read a transient count that its result did not carry, so every toggle run ended
       in an AttributeError after its transients, and no record was kept.
     - medium
     - The result counts its transients, two a slew for each side, and the test of D's toggles checks the count.
     - tests/test_flop_power.py
   * - T29
     - At the slow corners the kit's constraint grid is 10 ps, 2.5 ns and 5 ns on both axes, and sdfxtp_1's
       setup and hold bend most within the first interval of the pin's slew, where they cross zero: at
       ss_100C_1v60 D's setup rise_constraint at a clock slew of 3.75 ns is -153.7 ps at a D slew of 10 ps,
       202.5 ps at 1.255 ns and 398.1 ps at 2.5 ns. Near zero the bound is its 2 ps floor. After one round of
       refinement (up to 5 x 5 points) the worst centres of the six tables are 4.25 to 14.64 of the bound at
       ss_n40C_1v60 and 4.79 to 18.79 at ss_100C_1v60, against 1.38 to 3.59 at tt_025C_1v80 and 1.26 to 3.06
       at the fast corners, and a round can find a centre worse than the kit's grid showed (D setup at
       ss_100C_1v60: 6.74 before, 17.15 after).
     - high
     - None in this issue. The bound is the specification's, so sdfxtp_1 stays out of every library and is listed
       with its figures. A second round would grow a table's state from 41 entries with its centres (5 x 5) to
       145 (9 x 9), where a slow corner's constraint searches took 435 to 439 core-minutes with one round. Points
       placed other than at the middle of an interval were not tried.
     - the runs of the five corners (reports/sdfxtp_1.md), signoff/pending (plan:method:constraint_refinement)
   * - T30
     - A run that is killed leaves the ``.running`` lock of each folder that its ngspice held. sdfxtp_1's
       resumed runs at ss_n40C_1v60 and ss_100C_1v60 reached such folders after about 80 minutes of other
       tables and stopped there, and those tables ran in another run.
     - medium
     - The lock holds the process id of its run. A lock whose process has ended is taken over once, and a lock
       whose process lives, or that holds no process id, refuses the run and says which it is.
     - tests/test_records.py (a live holder refusing, an ended one taken over, a garbled lock refusing)
   * - T31
     - signoff's arcs check, run on sdfxtp_1's block library of each corner, fails SCD's energy at
       ff_100C_1v95 alone: snorc's 37 fJ (rise plus fall at 10 ps) against -0.4782 to 21.4 fJ in signoff's
       runs. snorc's figure is the mean over CLK low (53 to 55 fJ) and CLK high (20 to 21 fJ) with SCE high
       (T26), and signoff's range reaches 49.21 fJ at ff_n40C_1v95, so its states at ff_100C_1v95 seem to hold
       no CLK-low state with SCE high.
     - medium
     - None yet, because sdfxtp_1 is in no library. Internal power groups of the data pins with `when`
       conditions on CLK and SCE would give each state its own figure. Listed as
       plan:case:sdfxtp_1_data_pin_energy_states.
     - the scratch runs of signoff's arcs check on the five block libraries (reports/sdfxtp_1.md)
