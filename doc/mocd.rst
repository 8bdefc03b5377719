MOS-only current divider
========================

The MOCD divides its input current between SUM and DUM in the ratio of a binary word. It is the Bult-Geelen M-2M ladder of "A Programmable Low Voltage Switched-Current FIR Filter for Disk Drive Equalization", section III-2, and it sets the coefficient of every tap of the bank. The build draws two of them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bits
     - Unit
     - Units
     - Use
   * - ``mocd6``
     - 6
     - nfet_01v8 W 2 um L 2 um
     - 12 switch, 10 series, 1 termination
     - coefficient divider of the bank
   * - ``mocd7``
     - 7
     - nfet_01v8 W 4 um L 4 um
     - 14 switch, 12 series, 1 termination
     - stretch, the seven-bit sibling

Design
------

One unit is the 2R element of the ladder and two units in parallel are the R element. Each bit k has a switch unit to SUM gated by Bk and a switch unit to DUM gated by BNk, so exactly one of them is on. The series units and the termination unit have their gates at VDD. Every unit has the same size and orientation, and a dummy unit with every terminal at VSS stands at each end of the row.

You hold SUM and DUM at the same potential and drive a current into IN. Each ladder node then splits its current in half, and I(SUM) = (word/2^N) I(IN) for N bits in every region of operation. The input resistance at IN does not depend on the word.

``mocd7`` uses the larger unit because its LSB is half that of ``mocd6``. A schematic draw of 30 mismatch samples at tt, ss and ff at -40 and 125 C gave a worst DNL of 0.467 LSB with W 2 L 2 units and 0.235 LSB with W 4 L 4.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - current to divide, the node the MSB switches sit on
   * - SUM
     - output
     - weighted current, hold it at VB
   * - DUM
     - output
     - rest of the input current, hold it at the potential of SUM
   * - B(N-1) to B0
     - input
     - word, 1.8 V logic, B(N-1) the MSB
   * - BN(N-1) to BN0
     - input
     - complements of the word bits
   * - VDD
     - supply
     - 1.8 V, gates of the series and termination units
   * - VSS
     - supply
     - ground, substrate, dummies and guard ring

Layout
------

The units stand in one row at one pitch inside a closed p+ tap ring, which is strapped to met1 on its left and right sides, where VSS is labelled. Each unit has its own diffusion with a contact column at each end and its gate contacts on a poly bar above the diffusion. Met1 stubs run from every contact column down, and from every gate up, across the ring to horizontal met2 tracks.

The tracks below carry IN, SUM and DUM, each 4 um wide, and the ladder nodes, each 1 um wide. The tracks above carry VDD and the word. IN, SUM and DUM are labelled at the centre of the row, and the other ports at its left edge. Connect IN, SUM and DUM at their labels. The wide tracks keep the resistance between a unit and its port nearly the same for every unit, and this matters because a few ohms against units of about 4 kOhm already cost 0.1 % of a branch. With 1 um current tracks, 0.32 um node tracks and every label at the left edge, the nominal INL of ``mocd7`` after extraction at ff, -40 C was 0.30 LSB in ladder order and 0.40 LSB in centroid order, against 0.024 LSB now (``signoff sim signoff/fir4.toml ladder7 --corner ff --at temp=-40 --samples 0`` on builds of each wiring).

Centroid order
--------------

The build places the units in centroid order. The termination unit sits at the centre of the row. The two switches of every bit and the two halves of every series element sit at the same distance on either side of it.

This mirror cancels a linear gradient along the row to first order. It leaves the mean conductance of every branch, and with it the half split at every ladder node, unchanged. What remains comes from the two switches of a bit, which sit on opposite sides. The mirror cancels any odd profile in the same way.

The mirror does not cancel an even profile, such as a bowl that rises with the square of the distance from the centre. A bowl shifts both units of a pair alike, so a branch whose pair sits farther out than the other branches of its node changes the split at that node. With the switch pairs in the slots next to the centre and the series pairs in the outer slots, as earlier builds placed them, a bowl gave 0.1027 LSB for ``mocd6`` and 0.3980 LSB for ``mocd7``, no better than ladder order.

``blocks.mocd`` therefore lets the switch pairs and the series pairs share the slots. It starts with each bit's switch pair next to the series pair below its node, the MSB nearest the centre. It then swaps two pairs at a time while that raises the lesser of two cuts against ladder order, the cut of a linear gradient's INL and that of a bowl with the same end shift, solving the ladder as a conductance network to first order. It puts each SUM switch on the side that makes the linear gradient's INL least. This reduces the bowl's INL about 4 to 5 times and does not cancel it. ``mocd6`` reads R0B R1B D0 S1 D2 R2B R4B S3 R3B D4 S5 T D5 S4 R3A D3 R4A R2A S2 D1 S0 R1A R0A from left to right.

Without ``centroid=True`` the units stand in ladder order, from the termination at the left to the MSB switches at the right.

The gradient run shifts each unit's threshold by a profile of its x in the placement record and runs the ladder bench on the schematic at tt, 27 C. The linear profile rises 0.25 mV per um from the row centre, about 0.1 % of unit conductance per pitch of ``mocd6``. The bowl has the same shift at the row ends, 8.72 mV for ``mocd6`` and 16.80 mV for ``mocd7``, and keeps its mean. You choose the profile with ``--profile``, and the bowl's figures carry ``bowl`` in their names.

.. code-block:: sh

   python3 -m pilaster.char.gradient
   python3 -m pilaster.char.gradient --profile bowl

.. list-table::
   :header-rows: 1

   * - Cell
     - Profile
     - INL from the gradient, ladder order (LSB)
     - INL from the gradient, centroid order (LSB)
     - Ratio
   * - ``mocd6``
     - linear
     - 0.0651
     - 0.0141
     - 4.62
   * - ``mocd6``
     - bowl
     - 0.0984
     - 0.0235
     - 4.20
   * - ``mocd7``
     - linear
     - 0.2163
     - 0.0407
     - 5.31
   * - ``mocd7``
     - bowl
     - 0.3376
     - 0.0695
     - 4.86

The centroid order of earlier builds cut the linear gradient's INL 6.31 times for ``mocd6`` and 6.63 times for ``mocd7``. Sharing the slots gives up part of that cut for the bowl's.

The gradient's INL is taken word by word against the same order's run without the gradient, because the schematic has an INL of its own that no order changes, 0.0235 LSB for ``mocd6`` and 0.0324 LSB for ``mocd7``. The run also prints the total INL under the gradient in both orders.

.. list-table::
   :header-rows: 1

   * - Cell
     - Profile
     - Total INL, ladder order (LSB)
     - Total INL, centroid order (LSB)
   * - ``mocd6``
     - linear
     - 0.0886
     - 0.0318
   * - ``mocd6``
     - bowl
     - 0.1220
     - 0.0130
   * - ``mocd7``
     - linear
     - 0.2487
     - 0.0694
   * - ``mocd7``
     - bowl
     - 0.3701
     - 0.0560

The linear total of ``mocd6`` is cut less than the gradient's own share, because the schematic's INL stays in both orders. Under the bowl the centroid order's total is below the schematic's own INL, because the two partly cancel word by word. A conductance network solved with numpy, with the unit's sensitivity to its threshold from a second ngspice run, gives the gradient's INL of ``mocd6`` within 4 % in both orders and under both profiles (``tests/test_gradient.py``).

Building a cell
---------------

You build the cell from Python.

.. code-block:: python

   from pilaster import prims, blocks

   cell = blocks.mocd(bits=7, unit=prims.Unit('nfet_01v8', w=4, l=4), centroid=True)
   cell.write_spice('mocd7.spice')
   cell.write_gds('mocd7.gds')
   cell.write_placement('mocd7.place.json')

Or you build it from the command line, which also runs the geometry check on what it drew.

.. code-block:: sh

   pilaster block mocd --bits 7 --unit nfet_01v8:W=4,L=4 --centroid --out mocd7

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--bits N``
     - word length, 2 to 8
     - required
   * - ``--unit DEVICE:W=w,L=l``
     - unit device and its size in um, on the 5 nm grid and at least the kit's minimum of W 0.42 um and L 0.15 um
     - ``nfet_01v8:W=2,L=2``
   * - ``--centroid``
     - place the units in centroid order
     - ladder order
   * - ``--out DIR``
     - folder for the views, made if it does not exist
     - the current folder

It writes DIR/mocdN.gds, DIR/mocdN.spice and the placement record DIR/mocdN.place.json, prints each path and the cell's size, and ends with the geometry check's findings. It exits 0 when the check finds nothing and 1 when it finds something, leaving the files for you to look at. A bad input writes nothing and exits 2 with one line on stderr. That covers a word length outside 2 to 8, an unknown device, a size off the grid or below the kit's minimum, a malformed unit string and an ``--out`` that is a file. It also covers a pfet_01v8 unit and a unit with ``NF`` above 1, because the MOCD takes nfet_01v8 units of one finger only, and the line then ends in ``the MOCD takes nfet_01v8 units only`` or ``the MOCD takes units of one finger only``.

``make`` builds ``mocd6`` and ``mocd7`` in centroid order into build/spice/, build/gds/ and the placement records beside the layouts.

Geometry check
--------------

The placement record lists each matched row with its unit, pitch, orientation and the y of its diffusion, the x of every matched device and of every dummy, and each guard ring with its tap type, net and inner and outer boxes in um. The geometry check reads the drawn shapes with klayout.db and judges them against the record, so a record that claims a dummy or a ring that the layout lacks fails.

.. code-block:: sh

   python3 -m pilaster.checks.geometry build/gds/mocd6.gds build/gds/mocd6.place.json

.. list-table::
   :header-rows: 1

   * - Rule
     - What it checks
   * - Dummies
     - every matched row has a dummy at each end, exactly one pitch from its neighbour, with the same drawn diffusion and poly as the row's unit
   * - Units
     - every device of a row has the same drawn diffusion and poly, and a device unlike the rest is named
   * - Guard ring
     - the block has a closed ring of the tap type in its record (p+ tap under psdm around nfets) that encloses every device, with contacts on every side and no stretch longer than 0.5 um of a side without one

The check also judges the pfets, n-wells, n rings, two-row groups and orientation of the primitives, and doc/prims.rst gives those rules.

It prints one line for each finding and exits 1 if there is any. Otherwise it prints what it checked and ``findings = 0``. A missing, empty or garbled GDS or record, or a record naming a cell that the GDS does not hold, exits 2 with one line on stderr. ``make geometry`` runs it on every built block.

Testbench
---------

The ``ladder`` bench (benches/ladder.sp) and the ``ladder7`` bench (benches/ladder7.sp) feed 10 uA into IN and hold SUM and DUM at 0.40 V with voltage sources that act as ammeters. Each steps through every word at DC and writes the SUM current of each. Both decks come from one template, and ``python3 -m pilaster.spice.benches --out benches`` writes them again. The post script ``python3 -m pilaster.char.linearity`` takes the word count from the file, fits a line through the first and last word and prints the largest absolute INL and DNL in LSB as ``inl_lsb`` and ``dnl_lsb``.

Results
-------

The figures come from the working tree after the change of the centroid order and of the contact columns, on the netlists that Magic extracted with RC parasitics (signoff 1.6c). Each worst figure is the worst of 30 mismatch samples with fixed seeds, from ``signoff sim signoff/fir4.toml ladder ladder7 --corner tt,ss,ff --at temp=-40,125 --samples 30``. The nominal figures are the runs without mismatch, from the same command with ``--samples 0``. The limit of every row is 0.5 LSB, and the ``mocd7`` rows are stretch rows.

.. list-table:: mocd6
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - INL, worst of 30 (LSB)
     - DNL, worst of 30 (LSB)
     - INL, nominal (LSB)
     - DNL, nominal (LSB)
   * - tt
     - -40
     - 0.127
     - 0.161
     - 0.011
     - 0.013
   * - tt
     - 125
     - 0.123
     - 0.142
     - 0.024
     - 0.043
   * - ss
     - -40
     - 0.132
     - 0.167
     - 0.013
     - 0.017
   * - ss
     - 125
     - 0.127
     - 0.146
     - 0.025
     - 0.046
   * - ff
     - -40
     - 0.122
     - 0.158
     - 0.010
     - 0.008
   * - ff
     - 125
     - 0.119
     - 0.139
     - 0.022
     - 0.040

.. list-table:: mocd7
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - INL, worst of 30 (LSB)
     - DNL, worst of 30 (LSB)
     - INL, nominal (LSB)
     - DNL, nominal (LSB)
   * - tt
     - -40
     - 0.147
     - 0.204
     - 0.022
     - 0.016
   * - tt
     - 125
     - 0.118
     - 0.160
     - 0.025
     - 0.032
   * - ss
     - -40
     - 0.148
     - 0.204
     - 0.020
     - 0.011
   * - ss
     - 125
     - 0.121
     - 0.165
     - 0.026
     - 0.035
   * - ff
     - -40
     - 0.148
     - 0.205
     - 0.024
     - 0.021
   * - ff
     - 125
     - 0.114
     - 0.155
     - 0.025
     - 0.030

``signoff run signoff/fir4.toml --only lvs`` on the same build gives a cell area of 2571 um2 for ``mocd6`` and 5509 um2 for ``mocd7``.

On the schematic the nominal INL is 0.022 to 0.031 LSB for ``mocd6`` and 0.031 to 0.036 LSB for ``mocd7`` over the same corners (the nominal command with ``--schematic``). The ladder splits slightly less than half at IN with the kit's models, and the extracted wiring happens to offset part of that.

The ladder order on the same wiring gave a worst of 30 of 0.191 LSB INL and 0.239 LSB DNL for ``mocd6``, and 0.149 LSB INL and 0.168 LSB DNL for ``mocd7`` (the worst of 30 command on a build in ladder order). Mismatch dominates these figures in both orders, and each order draws its samples onto different units.

Planted faults
--------------

``signoff run`` applies each patch in tests/faults/ to a copy of the project, rebuilds the cells with ``make cells`` and checks that the fault is caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``dummy_missing``
     - the left end dummy of every row, the ladder's among them, drawn into a cell that nothing places
     - ``make geometry``, which prints ``row ladder has no dummy at its left end``
   * - ``guard_missing``
     - the guard ring drawn into a cell that nothing places
     - ``make geometry``, which prints ``guard ring p VSS is missing``
   * - ``ladder_unit_widened``
     - the MSB switch to SUM drawn and netlisted 20 % wider
     - the ``mocd_dnl_nominal`` row, with a DNL of 3.08 to 3.51 LSB at the MSB carry (``signoff sim signoff/fir4.toml ladder --corner tt,ss,ff --at temp=-40,125 --samples 0`` on a copy with the patch applied), where a ladder of linear conductances with that switch 20 % stronger gives 2015 x 0.2 / (2 (63 + 32 x 0.2)) = 2.90 LSB
