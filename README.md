# ASKEW

ASKEW produces reference data on how the IHP SG13G2 standard cells drive resistive wires. Its first part, built now, characterises driver cells in ngspice at transistor level and writes NLDM Liberty that matches the kit's header. The net reduction (Padé via Lanczos), the pi model, Ceff and the load delays follow. Every number comes from ASKEW's own ngspice runs of the kit's transistor netlists; no table is taken from the kit's Liberty, which is read only for its header, its index grids and the cells' functions.

## Set-up

You need Python 3.11, ngspice 45 with libngspice, and the ihp-sg13g2 kit under `$PDK_ROOT`. Then run:

```
make
make test
```

The first command installs ASKEW into `.venv` and runs `askew run` on the default corner (typ_1p20V_25C). The second runs the tests.

Sign-off needs the command `signoff`, which is installed on the project's machines and is not part of this repository. Run it as `signoff run signoff/askew.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and the project is not signed off until that list is empty.

## Commands

| command | does |
|---|---|
| `askew characterise --corner C --cells A B` | characterises the cells at corner C and writes `build/lib/C/CELL.lib` |
| `askew bench` | runs the same decks in one session and as one `ngspice -b` process each, and times both |
| `askew report` | writes `reports/characterisation.md` from the last characterisation and bench |
| `askew run` | all three on the default corner, for sg13g2_inv_2 and sg13g2_buf_8 |
| `make libs` | copies `build/lib/CORNER` over the committed `libs/CORNER` |

## Characterisation

Each point is one transient run of the cell's subcircuit from the kit's SPICE library, with a straight input ramp and an ideal capacitor at the output. The slew thresholds, the slew derate, the delay thresholds, the units and the index grids come from the kit Liberty of the same corner. An index slew s is a full ramp of s x derate / (upper - lower threshold), so 20% to 80% of the input takes s x derate. Delays are measured from the input's to the output's 50% crossing, and slews between 20% and 80%, divided by the derate.

Every kit index point is in the grid. Where bilinear interpolation at the centre of a table cell misses the simulated value by more than 2% or 1 ps, the axis that bends is halved, at most three times for each kit interval. The table cells that still miss after three halvings are listed in `reports/characterisation.md`.

Input capacitance is the charge that the input source delivers over the full swing, divided by VDD, at every kit index point. Because that charge only depends on the start and end states, it hardly changes across the table. `rise_capacitance` comes from the rising input and `fall_capacitance` from the falling one, and `capacitance` is their mean.

Where a side input can take several states that sensitise an arc, each point takes the state with the greatest delay.

## Simulation

ngspice runs through libngspice, one session for each worker process. The number of workers is the number of cores that the process may use (`os.sched_getaffinity`). Each worker has a run folder of its own that holds the kit's `.spiceinit`, and `PDK=ihp-sg13g2` is set before the library is initialised, because the machine's default `PDK` names another kit. `set num_threads=1` is given before any circuit is loaded, because ngspice ignores `OMP_NUM_THREADS` and would use two threads per session.

A session loads a cell's deck and reaches every further point of it with `alterparam`, then `reset`, then `alter`, because `reset` undoes earlier `alter` commands. `alterparam` only reaches the deck that was loaded last, so a session reloads when its next point belongs to another cell, pin or corner. The runner sorts the points by deck to keep this rare, and the report counts the loads. Every altered value is read back and compared before `tran`. An error line from ngspice, a failed measure or an output that has not settled within 1% of its rail ends the point with an error that names the deck, the corner and the point.

Results are cached in `build/cache`, one JSON file per key. The key is the SHA-256 of the rendered deck, the ngspice version, every model file that the deck includes and a schema number. Files are written beside their target and renamed, and a failed run is never cached.

## Sign-off and open items

`signoff/askew.toml` names the committed libraries under `libs/`, and its `[[rebuilt]]` entry compares them with the fresh build in `build/lib`. `signoff/askew.limits.toml` is the locked specification and must not be edited. `signoff/pending` lists every cell, corner, part and fault of the requirements that is not built yet. CI (`.ci/run`) installs everything, runs `make test`, characterises sg13g2_inv_2 and sg13g2_buf_8 afresh, runs `signoff run signoff/askew.toml`, fails when sign-off fails, and prints the pending list.
