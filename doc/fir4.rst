Four-tap tap bank
=================

The bank ``fir4`` is the four-tap circulating FIR filter of "A Programmable Low Voltage Switched-Current FIR Filter for Disk Drive Equalization", sections II and III. Four sample-and-hold cells each sample the input once every four clock cycles and hold it for the other three, and the coefficient words rotate through the four MOCDs as in Table I of that paper. The SUM terminals of the four MOCDs are joined, so the bank's output current at the end of cycle n is the sum over j of (h_j/64) x(n-j+1). This guide covers the bank on its schematic. Its layout follows in the next release step, and until then the sign-off holds the bank's rows to the schematic through their ``/schematic`` items.

Design
------

``blocks.fir4()`` writes the bank's netlist from the landed cells. It holds four slices, the shared dump switch Sd with its gating, and the bias block ``fir4_bias``. Every device is a kit device written by the package, and no instance carries m=.

A slice k holds these parts.

* A ``sicell`` samples IN into its sense node while its delayed phase PHIDk is high and drives the input of its MOCD with the held current.
* A ``mocd6`` divides that current between SUM and DUM by the rotated word Wk.
* A ``clkdelay`` makes PHIDk from PHIk.
* The word gating gives bit b of MOCD k the gates BNk_b = NAND(Wk_b, not PHIDk) and Bk_b = not BNk_b. While PHIDk is high every SUM switch of MOCD k is off and every DUM switch on, so the MOCD dumps the whole current and its input resistance stays that of the ladder. Otherwise the MOCD divides by the word.

Sd joins IN to DUM while no tap samples. Its gate is the NOR over k of (PHIk and PHIDk), a NAND2 per slice, a NAND4 and an inverter. Sd therefore opens only after a delayed phase has closed its S1, and closes as soon as PHIk falls, before that S1 opens. The inverter's nfet is long, so that Sd's gate falls more slowly, in about 0.25 ns at ff -40 C, and the sampling cell's loop takes the input current over more gently. With a short nfet, IN strayed by up to 72 mV as the cell took over.

The bias block feeds IBIAS into five diode-connected nfet units, whose sixteen output units sink J of 32 uA from a full-size diode-connected pfet of J source size. That pfet makes VBP for the J sources and the OTA tails of the four cells.

VB is a switched-capacitor ratio of VDD. MIM units of 8 um by 8 um share their charge in three steps of each frame.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Phase
     - Step
   * - PHI1
     - the upper capacitor (2 units) charges to VDD and the lower capacitor (7 units) empties
   * - PHI2
     - the two share their charge, which leaves both at 2/9 of VDD, 0.400 V
   * - PHI3 rise to PHI4 rise
     - the lower capacitor shares with the hold unit on N2, through a switch whose half-size dummy takes back its charge

A latch of two NOR gates holds the last switch on from the start of PHI3 to the start of PHI4, so its edges fall at the start of a window and never at a cell's sampling instant. A unity-gain OTA, its tail one J source finger on VBP, buffers N2 onto VB. VB follows VDD, so it reads about 0.36 V at 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - IBIAS
     - input
     - 10 uA reference current into the bank
   * - IN
     - input
     - signal current, full scale +/-10 uA, held at the potential of DUM. The figures hold with IN from an ideal current source (`Results on the schematic`_)
   * - PHI1 to PHI4
     - input
     - sampling windows of taps 1 to 4, 1.8 V logic. The figures hold with the benches' ideal edges (`Results on the schematic`_)
   * - W1_5 to W4_0
     - input
     - rotated words of MOCD 1 to 4, MSB first, 1.8 V logic
   * - SUM
     - output
     - weighted sum current, held by the next stage at the potential of DUM
   * - DUM
     - output
     - dumped current, held by the next stage near VB
   * - VB
     - output
     - 0.40 V reference for the next stage's virtual grounds, to be loaded by MOS gates only

The sizes of the gating and Sd are in ``src/pilaster/sizes/fir4.toml`` and those of the bias block in ``src/pilaster/sizes/bias.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Device
     - Size (um)
     - Role
   * - word NAND2 and inverter, per bit
     - nfet W 0.84, pfet W 0.84, inverter nfet W 0.42, pfet W 0.84, L 0.15
     - BNk_b and Bk_b
   * - sampling NAND2 and PHIDk inverter, per slice
     - as the word gates
     - PHIk and PHIDk for Sd, not PHIDk for the word gates
   * - NAND4
     - nfet W 1.68, pfet W 0.84, L 0.15
     - some tap samples
   * - Sd's inverter
     - nfet W 0.42 L 2, pfet W 0.84 L 0.15
     - opens Sd slowly, closes it fast
   * - Sd
     - nfet W 1 L 0.15
     - joins IN to DUM outside the windows
   * - bias mirror
     - nfet W 4 L 4, 5 diode and 16 output units
     - 10 uA into J of 32 uA
   * - VBP diode
     - pfet W 48 L 2, 8 fingers
     - VBP of the J sources and OTA tails
   * - divider
     - MIM 8 by 8 each, 2 upper, 7 lower and 1 hold unit, switches W 0.42 and W 0.84 L 0.15
     - 2/9 of VDD on N2
   * - VB buffer
     - pair pfet W 16 L 2, load nfet W 16 L 4, tail pfet W 6 L 2
     - N2 onto VB, about 4 uA

Timing
------

The clock is 20 MHz, T = 50 ns. Cycle n of a run, counted from 0, belongs to tap n mod 4 + 1.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time in cycle
     - Event
   * - 0
     - the words on W1 to W4 change to the next rotation step
   * - 1 ns
     - PHIk rises, S2 of tap k closes
   * - 1.2 to 1.4 ns
     - PHIDk rises, S1 steers IN into the cell, S3 lets go, MOCD k dumps everything
   * - 40 ns
     - PHIk falls, S2 opens and the gate of the memory pair is held
   * - 40.3 to 40.4 ns
     - PHIDk falls, S1 opens, S3 ties the cell to DUM, MOCD k takes its word
   * - 45 ns
     - the input may change for the next cycle, while Sd holds IN
   * - 50 ns
     - read instant of I(SUM)

The window closes at 40 ns, not at the plan's 35 ns. The cell's loop has a slow closed-loop pole near the zero of its nulling device, whose nfet spreads 2.2 times from ff -40 C to ss 125 C. At ss 125 C a full-scale step therefore left 0.68 % in the cell and 0.71 % in the bank at 35 ns, against 0.30 % and 0.33 % at 40 ns on the schematic. The MOCD keeps 9.6 ns after its release to settle before the read. Every bench takes the close and the input change from ``WINDOW_CLOSE`` and ``INPUT_CHANGE`` in ``src/pilaster/spice/benches.py``.

Rotation
--------

``pilaster.rotation`` gives the word that each MOCD holds in each cycle. In cycle n, counted from 1 as in Table I, MOCD k holds coefficient a_j with j = ((n - k) mod 4) + 1, and a MOCD whose cell has not sampled yet holds no coefficient. ``rotation.schedule(7)`` equals Table I of the paper, which ``tests/test_rotation.py`` reads from ``tests/fixtures/rotation_table_i.md``, a copy made by command. The benches drive each MOCD with ``rotation.held_word``, which wraps the rotation back before the first sample so that every word line is defined from the start.

Benches
-------

The three benches instantiate ``fir4`` and feed it from the bench's sources. The bench gives IBIAS from ground, so the supply current is the bank's alone, and holds SUM and DUM at v(VB) through voltage-controlled sources that act as ammeters. Each deck is generated by ``python3 -m pilaster.spice.benches`` from its template and committed in ``benches/``.

.. list-table::
   :header-rows: 1
   :widths: 12 53 35

   * - Bench
     - What it does
     - Figures
   * - ``fir``
     - three word sets in one transient of 124 cycles. Each set opens with cycles at zero and places an impulse of +ifs in each of the four phases, each followed by four cycles at zero. The first set, 00,00,00,3F, also gives every cell frames at -ifs, -ifs, +ifs, +ifs and -ifs. A copy of the bank with each delayed phase joined to its phase, written into the deck by the generator under the name ``fir4_conventional``, runs beside it at zero input.
     - ``settling_pct``, ``offset_na``, ``offset_conventional_na``, ``delay_error_lsb``, ``set1_error_lsb``, ``set2_error_lsb``, ``idd_ua``, ``vbp_step_mv``, ``vb_v``, and ``delay_freqz_db``, ``set1_freqz_db`` and ``set2_freqz_db``
   * - ``edges``
     - seven frames, four at +ifs and three at -ifs, words 3F,15,0B,06
     - ``clock_delay_ns`` for each edge of each tap, ``in_excursion_mv`` for each edge, ``window_excursion_mv``
   * - ``interface``
     - ten frames at zero input, words 3F,15,0B,06, with SUM and DUM at VB, then SUM 0.5 mV above DUM, then both 1 mV above VB
     - ``differential_na_per_mv``, ``common_na_per_mv``

``python3 -m pilaster.char.fir`` reads the ``fir`` bench's line per cycle. It takes a read only from the fifth frame on, because VB settles from 0 V in about four frames and a cell then needs up to three windows to acquire.

* A zero read is one whose cycle and the seven before it sample zero, so that every cell holds a zero sampled after a zero. ``offset_na`` is the largest absolute SUM current at a zero read, and ``offset_conventional_na`` the same for the copy.
* The weight of tap j from an impulse in cycle c is the SUM current at the read j - 1 cycles later, less the last zero read of the same phase and set, over the impulse. The error is |64 w - word|, and each set's figure is the worst over the four taps and the four phases.
* The settling error compares the read three cycles after a step of 2 ifs with the read after a frame at the same level, in the set 00,00,00,3F, where that read sees the one cell alone. ``settling_pct`` is the worse of the rising and falling step over the four cells, in percent of the step.
* ``idd_ua`` is the largest average supply current over the eight cycles before each set's first impulse.
* ``vbp_step_mv`` is the largest change of VBP from a window's close to each of the four reads that follow it.
* ``vb_v`` is printed twice, the lowest and the highest VB at a read, so that the row judges both.
* Each set's ``freqz_db`` is the largest difference in dB, up to fclk/2, between the response of the mean of the four phases' weights and ``scipy.signal.freqz`` of word/64, from ``pilaster.char.freqz``.

The ``edges`` bench judges the handovers of the windows whose cell samples the level it held in its two windows before. ``in_excursion_mv`` is the largest distance of IN from VB from a phase's edge until both the delayed phase and Sd's gate have crossed 10 % or 90 % of the supply, once for the rising and once for the falling edges. ``window_excursion_mv`` is the largest distance of IN from VB over every window from the fourth frame on, while a cell's loop acquires a new level. It has no row. ``python3 -m pilaster.char.interface`` takes each case's last frame and prints the largest change of the four reads per mV.

Results on the schematic
------------------------

These figures come from ``signoff sim signoff/fir4.toml fir clocking --schematic --samples 0`` and ``signoff sim signoff/fir4.toml edges interface --schematic --samples 0`` on the final sizes of the bank's issue, at the specification's corners, tt, ss with high and ff with low resistance and capacitance. The benches drive IN from an ideal current source and PHI1 to PHI4 from ideal ramps of 100 ps, and only with those sources does every row of the bank hold at every point with every cell on its schematic.

* Capacitance on IN, from the source or its wiring, lies inside the sampling cell's loop during its window. It slows the cell's settling and can make settling and the tap weights miss their rows.
* The offset depends on the shape of the PHI edges. With PHI driven by the kit's standard-cell buffers, the schematic misses the offset row at ss -40 C for words 3F,36,2E,27.

The rows themselves stay pending until the bank's layout, because the specification judges them after extraction. The ``fir`` deck's conventional copy instantiates its own renamed schematic cells, so that the sign-off supplies no extracted cell to the deck.

.. list-table::
   :header-rows: 1
   :widths: 22 13 11 11 11 11 11 10

   * - Row (limit)
     - Unit
     - tt -40
     - tt 125
     - ss -40
     - ss 125
     - ff -40
     - ff 125
   * - tap_settling (0.5)
     - %
     - 0.033
     - 0.031
     - 0.034
     - 0.329
     - 0.028
     - 0.046
   * - injection_offset (200)
     - nA
     - 40.7
     - 61.6
     - 169.8
     - 152.1
     - 133.6
     - 71.5
   * - weights_delay (1)
     - LSB
     - 0.22
     - 0.20
     - 0.19
     - 0.37
     - 0.27
     - 0.21
   * - weights_set1 (1)
     - LSB
     - 0.11
     - 0.17
     - 0.13
     - 0.32
     - 0.12
     - 0.17
   * - weights_set2 (1)
     - LSB
     - 0.17
     - 0.22
     - 0.17
     - 0.34
     - 0.36
     - 0.21
   * - supply_current (400)
     - uA
     - 373.1
     - 384.4
     - 371.9
     - 382.9
     - 374.1
     - 389.2
   * - clock_delay (0.2 to 1.0)
     - ns
     - 0.233 to 0.333
     - 0.312 to 0.327
     - 0.266 to 0.360
     - 0.349 to 0.365
     - 0.205 to 0.306
     - 0.276 to 0.304
   * - in_excursion (50)
     - mV
     - 34.4
     - 40.1
     - 35.8
     - 41.6
     - 35.9
     - 40.6
   * - vb_level (0.38 to 0.42)
     - V
     - 0.4022
     - 0.4018 to 0.4019
     - 0.4020 to 0.4022
     - 0.4017 to 0.4018
     - 0.4024
     - 0.4023 to 0.4024
   * - vbp_step (0.1, stretch)
     - mV
     - 0.019
     - 0.035
     - 0.025
     - 0.038
     - 0.015
     - 0.033
   * - bank_offset_conventional (200, stretch)
     - nA
     - 46.0
     - 68.2
     - 171.6
     - 155.9
     - 122.0
     - 60.1

The offset is the row with the least room, at 85 % of its limit at ss -40 C with words 3F,36,2E,27, whose weights add to 3.16. The bank's offset with conventional clocking is within 2 nA of the delayed one at ss -40 C and 11 nA lower at ff -40 C, so on the schematic the delayed phase shows no clear gain here either. Over every window, while a cell's loop takes a new full-scale level, IN strays 101 to 163 mV from VB (``window_excursion_mv``). The row judges only the switching edges, and the design review lists the case.

The same runs give the cell with the window closing at 40 ns, on its schematic. The held gain error is 0.15 to 0.26 %, settling at most 0.30 % at ss 125 C, the delayed offset -41 to 39 nA and the conventional offset -13 to 44 nA.

Interface tolerance
-------------------

The four ladders join SUM to DUM, so a difference between the two moves the bank's output. The ``interface`` bench reads 538 to 1143 nA per mV of SUM above DUM, the largest at ff -40 C, and 0.9 to 9.8 nA per mV of SUM and DUM both above VB. The next stage must hold SUM at the potential of DUM within the tolerance that the measured offset leaves in the 200 nA row.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Offset (nA)
     - Sensitivity (nA per mV)
     - Tolerance between SUM and DUM (uV)
   * - tt -40
     - 40.7
     - 1080
     - 147
   * - tt 125
     - 61.6
     - 567
     - 244
   * - ss -40
     - 169.8
     - 1022
     - 30
   * - ss 125
     - 152.1
     - 539
     - 89
   * - ff -40
     - 133.6
     - 1143
     - 58
   * - ff 125
     - 71.5
     - 596
     - 215

So you hold SUM within 30 uV of DUM on the schematic's figures, a tolerance that the extracted offset will shrink. A next stage that cannot hold it needs the DUM servo of the plan, whose own offset counts against the same term.

Supply current
--------------

The ``fir`` bench's ``idd_ua`` is 371.9 to 389.2 uA, 97 % of the row at ff 125 C. With the extracted cells and MOCDs in place of their schematics, the bank exceeds the row at ff -40 C, ff 125 C and ss 125 C. Most of the rise is in the word gating, which drives the larger gate and wiring capacitance of the extracted MOCDs. A copy of the bank with each part on its own supply, run with the ``edges`` bench's stimulus and averaged over its last eight cycles, splits the schematic's current as below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Part (uA)
     - tt -40
     - tt 125
     - ss -40
     - ss 125
     - ff -40
     - ff 125
   * - four cells
     - 314.9
     - 322.4
     - 313.8
     - 321.8
     - 315.9
     - 323.1
   * - word gating and MOCD gates
     - 19.8
     - 22.3
     - 19.7
     - 21.5
     - 20.0
     - 25.6
   * - Sd and its gates
     - 0.8
     - 1.0
     - 0.9
     - 0.9
     - 0.8
     - 1.3
   * - clock delays
     - 0.6
     - 0.8
     - 0.6
     - 0.7
     - 0.6
     - 1.6
   * - bias block with VB
     - 37.5
     - 38.2
     - 37.7
     - 38.4
     - 37.4
     - 38.1

Of the bias block, the VBP diode carries J of about 32 uA, the VB buffer about 4 uA and the divider's charge about 2 uA. The plan's levers for the supply row are J, a half-size VBP diode with a bypass capacitor, and the single-transistor cell.

The filter's response
---------------------

``pilaster fir`` runs the bank's impulse response for your words and compares it with ``freqz``.

.. code-block:: sh

   pilaster fir --taps 4 --words 3F,15,0B,06 --corners tt,ss,ff --mc 30

It writes the netlists and the deck for your words into ``--out`` (``build/fir`` by default), runs one ngspice process for each corner, temperature and sample, one thread each, and prints a table for each corner and temperature. The table gives each phase's impulse response, each tap's realised weight and error in LSB, and the largest difference from ``freqz`` up to fclk/2. With ``--mc`` it adds the worst error and the sigma of each tap over the draw, from the kit's mismatch sections with seeds 1 to N. The temperatures default to -40 C and 125 C, written ``--temps=-40,125``. It runs the schematic until the bank has a layout, and says so. It also writes ``report.txt``, ``impulse.png`` and ``magnitude.png``. A word of G1, 40 or 100, a word count other than ``--taps``, a tap count other than 4, an unknown corner or a negative ``--mc`` gives one line on stderr, exit status 2 and no file.

The user's command above, run once outside CI with ``--mc 30`` at -40 C and 125 C, took 44 minutes on three cores. The nominal weights lie within 0.29 LSB of the words, worst for tap 1 at ss 125 C, and within 0.044 dB of ``freqz``.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Worst error of tap 1, mean of the phases (LSB)
     - Sigma of tap 1 (LSB)
     - Worst error of one phase (LSB)
     - Worst difference from freqz (dB)
   * - tt -40
     - -0.83
     - 0.42
     - -2.83
     - 0.119
   * - tt 125
     - -0.71
     - 0.30
     - -2.08
     - 0.103
   * - ss -40
     - -0.84
     - 0.41
     - -2.79
     - 0.120
   * - ss 125
     - -0.82
     - 0.30
     - -2.16
     - 0.118
   * - ff -40
     - -0.86
     - 0.43
     - -2.90
     - 0.121
   * - ff 125
     - -0.72
     - 0.30
     - -2.12
     - 0.105

Each phase of an impulse goes through a different cell, so each cell's own gain error shows in its phase. Under mismatch one phase of tap 1 misses its word by up to 2.9 LSB, although the mean over the phases stays within 0.86 LSB. The cell's held gain sigma of the memory pair causes it, and the pending list carries it as ``pilaster:miss:weights_mc``. The command runs ngspice through the package's runner, which does not set the sign-off's ``ngbehavior=hsa``, so its nominal figures differ slightly from the sign-off's.

.. image:: fir4_impulse.png

.. image:: fir4_magnitude.png

The two pictures are the command's own output for words 3F,15,0B,06 with ``--mc 30``, copied into ``doc/``.

Cost in CI
----------

The sign-off runs the three benches at the six points on the bank's schematic. In the runs of the bank's issue, with six runs at once on eight cores, a ``fir`` run took 6 to 8 minutes, an ``edges`` run about 50 s and an ``interface`` run about 20 s. The ``fir`` run carries two banks, the bank and its conventional copy, over 124 cycles, and with twelve processes on eight cores it passed 30 minutes, so its bench allows 60.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part of the sign-off
     - Core-minutes now
     - Core-minutes with the bank extracted
     - Basis
   * - the bank's benches at six points
     - about 50
     - about 350
     - the cell's extracted ``clocking`` run took 7 times its schematic run
   * - the rest, MOCDs, mirror, cell, faults, DRC, LVS and extraction
     - about 100
     - about 100
     - the sign-off of the cell's layout issue
   * - total
     - about 150
     - about 450
     -

On two cores that is about 75 minutes now and about 4 hours with the bank extracted, against the plan's 60 minutes. The bank's 30-sample draws already run outside CI. The levers left are the conventional copy, which doubles the ``fir`` run and could run in the shorter ``interface`` bench, fewer resistor pieces in the extracted rings of the cells, which hold 4729 of the cell's 5790, and a shorter ``fir`` transient. The pending list carries the case as ``pilaster:miss:ci_time``.

Open items
----------

The bank's rows stay pending until its layout, each with its worst schematic figure. These open points of the bank are listed in ``signoff/pending`` as misses.

* VB follows VDD, so it reads about 0.36 V at 1.62 V (``crossing_vb``).
* The cell's settling reaches 0.66 % at ss 125 C and 1.62 V (``crossing_settling``).
* IN strays over 100 mV from VB while a cell takes a new full-scale level (``acquire_excursion``).
* Sd's gate swings from -0.55 V to 2.1 V at ff -40 C through the long pull-down (``sd_gate_swing``).
* One phase of a tap misses its word by up to 2.9 LSB under mismatch (``weights_mc``).

The words must change after the read instant. The benches change them at the start of the cycle and read 100 ps before it, so a word bus that runs early corrupts the read. The product holds neither SUM nor DUM. The next stage holds them.
