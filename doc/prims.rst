Matched primitives
==================

The package draws two matched primitives that you call on their own or build a cell from. The unit-array mirror copies a reference current in a ratio of unit counts, and the common-centroid pair gives two devices of equal fingers whose gates and drains you wire yourself. Both are drawn from one unit device, nfet_01v8 or pfet_01v8, in the package's own geometry. Each emits its SPICE netlist with one instance a unit, its layout drawn with klayout.db and a placement record that the geometry check reads.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Python
     - Use in the bank
   * - unit-array mirror
     - ``prims.Mirror(unit, ratio, dummies=True, guard="auto")``
     - the bias block's mirrors and the user's mirror
   * - common-centroid pair
     - ``prims.Pair(unit, fingers, rows=1, dummies=True, guard="auto", well="VDD")``
     - the memory pair, the J sources on VBP, the OTA input pair and the OTA load

Unit-array mirror
-----------------

A ratio M:N is drawn as kM reference units A and kN output units B, with k the smallest count that allows a common centroid. That is k = 2 when M and N are both odd and k = 1 otherwise, so 1:1 becomes ABBA and 1:4 becomes BBABB. The reference units are diode-connected. A mirror holds at most 32 units.

Every order is mirror-symmetric about the row centre, which cancels a linear gradient, and the one odd count takes the centre slot. Among the symmetric orders the mirror takes the one whose A and B units have the nearest mean squared distance from the centre, which reduces a bowl-shaped gradient as far as the counts allow. It then takes the fewest neighbours of one kind and puts A at the row ends. So 1:3 becomes BABBBBAB rather than ABBBBBBA.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - REF
     - input
     - reference current, the drains and gates of the A units
   * - OUT
     - output
     - N/M times the reference current, the drains of the B units
   * - VSS or VDD
     - supply
     - the sources, the dummies and the ring, VSS for nfets and VDD for pfets

Common-centroid pair
--------------------

Devices A and B have K unit fingers each, and they share the source S. In one row the fingers stand as ABBA repeated, so K = 4 gives ABBAABBA. In two rows the top row holds the first K of that order and the bottom row its complement, so K = 2 gives AB over BA and K = 4 gives ABBA over BAAB. Both orders have a common centroid only for an even K, so an odd K is refused.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - DA, DB
     - output
     - drains of A and B
   * - GA, GB
     - input
     - gates of A and B
   * - S
     - supply
     - the common source
   * - VSS or the well net
     - supply
     - the bulk, the dummies and the ring, VSS for nfets and the well net for pfets (VDD by default)

A pfet pair with ``well="S"`` ties its n-well to its source, as an OTA input pair needs, and then has no port of its own for the well.

Layout
------

The units stand at one pitch in one or two rows, every one in the same orientation with its gate contacts above its diffusion. Each row has a dummy at both ends whose terminals are all tied to the bulk net through li to the ring. An nfet group sits in a closed p+ tap ring tied to VSS. A pfet group sits in an n+ tap ring tied to its well net, inside an n-well that covers the ring and everything in it with the kit's enclosure of n+ tap (diff/tap.10). The ring is strapped to met1 on its left and right sides, where the bulk net is labelled.

Source and drain tracks run on met2 below each row, 1 um wide so that the track resistance between two matched units stays far below what their copy error allows. Gate tracks run on met2 above each row, 0.32 um wide. Met1 stubs join every contact column and gate to its track. A net whose tracks lie in more than one channel, such as REF of the mirror or every net of a two-row pair, is joined by a met3 strap right of the ring. Each port is labelled once on met2 at the left end of its first track.

The pfet is drawn like the nfet, with its diffusion under psdm and its gate contacts 0.235 um above the diffusion, the kit's spacing of a poly contact from p+ diffusion (licon.9 + psdm.5a), where the nfet keeps 0.19 um (licon.14).

.. figure:: mirror.png

   The user's mirror, nfet_01v8 W 2 um L 1 um, ratio 1:1 in the order ABBA (``python3 -m pilaster.views.picture build/gds/mirror.gds doc/mirror.png --width 900 --height 560``).

.. figure:: pair.png

   The user's pair, pfet_01v8 W 4 um L 1 um, four fingers a device in the order ABBA over BAAB (``python3 -m pilaster.views.picture build/gds/pair.gds doc/pair.png --width 640 --height 700``).

Building a primitive
--------------------

You build a primitive from Python and write its views.

.. code-block:: python

   from pilaster import prims

   mirror = prims.Mirror(prims.Unit('nfet_01v8', w=2, l=1), '1:1', guard='p')
   cell = mirror.cell('mirror')
   cell.write_spice('mirror.spice')
   cell.write_gds('mirror.gds')
   cell.write_placement('mirror.place.json')

The command line does the same and runs the geometry check on what it drew.

.. code-block:: sh

   pilaster prim mirror --unit nfet_01v8:W=2,L=1 --ratio 1:1 --dummies --guard p --out mirror
   pilaster prim pair --unit pfet_01v8:W=4,L=1 --fingers 4 --rows 2 --dummies --guard n --out pair

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--unit DEVICE:W=w,L=l``
     - mirror and pair only, unit device and its size in um, with an optional ``NF=n`` for a unit of n fingers
     - required for a mirror or pair
   * - ``--ratio M:N``
     - mirror only, reference units to output units
     - required for a mirror
   * - ``--fingers K``
     - pair only, fingers of each device, even
     - required for a pair
   * - ``--rows 1|2``
     - pair only, rows of the pair
     - 1
   * - ``--dummies``
     - draw a dummy at both ends of every row
     - no dummies
   * - ``--guard p|n``
     - draw the ring, p for nfets and n for pfets
     - no ring
   * - ``--well NET``
     - pfet pair only, the net of the n-well and the ring
     - VDD
   * - ``--w W``, ``--l L``
     - mim only, capm width and length in um
     - required for a mim
   * - ``--length L``, ``--metal METAL``, ``--bends N``
     - shield only, see the section on the shielded route
     - see that section
   * - ``--out DIR``
     - folder for the views, made if it does not exist
     - the current folder

It writes DIR/mirror.gds, DIR/mirror.spice and DIR/mirror.place.json (pair likewise), prints each path and the cell's size, and ends with the geometry check's findings. It exits 0 when the check finds nothing and 1 when it finds something. A primitive drawn without ``--dummies`` or ``--guard`` is reported for its missing dummies or ring, because a matched group needs both. A bad input writes nothing and exits 2 with one line on stderr. That covers a ratio of 0:1, 1:0, 1:x or 1.5:1, an unknown device such as nokit_nfet, a guard other than p or n, a guard that does not suit the device, fingers of 0 or an odd count, rows other than 1 or 2, and a missing ``--ratio`` or ``--fingers``.

Every ``pilaster`` command needs the kit. A missing PDK_ROOT, or one without sky130A, gives one line on stderr and exit 2.

Geometry check
--------------

The check of doc/mocd.rst judges the primitives too, with the rows of a group read together.

.. list-table::
   :header-rows: 1

   * - Rule
     - What it checks
   * - Dummies
     - every row has a dummy at each end, one pitch from its neighbour, drawn like the unit
   * - Units
     - every unit of a group, in either row, has the same drawn diffusion and poly, and a unit unlike the rest is named with its row
   * - Orientation
     - every unit has its gate contacts on the side that the record's orientation gives, and a unit flipped against the rest is named
   * - Ring
     - a closed ring of the right kind, p+ around nfets and n+ around pfets, encloses every unit, with contacts on every side
   * - N-well
     - every pfet diffusion lies in drawn n-well with at least 0.18 um of enclosure (diff/tap.8), the tap of every n ring with at least 0.18 um (diff/tap.10), and no nfet diffusion lies in n-well
   * - Shield
     - every recorded shielded route has its signal, both shield tracks and the plate below drawn without a gap, apart from the recorded openings

The user's mirror, signed off
-----------------------------

``make`` builds the cells ``mirror`` and ``pair`` from the two commands above, and the sign-off runs DRC, LVS and RC extraction on both. The ``mirror`` bench (benches/mirror.sp) feeds 10 uA into REF from an ideal source and holds OUT at the potential of REF through a controlled source, then 0.3 V above it. It prints the copy error at equal drains in percent as ``copy_error_pct`` (absolute) and ``copy_error_signed_pct``, and the output conductance over the 0.3 V step as ``output_conductance_us``. The ``pair`` cell has no bench. It is judged by DRC, LVS, extraction and the geometry check.

The figures come from ``signoff sim signoff/fir4.toml mirror --corner tt,ss,ff --at temp=-40,125 --samples 0`` on the extracted netlist, with the same values as the ``mirror_copy`` row of ``signoff run signoff/fir4.toml`` on the same tree. The row's limit is 0.2 % at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Copy error (%)
     - Output conductance (uS)
   * - tt
     - -40
     - -0.0025
     - 0.949
   * - tt
     - 125
     - -0.0018
     - 0.840
   * - ss
     - -40
     - -0.0025
     - 0.929
   * - ss
     - 125
     - -0.0018
     - 0.815
   * - ff
     - -40
     - -0.0025
     - 0.971
   * - ff
     - 125
     - -0.0018
     - 0.867

On the schematic the copy error is below 1e-10 % at every corner. What the extraction adds is the drop in the wiring.

Mismatch
--------

The stretch row ``mirror_copy_mc`` prints the sigma of the signed copy error over 30 mismatch samples at tt, 27 C. ``signoff run signoff/fir4.toml`` gave 3.54 %. The kit models mismatch of nfet_01v8 in the threshold alone. Its oxide and mobility terms are commented out, so the current factor does not vary. The hand calculation ``python3 -m pilaster.char.mirror`` reads the threshold coefficient and the geometry factor from the kit's model files and gm/Id from an operating point of one unit at its 5 uA share.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - threshold sigma of one W 2 L 1 unit, 3.356 mV um / sqrt(W L) times the kit's geometry factor of 1.179
     - 2.80 mV
   * - threshold sigma of one side of two units
     - 1.98 mV
   * - gm/Id of one unit at 5 uA, tt, 27 C
     - 12.5 /V
   * - copy error sigma, 100 gm/Id sqrt(2) times the side's sigma
     - 3.51 %

The printed sigma is 1.01 times the hand calculation. ``make check`` compares the two after the sign-off (``python3 -m pytest -m after_signoff``) and fails when the ratio leaves 0.625 to 1.405, the range that a correct 30-sample sigma leaves only in its two tails of three standard deviations, which still catches a factor of 2 either way. A 1:1 mirror of these units therefore matches to about 3.5 % sigma. For a better copy you use larger units, since the sigma falls as one over the root of the gate area, or a larger overdrive, which lowers gm/Id.

MIM capacitor
-------------

``prims.Capacitor(w, l)`` draws the kit's sky130_fd_pr__cap_mim_m3_1 in the package's own geometry. Capm of width W along x and length L along y lies on a met3 bottom plate, and a via3 array at the least pitch joins it to a met4 top plate of the same size. You give W and L in um, at least 1 um (capm.1) and on the 0.005 um grid. Magic extracts the device with the drawn W and L, and the sample-and-hold cell's Miller capacitor is one of W 15 and L 15.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - TOP
     - met4
     - the top plate, capm and met4, which the netlist line names first
   * - BOTTOM
     - met3
     - the bottom plate, labelled on its strip below capm

The bottom plate encloses capm by 0.14 um (capm.3) on the left, right and top, and reaches 0.425 um below it. That strip takes one row of via2 cuts from met2, at the kit's spacing of via2 from capm (capm.8). ``place(canvas, x, y)`` puts the lower-left corner of capm at x, y and returns the boxes of the top plate, the bottom plate, capm and the strip as ``landing``. You land via2 inside ``landing`` only, since a cut anywhere else under the plate breaks capm.8, and you join the top plate on met4.

.. code-block:: sh

   pilaster prim mim --w 14 --l 14 --out mim

The command writes DIR/mim.gds, DIR/mim.spice and DIR/mim.place.json, whose ``capacitors`` entry gives the model, W, L and capm box. The geometry check judges matched rows and rings, so the command does not run it on a capacitor and exits 0, and you run DRC on the cell. A W or L below 1 um, off the grid or not a number, a missing ``--w`` or ``--l``, and an option of a mirror or pair write nothing and exit 2.

Magic's extraction adds the overlap of met4 on met3 over capm as wiring between TOP and BOTTOM, which for W 14 L 14 is 17.3 fF beside the model's 400 fF.

Shielded route
--------------

``prims.ShieldedRoute(net, shield="VSS", metal="met4", width=None, space=None)`` runs a signal track between two shield tracks on one metal, over a plate on the metal below, for a node such as the hold node G that must not pick up charge from the wires around it. The shield tracks and the plate belong to the shield net. The route runs on met2 over met1, met3 over met2 or met4 over met3. By default the signal is as wide as the pad of a via from the metal below, so that a via stack can leave it anywhere, and the space to each shield track is the metal's least spacing. The shield tracks take the same width, so that you can tie them to the plate anywhere along them, and the plate reaches one least width of its own metal beyond them.

.. list-table::
   :header-rows: 1

   * - Metal over plate
     - Signal and shield width (um)
     - Space (um)
     - Total width (um)
     - Hole at an opening (um)
   * - met2 over met1
     - 0.32
     - 0.14
     - 1.52
     - 0.6
   * - met3 over met2
     - 0.37
     - 0.3
     - 1.99
     - 0.65
   * - met4 over met3
     - 0.33
     - 0.3
     - 2.19
     - 0.98

``place(canvas, points, openings=())`` draws the route along a path of points (x, y) in um, its two ends and every bend, each segment horizontal or vertical. The signal and both shield tracks run on past each end of the path by half a via pad, so that you can drop a via stack at either end, and the shield tracks meet at every bend. Each opening is a point of the path where a via stack goes down from the signal. The plate has a square hole there that holds a pad of the plate's metal for the via above and the via below, at that metal's spacing all round, and an opening at an end of the path opens the plate's end. ``place`` returns the boxes of the signal, of the left and right shield tracks, seen from the first point along the path, and of the plate. ``record(placed)`` returns the entry that you add to the cell's ``placement["shields"]`` for the geometry check.

``cell(name="shield", points=..., openings=())`` draws the route alone in a cell of its own, ties each shield track to the plate by one via where the plate is whole, and labels both ports on the route's metal at the first segment.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - the net, such as G
     - signal
     - the signal track
   * - the shield net, VSS by default
     - supply
     - both shield tracks and the plate

The route refuses a path of fewer than two points, a diagonal segment, a point where the path runs straight on or turns back, and a point off the 0.005 um grid. It refuses a path whose segments come within the metal's spacing of each other with their shield tracks, and a segment too short for the shield track on the inner side of its bend. It refuses a metal other than met2, met3 or met4, a width or space below the metal's rule, an opening off the path, an opening that leaves plate narrower than its rule, and an opening on a signal narrower than the via pad.

The command line draws a route of SIG between VSS tracks along a path that turns left and right in turn, in equal segments, and runs the geometry check on it.

.. code-block:: sh

   pilaster prim shield --length 40 --metal met3 --bends 2 --out shield

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--length L``
     - length of the path in um
     - required
   * - ``--metal met2|met3|met4``
     - metal of the signal and shield tracks
     - met4
   * - ``--bends K``
     - bends of the path
     - 0

The geometry check reads every entry of ``shields`` in the record. Along the whole path it names any gap in the signal and in each shield track, judged over the metal's least width next to the recorded space, any metal in the space between them, and any gap in the plate under the signal and both shield tracks apart from the hole of each recorded opening. A gap is any part of such a strip that its metal does not cover, however short or narrow, so a cut of one grid step is found. Each finding names the route by its net, the part and the corners of the gap in um, such as ``shield of G has a gap in its left shield track on met4 from (5, 0.465) to (5.005, 0.765) um``. A record with an unknown metal, a plate that is not the metal below, a diagonal or broken path, an opening off the path or a missing key stops the check with exit 2. A cell that records routes and no rows needs no guard ring.

signoff's LVS refuses a cell of the route alone, because its schematic holds no device, so you sign the route off in the cell that uses it.

Special cases
-------------

``guard=None`` draws no ring. A pfet group then gets an n-well of its own around its units, listed in the record, and its dummies are tied by stubs to the bulk track. The cell that places such a group must tie its well or substrate, and until it does the group fails LVS and the geometry check reports its missing ring. ``guard="auto"``, the default in Python, draws the ring that suits the unit. A unit of several fingers is drawn as one device with shared contact columns between its gates.
