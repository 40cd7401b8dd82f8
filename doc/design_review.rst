Design review findings
======================

The findings of the first review of the plan, held before any design work, are R1 to R15, and those of the reviews of later changes to the plan are R16 to R29. The table holds those that the design has acted on. The cases of a second review, S1 to S3, were found by reading the plan and the specification, and none of them was simulated. S4 and S6 were found by routing the multiplexer in probe runs, S5 by the routed check of ``signoff run`` on the central-cells block with the multiplexer in it, S7 by a probe enumerator that was not committed, S8 by building a textbook AND4 of the tests, S9 by the block flow of the landing that added the flip classes, S10 by a test of the cluster change that routes a buffer and an inverter on clusters, S11 and S12 by probe runs of that change on the full adder, and S13 and S14 by probe runs of the change that runs a cluster's external nets out to its outer strips, on the full adder and on the transmission-gate multiplexer of the tests on two clusters.

A finding is covered when the test or run in its row exists and runs in ``make test``. It is not covered yet when the part that its test needs is not built, and the rows of ``signoff/pending`` that stand for that part are named. An open finding has no agreed fix.

.. list-table::
   :header-rows: 1
   :widths: 12 26 6 24 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1. The rule reader cannot find the rules that a transistor needs.
     - ``sedge rules``, then drawing ``sedge_inv_1``. Gat.c, Cnt.f, NW.c, NW.d, pSD.c, pSD.d, M1.c1, V1.c1 and M2.c1 have no comment or ``drc_rules`` read in the main rule files and appear only as ``output(...)`` lines of ``sg13g2_maximal.drc``. M2.c exists only as the generic ``Mn_c``. A reader of the main rule files alone stops every build.
     - high
     - ``sedge.rules`` reads the JSON values, the main rule files and the maximal deck, expands the ``Mn`` and ``Vn`` keys to each metal and via, and keeps the three values of M1.e under one name. A missing rule, a value that is not a number, a deck line that it cannot parse, or two sources that disagree raise ``RuleError``.
     - ``tests/test_rules.py``, with a missing rule, garbled values, unparsed deck lines, rules found only in the JSON and only in the maximal deck, disagreeing values with either source the larger, Gat.c, Cnt.f, LU.b and the three values of M1.e, every rule of ``sedge.rules.USED`` resolving on the installed PDK, and the committed table equal to a fresh read. The installed deck has two rules whose sources disagree, AFil.b (JSON 1.0, maximal deck 0.42) and GFil.j (JSON 20.0, maximal deck 0.18). The generator uses neither, and both raise ``RuleError`` if asked for.
     - covered
   * - R2. Yosys cannot map the glue logic of the Booth block onto the library.
     - ``assign z = a & s;`` beside structural xor2 and mux2 instances, mapped with a Liberty of inv, buf, xor2, xnor2 and mux2 only. ABC's ``&nf`` aborts on an assertion in ``Nf_ManCutMatch``. With a nand2 cell added, the same netlist maps.
     - high
     - The block generator writes the Booth selection as instances of library cells, and ``sedge_nand2_1`` and ``sedge_nor2_1`` join the library before the Booth block.
     - A test that maps one AND gate in Yosys with the library's Liberty and checks the netlist.
     - not covered yet (the nand2 cell and the Booth block, ``library:cell:sedge_nand2_1`` and ``block:booth8_reduction``)
   * - R3. The PDK's power-grid script breaks DRC on the 3.36 um row.
     - The routed check of the first block. The PDK's ``pdn.tcl`` draws 0.44 um Metal1 followpins, so a 0.16 um wire on track 1 lies 0.12 um from the followpin, under M1.b (0.18), and the followpin is wide metal, so M1.e (0.22) applies. Every cell passes alone and the routed GDS fails.
     - high
     - The block platform has its own ``pdn.tcl``, whose followpin width is the rail width of ``tech/row.toml``.
     - ``tests/test_platform.py``: the followpin width of the generated ``pdn.tcl`` equals the rail width of the LEF, and widths of 0.275, 0.265 and 0.44 um fail, as do rails of unequal width in either supply. ``python3 -m sedge platform`` makes the same check on every platform it writes. The routed check of ``signoff run`` passes DRC and LVS on the central-cells block. A probe run of that block with 0.44 um followpins, not part of CI, gave 21 M1.b and 21 M1.e violations in the routed check.
     - covered
   * - R4. Enumerating every route of ``sedge_xor2_1`` cannot finish.
     - ``solver:enumerator:sedge_xor2_1`` with a Steiner routing model. One two-terminal net has 575,780,564 simple routes on 7 by 7 nodes and about 10^21 on the 7 by 16 grid of an 8-site xor2, so the run times out. A reduced Steiner model with one CP-SAT worker proved nothing on xor2 within 60 deterministic units. Placements of equal cost can also lead the enumerator to route a different placement from the solver's.
     - high
     - Routing is a trunk-and-drop model that CP-SAT and the enumerator share: the enumerator reads the router's own model from its proto. The enumerator routes every placement of the level at which one routes, as the solver now does, and fails past a stated count of search nodes (R12) rather than counting its candidates first.
     - ``python3 -m sedge enumerate`` in ``make test`` confirms ``sedge_inv_1`` and ``sedge_tie_1``, whose least level holds four placements of equal cost, all routed. ``tests/test_enumerate.py``: one node past the limit fails on ``sedge_inv_1``; ``tests/enumerated.py``: the tie cell's level, from the enumerator's record of ``make test``. The enumerator reads the router's own model, so it shares the routing model with CP-SAT but not its search.
     - covered. ``make test`` runs the enumerator on ``sedge_xor2_1`` too, whose routing models HiGHS proves (R21)
   * - R5. The planted multiplexer fault cannot fail logic.
     - A0 and A1 swapped in ``cells/sedge_mux2_1.cdl``. With the function held only in the schematic, Liberty and Verilog follow the swap and logic passes. The same slip in ordinary work would pass every check.
     - high
     - The function of every output is stated in ``cells/CELL.toml``, and the Liberty function and Verilog model are written from it alone. The build of a fault remakes only the GDS of the patched cell.
     - ``tests/test_logic.py`` compares each stated function with the switch-level function of the schematic and fails on a mismatch, and ``sedge build`` stops on the same check. ``sedge.liberty`` and ``sedge.verilog`` take every function from ``CELL.toml`` alone (``tests/test_liberty.py``), and the logic check of ``signoff run`` compares both views with the extracted transistors. The two schematic faults of ``signoff run``.
     - covered for the multiplexer by the fault ``mux2_swapped_inputs``. Not covered yet for the full adder (``fault:fa_carry_cut``)
   * - R6. Internal power subtracts the load's C V² on falling outputs too.
     - The energy item of the arcs check of ``sedge_inv_1``, A to Y. VDD does not charge the load on a falling output, so each fall entry comes out near minus C V² (about -0.43 pJ at 0.3 pF and 1.2 V) against the PDK's 0.001 to 0.011 pJ. At 1 fF the rise plus fall energy is off by a factor of 1.9, past the 1.35 that sign-off allows. The wildcard rows ``sedge:arcs:*`` and ``sedge:liberty:*`` would hide it.
     - medium
     - The load's C V² is subtracted only on the edge that VDD charges. The wildcard rows are narrowed to the cells without Liberty as each cell gets one.
     - ``tests/test_characterize.py`` compares internal energy with values worked out in the test for a rising and a falling output, and checks that both energies of the characterised inverter at 0.3 pF are far below C V². The energy items of the arcs check of ``signoff run``, whose rows ``sedge:arcs:*`` and ``sedge:liberty:*`` were removed once every built cell had Liberty.
     - covered
   * - R7. CI does not end within 60 minutes.
     - ``.ci/run`` on a clean clone. The first plan's stage budgets added up to 57 minutes on 8 cores, and ``signoff run`` cannot end before its longest bench (34.6 minutes for three compressor pairs at 2 ns), so the run takes at least 66 minutes. The rule-value fault rebuilt every cell, and on 2 cores ngspice alone needs about 93 minutes.
     - high
     - At most two compressor pairs per deck at 1.5 ns (R10), side states probed instead of tabulated (R9), the rule-value fault rebuilding only ``sedge_inv_1``, and a budget of 45 minutes on 8 cores. A 2-core machine needs a change of design before a move.
     - The wall time of each stage, which ``.ci/run`` prints on every landing and which is recorded in the closing note of each landing.
     - covered
   * - R8. One gate-contact track cannot hold a split-poly column, and two stacked contact pads break the area goals.
     - The transmission gates of ``sedge_mux2_1`` and ``sedge_cmp42_1`` need a PMOS gate on S and an NMOS gate on S-bar in one column. Two pads stacked in a column widen the gap to 1.28 um, which takes ``sedge_inv_4`` to 7 sites (11.29 um² against 9.6768) and ``sedge_buf_2`` to 6 sites (9.68 um² against 8.064). The contacted pitch is 0.51 um, not the 0.48 um site, and a 0.29 um rail leaves a Via1 pad on track 1 only 0.17 um away.
     - high
     - The template keeps the 0.51 um column pitch and a 0.27 um rail, both checked on load. The gap between the diffusion rows (NMOS top 1.02 um, PMOS bottom 1.92 um) is set by Cnt.e and by M1.b between a gate-contact pad and the diffusion strips, and it holds two Metal1 tracks (3 and 4, at 1.26 and 1.68 um). A gate contact may sit on either track, but two contacts never share a column because their poly pads would be closer than Gat.b. A PMOS and an NMOS still share a column only on one gate net, and transmission gates are drawn cross-coupled. The second track costs no height, unlike the stacked pads, and ``sedge_buf_2`` needs it because its inner net crosses the input's gate contact between the output strap and its own drain.
     - ``tests/test_template.py`` (a 0.275 um rail fails). ``signoff run`` drc, lvs, abutment and area goals for ``sedge_inv_1`` (3 sites, 4.8384 um²) and ``sedge_buf_2`` (5 sites, 8.064 um²), both at their goals.
     - not covered yet (``sedge_inv_4`` and ``sedge_mux2_1``, ``library:cell:sedge_inv_4`` and ``library:cell:sedge_mux2_1``)
   * - R9. Tabulating every side state of the compressor overruns the budget.
     - The arcs of ``sedge_cmp42_1`` at both corners. Its 21 arcs allow 144 side states in all, and tabulating each on a 7 by 7 table at both corners takes 14,112 transients, about 4.6 CPU-hours at 1.18 s each.
     - medium
     - Every allowed side state is probed at two table points and only the slowest is tabulated, with a largest time step of 5 ps. The characteriser prints its transient count.
     - ``tests/test_characterize.py`` picks the slowest state with unequal delays in both orders. The arcs check of ``signoff run``, the transient count that ``sedge characterize`` prints, and the ``lib`` stage time of ``.ci/run``. No built cell has more than one side state yet, so the probes have only run in the test.
     - covered
   * - R10. The compressor bench overruns the locked 30-minute run limit.
     - A deck with three compressor pairs and 1024 vectors at 2 ns. The step must be 5 ps (10 ps already moves supply energy by 0.076 %, and 20 ps aborts with "Timestep too small"), and a pair then costs 0.34 s of one thread per ns of stimulus, so the deck takes 34.6 minutes.
     - high
     - One vector every 1.5 ns, kept only if the worst slow-corner delay settles within half of it, and at most two pairs per deck. The comparison is split into ``cmp42_objective``, ``cmp42_arrangement`` and ``cmp42_kit``, about 17 minutes each. A test compares 64 vectors at 5 ps and at 2 ps.
     - The spec rows of ``signoff run`` and the bench run times in CI.
     - not covered yet (the study benches, ``study:bench:cmp42_arrangement``, ``study:bench:cmp42_kit``, ``study:bench:gates_vs_kit`` and ``sedge:spec:cmp42_energy_gain``)
   * - R11. One-contact strips break M1.d on series stacks.
     - The PDK's XOR topology as ``sedge_xor2_1``. The inner nodes of the NMOS and PMOS series stacks are shared strips with no other terminal. A one-contact strip is 0.16 by 0.26 um, 0.0416 um² against M1.d (0.09 um²), and a least-wire objective prefers it.
     - high
     - The Metal1 area of every net, strips included, is a constraint of the routing model, counted from a lower bound that leaves out every overlap. A Metal2 strap splits its net into two Metal1 islands, and each island has its own bound. After the solve, ``sedge build`` measures every merged net against M1.d and stops on a shortfall.
     - ``tests/test_route.py``: the inner strip of a NAND2 whose Metal1 is that strip alone takes two contacts and meets M1.d, and with the area constraint removed the same solve takes one contact and fails it. The bare transmission-gate pair, routed with a strap on A0, meets M1.d on both islands, and with the island bounds removed one island of A0 comes out at 0.0697 um² and fails. drc of ``sedge_xor2_1`` in ``signoff run``.
     - covered
   * - R12. The enumerator cannot finish ``sedge_xor2_1``, and it routes the wrong placements after a cut.
     - With split trunks (217 choices a net) and contact counts (3^6 by 2^3), one placement of the XOR has about 1.3e20 routing candidates. An enumerator that routes only the solver's placement and its equals finds, after a cut, a cheaper placement that does not route as its placement optimum.
     - high
     - Exhaustive branch-and-bound over nets in a fixed order with the shared conflict table and a limit on search nodes, and placements taken level by level in cost order as the solver's cuts take them. The solver routes every placement of the level at which one routes, as the enumerator does (``synthesise`` in ``sedge.build``).
     - ``make test`` runs the enumerator on ``sedge_inv_1``, ``sedge_tie_1`` and ``sedge_xor2_1``. ``tests/test_enumerate.py``: the inverter's cheapest placement made unroutable (its routing replaced in the test) passes to the next level, whose four placements are one class routed once; the least of two routed placements of a level in both orders; one node past the limit fails.
     - covered. The node limit is now one for each routing model and each method (R21)
   * - R13. Relaxation alone rejects the tie cell.
     - ``sedge_tie_1``. HI and LO drive each other's keepers and no gate sits on a rail, so relaxation leaves both held while they drive gates.
     - high
     - Held gate-driving nets on a feedback loop are tried at 0 and 1, at most four of them, and exactly one self-consistent assignment must remain.
     - ``tests/test_logic.py``: the tie cell passes, a cross-coupled pair with no drive (two consistent states) fails, a ring of three inverters (none) fails, four tried nets pass and five fail, and the build of ``sedge_tie_1``.
     - covered
   * - R14. The planted schematic faults stop the build instead of failing a check.
     - The data inputs of ``sedge_mux2_1`` swapped in its CDL. ``sedge build`` refuses the schematic on the function check, no GDS is written, and sign-off counts the failed build as no catch.
     - high
     - The fault runs the project's own function check, ``python3 -m sedge check sedge_mux2_1``, as its command, with the message that it prints. Nothing in the build is switched off to let a fault through.
     - The fault ``mux2_swapped_inputs`` of ``signoff run``, and ``tests/test_logic.py``, which runs the command on the clean sources and on a copy with the patch applied.
     - covered for the multiplexer. Not covered yet for the full adder (``fault:fa_carry_cut``)
   * - R15. The stated routing freedoms do not hold for transmission gates and narrow fingers.
     - A cross-coupled transmission-gate pair, whose data nets alternate around it and cannot cross in Metal1 and poly at the contacted pitch. Track 2 over a one-contact VSS strap keeps M1.b only on NMOS fingers of 0.72 um or more, 0.01 um short on the XOR's 0.55 um pull-downs.
     - medium
     - Jumpers carry gate nets only. The router takes every track freedom from the drawn strips of each finger. A jog in a spread gap, or a Metal2 strap that ``CELL.toml`` allows, links two trunks of a net.
     - ``tests/test_route.py``: track 2 over a one-contact VSS strap is free on a 0.74 um finger and blocked on a 0.55 um one, track 1 over a one-contact NMOS signal strip and tracks 6 and 7 over a one-contact PMOS signal strip are free, and a second contact blocks track 1 and track 6 (track 7 only at the third). The freedoms come from the spacing test that the router states between shapes. For the pair, ``tests/cases/solver/tg_pair`` is proved unroutable in every stage at its least width of 4 sites, where a strap would have to land on track 1 or 7 (S5), and at 5 sites it is proved unroutable in the plain and spread stages and routes in the Metal2 stage with a strap on A0 only. A placement that puts both devices of one transmission gate in a column is refused for its split poly line, and a poly jumper on a data net, or on a select whose run the other select's line interrupts, is refused.
     - covered. ``sedge_mux2_1``, the first cell that holds a pair, routes at 10 sites with A1 on a strap
   * - R16. Whole-width free tracks cannot carry the adder's nets between clusters.
     - ``sedge_fa_1`` on clusters that each keep a set of whole-width tracks free. A port is reached only from a free track and trunks on one track must not overlap, so one free track serves two of a cluster's nets and two tracks serve four. The propagate cluster of the reviewed plan has six nets that leave it (A, nA, B, nB, P and nP), as has each XOR stage of the compressor, so by that count no order of the clusters can route. Rail straps cross tracks 1 and 7 and one-contact strips sit on tracks 2 and 5, so only tracks 3, 4 and 6 could ever be kept free over a cluster with an inverter.
     - high
     - No track is kept free over a whole cluster. A cluster type is solved with its external nets routed outward (S10). Its solution fixes the wiring of its internal nets and of every external net that it holds at more than one place (a piece), and records the free intervals of each track and a free-track count at each inner column boundary. The cell is routed by the single-cell trunk-and-drop model with the clusters' anchors held at their solved distances, their fixed wiring as obstacles and only the external nets as choices. A cell trunk joins a piece at one end of one of the piece's trunks, on that track or by a Metal1 drop.
     - The build of ``sedge_fa_1`` in CI, and ``tests/test_clusters.py`` (cluster lists that leave out a device or name one twice).
     - covered for the cluster lists. Not covered yet for the cells on clusters (``library:cell:sedge_fa_1`` and ``library:cell:sedge_cmp42_1``)
   * - R17. Impossible free-track sets can never be proved infeasible.
     - A variant asked to keep track 1 free over a cluster with a VSS strap. The set constrains routing only, so the loop must refute placements one per round (about 190 for the sum multiplexer at three columns, each through three routing stages), and the build ends at the round limit unproved.
     - high
     - No free-track sets (R16), and each cluster type is solved once. Inside a cluster the boundary count of the cell's placement model is bounded by the free-track count that the type's solution leaves at that boundary, with internal nets not counted, so a placement that needs more tracks inside a cluster than its wiring leaves is refused before any routing model is built.
     - The solve report of ``sedge_fa_1``, which lists each cluster type with one solve, and the boundary-count tests of ``tests/test_clusters.py``.
     - covered for the boundary count. Not covered yet for the solve report of the full adder (``library:cell:sedge_fa_1``)
   * - R18. Variant solves overrun the CI budget.
     - 29 track sets for each of about ten cluster types make about 300 solves. The static XOR of ``sedge_cmp42cmos_1`` takes 75 to 105 s a solve, which gives 36 to 51 minutes in one process and a run of 77 minutes or more on 8 cores.
     - high
     - One solve per cluster type, each in a spawned process of its own with one CP-SAT worker, and up to as many types solved at once as there are cores. The ``levels`` entry of the solve report gives the work, wall time and peak memory of each type and the wall time of each level.
     - The cells stage time that ``.ci/run`` prints, and the bench table of the closing note.
     - not covered yet (the cells on clusters, ``library:cell:sedge_fa_1``, ``library:cell:sedge_cmp42_1`` and ``study:cell:sedge_cmp42cmos_1``)
   * - R19. Fixing the column count first hides the least-energy placements.
     - ``sedge_xor2_1`` at 8 sites. A diffusion break costs exactly one column pitch, so five columns with a break and six without are both 3.57 um wide. Columns first hides the six-column rows from the energy solve, while the area solve sees them as tie-breaks, so the area-only solve can report less energy than the energy-weighted one. A fine-grained order term among ties also has to be proved least, which means visiting every placement of equal cost.
     - medium
     - The ``energy`` objective solves the estimate first, with the width bounded by the locked area goal or the narrowest width plus one site, then the columns and the gate lines; the ``area`` objective solves the columns, the gate lines and the estimate. No order term: equal placements are told apart by constraints (interchangeable devices in schematic order, the lesser rank in the first column of a mirror pair).
     - ``tests/test_weights.py``: the NAND's energy solve takes 5 sites, one more than its area solve, and has less energy by the evaluator. ``tests/test_levels.py``: every step of the multiplexer proves with 20 placements excluded in both objectives, and the buffer's mirror image is infeasible in the placement model. ``tests/test_solver.py``: the inverter has 8 placements, its NMOS in the first column.
     - covered for the order of terms. The first placement step of a 24-device transmission-gate full adder (``tests/cases/solver/fa_tgate``) ends unproved within the placement limit, a listed miss of ``tests/test_levels.py``, and the mirror full adder stays a listed miss of ``tests/test_route.py``
   * - R20. The Metal1-first order multiplies the XOR's routing models.
     - Every placement that the cut loop tries routed in Metal1 before any Metal2 model: the XOR visits up to 20 placements at 7 and 8 sites, each with up to five models. Tried placement by placement instead, the stages took a textbook AO21 (8 devices, straps allowed) to a Metal2 strap on its 9th placement, while its 10th placement of the same column count routed in Metal1 at the same width.
     - high
     - The Metal1-first order runs over one level only: one column count at one width for ``area``, one energy estimate over the widths up to the bound for ``energy``. The placements of a level are counted before any of them is routed. Where the rounds end before every placement of the level has failed in Metal1, no Metal2 model is built and the build stops with the cell, the level and its count. The build also stops where the rounds end inside the placement cost that routes first.
     - ``tests/test_levels.py``: the AO21 of ``tests/cases/solver/ao21``, straps allowed, whose 5-column level at 7 sites, listed by class (R25), routes in the plain stage within the build's 20 rounds with no Metal2 model built; with routing replaced in the test, the multiplexer's first level, whose first placement routes only with a strap and second only in Metal1, takes the second and builds no Metal2 model; the bare transmission-gate pair stops with the message when its level holds one placement more than the rounds left and takes its strap when the level fits; with routing replaced in the test, every Metal1 model of the multiplexer's first level comes before its first Metal2 model. ``tests/test_enumerate.py``: the tie cell stops with three rounds and agrees with the enumerator at four. The solve reports of the XOR (one placement, six models) and the multiplexer.
     - covered. In the placement order of this fix no placement before the AO21's Metal1 route routes with a strap either, so the real cell no longer shows a strap taken before a Metal1 route; the replaced routing stands in for it. Listed flip by flip, the AO21's first Metal1 route was the 21st placement of its level and its area build stopped on the rounds; listed by class it is the sixth
   * - R21. The enumerator's branch spends its budget before HiGHS starts.
     - The branch over choices gave up on the XOR's 7-site spread model at 20,000 nodes after 1,043 s, and HiGHS then proved the model in 12 s. The enumerator stage would take 17.6 minutes against its 5 minutes, and the run would pass 60 minutes. A bound of C - 1 on an objective of about 1.5e12 also lies inside HiGHS's tolerances.
     - high
     - A model of at most 500 variables is searched by the branch, with at most 5,000 nodes; a larger one is solved by CP-SAT and its answer proved by HiGHS as one integer program over the whole table, with at most 20,000 HiGHS nodes. A branch that reaches its count fails and hands nothing on. The bound below C is written in digits of base 4096 with carries, beside the one row, so that every row that enforces it has coefficients of at most 4096 (the manual, section "Synthesiser").
     - ``tests/test_enumerate.py``: a small model gives the same optimum by both methods; a model of the bound's size goes to the branch and one variable over to HiGHS; one node past each method's limit fails; a claim one unit dearer than the least, at weights of the XOR's size, is DIFFERENT; a claimed optimum of that size is proved, where the one row alone failed in a probe run; a claim that breaks a constraint, or a solution claimed on an infeasible table, fails; an infeasible claim on a feasible table is DIFFERENT. The enumerator stage time that ``.ci/run`` prints.
     - covered
   * - R22. The enumerator does not follow the build's stage order.
     - In the AO21 the build refutes placement P1 in Metal1 and routes P2 in Metal1, while an enumerator that stops at the first routable placement returns P1 with a strap. The optima differ and a correct build fails, and the condition that grants the XOR its strap is never proved.
     - high
     - The enumerator walks the build's loop in the build's order: widths, levels, and within a level the Metal1-and-poly stages of every placement before any Metal2 model. Its result is compared with the build's in routing stage as well as objective, energy and width, so a build that takes a strap where a placement of its level routes in Metal1 is DIFFERENT.
     - ``python3 -m sedge enumerate`` on ``sedge_inv_1``, ``sedge_tie_1`` and ``sedge_xor2_1`` in ``make test``, whose report lists the XOR's Metal1-and-poly models at 7 and 8 sites before its Metal2 models. ``tests/test_enumerate.py``: with routing replaced in the test, the AO21's first placement routing only with a strap and its second in Metal1, the second is kept with no Metal2 model built, and a strapped result against a Metal1 one is DIFFERENT either way round.
     - covered. In a probe run of the router none of the AO21's first 22 placements at 7 sites routes in Metal2, so the real cell does not show the case and the replaced routing stands in for it
   * - R23. The two compressor solves of the study are the same problem.
     - ``sedge_cmp42_1``, whose nets all switch with probability 0.5 at zero delay, so the energy objective is a constant times total capacitance, and an area solve that broke its ties by energy ranked placements the same way. Every library cell's area solve came out identical to its energy solve.
     - high
     - The ``area`` objective is area-only: width first, then the capacitance of every signal net with one weight for all, in placement and in routing, with no activity figure. The other half of the fix, the expected transitions of each net counted by an event-driven simulation with unit delay, is not built yet.
     - ``tests/test_levels.py``: on the NAND at 4 sites the two solves route one placement differently and each is the least of its own objective by the evaluator, the area weights of the bare transmission-gate pair are one for all nets and its area solve runs though its activity cannot be evaluated.
     - covered for the area objective. Not covered yet for the event-driven activity and the ``cmp42_objective`` bench (``sedge:spec:cmp42_energy_gain``)
   * - R24. Sharing the router's table means a model error is shared.
     - If the router set the M1.d contact count of a single-strip net one too high, a legal 7-site route of the XOR would be infeasible for CP-SAT and HiGHS alike, and the wider strapped layout would pass DRC and LVS with no check reporting it.
     - medium
     - None in the enumerator. The manual states that it confirms the search within the router's model and not the model, and that the XOR's routing models are proved by HiGHS's branch and cut rather than by the project's own branch; its report names the method of every model.
     - not covered: a model that forbids a legal layout is found only by routing other topologies beside drawn cells, which no CI check does.
     - open
   * - R25. Holding an unshared device unflipped charges the boundary count for the wrong strip.
     - ``sedge_mux2_1`` at 7 columns: the transmission-gate pair in columns 0 and 1, a break, MN4 and MP4 in column 3, MN0 in 4, MP0 in 5, MN3 and MP3 in 6. MP4 held unflipped puts its VDD strap (2 tracks) at the boundary that four nets cross, beside the VSS strap of MN0's 0.55 um finger (2 tracks), so 8 tracks are needed against 7 and the arrangement is refused before routing. Flipped, X stands there and blocks one track. The reviewer counted 125 of the multiplexer's 4,608 arrangements up to 8 columns lost this way.
     - medium
     - The placement model keeps every flip, so the count is taken at the flip that it lists. The routing model offers both orders of each unshared device (no device of its row in the column on either side) under one literal, and the cut excludes the placement's class, its columns and the flips of its shared devices, with the mirror image of that class. The build and the enumerator list, cut and route by the same rule.
     - ``tests/test_flips.py``: the arrangement is feasible in the placement model with MP4 flipped, with either flip of MN3, and infeasible with MP4 unflipped, and the enumerator lists it with MP4 flipped only. A placement of the AO21 whose listed flip of MP2 does not route at 7 sites routes in the other order, and its model with the order held at the listed flip is infeasible.
     - covered
   * - R26. A symmetric arrangement puts both mirror images in one routing model.
     - ``sedge_inv_1``, one column with both devices unshared. With both orders of both devices offered, its one routing model holds four flip pairs, two of them mirror images of the other two at equal cost, and the enumerator's branch would need about twice its 3,684 nodes.
     - medium
     - Where a class is its own mirror image, the offered device of least rank (then schematic order) keeps its listed flip if the mirror leaves it in its column. If the mirror moves it to the column of an interchangeable device instead, it takes its other order only where that device's order comes to its listed one in the mirror image, so every layout or its mirror image stays in the model.
     - The enumerator's record of ``make test``, which ``tests/enumerated.py`` checks: the inverter is one routing model, proved by the branch in 3,609 nodes (two models of 2,843 and 841 nodes, 3,684 in all, when listed flip by flip). ``tests/test_flips.py``: the inverter's model with MN0 in its other order is infeasible; the split inverter of ``tests/cases/solver/split_inv``, whose mirror trades two interchangeable NMOS fingers, allows exactly three of the four order pairs of the fingers, and its optimum is equal with and without the rule for equal and unequal listed flips.
     - covered
   * - R27. A cluster's mirror moves its external terminals.
     - The sum cluster of the transmission-gate adder spans three columns. Mirroring it moves the CI and ci_n strips and the p and p_n lines by two columns, so the estimate and the edge tracks differ between the two orientations, and an order held at its worse orientation waits behind orders of higher estimate.
     - medium
     - The placement model gives each cluster a start column and an orientation, and takes the estimate and the boundary count at the orientation that it lists. A cluster with no device of another cluster in the column on either side (a break or the cell edge), whose solved anchors stand at the same distances read from either end, is offered in both orientations in the routing model under one literal. The cut excludes the order with every nonempty set of such clusters turned (``variants`` of the routing frame).
     - ``tests/test_clusters.py``: in ``tests/cases/solver/buf_inv`` the output inverter, between a break and the cell edge, routes only turned, its listed orientation is proved unroutable and the turned one passes the spacing, area and cost checks; the cut's variants turn every nonempty set of the offered clusters.
     - covered
   * - R28. The mirror cut names a flip that the placement model never yields.
     - ``mirrored()`` flips every device. With unshared devices held unflipped, the key of a placement's mirror image holds a flip that is never listed, so the cut excludes nothing, and in ``sedge_buf_2`` within 4 columns 6 of 28 arrangements would be listed twice.
     - low
     - The cut excludes a placement's class and the class of its mirror image, which is again a class (``exclusions`` of ``sedge.build``).
     - ``tests/test_flips.py``: no two placements listed for ``sedge_buf_2`` within 4 columns, all of them, or for the first 30 of the AO21 share a class or a mirrored class, and the buffer's list equals the enumerator's. ``tests/test_levels.py``: the AO21 builds at 7 sites within the build's 20 rounds with no Metal2 model built, and no two of its listed placements share a class.
     - covered
   * - S1. The study energy leaves out the charge that transmission-gate cells draw through their inputs.
     - ``sedge_mux2_1`` as a plain transmission-gate multiplexer, with S = 0 and A0 rising. The A0 source charges the internal node and the output load through the open gate, and VDD delivers almost nothing, while a PDK cell charges the same load from its counted supply. The energy ratio can meet 0.8 with no lower total energy, the transmission-gate XORs of the compressor gain over static CMOS in the same way, and the ideal source hides the heavier input load from the delay. This affects the rows ``mux2_energy_vs_kit``, ``cmp42_energy_vs_kit`` and ``cmp42_mux_vs_cmos_energy``.
     - high
     - Every bench input is driven through ``sedge_inv_1`` for every cell compared, the supply energy of those drivers is counted with the cell's, and delay is measured from the drivers' inputs.
     - The study benches of ``signoff run``.
     - not covered yet (the study benches, ``study:bench:gates_vs_kit``, ``study:bench:cmp42_kit``, ``study:bench:cmp42_arrangement`` and ``sedge:spec:cmp42_energy_gain``)
   * - S2. Nothing isolates the data pins of a transmission-gate cell from its output.
     - A multiplexer of two transmission gates and a select inverter, with ``sedge_inv_1`` driving A0, S = 0 and 50 fF on X. The driver charges its own wire, the pin and the 50 fF through the gate, but Liberty gives A0 one fixed capacitance and the A0-to-X table was measured from a stiff ramp. Timing analysis never loads the driver with the 50 fF and reports too short a delay, chained multiplexers or compressors add to the error, and every arc still matches its own re-simulation.
     - high
     - Every output of a cell is driven by its own static inverter or buffer stage, with no conducting path from an input pin to an output pin in any input state. The switch-level evaluator checks this on the schematic, and ``sedge build`` stops on a path.
     - ``tests/test_logic.py``: a transmission-gate multiplexer whose data pins reach X is reported with the pins and the input state, and every cell source of ``cells/`` passes, the schematic of ``sedge_mux2_1`` included.
     - covered for the check and for ``sedge_mux2_1``, whose build passes it. Not covered yet for the compressor (``library:cell:sedge_cmp42_1``)
   * - S3. The internal power of a multi-output cell is counted once for each output that switches.
     - ``sedge_cmp42_1`` with B = 1, C = 0, D = 0 and X1IN = 1, and A rising. The input sum goes from 2 to 3, so S and X1OUT rise and CO falls. The cell draws one supply energy E, but a table of supply energy per arc puts E into A to S, A to X1OUT and A to CO, less only each arc's load energy, and a power tool reports about 3E. The full adder gives about 2E whenever S and CO both switch, and every single arc still agrees with its own re-simulation.
     - medium
     - The internal energy of each event is divided among the outputs that switch, so that their tables sum to it once.
     - ``internal_energy`` of ``sedge.characterize`` divides the energy, and ``tests/test_characterize.py`` checks it on made-up numbers for an event in which two outputs switch. One full-adder event and one compressor event tested against the total supply energy.
     - not covered yet (``sedge_fa_1`` and ``sedge_cmp42_1``, ``library:cell:sedge_fa_1`` and ``library:cell:sedge_cmp42_1``)
   * - S4. The transmission-gate multiplexer does not route at its 10-site goal.
     - ``sedge_mux2_1`` as it was drawn then (now the case ``tg_mux2`` of the tests), a select inverter, a cross-coupled transmission-gate pair and two output inverters, 10 devices in at least 7 columns. The placer's first placements, three gate pairs and four lone devices, did not route at 10 sites, with or without Metal2 straps on A0 and A1. The arrangement with every gate pair in its own column between diffusion breaks needs a column empty in both rows, which the placer never made.
     - high
     - The placer may leave a column empty in both rows between two used ones, and after the column count it takes the fewest gate lines, so that its first placements hold every gate pair in one column with the groups between breaks. ``cells/sedge_mux2_1.toml`` allows straps on a0_n and a1_n, on Metal2 tracks 3 and 6, those of its routed 10-site solution.
     - ``make`` builds the cell at 10 sites (its solve report: the six placements of its first two levels proved unroutable in every stage, and the second of the four of its third level routed at 10 sites on straps), ``tests/test_route.py`` reads that report, and ``tests/test_solver.py`` checks on ``tg_mux2`` the placement of the groups between empty columns and that an empty column never stands at an end or beside another.
     - covered
   * - S5. Metal2 of a cell comes within M2.b of a power via on a rail.
     - ``sedge_mux2_1`` routed at 9 sites with straps whose Via1s stood on tracks 1 and 7, in the central-cells block. Where a Metal4 stripe of the power grid crosses the rails, a via stack puts a Metal2 pad 0.29 um tall on the rail. The pad came 0.13 um from the end of the A0 strap, under the 0.21 um of M2.b. The block's detailed router logged no violation, and the cell's own checks see no rail via.
     - high
     - The router refuses any Metal2 of a cell closer than 0.355 um to a rail's centre: half the pad (the taller of the rail and a Via1 with its M2.c1 end caps) plus M2.b. Straps stand between tracks 2 and 6.
     - ``tests/test_route.py``: the clearance is 0.355 um, a Metal2 shape one grid step into it at either rail is refused and one at it is kept, strap options ending at 0.275 um are built and never drawn, and the bare pair now needs 5 sites. The routed check of ``signoff run`` on the block, which holds two multiplexers.
     - covered
   * - S6. The placements that the build tries follow Python's string hashing.
     - ``sedge_mux2_1``, whose equal-cost placements differ only in flips. The build excluded each failed placement and its mirror image as a set of two keys, whose order follows the process's string hashing, and the placement model's search follows the order of its exclusions. The first eight placements of the multiplexer came out in three different sequences under four hash seeds, so one run could route the cell at 10 sites where another run of the same sources took a different fifth placement.
     - high
     - The exclusions of a placement are listed in a fixed order (``exclusions`` of ``sedge.build``).
     - ``tests/test_solver.py`` takes the first eight placements of the multiplexer as the build does, in two processes with different hash seeds, and compares them.
     - covered
   * - S7. The routing model's positions defeat a branch and bound over its table, and the XOR's spread model is too large for it.
     - ``sedge_inv_1``, the first placement of the energy objective at 3 sites, plain stage: the router's own table of 182 variables and 1,539 constraints (the model's proto), searched by a probe branch and bound that fixed each net's literals in the cell's net order and then the anchor and the other numbers, one value at a time, narrowing every constraint to its bounds after each step. After 200,000 nodes its best solution cost 365.0e9 against the solver's 319.7e9, in units of 1e-12 fJ: the column's anchor (85 positions within the slack), the trunk ends and the pin centres are numbers, and the search went through their combinations under each choice of literals. The plan's count for ``sedge_xor2_1`` (7^6 track assignments) holds for trunks at fixed positions only. With the fix below, the XOR's plain model at 7 sites is proved infeasible in 4,325 nodes, but its spread model at 7 sites (5,111 variables, 1,746 choices) was not finished in 20,000 nodes, about 31 nodes a second, in a probe run, and the Metal2 model that routes it is larger again (9,415 variables).
     - high
     - The search branches on each net's choices only, and the positions of each complete choice are solved by an integer program over the same table (HiGHS through SciPy) and checked in whole numbers. That finishes ``sedge_inv_1`` in 2,843 nodes. A model of more than 500 variables, every model of the XOR among them, is proved by HiGHS as one integer program over the whole table instead (R21).
     - ``make test`` runs the enumerator on ``sedge_inv_1``, ``sedge_tie_1`` and ``sedge_xor2_1``, which confirms the XOR; ``tests/test_enumerate.py`` checks the integer program of a complete choice against every assignment counted out on a small model, with both signs of each weight. ``tests/enumerated.py``, which ``make test`` runs once the enumerator has ended, checks from the enumerator's records that the XOR is confirmed with its six models proved by HiGHS in the build's order.
     - covered
   * - S8. A trunk runs out to its pin past the shapes that it is held clear of.
     - The textbook AND4 of ``tests/cases/solver/and4`` (a NAND4 of 0.64 um NMOS and 0.84 um PMOS fingers and an output inverter of two 0.74 um and two 1.12 um fingers, area objective, no straps). The build stopped in its spacing check after the solve: ``pin_pad of A and bar of s3 are closer than their spacing rule near x = 1.825 um``. A trunk was held clear only of shapes within the span of its places and fixed Metal2 pads, while the pin's centre is a choice of the model; A's trunk ran out to a pin past that span, and the 0.21 um pad came 0.155 um from the bar of s3.
     - high
     - The span within which a trunk that may carry its net's pin is held clear of other nets' Metal1 covers every Metal2 track that the pin may take.
     - ``tests/test_route.py``: two inverters, with A's pin held on chosen Metal2 tracks beside the bars of Z, an ordinary net, route on one track and pass the spacing check, and are infeasible with the pad over Z's PMOS bar and with the trunk run into Z's NMOS bar (before the fix the model routed the pad over the bar and the spacing check refused it). The AND4 builds at 8 sites in the plain stage.
     - covered
   * - S9. A pin under its cell's own Metal2 strap has no access point in a block.
     - The central-cells block with ``sedge_mux2_1`` rebuilt in the flip-class change. At equal cost the multiplexer's A1 pin moved to the Via1 pad of its own A1 strap on track 2, under the strap's Metal2, and OpenROAD stopped global routing with ``DRT-0073 No access point for mux2_1_0/A1``. The layout before had its pin on the strap's other pad, also under the strap, where the pin's Metal1 island held a trunk long enough for another access point.
     - high
     - No pin stands on the Metal2 track of a strap of its cell.
     - ``tests/test_route.py``: no pin of ``sedge_xor2_1`` or ``sedge_mux2_1`` stands on the Metal2 track of a strap; the build of the landing before the fix, whose multiplexer had A1 under its strap, fails it. The routed check of ``signoff run`` on the block.
     - covered
   * - S10. A cluster solved for its internal nets alone leaves an external gate contact no room.
     - The buffer and output inverter of ``tests/cases/solver/buf_inv`` on two clusters, with n1 inside the buffer. Solved with its internal net n1 routed and its external nets left to the cell, the buffer's wiring left the gate contact of its input A no room.
     - high
     - A cluster type routes its external nets outward. Each takes a trunk even from a single place in the cluster, and its Metal1 there is not held to M1.d, so every strip and gate line of an external net keeps a way out past the internal wiring.
     - ``tests/test_clusters.py::test_a_buffer_and_an_inverter_route_on_clusters``.
     - covered
   * - S11. A cross-coupled pair's fixed wiring leaves its selects no way across it.
     - ``sedge_fa_1`` on nine clusters, each transmission-gate pair bare. The pair, solved alone with straps on p and b_n, joins B, b_n and p over the whole pair on tracks 2 to 6, and one track (7) stays free at its output strip. A select whose other terminals stand on the far side of the pair must reach that track from its gate contact on track 3 or 4, through the pair's own wiring, and cannot, so every placement of the cell's first levels was refuted in Metal1. The boundary count passes them, because it counts free tracks and not the way to them. With each external net run out to an outer strip, ``tests/cases/solver/tg_mux_clustered`` (a bare pair and the inverter of its select as two clusters) still did not route: the pair's solve took one select out to its left strip and the other to its right, and the select on the far side from the inverter was unroutable alone in each placement probed.
     - high
     - Each external net of a cluster type runs out to one of its outer strips (``reach_out`` of ``sedge.route.Router``), so the fixed wiring never walls a net in, and the nets at a single place that one other cluster holds together run out on one side (``together`` of ``sedge.cluster``), where the cell's placement keeps that cluster (``faces_of``). The full adder's lists fail for finding S13 and S12 instead.
     - ``tests/test_clusters.py``: every external net of the and-or case's two types reaches an outer strip, and the and-or stage's solve with A1 held one unit inside both outer strips has no solution (at the strips, it has); the pair's selects reach one outer strip with the group and opposite ones without it; the pair faces its select inverter on that side, and the first ten placements keep it there for either side while some placement without the face does not; ``tg_mux_clustered`` routes on its clusters and passes the spacing, area and cost checks.
     - covered
   * - S12. A cluster of a pair and its inverters costs minutes to solve.
     - A transmission-gate pair with the inverter of its select (6 devices) takes 7 to 8 minutes as a cluster type, its two placements of least estimate each proved unroutable at 6 sites and routed at 7 sites in Metal2 in 146 to 169 s. With its data inverters or its output inverter as well (8 to 10 devices), the propagate type stopped on its rounds after 25 minutes, and the sum and carry types had not finished. The budget's 3 minutes for the full adder and the plan's 4 minutes for the cells stage cannot both hold.
     - high
     - none agreed
     - the probe runs of the cluster change, named in the manual (section "The full adder on clusters")
     - open (``library:cell:sedge_fa_1``)
   * - S13. A cluster of one column is a wall at the cell's level.
     - The ten clusters of ``sedge_fa_1`` (three bare pairs, seven inverters), each external net run out to an outer strip. A one-column inverter's output bar joins its two strips over tracks 2 to 5, and its rail straps block tracks 1 and 2 and 6 and 7 at its other strip (read from the solved type's shapes), so no track passes the inverter for a net of another, and its gate contact stands on track 3 or 4 beside the bar, where only a trunk over the rail strip reaches it. On the first cell placement of the energy objective A, a_n, ci_n and p were each unroutable alone, and on the second A, ci_n and p. With the inverters' wiring left to the cell's level (a probe, not landed), a_n and p were unroutable alone on the first placement and A and p on the second, and the build refuted 20 placements in 22 minutes. With that probe and the pairs' selects run out on the side of their select inverters, which the placement keeps there, p alone was unroutable on each of the first two placements: it has five places from the propagate pair to the sum pair, and the energy estimate put the inverters of A and CO between them. That build refuted 20 placements in 21 minutes.
     - high
     - none agreed. Every inverter must share a cluster with the stage whose nets pass it, which makes the clusters of S12.
     - the probe runs of the change that runs external nets out, named in the manual (section "The full adder on clusters")
     - open (``library:cell:sedge_fa_1``)
   * - S14. A cluster's fixed wiring is refused where a trunk fills the space between two of its shapes of one net.
     - The bare transmission-gate pair of the ten-cluster probe of ``sedge_fa_1``, solved with Metal2 straps on b_n and p. The solve draws a strap's Via1 pad 0.015 um from the bar of a strip of the same net, with the net's trunk across both. At the cell's level the two shapes were fixed wiring with no choice to tell that the trunk joins them, and the router held them apart by M1.b, so each pair's wiring alone was infeasible at the cell's level.
     - high
     - Shapes of one net in the fixed wiring of one cluster are not held apart at the cell's level. Their distances are held with the cluster's anchors, as its own solve drew them.
     - ``tests/test_clusters.py::test_fixed_shapes_of_one_net_in_one_cluster_may_stand_closer_than_their_spacing``: a bar and a Via1 pad 0.015 um apart in the pair of ``tg_mux_clustered`` stand there when they are of one net and one cluster, have no routing when they are of two nets, and stand together or M1.b apart when the pad follows the select inverter's anchor. With the check of such pairs put back, the first case fails.
     - covered
   * - S15. Select arcs depend on the data pins' drivers.
     - ``sedge_mux2_1``, data pins on its transmission gates, held by cells: S tables up to 38 % fast.
     - high
     - A0 and A1 drive only inverter gates.
     - Bench ``mux2_select`` of ``signoff run``.
     - covered
