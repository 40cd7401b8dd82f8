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
     - Runs pytest and then ``signoff run signoff/sedge.toml``.
   * - ``make rules``
     - Regenerates ``tech/sg13g2_rules.json`` from the DRC deck of the installed PDK (``$PDK_ROOT``).
   * - ``python3 -m sedge build CELL``
     - Builds one cell and writes its solve report to ``build/solve/CELL.json``.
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

The areas of ``sedge_inv_1``, ``sedge_buf_2``, ``sedge_tie_1`` and ``sedge_fill_1`` equal their goals in ``signoff/sedge.limits.toml``.

Every cell has Metal1 pins only. The pad of each signal pin covers a Metal2 track crossing where a Via1 lands legally. In the LEF the rails are USE POWER and USE GROUND with SHAPE ABUTMENT, all other Metal1 is OBS, the tap is CLASS CORE WELLTAP and the fill is CLASS CORE SPACER.

Taps
----

The logic cells contain no well or substrate ties. ``sedge_tap_1`` holds both, a substrate tie in its own pSD strapped to VSS and a well tie in the NWell strapped to VDD. OpenROAD's tapcell inserts it at a distance of 36 um, and loading the template checks that half of that distance along the row, with one row height across, is within LU.a and LU.b (20 um).

The tap is 3 sites wide. Its well tie sits in a hole of the PMOS-row implant, whose two sides and band along the VDD rail are each pSD.a (0.31 um) wide. A tap can therefore end a row and still leave a legal implant, and the band meets the implant of the flipped row above without a pSD neck. At two sites the well tie would come closer than pSD.d1 (0.03 um) to the sides of the hole. The implant of the substrate tie stops half of pSD.b short of the VSS edge, so the ties of flipped rows keep pSD.b between them.

Synthesiser
-----------

Placement assigns every device a column and an orientation in a CP-SAT model. A column holds at most one PMOS, in the upper diffusion row, and one NMOS, in the lower row, and the two share a column only when their gates are the same net. Devices in adjacent columns of a row share diffusion, so their touching terminals must be on one net, and a diffusion break is made by leaving a column empty. The model minimises the number of columns and breaks ties by a fixed column order and the fewest flips.

Routing takes one placement and solves its geometry in a second CP-SAT model. Every signal net gets one Metal1 trunk on one of tracks 1 to 7, and every diffusion terminal reaches it by a vertical Metal1 drop from its contact strip. The gate contacts of a net sit on one of the two gap tracks, each within a bounded offset of its gate line. A net with gates in several columns may instead take a single contact and a GatPoly jumper along the contact track. Every pin owns a pad on its trunk at a Metal2 track crossing. The column positions are variables of the same model, at least one contacted pitch apart, so the routing solve also compacts the cell.

Every shape is enabled by the choices that it depends on. Two shapes of different nets that would come closer than the spacing rule of their layer exclude each other, with the spacing taken from the rule table (M1.b, Gat.b, Cnt.b, and Gat.d from GatPoly off its own device to other diffusion). Signal Metal1 keeps M1.b from the rails, and Metal1, GatPoly and Activ keep half of their layer's spacing from the cell edges, so abutted cells meet the rules. The objective is the width in sites first and the Metal1 wire length second. Every synthesised cell so far states the area objective.

A placement that does not route is excluded by a cut, and placement is solved again. Both models run with one worker, a fixed seed and a deterministic-time limit, so a layout is the same on every machine. A solve that ends short of a proved optimum or proved infeasibility stops the build. The objective that the routing solver reports must also equal the cost that ``sedge.cost`` computes from the routed shapes, or the build stops.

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
     - 60 deterministic units
   * - placements tried
     - 20
   * - widths tried
     - the narrowest that the columns allow, up to 3 sites more
   * - routing objective
     - 1,000,000 per site plus the wire length in 0.005 um grid steps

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
   * - pSD
     - 14/0
   * - NWell
     - 31/0
   * - prBoundary
     - 189/4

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
     - Every input to every output whose function depends on it. The side states that let the input through are found from the stated function. Each is probed at the two ends of the table (first slew and load, last slew and load), and only the slowest is tabulated. Where the slowest differs between the two probes, both are tabulated and each point takes the larger delay. The timing group has no ``when``, so its tables hold the slowest allowed state.
   * - timing sense
     - From the stated function: positive or negative unate where every side state agrees, otherwise non-unate.
   * - pin capacitance
     - Charge that the input source delivers over a whole window, once the cell has settled, divided by VDD, for a rising and a falling input. The largest over every state of the other inputs is kept, at a slew of 0.174 ns and the second load.
   * - internal power
     - Energy from VDD in the window of one input edge, less the leakage of that time. The load's C V² comes off only on a rising output, the one edge on which VDD charges it. When several outputs switch in one event, the rest is divided among them.
   * - leakage
     - Power from VDD and from every input source in each input state, at the operating point. An input held high supplies the gate current of the cell, so that current counts too. ``cell_leakage_power`` is the mean of the states.

Each window lasts the input ramp and then 1 ns plus 12 ns times the share of ``max_capacitance`` loaded. Every output must end each window, and the operating point of every input state, within 0.5 % of VDD of the level that the stated function gives, or the characterisation of that cell stops with the output, the level and the input state. A simulation error or a measurement that does not resolve also stops it. One ngspice process runs each arc's sweep with one thread in its own folder under ``build/char/``, and the processes run in parallel up to the core count. The characteriser prints the number of transients that each cell and corner needed.

Tie, tap and fill cells have no timing. The tie cell has its outputs' functions and its leakage. The tap and fill cells have their area and supply pins and are ``dont_touch`` and ``dont_use``, and the fill is ``is_filler_cell``.

The Verilog models in ``verilog/`` hold the stated function and a ``specify`` block. Each path delay is the typical table's value at a slew of 0.0966 ns and a load of 7.8 % of ``max_capacitance`` (0.0234 pF for ``sedge_inv_1``), which are points of every table. The models have no supply ports, like the PDK's.

The figures below are read from the committed ``lib/sedge_typ_1p20V_25C.lib``, written by ``make lib`` in the landing that added the characteriser, beside the PDK's ``sg13g2_stdcell_typ_1p20V_25C.lib``, at a slew of 0.0966 ns and a load of 23.4 fF (inverter) or 46.8 fF (buffer). Energies are the internal power of the rising and the falling output.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 22 18

   * - Cell
     - Rise, fall delay (ps)
     - Rise, fall slew (ps)
     - Input (fF)
     - Energy rise, fall (fJ)
     - Leakage (pW)
   * - ``sedge_inv_1``
     - 115.2, 102.8
     - 101.7, 76.7
     - 3.10
     - 3.86, -0.42
     - 58.0
   * - ``sg13g2_inv_1``
     - 127.4, 117.9
     - 110.2, 88.9
     - 2.87
     - 1.71, 1.75
     - 63.0
   * - ``sedge_buf_2``
     - 147.8, 142.1
     - 102.0, 79.5
     - 2.91
     - 6.48, 11.06
     - 166.8
   * - ``sg13g2_buf_2``
     - 164.7, 160.1
     - 104.5, 82.6
     - 2.62
     - 10.18, 10.05
     - 181.5

The falling-output energy of the inverter is negative at fast input slews because the rising input couples charge into VDD through the PMOS gate while VDD delivers almost nothing. The rise and fall energies of one input cycle sum to 3.45 fJ for ``sedge_inv_1`` against 3.46 fJ for ``sg13g2_inv_1``.

Parts not built yet
-------------------

The central arithmetic cells, the study benches and the blocks are not built, and ``signoff/pending`` lists each of them. Three requirements are fixed for those parts now.

Study testbenches
   Every input of a study testbench must be driven through a ``sedge_inv_1`` for every cell compared, the references built from PDK cells included. The supply energy of those drivers is counted with the cell's, and delay is measured from the drivers' inputs. A transmission-gate cell passes charge from its inputs to its load, which an ideal source would supply out of sight of the energy figure. (``study:bench:gates_vs_kit``, ``study:bench:cmp42_kit``, ``study:bench:cmp42_arrangement``, ``sedge:spec:cmp42_energy_gain``)

Output stages
   Every output of a cell must be driven by its own static inverter or buffer stage, with no conducting path from an input pin to an output pin in any input state. Without it, the load of a transmission-gate output falls on the driver of a data pin, which Liberty timing does not see. The switch-level evaluator will check the rule on the schematic when the first such cell is added. (``library:cell:sedge_mux2_1``, ``library:cell:sedge_cmp42_1``)

Internal energy of multi-output cells
   The characteriser divides the internal energy of each event among the outputs that switch in it, so that their internal-power tables sum to that energy once. Its test uses made-up numbers, because no built cell has two outputs that switch together. One full-adder event and one compressor event are to be tested against the total supply energy when those cells are built. (``library:cell:sedge_fa_1``, ``library:cell:sedge_cmp42_1``)
