Plan of the sample-and-hold cell
================================

The switched-current sample-and-hold cell ``sicell`` is not built yet. This guide gives you the rules that the changed plan settles for it, and the cell's first issue meets them. They come from "pilaster architecture", sections "Switched-current sample-and-hold", "The next stage" and "Budgets". The findings behind them are DR10, DR11, DR14 and DR15 in ``design_review.rst``.

Design
------

The cell stores a current on the gate node G of the memory pair Mm and Mo. During its window S1 steers IN into the sense node X, and the OTA drives G through S2 until Mm carries its bias J plus the input current i. In hold S2 is open, G keeps its charge, and Mo draws i out of the MOCD.

Four devices on the sense side keep Mm's drain D from stepping when the cell goes from window to hold.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Device
     - Connection
     - Rule
   * - OTA
     - (+) at X, (-) at DUM, output O drives G through S2
     - Senses DUM, never VB, with a DC gain of at least 300
   * - S3r
     - X to node A, gate at VDD, on in both phases
     - Same size as S3 and interdigitated with it, so that their on-resistances match
   * - S3
     - A to DUM, on outside the window
     - Ron under 0.5 kOhm at ss, 125 C, for headroom at D
   * - Rr
     - A to D, two MOCD units in parallel with their gates at VDD
     - Replica of the MOCD input resistance R

In the window the OTA holds X at the potential of DUM, and i flows from X through S3r and Rr into D. In hold S3 ties A to DUM, and the same i flows from DUM through S3 and Rr. D sits at v(DUM) - (Ron + R) i in both phases, so G sees no step, and only the Ron mismatch of S3 and S3r is left.

The OTA senses DUM because the cell holds with its sense side tied to DUM. With the OTA on VB, any difference between DUM and VB stepped X and D at the start of hold, and Cc coupled the step into G, 39 to 58 nA of held offset per cell and mV. With DUM as the reference, a shift of SUM and DUM together moves X with them and adds no offset to first order.

Held gain
---------

The held gain error is (I held at +ifs minus I held at -ifs) over 2 ifs, minus 1.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - What you do
   * - Budget
     - Keep the absolute held gain error within 0.5 % at tt, ss and ff, each at -40 and 125 C.
   * - Measurement
     - Run the ``clocking`` bench with the cell's output into a real ``mocd6`` at word 3F, hold +ifs and -ifs at every corner, and print ``held_gain_pct``. The project row ``held_gain`` binds it.
   * - Sizing
     - Add the worst held gain error over the corners to the ``size`` objective, beside the worst settling error and the worst injected offset. The error cancels in both of those figures, so without its own term the objective cannot see it.

The plan estimates two terms of the budget.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Estimate
   * - OTA finite gain
     - About 0.1 % at a gain of 300. X sits (V_G - V_O0)/A1 from DUM in the window and at the potential of A in hold, and Cc passes the difference to G.
   * - Ron mismatch of S3 and S3r
     - 0.2 to 0.7 % at 3 sigma for W 1 L 0.15, and less for wider interdigitated switches.

The drains of the pair also stay Ron i apart, because Y sits at v(DUM) - R i. That costs a further gain error of about (gds of Mo plus gds of Jo) times Ron, under 0.2 % for W 1 L 0.15 at 1 uS. If the weight rows need the margin, a third equal switch, always on, between Y and the MOCD input removes it.

These estimates take Cc from G to D. With Cc from D to the OTA output O, G sees D only through the overlap capacitance of Mm, and the cell's issue compares the two connections (DR17).

Sizing S3, S3r and the memory pair
----------------------------------

For the second review the project ran a single-device ngspice operating point of nfet_01v8 W 1 L 0.15 with its gate at 1.8 V, its bulk at 0 V and both ends near 0.40 V, carrying 10 uA in either direction. Ron is the larger of the two directions. The error columns are gm x Ron x Cc/Ctot with Cc 0.3 pF and Ctot 0.73 pF, the held gain error of a single S3 without S3r, which S3r removes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Ron of W 1 L 0.15 (kOhm)
     - Error at gm 95 uS (%)
     - Error at gm 140 uS (%)
   * - tt, 27 C
     - 1.24
     - 4.8
     - 7.1
   * - ss, -40 C
     - 1.19
     - 4.6
     - 6.8
   * - ss, 125 C
     - 1.88
     - 7.4
     - 10.8
   * - ff, -40 C
     - 0.84
     - 3.3
     - 4.8
   * - ff, 125 C
     - 1.34
     - 5.2
     - 7.7

W 1 misses the Ron limit of S3 at every corner, and the worst corner is ss, 125 C. The same run at that corner gives Ron at two larger widths. A single S3 without S3r would have needed one of them to meet the held gain budget. With S3r they show how far Ron falls with width, for the headroom at D and for the mismatch term. A narrow device has more than 1/W of resistance, so Ron falls faster than 1/W as you widen it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - S3 at L 0.15, ss, 125 C
     - Ron (Ohm)
     - Error at gm 140 uS (%)
   * - W 18
     - 84
     - 0.48
   * - W 22
     - 68
     - 0.39

The gain errors of Ron grow in proportion to gm of the memory device. The table gives gm of three candidates at 15 uA with the drain at 0.40 V, over the same five corners. The gm of the error columns above is close to that of W 8 L 4. The changed plan biases the pair at J of about 30 uA, so take gm from an operating point of your own device at your J, and scale the errors with it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Memory device
     - gm at 15 uA over the five corners (uS)
   * - W 8 L 4
     - 96 to 144
   * - W 8 L 2
     - 139 to 200
   * - W 16 L 2
     - 181 to 260

Wider switches load X with more drain capacitance during the window, so the ``loop`` bench carries the S3 and S3r you choose.

Output offset
-------------

The bank's offset row is 200 nA, nominal, with SUM and DUM held at v(VB) by the bench. The changed plan divides it into three terms.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Term
     - Share
     - Basis
   * - Charge injection, with the OTA's finite gain and offset
     - at most 120 nA
     - gm(J) q/C_hold for a residual charge q on the hold capacitance C_hold
   * - SUM against DUM
     - the rest
     - the four ladders join SUM to DUM through 1.15 mS at ff, -40 C for words 3F,15,0B,06 (DR7)
   * - SUM and DUM together against VB
     - zero to first order
     - the OTA senses DUM (DR10)

The plan estimates the injection of one cell at about 50 nA with its start sizes. Words 3F,36,2E,27 weigh the cells by 3.16 in all, so the bank would see about 160 nA, more than the injection share. Measure q first.

The datasheet states the differential sensitivity that the ``interface`` bench measures, and a tolerance of SUM against DUM that keeps the measured injection offset plus the differential term within the row. With injection at its full share the tolerance is 70 uV, and the datasheet gives the figure computed from the measured offset. If a real next stage cannot hold the tolerance, the bank gains a servo that holds DUM at the potential of SUM, and the servo's own offset counts against the same term.

Two bench cases show the interface terms.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Case
     - Benches
     - Figure
   * - SUM and DUM together 1 mV above v(VB)
     - ``clocking`` on the cell, ``interface`` on the bank
     - ``common_na_per_mv``
   * - SUM and DUM 0.5 mV apart
     - ``interface`` on the bank
     - ``differential_na_per_mv``

Under mismatch the OTA's offset Vos adds gm Vos C_couple/C_hold to each cell, where C_couple is the capacitance that couples D to G. That is 75 to 130 nA per mV with Cc at G and 5 to 12 nA per mV with Cc at O. The term is printed over a 30-sample draw at tt and gates nothing.
