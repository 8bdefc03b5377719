Six-bit MOS-only current divider
================================

``mocd6`` divides its input current between SUM and DUM in the ratio of a six-bit word. It is the Bult-Geelen M-2M ladder of "A Programmable Low Voltage Switched-Current FIR Filter for Disk Drive Equalization", section III-2, and it sets the coefficient of every tap of the bank.

Design
------

Every device is one nfet_01v8 unit of W 2 um and L 2 um. One unit is the 2R element of the ladder and two units in parallel are the R element. Each bit k has a switch unit to SUM gated by Bk and a switch unit to DUM gated by BNk, so exactly one of them is on. The series units and the termination unit have their gates at VDD.

.. list-table::
   :header-rows: 1

   * - Item
     - Count
   * - Switch units
     - 12
   * - Series units
     - 10
   * - Termination unit, N0 to DUM
     - 1
   * - End dummies, every terminal at VSS
     - 2

You hold SUM and DUM at the same potential and drive a current into IN. Each ladder node then splits its current in half, and I(SUM) = (word/64) I(IN) in every region of operation. The input resistance at IN does not depend on the word.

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
   * - B5 to B0
     - input
     - word, 1.8 V logic, B5 the MSB
   * - BN5 to BN0
     - input
     - complements of B5 to B0
   * - VDD
     - supply
     - 1.8 V, gates of the series and termination units
   * - VSS
     - supply
     - ground, substrate and guard ring

Layout
------

The 23 units and the two dummies stand in one row at one pitch, all in the same orientation, LSB end on the left and the MSB switches next to the right dummy. Each unit has its own diffusion with a contact column at each end and its gate contacts on a poly bar above the diffusion. A closed p+ tap ring with li on top surrounds the row and is strapped to met1 on its left and right sides, where VSS is labelled.

Met1 stubs run from every contact column straight down, and from every gate straight up, across the ring to horizontal met2 tracks outside it. The tracks below carry IN, SUM and DUM, each 1 um wide, and the ladder nodes N4 to N0. The tracks above carry VDD and the word. Every port is labelled on its track at the left edge of the cell.

You build the cell from Python or with ``make``.

.. code-block:: python

   from pilaster import prims, blocks

   cell = blocks.mocd(bits=6, unit=prims.Unit('nfet_01v8', w=2, l=2))
   cell.write_spice('mocd6.spice')
   cell.write_gds('mocd6.gds')
   cell.write_placement('mocd6.place.json')

``make`` writes build/spice/mocd6.spice, build/gds/mocd6.gds and the placement record build/gds/mocd6.place.json beside the layout. The record lists each matched row with its unit, pitch and orientation, the x of every matched device and of every dummy, and each guard ring with its tap type, net and inner and outer boxes in um.

Testbench
---------

The ``ladder`` bench (benches/ladder.sp) feeds 10 uA into IN and holds SUM and DUM at 0.40 V with voltage sources that act as ammeters. It steps through all 64 words at DC and writes the SUM current of each. The post script ``python3 -m pilaster.char.linearity`` fits a line through words 0 and 63 and prints the largest absolute INL and DNL in LSB as ``inl_lsb`` and ``dnl_lsb``.

Results
-------

The figures come from ``signoff run signoff/fir4.toml`` (signoff 1.6c) on the tree of commit 037880d, on the netlist that Magic extracted with RC parasitics. Each point is the worst of 30 mismatch samples with fixed seeds, and the nominal columns are the run without mismatch. The limit of every row is 0.5 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - INL, worst of 30 (LSB)
     - DNL, worst of 30 (LSB)
     - INL, nominal (LSB)
     - DNL, nominal (LSB)
   * - tt
     - -40
     - 0.173
     - 0.249
     - 0.064
     - 0.040
   * - tt
     - 125
     - 0.138
     - 0.236
     - 0.043
     - 0.058
   * - ss
     - -40
     - 0.178
     - 0.258
     - 0.062
     - 0.043
   * - ss
     - 125
     - 0.141
     - 0.242
     - 0.042
     - 0.060
   * - ff
     - -40
     - 0.168
     - 0.241
     - 0.067
     - 0.038
   * - ff
     - 125
     - 0.135
     - 0.230
     - 0.044
     - 0.056

The same run gives a cell area of 1570 um2.

Extraction adds the resistance of the wiring and contacts, and it shows most at -40 C, where the units conduct best. On the schematic the nominal INL at tt, -40 C is 0.023 LSB (``signoff sim signoff/fir4.toml ladder --schematic --corner tt --samples 0``), against 0.064 LSB extracted.
