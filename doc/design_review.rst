Design review
=============

The plan of the tap bank was reviewed once before any design work began. This table lists each finding of that review, the case that failed, the fix, and the test or run that covers it. Use it to see which check guards a fix before you change the part it belongs to.

Only the six-bit MOCD is being built now. That is ``mocd6``, its ``ladder`` bench with INL and DNL, and its sign-off of DRC, LVS and extraction. The sample-and-hold cell (``sicell``), the ``loop``, ``clocking``, ``fir`` and ``edges`` benches, the bank ``fir4``, the bias and VB block and the crossings study are not built yet. Where a finding is covered by one of them, the table names the part whose issue adds the covering test, and the finding stays open until that issue closes.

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
     - not built yet
   * - DR2
     - A resistor zero in the hold branch gave at most 42 degrees of lead against the pair's 96 fF on G. S2 measured 74 kOhm at G = 0.9 V at ss, -40 C, and a 20 ns window left 6.6 % settling error there.
     - high
     - Miller capacitor from G to Mm's drain with a nulling resistor near VB, a wider pair, S2 of at most 5 kOhm at the highest G and a 34 ns window. S2 stays on G because a hold at VB would need about 60 dB of OTA gain.
     - The sample-and-hold cell's issue, ``loop_margin`` row at +ifs and -ifs at every corner. The bank's issue, ``tap_settling`` row on the ``fir`` bench.
     - not built yet
   * - DR3
     - Only the rising step was acquired. It ends at 25 uA where gm is highest and reached 0.5 % in 43 ns, while the falling step took 204 ns.
     - medium
     - Every cell acquires steps in both directions and the worse error is reported.
     - The bank's issue, ``fir`` bench, and a unit test of the settling calculation with unequal rising and falling errors in both orders.
     - not built yet
   * - DR4
     - Mo's drain Y carries the input current into the ladder's input resistance while X stays at VB. At 125 C a +10 uA impulse at word 3F read 60.1 to 60.6, or 2.4 to 2.9 LSB of error.
     - high
     - A replica of the ladder input, two units with gates at VDD, between X and Mm's drain, and a wider pair. A check deck then read 63.00 at +10 uA and -10 uA at all three corners at 125 C.
     - The sample-and-hold cell's issue, DC check with and without the replica. The bank's issue, weight rows at 125 C.
     - not built yet
   * - DR5
     - Nothing held IN between windows, and 10 uA drives 10 to 20 fF into a rail within 2 ns. A dump switch in each slice instead split the input 2.5 uA into X and 7.5 uA into DUM, about 47 LSB.
     - high
     - One switch Sd for the bank, gated by the NOR of the four delayed phases and overlapping S1 at both edges.
     - The bank's issue, ``in_excursion`` row on the ``edges`` bench.
     - not built yet
   * - DR6
     - With its well at VDD the OTA pair needs 1.234 V from source to gate at ss, -40 C. That left the tail 0.166 V at VB 0.40 V and -14 mV at a 1.62 V supply, and a W 8 L 2 tail gave 15.3 uA instead of 20 uA.
     - medium
     - The pair in its own n-well tied to its source and wider, a tail W/L of at least 20, and VB held to 0.40 V +/- 20 mV. The 1.62 V crossing at ss, -40 C is expected to miss and is listed unless the OTA changes.
     - The sample-and-hold cell's issue, ``loop`` bench at ss, -40 C. The crossings study.
     - not built yet
   * - DR7
     - At ff, -40 C the four ladders join SUM to DUM through 1.15 mS for words 3F,15,0B,06. A next stage with 1 mV between its virtual grounds adds 1.15 uA of offset against the 200 nA row, and the ideal bench sources hide it.
     - medium
     - An interface tolerance of 0.1 mV in the datasheet, a bench case with the nodes 0.5 mV apart whose miss is listed, and a DUM servo if a real next stage cannot meet the tolerance.
     - The bank's issue, sensitivity case on the ``fir`` bench.
     - not built yet
   * - DR8
     - The locked rows and faults make 558 ngspice runs, 540 of them on the ladders at 5 to 8 s each. On 2 cores the ladders alone take 21 minutes, so the 60-minute limit holds only if one extracted bank run stays under about 3.4 minutes.
     - medium
     - Time one extracted bank run before the bench's length is fixed. The ladder fault uses the nominal DNL row without samples, and the delay fault uses the short ``edges`` bench.
     - The wall time of CI, recorded in each issue's closing note. The MOCD part is measured by the CI run of the six-bit MOCD's issue. The bank part, with the timed bank run, waits for the bank's issue.
     - MOCD part being built, bank part not built yet
   * - DR9
     - The overdrive used 0.75 V where its basis gives 0.81 V. The forced dump adds 1.75 bit changes per MOCD per cycle to the 3.5 of the rotation, and gm of Mo at 15 uA is 95 to 140 uS, not 150 uS.
     - low
     - The budget table was recomputed, with an overdrive of 0.59 V, 30 uA of gate switching, at most about 111 nA of injection offset and a supply of about 340 uA.
     - The MOCD rows on the ``ladder`` bench in the six-bit MOCD's issue. The bank's issue, ``supply_current`` and ``injection_offset`` rows.
     - MOCD rows being built, bank rows not built yet

Cases of the second review
--------------------------

A second review read the plan and the specification and raised two cases without simulating them. Both held for the plan. Neither part they concern is built yet, so the first was worked by arithmetic and the second by one device at the corners. The rules they set for the parts are in ``open_rules.rst``.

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
     - not built yet, rule carried into the part's description and the case listed as pending
   * - In hold the stored current flows from DUM through S3 into X, so X and D drop by i x Ron(S3) and Cc passes the drop to G. The held current loses gm x Ron(S3) x Cc/Ctot of itself. The ``size`` objective cancels this static gain error and so favours a small S3.
     - yes, and larger than the case estimated
     - A single-device ngspice operating point of nfet_01v8 W 1 L 0.15, gate at 1.8 V, ends near 0.40 V, 10 uA in either direction, at tt 27 C and at ss and ff at -40 C and 125 C. Ron is 0.84 kOhm at ff, -40 C to 1.88 kOhm at ss, 125 C. The held gain error is 3.3 to 7.4 % at 95 uS and reaches 10.8 % at 140 uS at ss, 125 C, which is 6.8 LSB at word 3F. The case estimated 2.6 to 5.5 %, and the budget is 0.5 %. At W 22 the same run gives 68 Ohm and 0.39 % at ss, 125 C.
     - not built yet, rule carried into the part's description and the case listed as pending

Review of the open rules
------------------------

The rules in ``open_rules.rst`` change the plan of the sample-and-hold cell and of the bank's interface. Their own review, by a fresh reviewer given only the requirements and the changed plan, has not reported yet. Until it does, the rules stand unreviewed, and the pending row ``pilaster:miss:open_rules_review`` lists them.
