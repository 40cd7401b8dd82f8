sedge cell library
==================

The sedge library contains standard cells for the IHP SG13G2 PDK on a 3.36 um row of its own. Every cell is laid out by the sedge-forge synthesiser from its transistor schematic, which places and routes the devices with OR-Tools CP-SAT and draws the result with klayout.db. The GDS is written to ``build/gds/`` and the LEF to ``build/lef/``. The characteriser simulates the extracted layout of each cell in ngspice and writes the Liberty files, from which the Verilog models take their delays. The LEF, Liberty and Verilog views are committed in ``lef/``, ``lib/`` and ``verilog/``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Action
   * - ``make``
     - Installs the Python packages of ``requirements.txt`` where they are missing, then builds the GDS, LEF, Liberty and Verilog of every cell in ``build/`` and the merged ``sedge.lef``.
   * - ``make lib``, ``make verilog``
     - Extracts and characterises the cells and writes ``build/lib/``, or the Verilog models in ``build/verilog/``.
   * - ``make test``
     - Runs pytest, which reads the solved and drawn cells of ``build/`` and solves none of the library's cells again, and beside it the enumerator on the cells of ``ENUMERATED`` in the Makefile, whose records ``tests/enumerated.py`` then checks; then ``signoff run signoff/sedge.toml``.
   * - ``make bench``
     - The build benchmark: builds every cell again from scratch, one process at a time, and prints the table of the section "Build benchmark and CI stages". ``make bench-table`` prints the same table from the solve reports of ``build/solve`` without solving.
   * - ``make rules``
     - Regenerates ``tech/sg13g2_rules.json`` from the DRC deck of the installed PDK (``$PDK_ROOT``).
   * - ``python3 -m sedge build CELL``
     - Builds one cell and writes its GDS, its LEF, its solve report ``build/solve/CELL.json`` and its placement and routed shapes ``build/routed/CELL.json``, which the tests and the enumerator read. ``--out FOLDER`` builds into another folder, ``--cells FOLDER`` reads the sources from another folder.
   * - ``python3 -m sedge bench CELL ...``
     - The build benchmark of the listed cells; ``--compare`` solves the other objective as well, ``--reports FOLDER`` prints the table from a build's solve reports. Fails on an unknown cell, a failed build and a missing or garbled report.
   * - ``python3 -m sedge enumerate CELL ...``
     - Finds each cell's optimum again by exhaustive search, reads the one that the build solved from ``build/routed``, and prints every routing model with its method, nodes and time, and both optima with CONFIRMED or DIFFERENT; exits 1 where they differ or the search fails. ``--record FOLDER`` writes each cell's verdict and models as JSON.
   * - ``python3 -m sedge characterize CELL ...``
     - Simulates the extracted netlists in ``build/extracted/`` at every corner (or ``--corner NAME``) and writes ``build/char/CELL/CORNER.json``.

Row template
------------

The row is eight Metal1 tracks of 0.42 um. The VSS rail lies on track 0 and the VDD rail on track 8, each centred on a cell edge, and signal Metal1 uses tracks 1 to 7. Metal2 runs vertically at a pitch of 0.48 um, offset half a site from the cell origin, and is left free for block routing. The site ``sedge_core`` is 0.48 um by 3.36 um with SYMMETRY Y. It is a site of its own because the row does not abut the PDK's 3.78 um cells.

The NMOS diffusion row lies below the PMOS row. The 0.90 um gap between them holds two gate-contact tracks (3 and 4), and the rows still hold the PDK's 0.74 um NMOS and 1.12 um PMOS fingers. A gate contact may sit on either track, but two contacts never share a column because their poly pads would come closer than Gat.b.

The template is ``tech/row.toml``. Loading it checks every value against the rule table, and a value that breaks a rule stops the build. In the table below, lengths are in um, y is measured from the centre of the VSS rail, and the rule values are those of ``tech/sg13g2_rules.json``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 40 24

   * - Item
     - Value
     - Set by
     - Rule values
   * - row height
     - 3.36
     - eight tracks of 0.42
     - none
   * - track pitch
     - 0.42
     - chosen for the row
     - none
   * - site width
     - 0.48
     - the Metal2 pitch
     - M2.a 0.20, M2.b 0.21
   * - rail width
     - 0.27
     - M1.b from a Via1 pad on track 1, and kept under the wide-metal width of M1.e
     - M1.b 0.18, M1.e 0.22 above 0.30 wide
   * - wire width
     - 0.16
     - M1.a
     - M1.a 0.16
   * - pin pad
     - 0.29 by 0.21
     - V1.a + 2 V1.c1 across, V1.a + 2 V1.c high
     - V1.a 0.19, V1.c1 0.05, V1.c 0.01
   * - column pitch
     - 0.51
     - Gat.a + 2 Cnt.f + Cnt.a, so columns do not fall on the site grid
     - Gat.a 0.13, Cnt.f 0.11, Cnt.a 0.16
   * - gate length
     - 0.13
     - Gat.a
     - Gat.a 0.13
   * - gate-contact tracks
     - 3 and 4 (1.26, 1.68)
     - the two tracks between the diffusion rows
     - none
   * - NMOS row top
     - 1.02
     - M1.b from the NMOS contact strips to a pad on track 3, Cnt.e from a gate contact to Activ
     - M1.b 0.18, Cnt.e 0.14
   * - NMOS width, largest
     - 0.74
     - the PDK's finger, with Gat.c end caps kept Gat.b from those of the flipped row
     - Gat.c 0.18, Gat.b 0.18
   * - PMOS row bottom
     - 1.92
     - M1.b from a pad on track 4 to the PMOS contact strips, Cnt.e from a gate contact to Activ
     - M1.b 0.18, Cnt.e 0.14
   * - PMOS width, largest
     - 1.12
     - the PDK's finger, with Gat.c end caps kept Gat.b from those of the flipped row
     - Gat.c 0.18, Gat.b 0.18
   * - NWell edge
     - 1.47
     - NW.d from the NMOS row and NW.c over the PMOS row
     - NW.c 0.31, NW.d 0.31
   * - NWell top
     - 3.67
     - NW.c over the PMOS row, taken past the VDD rail so that the wells of flipped rows merge
     - NW.c 0.31
   * - pSD edge
     - 1.47
     - pSD.j from the NMOS gates and pSD.i over the PMOS gates
     - pSD.i 0.30, pSD.j 0.30
   * - pSD top
     - 3.36
     - pSD.c over the PMOS row, ending at the cell edge
     - pSD.c 0.18
   * - Metal2 pitch
     - 0.48
     - M2.a + M2.b
     - M2.a 0.20, M2.b 0.21
   * - Metal2 offset
     - 0.24
     - half a site
     - none
   * - tap distance
     - 36.0
     - half of it along the row, with a row height across, within LU.a and LU.b
     - LU.a 20, LU.b 20

Cells
-----

Each cell has two sources in ``cells/``. ``CELL.cdl`` is the schematic, with sg13_lv_nmos and sg13_lv_pmos devices and VDD and VSS as the last ports. ``CELL.toml`` states the function of every output as a Boolean expression (``Y = "!A"``), the direction of every port and the objective of the solve. ``sedge build`` stops when a stated function differs from the switch-level function of the schematic.

The switch-level evaluator gives every net the value 0, 1 or held for each input vector. It starts from the rails and the inputs and relaxes the conducting paths until nothing changes, so its cost grows with the number of devices: the 64-device, 39-net compressor case of ``tests/cases/logic/`` settles within 8 relaxation steps for every vector. A net that no conducting path reaches is held, which is normal for the inner node of a series stack. Where relaxation leaves gate-driving nets on a feedback loop held, as in ``sedge_tie_1``, whose outputs drive each other's keepers, those nets (at most 4) are tried at 0 and 1, and exactly one self-consistent assignment must remain. An output or a gate-driving net that is held or driven to both levels, several consistent assignments, or none, stop the build with the net and the input vector. A second check stops the build where a conducting path joins an input pin to an output pin in some input state.

``python3 -m sedge check CELL`` runs these two checks alone, without a solve, and exits with the failing net and input vector. The planted fault ``mux2_swapped_inputs`` of ``signoff/sedge.toml`` runs it, because ``sedge build`` refuses the patched schematic and a build that stops is no catch for sign-off.

Widths are the SIZE of the committed LEF, and areas are those widths times the 3.36 um row height. All gates are 0.13 um long, and device widths are in um.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 8 10 28

   * - Cell
     - Function
     - Drive
     - Sites
     - Area (um²)
     - Devices
   * - ``sedge_inv_1``
     - Y = !A
     - as ``sg13g2_inv_1``
     - 3
     - 4.8384
     - NMOS 0.74, PMOS 1.12
   * - ``sedge_buf_2``
     - X = A
     - as ``sg13g2_buf_2``
     - 5
     - 8.064
     - input stage NMOS 0.64 and PMOS 1.0, output stage two NMOS of 0.74 and two PMOS of 1.12
   * - ``sedge_tie_1``
     - HI = 1, LO = 0
     - HI from a 1.12 PMOS, LO from a 0.74 NMOS
     - 4
     - 6.4512
     - two output devices and two diode-connected keepers of 0.30 that hold HI and LO from power-up
   * - ``sedge_xor2_1``
     - X = A ^ B
     - as ``sg13g2_xor2_1``
     - 8
     - 12.9024
     - NOR stage NMOS 0.55 and PMOS 1.0, output pull-down three NMOS of 0.74, pull-up three PMOS of 1.12 with the NOR-gated device at VDD
   * - ``sedge_mux2_1``
     - X = S ? A1 : A0
     - output stage as ``sg13g2_mux2_1``
     - 10
     - 16.128
     - select and data inverters NMOS 0.55 and PMOS 0.84, two transmission gates of NMOS 0.55 and PMOS 0.84, output inverter NMOS 0.74 and PMOS 1.12
   * - ``sedge_tap_1``
     - none
     - none
     - 3
     - 4.8384
     - well and substrate ties only
   * - ``sedge_fill_1``
     - none
     - none
     - 1
     - 1.6128
     - rails, well and implant only

The areas of ``sedge_inv_1``, ``sedge_buf_2``, ``sedge_tie_1``, ``sedge_xor2_1``, ``sedge_mux2_1`` and ``sedge_fill_1`` equal their goals in ``signoff/sedge.limits.toml``.

``sedge_xor2_1`` has the static CMOS topology of ``sg13g2_xor2_1``, X = !(nor_ab | A & B), with the PDK cell's device widths. Its pull-up stack is ordered with the nor_ab device at VDD and the parallel A and B devices at X, so that both networks take the gate order B, A, nor_ab, B, A and the cell has five columns. In the PDK's order the PMOS network has no single chain of shared diffusion, and the cell needs six columns. Five columns fit in 7 sites, but the routing of the only five-column placement (and its mirror image) is proved infeasible at 7 sites in all three stages. At 8 sites it is proved infeasible without Metal2 and routes with one Metal2 strap, which joins the NMOS and PMOS parts of X because X and nor_ab each join an NMOS strip to a PMOS strip in different slots and the input trunks must cross them.

``sedge_mux2_1`` is a full-swing transmission-gate multiplexer whose data pins drive only gates. Inverters make a0_n from A0, a1_n from A1 and s_n from S, the transmission gate of a0_n (NMOS on s_n, PMOS on S) or that of a1_n (NMOS on S, PMOS on s_n) passes its input onto mux_n, and the output inverter drives X from mux_n. No input pin reaches a diffusion, so the charge that mux_n takes when S switches comes from the cell's own inverters, and the select tables hold whatever cell drives A0 and A1 (finding S15 of the design review).

The bench ``mux2_select`` of ``signoff run`` holds the cell to this. It times S to X at slews of 0.0186 and 0.0966 ns and loads of 1 and 23.4 fF, for both edges of S under both states of A0 and A1 that let S through, with the data pins held by stiff sources, by ``sedge_inv_1`` cells and by ``sedge_xor2_1`` cells that each feed one more XOR, as the group parities of the central-cells block do. ``benches/mux2_select.py post`` compares each of the 48 delays of a corner with the shipped Liberty of that corner, and the rows ``mux2_select_stiff``, ``mux2_select_inv`` and ``mux2_select_xor`` of ``signoff/sedge.toml`` bound the worst error of each holder, as a share of the arcs check's bar of 5 % or 2 ps, at 1. In the ``signoff sim`` run of the landing that made the data pins drive only gates, every delay lay within 0.26 % of its table at both corners, and the worst shares were 0.048 with inverters and 0.053 with XORs holding the pins, both at the slow corner. The stiff-source points repeat the characteriser's measurement in a deck of their own and agree with the tables within 0.02 ps.

The placement staggers the transmission gates. The PMOS of the a0_n gate stands alone on S, the NMOS of that gate shares the s_n line with the PMOS of the a1_n gate, and the NMOS of the a1_n gate stands alone on S, so that both rows run a0_n, mux_n and a1_n in one order. The columns hold the select inverter, the A0 inverter, those three, the A1 inverter and the output inverter, 7 columns at 10 sites. a0_n and a1_n each join an NMOS strip to a PMOS strip on a Metal2 strap, on tracks 3 and 6, the only nets and tracks on which ``CELL.toml`` allows straps (its comment gives the reason). In the build of the same landing the energy solve proved the six placements of its first two levels unroutable in every stage, tried the four staggered placements of its third level at 9 and 10 sites, and routed the second of them at 10 sites on straps (45 routing solves, 26.8 units of work, 514 s, 492 MB).

Every cell has Metal1 pins only. The pad of each signal pin covers a Metal2 track crossing where a Via1 lands legally. In the LEF the rails are USE POWER and USE GROUND with SHAPE ABUTMENT, all other Metal1, Via1 and Metal2 is OBS, the tap is CLASS CORE WELLTAP and the fill is CLASS CORE SPACER. ``sedge_xor2_1`` holds one Metal2 strap and ``sedge_mux2_1`` two, each of which takes its Metal2 track from block routing over the cell.

Taps
----

The logic cells contain no well or substrate ties. ``sedge_tap_1`` holds both, a substrate tie in its own pSD strapped to VSS and a well tie in the NWell strapped to VDD. OpenROAD's tapcell inserts it at a distance of 36 um, and loading the template checks that half of that distance along the row, with one row height across, is within LU.a and LU.b (20 um).

The tap is 3 sites wide. Its well tie sits in a hole of the PMOS-row implant, whose two sides and band along the VDD rail are each pSD.a (0.31 um) wide. A tap can therefore end a row and still leave a legal implant, and the band meets the implant of the flipped row above without a pSD neck. At two sites the well tie would come closer than pSD.d1 (0.03 um) to the sides of the hole. The implant of the substrate tie stops half of pSD.b short of the VSS edge, so the ties of flipped rows keep pSD.b between them.

Synthesiser
-----------

Placement assigns every device a column and an orientation in a CP-SAT model. A column holds at most one PMOS, in the upper diffusion row, and one NMOS, in the lower row, and the two share a column only when their gates are the same net. Devices in adjacent columns of a row share diffusion, so their touching terminals must be on one net, and a diffusion break is made by leaving a column empty in that row. A column empty in both rows is a break between two groups that share no diffusion, such as the select inverter, transmission gates and output inverters of ``tg_mux2``, the earlier schematic of the multiplexer kept as a case of the tests. It costs the same width as the break, so it stands only between two columns in use, never at an end of the cell and never next to another empty column. The model has three terms, solved in turn, each to a proved optimum with the ones before it fixed: the number of columns (empty ones included), the number of columns in use (the fewest gate lines, so that each PMOS shares its column with the NMOS of its gate where it can) and the energy estimate. The energy estimate is every diffusion region's energy at the least distance of the columns, a strip shared by two neighbours counted once, plus one column pitch of each signal net's Metal1 trunk for every column that the net spans, all with the net's weight (below). The ``area`` objective solves the columns, the gate lines and the estimate in that order; the ``energy`` objective solves the estimate first, with the columns bounded so that the width stays within the cell's bound, then the columns and the gate lines. Every step of ``tg_mux2`` is proved with up to 20 placements excluded, in both objectives (``tests/test_levels.py``). The first step of the 24-device transmission-gate full adder of ``tests/cases/solver/fa_tgate`` ends unproved at the placement limit of 20 units, a listed miss of the tests, and the library's full adder is to be solved on clusters (section "Clusters"). In probe runs of the area objective it ended unproved with the boundary count below, without it, without the mirror constraint and without both. Placements equal in all three terms are told apart by constraints, never by a term of the objective, because proving the least of a fine-grained order term means visiting every placement of equal cost. Devices that could swap places without changing the layout (same type, gate, terminals and size) take their columns in schematic order, so the solver need not rule out their permutations. A placement and its mirror image cost the same, so the device of least schematic rank (an interchangeable device taking the rank of the first of its kind) in the first column ranks no higher than the one in the last column. This keeps one placement of each mirror pair whose end columns hold devices of different rank; a single column and its flipped copy both stay, and the build's cuts exclude the second. The inverter thus has 8 placements where it had 12.

A device with no device of its own row in the column on either side, so that its neighbours stand across a diffusion break or at the cell edge, shares no strip, and its flip only exchanges the nets of its own two strips. The placement model keeps every flip, so its boundary count is taken at the flip that it lists, while the routing model of the placement offers both orders of each such unshared device under one literal. A class is a placement's columns with the flips of its shared devices, and the build's cut excludes the listed placement's class and the mirror image of that class, so a level's rounds count arrangements and not their flips. Listed flip by flip, the textbook AO21 of the tests gave each of its first five arrangements four times (its output inverter's two flips), and its build stopped on the rounds; listed by class it routes on its sixth placement. The first energy level of ``tg_mux2`` holds two classes where it held eight placements. Where a class is its own mirror image, as the inverter's single column is, one routing model would hold a layout and its mirror image, so the offered device of least rank keeps its listed flip; where the mirror moves that device to the column of an interchangeable one instead (``tests/cases/solver/split_inv``), the device may take its other order only where the order of that interchangeable device comes, in the mirror image, to the device's listed order. Either way every layout or its mirror image stays in the model, and a test checks that the optimum is the same with and without the rule.

Every signal net with terminals on both sides of the strip between two columns crosses that strip on a track of its own, since Metal2 runs only vertically. The placement model counts these nets at every such boundary and bounds the count by the tracks that the strip's NMOS and PMOS Metal1 leave free, so that a placement whose densest boundary needs more tracks than the row holds is never handed to the router. A net with a terminal on the strip itself is not counted, since its own Metal1 does not block it, and neither is a net whose gate lines stand in both columns, which a poly jumper may carry. The tracks that a strip blocks are the fewest over every contact choice that the router offers it, tested with the router's own spacing rule: one for a signal strip in either row, for a VSS strap one on an NMOS finger of 0.72 um or more and two below, for a VDD strap two on the library's PMOS fingers (0.84 to 1.12 um). A shared strip is drawn on the narrower of its two fingers, so each device carries the least figure of the fingers of its row that are no wider than its own, and the strip takes the larger of its two devices' figures. A gate contact is not counted at the boundary: it stands at its column, and in the spread stage a jog between the column and the strip lets a trunk change track there. The enumerator refuses the same placements by its own count.

Routing takes one placement at one width and solves its geometry in a second CP-SAT model. Every shape follows an anchor: a column centre, or a strip that two neighbouring columns share. Anchors are at least half a contacted pitch apart, and the model may spread them into the width that is left over. The choices of the model are these.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Choice
     - Range
   * - contacts of a strip
     - one up to as many as the narrower finger holds, signal strips packed from the gap side and rail straps from the rail side
   * - trunk of a net
     - one Metal1 trunk on tracks 1 to 7, or two trunks on different tracks joined by a link
   * - link of two trunks
     - the bar of a strip of the net, a vertical in a spread gap between two anchors (a jog), or a Metal2 strap where the cell's source allows it
   * - gate contact
     - on track 3 or 4, at the gate line or one contact shift to either side, with a drop to the trunk's track
   * - GatPoly jumper
     - along a run of neighbouring gate columns of one net, on a gap track, after which the run needs one gate contact. Any other net's jumper would cross the gate lines between its ends, and the router refuses it
   * - pin
     - a Via1 pad on a trunk of the port's net, centred on a Metal2 track that holds no strap of the cell
   * - order of an unshared device
     - its listed flip or the other, which exchanges the nets of its two strips

The strips of an unshared device are offered twice, once with each net, each copy held only in its own order, and exactly one contact choice stands on each strip whichever net it holds. A pin's Via1 landing under a Metal2 strap of the cell leaves the block's router no Metal2 to reach it by (in the central-cells block, OpenROAD stopped with DRT-0073 on A1 of the multiplexer as it was then drawn), so no pin stands on the Metal2 track of a strap. A terminal reaches its trunk by a vertical bar from its strip or a drop from its gate contact, so whether a track can pass over a diffusion row follows from the drawn strips of each finger. Over a one-contact NMOS signal strip track 1 is free, and over a one-contact PMOS signal strip tracks 6 and 7 are free. A second PMOS contact takes track 6, and a third takes track 7. Track 2 passes over a one-contact VSS strap only on an NMOS finger of 0.72 um or more, so the 0.55 um pull-downs of ``sedge_xor2_1`` block it. A VDD strap blocks tracks 6 and 7 on every PMOS finger.

Two shapes exclude each other, or force their anchors apart, only when they can come closer than the spacing rule of their layers (M1.b, Gat.b, Cnt.b, and Gat.d from GatPoly off its own device to other diffusion). The pairs are found among shapes near each other in x, so the model grows with the columns and tracks and not with the square of all shapes. A trunk is held clear of every shape within the reach of its places, its Metal2 pads and, for a trunk that may carry its net's pin, every Metal2 track that the pin may take, since the trunk runs out to the pin's pad. Shapes of one net that do not touch keep the same distance, because the PDK's deck checks notches too, unless they both cross the band of the trunk that joins them. The Metal1 of every net, its strips included, meets M1.d, with its area counted from a lower bound that leaves out every overlap. An inner node of a series stack, whose Metal1 is one strip, therefore holds two contacts. A Metal2 strap leaves its net two Metal1 islands, one on each trunk, and each island meets M1.d on its own by the same bound. Signal Metal1 keeps M1.b from the rails, and every layer keeps half of its spacing from the cell edges, so abutted cells meet the rules. After the solve, ``sedge build`` checks the spacing of every pair of drawn shapes of different nets and the M1.d area of every merged net, and the drawing closes each net's Metal1 by half of M1.b to fill the notch that a taller pad leaves beside a bar of its own net.

The routing model's objective is the switching energy of the cell, from ``sedge.weights``: for every signal net, its energy weight times the capacitance of its diffusion regions and of its wire. A diffusion region is counted with its area, gate edge and other perimeter, which grow with the distance of the anchors that a spread opens; a wire shape of Metal1, Metal2 or GatPoly (trunks, strips' bars, drops, links, straps, jumpers, gate stubs and the gate lines off the diffusion) as a strip of its drawn width along its run, less its end caps on the metals. Each weight times each coefficient is rounded once to a whole number of 1e-12 fJ per grid step or per grid step squared, so CP-SAT works on whole numbers, and the wire length in grid steps is added as a small term that settles nets of no weight (the tie cell's). The width is not a term: each routing model has a fixed width, and the search below chooses the width.

``sedge build`` solves each cell with the objective that ``CELL.toml`` names, and ``sedge build --compare`` solves the other one as well and reports both side by side; the drawing is the cell's own objective's either way. ``area`` is the objective of an area-driven synthesiser: the narrowest width at which a placement routes, then the capacitance of every signal net with one weight for all, VDD squared over two, in placement and in routing alike. No activity figure enters an area solve, so a cell whose activity cannot be evaluated (the bare transmission-gate pair of the tests, driven only where its two selects are complementary) is still solved. ``energy`` takes placements in the order of the energy estimate, with the width bounded by the cell's locked area goal (or the narrowest width plus one site where it has none), routes each at every width from its narrowest up to the bound, and keeps the least energy, then the narrower width. Every library cell states the energy objective. On the NAND of the tests at 4 sites the two objectives route one placement differently, and each solution is the least of its own objective by the evaluator.

The placements are taken level by level. A level is the placements whose first term is equal: one column count at one width for ``area``, one energy estimate over the widths up to the bound for ``energy``. The placements of a level are listed, in cost order and each excluded with its class and that class's mirror image, before any of them is routed, and a level that holds more than the rounds left is known before its routing starts. The plain and spread stages of every placement of the level run before any Metal2 model of it is built, so a strap is taken only where Metal1 and poly are proved infeasible on the whole level. The first placement that routes in a pass is joined by the rest of its placement cost, and the least routed cost of those is kept. If a level holds more placements than the rounds left and none of those that the rounds allow routes in Metal1, the build stops with the cell, the level and its count and builds no Metal2 model; it also stops where the rounds end inside the placement cost that routes first, because its least routed placement is then not known.

A placement is routed in three stages, each tried only when the one before is proved infeasible, because each multiplies the size of the model: trunks linked on their own strips only (plain), then also by jogs (spread), then also by Metal2 straps on the Metal2 tracks that ``[metal2]`` of ``CELL.toml`` lists (metal2). Its ``nets`` key, where given, names the only nets that may take a strap, which keeps the model small. A strap's Metal2 keeps 0.355 um from the centre of each rail, half the Metal2 pad of a power via on the rail plus M2.b, because a block's power grid drops a via stack onto the rails wherever a stripe crosses them; its Via1s therefore stand on tracks 2 to 6. A name that is not a signal net of the cell stops the build. Every placement listed is excluded with its class and the mirror image of that class, which routes the same because the Metal2 grid is symmetric in a whole-site cell, and placement is solved again for the next. A placement routed counts one round, whichever passes it goes through. With the area objective every width is tried with up to 20 placements before the next width, starting from the narrowest that the first placement's columns allow; with the energy objective up to 20 placements are tried in all. Both models run with one worker, a fixed seed and a deterministic-time limit, and the exclusions are listed in a fixed order, so a layout is the same on every machine and in every process. A solve that ends short of a proved optimum or proved infeasibility stops the build, as does a cell that no width up to two sites past the narrowest routes. The objective that the routing solver reports, and its energy part, must also equal the cost that ``sedge.cost`` computes from the drawn shapes with the objective's own weights (the diffusion regions from KLayout's polygon operations on the Activ and gate shapes), or the build stops, for every objective solved.

``sedge.activity`` gives every net its transition probability: the probability that it differs between two independent input vectors with each bit at 0.5. A net that the switch-level evaluator finds at 0 or 1 in every input state gets it exactly from the truth table, as 2 p (1 - p), where p is the share of states in which it is 1. A net that is held in some states, such as the inner node of a series stack, keeps the value that it last had. For such a net the changes are counted along a seeded sequence of 4096 input states, taken as a ring, so the held node of a two-input NAND comes out at 0.337 where its Markov chain gives 1/3. Cells of more than five inputs are refused, as are a floating output, a fight and a net that is held in every state. The weight of a net is its probability times VDD squared over two, at 1.2 V. ``python3 -m sedge activity CELL`` prints both, and the solve report records the probabilities. The objective weights every net's capacitance by it.

``sedge.capacitance`` reads the capacitance coefficients from the kit at the typical corner. Diffusion takes the junction parameters of the PSP cards ``sg13g2_lv_nmos_psp`` and ``sg13g2_lv_pmos_psp``, scaled by the corner section ``mos_tt``. With ``swjuncap = 3`` the model puts cjorbot on a region's area, cjorgat on its gate edge and cjorsti on the rest of its perimeter, each falling with reverse bias. A region's capacitance is its charge over a 1.2 V swing divided by the swing: for the NMOS 0.818 fF/um² of area, 0.0262 fF/um of gate edge and 0.0219 fF/um of other edge, for the PMOS 0.712, 0.0222 and 0.0297. Wire capacitance to substrate comes from the nominal variant of the kit's Magic extraction rules: Metal1 35.0 aF/um² and 39.6 aF/um of edge, GatPoly 87.4 and 44.5, Metal2 18.2 and 34.8. In the tests an NMOS drain of mostly area and a PMOS drain of mostly side wall, each swung 1.2 V in ngspice with its gate off, draw within 5 % of the charge that the coefficients give, and Magic's extraction of a drawn Metal1 and a drawn GatPoly wire comes within 2 %.

``net_capacitance`` of ``sedge.cost`` reads a routed cell's shapes. Each diffusion region between and beside the gates takes the net of its contacts, or, without a contact, the terminal that its device's other region leaves, and is counted with its area, perimeter and gate edge. Metal1, Metal2 and the GatPoly off the diffusion are wire. For every net of ``sedge_xor2_1`` the diffusion figure equals, within 1 % in the test, the one that the areas and perimeters of Magic's extraction of the drawn GDS give. The solve report records each net's capacitance by part and the weighted capacitance, the sum over nets of transition probability times capacitance, in fF; times VDD squared over two it is the switching energy of a random input change. These figures merge each net's shapes as an extraction does. The objective counts each wire shape on its own instead, so that its terms stay linear, and its weighted capacitance (the energy part of the objective over VDD squared over two) comes out lower: 0.444 against 0.503 fF for ``sedge_inv_1``, 2.098 against 2.366 fF for ``sedge_xor2_1`` in the build of the landing that added the energy objective. Contact and Via1 pads are not wire in the objective.

The build prints, and ``build/solve/CELL.json`` records, the width, the objective, the result of each objective solved (width, energy and weighted capacitance by the evaluator with the cell's energy weights, the objective's own value, placements tried, routing solves, work, and wall time split into building the models and solving them), the placements excluded, the model size (variables and constraints), the level, columns, listed flips, unshared devices, deterministic work and wall time of every placement that was routed and of each of its routing stages (with the order of each unshared device, listed or other, in the stage that routed) (each stage's wall time split into building its model and solving and extracting it; the placement's into the time in the solver and the rest), the stage that routed, each net's trunks and wire length, the wall time of the whole synthesis and the peak resident memory of the build's process. Wall time and memory depend on the machine; the model sizes and the work do not.

The solver settings of the synthesiser are these.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 14 14 36

   * - Sites
     - Stage
     - Variables
     - HiGHS nodes
     - Time (s)
     - Result
   * - 7
     - plain
     - 836
     - 0
     - 3.5
     - infeasible
   * - 7
     - spread
     - 5,111
     - 0
     - 21.2
     - infeasible
   * - 8
     - plain
     - 836
     - 0
     - 3.4
     - infeasible
   * - 8
     - spread
     - 5,111
     - 0
     - 27.9
     - infeasible
   * - 7
     - metal2
     - 9,239
     - 0
     - 52.9
     - infeasible
   * - 8
     - metal2
     - 9,415
     - 5,111
     - 166.5
     - cost 1,510,757,421,851, nothing cheaper

The times include building each model and CP-SAT's solve of it, and the XOR's enumeration took 275 s; HiGHS proves the infeasible models at its root node. The stage, the three cells with the synthesiser's own solves for the comparison, took 399 s against the plan's 5 minutes; ``make test`` runs it beside pytest, and ``.ci/run`` prints its time. Since the landing that solves each cell once a CI run, the enumerator compares with the solved cell of the build (``build/routed``) and solves no cell with the synthesiser, and ``tests/enumerated.py`` checks its records once it and pytest have ended: the inverter's one model by the branch within 5,000 nodes, and the XOR's six models by HiGHS in the build's order.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Value
   * - workers
     - 1
   * - seed
     - 1
   * - placement limit
     - 20 deterministic units
   * - routing limit
     - 60 deterministic units for each stage
   * - placements tried
     - area: 20 at each width; energy: 20
   * - widths tried
     - area: the narrowest that the columns allow, up to 2 sites more; energy: each placement's narrowest up to the locked area goal, or the narrowest plus one site
   * - routing objective
     - switching energy in 1e-12 fJ plus the wire length in 0.005 um grid steps

The router is the package ``sedge.route``, in one file for each step: ``geometry`` (the rule values in grid units, the shapes and the spacing test between two shapes), ``strips`` (diffusion, gate lines, the contact choices of each strip and the placement model's terms), ``options`` (the choices of the routing model: trunk arrangements, gate contacts, links, jogs, straps and jumpers), ``conflicts`` (the conflict table: every rule stated between choices, and the least Metal1 area of each net) and ``solve`` (the ``Router``, which builds one placement's model from the choice and conflict steps, solves it and extracts the drawn cell). The choice and conflict steps are two parts of the ``Router`` whose docstrings state what each reads and fills; the enumerator reads the built model and its options, segments and jogs, and the cell level of a cell on clusters builds both steps on a routing frame. The split into these files changed no solve report, LEF or GDS: in builds of every cell before and after it, each cell's solve report (wall times and memory aside), LEF and GDS were equal.

``sedge.draw`` writes the cell on the PDK's layers, with every coordinate computed from the template and the rule table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Layer
     - GDS number
   * - Activ
     - 1/0
   * - GatPoly
     - 5/0
   * - Cont
     - 6/0
   * - Metal1, pin, text
     - 8/0, 8/2, 8/25
   * - Via1
     - 19/0
   * - Metal2
     - 10/0
   * - pSD
     - 14/0
   * - NWell
     - 31/0
   * - prBoundary
     - 189/4

Clusters
~~~~~~~~

A cell whose ``CELL.toml`` has a ``[clusters]`` table is solved on clusters, in two levels. Each cluster type is first placed and routed alone. The cell is then placed with every cluster kept whole and routed for the nets that pass between clusters, with the clusters' wiring fixed. No cell of the library is solved this way yet (section "The full adder on clusters" below).

The table names each cluster with the list of its devices (``sum = ["MN2", "MP2", ...]``), and every device of the schematic must be in exactly one cluster. A table that is empty or not a table stops the build. So does a cluster that is not a list of device names, a name that is not a device of the schematic, a device named twice and a device in no cluster, and the message names the cluster or device. A net is internal when all its terminals lie in one cluster and it is not a port. Every other signal net is external.

Two clusters are of one type when their devices, in schematic order, have the same kinds, widths and lengths and the same nets, each net named by its order of first use and marked internal alike. A type takes the name of its first cluster and is solved once, in a spawned process of its own with one CP-SAT worker. Up to as many types as the machine has cores are solved at once.

A type is placed and routed by the synthesis above as a cell whose only ports are the rails, with the cell's objective and weights. Its external nets are routed outward. Each takes a trunk even where the cluster holds it at a single place, and its Metal1 in the cluster is not held to M1.d, so that every strip and gate line of an external net keeps a way out past the internal wiring. Without the outward trunks, the buffer of the buffer-and-inverter case of the tests, solved for its internal net alone, left no room for the gate contact of its input (finding S10 of the design review). A type may take a Metal2 strap on the nets of the cell's ``[metal2]`` list that it holds, on the tracks of that list.

Each external net of a type runs out to one of the type's two outer strips, the strips beyond its first and last columns: one of its trunks reaches the centre of the outer strip on the left or on the right, and no trunk of the type reaches past those centres. The wiring of a net that the cluster holds at more than one place stays fixed at the cell's level, so a trunk of such a net that holds no terminal on the outer strip stops short of the strip's centre by half the sum of M1.b and the wire width (0.17 um). Where two clusters share that strip at the cell's level, their trunks on one track therefore stand apart. The side is the one that the type's solve finds cheapest, and the cell's level does not choose it: a cell that needs an external net on the other side of a cluster must take it past the cluster on a free track. One rule ties the sides. Where some cluster of the type shares two or more nets with one other cluster, those of them that it holds at a single place each run out on one side, either one; the select inverter of a transmission-gate pair, which holds both selects, thus faces the side where the pair lets both out. Before these rules, the bare transmission-gate pair of the full adder's probes joined its data and output nets over the whole pair and left its selects no way out, and with the first rule alone the pair of ``tests/cases/solver/tg_mux_clustered`` took its selects to opposite sides, so that the one away from the select inverter could not reach it (finding S11).

The solution of a type fixes the wiring of every internal net, and of every external net that the cluster holds at more than one place (strips of a row or gate columns). The fixed wiring of such an external net is a piece, which the cell's trunks join. An external net at a single place of a cluster is left to the cell's level. A device with fixed wiring on one of its strips is held, and keeps its flip in the cluster. The solution also records the intervals of each track that the fixed wiring leaves free for a trunk of another net, and at each inner column boundary the count of tracks that the fixed wiring and the rail straps there leave free, at the straps' best contact choice.

The cell is placed by the placement model above with each cluster kept whole. Each cluster has a start column and an orientation, its devices stand at the columns of its solution read from either end, and its held devices keep their flips, inverted where the cluster is read from its last column. Clusters do not overlap, and neighbours in a row from two clusters share a strip only on a rail. The constraint that puts interchangeable devices in schematic order is left out, since the clusters fix their columns. The boundary count leaves out internal nets, and at a boundary inside a cluster it bounds the external nets that cross there by the cluster's free-track count instead of the tracks that the strips block. A net that the cluster joins is not counted there, because it crosses on the cluster's own wiring. A placement that needs more tracks inside a cluster than its wiring leaves is therefore refused before any routing model is built.

Where another cluster holds two or more of a cluster's nets that the cluster holds at a single place each, and the cluster's solve ran them all out on one side, the placement keeps the other cluster on that side: left of it where the cluster stands as solved and the side is its left, right of it where the cluster is turned, and the other way round for the right side (``faces_of`` of ``sedge.cluster``). This narrows the placement model: the routing model would reach such a net from the other side only by a trunk that turns back past the cluster, which is not one of its choices. A cluster of one column faces nothing, since its orientation in a placement comes from its held devices and not from the model's orientation literal. The transmission-gate multiplexer of the tests, a pair and its select inverter on two clusters, routes on its first placement with this rule and on its second without it.

The cell is routed by the trunk-and-drop router above with a routing frame. The frame holds the anchors of each cluster at the distances of its solution, sets its fixed wiring as obstacles that follow those anchors, and leaves only the external nets as choices. A cell trunk joins a piece at one end of one of the piece's trunks, on that track or by a Metal1 drop, and it reaches the other strips and gate columns of its net as in a single cell. The Metal1 of the pieces counts toward the M1.d bound of their nets. A cell trunk that joins a piece on the piece's own track may run along the piece's trunk, so where it joins that way the bound counts that trunk of the piece out. The objective counts the fixed wiring with the cell's own. The fixed wiring of one cluster is not checked against itself for spacing between shapes of one net: its solve drew such shapes closer than M1.b only within one choice or where a trunk of the net fills the space between them, as at the Via1 pad of a strap beside a strip's bar, and the distances of its anchors are held (finding S14). Shapes of two clusters, or of two nets, are checked as any others. At this level the trunks of a net are linked only by jogs in the spread stage, and no GatPoly jumper is offered. There is no Metal2 stage, because every strap is drawn by its cluster. A device is offered in both orders only where it has no fixed wiring on a strip and its cluster is not offered in both orientations (below).

A cluster with no device of another cluster in the column on either side (a break or the cell edge), whose solved anchors stand at the same distances read from either end, is offered in both orientations in the routing model under one literal (finding R27). Its diffusion, gate lines, fixed wiring, strips, gate columns and pieces are built for each orientation, and each stands only under its value of the literal. The cut that refutes a placement also excludes each placement that turns a nonempty set of these clusters, each with its class and mirror image, so a round counts an order of clusters and not its orientations. The placement model still takes the estimate and the boundary count at the orientation that it lists. A cluster of one column takes its orientation in a placement from the flips of its held devices.

The full adder on clusters
^^^^^^^^^^^^^^^^^^^^^^^^^^

``cells/sedge_fa_1.cdl`` is the transmission-gate full adder: p = A ? b_n : B is A ^ B, s_n = p ? CI : ci_n and co_n = p ? ci_n : a_n, and S and CO are driven from s_n and co_n by inverters of NMOS 0.74 and PMOS 1.12 um like the output stage of the PDK's _1 cells. Every other device is NMOS 0.55 and PMOS 0.84 um. Each cross-coupled pair has the inverter of its select beside it, so the sum and the carry pair each have an inverter of p of their own (ps_n, pc_n), 26 devices in all. ``CELL.toml`` lists three clusters: the propagate pair with the inverters of A and B, the sum pair with the inverters of CI and p and the S inverter, and the carry pair with its inverter of p and the CO inverter. The cell is not in the library yet (``library:cell:sedge_fa_1``), because no cluster list tried so far builds within the CI budget, or at all. The probe runs of the change that added the clusters and of the change that runs external nets out, outside CI and on the machine of the budget, gave the following; the first five rows are from the code before the second change.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Clusters
     - Result
   * - six stages of the 24-device schematic (three input inverters, the propagate pair with the p inverter, the sum and carry pairs with their output inverters), internal nets alone routed in a cluster
     - placed at 17 to 19 columns, 25 to 30 s a placement; every Metal1 model of the first levels infeasible at presolve, and with Metal2 on the data nets the cell's 22-site model had 204,789 variables and 3.76 million constraints, took 99 s to build, 1.96 GB, and was infeasible
   * - nine stages of the 24-device schematic (each pair bare, each inverter alone)
     - the pair type routed with two straps in 78 s at 4 sites; at the cell's level no select of a pair could reach the one track that the pair's fixed wiring leaves across it, and every placement of the first levels was refuted in Metal1
   * - seven stages of the 26-device schematic (each pair with the inverter of its select)
     - the three pair types routed with three straps each at 7 sites, the Metal2 solves taking 146 to 169 s and each type 7 to 8 min; at the cell's level the external nets A, B, a_n, ci_n, p and s_n were each unroutable alone on the first placement, blocked by the pieces' trunks
   * - the three stages of ``CELL.toml``
     - after 25 min the propagate type (8 devices) stopped on its rounds, 19 placements unroutable and the next level larger than the one round left; the sum and carry types had not finished
   * - the propagate type of ``CELL.toml`` alone, straps also allowed on b_n (a probe of the change that runs external nets out, with the code before it)
     - routed at 8 sites in Metal2 on its first placement, 5 columns, in 708 s; one inner boundary with no free track (free counts 2, 0, 1, 1)
   * - the three stages of ``CELL.toml``, straps also allowed on b_n, external nets run out to an outer strip
     - after 30 min the sum type stopped on its rounds (a level of at least 3 placements with 2 rounds left, none routed in Metal1); the propagate and carry types had not finished
   * - ten stages of the 26-device schematic (each pair bare, each inverter alone), straps allowed on every signal net but S and CO, external nets run out
     - the pair type routed in 30 s at 4 sites in Metal2 with straps on b_n and p, the inverters in under a second; at the cell's level each pair's fixed wiring alone was infeasible until the fix of finding S14, and after it A, a_n, ci_n and p were each unroutable alone on the first placement: a one-column inverter lets no other net past it (finding S13)
   * - the same ten stages with the inverters' wiring left to the cell's level (not landed)
     - 20 placements refuted in 22 minutes; a_n and p unroutable alone on the first placement, A and p on the second
   * - the same, with the selects of each pair run out on one side and the pair facing its select inverter there
     - the pair type routed in 29 s at 4 sites in Metal2 (two free tracks at its inner boundary); p, with five places from the propagate pair to the sum pair, the only net unroutable alone on each of the first two placements, where the inverters of A and CO stood between them; the build refuted 20 placements in 21 minutes

The solve report of a cell on clusters has a ``levels`` entry. The rest of the report, its rounds and placements tried included, is that of the cell's level.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Key
     - Contents
   * - ``clusters``
     - the type, devices and internal nets of each cluster
   * - ``types``
     - for each type, its columns, sites, placements tried and their rounds, routing stage, placement and routing work, routing solves, wall time of placement and routing (split into building and solving the models), peak memory of its process, the free intervals of each track in um from the cluster's origin (``free_um``) and the free-track count at each inner column boundary (``capacity``)
   * - ``first_level_wall_s``, ``second_level_wall_s``
     - wall time of the type solves, and of the placement and routing of the cell
   * - ``densest_boundary``
     - the boundary with the fewest tracks to spare (then the most nets), with its count of crossing nets and its free tracks
   * - ``boundaries``
     - every column boundary of the cell, with the external nets that cross it and the tracks free there

Enumerator
~~~~~~~~~~

``sedge.enumerate`` finds a cell's optimum again without CP-SAT's search, as a check of the synthesiser. It lists every legal placement by its own backtracking over the devices of each row, under the placement model's rules (the mirror constraint and the boundary count included, the latter by its own count of each boundary), and computes each one's placement cost; tests compare the list with the placements that the placement model yields one exclusion at a time, for ``sedge_inv_1`` (8) and a pair of inverters, the boundary count with the model's on sampled placements of the AO21 of the tests, and the cost with the model's objective. It walks the placements as the build does: widths, then levels in cost order, listing the first placement of each class and leaving out a placement whose class, or its mirror image, it has taken, and within a level the Metal1-and-poly stages of every placement before any Metal2 model, within the build's rounds; it keeps the least routed cost of the first placement cost that routes. It therefore proves the condition on which the build takes a strap as well as the optimum. The result is CONFIRMED where it equals the build's in objective, energy, width and routing stage, and DIFFERENT otherwise, so a build that took a strap while a placement of its level routes in Metal1 and poly is reported DIFFERENT.

Each routing model is the table of variables and constraints that the router builds, read from the model's proto, and is proved by one of two methods, chosen by its size. A model of at most 500 variables is searched by the branch over its choices: the order of each unshared device, then each net's trunk arrangement and tracks, strip and gate-contact options, pin and jogs, in the cell's net order, true before false, with every constraint's bounds narrowed after each step, and a node dropped at a conflict or where the least cost that the bounds allow, each exactly-one group at its cheapest open literal, reaches the best complete solution. The positions that a complete choice leaves open (anchors, trunk ends, jog and pin positions, and the literals that only follow them) are solved by an integer program over the same table with HiGHS, through SciPy's binding, and a second program then asks, with the exact bound below, for a solution one unit cheaper; where HiGHS finds one it is taken and the question asked again, until HiGHS proves that none exists. The branch stops with a failure past 5,000 nodes on one model, and never hands a model on to the other method. A model of more than 500 variables is solved by CP-SAT as the build solves it, and HiGHS proves CP-SAT's answer as one integer program over the whole table: a model that CP-SAT finds infeasible must be proved infeasible, and where CP-SAT's solution costs C, that solution must meet every constraint of the table in whole numbers and have the evaluator's cost C, and the table with the objective at most C - 1 must be proved infeasible. HiGHS runs single-threaded, with no gap and no time limit, and fails past 20,000 branch-and-bound nodes on one program. A solution that HiGHS finds where CP-SAT found none, or one cheaper than C, is reported DIFFERENT.

The objective's coefficients reach about 1.5e12, and one unit of such a row lies far inside HiGHS's tolerances: with the bound C - 1 written as one row, HiGHS took solutions of cost C and more as meeting it on 38 of 40 small tables with coefficients of that size (a probe run), and a test holds one of them. The bound is therefore written exactly. The objective's coefficients are split into digits of base 4096, each digit position gets a row of its own with a slack digit and a whole carry to the next, and the rows sum to the objective plus a slack of at least zero equal to C - 1. Every such row has whole coefficients of at most 4096, so a whole point that breaks one breaks it by at least 1/4096 of its largest coefficient, over 2,000 times HiGHS's feasibility tolerance of 1e-7, and no whole point of cost C or more meets them all. The objective is also given as the one row, which the digit rows imply in whole numbers, so that HiGHS's bound propagation sees the bound whole; it removes no solution, since its tolerance can only let more through. On the XOR's 8-site Metal2 model the digit rows alone took HiGHS 715 s and both together 110 s (probe runs, with other runs beside them). Every solution that HiGHS gives is rounded and checked against the table and the bound in whole numbers, and one that fails is a failure, not a result.

The report prints, for every routing model in the build's order, the placement, the width, the stage, the method, the variables, the nodes (the branch's or HiGHS's), the wall time and the cost, or infeasible, and then the totals. The enumerator shares no code with the CP-SAT model beyond the schematic reader, the router's table and the cost evaluator. It therefore confirms the search within the router's model, and not the model: a legal layout that the model cannot express is missed by both (finding R24), and the kit's DRC and LVS of every drawn cell check the model's geometry instead. The placements are enumerated exhaustively for every cell. The small cells' routing models are proved by the project's own branch over choices, and every routing model of ``sedge_xor2_1`` (836 to 9,415 variables) by HiGHS's branch and cut, not by the project's own branch.

Since the flip classes, ``sedge_inv_1`` is one routing model, with MP0 in both orders, which the branch over choices proved in 3,609 nodes (72 s beside pytest) in the clean-clone run of ``.ci/run`` of commit 7b1a22b; ``sedge_tie_1`` (1,116 nodes) and ``sedge_xor2_1`` have no unshared device and were confirmed as before, the XOR's 8-site Metal2 model (10,535 variables since the two router fixes of that landing) in 1,335 HiGHS nodes and 304 s. In the clean-clone run of ``.ci/run`` for the landing that added HiGHS's proofs, with the enumerator beside pytest, ``sedge_inv_1`` was confirmed by the branch over choices in 2,843 and 841 nodes on the two placements of its first placement cost (32 s), and ``sedge_tie_1`` in 1,116 nodes over the four placements of its least level (14 s). ``sedge_xor2_1`` was confirmed on its one placement of least energy estimate, every model by HiGHS:

Build benchmark and CI stages
-----------------------------

``python3 -m sedge bench CELL ...`` (``make bench`` for every cell) builds each listed cell from scratch into a folder of its own, by ``python3 -m sedge build`` in a process of its own, one cell at a time. For each cell it prints the objective, width and routing stage, the placements tried, the routing models built, the deterministic work of placement and of routing, the wall time to build the models and to solve them, the wall time of the whole synthesis (placement and routing; drawing, the checks and the LEF are not in it), the wall time of the whole process, and the process's peak resident memory as its parent measures it; then the totals. ``--compare`` has every build solve the other objective as well, with a row for each. ``--reports FOLDER`` prints the table from a build's solve reports and solves nothing. CI prints that table after its cells stage, so its wall times are those of the parallel build and its peak memory is what each build process recorded of itself. The bench fails on an unknown cell, a build that fails and a missing or garbled solve report.

The targets on the project's 8-core machine are ``sedge_xor2_1`` under 40 s of wall time on one core, no build above 2 GB resident, and the cells stage of CI under 4 minutes; the pytest stage is to stay under 4 minutes. The bench prints the first two with their figures and "met" or "missed". A missed target does not fail it, and no limit of the solver is raised to meet one.

The table below is from ``make bench`` of the landing that added the benchmark, run on the project's 8-core machine beside one other build process (the same cells built by the code before the landing, for the comparison below). A build of every cell by the landing's code and one by the code before it gave equal solve reports (wall times and memory aside), LEFs and GDS.

.. list-table::
   :header-rows: 1

   * - cell
     - sites, stage
     - placements
     - routing models
     - work (place + route)
     - build s
     - solve s
     - wall s
     - process s
     - peak MB
   * - sedge_inv_1
     - 3, plain
     - 2
     - 2
     - 0.0000 + 0.0109
     - 0.2
     - 0.1
     - 0.3
     - 3.0
     - 205
   * - sedge_buf_2
     - 5, plain
     - 1
     - 1
     - 0.0003 + 0.1375
     - 0.4
     - 1.3
     - 1.7
     - 4.5
     - 214
   * - sedge_tie_1
     - 4, plain
     - 4
     - 4
     - 0.0006 + 0.0041
     - 0.6
     - 0.4
     - 1.0
     - 3.6
     - 209
   * - sedge_tap_1
     - 3
     - -
     - -
     - -
     - -
     - -
     - -
     - 2.5
     - 196
   * - sedge_fill_1
     - 1
     - -
     - -
     - -
     - -
     - -
     - -
     - 2.5
     - 195
   * - sedge_xor2_1
     - 8, metal2
     - 1
     - 6
     - 0.0858 + 3.0782
     - 14.1
     - 58.1
     - 72.2
     - 76.6
     - 382
   * - sedge_mux2_1
     - 10, metal2
     - 8
     - 48
     - 1.5097 + 13.9132
     - 135.5
     - 307.1
     - 442.9
     - 448.5
     - 561
   * - total
     - -
     - 16
     - 61
     - 1.5964 + 17.1439
     - 150.8
     - 367.0
     - 518.1
     - 541.2
     - 561 (most)

The XOR missed its target of 40 s: 58 of its 72 s are CP-SAT's solves of its six routing models (3.08 units of work), and 14 s building them. The multiplexer's 48 routing models took 307 s to solve and 136 s to build, and the cells stage of CI, which ends with the multiplexer's build, missed its target of 4 minutes (figures below). The code before the landing, built beside it, took 73.5 s for the XOR and 470.1 s for the multiplexer (611 MB), with the same work.

The flip classes (section "Synthesiser") changed the rows below. Both columns are ``make bench`` runs on the project's 8-core machine, the code before the landing that added them (commit 72d154d) and its own code side by side. The other cells' placements, models and work are unchanged, and every cell kept its width and stage.

.. list-table::
   :header-rows: 1

   * - cell
     - placements
     - routing models
     - work (place + route)
     - build s + solve s
     - peak MB
   * - sedge_inv_1, before
     - 2
     - 2
     - 0.0000 + 0.0109
     - 0.1 + 0.1
     - 206
   * - sedge_inv_1, after
     - 1
     - 1
     - 0.0000 + 0.0143
     - 0.2 + 0.1
     - 207
   * - sedge_buf_2, before
     - 1
     - 1
     - 0.0003 + 0.1375
     - 0.2 + 0.8
     - 214
   * - sedge_buf_2, after
     - 1
     - 1
     - 0.0003 + 0.0410
     - 0.5 + 0.8
     - 213
   * - sedge_xor2_1, before
     - 1
     - 6
     - 0.0858 + 3.0782
     - 8.8 + 39.9
     - 384
   * - sedge_xor2_1, after
     - 1
     - 6
     - 0.0858 + 3.1130
     - 9.6 + 37.1
     - 397
   * - sedge_mux2_1, before
     - 8
     - 48
     - 1.5097 + 13.9132
     - 103.2 + 212.1
     - 563
   * - sedge_mux2_1, after
     - 2
     - 12
     - 0.3702 + 7.0911
     - 37.0 + 127.4
     - 511

The inverter's one routing model holds both orders of MP0 (182 variables before, 270 after). The buffer's and the XOR's models grew with the two router fixes of the same landing, the trunk held clear over every Metal2 track of its pin and no pin on a strap's track: the XOR's 8-site Metal2 model from 9,415 to 10,535 variables, and its weighted capacitance from 2.0983 to 2.1042 fF, since its pins A and X had stood on a strap's track. The XOR missed its 40 s again (46.6 s).

CI builds the cells with one ``python3 -m sedge build`` process a cell, up to the number of cores (``make -j``), so each cell is solved once a run. The tests read the solved and drawn cells, their solve reports and the extracted netlists from ``build/`` (``make test`` depends on the build), and fail with the missing file named where one is absent; the tests that exercise the build itself use the small cells and the cases of ``tests/cases/``. The enumerator compares with the build's solved cell, and runs beside pytest in one process a cell. pytest runs in six processes, each with a temporary folder of its own under ``build/pytest``: ``tests/grouping.py`` deals the tests to the groups by their expected seconds (the mark ``seconds`` on each test that takes long), greatest first, each to the group with the least so far, so that every test runs in exactly one group.

The stage times of ``.ci/run`` on a clean clone, on the project's 8-core machine, before this arrangement (the run of commit afeaf60, which built the cells one after another, built every cell again inside pytest and solved the XOR a third time for its enumeration test) and after it (the run of commit 2db74f2):

.. list-table::
   :header-rows: 1

   * - stage
     - s, before (afeaf60)
     - s, after (2db74f2)
   * - install
     - 3
     - 3
   * - cells
     - 468
     - 401
   * - bench
     - -
     - 3
   * - lib
     - 173
     - 202
   * - verilog
     - 3
     - 3
   * - block
     - 62
     - 69
   * - test
     - 1,558
     - 467
   * - within test: pytest
     - 1,512
     - 182
   * - within test: enumerate, beside pytest
     - 386
     - 414
   * - within test: signoff
     - 46
     - 48
   * - whole run
     - 2,267
     - 1,148

In the clean-clone run of commit 7b1a22b, with the flip classes, the cells stage took 189 s (the multiplexer's two classes in place of eight placements), lib 193 s, block 61 s and test 520 s, of which pytest took 227 s and the enumerator 476 s beside it (the XOR's six models 471 s) and signoff 41 s; the stages added up to 972 s.

The pytest stage met its target of 4 minutes, with its six groups at 143 to 180 s. The cells stage missed its target of 4 minutes at 401 s: it ends with the multiplexer's build (390.5 s of synthesis in that run's table), while the other six cells were built within the XOR's 55 s. The XOR missed its 40 s in that build (54.6 s). The enumerator's three cells ran one after another in that run, and the XOR's enumeration took 337 s of the stage's 414 s beside pytest's six groups; since then ``make test`` runs one enumerator process a cell, and in a local ``make test`` of the landing (with the build already made) the enumerator stage took 309 s, the XOR's 305 s of it, beside pytest's 172 s.

Timing and power views
----------------------

``signoff extract`` writes the extracted netlist of each cell with its wiring capacitance, and ``sedge.characterize`` simulates that netlist in ngspice with the PDK's PSP models. Each corner of ``signoff/sedge.limits.toml`` gives one Liberty file, ``lib/sedge_CORNER.lib``.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 44

   * - Corner
     - MOS models
     - VDD (V)
     - T (C)
     - Use
   * - ``typ_1p20V_25C``
     - ``mos_tt``
     - 1.2
     - 25
     - typical, and the source of the Verilog delays
   * - ``slow_1p08V_125C``
     - ``mos_ss``
     - 1.08
     - 125
     - slow

The thresholds are those of the PDK's Liberty. Delay is measured between the 50 % crossings of input and output, and slew from 20 % to 80 %. The input is a straight ramp whose 20 % to 80 % time is the table's slew, so the whole ramp takes the slew divided by 0.6. The largest time step is 5 ps.

Every table starts from the PDK's index. The slews are 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns. The loads are 1 fF and then 7.8, 13, 21.6, 36, 60 and 100 % of the output's ``max_capacitance``, which ``[liberty]`` of ``CELL.toml`` states as 0.3 pF per unit of drive, as the PDK does. After the 7 by 7 sweep, a midpoint is added to an interval of either index where a parabola through three neighbouring delays departs from the straight line by more than 2 % and 2 ps, at most two per index. In the committed tables every arc gained two slews, and up to two loads at the small-load end, where the delay bends most at slow input slews.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Liberty item
     - Method
   * - arcs
     - Every input to every output whose function depends on it. The side states that let the input through are found from the stated function. Each is probed at the two ends of the table (first slew and load, last slew and load), and only the slowest is tabulated. Where the slowest differs between the two probes, both are tabulated and each point takes the larger delay. For a unate input the timing group has no ``when``, so its tables hold the slowest allowed state. A non-unate input gets one group for each side state, with that state as ``when``.
   * - timing sense
     - From the stated function: positive or negative unate where every side state agrees, otherwise non-unate.
   * - pin capacitance
     - Charge that the input source delivers over a whole window, once the cell has settled, divided by VDD, for a rising and a falling input. The largest over every state of the other inputs is kept, at a slew of 0.174 ns and the second load. ``build/char/CELL/CORNER.json`` records each state's figures beside it. Where an input passes a transmission gate, the charge includes the node beyond the open gate, loaded as the cell loads it.
   * - internal power
     - Energy from VDD in the window of one input edge, less the leakage of that time. The load's C V² comes off only on a rising output, the one edge on which VDD charges it. When several outputs switch in one event, the rest is divided among them.
   * - leakage
     - Power from VDD and from every input source in each input state, at the operating point. An input held high supplies the gate current of the cell, so that current counts too. ``cell_leakage_power`` is the mean of the states.

Each window lasts the input ramp and then 1 ns plus 12 ns times the share of ``max_capacitance`` loaded. Every output must end each window, and the operating point of every input state, within 0.5 % of VDD of the level that the stated function gives, or the characterisation of that cell stops with the output, the level and the input state. A simulation error or a measurement that does not resolve also stops it. One ngspice process runs each arc's sweep with one thread in its own folder under ``build/char/``, and the processes run in parallel up to the core count. The characteriser prints the number of transients that each cell and corner needed.

Tie, tap and fill cells have no timing. The tie cell has its outputs' functions and its leakage. The tap and fill cells have their area and supply pins and are ``dont_touch`` and ``dont_use``, and the fill is ``is_filler_cell``.

The Verilog models in ``verilog/`` hold the stated function and a ``specify`` block. Each path delay is the typical table's value at a slew of 0.0966 ns and a load of 7.8 % of ``max_capacitance`` (0.0234 pF for ``sedge_inv_1``), which are points of every table. The models have no supply ports, like the PDK's.

The figures below are read from the committed ``lib/sedge_typ_1p20V_25C.lib``, written by ``make lib`` in the landing that added the energy objective, which redrew every cell, and for ``sedge_mux2_1`` in the landing that made its data pins drive only gates, beside the PDK's ``sg13g2_stdcell_typ_1p20V_25C.lib``, at a slew of 0.0966 ns and a load of 23.4 fF (inverter and XOR) or 46.8 fF (buffer). Energies are the internal power of the rising and the falling output. The XOR rows are the arcs from A, under each state of B. The multiplexer rows are the arc from A0 and the arcs from S under the two states of A0 and A1 that let S through, with the input capacitance of A0 or S.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 12 20 18

   * - Cell, arc
     - Rise, fall delay (ps)
     - Rise, fall slew (ps)
     - Input (fF)
     - Energy rise, fall (fJ)
     - Leakage (pW)
   * - ``sedge_inv_1``
     - 114.7, 102.4
     - 101.0, 76.1
     - 3.05
     - 3.70, -0.55
     - 58.0
   * - ``sg13g2_inv_1``
     - 127.4, 117.8
     - 110.2, 88.9
     - 2.87
     - 1.71, 1.75
     - 63.0
   * - ``sedge_buf_2``
     - 146.4, 140.7
     - 101.3, 78.9
     - 2.93
     - 6.20, 10.62
     - 166.8
   * - ``sg13g2_buf_2``
     - 164.7, 160.1
     - 104.5, 82.6
     - 2.62
     - 10.18, 10.05
     - 181.5
   * - ``sedge_xor2_1``, A when !B
     - 239.3, 167.8
     - 213.7, 90.3
     - 5.52
     - 6.14, 11.41
     - 165.3
   * - ``sg13g2_xor2_1``, A when !B
     - 241.8, 179.1
     - 210.5, 86.6
     - 5.75
     - 6.97, 8.62
     - 184.8
   * - ``sedge_xor2_1``, A when B
     - 203.9, 157.6
     - 220.9, 143.5
     - 5.52
     - 8.22, -1.15
     - 165.3
   * - ``sg13g2_xor2_1``, A when B
     - 223.8, 176.4
     - 219.6, 153.3
     - 5.75
     - 5.18, 4.73
     - 184.8
   * - ``sedge_mux2_1``, A0 (S low)
     - 180.9, 184.2
     - 105.2, 86.3
     - 2.52
     - 5.67, 9.98
     - 230.3
   * - ``sg13g2_mux2_1``, A0
     - 182.6, 204.3
     - 106.8, 93.0
     - 2.82
     - 8.81, 8.79
     - 246.3
   * - ``sedge_mux2_1``, S when A0 & !A1
     - 184.9, 184.1
     - 105.2, 86.0
     - 6.31
     - 13.42, 7.79
     - 230.3
   * - ``sg13g2_mux2_1``, S when A0 & !A1
     - 218.2, 238.0
     - 106.4, 88.4
     - 5.10
     - 9.59, 9.78
     - 246.3
   * - ``sedge_mux2_1``, S when !A0 & A1
     - 162.0, 167.4
     - 105.0, 86.2
     - 6.31
     - 3.29, 12.14
     - 230.3
   * - ``sg13g2_mux2_1``, S when !A0 & A1
     - 183.3, 204.8
     - 106.6, 88.1
     - 5.10
     - 9.35, 9.05
     - 246.3

The falling-output energy of the inverter is negative at fast input slews because the rising input couples charge into VDD through the PMOS gate while VDD delivers almost nothing. The rise and fall energies of one input cycle sum to 3.15 fJ for ``sedge_inv_1`` against 3.46 fJ for ``sg13g2_inv_1``. A non-unate input, such as A of ``sedge_xor2_1``, gets one timing group and one internal-power group for each state of the other inputs, each unate under its ``when`` and ``sdf_cond``, and its Verilog paths are conditional (``if (B == 1'b1) (A => X) = ...``).

Using the library in OpenROAD-flow-scripts
------------------------------------------

``make platform`` writes an ORFS platform for the library into ``build/platform/sedge``. ``python3 -m sedge platform`` fills the templates of ``block/platform/`` with the values of ``tech/row.toml``, copies the library's LEF, typical Liberty and GDS into the platform's ``lef/``, ``lib/`` and ``gds/`` folders, and takes the technology LEF from the PDK. It then checks the Metal1 followpin width against the rails of the LEF, and every signal pin for a Via1 pad on a crossing of the Metal2 and Metal1 tracks and of the Metal2 and Metal3 tracks, and stops on a mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable or file
     - Value
   * - ``PLACE_SITE``
     - ``sedge_core``
   * - ``TECH_LEF``
     - the PDK's ``sg13g2_tech.lef``
   * - ``SC_LEF``, ``LIB_FILES``, ``GDS_FILES``
     - ``lef/sedge.lef``, ``lib/sedge_typ_1p20V_25C.lib`` and ``gds/*.gds`` of the platform
   * - ``TIEHI_CELL_AND_PORT``, ``TIELO_CELL_AND_PORT``
     - ``sedge_tie_1 HI``, ``sedge_tie_1 LO``
   * - ``MIN_BUF_CELL_AND_PORTS``, ``ABC_DRIVER_CELL``
     - ``sedge_buf_2 A X``, ``sedge_buf_2``
   * - ``FILL_CELLS``
     - ``sedge_fill_1``
   * - ``MIN_ROUTING_LAYER``, ``MAX_ROUTING_LAYER``
     - Metal2, Metal5
   * - ``make_tracks.tcl``
     - Metal1 to Metal5 at 0.48 um in x from an offset of 0.24 um, and at 0.42 um in y from 0
   * - ``tapcell.tcl``
     - ``sedge_tap_1`` as tap and row-end cell, at a distance of 36 um
   * - ``pdn.tcl``
     - Metal1 followpins 0.27 um wide, and 1.2 um Metal4 stripes at a pitch of 13.44 um carrying the VDD and VSS pins
   * - ``setRC.tcl``, ``fastroute.tcl``, ``sg13g2.lyt``, ``rcx_patterns.rules``
     - those of the PDK's ORFS platform in ``$FLOW_HOME/platforms/ihp-sg13g2``

The followpins are as wide as the cells' rails. The PDK's own ``pdn.tcl`` draws 0.44 um followpins, which come within M1.b of a wire on track 1 and are wide metal under M1.e. With them, the central-cells block described below gave 21 M1.b and 21 M1.e violations in the routed check, in a probe run that is not part of CI.

A design uses the platform by setting two variables in its ``config.mk`` and running the flow's Makefile with ``DESIGN_CONFIG`` pointing at that file:

.. code-block:: make

   export PLATFORM = ihp-sg13g2
   export PLATFORM_DIR = /path/to/sedge-forge/build/platform/sedge

``PLATFORM`` keeps the PDK's name, because the flow reads the GDS layer map from the platform folder of that name in ``$FLOW_HOME``. The tracks are laid from the die origin, so ``DIE_AREA`` should start at the origin and ``CORE_AREA`` at multiples of 0.48 um in x and 3.36 um in y, which keeps each pin pad on a track crossing. The library has no flip-flop, latch or clock buffer, so a design must be combinational or time its ports against a virtual clock. Only the typical corner is in the platform.

The central-cells block
~~~~~~~~~~~~~~~~~~~~~~~

``block/central_cells.py`` writes the block as a netlist of library cells: a parity tree of 15 XORs over 16 inputs, four XORs that invert each group parity of four inputs under a select bit, two multiplexers that each pick one of two group parities under the first two select bits, and the whole parity through XORs with both tie levels, two inverters and two buffers. Yosys maps nothing in it, because every gate is already an instance. ``block/config.mk`` places it on a core of 84 sites by 8 rows, and ``block/central_cells.sdc`` times it from port to port against a 2.5 ns virtual clock with 20 % of the period at each port. ``make block`` runs the flow in ``build/block/flow`` with ``OR_SEED`` 1 and 4 threads (``FLOW_SEED`` and ``FLOW_THREADS`` of the Makefile) and copies ``6_final.odb``, ``.gds``, ``.def`` and ``.v`` into ``build/block``, where the routed check of ``signoff run`` reads them. Every cell of the library appears there at least twice, and a new cell joins the block in the landing that adds it.

The figures below are from the ``make block`` run and the ``signoff run`` of the landing that added ``sedge_mux2_1``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Instances (21 taps and 252 fill cells among them)
     - 331
   * - Cell area with the taps and without the fill, and core utilisation
     - 677.4 um², 62.5 %
   * - Routed wire length
     - 630 um (400 um on Metal2, 226 um on Metal3, as the router rounds them)
   * - Worst setup and hold slack, typical corner (OpenSTA with the flow's SPEF)
     - 0.46 ns, 1.18 ns
   * - KLayout DRC with the PDK's deck, and LVS (``signoff run``)
     - no violation, 428 devices match

The flow adds a ``sedge_buf_2`` at each of the 29 ports, so the block holds 31 buffers. ``block/config.mk`` turns timing-driven global placement off, because it begins by removing every buffer, those of the netlist included.

Parts not built yet
-------------------

The central arithmetic cells, the study benches and the partial-product reduction block are not built, and the central-cells block lacks the full adder and the compressor. ``signoff/pending`` lists each of them. Three requirements are fixed for those parts now.

Study testbenches
   Every input of a study testbench must be driven through a ``sedge_inv_1`` for every cell compared, the references built from PDK cells included. The supply energy of those drivers is counted with the cell's, and delay is measured from the drivers' inputs. A transmission-gate cell passes charge from its inputs to its load, which an ideal source would supply out of sight of the energy figure. (``study:bench:gates_vs_kit``, ``study:bench:cmp42_kit``, ``study:bench:cmp42_arrangement``, ``sedge:spec:cmp42_energy_gain``)

Output stages
   Every output of a cell must be driven by its own static inverter or buffer stage, with no conducting path from an input pin to an output pin in any input state. Without it, the load of a transmission-gate output falls on the driver of a data pin, which Liberty timing does not see. ``sedge build`` checks the rule on the schematic with the switch-level evaluator, and ``sedge_mux2_1`` meets it. (``library:cell:sedge_cmp42_1``)

Internal energy of multi-output cells
   The characteriser divides the internal energy of each event among the outputs that switch in it, so that their internal-power tables sum to that energy once. Its test uses made-up numbers, because no built cell has two outputs that switch together. One full-adder event and one compressor event are to be tested against the total supply energy when those cells are built. (``library:cell:sedge_fa_1``, ``library:cell:sedge_cmp42_1``)
