Design review
=============

The plan of isocross was read four times against the specification. The first round hunted one kind of failure
each across the whole design: ordinary operation (O), limits, errors and mode changes (L), and budgets (B). The
second round read the plan and the specification again, and the third read the fixed plan together with the work
items. A fourth reading followed the runs of the first cell's benches and gave findings 23 to 29. A fifth reading
followed the first cell's landed benches, with a seeded draw of code mutants against the tests, and gave findings
30 to 40. Findings 34 to 36, 39 and 40, on a user's block, came with the work that runs one through every stage,
and findings 37 and 38, on its drivers and receiver pins, come with the work that builds them. A sixth reading,
after the latch and clock-gate benches, gave findings 41 to 49. Findings 46 and 47 below came with the split of
the package into layered subpackages, findings 41, 42 and 49 with the repair of the references and double edges,
and the others come with the work that builds them. Each
finding below keeps the failing case that showed it, the fix, and the test or run that holds the project to the
fix. A finding whose part is not built yet names that part, and the part stands in ``signoff/pending`` under its
``brief:`` key.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 24 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reduction could eliminate nothing (O, L, B)
     - Coupling was spread over every node and nodes with coupling were protected, so a 14-node victim kept 14
       nodes and the unseen-alignment gate compared a network with itself.
     - serious
     - Only pins are protected. Eliminating a node moves its ground and coupling capacitance to its neighbours.
     - ``test_reduce.py::test_coupled_chain_loses_nodes`` and
       ``test_extraction.py::test_reduced_block_spef_reads_in_opensta``. ``isocross reduce`` prints the node
       count before and after for every sample victim, and the xt_dfxtp_1 bench prints both models' counts
       for its victims (20 to 2 for ``v[0]``, 25 to 2 for ``v[1]`` at every corner). ``isocross report`` gives
       the counts of every measured victim from the benches' result files.
   * - 2
     - CI time was 2 to 5 times the 60-minute budget (O, B)
     - 0.97 to 2.1 s a reduced trial and 1.45 to 3.9 s a full one at a 1 ps step gave 69 to 158 minutes on
       2 cores for 7,615 runs.
     - serious
     - 10 ps step for delays and 2 ps for glitches, only the receiving sink at transistor level, both edges of a
       family in one transient, Monte Carlo at ss and ff only for path victims, sweep at tt, and a benchmark.
     - Delay batches run with both edges in one transient, and only the receiving sink at transistor level
       (``decks.py``, ``analyses.py``). The delay step is 5 ps, not 10, because delays at 10 ps lay up to 0.16 ps
       from a 1 ps run against the 0.1 ps that ``test_step_ngspice.py`` holds, and at 5 ps 0.05 ps (README,
       Analyses). Glitch trials run at 2 ps. ``.ci/run`` runs ``make check`` on two cores under a 60-minute
       time-out and prints its wall time (finding 47), and ``bench/benchmark.py`` prints the seconds per reduced
       and full trial of each bench from signoff's run.
   * - 3
     - The top-k rank was taken against grid points, not the sampled population (O, B)
     - A third of a 25 x 3 grid sat on the 20 ps slew edge, so a one-aggressor glitch ranked 33% with certainty,
       and a sampler confined to the first 40% of the window still passed 92% of the time.
     - serious
     - The sweep validates one analysis per victim with the strongest aggressor drawn and the others following,
       on a cell-centred grid over the whole box, times at most 20 ps apart.
     - ``test_montecarlo.py`` for the rank itself, with ties and the worst value first and last;
       ``test_sweep.py::test_sampler_reaches_the_peak`` for a sampler held to the first 40% of the
       window; ``test_bench.py::test_unseen_trials_at_tt_are_the_first_eight_monte_carlo_ones`` for the sweep's
       grid; the dfxtp_1_topk row.
   * - 4
     - The SDF minimum had the wrong sign, and its net delay included the driver (O, L)
     - Quiet 30 ps and a speedup of -8 ps gave a minimum of 38 ps, so hold was 16 ps optimistic, and a stage
       delay written as INTERCONNECT counted the driver twice.
     - serious
     - Minimum = quiet net delay + signed worst speedup, with net delay from the driver output. Paths are
       simulated at the worst speedup alignment and compared with OpenSTA's minimum delay.
     - Not built yet: SDF and timed paths (``brief:sdf``, ``brief:paths``).
   * - 5
     - The coupling fault could not fail its row (O, L)
     - The fault patched the SPEF writer, but the figure compared Magic's extraction with OpenRCX and never read
       the written SPEF, and the fault had no build step.
     - serious
     - The figure is taken from the SPEF as read back, and every fault has a build that remakes the SPEF.
     - The fault ``coupling_1000`` in ``signoff/isocross.toml``, whose build runs ``isocross reduce`` on the
       patched writer. The bench ``sense_rc`` reads ``coupling_vs_openrcx`` from ``block.spef`` as read back, and
       the fault turns it from 1.083 into 1082.8, which fails ``sense_coupling``.
   * - 6
     - Accuracy rows could stand on the pending list and leave CI green (L)
     - A bench not built stood on the list, signoff printed SIGNOFF OPEN and CI passed.
     - serious
     - Rows enter the specification with their bench, parts not built are listed under ``brief:``, and a CI
       test fails on any accuracy row on the list.
     - ``test_pending.py::test_committed_list_holds_no_accuracy_row`` with its planted rows, and
       ``make check``, which fails when ``signoff run`` fails.
   * - 7
     - An aggressor beyond the third was grounded in every run (L)
     - Four aggressors of 1.2 fF on a 300 ohm, 12 fF clock victim gave 69.4 ps of push-out with all switching and
       52.7 ps with the fourth held, and the error ratio read 0 because the full run held it too.
     - serious
     - Every net above 1% coupling is an aggressor. The three strongest are drawn, and the rest switch with the
       strongest in the same direction, in reduced and full runs alike.
     - ``test_decks.py::test_follower_net_switches_with_strongest`` and
       ``test_follower_levels_follow_its_driver_sense``. The xt_dfxtp_1 bench prints each victim's grounded
       share (0.47% for ``v[0]`` and 1.56% for ``v[1]`` at tt), and ``isocross report`` tabulates it.
   * - 8
     - A net in two clusters was written twice into one SPEF (O)
     - OpenSTA took the last of two ``*D_NET`` blocks of one net with no warning.
     - minor
     - The whole block is reduced once per corner and each net is written once.
     - ``test_spef.py::test_duplicate_d_net_fails`` and ``test_duplicate_net_name_fails``, and
       ``isocross reduce``, which writes the whole block once per corner and has OpenSTA read it.
   * - 9
     - A drawn time before time zero gave a warning, not an error (L)
     - A switching time of -100 ps with a 300 ps slew made ngspice warn of non-increasing PWL times and
       simulate another edge, with exit code 0.
     - minor
     - Stimulus starts at least 200 ps after zero, and the runner fails on any ngspice warning.
     - ``test_ngspice.py::test_non_increasing_pwl_fails`` and ``test_decks.py::test_bad_trial_values`` (a first
       edge at or before zero is refused). The frame of every victim keeps each ramp, at the slowest slew,
       after 200 ps (``test_analyses.py`` on ``lay_out`` and ``trial_values``, and
       ``test_analyses_ngspice.py::test_frame_keeps_every_source_after_lead`` on a simulated calibration).
   * - 10
     - Raw files would fill the disk (B)
     - 6.4 to 27 MB a trial with every vector, 54 to 63 GB a landing.
     - minor
     - Only measured vectors are written, each plot is destroyed, and raw files are deleted once read.
     - ``test_ngspice.py::test_good_run`` (the raw file is gone after reading). The benchmark prints the disk
       that each bench leaves, 0.35 MB for xt_dfxtp_1 and 0.08 MB for sense at tt.
   * - 11
     - The plan counted fourteen pin kinds where its table holds fifteen (L, B)
     - 2 + 2 + 2 + 2 + 4 + 3 = 15.
     - minor
     - Corrected, with the budget.
     - The fifteen ``brief:pin`` rows of ``signoff/pending`` and ``test_cli.py::test_block_loads_cover_every_receiver_pin``.
   * - 12
     - Cell capacitance counted twice, and no row could see it (second review, case 1)
     - Magic's flat extraction holds each cell's pin shapes and internal coupling, which the extracted cell
       netlists and the Liberty pin capacitance hold again. A net of 5 fF wire with 2 fF of coupling extracted
       as 10 fF falls from 40% to 20% coupling share, and every figure shares the excess.
     - serious
     - Each cell is extracted alone in the same style and its pin node's whole capacitance subtracted at the
       block's pin node. Total net capacitance is compared with OpenRCX (``sense_rc.total_vs_openrcx``).
     - ``test_extraction.py::test_subtracted_pin_capacitance_is_the_cell_alone_extraction`` and the
       ``sense_total`` row (0.75 to 1.4), whose figure is 0.935 at tt over the fifteen sample victims.
   * - 13
     - The path rows pass an SDF whose crosstalk is missing, halved or swapped (second review, case 2)
     - On a 600 ps path with 25 ps of slowdown and of speedup, swapped minimum and maximum give errors of 8.0%
       and 8.7% against the 10% row, and no crosstalk at all about 4%.
     - serious
     - One path is also timed with a quiet-only SDF, and the difference of the two OpenSTA delays over ngspice's
       path push-out is held to 0.75 to 1.4, for maximum and minimum separately.
     - Not built yet: the si_pushout rows (``brief:paths:si-pushout``).
   * - 14
     - Eliminating branch nodes makes resistor loops that OpenSTA breaks silently (second review, case 3)
     - A star of three 100 ohm resistors becomes a triangle of 300 ohm. OpenSTA walks it as a tree, drops the
       closing resistor and sees 300 or 600 ohm to a sink where ngspice sees 200 ohm.
     - serious
     - Only nodes with one or two resistive neighbours are eliminated, and ``write_spef`` refuses any net whose
       ``*RES`` section is not a tree, naming the net.
     - ``test_reduce.py::test_branch_node_stays``, ``test_spef.py::test_mesh_is_refused``,
       ``test_one_resistor_more_than_a_tree_is_refused`` and ``test_net_in_two_pieces_is_refused``. All 280
       nets of the flow's OpenRCX SPEF of the block are trees and are written back unchanged
       (``test_block.py::test_block_spef_written_back_is_the_same_network``).
   * - 15
     - Speedup timed at the last crossing hides the earliest arrival (second review, case 4)
     - A rising victim lifted 150 mV by a fast aggressor crosses its threshold early, dips and crosses again
       late, and the last crossing records only the small late shift.
     - serious
     - ``stage_delay`` takes the analysis sense with no default. Speedup and minimum delays are timed at the
       first crossing in the victim's direction, slowdown and maximum delays at the last.
     - ``test_waveform.py::test_speedup_counts_the_early_crossing_of_a_lifted_edge``, on the case's own
       waveform (2.7 mV/ps, 150 mV decaying with 20 ps, switching at 750 mV). With a 1 ps aggressor edge the
       first crossing comes 54.6 ps early and the last 4.6 ps early, for a rising and a falling victim.
   * - 16
     - CI counts come close to 60 minutes once every cell is built, and the planned cut would break rows
       (second review, case 5)
     - 40 analysis families need about 6,400 s of simulation and model loads, 57 minutes on 2 cores before
       Magic and the tests, and the sweep and Monte Carlo that the plan cut first are needed by the topk and
       trials rows.
     - serious
     - Validation reuses the first eight Monte Carlo trials at tt, ss and ff run only validation trials, the
       sweep runs only for the family that the topk row judges, and above a 45-minute estimate the sample of
       victims shrinks, never a row's counts.
     - At tt the xt_dfxtp_1 bench runs the first eight Monte Carlo trials of each family again on the full
       network, and at ss and ff only eight trials of a separate stream on both models
       (``test_analyses.py`` holds the first eight of 44 draws equal to eight drawn alone). The benchmark's
       estimate was replaced by CI's own two-core time (finding 47), and ``.ci/run`` fails at 60 minutes.
   * - 17
     - The sense bands could not catch a factor of two (second review, case 6)
     - A band catches a factor of two at every healthy value only when its top is under twice its bottom.
       1.6/0.6 and 1.5/0.67 are not, so a healthy coupling ratio of 1.4 halved to 0.70 passes.
     - serious
     - The locked rows stay, and each sense figure gets a second row held to 0.75 to 1.4, on the figure itself
       or over its recorded, hand-checked healthy value.
     - The rows ``sense_pushout_tight`` and ``sense_coupling_tight`` in ``signoff/isocross.toml``. The healthy
       values (1.001 and 1.083) lie between 0.8 and 1.3, so each row holds the figure itself. The faults
       ``coupling_half``, ``coupling_double``, ``pushout_half`` and ``pushout_double`` move the figures to 0.541,
       2.166, 0.500 and 2.001, and each fails its row.
   * - 18
     - The CI estimate left out ss and ff, and nothing was left to cut
     - 40 families at three corners came to 46 to 52 minutes on 2 cores before Magic, and the shrink stopped at
       the sample that CI already had.
     - serious
     - The estimate counts every corner, and the sample at ss and ff is one victim per cell, never dropping a
       listed miss.
     - CI runs every corner of every row on two cores, and its wall time is measured there (finding 47). The
       benchmark's estimate that counted them was removed.
   * - 19
     - Monte Carlo at ss and ff was stated three ways
     - Eight trials reach the top 10% with a probability of 57%, so the SDF maximum at ss would miss the top 10%
       in 43% of analyses.
     - serious
     - Path victims run 44 trials at ss and ff in their delay families, stated once in the budget.
     - ``test_montecarlo.py::test_bound_by_seeded_simulation`` and ``test_bound_exact_cases`` for the bound.
       The trials row holds 44 at tt. Not built yet: Monte Carlo of the path victims at ss and ff, which comes
       with the timed paths (``brief:paths``).
   * - 20
     - The crosstalk ratio rows of a path had no floor
     - A 25 fF D victim with 10% coupling on inv_2 has about 5 ps of slowdown and 3 ps of speedup, and a 2 ps
       difference between the reduced and the full model turns a healthy ratio into 2.0.
     - serious
     - That path is simulated on the reduced nets and chosen with at least 10 ps of push-out each way.
     - Not built yet: the si_pushout rows (``brief:paths:si-pushout``).
   * - 21
     - sense_coupling at one victim fails on healthy layout
     - Single healthy pairs range from 0.87 to 1.63 on gcd, so about one pair in ten exceeds the locked 1.5.
     - serious
     - The figure is the median over the sample victims (1.18 on gcd).
     - The bench ``sense_rc`` prints the median over the fifteen sample victims, 1.083 at tt, with single pairs
       from 0.865 to 1.327.
   * - 22
     - Pin-to-internal capacitance still counted twice, and internal nodes stopped the mapping
     - dfxtp_1 alone has 0.27 fF from CLK to the supplies and 0.22 fF to internal nodes, and D 0.27 and 0.36 fF.
       Subtracting only ground and pin-to-pin capacitance left 3.3 fF grounded on a 16-flop clock net.
     - serious
     - The pin node's whole cell-alone capacitance is subtracted, and nodes inside a cell are known by their
       instance and are not nets.
     - ``test_extraction.py::test_subtracted_pin_capacitance_is_the_cell_alone_extraction`` and
       ``test_network.py``, whose node classification keeps cell-internal nodes apart from nets.
   * - 23
     - The kit comparison at ss and ff could not be met by an honest simulation (found by the xt_dfxtp_1 bench)
     - The bench's kit median was 5.57% at tt_025C_1v80, 11.95% at ss_100C_1v60 and 12.54% at ff_n40C_1v95
       against a bound of 10%. signoff's own arcs check on the kit's inv_2, buf_2 and nand2_1 tables gave medians
       of 7.5%, 10.7% and 16.7% against the device models that signoff simulates. A scratch comparison of six
       driver cells on this machine (216 delays and slews a corner, not in the repository) gave 5.6%, 14.1% and
       10.4% with the header's continuous models and 5.6%, 6.9% and 6.4% with the kit's older discrete set, and a
       lone inv_2 at 100 ps and 20 fF has a fall delay 16% below its table at ss and a rise delay 22% above it at
       ff.
     - serious
     - The kit comparison is gated at tt (``dfxtp_1_kit``) and printed at ss and ff by ``dfxtp_1_kit_slow_fast``,
       which gates nothing. Each corner that misses stands in ``signoff/pending`` as ``miss:kit:CORNER`` with the
       error of the last CI run. The delay, push-out and glitch rows still hold at every corner.
     - The rows ``dfxtp_1_kit`` and ``dfxtp_1_kit_slow_fast`` of the locked limits, the rows
       ``miss:kit:ss_100C_1v60`` and ``miss:kit:ff_n40C_1v95`` (12.21% and 12.60% in the clean-clone CI run of
       commit f9682fa on two cores, against 5.57% at tt), and
       ``test_pending.py::test_committed_list_holds_no_accuracy_row``.
   * - 24
     - A coupling fault of 1000 made the bench fail instead of giving a wrong value (found by signoff's fault
       check)
     - With every coupling 1000 times too large, ``v[0]`` carries about 16 pF and its quiet transition does not
       settle in the fixed 9 ns calibration frame. The calibration raised and the bench exited non-zero, and
       signoff counts a run with no value as no catch.
     - serious
     - A calibration that finds no crossing runs again in a frame four times longer, at most four frames in all
       (9, 36, 144 and 576 ns). The figures read from the written SPEF moved to the bench ``sense_rc``, which
       runs no ngspice, so the coupling faults are judged in seconds.
     - ``test_analyses.py::test_calibrate_stretches_a_frame_the_victim_does_not_settle_in`` and
       ``test_calibrate_fails_once_the_longest_frame_fails``, and the faults ``coupling_1000``, ``coupling_half``
       and ``coupling_double``, which signoff plants in CI against the rows of ``sense_rc``.
   * - 25
     - The receiving cell's own side input was tied although its net is the victim's strongest aggressor
     - The first dfxtp_1's D net couples 7.5 fF of the CLK net's 19.4 fF in the written SPEF at tt. Its
       driver switched the net, but the flop's D pin stayed tied to ground and the net carried the pin's
       measured capacitance in its place, so the net was tied and an aggressor at once.
     - serious
     - A side input of the receiving sink whose net couples to the victim by 1% or more joins that net at
       transistor level and switches with its own driver. The tie applies below that, and a deck that ties a
       switching net is refused. The lumped second simulation joins the side input to the aggressor's far end in
       the same way.
     - ``test_clusters.py::test_first_dfxtp_side_input_is_an_aggressor_not_a_tie`` on the CLK and D nets of
       ``rx[0].dfxtp`` in the written SPEF, ``test_side_input_joins_at_the_aggressor_share`` just above and
       below 1%, ``test_decks.py::test_block_v0_side_input_joins_its_aggressor`` and the joined cases of
       ``test_lumped.py``. ``test_clusters.py::test_every_sample_victim_keeps_a_tenth_of_its_capacitance_switching``
       holds the block's 10% floor on switching nets only (15.0% to 83.6% over the fifteen sample victims). The
       xt_dfxtp_1 figures moved by less than 0.5 ps of worst push-out (``signoff sim`` before and after, same
       extraction): ``v[0]`` slowdown rise 81.55 to 81.77 ps at tt, ``v[1]`` 54.92 to 54.51 ps.
   * - 26
     - No timed path ends at a victim
     - The block's SDC clocks only the shift register, and every receiver is clocked from a port, so OpenSTA
       finds it unclocked and the path rows have nothing to time.
     - serious
     - A project-own constraint file clocks each receiver's clock port and delays its data port, and the
       si_pushout rows hold at every corner.
     - Not built yet: the timed paths and their constraint file (``brief:paths``, ``brief:paths:si-pushout``).
   * - 27
     - CI passes 60 minutes with six cells
     - At the plan's trial times six benches need 48 to 53 minutes on two shared cores, and the coupling fault's
       7.5 minutes brings CI to 55 to 61 minutes before Magic and the tests. A pool sized per corner leaves tt
       with one core.
     - serious
     - One pool of slots shared by the three corner processes, all families of a victim and model in one ngspice
       process, the SPEF figures in ``sense_rc``, fault builds that remake only the corners judged, and an
       estimate that models the corner schedule.
     - ``sense_rc`` (0.2 s in the clean-clone CI run of commit f9682fa, whose eight faults took 89 s
       together) and fault builds that remake the typical corner only. The pool of slots in ``build/slots/``
       (``isocross/spice/slots.py``), held to at most its count across processes and freed by a killed holder
       in ``test_slots.py``. One reduced and one full process per victim in
       ``test_bench.py::test_unseen_trials_at_tt_are_the_first_eight_monte_carlo_ones``. The scheduled
       estimate of the benchmark gave 15.46 minutes for three cell benches and 22.25 projected for six, against
       15 min 23 s measured, in the clean-clone CI run of commit bf80c64 on two cores. It was removed when CI
       began to measure its own two-core time (finding 47). The calibration of each victim stays a process of
       its own, because the trials need the frame that it sets.
   * - 28
     - The alignment window was widened by the aggressor's stage delay instead of shifted by it
     - An aggressor behind clkdlybuf4s50_1 (0.6 to 0.7 ns of delay) gets a 2 ns window, most of it after the
       victim has settled, so the sweep needs 400 runs against 300 and the top 10% reaches down to half the peak.
     - serious
     - The output crossing is drawn over the victim's transition widened by the aggressor's output slew and
       converted to an input time through the quiet stage delay at the drawn slew.
     - ``test_analyses.py::test_trial_values_through_the_stage_delay`` and the interpolation tests beside it,
       ``test_lay_out_unequal_widenings``, and the dfxtp_1_topk row with its sweep.
   * - 29
     - Nothing independent checked the written resistance
     - A factor of 2 in wire resistance would pass every row, and the wire resistance ignored temperature,
       which the kit's metal coefficient moves by 22% at 100 C.
     - serious
     - Sheet and via resistance are scaled to the corner's temperature with the kit's own coefficients. A test
       works out one victim's resistance from its route at each corner, and ``sense_rc.resistance_vs_openrcx``
       is held to 0.75 to 1.4 over its recorded healthy value, with faults that halve and double the sheet
       resistance.
     - ``tests/test_route_resistance.py::test_v0_against_the_hand_calculation`` at each corner (152.4, 260.8 and
       89.7 ohm for ``v[0]``, the written SPEF within 1e-9 of the hand calculation),
       ``test_listed_route_is_the_def_route`` and ``tests/test_temperature.py`` for the kit's coefficients. The
       row ``sense_resistance`` holds ``sense_rc.resistance_vs_openrcx`` to 0.75 and 1.4 times its healthy value
       of 0.7644, and the faults ``resistance_half`` and ``resistance_double`` move it to 0.451 and 1.389.
   * - 30
     - The quiet reference held every aggressor at its slowdown start level, for both families and both edges
     - A held aggressor still loads the victim, and on both dfxtp_1 victims the strongest aggressor is the
       receiver's other input, so the flop's state sets the pin load. ``v[0]`` at tt: the quiet rise read
       132.46 ps held at the slowdown levels and 135.98 ps at the speedup levels, so 9 of 44 speedup trials
       read about +3.5 ps of push-out; on ``v[1]`` 19 of 44 read +2.11 ps, and the slowdown fall figures
       carried +1.92 and +1.26 ps. Reduced and full runs carry the same bias, so no error ratio sees it.
     - serious
     - Each batch runs two quiet trials, the aggressors held at the slowdown and at the speedup start levels. A
       family's rising-edge reference is the quiet trial at its own start levels, and its falling-edge
       reference the other one, since a trial leaves its aggressors at the other family's start levels after
       the first edge. The lumped second simulation is held the same way.
     - ``tests/test_quiet_ngspice.py::test_far_aggressors_give_no_pushout``: on ``v[0]``'s reduced model at tt,
       every aggressor switches 2 ns after each victim edge has settled, and each family's push-out stays
       within 0.1 ps of zero on both edges, where the single reference gave +3.53 ps (speedup rise) and
       +1.92 ps (slowdown fall). ``test_analyses.py::test_run_trials_pushout_against_the_quiet_run_of_each_edge``,
       ``test_run_trials_with_the_quiet_runs_swapped`` and ``test_quiet_reference_of_each_family`` hold the
       choice of reference on hand waveforms, and
       ``test_lumped.py::test_run_lumped_times_each_edge_against_its_own_quiet_run`` that of the lumped deck.
   * - 31
     - The push-out hand test took its aggressor sense from the code under test
     - ``tests/test_analyses_ngspice.py`` read ``analyses.AGGRESSOR_SENSE``, so with
       ``tests/faults/inverted_aggressor.patch`` applied its four hand cases still passed.
     - minor
     - The sense is written into the test: -1 for slowdown, +1 for speedup.
     - ``test_analyses_ngspice.py::test_pushout_of_an_rc_victim_against_hand_calculation``: with the
       inverted-aggressor patch applied to the working tree on 2026-12-23, all four cases failed.
   * - 32
     - The fit's fingerprint ignored resistance
     - ``fit.fingerprint`` counted nodes, resistors, couplings and total capacitance, so ``isocross reduce``
       accepted a threshold fitted before a change of sheet or contact resistance.
     - minor
     - The fingerprint holds the total resistance, and ``reduce`` refuses a fit whose total differs by more than
       one part in a million. ``isocross/reduction.toml`` was fitted again with it, and each corner kept its
       threshold.
     - ``test_fit.py::test_reduce_refuses_a_threshold_fitted_before_a_change_of_sheet_resistance`` (met1's
       sheet resistance 1% higher) and ``test_fitted_threshold_just_inside_and_past_the_resistance_bound``.
   * - 33
     - Two limits had no case just past them
     - The mutants ``abs(share - theirs) >= bound`` in ``checks.half_misses`` and ``len(words) <= 3`` in the
       kit's ``.model`` reader survived every test.
     - minor
     - A case at each limit.
     - ``test_checks.py::test_half_misses_exactly_at_the_bound_and_just_past_it`` and
       ``test_temperature.py::test_cut_model_line_fails`` with ``.model mrcl1 r``; each
       fails with its mutant applied.
   * - 34
     - A hierarchical flow netlist was refused
     - The flow's gcd example, with its default ``OPENROAD_HIERARCHICAL = 1``, keeps a module whose cells share
       names with the top's: the block check stopped with ``instance _128_ appears twice``, where the DEF names
       the module's cell ``_119_/_128_``.
     - serious
     - ``instance_cells`` walks the modules from the top and names each leaf cell by its path with the DEF's
       divider. The SPEF writer keeps the ``/`` of a path unescaped, and OpenSTA links the netlist and reads
       the written SPEF against it with no warning.
     - ``tests/cases/xthier/`` (``make xthier``), whose modules each hold an ``ff0``.
       ``tests/test_block.py`` holds the paths, a module used twice, a repeated path, an unknown cell and two
       top modules; ``tests/test_block_option.py::test_hierarchical_block_extracts_with_its_notices_and_dummy_load``
       extracts it and reads the SPEF in OpenSTA; ``make userblock`` runs it whole in CI.
   * - 35
     - Magic's grid messages stopped the log check
     - gcd: ``units rescaled by factor of 5 / 1`` after the top cell, and on another run ``Input off lambda grid
       by 2/5; snapped to grid.``
     - serious
     - The rescale comes from met2 pin labels at y = 242 nm, the centre of a 485 nm pin. Moving gcd's 29 labels
       onto the grid changed no extracted value beyond Magic's rounding from run to run, and a met1 edge
       snapped by 2 nm at minimum space moved its coupling by 0.5%. The PDK's grid limit refuses a finer grid
       before reading, so both forms are accepted exactly as measured and counted in the extraction printout.
     - ``tests/test_extract.py``: the rescale and the snapped forms (from a real log,
       ``tests/cases/extract/magic_snapped.txt``) pass and are counted, and eight forms not measured fail with
       the file and line; the ``xthier`` extraction prints one rescale.
   * - 36
     - The annotation check stopped on a clock tree's dummy loads, and a loose fix would have blinded it
     - gcd: ``unannotated driver clkload0/X is on no net of the netlist``. OpenSTA's ``get_nets *`` holds only
       the top's nets, so on a hierarchical netlist a driver whose net stays inside a module, or whose loads
       all lie inside modules, would also have read as on no net or unloaded.
     - serious
     - Each unannotated driver is judged by its net in the DEF, whose nets are flat. A driver pin that the DEF
       puts on no net, on an instance that the DEF places, is named in the printout (a dummy load or a tie cell's
       unused output); a driver of a DEF net with a load stops the run.
     - ``tests/test_block_option.py``: the ``xthier`` SPEF with the module net ``ua/n[0]`` dropped fails with
       the net and its driver ``ua/inv0/Y``. ``tests/test_sta.py``: a dummy load on no net passes and is named,
       the same pin that the DEF puts on a net fails, a driver of an instance that the DEF does not place fails,
       and a port on no DEF net fails.
   * - 39
     - ``isocross run`` on a fresh block stopped at reduce
     - No threshold is fitted for a new block, and ``run`` did not fit.
     - serious
     - ``run`` fits the corner when the block's ``reduction.toml`` holds no fit for that extraction, on the first
       measurable victim of each pin kind in name order of its receiver.
     - ``tests/test_block_option.py::test_run_fits_a_block_whose_build_holds_no_fit_for_the_extraction``, in
       both cases, ``tests/test_fit.py`` for ``holds_fit``, ``tests/test_userblock.py`` for the sample, and
       ``make userblock``, which fits ``xthier`` in CI.
   * - 40
     - A user's misses would have landed on the project's pending list
     - A miss on a held-out block's net is listed, and the next CI looks for it in the committed block; a net
       named ``tx_delay`` reads as an accuracy row.
     - serious
     - A user's block writes its misses to its own ``build/blocks/TOP-HASH/CORNER/pending`` and its victim
       table beside it; only the committed block's misses go to ``signoff/pending``.
     - ``tests/test_userblock.py::test_user_block_keeps_its_misses_and_leaves_signoff_pending_alone`` and the
       cases just past each bound.
   * - 41
     - The reference of a trial was at the wrong aggressor level when an aggressor had switched before the
       victim's edge
     - Each window opens one aggressor slew before the victim's transition, and each batch ran two quiet
       trials, one at each family's start levels. With every aggressor of ``v[0]`` switched 2 ns before each
       victim edge, where every push-out should read zero, the run of 2026-12-23 at tt read +3.53 ps of
       slowdown rise and -1.92 ps of slowdown fall, and -3.53 and +1.92 ps in the speedup family.
     - serious
     - Each batch runs one quiet trial per combination of the drawn aggressors' net levels (at most eight), with
       the followers at their leader's. A trial and edge is measured against the quiet trial at the levels that
       its drawn aggressors hold at the victim's quiet 50% sink crossing, judged from each one's own
       coupling-node crossing. The trial keeps its reference and quiet delay, and the results keep those of
       each worst push-out.
     - ``tests/test_quiet_ngspice.py``, whose case of aggressors 2 ns before each edge failed on the landed
       code with the figures above and reads within 0.002 ps of zero after the repair, next to the case of
       aggressors 2 ns after each settled edge. ``tests/test_analyses.py`` holds the choice of reference on
       hand waveforms, with a node just before and just after the sink's crossing and two aggressors in both
       orders.
   * - 42
     - A double clock edge was reported as a slowdown
     - ``v[0]`` at tt, sweep share 0.60: the CLK sink crosses 50% at 1824 ps, dips to 0.827 V and crosses again
       at 1918 ps, and it was reported only as 92.7 ps of slowdown.
     - serious
     - The waveform code returns every crossing of an edge in its own direction and the deepest dip between
       the first and the last, and fails an edge whose region ends mid-dip. A trial keeps its crossings, the
       report and the bench printout list every double edge with the depth of its dip, a clock or enable
       victim's double edges are counted as hazards of the block, and a disagreement of the two models on an
       unseen trial is a miss of the victim.
     - ``tests/test_waveform.py``: a dip that reaches the threshold and one that passes it by 0.1 mV, on
       rising and falling edges, two dips of unequal depth in both orders, and an edge that ends mid-dip,
       which fails. ``tests/test_report.py`` and ``tests/test_bench.py`` hold the listing, the hazard count
       and the miss of either model's double edge alone.
   * - 46
     - The layer table could not pass, and a layers contract does not see a circle inside a layer
     - ``pins`` imported the pending list's reader from two layers up, the block folder's checks called
       ``def_sections`` in the routes module, the SDF writer needs the analysis results beside it, and the old
       circle of ``cells``, ``kit``, ``layout``, ``liberty`` and ``victims`` lies wholly inside the kit layer.
     - serious
     - ``isocross.pending`` is the lowest layer, ``def_sections`` and ``def_design`` live in
       ``isocross.block.block``, ``isocross.sta`` has its own layer above ``isocross.analysis``, the pin kinds
       and ``VictimError`` are in ``isocross.kit.cells``, and an ``acyclic_siblings`` contract in
       ``pyproject.toml`` holds the modules inside each subpackage free of circles.
     - ``lint-imports`` in ``make check`` before the unit tests, and ``tests/test_imports.py``: on a copy of the
       package, an import of ``isocross.extraction.victims`` from ``isocross/kit/cells.py`` breaks the layers
       contract, and one of ``isocross.kit.cells`` from ``isocross/kit/liberty.py`` breaks the acyclic
       contract while the layers contract is kept. The unchanged copy keeps both.
   * - 47
     - Nothing in CI could fail on CI's time
     - With the benchmark's estimate gone, a landing that takes 70 minutes on two cores would land green on an
       8-core machine.
     - serious
     - ``.ci/run`` runs ``make check`` on two cores of its affinity mask (``taskset``) under a 60-minute
       ``timeout`` and prints its wall time as its last line. A time-out fails CI.
     - CI itself, on every landing.
   * - 49
     - Two code mutants survived in output paths that no test read
     - ``pending[stream] + b"\n"`` turned to ``-`` in the ngspice log writer (the last line of a run whose
       output ends without a newline), and ``* FF`` turned to ``/ FF`` in the OpenRCX total column of the
       ``sense_rc`` printout, passed every test.
     - minor
     - None was needed in the code.
     - ``tests/test_ngspice.py::test_last_line_without_newline_is_ended`` and
       ``tests/test_sense_rc.py::test_printed_totals_in_femtofarad``, each of which fails with its mutant
       applied.

Repairs of the landed core
--------------------------

The first landing of the core was read again before CI was put in place. Each repair below has a test that
failed on the landed code and passes on the repaired one.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Repair
     - Failing case on the landed code
     - Test
   * - A follower aggressor takes its input levels from its own driver's sense
     - With the strongest aggressor on inv_2 and the follower on buf_1, the strongest net fell at 427.4 ps and
       the follower net rose at 493.7 ps.
     - ``test_decks.py::test_follower_net_switches_with_strongest``, ``test_follower_levels_follow_its_driver_sense``
   * - An input port drives its net and an output port loads it
     - ``net agg[0] has 0 driver pins``.
     - ``test_block.py::test_input_port_drives_and_output_port_loads``, ``test_every_block_net_has_one_driver``
   * - A side input of the receiving sink on an aggressor net joins that net (finding 25)
     - The block's ``v[0]`` cluster was refused with ``sink rx\[0\]\.dfxtp has input D inside the cluster``.
     - ``test_decks.py::test_block_v0_side_input_joins_its_aggressor``
   * - Names are read in plain form, the same way for Verilog and SPEF
     - 82 of the 209 instances of the block's OpenRCX SPEF found no cell, the first being ``adrv\[0\]\.u``.
     - ``test_block.py::test_every_spef_instance_finds_its_cell``, ``test_cells_agree_with_the_spef_cell_attribute``
   * - Pin capacitance is the charge over the input ramp
     - A pin with 2 fF to ground and 1 fF to a node that moves against it read 3 fF on both edges, where the
       ramp gives 4 fF rising and 3 fF falling.
     - ``test_pins.py::test_moved_node_splits_rise_and_fall``, ``test_kit_pins_at_tt``
   * - The deck's ramps come from the Liberty slew thresholds and derate
     - The landed deck took a ramp time and had no conversion from the slew given to OpenSTA.
     - ``test_decks.py::test_block_v0_ramp_is_the_sta_input_slew``, ``test_each_edge_gets_its_own_ramp``
   * - Glitch peaks are in millivolts
     - An 80 mV excursion read -0.08.
     - ``test_waveform.py::test_glitch_peak_in_millivolts_from_either_rail``
   * - The trial bound is exact on an exact power
     - k = 0.1 and p = 1 - 0.9\ :sup:`4` gave 5 trials, not 4.
     - ``test_montecarlo.py::test_bound_exact_cases``, ``test_bound_on_every_exact_count``
   * - ``write_spef`` refuses a net whose ``*RES`` is not a tree
     - A 2 x 2 mesh with pins on its corners was written.
     - ``test_spef.py::test_mesh_is_refused``
   * - Stage delay is timed at the first crossing for speedup and minimum, at the last for slowdown and maximum
     - ``stage_delay`` defaulted to the last crossing, so a minimum delay on the case of finding 15 read 4.6 ps
       early instead of 54.6 ps.
     - ``test_waveform.py::test_speedup_counts_the_early_crossing_of_a_lifted_edge``, ``test_stage_delay_needs_a_sense``
   * - ngspice alarms are matched on ngspice's own message forms
     - A good run whose title held the word "error" failed, and an unknown control command passed.
     - ``test_ngspice.py::test_names_holding_error_pass``, ``test_unknown_command_fails``, ``test_log_keeps_whole_lines``

The held-out block
------------------

The flow's gcd example, routed with its default settings (``OPENROAD_HIERARCHICAL = 1``) and kept out of the
tests, was run through ``isocross --block DIR run --corner tt_025C_1v80 --trials 2`` once findings 34 to 36
were repaired. It then stopped at a fourth place, ``net _119_/_003_ falls into 2 parts``. The flow routes with its
own LEF, whose X of xor2_4 holds li1 that the kit's LEF leaves out, and one route of that net lands on that li1.
Such a landing is now joined to the pin through li1 at its minimum width and a contact, where nothing else joins
it. ``test_network.py::test_route_landing_on_a_cells_own_li1_is_joined_to_its_pin`` and
``test_route_landing_outside_the_cell_is_left_apart`` hold the join, and the committed block's network at
tt_025C_1v80 is unchanged by it, node for node and value for value.

Pin capacitance against the kit
-------------------------------

Measured by ``test_pins.py::test_kit_pins_at_tt`` on the kit layouts extracted with capacitance, at
tt_025C_1v80, with a 50 ps rail-to-rail ramp, against ``rise_capacitance`` and ``fall_capacitance`` of the
kit's Liberty file. A pin off by more than a factor of 1.35 stands in ``signoff/pending`` as a ``miss:pinload``
row. None is.

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - Edge
     - ngspice (fF)
     - Kit (fF)
     - Ratio
   * - dfxtp_1 CLK
     - rise
     - 1.669
     - 1.877
     - 0.889
   * - dfxtp_1 CLK
     - fall
     - 1.588
     - 1.712
     - 0.927
   * - dfxtp_1 D
     - rise
     - 1.660
     - 1.674
     - 0.991
   * - dfxtp_1 D
     - fall
     - 1.525
     - 1.681
     - 0.907
   * - inv_2 A
     - rise
     - 4.656
     - 4.642
     - 1.003
   * - inv_2 A
     - fall
     - 4.130
     - 4.276
     - 0.966
