Switched-current sample-and-hold cell
=====================================

The cell ``sicell`` stores one tap's input current on the gate of a memory pair and gives it back, through the MOCD, for the three clock cycles that follow. It is the low-voltage memory cell of section III-1 of "A Programmable Low Voltage Switched-Current FIR Filter for Disk Drive Equalization", with a memory pair, a regulating OTA and Miller compensation. The clock delay cell ``clkdelay`` makes its delayed phase. The package draws both from its primitives, and the sign-off judges their rows on the extracted netlists.

Design
------

The memory pair Mm and Mo shares the hold node G. During the window, PHI high, the OTA senses the node X against DUM and drives G through S2 until Mm carries its bias J plus the input current i. In hold S2 is open, G keeps its charge, and Mo draws i out of the MOCD input. The OTA is non-inverting from X to G and Mm inverts from G back to X, so the loop is negative.

The sense side keeps Mm's drain D from stepping when the cell goes from window to hold.

* In the window S1 steers IN into X, and i flows from X through S3r and the replica Rr into D.
* In hold S3 ties node A to DUM, and the same i flows from DUM through S3 and Rr.
* D sits at v(DUM) - (Ron + R) i in both phases, so G sees no step.
* S3y, equal to S3 and always on, sits between Mo's drain Y and the output OUT, so that Y sees the same drop as D.

The OTA senses DUM, never VB, so a shift of SUM and DUM together moves X with them.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 40

   * - Device
     - Type
     - Size (um)
     - Role
   * - MM, MO
     - nfet_01v8
     - W 24 L 1, 4 fingers each
     - memory pair on G, Mm in the loop, Mo into OUT
   * - JM, JO
     - pfet_01v8
     - W 48 L 2, 8 fingers each
     - sources of J = 32 uA into D and into Y
   * - RRA, RRB
     - nfet_01v8
     - W 2 L 2 each, gates at VDD
     - replica Rr of the MOCD input between A and D
   * - S3R, S3, S3Y
     - nfet_01v8
     - W 10 L 0.15 each
     - S3r and S3y always on, S3 on in hold
   * - S1
     - nfet_01v8
     - W 1 L 0.15
     - steers IN into X during PHID
   * - S2, S2D
     - nfet_01v8
     - W 2 L 0.15, dummy W 1 L 0.15
     - joins the OTA output O to G during PHI, dummy on the inverted phase
   * - MT
     - pfet_01v8
     - W 24 L 2, 4 fingers
     - OTA tail of 16 uA
   * - MP, MN
     - pfet_01v8
     - W 16 L 1, 2 fingers each, well tied to the tail
     - OTA input pair, MP at X, MN at DUM
   * - ML, MK
     - nfet_01v8
     - W 4 L 2 each
     - OTA mirror load
   * - CC
     - sky130_fd_pr__cap_mim_m3_1
     - W 15 L 15
     - Miller capacitor from G to Z
   * - RC
     - nfet_01v8
     - W 0.42 L 0.2, gate at VDD
     - nulling resistor from Z to D
   * - inverters
     - nfet_01v8, pfet_01v8
     - W 0.42 and W 0.84, L 0.15
     - PHIB and PHIDB for the dummy and S3

Every size lives in ``src/pilaster/sizes/sicell.toml``, which ``blocks.sicell()`` reads. The sizes come from the cell's design study. ``pilaster size`` searches them, and ``doc/size.rst`` compares its best with them. Every device is a kit device, and no instance carries m=. The cell draws 80 uA from VDD.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - input current, steered into X while PHID is high
   * - OUT
     - output
     - held current, into the MOCD input
   * - DUM
     - input
     - reference of the OTA and the node S3 ties the sense side to in hold
   * - PHI
     - input
     - window, 1.8 V logic, S2 closed while high
   * - PHID
     - input
     - delayed window from ``clkdelay``, or PHI itself for conventional clocking
   * - VBP
     - input
     - gate of the J sources and the OTA tail, driven by a diode-connected pfet of the source size carrying J
   * - VDD, VSS
     - supply
     - 1.8 V and ground

``clkdelay`` is two inverters, the first with long channels (nfet W 0.42 L 1, pfet W 1.68 L 1) and the second a driver (nfet W 1 L 0.15, pfet W 2 L 0.15). Its sizes are in ``src/pilaster/sizes/clkdelay.toml``. Its ports are PHI, PHID, VDD and VSS.

You use the cell in this order in each frame of four clock cycles.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time in the frame
     - Event
   * - 1 ns
     - PHI rises, S2 closes
   * - 1.3 to 1.5 ns
     - PHID rises, S1 steers IN into X, S3 lets go of A
   * - 40 ns
     - PHI falls, S2 opens and G is held
   * - 40.3 to 40.5 ns
     - PHID falls, S1 opens, S3 ties A to DUM
   * - 50, 100, 150, 200 ns
     - read instants of the held output

The loop and its compensation
-----------------------------

The loop is a two-stage amplifier in unity feedback. The OTA is the first stage, Mm the second, and Cc from G to D with Rc at the D end splits the poles. Cc sits at G. The section on the two connections gives the reason.

The ``loop`` bench holds the window open at +ifs and at -ifs and drives the OTA's reference DUM with the AC source. It records H = v(X)/v(DUM), the follower response of the loop, and ``python3 -m pilaster.char.loop`` computes the loop gain T = H/(1 - H). This is the loop broken at the OTA's X input, with X loaded as in the cell, because the bench cannot cut a net inside the cell. Below about 100 kHz the OTA's common-mode gain hides T, so the sweep starts there, and a negative loop shows a phase between 0 and -135 degrees at that frequency.

``tests/test_loop_bench.py`` checks the method against an explicit break, a series AC source between X and the gate of MP in a copy of the netlist. The two agree within 0.2 degrees at tt 27 C and 0.5 degrees at ff -40 C on the kit's ``.lib`` sections. ``tests/test_loop.py`` checks the calculation against a two-pole loop solved by hand.

The clocking bench
------------------

The ``clocking`` bench runs twelve frames of 200 ns at ``{fclk}`` with OUT feeding a ``mocd6`` whose SUM and DUM the bench holds at v(VB) through ammeters. The MOCD takes word 3F in hold and dumps everything during PHID. A bench switch holds IN at DUM outside PHID. The bench reads the held output one cycle into each frame.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Frames
     - What they hold
   * - 0 to 2
     - zero input, delayed phase from ``clkdelay``, ``offset_delayed_na`` read in frame 2
   * - 3, 4
     - zero input, PHID tied to PHI, ``offset_conventional_na`` read in frame 4
   * - 5, 6
     - zero input, SUM and DUM 1 mV above VB, ``common_na_per_mv`` from frame 6
   * - 7 to 11
     - -ifs, -ifs, +ifs, +ifs, -ifs, for ``held_gain_pct`` and the rising and falling ``settling_pct``

``python3 -m pilaster.char.clocking`` turns the held values into the figures. ``tests/test_held_gain.py`` compares the held gain once with a hand calculation. It narrows S3 to W 1, which steps D by dRon i at the start of hold, and predicts the change of held gain from gm of Mo, the two on-resistances and the share of the D step that reaches G. At tt 27 C the simulated change is 0.94 of the hand value with Cc at G and 0.99 with Cc at O.

Results
-------

These figures come from ``signoff run signoff/fir4.toml`` in the clean-clone run of ``.ci/run`` at the commit that closed the layout's issue, on the extracted netlist, and from ``signoff sim signoff/fir4.toml loop`` and ``clocking`` with ``--schematic --corner tt,ss,ff --at temp=-40,125 --samples 0`` on the same sizes. The corners are the specification's, tt, ss with high and ff with low resistance and capacitance. Each cell gives the schematic figure, then the extracted one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Held gain error (%)
     - Settling (%)
     - Offset, delayed (nA)
     - Offset, conventional (nA)
   * - tt -40 C
     - 70.0, 62.5
     - 0.16, 0.82
     - 0.006, 0.075
     - 16.7, -46.5
     - 25.5, -45.7
   * - tt 125 C
     - 74.6, 67.4
     - 0.24, 0.68
     - 0.082, 0.31
     - 18.5, -10.9
     - 20.4, -13.6
   * - ss -40 C
     - 77.5, 70.0
     - 0.15, 0.84
     - 0.029, 0.008
     - 37.7, -27.0
     - 43.8, -27.7
   * - ss 125 C
     - 82.8, 75.7
     - 0.25, 0.69
     - 0.68, 0.44
     - 36.5, 3.4
     - 41.2, 1.7
   * - ff -40 C
     - 63.3, 55.7
     - 0.21, 0.83
     - 0.004, 0.19
     - -40.3, -73.7
     - -12.3, -71.8
   * - ff 125 C
     - 67.3, 59.9
     - 0.25, 0.85
     - 0.017, 1.01
     - -13.0, -32.5
     - -13.4, -37.2
   * - Row
     - at least 55
     - at most 0.5
     - at most 0.5
     -
     -

After extraction the phase margin holds at every corner. The held gain error misses its row at every corner, and settling misses it at ff 125 C on the falling step. Both stay on the pending list, and the section on extraction below gives the cause and what was tried. The held gain error is negative everywhere. The phase margin is that of the worse of +ifs and -ifs, always -ifs.

The bank's issue moved the window's close from 35 ns to 40 ns of the cycle, and ``fir4.rst`` gives the reason. The table above keeps the figures of the 35 ns window. With the 40 ns window, a full ``signoff run signoff/fir4.toml`` in the main checkout on the bank's final sizes reads these after extraction. The phase margin is unchanged, 55.7 to 75.7 degrees, because the ``loop`` bench holds the window open. The held gain error is 0.58 to 0.78 %, still over its row. Settling is at most 0.18 %, at ss 125 C, so ``cell_settling`` is met. The delayed offset is -118 to -22 nA and the conventional one -116 to -25 nA, both largest at ff -40 C. Under the draw of 30 samples at tt the sigmas are 0.84 % and 612 nA.

Under a draw of 30 mismatch samples at tt 27 C after extraction, the held gain error has a sigma of 0.84 % and the delayed offset a sigma of 617 nA, in the same run. Both miss their aims of 0.35 % and 42 nA by far. The memory pair dominates both, as the plan's feasibility study found.

The delay of ``clkdelay`` into the bank's load, from the ``delay`` bench, lies between 0.29 ns and 0.48 ns on the schematic and between 0.41 ns at ff -40 C and 0.75 ns at ss 125 C after extraction, for both edges.

Held at +ifs, the loop acquires from G at 0 V within two windows at every corner, from ``python3 -m pilaster.char.acquisition`` on the kit's ``.lib`` sections. From G at VDD it needs three, one more than the plan allows. The OTA's tail of 16 uA slews G and Cc down at about 21 mV per ns, so the first window ends with G still far above its value. The case is listed as a miss.

Layout
------

.. image:: sicell.png

The cell is 73.3 um wide and 103.9 um tall, 7617 um2. Every transistor stands in a group of unit devices of one size and orientation, with a dummy at each end of every row and its own ring. The groups stand in two columns with a bus of vertical met3 lines between them, one line a net. A group's met2 tracks run on to their lines, from the left column in met2 and from the right column through a met4 strap over the other lines.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Group
     - Devices
     - Unit (um)
     - Ring and order
   * - memory
     - MM, MO, 4 units each
     - nfet W 6 L 1
     - p+ to VSS, ABBA over BAAB
   * - sources
     - JM, JO, 8 units each, gates on VBP, no diode (DR20)
     - pfet W 6 L 2
     - n+ to VDD, ABBAABBA over BAABBAAB
   * - tail
     - MT, 4 units
     - pfet W 6 L 2
     - n+ to VDD
   * - input_pair
     - MP, MN, 2 units each
     - pfet W 8 L 1
     - n+ and n-well on the tail node T, ABBA
   * - load
     - ML, MK, 2 units each
     - nfet W 2 L 2
     - p+ to VSS, ABBA
   * - replica
     - RRA, RRB
     - nfet W 2 L 2
     - p+ to VSS
   * - s3
     - S3R, S3, S3Y, 2 units each
     - nfet W 5 L 0.15
     - p+ to VSS, interleaved R S Y Y S R
   * - switches
     - S1, S2 in 2 units, S2D
     - nfet W 1 L 0.15
     - p+ to VSS, S1 S2 S2D S2
   * - nulling
     - RC
     - nfet W 0.42 L 0.2
     - p+ to VSS
   * - inverters_n, inverters_p
     - the two phase inverters
     - nfet W 0.42, pfet W 0.84, L 0.15
     - p+ to VSS, n+ to VDD

Cc stands below the left column as the package's own MIM capacitor, 15 um by 15 um of capm with its met4 top plate on G and its met3 bottom plate on Z. Z leaves the plate through via2 in the strip below capm. G runs as a shielded route on met4 from Cc's top plate up over the memory pair to the G track of the switches, between two met4 tracks and over a met3 plate, all tied to the memory pair's VSS tracks. A via stack drops through a hole in the plate to each G track it passes. The placement record holds every group, the capacitor and the route, and the geometry check judges the dummies, units, rings, wells and the shield.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Edge
     - Metal
   * - IN, DUM, VSS
     - bottom
     - met3, the ends of their bus lines
   * - OUT
     - right, at the bottom corner
     - met3, its line turned under the right column
   * - PHI, PHID, VBP, VDD
     - top
     - met3, the ends of their bus lines

.. image:: clkdelay.png

``clkdelay`` is 21.0 um by 17.0 um, 356 um2. Its four transistors are groups of one unit with dummies and ring. The first inverter stands above the second, so that PHIB runs from its drains straight into the gates below. PHI, VDD and VSS leave at the top edge and PHID at the bottom edge.

What changed for extraction
---------------------------

The first extraction lost about 9 degrees of phase margin and added about 1 % of held gain error. Each change below was measured on the extracted netlist by rerunning the sign-off's own run folders with the netlist of the changed layout, before the clock delay was redrawn, and the table's last row is that of the full sign-off at that point. The figures are those of tt -40 C for the held gain and ff -40 C for the margin.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Change
     - Held gain error (%)
     - Phase margin (deg)
   * - First extraction
     - -1.30
     - 49.4
   * - VSS between G and the drains in the memory pair's channels, G beside VSS in the switches
     - -1.01
     - 49.7
   * - G nearest the switches' row on a narrow track, S2's G sides facing its dummy, one mcon on G and O
     - -0.75
     - 49.6, before the single mcon
   * - VDD and VSS lines between M and O on the bus, the source track between M and O in the OTA's groups
     - -0.88
     - 50.7
   * - Cc 15 um by 15 um instead of 14 um
     - -0.83
     - 55.7

The coupling from the OTA output O to G is what costs the held gain. In hold the OTA sees the drop i R between DUM and node A, so O drifts with the held current, by about 80 mV at the read 15 ns after the window and about 300 mV by the end of the frame. About 1.2 fF from O to G carries that drift into the hold node, and most of it lies in S2's own terminals, which a short switch puts 0.3 um apart. The netlist with that coupling removed gives -0.32 to -0.57 %. A clamp on O in hold, tried on the extracted netlist, made the offset worse by more than 1 uA. A change of the cell that keeps O quiet in hold is left to the bank's issue and listed as ``pilaster:miss:hold_drift``.

Cc and Rc trade the phase margin at ff -40 C against settling at ss 125 C and ff 125 C. Eleven pairs were run on the extracted netlist, and none met all three.

.. list-table::
   :header-rows: 1

   * - Cc (um), Rc L (um)
     - Margin at ff -40 C (deg)
     - Settling at ss 125 C (%)
     - Settling at ff 125 C (%)
   * - 14, 0.2
     - 50.7
     - 0.09
     - 0.90
   * - 14, 0.25
     - 52.4
     - 0.20
     - 0.52
   * - 14.5, 0.25
     - 55.4
     - 0.41
     - 0.61
   * - 14.5, 0.3
     - 57.7
     - 0.93
     - 0.22
   * - 15, 0.2, as built
     - 55.7
     - 0.44
     - 1.01
   * - 15, 0.22
     - 56.8
     - 0.53
     - 0.81
   * - 15, 0.25
     - 57.7
     - 0.68
     - 0.58
   * - 15, 0.3
     - 60.0
     - 1.35
     - 0.20
   * - 16, 0.2
     - 60.3
     - 1.16
     - 0.64
   * - 16, 0.25
     - 62.2
     - 1.57
     - 0.32
   * - 14, 0.4
     - 59.0
     - 1.56
     - 0.19

Apart from the built pair, these runs changed Cc and Rc in the extracted netlist without redrawing, so their wiring is that of a drawn cell with Cc of 14 um or 15 um. The built pair was drawn and signed off whole before the others ran. The pair of 14.5 um and L 0.25 misses settling by less, 0.61 % at ff 125 C, with 0.4 degrees of margin to spare, and is the next attempt. On the schematic the built pair settles to 0.68 % at ss 125 C on the rising step, above the 0.25 % that the plan aims at there.

At ss 125 C and +ifs the extracted cell holds D and Y at 355.3 mV in hold, against 356.2 mV and 355.6 mV on the schematic in the same ``clocking`` run. With Mm's saturation voltage of 0.151 V at J + ifs from ``python3 -m pilaster.char.budget``, both keep 0.204 V of headroom against the 0.1 V of DR14.

The delayed offset reaches -74 nA at ff -40 C after extraction. The bank's offset row leaves a cell about 60 nA, so this is listed as ``pilaster:miss:offset_budget``.

At the supply crossing
----------------------

You run the cell at ss -40 C and 1.62 V, a crossing that the specification's ranges allow, with ``python3 -m pytest -m crossing tests/test_crossing.py``. The default test run leaves it out. There X at 0.40 V and the pair's 1.18 V from source to gate leave the OTA tail 0.044 V against its saturation voltage of 0.157 V, so it carries 7 uA instead of 15 uA. No size of the pair or tail and no VB from 0.38 V to 0.42 V restores its saturation. The steady frames still hold, with a held gain error of 0.23 % and settling of 0.36 %. From G at 0 V the cell needs four windows, because the slow tail lets Mm turn on only near the end of the first window. While Mm is off, D rises to VDD and turns Rc off, Cc lifts Z to 1.27 V, and Z then pulls G down by up to 0.5 V after the window closes. The loop bench cannot judge the crossing, because the OTA's common-mode gain lifts H above 1. The explicit break gives a margin of 81.6 degrees there. All three cases are listed as misses.

Cc at G against Cc at O
-----------------------

The two connections were sized to the nominal rows and run through the same sign-off on the schematic. Cc at O differs only in Cc (W 13 L 14 from D through Rc to O), Rc (L 0.3) and the S2 dummy (W 1.1).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Cc at G
     - Cc at O
   * - Worst phase margin (deg)
     - 58.7
     - 59.1
   * - Worst held gain error (%)
     - 0.28
     - 0.33
   * - Worst settling (%)
     - 0.22
     - 0.11
   * - Delayed offset over the corners (nA)
     - -43 to 34
     - -158 to 115
   * - Held output per mV of OTA offset (nA/mV)
     - 122 to 200
     - 7 to 44
   * - Offset sigma, 30 samples at tt (nA)
     - 680
     - 570
   * - Held gain sigma, 30 samples at tt (%)
     - 1.27
     - 1.23

Both meet the cell's rows. With Cc at O the held output follows the OTA's offset far less, as DR17 predicted, and the offset sigma is smaller by a factor of 1.19. The same seeds give both draws, and a bootstrap of the paired samples puts that factor between 1.04 and 1.37. The nominal offset decides the choice all the same. Without Cc on G the hold capacitance drops from about 0.66 pF to 0.27 pF, and the injection of S2 then spreads over 272 nA between ss -40 C and ff 125 C. The words 3F,36,2E,27 weigh the four cells by 3.16, so the bank would see up to 500 nA against its nominal offset row of 200 nA. With Cc at G it sees at most 137 nA. The plan lets the smaller sigma win only when both connections meet the nominal rows, so the cell keeps Cc at G.

A linear hold capacitor of 0.13 pF on G with Cc at O narrowed the offset spread to about 190 nA but cut the phase margin to 53.4 degrees. Larger Cc and Rc restored the margin and left up to 2 % of settling error at 125 C.

The figures per mV of OTA offset come from a run that placed a 2 mV source in series with the gate of MP, in a scratch copy of the netlist outside the project, at the six corners and at tt 27 C.

Budget
------

``python3 -m pilaster.char.budget`` gives the operating points of the plan's budget items. It runs the kit's ``.lib`` sections tt, ss and ff at -40 and 125 C and tt at 27 C, with OUT into two MOCD units at 0.40 V. The three rows marked on the schematic come from the ``clocking`` runs of the Results section instead.

.. list-table::
   :header-rows: 1
   :widths: 40 22 19 19

   * - Item
     - Where
     - Measured
     - Plan
   * - Supply current of the cell
     - largest, ff 125 C
     - 80.4 uA
     - 80 uA
   * - gm of Mm at J - ifs
     - tt 27 C, smallest at ss 125 C
     - 386 uS, 319 uS
     - 346 uS
   * - gm of Mm at J
     - tt 27 C, smallest at ss 125 C
     - 510 uS, 425 uS
     -
   * - C_G without Cc
     - tt 27 C at -ifs
     - 0.27 pF
     - 0.53 pF
   * - 2 ln(400) C_G/gm(J - ifs)
     - tt 27 C, largest at ss 125 C
     - 8.4 ns, 9.8 ns
     - under 28 ns
   * - Ron of S2 at the highest G
     - ss -40 C, G at 0.74 V
     - 1.72 kOhm
     - at most 5 kOhm
   * - OTA gain
     - tt 27 C, smallest at ff 125 C
     - 133, 107
     - 300
   * - Injected offset, delayed, on the schematic
     - worst, ff -40 C
     - -40 nA
     - about 50 nA
   * - Held gain error, on the schematic
     - worst, ff 125 C
     - 0.25 %
     - 0.5 %
   * - Common shift of SUM and DUM, on the schematic
     - largest, tt -40 C
     - -5.9 nA/mV
     - 0 to first order
   * - Headroom at D and at Y, +ifs
     - ss 125 C
     - 0.204 V, 0.205 V
     - at least 0.1 V
   * - OTA tail headroom
     - ss -40 C
     - 0.180 V, tail vdsat 0.158 V
     - at least 0.15 V

The memory pair uses L 1 rather than the plan's L 2, which halves C_G and lets the Miller loop settle at 125 C. The OTA's gain stays below the plan's 300 because longer loads and pairs lowered the mirror pole into the loop's crossover. The held gain error still holds with margin.

Rules the cell keeps
--------------------

These rules come from the changed plan, "pilaster architecture", sections "Switched-current sample-and-hold", "The next stage" and "Budgets", and from DR10 to DR17 of ``design_review.rst``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - What the cell does
   * - OTA reference
     - The OTA senses DUM, so a shift of SUM and DUM together adds no offset to first order (DR10).
   * - Equal sense switches
     - S3r, S3 and S3y have one size. The layout draws S3 and S3r interdigitated so their on-resistances match (DR11, DR15).
   * - Held gain
     - The absolute held gain error stays within 0.5 % at every corner, on the ``held_gain`` row. The ``size`` objective adds the worst held gain error beside settling and offset, because both of those cancel it.
   * - Settling speed
     - 2 ln(400) C_G/gm(J - ifs) stays under 28 ns at every corner, and a full-scale step in either direction settles to 0.25 % in the window on the schematic (DR12).
   * - Headroom
     - D and Y keep at least 0.1 V above the pair's saturation voltage at ss 125 C at +ifs, and the OTA tail at least 0.15 V at ss -40 C (DR14).
   * - Offset division
     - The bank's 200 nA offset row gives at most 120 nA to injection with the OTA terms, and the rest to SUM against DUM. The four ladders join SUM to DUM through 1.15 mS at ff -40 C for words 3F,15,0B,06. With this cell's worst injection the bank sees about 137 nA for words 3F,36,2E,27, more than its 120 nA share.
