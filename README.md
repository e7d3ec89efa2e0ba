# ASKEW

ASKEW produces reference data on how the IHP SG13G2 standard cells drive resistive wires. Four parts are built now. The first characterises driver cells in ngspice at transistor level and writes NLDM Liberty that matches the kit's header. The second reads RC and RLC nets from SPEF and reduces them by Padé via Lanczos (PVL), with AWE beside it as the peer. The third fits a pi model to each net's driving-point admittance and writes it as a reduced SPEF that OpenSTA reads. The fourth finds Ceff and the load delays and slews for every driver arc, and judges them against direct ngspice runs into the full net. Every number comes from ASKEW's own ngspice runs of the kit's transistor netlists; no table is taken from the kit's Liberty, which is read only for its header, its index grids and the cells' functions.

## Set-up

You need Python 3.11, ngspice 45 with libngspice, and the ihp-sg13g2 kit under `$PDK_ROOT`. Then run:

```
make
make test
```

The first command installs ASKEW into `.venv` and runs the main job on the committed libraries at typ_1p20V_25C. `askew run` drives every case of `tests/cases` with each of the six drivers and writes, for each pair, the reduced SPEF and `ceff.txt` with Ceff and the driver and load figures under `build/out/typ_1p20V_25C/CASE/DRIVER/`, with an index in `build/out/typ_1p20V_25C/run.txt`. Then `askew gate key claims` checks that the committed record of the gate lists was made from this checkout and judges every claim on it, `askew report --gates` writes the histograms to `build/reports`, and `askew misses` prints every claim left out with its measured error. The second command runs the tests. Neither changes a committed file. On a fresh clone with eight cores and an empty HOME, `make` took 436 s at commit 3e156ce, with its install, against 400 s at commit a243009 before the resistive-line points.

You can run `askew` from any folder. By default it reads the project's own files (`libs`, `signoff/pending`, `tests/cases`, `tests/fixtures` and the lists and record in `tests/gates`) from the checkout that it is installed from, which is the folder above the `askew` package. A path that you give on the command line is taken from the working folder, and the outputs (`build/out`, `build/reports`, `build/run` and `build/cache`) go to the working folder too. Where a file that a command reads is missing, the message names the file and the option that names another, such as `--libs` or `--pending`. The commit named in the outputs is that of the checkout, wherever the command runs.

The characterisation has its own target, `make characterisation`, which characterises every cell at every corner into `build/lib` with all cores and the cache, benches the session and writes its report to `build/reports`. From a cold cache it takes about 51 minutes on seven workers (section Characterisation). `make libs` and `make reports` copy a run's Liberty and reports over the committed ones, which name the command and commit of that run. In a fresh checkout `make reports` writes `reports/characterisation.md` from the committed run summaries, and names the gate reports that it needs where `make` and `make gates` have not run.

Sign-off needs the command `signoff`, which is installed on the project's machines and is not part of this repository. Run it as `signoff run signoff/askew.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and the project is not signed off until that list is empty.

## Commands

| command | does |
|---|---|
| `askew characterise --corner C --cells A B` | characterises the cells at corner C and writes `build/lib/C/CELL.lib` |
| `askew bench` | runs the same decks in one session and as one `ngspice -b` process each, and times both |
| `askew report` | writes `build/reports/characterisation.md` from the last characterisation and bench |
| `askew pending-arcs` | checks the arc rows of `signoff/pending` against the last characterisation |
| `askew characterise-all` | characterises all eight cells at the three corners, benches and reports (`make characterisation`) |
| `askew run [--corner C]` | drives every case with every driver from the committed libraries and writes each reduced SPEF and `ceff.txt` under `build/out/C/` (`make` runs it, then the gates and the misses) |
| `askew map` | merges each corner's committed Liberty into `build/lib/merged/CORNER.lib` and maps a 4-bit adder and an 8:1 multiplexer tree onto it with Yosys |
| `askew receivers` | writes the receiver models of every input pin of each cell that the fixture's nets reach and that ASKEW does not characterise in full, at the three corners, to `build/lib/CORNER/receivers/CELL.lib` (`make characterisation` runs it) |
| `askew windows` | writes the input capacitance over both halves of the slew window of every input pin of every written and receiver-only cell, at each edge and input slew of the kit's tables and at the three corners, to `build/lib/CORNER/windows.csv` (`make characterisation` runs it, and `make libs` copies it to `libs/`) |
| `askew reduce CASE [--order Q] [--expand-at HZ] [--exact]` | reduces a case by PVL and prints, for each receiver, the moments, the order reached, the poles, the residues and any flag |
| `askew reduce CASE --driver CELL [--corner C]` | fits the pi model of the case for that driver and writes its reduced SPEF, its full net and a Verilog netlist under `build/out/C/CASE/CELL/` |
| `make libs` | copies `build/lib/CORNER`, with its `states` folder, over the committed `libs/CORNER` |
| `make reports` | copies the run summaries of `build/reports` into `reports/`, writes `reports/characterisation.md` from them and copies the gate, corner and OpenSTA reports of the last gate run |
| `make cases` | writes the nets of `tests/cases` again (`python -m askew.cases`) |
| `askew drive NET --driver CELL [--corner C] [--net NAME]` | writes the reduced SPEF of a case or SPEF file and `ceff.txt`, with Ceff, the driver delay, the table's transition at Ceff and every receiver's delay and slew for every arc, edge and input slew, under `build/out/C/NET/CELL/` |
| `askew gate record` | runs the gate lists and the whole fixture list, each point in ngspice only where its runs changed and the model at every point, writes the record `tests/gates/record.csv` and judges the claims on it (`make gates`) |
| `askew gate key claims sample` | CI's gates on the record: its key against the checkout, every claim on it, and the sample `tests/gates/sample.csv` afresh against it; each writes to `build/reports` |
| `askew gate ceff loads --ceff-list L --loads-list L` | runs a list afresh and judges Ceff, and the driver delay and every load delay and slew, on it, as for a library of your own (`--libs`) |
| `askew report --gates` | writes the error histograms and shares of each corner to `build/reports/CORNER.md` and `CORNER.png`, and prints the misses |
| `askew misses` | prints the claims left out and the nets refused by the last gate run, by name, with their measured errors |
| `askew compare [--gate G] [--list L]` | runs OpenSTA's four delay calculators on the points of a gate run (by default `build/reports/ceff.json`, or only those of a list) and writes `build/reports/opensta.md` |
| `make gates` | runs `askew gate record`, writes the sample list (`python -m askew.record --sample`), the reports of each corner and OpenSTA on the sample's points |
| `make studies` | writes `reports/pvl_awe.md`, `reports/pvl_scaling.md`, `reports/second_review.md`, `reports/pi_models.md` and, from the last gate run, `reports/ceff_candidates.md` with the split of the Ceff error on the resistive lines, and `reports/load_candidates.md` |
| `python -m askew.studies.host_tolerance` | runs the sample afresh under other OpenBLAS kernels and writes `reports/host_tolerance.md` |

## Characterisation

ASKEW characterises the six drivers (sg13g2_buf_8, sg13g2_inv_2, sg13g2_a21oi_2, sg13g2_nor3_1, sg13g2_mux2_2 and sg13g2_xnor2_1) and two cells that Yosys needs to map a design (sg13g2_nand2_1 and sg13g2_nor2_1) at three corners. Each Liberty file holds one cell and is committed under `libs/CORNER/`, with its generator and command in its first line.

| corner | process section | VDD (V) | temperature (C) |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |
| fast_1p32V_m40C | mos_ff | 1.32 | -40 |

Each point is one transient run of the cell's subcircuit from the kit's SPICE library, with a straight input ramp and an ideal capacitor at the output. The slew thresholds, the slew derate, the delay thresholds, the units and the index grids come from the kit Liberty of the same corner. An index slew s is a full ramp of s x derate / (upper - lower threshold), so 20% to 80% of the input takes s x derate. Delays are measured from the input's to the output's 50% crossing, and slews between 20% and 80%, divided by the derate.

Every timing group of the kit's cell is written with its `related_pin`, `timing_sense` and `when`. A side input takes every assignment that makes the output follow the switching pin with the group's sense and that its `when` allows. A non-unate pin (sg13g2_xnor2_1 A and B, sg13g2_mux2_2 S) is written as one group for each sense, each with the `when` that the kit's Liberty gives it. The kit's own non-unate group without `when` is not written.

A group that spans several side states (sg13g2_a21oi_2 B1 without `when` has three, sg13g2_mux2_2 A0 and A1 have two each) is written as an envelope. Its delay table holds the largest delay over the states at each point, and its transition table the largest transition, each on its own. Note that these need not come from one state. On sg13g2_a21oi_2 B1 with a falling output at 1.885 ns and 3.86 fF at typ_1p20V_25C, A1 low and A1 high (A2 low) give delays of 147.73 ps and 147.59 ps, but transitions of 201.87 ps and 251.96 ps (`tests/test_envelope.py`). Taking the transition of the slowest-delay state instead made the table step wherever the slowest state changed, and twelve tables missed the centre check by up to 14 times. Each state keeps its own tables on the envelope's grid, and the centre check holds them too. They are written beside the library in `libs/CORNER/states/CELL.lib`, one group with a full `when` for each state, a folder that sign-off does not read. ASKEW's Ceff and load figures of an envelope group come from these, as described under Ceff and direct runs.

Every kit index point is in the grid. Where bilinear interpolation at the centre of a table cell misses the simulated value by more than 1% or 0.5 ps, the axis that bends is halved, at most five times for each kit interval. This is interpolation's share of the 5% or 2 ps that the unseen points are held to. An arc whose tables still miss after five halvings is left out of the written library. It is listed in `reports/characterisation.md` and stands in `signoff/pending` as a row `arc:CORNER:CELL:PIN` (with the `when` in brackets after the pin) with the count of table cells that miss and the worst ratio. `askew pending-arcs`, which CI runs after its characterisation and a test runs on the committed run summaries, fails where a row is missing, stale or states other figures than the run, and on any `grid:` row left from the time when such tables were written.

Input capacitance is the charge that the input source delivers over the full swing, divided by VDD, at every kit index point. Because that charge only depends on the start and end states, it hardly changes across the table. `rise_capacitance` comes from the rising input and `fall_capacitance` from the falling one, and `capacitance` is their mean.

Receiver capacitance is written for every input pin and edge as a table over the kit's input slews, at the smallest kit load, in the pin's named receiver state. For a combinational pin that is the first side state that lets the pin switch the output, counting the side inputs up in binary in the cell's pin order from all low (sg13g2_nand2_1 A with B high, sg13g2_a21oi_2 B1 with A1 and A2 low, sg13g2_mux2_2 S with A0 low and A1 high). The direct runs hold every receiver in the same state. `receiver_capacitance1_rise` is the charge into a rising input up to its 50% point divided by half the swing, and `receiver_capacitance2_rise` the charge after that point divided by the other half, and the same holds for a falling input. On sg13g2_inv_2 pin A the first half is about 5 fF and the second about 8 fF, against 6.7 fF over the full swing, so no single value serves both halves of a receiver's edge.

A fixture net reaches 29 kinds of cell, and each receiver pin needs its model. A cell that ASKEW characterises in full takes its pins from its own Liberty. For the others, `askew receivers` writes receiver-only files to `libs/CORNER/receivers/CELL.lib`, a folder that sign-off's globs do not read: every input pin of each cell that the fixture's nets reach (69 pins of 24 cells, of which the nets reach 56) gets `capacitance`, `rise_capacitance`, `fall_capacitance` and `receiver_capacitance1` and `2` for each edge over the kit's input slews, at the smallest load of the cell's tables, in its named state, and no timing arc. OpenSTA reads all 72 files with no warning. A flip-flop's D pin is held with its clear released and its clock low, and its clock pin with its clear released and D tied to its own Q, so that either clock edge leaves Q as it is. On sg13g2_dfrbpq_1 D at typ_1p20V_25C that gives 1.72 fF over the full swing, and an integrator of the input current in a second deck agrees with both halves to 0.001 fF, where the reset asserted would give 44% less (`tests/test_receivers.py`). The charge is integrated from the start of the ramp, 2 ns into the run, because a flip-flop's input leaks about 6 pA while its state settles. The clear (RESET_B, active low) takes its active edge: D is held high and the clock gets one pulse from 0.5 to 1.0 ns, so Q is high when RESET_B falls and falls with it, and the run stops unless Q is within 1% of VDD before the edge and of ground after it. On the release Q stays low. The integrator agrees on both edges (3.84 and 5.38 fF falling at 0.174 ns); with D low the pulse stores a low Q and the run stops. Note that the release's check cannot tell a clear held at ground from one that moves, because Q stays low either way; that case stands in `signoff/pending` as a listed miss. No fixture net reaches RESET_B, so the case `tree_reset_4` (four RESET_B pins on a balanced tree) is on the gate lists with sg13g2_inv_2 at every corner, slew and edge, and the direct runs of a net with a clear start the driver's ramp at 2 ns, after the same pulse. Twelve pins of the receiver-only files are reached by no net on any list (`signoff/pending`, `review:receiver_pins_unchecked`). A pin without a named state is refused by name, and a net that reaches a pin without a model is refused with its cell and pin.

ABC refuses a library with a single cell, and the six drivers hold no two-input NAND or NOR. `askew map` therefore merges each corner's files into one library (`build/lib/merged/CORNER.lib`, outside the folder that sign-off reads), reads every per-cell file with `read_liberty -lib`, and maps a 4-bit adder and an 8:1 multiplexer tree of 2:1 multiplexers with `abc -liberty` on the merged library. A failed map, or an internal gate left unmapped, fails it. The tests run it at every corner.

A full characterisation is long: ASKEW simulated 112,636 points of the eight cells at the three corners in 10,772 simulator core-seconds, 51 minutes of wall time on seven workers with a cold cache (19 minutes at typ_1p20V_25C, 15 at slow_1p08V_125C and 17 at fast_1p32V_m40C), and sg13g2_a21oi_2 took a third of it (report Characterisation, runs at commits 58a0af5 and cbd9dfa). CI therefore rebuilds a fixed sample without the cache (sg13g2_inv_2 and sg13g2_nor3_1 at typ_1p20V_25C, sg13g2_inv_2 at the other two corners), and sign-off's `[[rebuilt]]` entries compare it with the committed files.

## Nets and reduction

A case is one SPEF file in `tests/cases` with one `*D_NET` named `net1`, a driver pin `drv:Z` and receiver pins `ldN:A`, each of which is pin A of an sg13g2_inv_2 (`*D sg13g2_inv_2`). The files are written by `askew/cases.py`, which their first line names, and are committed by force because `.gitignore` hides `.spef`. Metal2 is taken at its minimum width of 0.2 um, with the sheet resistance and the area and edge capacitance of the kit's tech LEF (0.515 ohm and 0.09302 fF per um). A pi section puts half its capacitance at each end. The reference lines of Padé via Lanczos (section Example) keep their terminations, which SPEF cannot hold, in a side file of the same name (`ref_rc_line.toml`): a 1 A Norton source with its resistance at the driver pin and a resistor at the far end.

| case | content |
|---|---|
| `metal2_100um`, `_300um`, `_1mm`, `_2mm`, `_3mm` | uniform Metal2 lines in 10, 10, 20, 20 and 30 pi sections |
| `tree_random_2_seed1`, `tree_random_5_seed2`, `tree_random_8_seed3` | Metal2 trees: each receiver ends a segment of 30 to 500 um grown from a random point of the tree, in sections of 50 um and the rest |
| `tree_balanced_2`, `_4`, `_8` | binary trees of 100 ohm segments, 1 fF at each branch point and 2 fF at each receiver |
| `line_2kohm`, `_5kohm`, `_10kohm`, `_20kohm`, `_50kohm` | uniform lines of 100 fF in 20 pi sections; 2 kohm is as resistive as an inv_2 driving it, and 50 kohm four times as resistive as the weakest driver arc |
| `rlc_metal2_1mm` | 1 mm of Metal2 with 1 nH in 10 half-sections (C/2, R, L, C/2), so the driver pin carries capacitance |
| `ref_rc_line` | 60 sections of 10 ohm and 10 fF, 50 ohm source, 1 Mohm load |
| `ref_rlc_line` | 20 sections of 2 ohm, 1 nH and 1 pF, 25 ohm source, 50 ohm load |

Real nets come from a design of the project's own, `askew/designs/mac8.v`, an 8-bit by 8-bit multiply-accumulate into 16 bits with registered operands (736 cells, 33 of them sg13g2_dfrbpq_1). It is placed and routed on ihp-sg13g2 with the OpenROAD flow and extracted with OpenRCX by `bash tests/fixtures/mac8/route.sh`, which runs the flow with `tests/fixtures/mac8/config.mk` (seed 7, eight cores) in `build/flow/mac8` in about four minutes, and then `python -m askew.fixtures`. That step cuts the flow's SPEF to the 254 nets whose driver is one of the eight characterised cells and keeps each net, the name map and the ports as the extractor wrote them, so `tests/fixtures/mac8/mac8.spef` (221 kB, committed by force) and the routed netlist `mac8.v` stay under 300 kB together. A fixture net is a case named `mac8.NET`, and `askew drive tests/fixtures/mac8/mac8.spef --driver CELL --net NAME` drives one of its nets like any case, with the net's own receivers.

The reader follows IEEE 1481. It takes the four header units, `*NAME_MAP`, `*PORTS` and `*D_NET` with `*CONN`, `*CAP`, `*RES` and `*INDUC`, and keeps every value as an exact fraction in SI units. A coupling capacitor is grounded with a factor of 1, as OpenSTA does by default. A missing unit, an unknown node or keyword, a negative, zero (resistor or inductor) or non-numeric value, a net without a driver or with two, and a node that no resistor or inductor reaches from the driver each stop the read with the file and line.

The MNA unknowns are the node voltages, the inductor currents and, with a voltage source at the driver pin, the source current. An inductor is stamped as G = [[N, E], [-E^T, 0]] and C = diag(Cn, L), so K = G + s0 C is unsymmetric wherever the net has an inductor. Without a side file a case is driven by an ideal voltage source at the driver pin, and each receiver's voltage is an output.

PVL factors K once and reuses the factors for the solves with K^T. The exact back end works in fractions with a dense LU, and the float back end in float64 with SuperLU. Both vectors are rescaled by their largest entry at every step. The process ends early, and says so, where the model is already exact:

| event | exact back end | float back end |
|---|---|---|
| breakdown | w^T v = 0 | abs(w^T v) at most 1e-12 norm(w) norm(v) |
| suspected breakdown | the same | abs(w^T v) at most 1e-8 norm(w) norm(v) |
| invariant subspace | a zero new vector | a new vector whose largest entry is at most 1e-12 of the product it came from |

At each of these the model before the step is compared with solves of G + sC at five points, s0 + c / tau with c = 0.01, 0.1, 1, 10 and 100 and tau = abs(m1 / m0) (real points in fractions, points s0 + jc / tau in float). Where the largest difference is at most 1e-9 of the largest value, the process ends there as exact. Otherwise a breakdown raises `Breakdown` with its step, and the other two events let the process go on. The suspected breakdown is there because rounding can keep the cosine of w and v above 1e-12 at a true breakdown (2.4e-11 at step 5 of the 8-receiver tree).

Note that plain Lanczos has no look-ahead. On random RC trees the cosine of w and v falls geometrically even in exact arithmetic, so a float run to a node near the root can stop with a breakdown that exact arithmetic does not have, and a float run can miss the exact end of a balanced tree of 16 receivers by two orders. Both stand in `signoff/pending` with their cases.

Poles are s0 + 1/lambda for the nonzero eigenvalues lambda of T, with residues from its eigenvectors. A model with a pole in the right half plane is flagged, `askew reduce` prints the flag, and `require_stable` refuses it, so that no writer can use it. AWE takes the explicit moments by repeated solves with the same factors, without rescaling, and fits the Padé denominator from the Hankel system.

The study `python -m askew.studies.pvl_awe` recomputes the reference's PVL and AWE error tables on both lines and writes `reports/pvl_awe.md`. Only figures that it reproduces are held by the tests. `python -m askew.studies.pvl_scaling` times one reduction on random RC trees of 1,000 to 100,000 nodes and writes `reports/pvl_scaling.md`.

## Pi model and reduced SPEF

With a driver cell, each receiver becomes a capacitor of the `capacitance` that ASKEW's own Liberty gives its pin at the corner, and the driver pin is renamed after the cell's output (`drv:Y` for sg13g2_inv_2, `drv:X` for sg13g2_buf_8). The driving-point admittance Y(s) = y0 + y1 s + y2 s^2 + ... is the current that a voltage source at the driver pin delivers into the net, so y1 is the total capacitance. An RC net has no path to ground, so y0 = 0, and PVL on Y(s) itself breaks down at its first step. ASKEW therefore reduces Y(s)/s at s0 = 0, whose input is b' = -C G^-1 b, with the source current as output. Its m0 is y1, and order 2 matches y1 to y4. The pi model of O'Brien and Savarino follows from the first three:

| element | value |
|---|---|
| near C (at the driver pin) | y1 - y2^2 / y3 |
| R | -y3^2 / y2^3 |
| far C | y2^2 / y3 |

A pi model with a negative element, or with y3 = 0, is invalid. It is not written, `askew reduce` prints it as a miss and exits with 1, and the case stands in `signoff/pending` (the reference RLC line has a far C of -35.2 pF). A net is lumped, and written with R = 0 and far C = 0, where y2 = 0 or abs(y2) is below 1e-9 of y1 times the net's time constant, which is the sum of its resistances times its total capacitance, a bound on every Elmore delay in it. Because -y2 / y1 is the mean Elmore delay over the net's capacitance, this lumps only a net that has no capacitance behind its resistance. The Elmore delay to each receiver is -m1 of the transfer function from the driver pin, from explicit moments.

The reduced SPEF holds one `*R_NET` with `*DRIVER`, `*CELL`, `*C2_R1_C1` (near C, R and far C, in that order), `*LOADS` and one `*RC` with the Elmore delay for each receiver. Its total capacitance is y1, receivers included, which is how OpenSTA reads it. The header declares `*T_UNIT 1 NS`, `*C_UNIT 1 FF`, `*R_UNIT 1 OHM` and `*L_UNIT 1 HENRY`, because OpenSTA refuses a header without `*L_UNIT`. ASKEW's reader takes `*R_NET` too, so that a written file can be read back.

Note that OpenSTA keeps an `*R_NET` for a rising output at `-max` only. `report_dcalc -max` prints the pi model there and uses the pin capacitance alone on a falling output and at `-min`. The design review of the plan (finding 3) also found that its arnoldi and prima calculators ignore the pi model. Every other OpenSTA figure is therefore taken on the case's full `*D_NET`, which OpenSTA reduces for each edge. Note also that OpenSTA 3.1.0 reads a `*D_NET` with `*INDUC` without a warning but drops its parasitics, so on the RLC cases it sees only the receiver's pin.

The tests run `sta` on every case for sg13g2_inv_2 and sg13g2_buf_8. It must read the Verilog netlist that ASKEW writes, the full net and the reduced SPEF with no warning or error and annotate the driver's net, and `report_dcalc -max -digits 6` on the rising output must print C2, Rpi and C1 equal to ASKEW's near C, R and far C within half the last digit and OpenSTA's 32-bit rounding. `python -m askew.studies.pi_models` writes `reports/pi_models.md`, which sets each case's moments, pi model and farthest Elmore delay beside the pi model that OpenSTA read back and OpenSTA's own reduction of the full net.

## Ceff and direct runs

Ceff is the single capacitor that the driver sees in place of the net, up to its output's 50% point. The driver is a current source min(I, Idc(u)), where Idc(u) is the cell's own DC output current over the output's progress u (`askew/characteristic.py`: one DC sweep for each arc, side state, edge and corner, with the switching input at its final level and the side inputs at the state, which must be positive over 20% to 80% of the edge). I is fitted so that the source reproduces ASKEW's table slew into a capacitor C, and its start time so that it reproduces the table delay there. The receivers enter the net's pi model at the `receiver_capacitance1` of their pin for the edge, looked up at the driver's table slew into the whole net. Ceff (`askew/ceff.py`) is the root between near C and the total capacitance of the balance between the charge that the source, fitted at C, delivers into the pi model until the pin reaches 50% and C x VDD / 2. It is found by Brent's method on values in fF to 0.01%, in at most 30 evaluations. A net without R or far C is lumped and gets its total capacitance. The transition is the table's value at Ceff, and `ceff.txt` withholds it with Ceff where Ceff is left out. A missed fit, bracket, evaluation limit or crossing is a miss that says which rule missed, never a default. The pi model cannot carry a line many times as resistive as its driver: the equivalent capacitor then lies below the pi model's near C, which bounds the charge balance from below, and the Ceff claims miss there (section Claims on the written cases).

The driver delay is read from the written table at a capacitor of its own, the delay match, which the current that follows the input (section Load delays and slews) finds in the net's driving-point model (`askew/drive.py`, `askew/drivingpoint.py`). The current is fitted to the written table's delay and slew at a trial capacitor, and the match is the capacitor at which it reaches the driver pin's 50% point at the same time in the driving-point model as in the capacitor, where that time is the table's delay. Both crossings are stepped alike, so that the step's error cancels where the net is nearly lumped. The delay into the net lies below the delay into its whole capacitance, so the match is sought from the total capacitance down, halving until the difference changes sign but no lower than a fifth of the pi model's near C, and then by Brent's method to 0.01%, in at most 30 evaluations in all. `ceff.txt` writes it as `match`. A lumped net takes its total capacitance. The driving-point model is the net stamped with every receiver at its `receiver_capacitance1` and driven at the pin by a current behind a leak of 1 Gohm. PVL reduces the impedance from the pin's current to its voltage, expanded at the reciprocal of the table's delay at the net's total capacitance, and each pole and residue gives a mode of the pin's voltage. Where the pin meets a resistor before any capacitance, as on the balanced trees, the model can keep that resistor as a direct term. The cell's own output capacitance is closed in parallel at the pin by updating the modes. A negative one, which the fit allows down to half the capacitor C fitted at, is taken as a gain of C / (C + own) on the current instead, which charges C as the current charges C + own and leaves a pin that meets a resistor first with no negative capacitance. Each mode is stepped exactly over 8000 steps of the current's span, with the current held at the mean of its value at the step's start and at the predicted end, and behind a direct term the pin's voltage is solved at every step. With the current fitted at Ceff, the order grows from 2 until two successive stable orders agree on the delay within 0.1% of it, or of 40 ps for a shorter delay, and a model with a pole in the right half plane is passed over. An order that does not settle by 12 is a failure of the net's model. `askew drive` writes no driver delay for a point where this model fails, and names the rule. A receiver near the pin of a resistive line is the one case known to set the two pins apart, because the load waveforms still take the pin from the pi model (`signoff/pending`, `miss:pi_pin:line_50kohm_tap`).

An envelope group (sg13g2_a21oi_2 B1 without `when`, sg13g2_mux2_2 A0 and A1) has no single state, so every state is modelled on its own, with its own tables from `libs/CORNER/states` and its own characteristic, and every state has its own direct runs and equivalent capacitor. Each figure of the point is then the largest over the states, on its own: Ceff against the largest equivalent capacitor, the driver delay against the largest driver delay, and each receiver's delay and slew against the largest of that receiver. A state whose model fails fails the point, and the rule names the state.

Direct runs (`askew/direct.py`) drive the full net from the case's SPEF with the driver's transistor netlist, every receiver at transistor level in its named receiver state with its output into its smallest table load, the switching input as the ramp at the input slew and the side inputs at the state. Every receiver's output must start within 1% of one rail and end within 1% of the other, so a receiver whose side inputs block it stops the run. A run lasts past the input's edge for 2 ns and the longer of 30 ns times the total capacitance over the driver's `max_capacitance` and six times the net's whole resistance times that capacitance. The second term serves the lines of 50 kohm, whose far end the first alone left 1.2% short of the rail behind sg13g2_nor3_1 at slow_1p08V_125C. The equivalent capacitor is the lumped load whose driver 50% delay matches the full net's within 0.05%. Its search starts at ASKEW's Ceff and takes at most 20 runs (see the record below).

### Load delays and slews

The same current source, fitted at Ceff, drives the pi model of the net, which gives the driver pin's waveform. On each piece of the source's characteristic the current is linear in the pin's progress, so the pi model is a linear system of two states there, and the pin's waveform and its 50% crossing are taken in closed form piece by piece (`askew/piecewise.py`). A waveform of 20001 samples takes about 2 ms and a crossing 0.5 ms, where an LSODA integration with Python callbacks took 60 to 310 ms and 3 to 33 ms; `tests/test_piecewise.py` keeps that integration as the second method, and the two agree to 1.2e-8 on three points of the lists. Each receiver's waveform is the pin's waveform through the PVL model of the voltage transfer from the pin to the receiver, in closed form from its poles and residues for a waveform that is linear between samples. Because the voltage transfer times the driving-point impedance is the transfer impedance, this is the source current through the transfer impedance. The order grows from 2 until two successive orders agree on the load delay within 0.1%, up to 12. A model with a right-half-plane pole is flagged and never used, and the order grows past it. A pi model without near C is refused, and a pin or load waveform that crosses 50% more than once is a miss.

Each receiver takes its `receiver_capacitance1` up to its own 50% point for the delay, looked up at its own slew. The load figures are first found with every receiver at the driver's table transition into the whole net, and the delays are found again with each receiver's `receiver_capacitance1` at the slew that the first pass gave it, because a receiver at the far end of a resistive line sees an edge far slower than the driver's (sg13g2_buf_8 A falling at fast_1p32V_m40C, 0.05 ns into `line_20kohm`: 1.34 ns at the receiver in the direct run, where the driver's table transition is 0.034 ns). The slew is taken from two more responses, each with every receiver at its capacitance over one half of the slew window: from the slew's first threshold to 50% of the swing, and from 50% to its last threshold. The slew is the time from the first threshold to 50% on the first of these and from 50% to the last threshold on the second, on either edge, because ASKEW works in progress along the edge. Each set of loads drives its own pi model, so a receiver close to the pin changes the pin's waveform too. Where the pin comes from the current that follows the input, the second half's pin continues the first half's from the step where the pin reaches 50%, with the pin and the voltage across the pi model's resistor carried over. That current depends on time as well as on the pin, and a pin that carried the second half's loads from the start would reach 50% late and meet more current there, which made the tail short on small nets at slow inputs (sg13g2_a21oi_2 A1 rising at typ_1p20V_25C, 0.9 ns into `tree_balanced_2`: -5.93%). The window capacitances are ASKEW's own data beside the Liberty: `askew windows` runs a ramp into every input pin of every modelled cell in its named receiver state, with its output on the smallest table load, at each edge and input slew of the kit's tables, and writes the input charge over each half of the window divided by that half's swing to `libs/CORNER/windows.csv`. They are looked up at the driver's table transition into the whole net, because at each receiver's own slew they made the slews behind an output stage worse (section Claims on the written cases). `receiver_capacitance2` counts the charge from 50% to 100% of the swing, which the slew does not see: on sg13g2_inv_2 A at typ_1p20V_25C and 0.174 ns the window from 50% to 80% holds 10.56 fF, and an integrator of the input current in a second deck agrees to 0.002 fF on both edges (`tests/test_windows.py`). The study `python -m askew.studies.load_candidates` sets the windows beside `receiver_capacitance1` and `2`, and beside the windows taken at each receiver's own modelled slew, on every point of the record, and writes `reports/load_candidates.md`.

The pin waveforms come from a current that follows the input (`askew/follower.py`). One nested DC sweep for each arc, side state and edge gives the cell's output current over the switching input's voltage (49 levels) and the output's (241 levels), with the side inputs at the state. The input ramp of the point's slew drives that table. The DC sweep does not see the capacitance that the cell adds to its own output, so the current drives a capacitance of the cell's own beside the near C of each pi model, and that capacitance and a shift in time are fitted so that the current reproduces the written table's slew and delay into Ceff. The fit works by Brent's method on the capacitance as a share of Ceff, from -0.5 to 20, and a slew that no share in that range reaches is a miss.

A cell whose output is driven by an inverter of one internal net (sg13g2_buf_8 and sg13g2_mux2_2) is swept over that net in place of its input: the deck holds a copy of the cell's subcircuit with the net as one more port, driven by its own source. The net is taken as a ramp from rail to rail, whose time is fitted in place of the capacitance, from 0.001 to 20 times the input ramp. This stage gives the delay's pin of such a cell. Its two slew pins stay with the source min(I, Idc(u)), because that holds more load-slew claims than the stage, whose straight ramp at its input gives the pin too short a tail. Each pi model is stepped exactly over 8000 steps, with the current held at the mean of its value at each step's start and at the predicted end.

Into a pi model of 20 fF, 2 kohm and 40 fF behind sg13g2_inv_2 A falling at 0.9 ns, the pin gives 147.19 ps from 20% to 50% and 112.04 ps from 50% to 80%. The cell's own transistors in a second deck give 147.18 ps and 112.55 ps, and the source 144.32 ps and 151.19 ps. Behind sg13g2_buf_8 A falling at 0.25 ns, the stage puts the pin's 50% point at 144.15 ps against 143.61 ps in the second deck (`tests/test_follower.py`).

The choice was measured as a whole on every point of the record (report Receiver models of the load waveforms, the driver currents that follow the input, run at commit 36a6bd8 on the record of key b5c36ce229726b1b). It was set beside the same current for every pin, the source min(I, Idc(u)) for every pin, the whole DC transfer scaled by k, and the output current of ASKEW's own run at the point's slew into Ceff, scaled by Idc at the pin over Idc at that run's output (b), which stands for CCS tables without their error of interpolation. The chosen mix holds 7 load-slew and 138 load-delay claims. The same current for every pin holds 4 and 138, the source 4 and 108, the scaled DC transfer 0 and 128, and (b) 0 and 138. The mix puts fewer receiver slews within the bound than the source, 8135 of 14,237 against 9246, and the scaled DC transfer puts 9911. The loss lies on the fixture nets (6241 of 11,802 against 7570), whose receivers make most of the load. Claims decide, so the mix is kept, and the loss stands in the report. (b) needs a run of the cell at each point's slew and Ceff, or CCS tables, which ASKEW does not write.

`askew drive NET --driver CELL --corner C` takes a case name of `tests/cases` or the path of any SPEF file, and writes the net's reduced SPEF, its full net and a Verilog netlist under `build/out/C/NET/CELL/`, with `ceff.txt`. That file gives, for every written arc, edge and input slew (0.05, 0.25 and 0.9 ns unless `--slews` says otherwise), the pi model with the receivers at `receiver_capacitance1`, Ceff, the driver delay's match, the driver delay, and the transition, and then every receiver's delay and slew. The transition is the written table's transition at the input slew and Ceff, which NLDM timing propagates. It is not the slew at the driver pin, which the direct runs put 2.6% to 148% above it over the gate lists, with a median of 29% (report Ceff against direct runs, run at commit 1d03255). The header of the file notes that the edge is the output's and the slew the input's. A claim that stands in `signoff/pending` is written as `-` (the transition with Ceff, and the match with the driver delay) and its row is named at the end of the file, with a note that its worst point was measured on the gate lists and the case of that point, because the row's figures are not errors on the net that you drive. A point whose model failed is left out with the rule that missed. A net that stands there as `reduce:NET`, or whose pi model is invalid, is refused by name before anything is written for it, and a driver that is not a cell of the kit is refused before anything is run.

In a SPEF file of several nets, `--net` names the net. A hierarchical name may be given with its divider escaped or plain (`_165_\/_049_` or `_165_/_049_`), as IEEE 1481 allows both, and both select the same net and the same output folder. A name that matches no net in either spelling fails.

### Gates

The gates judge Ceff against the equivalent capacitor, and the driver delay and every receiver's delay and slew against the direct run, on fixed lists of points. The gate lists `tests/gates/ceff.csv` and `tests/gates/loads.csv` are written by `python -m askew.gatelist` and hold the same points, so one set of direct runs serves both gates. Each row is a point:

| column | example |
|---|---|
| corner | slow_1p08V_125C |
| driver | sg13g2_a21oi_2 |
| pin | B1 |
| when (compact, as the written group gives it) | A1&!A2 |
| edge (of the output) | fall |
| slew (input, ns) | 0.25 |
| case | metal2_2mm |

ASKEW claims its figures per arc and kind. A claim is one of Ceff, driver delay, load delay and load slew for one written arc: corner, cell, pin, `when` and output edge. Every claim is judged at the same fixed set of nine points:

| input slew (ns) | case | gives way, where the driver's `max_capacitance` excludes it, to |
|---|---|---|
| 0.05 | `metal2_3mm`, the longest line | the next shorter Metal2 line |
| 0.25 | `metal2_3mm` | the next shorter Metal2 line |
| 0.9 | the line as resistive as the driver | the next nearest line |
| 0.05 | `tree_balanced_4`, a receiver-dominated tree | `tree_balanced_2` |
| 0.9 | `tree_balanced_4` | `tree_balanced_2` |
| 0.25 | `metal2_100um` | none |
| 0.25 | the fixture net of the largest capacitance with its receivers' pins (`mac8.clknet_0_clk`, the clock root with eight sg13g2_buf_8 pins) | the next largest fixture net |
| 0.05 | the line of 2, 5, 10, 20 or 50 kohm nearest four times the driver's resistance | the next less resistive line |
| 0.9 | that line | the next less resistive line |

The driver's resistance is the slope of its delay table for the arc and edge between 0.05 and 0.15 pF at a 0.25 ns input, divided by ln 2 (2.03 kohm for sg13g2_inv_2 rising at typ_1p20V_25C). The line as resistive as the driver is the uniform line (Metal2 from 100 um to 3 mm, and `line_2kohm`, `line_5kohm` and `line_10kohm` of 100 fF) whose resistance lies nearest to it in ratio. The resistive line is the line of 100 fF (2, 5, 10, 20 or 50 kohm) nearest four times the driver's resistance in ratio, the less resistive of two at equal ratios. The drivers' resistances run from about 0.45 kohm (sg13g2_buf_8) to 20 kohm (sg13g2_nor3_1 rising at slow_1p08V_125C), so no one line is several times as resistive as every driver; a random draw of 48 points on no list (seed 20261222) found held Ceff claims missing into the 10 kohm line by up to +38.5%, where only the line nearest the driver's own resistance stood on the lists, at 0.9 ns. The lists also keep every point of the first lists (each arc and edge once, with slews and cases in turn, and sg13g2_inv_2 and sg13g2_buf_8 on all slews and edges into seven cases at typ_1p20V_25C and into 1 mm and 3 mm elsewhere), the cases of the design reviews (buf_8 into 3 mm at typ, sg13g2_nor3_1 into 2 mm at slow_1p08V_125C, inv_2 into 100 um, inv_2 into the 2 kohm line, and buf_8 into 2 mm at fast_1p32V_m40C, falling, at 0.9 ns), the four points of a random draw off the lists whose load slews missed, the three points of that draw of 48 whose Ceff missed into the 10 kohm line, and sg13g2_inv_2 into `tree_reset_4` (four flip-flop clears) at every corner, slew and edge. Every written arc and edge also takes, at every corner, a 0.05 ns input into `line_10kohm`, `line_20kohm` and `line_50kohm` and a 0.05 ns and a 0.9 ns input into `tree_balanced_2`. `askew run` writes figures on these cases for every driver, and the fixed set reaches them only where they lie nearest four times the driver's resistance or where `max_capacitance` excludes `tree_balanced_4`. A test holds the committed lists equal to their generator's output.

The routed fixture's own nets come in through the whole fixture list, which is generated from the fixture and the written library and never committed: every net that one of the eight cells drives in the design, driven by that cell, at every corner, input slew and output edge, with a cell's nets taking its written arcs in turn in the file's order (nets beyond the cell's `max_capacitance` are left off first; none is), and for each cell that drives no net of the design (sg13g2_inv_2, sg13g2_a21oi_2, sg13g2_mux2_2) the fixture's nets of largest capacitance within its `max_capacitance`, one for each arc: 4770 points. Every claim is judged on the gate lists (2055 points) and the whole fixture list together, 6801 points.

#### The record

A run of every point costs far more than CI may take, so the claims are judged on a record. `make gates` runs `askew gate record`, which runs every point of the gate lists and the whole fixture list and writes one line a point to `tests/gates/record.csv`: the point, the digest of its runs, the direct run's delay, slew, equivalent capacitor, lumped runs, time steps and receivers, each side state's delay, each receiver's delay and slew, and ASKEW's Ceff, delay match, driver delay, transition, the rule of any failure and each receiver's delay and slew, with the driver model's own figures beside them. Figures are kept to six significant digits, in fF and ps, and no waveform goes in. The file names its generator and commit, and is held under 2 MB (1,823,795 bytes now).

A point's digest is the SHA-256 of the deck texts of its runs (the direct run of every side state, and its lumped run at the total capacitance, whose text differs from every other load of its search only in the load) with the schema, ngspice's version and the content of every model file that they include, as the cache key is. The record's key is the digest of four parts: the model's sources (`askew/*.py` but the modules that only list, judge, report or compare, and `askew/decks`), the written libraries, the texts of the gate lists and the whole fixture list, and the points' digests. A renewal keeps the recorded figures of the runs into the full net of every point whose digest is unchanged and runs only the others in ngspice. It runs the model, the runs into Ceff and the equivalent-capacitor searches, which start at Ceff, at every point, so a change to the model alone costs the model's own time and about two lumped runs a side state of a point. `askew gate record --fresh` runs every point. From a cold cache and with no record, `make gates` (`askew gate record --fresh --no-cache`) simulated 18,839 ngspice runs in 5448 s on eight workers, 40,449 s of them in ngspice. A renewal after a change to the model alone (`askew gate record --no-cache`, with no point's runs changed) simulated 12,635 runs in 1233 s on eight workers, of which 2545 s were in ngspice and the rest the model's own time, and wrote the same figures at every point (record key 13e03a0426e295ac). The renewal after the modules were split to break their import circle, with no figure changed, ran no point in ngspice and wrote the same figures at every point in 2523 s on four workers, with 13,427 runs (record key a6a4498a4890096c).

The equivalent capacitor's search starts at ASKEW's Ceff, whose run into Ceff is its first step, and takes as its second load a Newton step with the slope of the written delay table, then secant steps, each at most doubling or halving the load, until a tried load matches the full net's delay within 0.05%, at most 20 runs. It gives the root of the line through its last two loads, so that where it started moves the result by far less than the 0.05% (a point without Ceff starts at its total capacitance). With the cold run's 6204 side states of points, the searches took 12,491 lumped runs, 2.01 a state with its run into Ceff (6204 runs into Ceff, 6204 Newton steps and 83 secant steps). On the CI lists at commit d766c91, the searches from the total capacitance and half of it took 4.4 lumped runs a point, and the run into Ceff came on top of them.

CI's gates run three steps, `askew gate key claims sample`:

| step | runs | fails where |
|---|---|---|
| key | no simulation | the record's key is not the checkout's; it names the parts that differ and the points whose runs changed, were added or have gone |
| claims | no simulation | any rule of the claims on the record: a claim that misses without its row, a stale or garbled row, a point without its row, a written arc or corner without its points |
| sample | the points of `tests/gates/sample.csv` afresh in ngspice without the cache, and ASKEW's model afresh | a figure of a sample point differs from the record by more than the host tolerance, or misses its bound where its claim is written |

So a change to the model, the libraries, the lists or any net lands with its own fresh record. The sample is chosen by class from the fixed sets and never from the record's figures, so that a record that is wrong where claims miss cannot steer it: for every claim's arc and edge, the cheapest point of its fixed set by the record's receivers times time steps, its 0.05 ns point into the longest line and its 0.05 ns point into the receiver-dominated tree, 414 points written by `python -m askew.record --sample`. A claim whose only missing points lie off the sample is not seen by the sample; `tests/test_record.py` prints each such claim. The host tolerance is 1e-4 of each figure (0.01%): the sample run afresh under three other OpenBLAS kernels moved no figure by more than 1.4e-7 of itself, and the record's six digits keep each figure within 5e-6 (report Host tolerance of the sample). Each state's delay, the target of its search on a renewal, keeps twelve digits. A search from another start moved its result by up to 1.5e-4, about the tolerance, so every renewal runs every search again from the Ceff that it records, and the sample's searches start where the record's did.

Ceff is held to 5% of the equivalent capacitor, and the driver delay and each receiver's delay and slew to 5% or 2 ps of the direct run, whichever is larger. A receiver whose input transition in the direct run exceeds its pin's max_transition (2.5074 ns, the last slew of its receiver tables) lies beyond its tables, and its delay and slew are not held to this bound. At the far end of `line_50kohm` every sg13g2_inv_2 receiver of the record's direct runs is past it, with input transitions from 3.3 ns to 4.0 ns at typ_1p20V_25C, 3.8 ns at fast_1p32V_m40C and 4.4 ns at slow_1p08V_125C. A receiver-only file sets no max_transition, so its pins take the last slew of their receiver tables. At a point, a load kind takes its worst receiver by its share of the bound. A claim holds where every point of it on the list lies within its bound. A claim that misses at any point is left out: `askew drive` writes `-` for it and names its row, the reports count it as left out, and it stands in `signoff/pending` as one row `drive:KIND:CORNER:CELL:PIN[WHEN]/EDGE`, where KIND is `ceff`, `driver_delay`, `load_delay` or `load_slew`. The row states its worst point and the number of points that miss, as the gate prints it, and may go on with its cause:

```
drive:ceff:typ_1p20V_25C:sg13g2_buf_8:A/rise  Ceff +11.10% at 0.05 ns into metal2_3mm (73.70 fF against an equivalent capacitor of 66.33 fF); 3 of 53 points miss; ...
```

The worst point is the one of greatest share of its bound, and a point where the driver model failed (`no Ceff (bracket)`, `no load figures (several crossings)`) ranks above any figure. A failure of the net's own model (an invalid pi model, a breakdown, a right-half-plane pole, an order that does not converge, or a pin without capacitance) belongs to the net: it stands as one row `reduce:NET` that starts with the rule, `askew drive` refuses that net by name, and the drivers' claims are judged on their other points.

Each gate fails on a claim that misses without its row, a row whose text or figures differ from the run (each decimal figure may move by 0.011 or 0.02%, as a rerun on another host can), a row for a claim that holds at every point or that names no written arc, a garbled `drive:` row, a missing or stale `reduce:` row of a net on its list, a failed ngspice run, a point that cannot be set up (a garbled list row, a case beyond the driver's `max_capacitance`), a written arc or corner with no point, and a driver and corner with no judged point. The claims step writes `build/reports/ceff.json`, `loads.json`, `fixture.json` and their reports, each with its claims held and left out, and the sample step writes `sample.json`. `askew report --gates` writes the histograms of Ceff, driver delay, load delay and load slew errors for each corner, with each driver's median and worst error, the budget's shares and the claims held and left out of each kind, to `build/reports/CORNER.md` and `CORNER.png`, with a section on the fixture nets alone, and prints the misses, which `askew misses` prints too: every claim left out and every net refused, with its measured error. `make reports` copies the text reports to `reports/`.

#### Claims on the resistive lines

The resistive-line places added 272 points, and the renewal that ran them in ngspice simulated 13,747 runs in 1806 s on six workers (record key b427b1875adb6eb0). On the same record, the claims held before and after them are (report Ceff against direct runs, the claims before and after the resistive-line places):

| kind | held before, of 138 | held after, of 138 |
|---|---|---|
| Ceff | 125 | 6 |
| driver delay | 135 | 26 |
| load delay | 138 | 108 |
| load slew | 3 | 3 |

Almost every Ceff claim misses at 0.05 ns into the line four times as resistive as its driver, by up to +87%, and the driver delay follows it. `python -m askew.studies.ceff_split` splits the error on the 464 side states of the lists' resistive-line points (report Ceff driver candidates, the split on the resistive lines). ngspice's own driver current, taken through a source of zero volts at the pin, balances into the full net within -9.7% of the equivalent capacitor (median -2.1%), and into the PVL driving-point model within -10.1% (median -2.3%). Into the pi model the same current lands +13% (20 kohm) and +23% (50 kohm) high at the median and up to +87%, so the pi model causes most of the error on the most resistive lines. ASKEW's source into the driving-point model still misses 5% at 129 states (worst +21.6%), because its current, which follows the pin voltage alone, differs from ngspice's by 45% of the mean current (RMS, median). The charge balance and the delay match into the driving-point model were each run as a whole model on all 6222 points. Each holds 68 claims that the written model does not, and loses 19 that it holds (Ceff 23, driver delay 64, load delay 102 and load slew 3 claims), so neither was adopted, and Ceff stays the charge balance into the pi model.

#### Claims on the slew windows and the delay's pin

The renewal on the slew windows ran the model at every point and the runs into Ceff and the searches afresh, 13,427 runs in 725 s on eight workers (record key 9cb283cfd54e86fe). Ceff, driver delay and load delay held the same 6, 26 and 108 claims, because the delay still takes every receiver at `receiver_capacitance1`. Load slew held 4 claims where it held 3: the windows gain four (slow_1p08V_125C sg13g2_mux2_2 S falling in both states, sg13g2_xnor2_1 B[A] falling, typ_1p20V_25C sg13g2_mux2_2 S[A0&!A1] falling) and lose three (sg13g2_mux2_2 A0 falling at slow_1p08V_125C, and A0 and A1 falling at typ_1p20V_25C). Over the receivers of the whole record, the windows put 9246 of 14,237 load slews within the bound, against 5813 for `receiver_capacitance1` and `2` (report Receiver models of the load waveforms).

The renewal with the delay's pin from the current that follows the input simulated 13,571 runs in 1105 s on eight workers (record key 323d9508b78f2246). Ceff, driver delay and load slew hold the same 6, 26 and 4 claims, and load delay holds 128 where it held 108. It gains 30 claims and loses 10, every one of them a two-stage cell (sg13g2_buf_8 A at slow_1p08V_125C and typ_1p20V_25C, sg13g2_mux2_2 A0 and A1 falling at every corner) at 0.05 ns into a resistive line, 5.2% to 6.4% long. Such a cell takes its whole DC transfer, in which its output stage sees its first stage at DC.

The renewal with every pin of a one-stage cell from the current that follows the input, fitted by the cell's own output capacitance, and with the output stage swept over its own input net, simulated 13,571 runs in 1728 s on eight workers (record key b5c36ce229726b1b). Load delay holds all 138 claims, so the 10 that the whole DC transfer lost hold again, and load slew holds 7 where it held 4. It gains sg13g2_a21oi_2 A1 rising at typ_1p20V_25C and A2 rising at every corner, and loses sg13g2_xnor2_1 B[A] falling at slow_1p08V_125C (-14.00% at 0.9 ns into mac8._0004_). Ceff and the driver delays hold the same 6 and 26 claims, because neither takes the pin. The model's own time grew with the two more pins that it steps, from 1105 s to 1728 s of the renewal.

The split on the loads list (the same report, run at commit 96727bf) drives ASKEW's transfers and receiver windows with ngspice's own pin waveform from a probed direct run. That holds 3980 of 4126 receiver slews, where ASKEW's own pin holds 2941, so what remains lies in the pin waveform and not in the reduction. Each receiver in the same runs takes its input through a source of zero volts, which gives its charge over each half of its own slew window. Over the first half the model's window capacitance lies within 0.7% of that charge at the median of every class but the resistive lines (-5.5%). Over the second half it lies 6.9% below on 100 um of Metal2 and 7.6% below on the fixture nets, down to -36% at worst on the trees. These are the nets whose receivers make most of the load, and where ASKEW's pin is short from 50% to 80% of the edge (-7.2% and -6.6% at the median). On the Metal2 and RLC lines the pin lies within 0.1% there at the median. The windows are taken at the driver's table transition, with a straight ramp at the receiver's input, so the next candidate is a window taken with the receiver's own input waveform.

#### Claims on the written cases

The points into the written cases (`line_10kohm`, `line_20kohm` and `line_50kohm` at 0.05 ns, `tree_balanced_2` at 0.05 and 0.9 ns) added 579 points. Their renewal ran them in ngspice and simulated 16,077 runs in 972 s on eight workers (record key 15d8921dd60e6b4e). The renewal with the driver delay from its delay match into the driving-point model ran no point in ngspice, took its 15,393 runs into Ceff and searches from the cache and wrote every model in 1014 s on eight workers (record key 7646f23562c4b068). The renewal with each receiver's `receiver_capacitance1` at its own slew for the load delays did the same in 1239 s on six workers (record key 2b9a89ead3e74742), the one with the slew's second half continuing the first half's pin in 1017 s on eight workers (record key 840ec19da81cc26c), and the one with a negative own capacitance taken as a gain on the current simulated its 15,393 runs into Ceff and searches afresh, without a cache, in 1964 s on eight workers (record key f4fd070fba992067). With the check that such a gain has a capacitor left to charge, the renewal took the same runs from the cache in 1782 s on eight workers and wrote every row as before (record key 34d8a256ede237ed). The claims held are:

| kind | before the written cases, of 138 | with them | with the driver delay's match | with the receivers at their own slews | with the second half's pin continued | with a negative own capacitance as a gain |
|---|---|---|---|---|---|---|
| Ceff | 6 | 0 | 0 | 0 | 0 | 0 |
| driver delay | 26 | 0 | 137 | 137 | 137 | 138 |
| load delay | 138 | 137 | 137 | 138 | 138 | 138 |
| load slew | 7 | 3 | 3 | 3 | 7 | 7 |

Every Ceff claim misses, and each stands in `signoff/pending` with its worst point. The equivalent capacitor lies below the pi model's near C, which bounds the charge balance from below, at 135 of the 158 points into `line_50kohm`, 95 of 183 into `line_20kohm` and 41 of 205 into `line_10kohm`. While the driver delay was the table's at Ceff it followed, by up to +70.70%. Its delay match puts every driver delay of the record within -2.82% to +4.88% of the direct run, and every driver-delay claim holds. Into the clock root `mac8.clknet_0_clk`, whose pin node holds no capacitance, the fit gives sg13g2_inv_2 A falling at slow_1p08V_125C and 0.9 ns an own capacitance of -0.29 fF; taken as a gain, it gives 541.66 ps against 542.44 ps in the direct run (-0.14%), and it moves ten other driver delays of the record by at most 0.006% of the direct run.

With `receiver_capacitance1` at the driver's table transition, sg13g2_buf_8 A falling at fast_1p32V_m40C missed its load delay into `line_20kohm` (-5.39% at 0.05 ns, now -3.36%), and the receivers past max_transition on `line_50kohm` hid 29 more load-delay misses, from -5.01% to -6.36% at 0.05 ns. At each receiver's own slew every load delay on `line_50kohm` lies within -4.01%, so the rule for receivers past max_transition changes no load-delay claim now. Taking the slew windows at the receivers' own slews too held the same 140 load claims, traded two load-slew claims of sg13g2_mux2_2 S falling at slow_1p08V_125C (-5.02% at 0.25 ns into `mac8.clknet_0_clk`) for one at fast_1p32V_m40C, and made 14 load slews that miss worse by more than a tenth (sg13g2_buf_8 A falling at typ_1p20V_25C from +10.94% to +15.93%), so the windows stay at the driver's transition. With the second half's pin continued from the first, sg13g2_a21oi_2 A1 rising at typ_1p20V_25C, A2 rising at typ_1p20V_25C and slow_1p08V_125C, and sg13g2_xnor2_1 A falling with B low at slow_1p08V_125C hold their load slews again, and no claim is lost. Six load slews that still miss grow worse by more than a tenth, the worst being sg13g2_inv_2 A falling at typ_1p20V_25C, from -14.53% to -16.06%. sg13g2_a21oi_2 A1 and A2 rising at fast_1p32V_m40C and A1 rising at slow_1p08V_125C still miss at 0.05 ns into `tree_balanced_2` (-8.62%, -6.53% and -5.93%).

### OpenSTA beside ASKEW

`askew compare` sets OpenSTA 3.1.0 beside ASKEW and the direct runs on the points of a gate run: the sample's fresh run in CI, and the sample's points of the record in `make gates`. For each point it writes a Verilog netlist of the driver and its receivers and a Tcl script that reads ASKEW's Liberty for the corner and the case's full `*D_NET`, sets the input slew on the driver's input, and holds the side inputs with `set_case_analysis` at the state of the direct run (for an envelope group, the state of the largest driver delay in the direct runs). For each calculator (`dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi` and `prima`) it runs `report_dcalc -digits 6` on the driver's arc, which gives the pi model and Ceff of the dmp calculators, and `report_checks -unconstrained -fields {slew cap input_pins} -digits 6` through each receiver, which gives the driver delay and slew at the pin and each receiver's arrival and slew. A line that is not parsed, a warning or error from `sta`, a missing section and a dmp calculator without Ceff on a net with parasitics each fail the point. Note that `report_dcalc` prints no `when`, and prints the groups of a pin in another order than the file (sg13g2_a21oi_2 B1), so printed blocks and written groups are paired by the gap between the printed delay and the group's delay table at the block's Ceff, smallest gap first, each once. An envelope group and the state that it follows at a point give nearly one delay, and the pairing still gives each its own block. The report `build/reports/opensta.md` gives, for each driver, corner and edge, the median and worst error of ASKEW and of each calculator against the direct runs in driver delay, load delay and load slew, and how often ASKEW is closer, and the same errors on the fixture nets alone for each corner. On the fixture's nets of the whole lists, the dmp calculators put Ceff 20.9% to 22.8% above the equivalent capacitor in the median by corner and up to 50.4% above it, because they load each receiver with its Liberty `capacitance`, where ASKEW's median lies within 0.9% and its worst at -5.45% (report ASKEW, OpenSTA and ngspice, on the record of key 13e03a0426e295ac). `make gates` compares every point of the record, and CI the sample's fresh points. CI runs it after the gates and fails only where a point cannot be compared. Note that OpenSTA 3.1.0 drops a `*D_NET` that holds `*INDUC`, so on `rlc_metal2_1mm` its calculators see the receiver's pin alone and print no pi model.

The study `python -m askew.studies.ceff_candidates` runs candidate drivers on the gate's points and equivalent capacitors and writes `reports/ceff_candidates.md`.

## Simulation

ngspice runs through libngspice, one session for each worker process. The number of workers is the number of cores that the process may use (`os.sched_getaffinity`). Each worker has a run folder of its own that holds the kit's `.spiceinit`, and `PDK=ihp-sg13g2` is set before the library is initialised, because the machine's default `PDK` names another kit. `set num_threads=1` is given before any circuit is loaded, because ngspice ignores `OMP_NUM_THREADS` and would use two threads per session.

A session loads a cell's deck and reaches every further point of it with `alterparam`, then `reset`, then `alter`, because `reset` undoes earlier `alter` commands. `alterparam` only reaches the deck that was loaded last, so a session reloads when its next point belongs to another cell, pin or corner. The runner sorts the points by deck to keep this rare, and the report counts the loads. Every altered value is read back and compared before `tran`. An error line from ngspice, a failed measure or an output that has not settled within 1% of its rail ends the point with an error that names the deck, the corner and the point.

Every batch of runs reports the points done of its total, the ngspice runs so far and the elapsed time, at every 5% of its points and at least once a minute. The set-up of the gate points, the digests of the record's key and the Ceff models report in the same way, and the claims step names each of its steps with its time, so `make`, `make gates` and CI's gate step show how far they are.

Results are cached in `build/cache`, one JSON file per key. The key is the SHA-256 of the rendered deck, the ngspice version, every model file that the deck includes and a schema number. Files are written beside their target and renamed, and a failed run is never cached.

## Sign-off and open items

`signoff/askew.toml` names the committed libraries of every corner under `libs/`, and its `[[rebuilt]]` entries compare the fixed sample with CI's fresh build in `build/lib`. Its `[[fault]]` entries plant a deliberate bug in a copy of the project and run an own test that must fail there:

| fault | tried on | caught by |
|---|---|---|
| `plain_solve`: a solve with K where K^T is needed | the reference RLC line | float moments that no longer match the exact ones |
| `swapped_caps`: near C and far C swapped in the `*R_NET` writer | `line_2kohm` | the pi model that OpenSTA reads back |
| `kohm`: R written in kohm under `*R_UNIT 1 OHM` | `metal2_1mm` | the Rpi that OpenSTA reads back, 1000 times too small |
 `signoff/askew.limits.toml` is the locked specification and must not be edited. `signoff/pending` lists every cell, corner, part and fault of the requirements that is not built yet, every claim that is left out (`drive:` rows) and every net that is refused (`reduce:` rows) with its measured error, the arcs left out because their tables still miss the centre check (`arc:` rows), and the failing test cases that are kept as listed misses (`miss:` rows). CI (`.ci/run`) installs everything, runs `make test`, characterises the fixed sample afresh, checks the arc rows of the pending list against it, runs `signoff run signoff/askew.toml`, runs the gates' three steps on the record (`askew gate key claims sample --no-cache`), the report of each corner and the OpenSTA comparison on the sample's points, prints the pending list and then the misses, fails when sign-off or a gate fails, and writes its own timing to `build/reports/ci.json`. It must end within 60 minutes on every machine that the project can be given, and is held to 45 minutes on two cores. With a negative own capacitance taken as a gain in the delay match, CI took 1826 s on two cores under `taskset -c 0,1` at commit 1342fc2 on a clean clone with an empty HOME (the sample's characterisation 297 s, the gates 1155 s), while a second clean clone ran CI on the other six cores for its first 910 s (characterisation 157 s, gates 414 s). Run again with nothing else running, CI took 1655 s on two cores under `taskset -c 0,1` at commit 23c3259 (characterisation 280 s, gates 1003 s); its gates took 260 s longer than at commit c27ed0d, which added no work to them, and that difference was not traced. With the driver delay's match, the receivers' own slews for the load delays and the continued second-half pin, CI took 1301 s on two cores under `taskset -c 0,1` at commit c27ed0d on a clean clone with an empty HOME and nothing else running (the sample's characterisation 240 s, the gates 743 s), and 629 s on eight cores at the same commit (characterisation 92 s, gates 250 s). On a clean clone with an empty HOME, CI took 1945 s on two cores under `taskset -c 0,1` at commit 3e156ce, with the progress lines (the sample's characterisation 360 s, the gates 1097 s), with nothing else running. It took 892 s on eight cores at commit 84cfc5f, with the resistive-line points (the sample's characterisation 164 s, the gates 315 s), and 2153 s on two cores under `taskset -c 0,1` at the same commit (characterisation 477 s, gates 1136 s), while a renewal of the record ran four workers on four other cores. With every pin of a one-stage cell from the current that follows the input, CI took 2150 s on two cores under `taskset -c 0,1` at commit 96727bf with nothing else running (the sample's characterisation 392 s, the gates 1280 s), and 2830 s at commit 1870c2e while a study ran six workers on the other six cores (characterisation 564 s, gates 1622 s). Before them, CI took 940 s on eight cores at commit a243009 (the sample's characterisation 175 s, the gates' three steps with their report 300 s), and 1791 s on two cores under `taskset -c 0,1` at the same commit (characterisation 406 s, gates 968 s), while a study ran two workers on two other cores of the machine. Before the record, CI took 5858 s on two cores at commit a1e6144, with 5129 s of gates.
