Design review
=============

The plan of the tap bank was reviewed before any design work began, and its changed plan was reviewed again after the first block. The tables below list each finding, the case that failed, the fix, and the test or run that covers it. Use them to see which check guards a fix before you change the part it belongs to.

The MOCD is built. ``mocd6`` and the seven-bit ``mocd7`` have their ``ladder`` and ``ladder7`` benches with INL and DNL, their sign-off of DRC, LVS and extraction, the centroid order of the ladder row, the geometry check and the three planted faults ``dummy_missing``, ``guard_missing`` and ``ladder_unit_widened``. The sample-and-hold cell ``sicell`` and its clock delay ``clkdelay`` exist as schematics with their ``loop``, ``clocking`` and ``delay`` benches. The unit-array mirror and the common-centroid pair are built as primitives, and the user's ``mirror`` and ``pair`` cells pass the sign-off. The MIM capacitor and the shielded route are built as primitives, and the cell and the clock delay are drawn from them and signed off after extraction, with the faults ``pair_missized`` and ``hold_shorted``. The cell at the crossing of ss, -40 C and 1.62 V is studied. The bank ``fir4`` with its bias and VB block exists as a schematic, and its ``fir``, ``edges`` and ``interface`` benches run in the sign-off on it. The bank's layout and the other crossings are not built yet. Where a finding is covered by one of them, the table names the part whose issue adds the covering test, and the finding stays open until that issue closes.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - DR1
     - X sat on the OTA's inverting input and the memory pair inverts again, so the loop had positive feedback. At tt, 27 C the gate latched at 1.04 V whatever the input.
     - high
     - X moved to the non-inverting input and VB to the inverting input.
     - The sample-and-hold cell's issue, ``loop`` bench for sign, unity-gain frequency and phase margin. The crossings study, start-up from G at 0 V and at VDD.
     - met. ``loop_margin`` holds after extraction at every corner. From G at VDD the cell needs three windows, listed as ``pilaster:miss:acquire_from_vdd``
   * - DR2
     - A resistor zero in the hold branch gave at most 42 degrees of lead against the pair's 96 fF on G. S2 measured 74 kOhm at G = 0.9 V at ss, -40 C, and a 20 ns window left 6.6 % settling error there.
     - high
     - Miller capacitor from G to Mm's drain with a nulling resistor near VB, a wider pair, S2 of at most 5 kOhm at the highest G and a 34 ns window. S2 stays on G because a hold at VB would need about 60 dB of OTA gain.
     - The sample-and-hold cell's issue, ``loop_margin`` row at +ifs and -ifs at every corner. The bank's issue, ``tap_settling`` row on the ``fir`` bench.
     - met on the schematic with the window closing at 40 ns (DR33). ``tap_settling`` reads at most 0.33 % at ss 125 C
   * - DR3
     - Only the rising step was acquired. It ends at 25 uA where gm is highest and reached 0.5 % in 43 ns, while the falling step took 204 ns.
     - medium
     - Every cell acquires steps in both directions and the worse error is reported.
     - The bank's issue, ``fir`` bench, and a unit test of the settling calculation with unequal rising and falling errors in both orders.
     - met on the schematic. The ``fir`` bench steps every cell both ways, and ``tests/test_fir_figures.py`` checks the worse of unequal rising and falling errors in both orders
   * - DR4
     - Mo's drain Y carries the input current into the ladder's input resistance while X stays at VB. At 125 C a +10 uA impulse at word 3F read 60.1 to 60.6, or 2.4 to 2.9 LSB of error.
     - high
     - A replica of the ladder input, two units with gates at VDD, between X and Mm's drain, and a wider pair. A check deck then read 63.00 at +10 uA and -10 uA at all three corners at 125 C.
     - The sample-and-hold cell's issue, DC check with and without the replica. The bank's issue, weight rows at 125 C.
     - met on the schematic. The weight rows read at most 0.37 LSB, at ss 125 C
   * - DR5
     - Nothing held IN between windows, and 10 uA drives 10 to 20 fF into a rail within 2 ns. A dump switch in each slice instead split the input 2.5 uA into X and 7.5 uA into DUM, about 47 LSB.
     - high
     - One switch Sd for the bank, gated by the NOR of the four delayed phases and overlapping S1 at both edges.
     - The bank's issue, ``in_excursion`` row on the ``edges`` bench.
     - met on the schematic, with Sd's gate as DR16 gives it. ``in_excursion`` holds on the ``edges`` bench
   * - DR6
     - With its well at VDD the OTA pair needs 1.234 V from source to gate at ss, -40 C. That left the tail 0.166 V at VB 0.40 V and -14 mV at a 1.62 V supply, and a W 8 L 2 tail gave 15.3 uA instead of 20 uA.
     - medium
     - The pair in its own n-well tied to its source and wider, a tail W/L of at least 20, and VB held to 0.40 V +/- 20 mV. The 1.62 V crossing at ss, -40 C is expected to miss and is listed unless the OTA changes.
     - The sample-and-hold cell's issue, ``loop`` bench at ss, -40 C. The crossings study.
     - built. At ss -40 C and 1.62 V the tail keeps 0.044 V against 0.157 V, listed as ``pilaster:miss:crossing_tail``
   * - DR7
     - At ff, -40 C the four ladders join SUM to DUM through 1.15 mS for words 3F,15,0B,06. A next stage with 1 mV between its virtual grounds adds 1.15 uA of offset against the 200 nA row, and the ideal bench sources hide it.
     - medium
     - An interface tolerance of 0.1 mV in the datasheet, a bench case with the nodes 0.5 mV apart whose miss is listed, and a DUM servo if a real next stage cannot meet the tolerance.
     - The bank's issue, ``differential_na_per_mv`` on the ``interface`` bench, with SUM 0.5 mV above DUM.
     - built on the schematic. The bank reads 538 to 1143 nA per mV between SUM and DUM, so its worst schematic offset leaves the tolerance that ``fir4.rst`` states. The servo is not built
   * - DR8
     - The locked rows and faults make 558 ngspice runs, 540 of them on the ladders at 5 to 8 s each. On 2 cores the ladders alone take 21 minutes, so the 60-minute limit holds only if one extracted bank run stays under about 3.4 minutes.
     - medium
     - Time one extracted bank run before the bench's length is fixed. The ladder fault uses the nominal DNL row without samples, and the delay fault uses the short ``edges`` bench.
     - The wall time of CI, recorded in each issue's closing note. The MOCD part, both MOCDs with their 30-sample rows and the three MOCD faults, took 118 s for the whole ``.ci/run`` on 8 cores at commit 8a35706. The bank's ``fir`` run on the schematic takes 6 to 8 minutes with six runs on eight cores, and ``fir4.rst`` gives the CI estimate with the bank extracted.
     - measured, the estimate for the extracted bank misses the limit
   * - DR9
     - The overdrive used 0.75 V where its basis gives 0.81 V. The forced dump adds 1.75 bit changes per MOCD per cycle to the 3.5 of the rotation, and gm of Mo at 15 uA is 95 to 140 uS, not 150 uS.
     - low
     - The budget table was recomputed, with an overdrive of 0.59 V, 30 uA of gate switching, at most about 111 nA of injection offset and a supply of about 340 uA.
     - The MOCD rows on the ``ladder`` bench in the six-bit MOCD's issue. The bank's issue, ``supply_current`` and ``injection_offset`` rows.
     - MOCD rows met. On the schematic the bank draws 372 to 389 uA and its offset reaches 170 nA at ss -40 C

Cases of the second review
--------------------------

A second review read the plan and the specification and raised two cases without simulating them. Both held for the plan. Neither part they concern is built yet, so the first was worked by arithmetic and the second by one device at the corners. The changed plan took up the first case as DR10 and the second as DR11, in the next section, and the rules it settles for the cell and the bank interface are in ``sicell.rst``.

.. list-table::
   :header-rows: 1
   :widths: 24 10 46 20

   * - Case
     - Held for the plan
     - What the run showed
     - State
   * - A next stage that holds SUM and DUM together 5 mV above VB moves X and D by 5 mV at the start of hold, and Cc couples the step into G. Each cell then adds a held offset that no bench sees, and the DR7 servo does not cure it because it holds DUM at SUM.
     - yes
     - Arithmetic only, since the cell does not exist. With Cc/Ctot = 0.3 pF / 0.73 pF, G rises 2.05 mV and each cell gains 195 to 288 nA at gm 95 to 140 uS. Words 3F,36,2E,27 weigh the cells by 3.16 in all, so the bank offset is 0.62 to 0.91 uA against the 200 nA row.
     - not built yet, taken up as DR10 and the case listed as pending
   * - In hold the stored current flows from DUM through S3 into X, so X and D drop by i x Ron(S3) and Cc passes the drop to G. The held current loses gm x Ron(S3) x Cc/Ctot of itself. The ``size`` objective cancels this static gain error and so favours a small S3.
     - yes, and larger than the case estimated
     - A single-device ngspice operating point of nfet_01v8 W 1 L 0.15, gate at 1.8 V, ends near 0.40 V, 10 uA in either direction, at tt 27 C and at ss and ff at -40 C and 125 C. Ron is 0.84 kOhm at ff, -40 C to 1.88 kOhm at ss, 125 C. The held gain error is 3.3 to 7.4 % at 95 uS and reaches 10.8 % at 140 uS at ss, 125 C, which is 6.8 LSB at word 3F. The case estimated 2.6 to 5.5 %, and the budget is 0.5 %. At W 22 the same run gives 68 Ohm and 0.39 % at ss, 125 C.
     - not built yet, taken up as DR11 and the case listed as pending

Findings of the review of the changed plan
------------------------------------------

DR10 and DR11 are the two cases of the second review in the section above, cases that the first review had missed. The changed plan of the sample-and-hold cell and of the bank interface took them up, and one reviewer who had only the requirements and the changed plan then worked cases by hand on it and found DR12 to DR16. DR17 came after that review, from a transistor-level feasibility study of the cell. No requirement or limit was eased. The source is "Design review of the plan", section "Review of the changed plan", and the changed plan is "pilaster architecture", sections "Switched-current sample-and-hold", "The next stage" and "Budgets".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - DR10
     - The first case of the second review. The cell sampled with X held at VB and held with X tied to DUM, so when the next stage kept SUM and DUM together above VB, X and D jumped by that shift as the hold began and Cc carried the jump into G.
     - high
     - The OTA's inverting input senses DUM in place of the VB of DR1's fix, so X sits at the potential of DUM in the window and in hold. A bench case shifts SUM and DUM together by 1 mV and prints the resulting offset per mV.
     - The sample-and-hold cell's issue, ``common_na_per_mv`` on the ``clocking`` bench. The bank's issue, the ``interface`` bench.
     - built on the schematic. ``common_na_per_mv`` is -0.12 to 3.99 nA per mV over the corners in the ``clocking`` bench of the sign-off run that added ``sicell.rst``. The bank's ``interface`` bench reads 0.9 to 9.8 nA per mV of SUM and DUM both above VB
   * - DR11
     - The second case of the second review. Only in hold did the stored current pass through S3, so X and D dropped by its Ron times the current and Cc carried the drop into G. The settling difference and the injected offset of the sizing objective both cancel this error, so the objective was blind to it.
     - high
     - A second switch S3r, equal to S3 and always on, carries the current from X to node A in the window, and S3 ties A to DUM in hold. D then sees the same drop in both phases. The held gain error becomes a figure of the ``clocking`` bench, a binding row of the project and a term of the ``size`` objective.
     - The sample-and-hold cell's issue, ``held_gain`` row at every corner.
     - built on the schematic. S3r, S3 and a third equal switch S3y are W 10 L 0.15, and ``held_gain`` holds at 0.17 to 0.28 % over the corners in the same run. The row stays pending until the layout exists
   * - DR12
     - At J of 15 uA the falling full-scale step leaves Mm with 5 uA, about 55 uS. The second pole of the Miller loop cannot rise above gm of Mm over the capacitance of G, and the nulling resistor only moves it to 1/(Rc C_G). With 0.43 pF on G the closed loop's time constant was 15.6 ns or more, so about 12 % of the step was still there when the 33.6 ns window closed, and 0.25 % would have taken 94 ns.
     - high
     - J of about 30 uA with the OTA tails cut to about 20 uA, for a supply of 380 uA. The pair is sized for a saturation voltage of 0.2 V at J + ifs, and the sizing keeps 2 ln(400) C_G/gm(J - ifs) under 28 ns at every corner. If the Miller loop cannot meet that and the offset together, a second OTA stage drives G at low impedance and the loop is compensated at X.
     - The sample-and-hold cell's issue, ``cell_settling`` row on the ``clocking`` bench. The bank's issue, ``tap_settling`` row.
     - built on the schematic. With J of 32 uA and a memory pair of W 24 L 1, 2 ln(400) C_G/gm(J - ifs) is 8.4 to 9.8 ns from ``python3 -m pilaster.char.budget``, and ``cell_settling`` holds at 0.014 to 0.22 % in the same sign-off run. The Miller loop met settling and offset together, so no second stage was needed
   * - DR13
     - For a W 8 L 2 pair at tt, 27 C the threshold difference has a sigma of 1.77 mV. Multiplied by the difference of gm between 25 uA and 15 uA it moves the baseline-subtracted weight by about 85 nA, or 0.85 %, and the current factors add about 0.35 %. At word 3F that is 0.58 LSB sigma, enough for about one bank in three to miss 1 LSB on some tap, and the nominal weight rows cannot see it.
     - high
     - The pair is sized for a gain sigma of at most 0.35 % where settling and offset allow. The cell's held gain over a 30-sample draw is printed as a stretch row, and later the bank's weights. The weight rows of the specification stay nominal as written.
     - The sample-and-hold cell's issue, stretch row ``held_gain_mc`` on the ``clocking`` bench.
     - measured, not met. ``held_gain_mc`` has a sigma of 1.27 % over 30 samples at tt against 0.35 %, listed as ``pilaster:miss:held_gain_mc``
   * - DR14
     - The headroom row set VB against the saturation voltage, but D sits at v(DUM) - (Ron + R) i. At ss, 125 C with R of 4.8 kOhm and S3r of W 1 L 0.15, +ifs drops 67 mV, so with DUM at 0.38 V D stood at 0.313 V. That is 53 mV above the pair's 0.26 V against a limit of 0.1 V, and a higher VB would take the headroom of the OTA tail at ss, -40 C.
     - medium
     - The headroom is computed at D and at Y. S3 and S3r are made wide enough for a Ron under 0.5 kOhm, and the pair sizing of DR12 holds at ss, 125 C.
     - The sample-and-hold cell's issue. Its user guide gives both headrooms from an operating point at ss, 125 C at +ifs, and the ``held_gain`` row shows any compression at +ifs.
     - met after extraction. D and Y keep 0.204 V above the pair's saturation voltage at ss 125 C at +ifs in hold, from the extracted ``clocking`` run at ss 125 C of ``signoff run signoff/fir4.toml`` with Cc of 15 um, before the clock delay was redrawn, and the saturation voltage of ``python3 -m pilaster.char.budget``. On the schematic they keep 0.204 and 0.205 V
   * - DR15
     - X sits (V_G - V_O0)/A1 away from DUM in the window and at the potential of node A in hold. With about 0.15 V of swing on G over full scale and an OTA gain of 60, that step differs by 2.5 mV between +ifs and -ifs, a held gain error of 0.49 to 0.73 % with no mismatch at all. A 50 mV difference between V_G(J) and V_O0 adds 32 to 48 nA of offset to a cell. The Ron of two W 1 switches differs by 2.1 % sigma, so what DR11 leaves is 0.21 to 0.69 % at 3 sigma rather than 0.1 %.
     - medium
     - An OTA gain of at least 300. The injection share of the offset also carries the OTA's terms. S3 and S3r are made wider and drawn interdigitated.
     - The sample-and-hold cell's issue, ``held_gain`` row and ``offset_delayed_na`` on the ``clocking`` bench. The bank's issue, ``injection_offset`` row.
     - in part. The held gain holds, but the OTA's gain is 107 to 133, not 300, listed as ``pilaster:miss:ota_gain``. ``offset_delayed_na`` is -43 to 34 nA over the corners in the sign-off run. The switches are not drawn yet, so their interdigitation waits for the layout
   * - DR16
     - The gate of Sd was the NOR of the four delayed phases. At the end of the window the delayed phase opened S1 directly, but Sd closed one NOR delay later, about 0.3 ns at ss, -40 C. With 10 uA into about 30 fF, IN moved about 100 mV in that gap, twice the ``in_excursion`` limit.
     - medium
     - Sd's gate becomes the NOR over the four taps of PHIk AND its delayed phase, in place of the gate of DR5's fix. Sd then closes as PHIk falls and opens only once the delayed phase has risen.
     - The bank's issue, ``in_excursion`` row on the ``edges`` bench at ss, -40 C at both edges.
     - met on the schematic. ``in_excursion`` reads 26.9 to 41.6 mV over the six points, and its worst at ss -40 C is 35.8 mV
   * - DR17
     - In the tuned design of the feasibility study, with J of 35 uA, Cc of 0.23 pF at G, Rz of 13 kOhm and an OTA pair of W 4 L 1, a 2 mV source in series with the OTA input moved the held output by 195 nA at tt, 27 C, 259 nA at ss, -40 C and 147 nA at ss, 125 C. In hold the sense side returns to DUM, so D steps by the OTA's offset and Cc carries the step into G. The pair's offset sigma of about 3.5 mV then gives each cell a few hundred nA of offset sigma, which the nominal offset row cannot see.
     - high
     - The cell's issue compares Cc at G with Cc from D to the OTA output O, which measured 5 to 12 nA per mV, and sizes S2, the hold capacitance and the OTA pair for injection with that connection. The held offset and held gain over a 30-sample draw are printed.
     - The sample-and-hold cell's issue, stretch rows ``offset_mc`` and ``held_gain_mc`` on the ``clocking`` bench.
     - measured on the schematic. A 2 mV source in series with the OTA input moved the held output by 122 to 200 nA per mV with Cc at G and 7 to 44 nA per mV with Cc at O. The offset sigma over 30 samples at tt is 680 nA with Cc at G and 570 nA with Cc at O. The cell keeps Cc at G for its nominal offset, as ``sicell.rst`` explains, and ``offset_mc`` is listed as ``pilaster:miss:offset_mc``

Review of the open rules
------------------------

The rules that the two cases of the second review set waited for their own review in a file of open rules. That review is the review of the changed plan, and it has reported, with its findings at DR12 to DR16 in the table above. The changed plan settles every one of those rules, so the file is gone and the rules stand in ``sicell.rst``, the cell's user guide.

Findings of the review of the plan for the layouts and the bank
---------------------------------------------------------------

One fresh reviewer read the requirements and the plan after the cell's schematic had landed, with the changes for the primitives, the cell's layout, the bias block, the supply budget and the sizing speed. It reported five findings. DR18 and DR22 did not hold when checked against the landed code and runs, and DR19 to DR21 changed the plan. The source is "Design review of the plan", section "Review of the plan for the layouts and the bank".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case or claim
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - DR18
     - The claim was that the MIM capacitor is 12.6 % larger at cap high, so settling at ss would be about 0.44 % on the schematic and the phase margin at ff would lose 3.5 degrees.
     - not a fault
     - None. The sign-off runs the cell's rows at the locked corners, which take ss with high and ff with low resistance and capacitance, and the sizer swaps the kit's nominal resistor and capacitor files for the same levels. The landed figures already hold at those corners. The layout's extraction has 3.7 degrees of phase margin to spend.
     - ``loop_margin/schematic`` and ``cell_settling/schematic`` in every sign-off run, at the locked corners. The cell's layout issue, the same rows after extraction.
     - held on the schematic. After extraction the margin took 9 degrees in the first layout, and Cc of 15 um restores the row with 0.7 degrees to spare at ff -40 C
   * - DR19
     - With the plan's bound of 3 minutes for an extracted bank run, the ``fir`` bench at six points and a 30-sample draw of weights, offset and settling make 36 runs, 108 core-minutes or 54 minutes on two cores, before the cell's draws, the rival cell, the faults, DRC, LVS and extraction.
     - high
     - The bank's 30-sample draws run outside CI through ``pilaster fir --mc 30`` and at review. CI runs the bank's benches at the six corner points only.
     - The bank's issue, which times one extracted ``fir`` run and states the CI total for two cores.
     - open. With the bank on its schematic a ``fir`` run takes 6 to 8 minutes, and the sign-off is estimated at about 150 core-minutes now and about 450 with the bank extracted, about 4 hours on two cores. The estimate and the levers are in ``fir4.rst``, and the case is listed as ``pilaster:miss:ci_time``
   * - DR20
     - The primitive table drew Jm and Jo with the unit-array mirror, whose reference is diode-connected. Jm as that reference ties D to VBP at about 1 V instead of about 0.33 V, and a separate diode in each cell would split the bias block's current over five diodes or add 128 uA.
     - medium
     - Jm and Jo are drawn as a common-centroid pair with both gates on VBP and no diode. The unit-array mirror serves the bias block and the user's mirror.
     - ``prims.Pair``, whose gates and drains are free (``tests/test_prims.py``). The cell's ``sources`` group, Jm and Jo in the pair's order with both gates on VBP, which LVS matches to the schematic.
     - met. The cell's layout draws Jm and Jo as a common-centroid pair without a diode, and ``signoff run signoff/fir4.toml`` passes its LVS
   * - DR21
     - VBP carries about 2.3 pF of gates, and a quarter-size diode gives it a recovery time constant of about 24 ns. About half of a 100 mV drain kick through the J sources' overlap is still on VBP at the read 15 ns later, about 30 nA a cell, and 1 fF from a phase line adds about 0.58 uA at SUM for words 3F,36,2E,27.
     - medium
     - A full-size VBP diode at J, VBP as a shielded route away from the phase lines, and ``vbp_step_mv`` on the ``fir`` bench. A half-size diode with a bypass capacitor chosen by that figure is the fallback if the supply row needs the current.
     - The bank's issue, ``vbp_step`` row on the ``fir`` bench.
     - met on the schematic, ``vbp_step_mv`` 0.015 to 0.038 mV over the six points
   * - DR22
     - The claim was that the sizer includes the corner's model files one by one instead of loading sky130.lib.spice once per corner, and so drops the pairing of resistors and capacitors with ss and ff.
     - not a fault
     - None. ``pilaster.tech.corner_models`` reads the corner's section of sky130.lib.spice and swaps its nominal resistor and capacitor files for the levels of the lock's corner, and the batch runner loads those lines once per corner process.
     - ``tests/test_batch.py``, which checks the swapped files of ss at high levels and compares a batched trial at ss with the cell's own benches at 125 C.
     - held

Findings of the reviews of the bank's changed plan
--------------------------------------------------

The bank's schematic changed the plan in three places, and each change went to a fresh reviewer who had only the requirements and the changed sections. The first review read a VB made by a string of nine diode-connected pfets and the slow release of Sd, the second the switched-capacitor VB that replaced the string, and the third the window that closes at 40 ns with the final VB and Sd. The reviewers worked by hand and with their own small ngspice decks. DR23 to DR31 are their findings, and DR32 came from the bank's own runs. No requirement or limit was eased. The changed plan stands in ``fir4.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case or claim
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - DR23
     - The first review. VB came from the node 2/9 of the way up a string of nine diode-connected pfets, each in its own well, buffered by an OTA. Each element sees 0.2 V, so the string carries about 4 aA at -40 C and 67 pA at 125 C, less than the 34 pA that each well leaks to the substrate there. The schematic's 0.40 V came from the solver's gmin of 1e-12 S, and with the kit's well diodes VB read 50 mV at 125 C.
     - high
     - VB is a switched-capacitor ratio of VDD with MIM units, which needs no DC current in its divider. The plan's sentence that Cc is the one passive device no longer holds.
     - ``tests/test_bias.py``, whose run holds VB within its window with a gmin of 1e-15, and the ``vb_level`` row.
     - met on the schematic. The divider gives 0.4017 to 0.4024 V over the six points
   * - DR24
     - The first review. From a supply ramp at -40 C the string's node stayed near 0.91 V after 1 ms, and on the project's own deck VB reached 0.401 V only after about 1 s.
     - high
     - The same as DR23. The switched-capacitor divider settles from 0 V in about four frames.
     - ``vb_level``, which reads VB from the fifth frame on.
     - met on the schematic
   * - DR25
     - The first and second reviews. VB is a ratio of VDD, so at 1.62 V it reads about 0.36 V, below the row's 0.38 V, and VB stays in its window only for VDD from about 1.71 V to 1.88 V. No fixed ratio of VDD can hold the window over a 10 % supply range.
     - high
     - None in this release. No MOS-only reference studied here held 20 mV over the corners without following VDD. The case stands in the crossings study as ``pilaster:miss:crossing_vb``.
     - The crossings study outside CI.
     - open, listed
   * - DR26
     - The first review, with an ideal cell behind S1. When PHIk falls, Sd's gate rises fast while S1 is still on, and IN peaked 82 to 102 mV from VB.
     - medium
     - None. With the bank's own cells the falling edges stay within 20 to 39 mV on the ``edges`` bench.
     - ``in_excursion`` on the ``edges`` bench.
     - did not hold for the bank
   * - DR27
     - The first review. The plan said that Sd closes 0.4 ns before S1 opens, but Sd is triggered by PHIk falling, which leads the delayed phase by only 0.2 to 0.4 ns. Sd's gate crossed half the supply 54 to 210 ps ahead of the delayed phase.
     - low
     - The guide says that Sd closes as soon as PHIk falls, before S1 opens, and gives no lead it cannot keep.
     - ``in_excursion`` on the falling edges.
     - text mended
   * - DR28
     - The first review. The long pull-down of Sd's inverter couples the NAND4's falling edge onto Sd's gate, which undershoots to about -0.6 V. The bank's own run at ff -40 C shows -0.55 V, and 2.1 V of overshoot on the other edge.
     - low
     - None yet. A short nfet in series with a long one whose gate sits at VDD removes the coupling, and in the bank's runs it raised the rising-edge excursion to 62 mV. The case is listed as ``pilaster:miss:sd_gate_swing``.
     - The bank's layout issue.
     - open, listed
   * - DR29
     - The first and third reviews. Sd's gate falls in about 0.25 ns, not over the nanosecond the changed plan claimed.
     - low
     - The guide gives the measured fall time. The slow release still lowers the rising-edge excursion from up to 72 mV with a short pull-down to the figures of the ``edges`` bench.
     - ``in_excursion`` on the rising edges.
     - text mended
   * - DR30
     - The second review. With a hold capacitor of 4 units VB was still 7 mV low when the benches began to read, and the bank's zero reads followed that drift at about 200 nA per mV of DUM between a sample and its read.
     - medium
     - A hold capacitor of 1 unit, which settles the divider within about four frames, and reads from the fifth frame on.
     - ``offset_na`` and the weight rows on the ``fir`` bench.
     - met on the schematic
   * - DR31
     - The third review. When a window opens on an input that has changed by full scale since its cell last sampled, IN strays 98 to 117 mV from VB for several nanoseconds while the cell's loop takes the new current. The ``edges`` bench judges only the handovers of windows whose cell samples the level it held.
     - high
     - None yet. The row judges the switching edges, and the bench prints the excursion over every window as ``window_excursion_mv``, 101 to 163 mV over the six points. A driver of IN must tolerate it, or Sd must hand the current over over several nanoseconds from a current-limited pull-down. The case is listed as ``pilaster:miss:acquire_excursion``.
     - ``window_excursion_mv`` on the ``edges`` bench, printed.
     - open, listed
   * - DR32
     - The bank's own runs. The hold switch of the first switched-capacitor divider moved with PHI3, so VB and the bench's DUM stepped by about 1.4 mV at the end of tap 3's window, and the bank's offset reached 420 nA at ff -40 C.
     - high
     - A latch of two NOR gates holds the switch on from PHI3's rise to PHI4's rise, so its edges fall at the start of a window, and a half-size dummy on N2 takes back its charge.
     - ``injection_offset`` on the ``fir`` bench.
     - met on the schematic
   * - DR33
     - The bank's own runs. With the window closing at 35 ns a full-scale step left 0.71 % in the bank and 0.68 % in the cell at ss 125 C on the schematic, against the 0.5 % row. The nulling nfet spreads 2.2 times from ff -40 C to ss 125 C, and no Cc and Rc of the 134 pairs tried on the schematic reached 0.25 % without losing the margin that extraction needs.
     - high
     - The window closes at 40 ns and the input changes at 45 ns, which leaves the MOCD 9.6 ns after its release. The third review read this timing.
     - ``tap_settling`` on the ``fir`` bench and ``cell_settling`` on the ``clocking`` bench.
     - met on the schematic
   * - DR34
     - The schematic's figures hold only with ideal sources on IN and PHI. Kit buffers on PHI, capacitance on IN or extracted cells make rows miss.
     - high
     - None. The guide and pending list state it.
     - none
     - open

The third review also found that the cell's settling reaches 0.66 % at ss 125 C and 1.62 V (``pilaster:miss:crossing_settling``), that the delay from PHIk to PHIDk has only 5 ps of margin at ff -40 C on the schematic, that the words change at the read instant so that a word bus running early would corrupt the read, and that the product holds neither SUM nor DUM. The guide states that the words must change after the read and that the next stage holds SUM and DUM.
