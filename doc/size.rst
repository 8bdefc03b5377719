Sizing the sample-and-hold cell
===============================

``pilaster size`` searches the sizes of the sample-and-hold cell ``sicell`` with Optuna's TPE sampler. It simulates each trial with the cell's own ``loop`` and ``clocking`` benches at every corner and temperature of the specification, judges the runs with the post-processing code that sign-off uses, and writes the best sizes to ``src/pilaster/sizes/sicell.toml``, the file that ``blocks.sicell()`` reads.

Running it
----------

You run it from the project's root.

.. code-block:: sh

   pilaster size sicell --fclk 20e6 --ifs 10e-6 --trials 150 --seed 7

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - ``sicell``
     - the cell, the only one the command sizes so far
   * - ``--fclk``, ``--ifs``
     - clock frequency in Hz and full-scale input current in A, passed to both benches
   * - ``--trials``
     - number of trials, the first of which repeats the committed sizes
   * - ``--seed``
     - seed of the sampler. The same seed gives the same trials and the same sizes.
   * - ``--corners``
     - model corners of the kit, ``tt,ss,ff`` by default
   * - ``--jobs``
     - ngspice processes at once, the number of cores by default
   * - ``--batch``
     - trials the sampler asks for at once, 8 by default
   * - ``--space``
     - search space file, by default ``src/pilaster/sizes/sicell.search.toml``
   * - ``--out``
     - sizes file to write, by default the committed one
   * - ``--work``
     - folder for the runs, ``build/size/sicell`` by default

The command prints a line after each batch with the trials done, the trials failed and the best objective so far. It ends with a table of the best sizes beside the committed ones and a table of their worst figures. It writes every trial's sizes, worst figures and objective, or the reason it failed, to ``trials.csv`` in the work folder. The sizes file it writes names the command in its header and keeps every size that the search space does not hold.

A bad input gives one line on stderr, exit code 2 and no file. That covers an unknown cell, a number of trials of 0 or less, an fclk or ifs that is not a positive number, a corner that the kit's model library does not have and a seed that is not an integer. When no trial meets the constraints, the command writes no sizes and exits with 1.

The search
----------

The search space file gives a low value, a high value and a step for each searched size, named like ``memory.w`` or ``bias_current_ua``. The command checks every value of every range against the kit's minimum sizes and grid before it runs anything. The committed space keeps the committed sizes on its grid, so that the first trial repeats them and the table compares the best with them.

Each trial runs at tt, ss and ff, each at -40 and 125 C. The ss corner takes the kit's high resistor and capacitor files and ff the low ones, as the specification's corners do. The MOCD that loads the cell is its schematic, where sign-off uses its extraction, so the sizing's figures differ slightly from sign-off's, as the results below show.

The objective is the sum of three worst figures over the corners and temperatures, each in % of full scale.

* The settling error, the worse of the rising and falling full-scale step of the ``clocking`` bench.
* The held gain error of the ``clocking`` bench.
* The held offset with delayed clocking, divided by ifs.

A trial is feasible when it meets four constraints at every corner and temperature.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
     - From
   * - Phase margin, the worse of +ifs and -ifs
     - at least 55 deg
     - row ``loop_margin``
   * - Settling error
     - at most 0.5 %
     - row ``cell_settling``
   * - Held gain error
     - at most 0.5 %
     - row ``held_gain``
   * - Supply current of the cell
     - at most 80 uA
     - the plan's budget of 30 + 30 + 20 uA a cell

The supply current is the current from VDD at the ``loop`` bench's operating point less the bias current, which flows through the bias diode. The best trial is the feasible one with the least objective.

How a batch runs
----------------

The netlist of a sizing run takes each searched size from a netlist parameter, with the diffusion areas and perimeters as expressions of it. Each batch runs in one ngspice process for each corner and bench. The process loads the corner's models once and steps through every trial and temperature of the batch. For each it sets the sizes with ``alterparam``, rebuilds the circuit with ``reset``, sets the temperature and runs the bench's control section in a folder of its own.

A trial whose sizes the kit cannot take, whose simulation reports an error, or whose output files cannot be read is told to the sampler as failed. A failed run may leave ngspice in a state that no error reports, so the runs after it start again in a fresh process. A test checks that a run after a failed one gives the same figures as the same run alone.

Speed
-----

``benchmarks/size_batch.py [--trials N] [--lib]`` runs the same trials at tt batched and one process a trial, and prints trials per core-second for each and then ``ratio = X``. The goal is a ratio of at least 5. These figures are from three runs of the script on this machine, each run once.

.. list-table::
   :header-rows: 1

   * - Command
     - Batched (trials per core-s)
     - One process a trial (trials per core-s)
     - Ratio
   * - ``python3 benchmarks/size_batch.py``
     - 0.1202
     - 0.1154
     - 1.04
   * - ``python3 benchmarks/size_batch.py --lib``
     - 0.1220
     - 0.0569
     - 2.15
   * - ``python3 benchmarks/size_batch.py --lib --trials 32``
     - 0.1295
     - 0.0562
     - 2.30

The goal is not met. The sizing includes the corner's model files one by one. In the first run of the table, the 14 more processes of one process a trial cost 2.7 core-seconds more, so such a load takes about 0.2 s. A trial at one corner simulates for about 7.5 core-seconds, nearly all of it in the two ``clocking`` transients, so batching saves only the short load. A ``.lib`` statement, as the plan timed the load, reads every section of the kit's library, and the ``--lib`` runs put that at about 5 s a process. Two such loads a trial bound the ratio near (7.5 + 2 x 5) / 7.5, about 2.3, which the run of 32 trials reaches. A ratio of 5 would need a trial to simulate in under a quarter of the load. The miss is listed in ``signoff/pending``.

Results
-------

The committed sizes are still those of the cell's design study. The command line above ran twice outside CI, each time from those sizes, and neither best replaced them.

* The first run searched wider ranges, from about half to about twice each committed size, the nulling device up to five times its length, and J from 24 to 34 uA. It took 961 s on 8 cores.
* The second run searched the committed space. It took 1023 s while the benchmark ran beside it.

.. list-table::
   :header-rows: 1

   * - Size
     - Committed
     - Best of the first run
     - Best of the second run
   * - ``bias_current_ua``
     - 32
     - 32
     - 31.5
   * - ``memory.w``, ``memory.l``
     - 24, 1
     - 12, 0.75
     - 24, 0.75
   * - ``tail.w``
     - 24
     - 18
     - 24
   * - ``input_pair.w``, ``input_pair.l``
     - 16, 1
     - 14, 1
     - 22, 0.75
   * - ``load.w``, ``load.l``
     - 4, 2
     - 4, 3
     - 6, 1.5
   * - ``s2.w``, ``s2_dummy.w``
     - 2, 1
     - 2, 1
     - 1, 0.5
   * - ``s3.w``
     - 10
     - 7
     - 9
   * - ``nulling.w``, ``nulling.l``
     - 0.42, 0.2
     - 1.22, 0.5
     - 0.62, 0.3
   * - ``capacitor.w``
     - 14
     - 16.5
     - 13

The worst figures below are the sizing's own, over tt, ss and ff at -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Committed
     - First run
     - Second run
     - Limit
   * - Objective (%)
     - 0.932
     - 1.124
     - 0.458
     -
   * - Settling error (%)
     - 0.217
     - 0.157
     - 0.022
     - at most 0.5
   * - Held gain error (%)
     - 0.252
     - 0.277
     - 0.313
     - at most 0.5
   * - Offset, delayed (nA)
     - -46.3
     - -69.0
     - 12.3
     -
   * - Phase margin (deg)
     - 59.0
     - 62.0
     - 56.4
     - at least 55
   * - Supply current (uA)
     - 80.47
     - 76.8
     - 79.25
     - at most 80

The committed sizes exceed the supply budget at ff 125 C, so the sampler counts them as infeasible. The first run's best settles faster and has more margin, but its larger held gain error and offset give it a larger objective than the committed sizes. The second run's best has the smallest objective. A ``signoff run signoff/fir4.toml --only spec`` in a scratch copy with its sizes held every row of the cell on the schematic, with these worst figures beside the committed sizes' figures of ``doc/sicell.rst``.

.. list-table::
   :header-rows: 1

   * - Row
     - Committed
     - Second run
   * - ``loop_margin`` (deg)
     - 58.7
     - 56.2
   * - ``held_gain`` (%)
     - 0.28
     - 0.35
   * - ``cell_settling`` (%)
     - 0.22
     - 0.020
   * - ``offset_delayed`` (nA)
     - -43 to 34
     - -14 to 13
   * - ``held_gain_mc``, sigma (%)
     - 1.27
     - 1.68
   * - ``offset_mc``, sigma (nA)
     - 680
     - 807

The second run's best is worse than the committed sizes on ``loop_margin`` and ``held_gain``, and on both mismatch rows. The committed sizes stay, for three reasons.

* A margin of 56.2 degrees on the schematic leaves 1.2 degrees for the layout's parasitics on G and D, against 3.7 degrees.
* The memory pair at L 0.75 raises both mismatch sigmas, which already miss their aims.
* The committed sizes already settle within the plan's aim of 0.25 % and keep the offset within its budget of about 50 nA a cell.

The objective holds neither the margin nor the mismatch, so the sampler spent the margin down to the constraint to buy settling and offset that the cell did not need. The committed sizes draw 0.47 uA more than the plan's budget of a cell, which the bank's supply row of 400 uA absorbs.

Tests
-----

``tests/test_sizing.py`` checks the search with a small analytic objective in place of ngspice. The same seed gives the same trials, a failed trial is never the best, and a point asked for twice is simulated once. ``tests/test_batch.py`` sizes two trials at ss 125 C in one batch whose decks carry -40 C, runs the second alone on its own benches and numeric netlist, and finds the same figures within a part in 10^5. It also compares the supply current with 2 J plus the tail's share of J, within 2 %. ``tests/test_size_command.py`` runs the command twice at tt with two trials of the bias current alone, finds the same sizes both times, and checks every bad input.
