# pilaster

pilaster draws matched SKY130 layout primitives with klayout.db from its own device geometry, and builds analog blocks from them. Each cell is described once as a circuit in Python, and the package writes its SPICE netlist and draws its layout from that description.

## The design

The first block is `mocd6`, a six-bit MOS-only current divider. It is an M-2M ladder of 23 nfet_01v8 units of W 2 um and L 2 um. Twelve units are switches, ten are series units and one terminates the ladder. They sit in one row in centroid order, so that a linear gradient along the row cancels to first order at every ladder node, with an end dummy at each end, inside a p+ guard ring tied to VSS. Its seven-bit sibling `mocd7` has 27 units of W 4 um and L 4 um. `doc/mocd.rst` is the user guide of both.

You hold SUM and DUM at the same potential VB, which is 0.40 V in the testbench, and drive a current into IN. The current out of SUM is then I(SUM) = (word/64) I(IN), and DUM carries the rest. The input resistance at IN does not depend on the word.

| Port | Description |
|---|---|
| IN | input current |
| SUM | output, the weighted current |
| DUM | output, the rest of the input current |
| B5 to B0 | word bits at VDD logic levels, B5 is the MSB |
| BN5 to BN0 | complements of B5 to B0 |
| VDD | 1.8 V supply, gates of the series and termination units |
| VSS | ground, substrate and guard ring |

The unit-array mirror and the common-centroid pair are primitives of their own. The mirror copies a reference current in a ratio of unit counts, with the units in a common-centroid order, and the pair gives two devices of equal fingers in one or two rows with free gates and drains. Both draw nfet_01v8 or pfet_01v8 units, with dummies at the row ends and a p+ ring to VSS for nfets or an n-well with an n+ ring for pfets. The MIM capacitor draws the kit's sky130_fd_pr__cap_mim_m3_1 as capm over met3 with a met4 top plate, and the shielded route runs a signal between two grounded tracks over a grounded plate. The build signs off a 1:1 nfet mirror `mirror` with its own bench and a two-row pfet pair `pair`. `doc/prims.rst` is their user guide.

The second block is `sicell`, the switched-current sample-and-hold cell that stores each tap's input sample on the gate of a memory pair, with its clock delay cell `clkdelay`. Both are drawn from the primitives, and their benches `loop`, `clocking` and `delay` run in the sign-off on the extracted netlists. `doc/sicell.rst` is their user guide.

The third block is `fir4`, the four-tap circulating tap bank. Four slices of a `sicell`, a `mocd6`, a `clkdelay` and word gating share a dump switch and a bias block that makes VBP and the 0.40 V reference VB. It exists as a schematic, and its benches `fir`, `edges` and `interface` run in the sign-off on it until its layout is drawn. `doc/fir4.rst` is its user guide.

## The Python interface

You build a block from its unit device and write its views. This example draws a six-bit MOCD with units of W 1 um and L 2 um.

```python
from pilaster import prims, blocks

cell = blocks.mocd(bits=6, unit=prims.Unit('nfet_01v8', w=1, l=2))
cell.write_spice('mocd6.spice')
cell.write_gds('mocd6.gds')
```

The command line does the same, writes the placement record too, and checks the dummies and guard ring of what it drew.

```sh
pilaster block mocd --bits 6 --unit nfet_01v8:W=1,L=2 --out mocd6
```

You draw a primitive the same way, from Python with `prims.Mirror` and `prims.Pair` or from the command line.

```sh
pilaster prim mirror --unit nfet_01v8:W=2,L=1 --ratio 1:1 --dummies --guard p --out mirror
```

You size the sample-and-hold cell with one command. It searches the sizes in `src/pilaster/sizes/sicell.search.toml` with Optuna over batches of ngspice runs at the specification's corners, and writes the best to `src/pilaster/sizes/sicell.toml`, the file that `blocks.sicell()` reads. `doc/size.rst` is its user guide.

```sh
pilaster size sicell --fclk 20e6 --ifs 10e-6 --trials 150 --seed 7
```

You see the bank's response to your words with one command. It runs the bank's impulse response at each corner and mismatch sample, and prints each tap's realised weight and the difference from `freqz` of your words, with plots.

```sh
pilaster fir --taps 4 --words 3F,15,0B,06 --corners tt,ss,ff --mc 30
```

## Set-up

Your machine needs Python 3.11, ngspice, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. The project also needs the sign-off command `signoff`, which it does not contain. You then use two commands from the project's root.

| Command | What it does |
|---|---|
| `make` | creates the virtual environment `.venv` with pilaster and its Python packages, then builds every layout and netlist into `build/` |
| `make check` | runs the unit tests, the build and the sign-off, compares the mirror's sigma from the sign-off with its hand calculation, then prints `signoff/pending` |

`make` writes the layouts to `build/gds/` with a placement record beside each one, the netlists to `build/spice/` and the benches generated from their template to `build/benches/`. `make geometry` checks the dummies, units and guard ring of every built layout against its placement record. `make check` fails when a test, the build or the sign-off fails. CI runs it through `.ci/run`, which first installs what a fresh machine lacks.

## Sign-off

`signoff run signoff/fir4.toml` judges DRC, LVS and extraction, and simulates the specification rows on the extracted netlists. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds what is not met yet. `make check` prints that list after the run. Each run writes its reports to `build/signoff/fir4/`.

## Folders

| Folder | Contents |
|---|---|
| `src/pilaster` | the package with its technology data, device geometry, primitives, blocks, characterisation and views |
| `benches` | the ngspice testbench decks |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
| `benchmarks` | scripts that time the package's runs, outside the tests |
| `tests` | the unit tests, with `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere and `faults/` for planted faults |
| `doc` | the user guides, their layout pictures and the design review |
