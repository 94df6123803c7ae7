# isocross

isocross measures how coupling between routed nets moves the timing of sequential cells on sky130. A small block, placed and routed by OpenROAD-flow-scripts on sky130hd, is extracted with Magic so that the coupling capacitance is kept. Each victim net and its aggressors are reduced to a coupled RC model, written as SPEF, and simulated in ngspice at transistor level, and delay push-out and glitch peaks are measured from the binary raw files, which isocross reads itself. OpenSTA reads every SPEF and SDF file that isocross writes.

The victims are the nets that end on a clock, data or enable pin of six kit cells (dfxtp_1, dfrtp_4, dlxtp_1, dlclkp_2, sdfxtp_1, edfxtp_1). Aggressor times and slews are drawn by Monte Carlo with fixed seeds, with the trial count from the lower bound of the Monte Carlo STA paper. Every figure comes from the project's own ngspice runs, on the kit's cell layouts extracted with capacitance, at the corners of the kit's Liberty files (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95).

The routed block and the flow's OpenRCX SPEF are committed in `tests/cases/block/`, so every run extracts the same layout. What is not built yet is listed in `signoff/pending`.

## Set-up

The machine needs Magic, ngspice, OpenSTA (`sta`), OpenROAD, Yosys, the sky130A PDK in `$PDK_ROOT` and the sign-off command `signoff` on `PATH`. Python packages are installed into `build/venv` by the Makefile.

```
make demo     # extraction, reduction and the victim table on the committed block at tt_025C_1v80
make check    # import contracts, extraction and reduction at every corner, unit tests, OpenSTA reads, signoff run, the pending list and the benchmark
```

`make check` is the test command, and CI runs it through `.ci/run` with an empty `HOME`, on two cores under a 60-minute time-out.

## Stages

| Command | Stage | Modules |
|---|---|---|
| `isocross extract --corner C` | Magic extracts the block's GDS at the corner's style, with coupling, one process per corner side by side; the network of every net is built and written to `build/CORNER/network.npz`, with `full.spef` | `isocross.extraction.magic`, `.routes`, `.network`, `.tech` |
| `isocross fit --corner C` | fits the node elimination threshold of each corner on the training alignments and writes it to `isocross/reduction.toml` | `isocross.analysis.fit` |
| `isocross reduce --corner C` | the whole network reduced once at the fitted threshold and written to `build/CORNER/block.spef` | `isocross.reduction.reduce`, `.spef` |
| `isocross measure --corner C` | quiet delay, Monte Carlo push-out and glitch, the alignment sweep (tt) and unseen validation of the sample victims of the built cells, with a table per victim; on a user's block, of every victim | `isocross.analysis.measure`, `.analyses`, `.sweep`, `isocross.benches.userblock` |
| `isocross pins --corner C` | input pin capacitance of every load cell pin of the block, by charge over the input ramp in ngspice, on the extracted cell netlists | `isocross.spice.pins` |
| `isocross sta --corner C` | OpenSTA reads a SPEF of the block with `-keep_capacitive_coupling`; every driver of a net with a load must be annotated, with no warning | `isocross.sta.sta` |
| `isocross run --corner C` | extraction, reduction and measurement in order, then the parts not built yet, read from `signoff/pending` | `isocross.cli` |
| `isocross report` | per-victim table, error histograms (text and PNG) and missed nets from the benches' result files | `isocross.benches.report` |
| `isocross bench NAME` | a signoff bench (`xt_dfxtp_1`, `xt_dlxtp_1`, `xt_dlclkp_2`, `sense`, `sense_rc`), run by `signoff run` at the corners of its rows | `isocross.benches.bench`, `.sense`, `.sense_rc` |

`C` is a corner name or `all`. `--spef` picks the SPEF for `pins` and `sta` (the flow's OpenRCX SPEF by default), `--tau PS` overrides the fitted threshold of `reduce` and `run`, and `--trials N` sets the Monte Carlo trials a family of `measure` and `run`. Results go to `build/CORNER/`. `isocross --block DIR STAGE` runs a stage on a block folder of the user's own (see below).

## Package

The package follows the data flow, one subpackage per stage. Each subpackage imports only from those below it in the table, and no two modules inside one subpackage import each other in a circle. Both rules are import-linter contracts in `pyproject.toml` (a `layers` contract and an `acyclic_siblings` one), and `make check` runs `lint-imports` before the unit tests, so an upward import or a circle fails CI.

| Layer | Subpackage | Modules |
|---|---|---|
| 1 | `isocross.cli` | the command line |
| 2 | `isocross.benches` | `bench`, `sense`, `sense_rc`, `checks`, `report`, `userblock` |
| 3 | `isocross.sta` | `sta` |
| 4 | `isocross.analysis` | `analyses`, `montecarlo`, `sweep`, `fit`, `measure`, `results` |
| 5 | `isocross.spice` | `ngspice`, `raw`, `waveform`, `slots`, `pins`, `clusters`, `decks`, `lumped` |
| 6 | `isocross.reduction` | `reduce`, `spef` |
| 7 | `isocross.extraction` | `magic` (the Magic run and its log check), `tech`, `routes` (the DEF routes), `network`, `rc`, `victims` |
| 8 | `isocross.block` | `block` (a block folder, its checks, its DEF sections, instance cells and escaped names), `copy`, `odb_dump` |
| 9 | `isocross.kit` | `pdk` (kit paths, corners, corner headers, cell netlists), `liberty`, `cells` (functions, side-input ties, drivers, pin kinds) |
| 10 | `isocross.pending` | the pending list's reader, which imports nothing of the package |

The current block (its folder, top cell and build folder) is held by `isocross.block.block`, which `isocross --block` sets before a stage runs.

## Extraction

| Corner | Magic style |
|---|---|
| tt_025C_1v80 | `ngspice()` |
| ss_100C_1v60 | `ngspice(hrhc)` |
| ff_n40C_1v95 | `ngspice(lrlc)` |

Magic (`tcl/extract.tcl`) reads the GDS, loads the top cell with `-dereference`, extracts hierarchically with capacitance and coupling and writes a flat netlist with `cthresh 0`. Every line that Magic prints must be one of the forms in `isocross/extraction/magic.py`. The warnings let through are the one that the kit's diode_2 layout gives in every style and two notes on input off Magic's 5 nm grid, which `isocross extract` counts and prints. The flow places a met2 pin label at the centre of a 485 nm pin shape (y = 242 nm), so Magic rescales its units by 5 when it reads the top cell. In runs of Magic 8.3.629 on 2026-12-23, moving the 29 such labels of the flow's gcd example onto the grid changed no port, node capacitance or netlist capacitance beyond Magic's own rounding from run to run. A shape edge off the grid is snapped instead, and a met1 edge snapped by 2 nm at the 140 nm minimum space moved its coupling by 0.5%.

The DEF is read through OpenROAD's database (`isocross/block/odb_dump.py`, run by `openroad -python`). Each Magic instance is matched to its DEF component by cell and the lower-left corner of the placed cell, and each Magic node is mapped to its DEF net through the cell terminals that it touches. A node outside the cells that maps to no net, or to two, stops the run.

Each cell's own `.ext` file holds that cell extracted alone in the same style. The whole capacitance of each pin node in it (to ground, to the cell's other pins and to its internal nodes) is subtracted at the block's pin node, because the extracted cell netlists and the Liberty pin capacitance already hold it. Coupling that is left to nodes inside cells comes from routing over them and is grounded; `build/CORNER/nets.csv` gives it per net.

Magic's output is not repeatable to its last printed digit. Two runs of the committed GDS at ff_n40C_1v95 on 2026-12-23, side by side on one machine, wrote their 14,340 capacitors in another order, and 14 of them differed in the last digit (2.39228 fF against 2.39229 fF from `agg_q[1]` to VDD, for example). Two more runs under `setarch -R`, which turns off address randomisation, wrote identical netlists, so the order follows Magic's hash tables of pointers. The figures of two clean builds can therefore differ in their fifth or sixth digit.

Resistors come from the DEF routes at the style's own sheet and contact resistance, cut into pieces of at most 10 um. The flow routes with its own LEF, whose output pins of some cells (the X of xor2_4, for example) hold li1 that the kit's LEF leaves out, so a route can land on a cell's own li1 off the pin that isocross reads. Such a landing is joined to the pin through li1 at its 0.17 um minimum width and a contact, where nothing else joins it, and `isocross extract` prints how many it joined (one on the flow's gcd example, none on the committed block, whose network is unchanged by the join). Magic's `extresist` is not used, because Magic 8.3.629 extracts only the 126 labelled port and supply nets of this block with it and reports 50,328 errors with resistance on.

The styles carry no temperature, so each layer's sheet resistance and each contact's resistance is scaled to the corner's temperature with the coefficients of the kit's own resistor models (`libs.tech/combined/continuous/models_resistors.spice`, the interconnect resistor models `sky130_fd_pr__res_generic_l1` and `_m1` to `_m5`, and the contact models `mrcl1` and `mrcvia` to `mrcvia4`), as R(T) = R(tref) (1 + tc1 (T - tref) + tc2 (T - tref)^2) with the models' tref of 30 C. Metal 1 is 1.6% lower at 25 C, 22.4% higher at 100 C and 22.1% lower at -40 C. `isocross extract` prints the factors of every layer and contact. `tests/test_route_resistance.py` works out the driver-to-sink resistance of `v[0]` from its route at each corner (152.4, 260.8 and 89.7 ohm at tt, ss and ff) and holds the written SPEF to 1% of it. Ground capacitance is spread over the route nodes in proportion to each piece's own area and fringe capacitance. Each coupling capacitor is spread over the nodes nearest the stretches where the two nets run side by side within the style's side halo, or cross on neighbouring layers, in proportion to length. Where no stretch is found, the coupling goes to the pin nodes of a cell that both nets reach, or else to the closest pin nodes of the two nets.

`isocross extract` prints, for the fifteen sample victims (the nets on the pins of the `rx[0]` receivers), the subtracted capacitance, the total after the subtraction and the coupling to the strongest aggressor against the flow's OpenRCX SPEF, with their medians.

## Reduction

Nodes with one or two resistive neighbours and a time constant below the corner's threshold are eliminated, and only driver and sink pins are protected. The threshold is fitted by `isocross fit` (`make fit`) on the sample victims of the built cells. Each candidate from 0 to 100 ps reduces the whole block, is written as SPEF and read back, and runs the four training alignments (aggressor edges at 0, 25, 50 and 75% of their windows, 210 ps input slew) of both delay families against the full network. The threshold that leaves the fewest nodes while every training point stays within half of its error bound is kept, the smallest of equal ones. `isocross/reduction.toml` is written by the fit and committed, with the run that made it, the error of every candidate and a fingerprint of the extraction: its node, resistor and coupling counts, its total capacitance and its total resistance. `isocross reduce` refuses a threshold that was fitted on another extraction, including one whose sheet or contact resistance has changed. The fit of 2026-12-23 04:05 UTC, run after the quiet references were held per family and edge, kept the thresholds of 1, 3 and 1 ps at tt, ss and ff. A net named in `full_nets` is written with its full network.

## Analyses

The victims are the sample nets (`rx[0]` receivers) of the cells whose bench exists, at present six pin kinds: dfxtp_1 CLK (`v[0]`) and D (`v[1]`), dlxtp_1 GATE (`v[4]`) and D (`v[5]`), and dlclkp_2 CLK (`v[6]`) and GATE (`v[7]`). The reduced model is built from `block.spef` as read back, the full model from `network.npz`. Each cluster holds the victim, every net coupled to it by at least 1% of its total capacitance, the drivers and the receiving sink at transistor level, and every other pin as its measured capacitance.

The other inputs of the receiving sink are tied to the levels that let the victim's arc through, and the levels are read from the cell's own function in the kit's Liberty file (`isocross.kit.cells.side_inputs`). Each storage element is taken as a level-sensitive next value: a latch loads `data_in` while `enable` holds, a flip-flop's master loads `next_state` while `clocked_on` is low, and a `statetable` gives its rows. Clear and preset are held inactive. For a data victim the other inputs take the first assignment, counted from all zeros with the pins in name order, under which the loaded value follows the victim. For a clock victim they take the first under which the element loads a value that does not depend on what it held at one clock level and holds at the other, and every output whose function names the clock follows it. This holds dlxtp_1 GATE high while D is the victim, dlclkp_2 CLK low while GATE is the victim (its latch is open) and GATE high while CLK is (GCLK follows CLK), and a flop's D low while its clock is the victim. `tests/test_liberty.py` checks every tie of the fifteen pin kinds on the cell's function.

A side input whose net couples to the victim by 1% or more is not tied. Its net is an aggressor like any other, switched by its own driver, and the sink's pin is joined to that net at transistor level. On the block this holds for both dfxtp_1 victims, whose CLK and D nets couple by 7.5 fF, and for both dlclkp_2 victims, whose nets couple by 0.36 fF (1.4% of CLK's and 1.5% of GATE's total). A deck that would tie a switching net is refused. The glitch trials of the latch's D hold every joined side input at its tie level, so that the latch stays transparent, and the bench prints the coupling that this leaves still. On the block the GATE net of `v[5]` couples 0.064 fF (0.35%), below the aggressor share, so it is tied in every trial.

| Item | Value |
|---|---|
| victim input slew | 100 ps, straight ramp on the Liberty slew thresholds |
| aggressor input slews | uniform over 20 to 400 ps |
| alignment window | the aggressor's crossing at its coupling node, uniform over the victim's quiet sink transition (slew thresholds) widened on each side by the aggressor's quiet output slew there |
| input time | the window's crossing less the aggressor's quiet stage delay to its coupling node at the drawn slew, interpolated over quiet runs at 20, 115, 210, 305 and 400 ps |
| drawn aggressors | the three strongest; the others switch with the strongest |
| delay families | slowdown (aggressors against the victim) and speedup (with it); each trial holds the victim's rising and then falling edge |
| glitch trials | clock and enable victims and the latch's D: held low with every aggressor net rising, then held high with them falling, in one transient |
| trials | 44 a family at tt (k = 10%, p = 0.99); 8 unseen a family at every corner |
| seeds | `SeedSequence` of 20261222, the CRC32 of victim, pin, family and corner, and the stream (0 Monte Carlo, 1 unseen) |
| output step | 5 ps for delays, 2 ps for glitches |
| stage delay | driver input 50% to sink pin 50%; slowdown at the last sink crossing, speedup at the first |
| double edge | a delay trial edge whose sink crosses its 50% threshold more than once in its own direction |
| glitch peak | the largest excursion of the sink pin from its held rail, with its sign |

The coupling node of an aggressor is the node of its net that holds the most coupling to the victim. A quiet run of the reduced model fixes the time frame of each victim, so that no source moves before 200 ps and the falling edge's windows open only after the rising edge and its aggressors have settled. The same calibration runs each drawn aggressor at the five table slews and measures its stage delay to the coupling node, per edge, and its output slew there. A held aggressor still loads the victim, and an aggressor that is a side input of the receiver sets the receiver's state, so every batch first runs one quiet trial of its own model per combination of the drawn aggressors' net levels, at most eight, with each follower at its leader's level. A quiet trial is named by those levels, strongest first (`quiet_HLL` holds the strongest net high and the other two low). Each trial and edge is measured against the quiet trial at the levels that its drawn aggressors hold when the victim's sink crosses 50% in a quiet run. An aggressor holds its family's start level until its own coupling node crosses, then the other level, and its start level again after its second crossing. In the sweep's analysis a follower's node crosses its own quiet stage delay after the input times that it shares with the strongest aggressor. The quiet sink crossing of each edge is read from the quiet trial at the levels held as the edge's region opens, which is the family's start levels at the rising edge and the levels after the first aggressor edge at the falling edge. A node that crosses at the same time as the sink counts as not yet switched. The results keep each trial's reference and its quiet delay, and the bench printout names the reference of each worst push-out. The quiet delays that the benches report and compare with the kit's tables are those of the trial held at the slowdown start levels (every net high). `tests/test_quiet_ngspice.py` switches every aggressor of `v[0]`'s reduced model 2 ns after each victim edge has settled, and again 2 ns before each victim edge starts, and holds the push-out of each family and edge within 0.1 ps of zero. With two quiet trials per batch, one at each family's start levels, the early case read +3.53 ps of slowdown rise and -1.92 ps of slowdown fall (and the opposite in the speedup family) in the run of 2026-12-23 at tt, because the quiet rise is 132.47 ps with the nets high and 136.01 ps with them low, and the quiet fall 75.41 and 77.33 ps. With the references at the levels held, both cases read within 0.002 ps of zero. At tt the first eight Monte Carlo trials of each family are run again on the full network; at ss and ff eight trials of a separate seed stream run on both models. The error ratio of a point is its absolute error over the larger of 5% of the full model's value and 2 ps. A glitch peak of the reduced model is held to 15 mV of the full one.

A sink that crosses its 50% threshold, turns back past it and crosses again is a double edge. A dip that only reaches the threshold is no crossing back, and an edge whose sink is still past the threshold the wrong way when its region ends is a failed run, never a delay. Every trial keeps each edge's crossings and, for a double edge, the level of its deepest dip between the first and the last crossing. On a clock or enable pin a double edge can be a second clock edge, so the report counts the double edges of those victims as hazards of the block. The reduced and the full model must agree on which unseen trial edges cross more than once, and a trial edge on which they disagree is a miss of that victim (`miss:reduction:NET`), with both models' crossings in the report. In the clean-clone CI run of commit 03399b1 on two cores (2026-12-23), the only double edge at any corner was on `v[0]` at tt, in sweep run 60 (time share 0.596, 67.5 ps slew): the CLK sink crossed at 1827.3 ps, dipped to 833 mV (67 mV below the threshold) and crossed again at 1917.2 ps.

In a glitch trial the strongest aggressor's coupling node crosses at a fixed time in each held state, and every other drawn aggressor is drawn over a window of its delay window's width centred on that time. Its input slew is drawn as in the delay families. The victim's input moves once, between the two held states, and the held-high state starts only once its sink has settled within 1 mV of the supply. The held-high glitch is the larger, because there the victim is held by its driver's PMOS and the aggressor nets fall through their drivers' NMOS. The clean-clone CI run of commit bf80c64 on two cores (2026-12-23) gave these worst peaks over the 44 Monte Carlo trials at tt, with the largest error of the reduced model against the full one over the unseen trials at any corner:

| Victim | Held low, mV | Held high, mV | Worst error, mV |
|---|---|---|---|
| `v[0]` dfxtp_1 CLK | 105.7 | -451.0 | 1.92 (ss) |
| `v[4]` dlxtp_1 GATE | 89.6 | -340.4 | 1.18 (ss) |
| `v[5]` dlxtp_1 D | 35.6 | -126.0 | 0.40 (tt and ss) |
| `v[6]` dlclkp_2 CLK | 107.4 | -365.0 | 1.01 (ss) |
| `v[7]` dlclkp_2 GATE | 55.9 | -159.6 | 0.62 (ss) |

Delays at the 5 ps step lie within 0.1 ps of a 1 ps run, and glitch peaks at 2 ps within 1 mV, which `tests/test_step_ngspice.py` checks on one trial of each on `v[0]`. Run at a 10 ps step on 2026-12-23, the same test put the quiet fall delay of `v[0]` 0.136 ps from the 1 ps run. A one-off run that day of eight slowdown and eight speedup trials on each victim at tt, not kept in the repository, gave a worst difference of 0.162 ps at 10 ps and 0.048 ps at 5 ps, so the delay step is 5 ps.

The push-out measurement is held to a hand calculation in `tests/test_analyses_ngspice.py`: an input port drives a dfxtp_1 CLK through 2 kohm with 50 fF to ground and 10 fF to a port-driven aggressor, whose 20 ps edge is centred on the victim's quiet crossing. ngspice gives 34.8 ps of slowdown and -8.9 ps of speedup on both edges, against 34.8 ps and -8.8 ps from the closed-form RC response. The glitch measurement is held to the same victim. An aggressor ramp of duration t_r injects C_c V / t_r into the held sink, so the peak is (C_c / C) (tau / t_r) V (1 - exp(-t_r / tau)) with tau = R C. ngspice gives 255.83 mV held low and -256.46 mV held high at a 20 ps aggressor slew, against 255.91 mV, and 100.74 and -100.81 mV at 200 ps against 100.77 mV.

Every analysis of one victim and model runs in one ngspice process, so the models load once per victim and model after the calibration. At tt the reduced process holds the 44 trials of each delay and glitch family and, on the first victim of each cell, the sweep's analysis and the sweep; the full process holds the unseen trials. Each process takes a slot of one pool that every bench process shares, kept as lock files in `build/slots/` and sized to the cores of the affinity mask (`isocross/spice/slots.py`). signoff starts several benches and corners at once, so the typical corner, whose work is the largest, takes the cores that ss and ff free. A slot is a `flock` on its file, which the kernel frees when a process dies. Each batch keeps its deck, log, `figures.csv` (every quiet trial, and per trial and edge its delay, push-out, reference and the crossings of a double edge) and, where it ran glitch trials, `glitch.csv`.

## Alignment sweep

The sweep checks the Monte Carlo sampler at tt on one slowdown analysis of the first victim of each receiver cell, in which only the strongest aggressor is drawn and the other drawn aggressors are driven at its input times and slew. Its 44 trials and the sweep share one box of time (the strongest aggressor's two windows) and input slew. The sweep covers the box on a cell-centred grid of equal weights, with the time share stepped so that neither window is stepped by more than 20 ps, and four slews (67.5, 162.5, 257.5 and 352.5 ps). One grid point sets both victim edges, so each run gives a rising and a falling push-out. A grid of more than 300 runs stops the bench. The rank of each edge is the share of the sweep's push-outs strictly greater than the sampled worst slowdown, in percent, and `topk_rank_pct` is the largest over the victims and edges. A rank above 10% is a statistical event (about 1% of analyses). It is listed in `signoff/pending` as `miss:topk:NET` with its rank, and the seed is never changed to turn it into a hit.

| Victim | Sweep runs | Rank, rise | Rank, fall |
|---|---|---|---|
| `v[0]` dfxtp_1 CLK | 104 | 0.96% | 1.92% |
| `v[4]` dlxtp_1 GATE | 88 | 1.14% | 1.14% |
| `v[6]` dlclkp_2 CLK | 128 | 6.25% | 0.78% |

These ranks come from `signoff sim signoff/isocross.toml BENCH` of the three cell benches on eight cores on 2026-12-23. The sweep of `v[1]` (dfxtp_1 D), run at the first landing, ranked 3.00% and 4.00% over 100 runs. It no longer runs in CI, because the plan's budget holds one sweep per cell.

## Report

`isocross report` (`make report`) reads the result files that the benches write to `build/results/CORNER/BENCH.json` and prints a table per bench and corner, with the pin kind, the node count before and after reduction, the grounded coupling share, the quiet delay with the quiet trial that gives it, the worst slowdown, speedup and glitch, each kind's worst error over its bound and the top-k rank of every victim. It lists every double edge by bench, corner, victim, trial list, trial, model and edge with its crossings and the depth of its dip, and counts those of clock and enable victims as hazards of the block. It then prints a text histogram of the error over its bound of every unseen point (delay, push-out and glitch), writes the same histograms as PNG files under `build/report/`, and lists every missed net by name with its measured error. A miss of the reduced model stands in `signoff/pending` as `miss:reduction:NET` and a rank miss as `miss:topk:NET`. The report exits with status 1 when a missed net's row is not on the list, and with status 2 when a result file is missing or garbled, naming the file. `make check` runs it after signoff.

## Sense checks

Five figures are held to a second opinion at one point, because no tool simulates them again. Two benches make them at tt_025C_1v80. `sense_rc` reads the written `build/CORNER/block.spef`, as read back, and the flow's OpenRCX SPEF (`tests/cases/block/xtblock.openrcx.spef`), and starts no ngspice, so a fault in the SPEF is judged in about a second. `sense` runs the lumped second simulation.

| Figure | Numerator | Denominator | Rows |
|---|---|---|---|
| `sense_rc.coupling_vs_openrcx` | coupling of each sample victim to its strongest aggressor in `block.spef` as read back | the same pair in the flow's OpenRCX SPEF | `sense_coupling` (0.67 to 1.5), `sense_coupling_tight` (0.75 to 1.4) |
| `sense_rc.total_vs_openrcx` | total capacitance of each sample victim in `block.spef`, after the pin subtraction | OpenRCX's total of the net | `sense_total` (0.75 to 1.4) |
| `sense_rc.resistance_vs_openrcx` | resistance of each sample victim in `block.spef` from its driver to its receiving sink pin | OpenRCX's resistance along the same path | `sense_resistance` (0.5733 to 1.0701) |
| `sense.pushout_vs_lumped` | slowdown push-out of the reduced model of `v[0]` (dfxtp_1 CLK) | the lumped second simulation at the same alignment | `sense_pushout` (0.6 to 1.6), `sense_pushout_tight` (0.75 to 1.4) |
| `sense.glitch_vs_lumped` | glitch peak of the reduced model of `v[0]`, with its sign | the lumped second simulation at the same alignment | `sense_glitch` (0.6 to 1.6), `sense_glitch_tight` (0.75 to 1.4) |

The three extraction figures are medians over the fifteen sample victims, because single healthy pairs spread widely. `sense_rc` prints one line per victim with its three ratios and the values behind them. A missing or garbled SPEF, or a victim, aggressor or sink pin that one of the two files lacks, stops the bench with the file's name (and the line, for a garbled file) and a non-zero exit.

The lumped second simulation (`isocross/spice/lumped.py`, `decks/lumped.sp`) is built from the full extracted network, not from the SPEF. Each net of the cluster becomes one pi section: the wire resistance from the driver to the receiving sink (for an aggressor, to its farthest pin), half the ground capacitance at each end, and the pin loads at the far end. Coupling to each switching aggressor is split between the near and the far ends, and coupling to every other net is grounded. The victim's driver and the receiving sink are the same transistor-level cells as in the reduced deck. The aggressor levels follow the analysis definition held in `lumped.py` (slowdown against the victim net, speedup with it, and in a glitch trial rising while the victim is held low), and the product's stimulus code is not used, so an inverted aggressor there gives a negative ratio. Each lumped aggressor is driven at the input times that the reduced deck gives it. The lumped deck keeps two quiet runs, with the aggressors at their start levels for the rising edge and at the levels after their first edge for the falling edge, which are the levels held as each edge's region opens. At a grid point where an aggressor crosses before the sink, the reduced model's reference differs from these. In the clean-clone CI run of commit 03399b1 the compared point was share 0.5625 on the rising edge, where the reduced model's trial was measured against `quiet_HHH`, the opening levels, so both models used the same reference there. Both models run the same 17-point grid of slowdown alignments, with every drawn aggressor at one share (0 to 1 in steps of 1/16) of its windows and a 100 ps input slew, and the same grid of glitch trials, with the strongest aggressor at its fixed crossing and the others at the grid's share. Each figure is taken at the grid point and edge, or held rail, where the lumped push-out or glitch is largest in magnitude. A side input of the sink that sits on a switching aggressor is joined to that aggressor's far end, as in the reduced deck.

A tight row holds the figure itself where its healthy value lies between 0.8 and 1.3, and the figure over its healthy value elsewhere. The resistance is the one figure outside that range, since every sample victim is written with 0.75 to 0.78 times OpenRCX's resistance. Its row holds 0.75 and 1.4 times the healthy value 0.7644, rounded inward to 0.5733 and 1.0701, and the value is recorded beside the row in `signoff/isocross.toml`. The written resistance of `v[0]`, 152.4 ohm at 25 C, is held to 1% of a hand calculation from its route in `tests/test_route_resistance.py`, which gives 152.41 ohm. OpenRCX gives 199.3 ohm.

`signoff sim signoff/isocross.toml sense_rc --corner tt_025C_1v80`, run on 2026-12-22 after the wire resistance was scaled to the corner's temperature, and the same command for `sense`, run on 2026-12-23 with the windows of the coupling node and the 5 ps delay step, gave these values:

| Figure | Value | Detail |
|---|---|---|
| `coupling_vs_openrcx` | 1.083 | from 0.865 (`v[6]`) to 1.327 (`v[8]`) over the fifteen victims |
| `total_vs_openrcx` | 0.935 | from 0.873 (`v[2]`) to 1.044 (`v[0]`) |
| `resistance_vs_openrcx` | 0.764 | from 0.751 (`v[6]`) to 0.773 (`v[7]`) |
| `pushout_vs_lumped` | 1.003 | 117.12 ps reduced against 116.82 ps lumped, at share 0.5625 on the victim's rising edge |
| `glitch_vs_lumped` | 0.999 | -516.69 mV reduced against -517.15 mV lumped, at share 0.5 held high |

The reduced model of `v[0]` keeps two nodes of its 20, so at this corner it is close to a pi section itself, and the two quiet stage delays agree within 0.03 ps. The lumped deck is held to a closed-form RC response in `tests/test_lumped_ngspice.py`.

## Faults

Each fault is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug. signoff plants it in a copy of the project, runs its build through bash, and expects the named row to fail. Most builds run `isocross reduce --corner tt_025C_1v80`, which writes the SPEF again with the planted code. The resistance faults sit in the network builder, so their build runs `isocross extract --corner tt_025C_1v80 && isocross reduce --corner tt_025C_1v80 --tau 1`, which runs Magic again at the typical corner (50 s) before it writes the SPEF. The fitted threshold's fingerprint holds the extraction's total resistance, so `reduce` refuses the fit for the planted network; the build names the typical corner's threshold, 1 ps, with `--tau`, and `tests/test_fit.py` holds it equal to the one in `isocross/reduction.toml`.

| Fault | Planted in | Row that must fail | Figure under the fault |
|---|---|---|---|
| `inverted_aggressor` | aggressor sense of the stimulus code (`isocross/analysis/analyses.py`) | `sense_pushout` | -0.102 |
| `coupling_1000` | coupling capacitors of the SPEF writer, written in fF under a pF unit | `sense_coupling` | 1082.8 |
| `coupling_half`, `coupling_double` | coupling capacitors of the SPEF writer | `sense_coupling_tight` | 0.541, 2.166 |
| `resistance_half`, `resistance_double` | sheet resistance of every layer in the network builder (`network._sheet`), at half and twice its value | `sense_resistance` | 0.451, 1.389 |
| `pushout_half`, `pushout_double` | push-out of `analyses.run_trials` | `sense_pushout_tight` | 0.501, 2.005 |
| `glitch_half`, `glitch_double` | glitch peak of `analyses.measure_glitch` | `sense_glitch_tight` | 0.500, 1.998 |

The figures under the faults are those of signoff's fault check in the clean-clone CI run of commit fce4ad1 on two cores on 2026-12-23, the same as in the runs of commits 0a45138, aa2be40 and c408a1b. The resistance faults scale the wires only, and the contacts keep their resistance, so a halved sheet takes `v[0]` from 152.4 to 89.9 ohm and a doubled one to 277.4 ohm. These faults are judged by `sense_rc`, which starts no ngspice, so each costs its build and about a second. Under `coupling_1000` each victim carries several picofarads, and the calibration of a simulating bench would run again in frames up to 64 times longer. No row of a simulating bench is aimed at that fault any more.

## Benchmark

CI's time is measured by CI itself. `.ci/run` runs `make check` on two cores of its affinity mask (`taskset`) under a 60-minute `timeout`, so the budget of 60 minutes on two cores holds on a machine of any size, and a time-out fails CI. Its last line gives the wall time.

`bench/benchmark.py` measures what each bench costs at tt_025C_1v80. `make benchmark` runs every bench once in `build/benchmark/NAME`, and `make check` runs it with `--from-signoff` after signoff, whatever the verdict, to read signoff's bench folders in `build/signoff/isocross/spec/` without running them again. Each batch is one ngspice process, timed from the making of its `deck.log` (after any wait for a slot) to the log's last write, and its runs are the `tran` lines of its deck. The model load is the wall time of ngspice on the bench's first reduced deck with a control block that runs no analysis, measured once per bench. The seconds per trial of a model are its batches' time, less one model load each, over their runs.

| Figure | Meaning |
|---|---|
| `BENCH.processes`, `BENCH.runs` | ngspice processes and transient runs of the bench |
| `BENCH.load_s` | seconds of one model load |
| `BENCH.reduced_s_per_trial`, `BENCH.full_s_per_trial` | seconds per trial of the reduced and the full model |
| `BENCH.VICTIM.full_over_reduced` | full over reduced seconds per trial of one victim, the speed-up that the reduced model buys |
| `BENCH.disk_mb`, `BENCH.wall_s` | bytes left in the bench folder and the bench's wall time |
| `magic.CORNER_s` | seconds of the last Magic run of each corner |

The clean-clone CI run of commit c408a1b on 2026-12-23 ended with `ci: make check on cores 0,1 took 17 min 13 s, exit 0`. Of that time, `make userblock` (the run of the hierarchical block in `tests/cases/xthier/`, with its fit, at two trials a family) took 105 s. Its benchmark read these figures from signoff's run:

| Bench | Victim | Reduced s/trial | Full s/trial | Full over reduced |
|---|---|---|---|---|
| xt_dfxtp_1 | `v[0]` dfxtp_1 CLK | 0.412 | 0.518 | 1.26 |
| xt_dfxtp_1 | `v[1]` dfxtp_1 D | 0.243 | 0.258 | 1.06 |
| xt_dlxtp_1 | `v[4]` dlxtp_1 GATE | 0.252 | 0.306 | 1.22 |
| xt_dlxtp_1 | `v[5]` dlxtp_1 D | 0.162 | 0.157 | 0.97 |
| xt_dlclkp_2 | `v[6]` dlclkp_2 CLK | 0.398 | 0.589 | 1.48 |
| xt_dlclkp_2 | `v[7]` dlclkp_2 GATE | 0.381 | 0.426 | 1.12 |

The benches ran 445 transient runs in xt_dfxtp_1, 469 in xt_dlxtp_1 and 529 in xt_dlclkp_2. The model load took 0.24 to 0.27 s a bench, and Magic 45.7, 45.3 and 44.1 s at tt, ss and ff. The victims' full networks hold 20 to 25 nodes against 2 in the reduced ones, and at these sizes the reduced model buys at most 1.5 times. The ratio is not taken over like trials: at tt the reduced process holds the Monte Carlo, glitch and sweep trials, and the full one only the unseen trials, so the two mixes differ (the glitch trials use the 2 ps step). `v[5]` reads below 1 in this run. No figure of the benchmark gates CI. A missing folder or log, a log older than its deck, a deck without a `tran` line, a failed load run and a trial time of zero or less each stop it with the file named and exit status 2.

## A block of your own

isocross runs on any block routed on sky130hd with the sky130_fd_sc_hd library. Its routed files go into one
folder, named after the top cell as in `tests/cases/block/`:

| File | Contents | Needed |
|---|---|---|
| `TOP.def` | routed DEF, the only `*.def` in the folder; its stem names the top cell | yes |
| `TOP.gds` | layout with the top cell and the kit cells (ORFS's `6_final.gds`) | yes |
| `TOP.v` | gate-level netlist whose top module is `TOP`, flat or with its modules | yes |
| `TOP.sdc` | timing constraints | yes |
| `TOP.openrcx.spef` | the flow's OpenRCX SPEF | no |

`python -m isocross.block.copy RESULTS DIR` writes such a folder from an ORFS results folder
(`results/sky130hd/NICKNAME/base`), and names the files after the DESIGN line of `6_final.def`. Every stage then
takes the folder with `--block`, given before the stage. For a folder `work/counter` that holds `counter.def`:

```
isocross --block work/counter run --corner tt_025C_1v80
```

`run` extracts the block, fits the corner's threshold when the block's build folder holds no fit for that
extraction, reduces it and measures every victim. On a user's block a victim is a net and one receiver pin on it,
for the fifteen pin kinds, so a clock leaf that ends on three flops gives three victims. At tt_025C_1v80, the corner
that runs Monte Carlo, `--trials N` draws N trials a family instead of 44, the first eight of them unseen, and runs
no alignment sweep. The other corners keep their eight unseen trials a family.

The folder is checked before any stage runs. A missing file, a second DEF, a DEF whose DESIGN line names another
cell or that is cut short, a GDS without the top cell, a netlist with no cell instance, a repeated instance path
or an instance of an unknown cell, and an SDC with no constraint each stop the run with the file's name, and the
line where there is one. `isocross` prints such errors, and those of every stage, as one line without a traceback
and exits with status 1. Results go to `build/blocks/TOP-HASH/CORNER/`, where HASH is taken of the folder's path,
so two folders of one top name never share a build and the committed block's `build/CORNER/` is left as it is.
Without `--block` the committed block is used.

A netlist that the flow writes with `OPENROAD_HIERARCHICAL` keeps its modules. Its leaf instances are named by
their path with the DEF's divider (`ua/ff0`), which is how the DEF and the SPEF name them, and the SPEF writer keeps
the `/` of a path unescaped. A netlist whose escaped instance names hold a `/` of their own is refused, since `/`
is the divider. The annotation check judges each driver by its net in the DEF, whose nets are flat, so
a driver inside a module is checked like any other. A driver pin that the DEF puts on no net, such as a clock
tree's dummy load or a tie cell's unused output, has nothing to annotate and is named in the printout. Any other
unannotated driver of a net with a load stops the run.

| Victim table column | Meaning |
|---|---|
| net, receiver pin, pin kind | the victim |
| driver | the cell that drives the net, or `port NAME` |
| nodes, reduced | nodes of the net before and after reduction |
| total fF, cc fF | total and coupling capacitance of the net after reduction |
| gnd % | share of the coupling grounded, to nets below 1% of the total |
| quiet, slowdown, speedup | quiet stage delay and worst push-out of each victim edge, in ps |
| glitch | worst glitch held low and high, in mV, on clock and enable pins and the latch's D |
| error | greatest error ratio of delay and push-out, and glitch error in mV, reduced against full on unseen trials |

A victim that the decks cannot measure yet is listed with its reason in place of the measured columns: a pin kind
that is not built, a net with no driver or no routing, a driver or an aggressor driver that a stimulus cannot
switch yet (only single-input cells can be switched today), or no aggressor at or above 1% of the victim's
capacitance. `run` stops unless every receiver pin that the DEF puts on a net has a row, and every victim a measured row or a reason. Where no victim of the block can be
measured yet, `run` fits no threshold and reduces nothing, and writes the table of reasons with `-` for the
reduced node count. The table is written to
`build/blocks/TOP-HASH/CORNER/victims.csv`. A victim whose reduced model misses a bound on its unseen trials
(error ratio above 1, glitch error above 15 mV) stands in `build/blocks/TOP-HASH/CORNER/pending`, and only the
committed block's misses go to `signoff/pending`.

The fitted thresholds in `isocross/reduction.toml` hold for the committed block only. Another block's threshold
is fitted on its own victims, the first measurable one of each pin kind in name order of its receiver, and written
to its build folder's `reduction.toml`. `reduce` also takes `--tau PS`. Without an OpenRCX SPEF, `extract` prints
that the comparison with OpenRCX is not made, and `pins` and `sta` need `--spef`. A block with none of the six
receiver cells stops with that message. The signoff benches (`isocross bench`) run on the committed block only.

Two blocks in `tests/cases/` are laid out this way. `xtpair` (`make xtpair`, from `flow/xtpair/`) is flat.
`xthier` (`make xthier`, from `flow/xthier/`) keeps two modules, clocks seven flops through the flow's clock tree
with one dummy load, and has met2 pins whose labels lie off Magic's grid. `make check` runs
`isocross --block tests/cases/xthier run --corner tt_025C_1v80 --trials 2` (`make userblock`) and prints its wall
time.

## Sign-off

`signoff` is a tool that the project needs and does not hold. `signoff run signoff/isocross.toml` judges the project, and only a last line of `SIGNOFF PASS` is signed off. `signoff/isocross.limits.toml` is a locked copy of the specification's limits, and `signoff/isocross.toml` adds the project's cells and benches. `make check` runs it whole and fails when it fails. Unmet items, and every part of the specification not built yet, stand in `signoff/pending`, which `make check` prints. A test fails when an accuracy row (kit median, unseen points, timed paths) stands on that list.

| Bench | Figures | Victims |
|---|---|---|
| `xt_dfxtp_1` | `kit_median_error_pct`, `delay_error_ratio`, `pushout_error_ratio`, `glitch_error_mv`, `mc_trials` (tt), `topk_rank_pct` (tt) | `v[0]` dfxtp_1 CLK, `v[1]` dfxtp_1 D |
| `xt_dlxtp_1` | the same | `v[4]` dlxtp_1 GATE, `v[5]` dlxtp_1 D |
| `xt_dlclkp_2` | the same | `v[6]` dlclkp_2 CLK, `v[7]` dlclkp_2 GATE |
| `sense_rc` | `coupling_vs_openrcx`, `total_vs_openrcx`, `resistance_vs_openrcx` (tt only) | the fifteen sample victims |
| `sense` | `pushout_vs_lumped`, `glitch_vs_lumped` (tt only) | `v[0]` |

Each cell bench prints a block per victim (node counts, grounded coupling share, quiet delays and slews against OpenSTA on the kit tables, worst push-out with the quiet trial it was measured against, worst glitch, the sweep's ranks and every double edge) and names the victim, family, trial and edge of each worst value. It writes its results to `build/results/CORNER/BENCH.json` for `isocross report`. The kit median compares the quiet stage delays and sink slews of the reduced model with OpenSTA's on the kit Liberty and `block.spef`, at the same input slew.

The kit comparison is an accuracy gate at tt_025C_1v80 (`CELL_kit`). At ss_100C_1v60 and ff_n40C_1v95 the kit's Liberty tables of the victims' inv_2 drivers lie more than 10% from the continuous device models that `$SIGNOFF_HEADER` loads (finding 23 of `doc/design_review.rst`), so the row `CELL_kit_slow_fast` prints those corners and gates nothing. Each corner that misses stands in `signoff/pending` as `miss:kit:CORNER` with the error of the last CI run.

In the clean-clone CI runs of commits bf80c64, aa2be40, fce4ad1 and c408a1b every signoff item was met and the last line was SIGNOFF PASS, since the kit comparison at ss and ff (11.38% to 12.18% at ss, 12.66% to 16.73% at ff over the three cell benches) is printed by rows that gate nothing. signoff reads only the rows under the configuration's name in `signoff/pending`, so the project's own `brief:` and `miss:` rows do not change its verdict. They still stand, and no release is cut while they do.
