# dobbin-swing

dobbin-swing is a single-supply low-swing link that carries one data bit off a SKY130 die through a 1 pF bond pad at VDD = 1.2 V. A level-down shifter charges the pad to a 0.6 V swing and a level-up shifter behind the pad restores full rail, so the charge that each transition puts on the pad is about half that of a full-swing driver. The saving in supply power is smaller, and the power row stands on the pending list.

## 1 Building and checking

The commands below are run from the repository root. A fresh machine needs only `make` and `make check`.

| Command | Result |
|---|---|
| `make` | builds every view into `build/` and runs the main job, the sign-off |
| `make devices` | lists every device of the cells as filled from the design sizes and fails on a transistor outside the specification's device set |
| `make check` | runs the unit tests, the device check, the whole sign-off run, the wiring report, the stand-in run of the link decks and the long-run bench, and prints the time of each phase |
| `make wiring` | extracts every cell and lists, for each net, its extracted wiring capacitance beside the gate load of the filled schematic, with the switching nets of `lsdown` totalled |
| `make longrun` | runs the long-run bench on the extracted link with the stand-in diode cards at the nine corners, after a sign-off run |

`make check` is the test command of CI. The script `.ci/run` installs the Debian and Python packages it uses, runs `make check` and prints `signoff/pending` at the end.

The sign-off is made by `signoff`, a command that is installed on the machine and is not part of this repository. The design is signed off only when the last line of its output is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every check that failed stands on `signoff/pending` with its reason.

Three studies run outside CI after a sign-off run: `make crossings` runs the link bench and the long-run bench on the extracted link at the crossings of the specification's ranges, and the long-run bench in the 40 mismatch samples, `make static` measures the static VDD current of the extracted link with the bond node high and low at tt and ff_hot, and the scripts in `benches/study/` measure the swing budget, the power against a tapered driver and the level after a long low run. The swing study in `doc/study/` names the command behind each of its figures.

The link bench starts from two DC operating points taken in one parse of its deck. The first, with VDD at the corner's value and the input high, is the state after an input held high without limit, and the 32 bits of PRBS7 follow from it. The second, with the input low, gives the held level `held_v`, which the swing rows judge with the settled high levels of the bits. The rows `swing_edge_min` judge the swing of every edge, the level at the end of a bit less that at the end of the bit before, so a bond node that is not discharged within a low bit fails them. The power-up and sustained toggling are judged by the long-run bench of `make longrun`: VDD ramps in 100 ns with the input low (and in 10 us at ss_cold and sf_cold), the input is held low for 4 us, and 50 periods of a 100 MHz square wave follow. It fails when the bond node never enters the swing band during the hold, or when the held level differs from the input-low operating point of the same deck by more than 5 mV, and prints each level against the band as met or MISS.

The sign-off's model set gives the two pad clamp diodes a series resistance of picoohms, and ngspice then errs by microamperes at the bond node. `make standin` therefore reruns the sign-off's own decks of the link bench with those two cards copied from the kit's file and their series resistance scaled as in the kit's ngspice library, and prints the least and greatest level and the least swing of an edge at every corner and sample, and the greatest low level at the end of a low bit against a guide of 60 mV, a tenth of the swing. It then reruns the sign-off's corner decks of each planted fault the same way and fails unless the fault takes the least level below the swing band. The swing rows carry `tool:` rows on the pending list that name it.

`make layout` runs the Magic generators in `layout/` with the kit's device generators, so it needs Magic and the SKY130 kit under `$PDK_ROOT`. `make devices` needs the kit too, because it fails on a model name that the kit's ngspice libraries do not define. The benches run in ngspice, and the sign-off also uses netgen and KLayout. The tests need Python 3.11 or later with the packages listed in `pyproject.toml`.

## 2 Repository

The folders of the repository are listed in the following table.

| Path | Contents |
|---|---|
| `cells/` | SPICE schematics of every cell with sizes as named parameters, and the scripts that fill them in and check their devices |
| `layout/` | Magic Tcl layout generators |
| `design/sizes.toml` | device sizes of every cell |
| `benches/` | ngspice benches, the PRBS7 source and their measurement scripts |
| `swingsize/` | the sizing tool, which is not written yet |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, with inputs written here in `cases/`, files taken from elsewhere in `fixtures/` and fault patches in `faults/` |
| `doc/` | design review table and study reports |
| `.ci/` | the CI script |
| `build/` | every built view and report, never committed |
