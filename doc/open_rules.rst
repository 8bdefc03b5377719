Open rules for parts not built yet
==================================

These rules bind two parts that are not built yet, the switched-current sample-and-hold cell (``sicell``) and the interface of the four-tap bank (``fir4``). They come from the cases of the second review listed in ``design_review.rst``. If you design one of these parts, you meet its rules in the part's first issue.

Sample-and-hold cell
--------------------

During the window the OTA holds the sense node X at VB. In hold, S3 ties X to DUM and the stored current i flows through S3, so X and Mm's drain D drop by i x Ron(S3). Cc couples that drop into the hold node G in the ratio Cc/Ctot, where Ctot is Cc plus the gate capacitance on G. The held current then loses gm x Ron(S3) x Cc/Ctot of itself. The loss is proportional to i, so it is a gain error, and the settling difference and injected offset of the ``size`` objective both cancel it.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - What you do
   * - Held gain error budget
     - Keep gm x Ron(S3) x Cc/Ctot under 0.5 % at every corner and temperature.
   * - Measurement
     - Measure the held gain error of ``sicell`` at +ifs and at -ifs at every corner in the cell's first issue.
   * - Sizing
     - Include the worst held gain error in the ``size`` objective.

The planned S3 of W 1 L 0.15 misses the budget at every corner. The table gives a single-device ngspice operating point of nfet_01v8 with its gate at 1.8 V, its bulk at 0 V and both ends near 0.40 V, carrying 10 uA in either direction. Ron is the larger of the two directions, and the error uses Cc 0.3 pF and Ctot 0.73 pF.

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

The worst corner is ss, 125 C. Scaling Ron as 1/W asks for W 22 at gm 140 uS. A narrow device has more than 1/W of resistance, so a narrower S3 also meets the budget, though with less margin.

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

Use the gm of the memory device you choose, at its 15 uA bias with its drain at 0.40 V. The plan's budget of 95 to 140 uS is close to that of W 8 L 4. A shorter or wider device raises gm, and S3 must then widen in proportion.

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

A wider S3 loads X with more drain capacitance during the window, so the ``loop`` bench must carry the S3 you choose.

Bank interface
--------------

The cell samples with X at the bank's VB and holds with X tied to DUM. If the next stage holds DUM away from VB, X and D step by that difference at the start of hold and G follows in the ratio Cc/Ctot. Every cell then adds a fixed current to its held value, and SUM carries the sum of these currents weighted by word/64. The DR7 servo holds DUM at the potential of SUM, so a shift of both together passes through it. The testbenches hold SUM and DUM at v(VB) or move them apart, so none of them shows this term.

The table gives the offset that a common shift of SUM and DUM adds, with Cc/Ctot of 0.41 and words 3F,36,2E,27, whose weights sum to 3.16.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - gm (uS)
     - Per cell (nA per mV)
     - Bank offset (nA per mV)
   * - 95
     - 39
     - 123
   * - 140
     - 58
     - 182

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - What you do
   * - Tolerance of DUM against VB
     - State in the datasheet that the next stage holds DUM within +/- 0.25 mV of VB. This keeps the term to 45 nA, under a quarter of the 200 nA offset row.
   * - Tolerance of SUM
     - State that SUM stays within the 0.1 mV of DUM that DR7 sets, and so within 0.35 mV of VB.
   * - Bench case
     - Add a ``fir`` bench case that moves SUM and DUM together to v(VB) + 1 mV. Take the worst rise of the offset over the corners as the sensitivity, and set the datasheet tolerance to 50 nA divided by it.

The three terms of the offset row do not yet fit it. Before the datasheet states its two tolerances, divide the row among them again, by tightening a tolerance or by removing a term in the cell.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Term
     - Basis
     - Worst estimate (nA)
   * - Charge injection
     - the plan's budget
     - 111
   * - SUM 0.1 mV from DUM
     - 1.15 mS at ff, -40 C for words 3F,15,0B,06 (DR7)
     - 115
   * - DUM 0.25 mV from VB
     - gm 140 uS
     - 45
   * - Sum
     - against the 200 nA row
     - 271
