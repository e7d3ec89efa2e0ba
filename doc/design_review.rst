Design review
=============

The plan was reviewed before any design work began. Each review saw only the requirements and the plan,
and reported only faults that it could show with a failing case. Rows 1 to 12 come from the first review,
rows 13 to 18 from a second review of the same plan, and rows 19 to 27 from a review of the revised Ceff
plan and a further one of its current-source driver. Rows 28 to 32 were found while the reducer was built,
and in a review of its float breakdown rule that worked cases in its own numpy code. Row 33 is the grid finding of the
first characterisation. The table keeps each finding, the fix that the plan now
carries, and the test or run that covers it. Where the part is not built yet, the row of ``signoff/pending``
that holds it is named instead, and the finding stays open until that part lands with its test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The driving-point admittance of an RC net has y0 = 0, so PVL on Y(s) breaks down at its first
       step (exactly 0 on a three-node tree with admittance moments 0, 5, -33, 221, -1481).
     - critical
     - Reduce Y(s)/s at s0 = 0 with the input b' = -C G^-1 b, so m0 = y1 and q = 2 matches y1 to y4.
     - ``tests/test_pimodel.py``: ``test_three_node_tree_exact_moments`` (0, 5, -33, 221, -1481 in
       fractions, and the order-2 model of Y(s)/s matches y1 to y4),
       ``test_pvl_on_the_admittance_itself_breaks_down_at_once`` (step 1, exact on the tree and float on
       ``metal2_1mm``) and ``test_float_moments_match_exact_on_the_1mm_line``.
   * - 2
     - The Ceff formula was fed the 20% to 80% slew as its ramp time. sg13g2_buf_8 into 3 mm of Metal2
       gave 59.3 fF against 67.2 fF.
     - critical
     - Tr = slew x derate / (upper - lower slew threshold), for Ceff and every waveform.
     - The characterisation and direct-run ramps use this rule (``tests/test_kit.py::test_header_values``,
       ``tests/test_characterise.py::test_deck_of_one_point``). Ceff no longer takes a voltage ramp at all:
       its current source is fitted to the table delay and slew, and
       ``tests/test_ceff.py::test_ceff_against_the_hand_calculation`` checks one Ceff on paper. The Ceff
       gate holds sg13g2_buf_8 into 3 mm of Metal2 at typ_1p20V_25C on all three slews and both edges
       (report Ceff against direct runs, run at commit 635e64e). Three of the six points miss 5% (+11.04%
       and +10.66% at 0.05 ns, -6.39% falling at 0.9 ns), so both Ceff claims of buf_8 at typ are left out
       and stand in ``signoff/pending`` with their worst points.
   * - 3
     - OpenSTA keeps an ``*R_NET`` pi model for a rising output at max only, and its arnoldi and prima
       calculators ignore it.
     - major
     - Read the written ``*R_NET`` back on a rising output at ``-max``; every other comparison uses the
       case's ``*D_NET``.
     - ``tests/test_sta.py::test_opensta_reads_every_written_spef`` reads every case back on the rising
       output at ``-max`` for sg13g2_inv_2 and sg13g2_buf_8, and the faults ``swapped_caps`` and ``kohm``
       are caught by it. ``askew compare`` runs the four calculators on the case's ``*D_NET`` at every
       gate point (``tests/test_compare.py``, report ASKEW, OpenSTA and ngspice). Reading the written file
       showed that OpenSTA 3.1.0 drops a ``*D_NET``
       with ``*INDUC``: pending row ``find:opensta_induc``.
   * - 4
     - ABC cannot map with the six drivers alone, which have no two-input NAND or NOR.
     - major
     - Characterise sg13g2_nand2_1 and sg13g2_nor2_1, and map with a merged library for each corner.
     - ``tests/test_mapping.py``: ``test_designs_map_at_every_corner`` maps the 4-bit adder and the 8:1
       multiplexer tree at all three corners, and ``test_a_library_without_two_input_gates_fails_to_map``
       shows the failure with sg13g2_inv_2 and sg13g2_buf_8 alone.
   * - 5
     - A reduced SPEF without ``*L_UNIT`` stops OpenSTA with a syntax error, so both SPEF faults would
       crash instead of being caught.
     - major
     - Write all four units.
     - ``tests/test_pimodel.py::test_written_rnet_reads_back`` checks the four units, and
       ``tests/test_sta.py::test_opensta_reads_every_written_spef`` fails on any warning or error of
       ``sta``. Both faults are caught by a read-back that differs, never by a crash.
   * - 6
     - Balanced trees of 2, 4 and 8 receivers break down at steps 3, 4 and 6 although the model before
       the breakdown is already exact.
     - major
     - At a breakdown at step k, compare the order k-1 model with sparse solves at five frequencies and
       end there as exact if they agree within 1e-9.
     - ``tests/test_lanczos.py::test_balanced_trees_end_exact_at_their_degree``, exact and float, against
       the degree from the rank of the moment Hankel matrix. ASKEW's trees (100 ohm segments, 1 fF at
       each branch point, 2 fF at each receiver) end exact at orders 2, 3 and 4, with breakdowns at steps
       3, 4 and 5. The review's step 6 for 8 receivers came from another tree.
   * - 7
     - ``alterparam`` takes effect only at ``reset``, and ``reset`` undoes earlier ``alter`` commands.
       inv_2 gave 31.1 ps for 10 fF and again for 100 fF, and the wrong value was cached.
     - critical
     - Apply ``alterparam``, then ``reset``, then ``alter``; read every altered value back before
       ``tran``; a schema number in the cache key.
     - ``tests/test_session.py``: ``test_points_differing_in_one_alter``,
       ``test_points_differing_in_one_param``, ``test_alter_survives_a_later_param_change`` and
       ``test_readback_mismatch_is_refused``. ``tests/test_cache.py::test_key_covers_version_models_and_schema``.
   * - 8
     - Misses and skips could empty the own accuracy gates, which would then pass on nothing.
     - major
     - Each gate judges a fixed committed list; a point without a figure fails unless it stands in
       ``signoff/pending`` by name; an empty gate fails; a driven RLC case is added.
     - The driven RLC case ``rlc_metal2_1mm`` is written (``tests/test_cases.py``), and its pi model is
       valid (9.0 fF, 222 ohm, 90.7 fF with an inv_2 receiver, report Pi models of the cases). The Ceff
       gate judges a fixed list, ``tests/gates/ceff.csv``, in which ``rlc_metal2_1mm`` appears. A point
       without a figure, an empty list and a missing point fail it (``tests/test_gate.py``:
       ``test_a_driver_model_failure_leaves_out_its_claim``, ``test_a_list_without_header_repeat_or_point_fails``
       and ``test_a_missing_arc_or_corner_fails``). The unseen-point gate judges the same points from
       ``tests/gates/loads.csv`` by the same rules, and the driven RLC case is within 5% or 2 ps in
       every figure of its 24 points (report Driver and load figures against direct runs, run at commit
       635e64e).
   * - 9
     - A ramp at the driver pin missed the far-end figures on resistive nets (buf_8 into 3 mm: load
       delay -13.6%, load slew -26%).
     - critical
     - A Thevenin driver fitted at Ceff drives the reduced net, and the 5% is split into measured shares.
     - The Thevenin driver was replaced before it was built by the current source min(I, Idc(u)) fitted at
       Ceff, which drives the pi model, with each receiver's waveform from the PVL voltage transfer. Both
       cases are on the unseen-point gate's list. buf_8 into 3 mm at typ_1p20V_25C lies within -0.92% to
       +2.60% in load delay and slew on all six points, and nor3_1 into 2 mm at slow_1p08V_125C within
       -0.81% to -0.18% on its six (report Driver and load figures against direct runs). The budget's
       shares are measured in the reports of each corner (``reports/typ_1p20V_25C.md`` and the others).
   * - 10
     - No single linear receiver capacitance passes both delay and slew on short nets (inv_2 into
       100 um into an inv_2).
     - major
     - Model each receiver by ``receiver_capacitance1`` and ``receiver_capacitance2``, per pin and edge.
     - The tables are written for every input pin and edge. ``tests/test_capacitance.py::
       test_receiver_capacitance_against_an_integrator`` compares both halves on both edges of inv_2 with
       a second simulation within 0.2%. Ceff takes ``receiver_capacitance1`` of every receiver for the
       edge, and the Ceff gate holds sg13g2_inv_2 into 100 um into an inv_2 on all three slews and both
       edges, all within 5% (report Ceff against direct runs). The load waveforms take
       ``receiver_capacitance1`` up to each receiver's 50% point and ``receiver_capacitance2`` after it.
       On the 100 um case at typ_1p20V_25C sg13g2_inv_2 lies within 5% or 2 ps on five of six points.
       The falling 0.05 ns point gives a load slew of +7.99% (2.32 ps), and sg13g2_buf_8 misses on all six
       points of the same net (+6.90% to +13.74%). Both load slew claims of each driver at typ are left out
       and stand in ``signoff/pending`` (report Errors at typ_1p20V_25C, run at commit 635e64e).
   * - 11
     - ngspice takes its thread count from ``num_threads`` (default 2), not ``OMP_NUM_THREADS``, and
       two such sessions on two cores did not finish in 100 s.
     - critical
     - ``set num_threads=1`` before any circuit is loaded, ``OMP_WAIT_POLICY=passive``, and workers from
       ``os.sched_getaffinity``.
     - ``tests/test_session.py::test_one_thread_and_cpu_within_wall``; the session's thread count and
       CPU time in the bench of ``reports/characterisation.md``.
   * - 12
     - Characterisation cost about 0.31 s a point and 300 to 450 points a state-edge, so the CI budget
       did not close.
     - major
     - CI characterises a fixed sample and sign-off compares the committed rest with ``[[rebuilt]]``;
       adaptive time steps; the budget is kept in counts of simulations.
     - The report Characterisation (points and core-seconds of each cell and corner, and CI's wall time
       on two cores). The sample is sg13g2_inv_2 and sg13g2_nor3_1 at typ_1p20V_25C and sg13g2_inv_2 at
       the slow and fast corners, with four ``[[rebuilt]]`` entries.
   * - 13
     - A step behind 1 kohm into a uniform line of 1 kohm and 100 fF (pi model 16.7 fF, 480 ohm, 83.3 fF)
       reaches 50% at the pin at 51.2 ps, as a single 73.9 fF does. The old iteration, a voltage ramp at
       the pin with its ramp time taken from the slew, settled at 60.7 fF. On the cells, inv_2 falling into
       1.5 kohm and 280 fF at 0.1 ns came out 20.2% low.
     - critical
     - Ceff is the charge balance up to 50% with a current source fitted to the table delay and slew at
       each trial capacitor. A line as resistive as its driver (inv_2 into 2 kohm) is placed on the Ceff
       gate list.
     - The study *Second review cases* (``reports/second_review.md``) runs the linear case in ngspice
       and finds 73.87 fF against 60.71 fF from the ramp rule (-17.8%). The error quoted for a line five
       times the driver's resistance (about 4%) does not reproduce. The study finds +27.1% there, and
       -2.8% with the ratio reversed. The charge balance is built (``tests/test_ceff.py`` checks one Ceff
       against a hand calculation). The Ceff gate (``askew gate ceff``, run in CI) holds sg13g2_inv_2 into
       ``line_2kohm`` on all three slews and both edges at typ_1p20V_25C and on two points at
       fast_1p32V_m40C, all within 5% (worst +3.53%, report Ceff against direct runs). No point of this
       case is on the list at slow_1p08V_125C.
   * - 14
     - Gate rows named no corner, input pin or side-input state, so a list holding one pin at typ met every
       row.
     - major
     - Every gate row names corner, driver, input pin, ``when``, output edge, input slew and case. A gate
       fails when a written arc or corner is missing from its list.
     - ``tests/gates/ceff.csv`` names corner, driver, input pin, ``when``, output edge, input slew and
       case in every row, and holds every written arc with both edges at every corner.
       ``tests/test_gate.py::test_a_missing_arc_or_corner_fails`` drops one arc and then one corner, and
       ``test_the_committed_list_covers_the_written_library`` checks the committed list against the
       committed libraries.
   * - 15
     - A pending row for a cell excused every crashed run of that cell, and a gate with no judged point
       passed.
     - major
     - A pending row excuses only its own point and the modelling failure recorded with it. A failed
       ngspice run always fails its gate, and each gate must judge at least one point of every written
       driver.
     - ``tests/test_gate.py``: ``test_a_failed_run_fails_under_a_pending_row``,
       ``test_a_model_failure_needs_its_own_rule_in_its_row`` (a row must name the point's own failure),
       ``test_just_past_the_bound_fails_without_its_row`` (a row must state the measured error) and
       ``test_no_judged_point_of_a_driver_fails``. ``tests/test_drive.py::test_a_failed_run_stops_the_gate``
       shows that a failed ngspice run ends the gate.
   * - 16
     - No limit applied to the path delays from the written SDF, so an SDF writer with rise and fall
       swapped would pass.
     - major
     - The path delay from ASKEW's SDF and the one from its Liberty and SPEF must both lie within 10% of
       ngspice, for a rising and for a falling launch.
     - Not built. Pending rows ``part:sdf``, ``part:timed_paths`` and ``review:sdf_path_limit``.
   * - 17
     - The Thevenin driver has three unknowns and was fitted to delay and slew only. Rd = 0 with a ramp
       of slew / 0.6 and a step behind Rd = slew / (1.386 Ceff) both meet them exactly, so the fit has no
       single answer.
     - major
     - The driver is now a current source with two unknowns (level and start time), fitted exactly to the
       table delay and slew, whose shape is the cell's own DC output current. A Thevenin ramp kept as a
       candidate takes Rd from the slew slope.
     - ``tests/test_ceff.py::test_fit_reproduces_the_table`` fits the two unknowns to the table delay and
       slew and checks the closed form where the DC limit is inactive. No Thevenin candidate was built. The
       study *Ceff driver candidates* (``reports/ceff_candidates.md``) tried a level that rises in time
       with a third condition from the delay slope or the slew slope, and reports where such a fit has no
       solution.
   * - 18
     - Joining the two receiver-capacitance responses at 50% without a shift left a jump in the load
       waveform. inv_2 (about 2 kohm) into 6 fF of wire and an inv_2 (11 fF, then 14 fF) gave a slew of
       40 ps against 36 ps for a waveform that continues from 50%.
     - major
     - The second response is shifted in time to meet the first at the receiver's 50% point, and the
       slew crossing after that point is taken on the shifted response.
     - The study *Second review cases* (``reports/second_review.md``) runs the lumped case in ngspice.
       The splice of a plain 11 fF and a plain 14 fF gives 40.15 ps, and a capacitor that changes at 50%
       gives 35.98 ps, on both edges. ``tests/test_loads.py::test_spliced_slew_against_the_hand_calculation``
       checks the shifted splice of two first-order responses on paper, on a rising and on a falling edge,
       with thresholds of 30% and 90% so that a swapped edge gives another slew.
   * - 19
     - With Rd taken as the delay slope over ln 2, the Thevenin fit has no solution. inv_2 into 1 mm at typ
       with a 0.25 ns input gives Rd = 2.26 kohm, and a step behind it into 89.8 fF already takes 281 ps
       against a table slew of 222 ps. inv_2 and nor3_1 fail in the same way at every length.
     - critical
     - Rd comes from the slope of the slew table, which has a solution wherever the slew grows linearly
       with load from a positive intercept. A fit without a solution is a miss by name with its own test.
     - No Thevenin fit was built, because the current source replaced it (row 17).
   * - 20
     - The chosen Ceff driver model measured up to +6.8% on inv_2 and +8.4% on buf_8 against a 5% gate.
       Even ngspice's own driver current gives -5.4% on buf_8 into 1.5 kohm, and +6.8% in Ceff is +3.5%
       to +5.3% in inv_2 driver delay.
     - critical
     - No bound is widened. Points that miss stay on the gate lists and are printed by name with their
       errors. The delay match is reported beside the charge balance at every point.
     - The Ceff gate judges 1048 points of every written arc at the three corners, and 1028 lie within 5%
       (report Ceff against direct runs, run at commit 635e64e). The 20 that miss leave out 10 of the 138
       Ceff claims, which stand in ``signoff/pending`` with their worst points: sg13g2_buf_8 at
       typ_1p20V_25C and fast_1p32V_m40C (up to +27.42% at 0.05 ns into 3 mm, and -5.05% to -7.38% at
       0.25 ns and 0.9 ns), sg13g2_inv_2 at fast_1p32V_m40C into 3 mm at 0.05 ns (-6.32% and -7.14%), and
       four falling groups of sg13g2_a21oi_2 B1 at fast_1p32V_m40C at 0.05 ns (-5.90% to +5.27%). The
       delay match lies within 0.35% of the charge balance at every point, so it offers no better choice.
       The candidate figures that follow were measured on the first list of 275 points. The study *Ceff driver candidates*
       (``reports/ceff_candidates.md``) tried the plan's level that rises in time on every point. Fitted to
       the delay slope it found no Ceff at all, because the source's own delay slope lay above the table's
       at every ramp time on all 275 points. Fitted to the slew slope it found Ceff at 80 points, 71 of
       them within 5% (-5.39% to +33.44%), so neither replaces the chosen model.
   * - 21
     - Plain substitution for Ceff converges slowly. buf_8 into 2 mm at fast, falling, with a 0.9 ns
       input shrinks the error by only 0.73 a step and needs 31 steps.
     - major
     - Ceff is found between near C and the total capacitance by Brent's method, in fF, to 0.01% and in
       at most 30 evaluations. A bracket without a sign change, or no root in time, is a miss and never
       the last value.
     - ``tests/test_ceff.py::test_thirty_evaluations_pass_and_thirty_one_miss`` and
       ``test_misses_and_refusals`` (a bracket without a sign change). The point buf_8 into 2 mm at
       fast_1p32V_m40C, falling, 0.9 ns is on the Ceff gate list. Brent's method closes it in 8
       evaluations, the most on the list, but its Ceff misses 5% at -6.97%, and the Ceff claim of buf_8
       falling at fast_1p32V_m40C is left out (report Ceff against direct runs, run at commit 635e64e).
   * - 22
     - On a falling edge the 80% crossing lies before the receiver's 50% point. Taking the upper crossing
       from the second response put the larger capacitor on the first half (33.5 ps against 36.1 ps in
       the inv_2 example).
     - major
     - Take from the shifted response the crossing that lies after the receiver's 50% point (80% on a
       rising edge, 20% on a falling one).
     - The study *Second review cases* (``reports/second_review.md``) runs the falling edge with the 80%
       crossing on 11 fF and the 20% crossing on 14 fF, and finds 35.98 ps as on the rising edge. The
       33.5 ps of the old rule was not run. ASKEW works in progress along the edge, so the crossing after
       50% is the upper progress threshold on both edges, and
       ``tests/test_loads.py::test_spliced_slew_against_the_hand_calculation`` checks it on paper on a
       falling edge with unequal thresholds.
   * - 23
     - The plan described only the template's load grid, but inv_2, a21oi_2 and mux2_2 run to 0.6 pF and
       buf_8 to 2.4 pF in their own tables.
     - minor
     - Use each cell's own load index, which the characterisation already reads.
     - ``tests/test_kit.py::test_kit_grid_of_inv_2`` reads the inv_2 index up to 0.6 pF. Sign-off runs its
       liberty and arcs checks on the committed libraries of inv_2 (to 0.6 pF) and buf_8 (to 2.4 pF).
   * - 24
     - Scaling the whole DC current curve by the fitted level weakened the tail of the waveform. inv_2
       with a 0.9 ns input into 2 mm and 3 mm of Metal2 came out 9.2% and 9.5% slow in far-end slew.
     - major
     - The source delivers min(I, Idc(u)), with I found from the table slew by a one-variable root. The DC
       curve is run for every arc, because the currents differ with the side-input state. The same lines
       then gave +2.6% and +2.4%.
     - The unseen-point gate holds sg13g2_inv_2 with a 0.9 ns input into 2 mm and 3 mm at typ_1p20V_25C.
       Their far-end slews come out +2.32% and +2.28% on a rising output and +4.17% and +4.71% on a
       falling one (report Driver and load figures against direct runs).
   * - 25
     - The shares of the 5% budget added up to exactly 5%. Interpolation alone took up to 4.1% in the first
       load interval of inv_2, the charge balance cannot reach 5% on buf_8 at slow inputs, and choosing
       at each point whichever Ceff passes would tune the result to the gate.
     - critical
     - Interpolation gets 1% or 0.5 ps with a centre check to match and up to five halvings, the driver
       model 3%, and 0.5% is kept as margin. The written Ceff is the charge balance at every point,
       changed only as a whole. Slow-input points of buf_8 are expected misses, listed by name.
     - The centre check runs at 1% or 0.5 ps with five halvings (``tests/test_refine.py``), and an arc
       whose tables still miss is left out and stands in ``signoff/pending`` as an arc row. The written
       Ceff is the charge balance at every point, by one rule in ``askew/drive.py``, with the delay match
       beside it.
       The Ceff claims of buf_8 that miss the Ceff gate stand in ``signoff/pending``, and ``askew drive``
       writes no value for them (``tests/test_drive.py::
       test_drive_writes_every_edge_and_leaves_out_a_listed_claim``). The reports of each corner measure the
       shares on the 1048 points of the unseen-point gate (run at commit 635e64e). The table's driver delay
       at Ceff lies within 0.60% of a fresh ngspice run into Ceff at every point. With ngspice's delay and
       slew in place of the table's, the driver and receiver model keeps 1041 of 1048 driver delays and
       2086 of 2091 load delays within its 3%, but only 971 of 2091 load slews, so load slews overrun the
       model's share.
   * - 26
     - A lumped net (R = 0, far C = 0) gives a Ceff bracket of zero width and a division by zero.
     - minor
     - When R or far C is zero, Ceff is the total capacitance and no iteration runs.
     - ``tests/test_ceff.py::test_lumped_net`` (R = 0, far C = 0 and near C = 0 with R = 0, each in no
       evaluation) and ``test_lumped_crossing``.
   * - 27
     - The driven RLC line drawn with R and L ahead of its first capacitor leaves the driver pin without
       capacitance. The current source then lifts the pin to VDD at once, and it crosses 50% three times.
     - major
     - Cases are written in half-sections so the pin carries capacitance. A net without pin capacitance
       is refused for this driver model, and a waveform with more than one 50% crossing is a miss.
     - ``rlc_metal2_1mm`` is written in half-sections (``tests/test_cases.py``), its pi model has a near C
       of 9.0 fF, and it stands on the Ceff gate list, all within 5%. The Ceff step refuses a pi model
       without near C (``tests/test_ceff.py::test_misses_and_refusals``), and so do the load waveforms
       (``tests/test_loads.py::test_a_pin_without_capacitance_is_refused``). A pin or load waveform that
       crosses 50% more than once is a miss (``test_two_crossings_are_a_miss``). The driven RLC case is on
       the unseen-point gate's list at every corner, within 5% or 2 ps in every figure.
   * - 28
     - The float breakdown bound (cosine of w and v at most 1e-12) stops healthy RC trees. On a random
       tree of 120 nodes (the scaling study's generator, seed 13, output at the last node grown) the float
       run raises at step 5, while exact arithmetic runs on to the tree's degree 7 and the float models
       stepped past the bound match the exact moments to 2.3e-15. The cosine falls geometrically in exact
       arithmetic too (2e-13 at step 5). Of 39 random trees of 1000 nodes (seeds 1 to 39), 16 stop before
       q = 12 with the output at the deepest node and 22 with it at the last node grown.
     - major
     - None in this release. The bound stays, because the only loosening tried let true breakdowns through
       (row 29). Look-ahead Lanczos is the known cure and is not built.
     - ``tests/test_lanczos.py::test_random_rc_tree_near_its_root``, a listed miss. Pending row
       ``miss:pvl_float:random_tree_120_seed13``. The far end of the seed-17 tree reduces to q = 12
       (``test_random_rc_tree_to_its_far_end``, and the PVL reduction time report).
   * - 29
     - A second, componentwise bound (abs(w^T v) at most 1e-12 abs(w)^T abs(v)), tried as the fix of row 28,
       steps over true breakdowns where w and v share no entry. On a system of order 3 with
       G = [[3, 1, 0], [1, 3, 1], [0, 1, 3]], C = [[7, 2, 3], [5, 7, 3], [1, 5, 6]], b = [3, 1, 0] and
       l = e1, w^T v = 0 at step 2, but the componentwise ratio was 0.29, and the float run returned
       order-2 models with the error of order 1 and a spurious pole.
     - critical
     - The componentwise bound was dropped before it landed.
     - ``tests/test_lanczos.py::test_breakdown_on_vectors_of_disjoint_support``, at steps 2 and 3, in
       exact and float arithmetic.
   * - 30
     - Rounding can keep the cosine above 1e-12 at a true breakdown. The 8-receiver tree had 2.4e-11 at
       step 5 in float (0 in fractions), and the float run went on to end "exact at order 6" with two
       spurious poles whose residues were 1e-15 of the others.
     - major
     - A cosine at most 1e-8 is a suspected breakdown, at which the model before the step is compared at
       the five points. The float run of the 8-receiver tree now ends exact at order 4. On the 16-receiver
       tree the order-5 model misses the comparison by about 2e-7 after rounding, and the float run still
       ends at order 7.
     - ``test_balanced_trees_end_exact_at_their_degree``; ``test_balanced_tree_of_16_receivers``, a
       listed miss, with pending row ``miss:pvl_float:tree_balanced_16``.
   * - 31
     - Five comparison points close to the expansion point accept a model that is not exact. With
       s0 + jc / tau for c from 0.1 to 10, the reference RLC line at s0 = 2 pi x 1 GHz ended "exact at
       order 20", while its error over 0.1 to 3 GHz was 1.3e-7.
     - major
     - The points span c = 0.01 to 100, and the line now runs to order 24 (6.8e-12). The review still
       found an RLC line of 40 sections (0.5 ohm, 1 nH, 1 pF, 25 and 50 ohm, s0 = 0) that ends "exact at
       order 34" with an error of 4.2e-3 at 3 GHz, an order above the range that ASKEW runs. That case
       was not run here.
     - ``tests/test_pvl_awe.py::test_reference_bounds`` (RLC line, q = 30, below 1e-10) and the report
       PVL against AWE.
   * - 32
     - The comparison points are undefined when m1 = 0, because tau = abs(m1 / m0) is 0.
     - minor
     - tau falls back to the largest entry of T.
     - ``tests/test_lanczos.py::test_check_scale_without_a_first_moment``.
   * - 33
     - On sg13g2_inv_2 at typ_1p20V_25C, 23 table cells between 0.001 and 0.006725 pF still missed the 2%
       or 1 ps centre check after three halvings, and a probe found the delay tables 1.8 to 4.2 ps under
       ngspice there, most of the budget that the Ceff step needs. The misses stood in the report but not
       in ``signoff/pending``.
     - major
     - The centre check is 1% or 0.5 ps with at most five halvings of a kit interval. An arc whose tables
       still miss is left out of the written library and stands in ``signoff/pending`` as an arc row with
       its count and worst ratio, and CI runs ``askew pending-arcs`` against its own characterisation.
     - ``tests/test_refine.py``: ``test_sharp_first_interval_needs_three_halvings``,
       ``test_interval_that_needs_six_halvings_is_listed`` and ``test_limits_of_the_centre_check``;
       ``tests/test_pending.py``. The rebuilt libraries of sg13g2_inv_2 and sg13g2_buf_8 have no table
       cell left missing (report Characterisation, run at commit 648ff87).

Review of claims, envelopes and real nets
-----------------------------------------

A later review of the plan, after the Ceff and load gates had landed, worked its cases with the committed
gate lists, sign-off's arcs check, OpenSTA and ngspice decks of its own. This table keeps that review's own
numbers, which are not the rows above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - 124 of the 138 arc-edges on the gate lists were judged at one point only (sg13g2_a21oi_2
       B1[A1&!A2] rising at typ_1p20V_25C only at 0.25 ns into 300 um), so a figure was written for every
       net and slew on the strength of one passing point, in classes that are known to miss.
     - critical
     - Figures are claimed per arc and kind (Ceff, driver delay, load delay, load slew). Every claim is
       judged at the same six points: 0.05 and 0.25 ns into the longest line within ``max_capacitance``,
       0.9 ns into the line as resistive as the driver, 0.05 and 0.9 ns into a receiver-dominated balanced
       tree, and 0.25 ns into 100 um. A claim that misses at any point is left out of ``askew drive`` and
       stands as one ``drive:`` row with its worst point and count.
     - ``tests/test_gate.py``: ``test_every_written_arc_and_edge_has_its_full_set_at_every_corner``,
       ``test_a_case_beyond_max_capacitance_gives_way_to_the_next_that_fits``,
       ``test_the_resistive_line_follows_the_driver``, ``test_the_committed_lists_equal_the_generator``,
       ``test_one_missing_point_leaves_the_claim_out_and_needs_its_row`` and
       ``test_unequal_misses_in_both_orders_give_the_same_worst_point``;
       ``tests/test_drive.py::test_drive_writes_every_edge_and_leaves_out_a_listed_claim``; CI's gates
       (reports Ceff against direct runs, and Driver and load figures against direct runs).
   * - 29
     - A point that missed in a review's random draw (sg13g2_inv_2 at slow_1p08V_125C, falling, 0.05 ns
       into ``tree_balanced_4``, load slew -11.5%) was on no list, so the gate saw no miss, asked for the
       row to be removed, and the claim returned.
     - major
     - Every point found to miss elsewhere joins the lists, and a class found on a case that the project
       was not given is added as cases: the draw's four points, and lines of 5 kohm and 10 kohm with
       100 fF, which the 0.9 ns point of the weaker drivers takes.
     - ``tests/test_gate.py::test_the_lists_keep_the_review_and_draw_points``;
       ``tests/test_cases.py::test_committed_cases_equal_the_generator``; CI's gates, where each of the
       four points lies on a claim that is left out.
   * - 30
     - An envelope group has no single state. At typ_1p20V_25C, sg13g2_a21oi_2 B1 falling at 1.885 ns
       and 3.86 fF, A1 low and A1 high tie in delay (147.73 ps and 147.59 ps in ASKEW's runs) while their
       transitions are 201.87 ps and 251.96 ps, so the table's transition, which followed the slowest-delay
       state, stepped, twelve tables missed the centre check by up to 13.96 times, and no direct run or DC
       characteristic matched the table's pair.
     - major
     - The delay table holds the largest delay over the states and the transition table the largest
       transition, each on its own, and each state keeps its own tables in ``libs/CORNER/states``, under
       the same centre check. Ceff, the driver and load figures and the direct runs are taken for every
       state, and each figure is the largest over the states. A table that still misses after five halvings
       leaves its arc out and stands as an ``arc:`` row; the ``grid:`` rows are gone.
     - ``tests/test_envelope.py`` (the point above against the written tables, and the same point as direct
       runs); ``tests/test_characterise.py::test_multi_state_tables_are_envelopes``,
       ``test_a_step_that_no_halving_resolves_leaves_its_arc_out`` and
       ``test_envelope_states_are_written_beside_the_library``;
       ``tests/test_envelope.py::test_the_table_whose_states_cross_passes_the_centre_check``;
       ``tests/test_pending.py``; the characterisation of all eight cells at the three corners, where every
       table passes the centre check and no arc is left out (report Characterisation, runs at commits
       58a0af5 and cbd9dfa); CI's gates on the envelope arcs.
   * - 31
     - A flip-flop's D, its clock on the falling edge and a reset on its release never switch an output, so
       "the state that lets the pin switch the output" does not exist, and the D pin of a D flip-flop with
       reset measured 1.72 fF with the reset released and 0.96 fF with it asserted.
     - major
     - Every receiver pin has a named state, used by its receiver tables and by the direct runs: a
       combinational pin its first side state that lets it switch the output, a flip-flop's D its clear
       released and its clock low, its clock its clear released and D tied to Q, and its clear its active
       edge, with D high and a clock pulse before it so that Q falls with the clear. A pin without one is
       refused by name.
     - ``tests/test_receivers.py``: ``test_flip_flop_d_and_clock_against_an_integrator`` (sg13g2_dfrbpq_1
       D and CLK against an integrator of the input current, and the asserted reset 44% off) and
       ``test_named_states_of_a_flip_flop``; ``tests/test_direct.py``:
       ``test_a_nand2_receiver_switches_its_output`` and ``test_a_flip_flop_reset_pin_is_refused_by_name``;
       ``tests/test_fixtures.py::test_a_fixture_net_in_a_direct_run_matches_a_deck_of_its_own``;
       ``tests/test_receivers.py::test_flip_flop_reset_on_its_active_edge_against_an_integrator`` and
       ``tests/test_direct.py::test_a_flip_flop_reset_takes_its_active_edge_in_a_direct_run``.
   * - 32
     - A breakdown, a right-half-plane pole or an invalid pi model belongs to the net, but the rule left
       out the driver's claims, so one failed reduction on the driven RLC line would remove every kind of
       24 arc-edges.
     - major
     - A failure of the net's own model stands as one ``reduce:NET`` row that starts with its rule,
       ``askew drive`` refuses the net by name, and the drivers' claims are judged on their other points.
       The reference RLC line's invalid pi model stands as ``reduce:ref_rlc_line``.
     - ``tests/test_gate.py::test_a_net_that_fails_its_reduction_needs_its_row_and_leaves_the_claims_alone``
       and ``test_a_load_failure_of_the_driver_model_misses_and_one_of_the_net_is_the_nets``;
       ``tests/test_drive.py::test_drive_refuses_a_net_whose_reduction_failed``;
       ``tests/test_pimodel.py::test_reference_rlc_line_has_no_pi_model``.
   * - 33
     - The CI budget counted about 1 s for each direct run, but a real net costs about its receivers times
       its time steps: sg13g2_buf_8 into 64 flip-flop clock pins took 118 s of one core at a 0.05 ns input.
     - minor
     - Each direct run counts its accepted time steps, and the record keeps each point's receivers and time
       steps. CI no longer runs the lists: it judges the claims on the record and runs a fixed sample of 414
       points afresh, each claim's cheapest point by receivers times time steps and its 0.05 ns points into
       the longest line and the receiver-dominated tree (section Review of CI on a record).
     - ``tests/test_record.py::test_the_sample_takes_the_cheaper_of_two_points_in_both_orders``,
       ``tests/test_gate.py::test_a_direct_run_without_its_count_of_time_steps_fails``; CI's own timing.

Review of the fixture nets and their CI sample
----------------------------------------------

The change that puts the fixture's own nets on the lists (the whole fixture run, its recorded costs and
found points, the CI sample, the clear's named state and receiver files with every input pin) was reviewed
before it landed by one reviewer who saw only the requirements, the plan and the change. It worked its counts
and its budget in python and the clear's two edges in ngspice at typ_1p20V_25C; the sequence of commits in
row 1 and rows 7, 8 and 11 were reasoned. This table keeps the review's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A change to the model or the libraries after the whole run leaves its worst points stale: a claim
       that missed at 31 of its 168 whole-list points passes at its 11 points on the CI lists once the worst
       one passes, the gate asks for its row to go, and the claim is written with 20 known misses.
     - critical
     - Every claim is now judged on the record of the gate lists and the whole fixture list together, whose
       key holds the model's sources, the written libraries, the lists and every point's runs, and CI fails
       on a record whose key is not the checkout's (section Review of CI on a record).
     - ``tests/test_record.py``: ``test_the_key_follows_sources_libraries_lists_and_points_and_nothing_else``
       and ``test_a_key_that_differs_names_what_changed``.
   * - 2
     - An arc left out of a library, or let back in, moves the turn in which a cell's nets take its arcs
       (59 of xnor2_1's 80 nets change arc), so the record describes other points.
     - major
     - The library and the whole list are parts of the record's key, so such a change lands only with its
       own fresh record. Nets beyond ``max_capacitance`` are left off before the arcs are taken in turn.
     - As row 1.
   * - 3
     - A ``drive:`` row counts the points that miss on the CI lists only (2 of 11), where the whole run
       counted 31 of 168.
     - major
     - A row states its worst point and count over the whole record, fixture list included, because every
       claim is judged there.
     - The claims step of CI's gates on the record.
   * - 4
     - "Worst" ranked by percent would put a 2.09 ps miss of a 19 ps slew above a 28 ps miss of a 400 ps
       slew, and has no rule for a tie.
     - major
     - None needed: the worst point is the one of greatest share of its bound (5% or 2 ps), and points
       within a thousandth of the bound of it tie to the first in key order.
     - ``tests/test_gate.py::test_unequal_misses_in_both_orders_give_the_same_worst_point`` and
       ``test_mirrored_receivers_tie_within_a_thousandth_of_the_bound``.
   * - 5
     - sg13g2_inv_2, sg13g2_a21oi_2 and sg13g2_mux2_2 drive no net of the design, so their claims would have
       one fixture point at 0.25 ns only, where small drivers were measured 6% to 11% short at 0.05 ns.
     - major
     - Each written cell that drives no net of the design takes the fixture's nets of largest capacitance
       within its ``max_capacitance``, one for each arc, at every slew and edge, so every written claim has
       fixture points at all three slews on the whole lists.
     - ``tests/test_gate.py::test_the_fixture_list_has_every_net_with_its_own_driver`` and
       ``test_every_written_claim_has_a_fixture_point_at_every_slew_on_the_whole_lists``.
   * - 6
     - Nothing bounded the CI cost: the sample is capped at 4000 receivers times time steps a point, but the
       found points and the fallback are not, and 288 found points of 8 receivers would bring CI to 1732 s
       of its 1800 s.
     - major
     - CI no longer runs the fixture points beyond its sample. The record holds them all, and CI runs a fixed
       sample of three points for every claim afresh (section Review of CI on a record).
     - CI's own timing on two and on eight cores, in the README.
   * - 7
     - The whole list sat among the gate lists in ``tests/gates`` though no gate judges it.
     - minor
     - The whole list is generated from the fixture and the written library and not committed; its text is a
       part of the record's key, and its points are rows of the record.
     - ``tests/test_gate.py::test_the_fixture_list_has_every_net_with_its_own_driver``.
   * - 8
     - A point of the whole run that fails in ngspice has no figure, so it would never be a found point and
       would drop out silently.
     - major
     - A failed run stops ``askew gate record`` before it writes the record, and the claims step fails on a
       point of the lists without its row.
     - ``tests/test_drive.py::test_a_failed_run_stops_the_gate`` and
       ``tests/test_record.py::test_a_missing_record_or_row_fails``.
   * - 9
     - With the clear's ramp at 0.1 ns, a slow edge overlaps the clock pulse, and receiver_capacitance1
       comes out 6.5% low (3.72 fF against 3.98 fF at 1.5 ns rail to rail).
     - major
     - None needed: every receiver run of a flip-flop starts its ramp at 2 ns, after the pulse ends at
       1.05 ns, and a direct run with a clear among its receivers starts its ramp at 2 ns too.
     - ``tests/test_receivers.py::test_flip_flop_reset_on_its_active_edge_against_an_integrator``;
       ``tests/test_direct.py::test_a_flip_flop_reset_takes_its_active_edge_in_a_direct_run``.
   * - 10
     - On the clear's release Q is low before and after whether or not the clear moves, so the run's checks
       pass a clear held at ground.
     - minor
     - Not built: a second clock pulse after the release, which Q must follow. The case is a listed miss.
     - ``tests/test_receivers.py::test_a_clear_that_never_releases_stops_its_receiver_run``, with pending
       row ``miss:receiver_release:sg13g2_dfrbpq_1``.
   * - 11
     - No fixture net reaches RESET_B, so its receiver model and named state would run in no direct run,
       and other pins of the receiver files are reached by no net either.
     - major
     - The case ``tree_reset_4`` (four RESET_B pins) is on the gate lists with sg13g2_inv_2 at every corner,
       slew and edge. Twelve other pins of the receiver-only files are reached by no net on any list; they
       stand in ``signoff/pending`` as ``review:receiver_pins_unchecked``.
     - ``tests/test_direct.py::test_a_flip_flop_reset_takes_its_active_edge_in_a_direct_run``; CI's gates on
       ``tree_reset_4``.


Review of the resistive-line points and the next release
--------------------------------------------------------

A random draw of 48 points that are on no list (seed 20261222) found held Ceff claims missing into the 10 kohm
line by up to 7.7 times the bound. The plan then gave every claim points into a line several times as resistive
as its driver, and put the next release after the load-slew claims. One reviewer who saw only the requirements
and the plan worked both changes on the committed libraries and the gate lists. Of that round, this section
holds the two findings that the resistive-line work covers; the rows keep the plan's review numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - One 10 kohm line is 0.5 to 1.9 times the resistance of nor3_1 rising (7.9 to 19.9 kohm over the
       corners) and of nor2_1 rising (5.2 to 13.1 kohm), and 20 to 25 times that of buf_8, so the most
       resistive line of the fixed set never put a line several times the driver's resistance before 15 rising
       arcs, and the resistive lines stood only at 0.9 ns.
     - medium
     - Cases ``line_20kohm`` and ``line_50kohm`` join the lines of 2, 5 and 10 kohm, all of 100 fF. Every
       claim's fixed set takes the line nearest four times its driver's resistance in ratio, read from the delay
       table's slope, at 0.05 ns and at 0.9 ns, and the next less resistive line where ``max_capacitance``
       excludes it. The three points of the draw stand on both lists.
     - ``tests/test_gate.py``:
       ``test_every_claim_takes_the_line_nearest_four_times_its_drivers_resistance_at_both_slew_ends``,
       ``test_a_synthetic_reach_table_gives_each_claim_both_resistive_points`` and
       ``test_every_written_arc_and_edge_has_its_full_set_at_every_corner``; the claims judged on the record,
       which CI's claims step runs.
   * - 38
     - The order of work put the next release ahead of the load slews, which were written for 3 of 138
       claims, and named their remedies only after it.
     - medium
     - The receiver windows and both driver currents that follow the input come before the next release, which
       waits until the load-slew claims are decided. The resistive-line points come first, so that the
       load-slew candidates are judged on them too.
     - The receiver windows were measured as a whole against ``receiver_capacitance1`` and ``2`` on every
       point of the record, and were kept because they hold more load-slew claims. Both driver currents that
       follow the input, the DC table driven by the input ramp and the current of ASKEW's own run into Ceff,
       were measured the same way. The DC table, fitted by the cell's own output capacitance and, for a cell
       with an output stage, swept over that stage's input net, gives every pin of a one-stage cell and the
       delay's pin of the others. The renewal with it holds 138 load-delay and 7 load-slew claims, against 128
       and 4 (report Receiver models of the load waveforms). ``tests/test_windows.py`` checks the windows of
       sg13g2_inv_2 A against a circuit integrator, ``tests/test_loads.py`` the slew through two windows against
       a hand calculation, and ``tests/test_follower.py`` the pins of sg13g2_inv_2 and sg13g2_buf_8 against the
       cell driving a pi model in a second deck.
       No release is cut while ``signoff/pending`` holds a row.

Review of CI on a record
------------------------

CI took 5858 s on two cores, beyond its 60 minutes, so the plan moved the gates onto a keyed record of the whole
lists: CI checks the record's key, judges the claims on the record and runs a fixed sample afresh. One reviewer
who saw only the requirements and the plan worked the change on the figures of a CI run (every point's time
steps, receivers and search steps). The rows keep the plan's review numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A key that hashed ``askew/*.py`` as a whole made an edit of ``ceff.py`` rerun all 11,385 runs from a
       cold cache, about 94 minutes on two cores, although 9,315 of them (every direct run and equivalent
       search) do not depend on the Ceff model.
     - medium
     - Each point carries the digest of the deck texts of its runs (the direct run of every side state and
       its lumped run at the total capacitance) with the schema, ngspice's version and the model files.
       ``askew gate record`` keeps the recorded figures of the runs into the full net of every point whose
       digest is unchanged, and runs the model, the runs into Ceff and the equivalent-capacitor searches, which
       start at Ceff, at every point.
     - ``tests/test_drive.py::test_a_record_on_a_small_library_then_its_key_claims_and_sample`` (a renewal
       with unchanged runs runs no point again); ``make gates`` cold and after a change to the model alone,
       timed in the README.
   * - 40
     - A sample of each claim's cheapest point was 138 points of 0.25 ns into 100 um, and the record's worst
       points chose the rest, so a record edited to pass at the 23 Ceff misses, with their rows deleted, kept
       its key, passed the claims step and steered the sample away from the edited points.
     - high
     - The sample is a committed list chosen by class from the fixed sets, never from the record's figures:
       every claim's cheapest point by receivers times time steps, its 0.05 ns point into the longest line and
       its 0.05 ns point into the receiver-dominated tree. Each fresh figure is compared with the record within
       the host tolerance and held to its bound where its claim is written. A claim whose only missing points
       lie off the sample remains out of the sample's sight, and the test prints each such claim.
     - ``tests/test_record.py``: ``test_a_record_edited_past_its_bound_at_a_sample_point_fails_the_sample_step``,
       ``test_a_record_edited_off_the_sample_fails_where_the_claims_other_points_miss``,
       ``test_the_sample_list_equals_its_generator`` and
       ``test_the_sample_takes_the_cheaper_of_two_points_in_both_orders``.
   * - 41
     - A key without the nets, the fixtures, the kit's model files and ngspice's version would leave the
       points of a rerouted fixture judged on the old nets while the sample reran one of them.
     - medium
     - The points' digests, which hold every deck text and model file that their runs read, are a part of the
       record's key, and the key step names the points whose runs changed.
     - ``tests/test_record.py``: ``test_a_changed_case_changes_its_points_digest_and_the_key`` and
       ``test_a_key_that_differs_names_what_changed``.

Review of the driver delay on the driving-point model
-----------------------------------------------------

Once every arc was judged on the cases that ``askew run`` writes, no Ceff and no driver-delay claim held, and
the driver delay was moved from the table at Ceff onto the current that follows the input driving the net's
driving-point model. One reviewer saw only the requirements, the plan and the change, and worked cases in
ngspice 45 with the kit's netlists on lines of 40 half-sections, with ngspice runs into lumped capacitors in
place of ASKEW's tables. Rows 45, 48 and 49 were settled by what the change already did and the reviewer
had not been told. Rows 51 to 53 are the gate's own findings on the written cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The charge balance cannot return a capacitor below the pi model's near C (17.56 fF on the 100 fF
       lines without their receiver), while the review's deck put the equivalent capacitor of sg13g2_buf_8
       falling at 0.05 ns into ``line_50kohm`` at 4.36 fF at typ_1p20V_25C, so every Ceff claim misses there.
     - critical
     - None to Ceff, which stays the requirements' charge balance into the pi model. Each Ceff claim that
       misses is left out of what ASKEW writes and stands in ``signoff/pending`` with its worst error. The
       delay match that the reviewer proposed is built for the driver delay and written as ``match``.
     - The claims step on the record, with the written cases on the lists; ``tests/test_drivingpoint.py``:
       ``test_the_delay_match_of_a_constant_current_against_the_hand_calculation`` (the match lies 25% below
       near C on a 20 kohm line, where the charge balance stays above it).
   * - 43
     - An output-stage cell has no own capacitance, and its stage's input ramp absorbs the error of a fit at
       the wrong capacitor: fitted at Ceff, sg13g2_buf_8 A rising at 0.05 ns into ``line_50kohm`` at
       typ_1p20V_25C gave a driver delay of -10.42% on the record, and sg13g2_mux2_2 down to -6.57%.
     - major
     - The driver delay is the table's delay at the delay match, the capacitor at which the current fitted
       there reaches the pin's 50% point at the same time in the driving-point model as in the capacitor. It
       is sought from the total capacitance down by halving, then by Brent's method to 0.01%, in at most 30
       evaluations.
     - ``tests/test_drivingpoint.py::test_the_driver_delay_against_a_second_simulation_of_the_cell_into_the_net``
       (sg13g2_buf_8 into ``line_50kohm``: 67.37 ps against 67.47 ps, where the table at Ceff gives
       74.08 ps); the claims step on the record.
   * - 44
     - Whether a negative own capacitance leaves the pin with capacitance was decided on the reduced model,
       whose capacitance at high frequency depends on its order: -1.76 fF passed at q = 5 on a 10 kohm line
       whose pin node holds 1.25 fF.
     - major
     - A negative own capacitance no longer closes the model at the pin: the current takes it as a gain
       (row 53).
     - ``tests/test_drivingpoint.py::test_a_negative_own_capacitance_is_a_gain_on_the_current_against_the_hand_calculation``.
   * - 45
     - A receiver past its max_transition is not held, which reaches beyond ``line_50kohm``: nor3_1 A rising
       at slow_1p08V_125C reaches 5.49 ns into ``metal2_3mm``, so five of its nine fixed points leave the
       load claims, and a claim could be left with no judged point and be written unjudged.
     - major
     - The rule stands, because such a receiver lies beyond its tables. A claim with no judged figure of a
       kind now fails the gate. On the record only ``line_50kohm`` changes a claim (29 load-delay claims,
       -5.01% to -6.36%), and the loads report counts the receivers left out.
     - ``tests/test_gate.py``: ``test_a_receiver_beyond_its_max_transition_is_not_held`` and
       ``test_a_point_whose_receivers_all_lie_beyond_keeps_its_driver_delay_alone``.
   * - 46
     - The load waveforms take the pin from the pi model while the driver delay takes the driving-point
       model: a receiver one section from the pin of a 50 kohm line is 45% late for inv_2 at typ_1p20V_25C
       and 0.05 ns.
     - major
     - Not mended in this change. The case stands in ``signoff/pending`` as a listed miss, measured at
       +33.1% on a line of 20 sections against a second deck.
     - ``tests/test_drivingpoint.py::test_a_receiver_near_the_pin_of_a_resistive_line_against_a_second_simulation``
       (``miss:pi_pin:line_50kohm_tap``).
   * - 47
     - The transition is the table's at Ceff, and Ceff is left out, so a written transition would imply a
       load 1.45 to 1.80 times the one behind the driver delay.
     - major
     - None needed: ``ceff.txt`` withholds the transition with Ceff, and the match with the driver delay.
     - ``tests/test_drive.py``, the table of a point whose Ceff claim stands in the pending list.
   * - 48
     - The order test held the crossing to 0.1% of its time from the current's start, which on inv_2 at
       0.9 ns into ``line_50kohm`` is 0.49% of the 189.5 ps driver delay.
     - minor
     - Successive orders must agree within 0.1% of the driver delay, or of 40 ps for a shorter one, which is
       the reduction's share of the bound of 5% or 2 ps.
     - ``tests/test_drivingpoint.py::test_the_order_test_holds_the_delay_to_its_share_or_to_that_of_the_floor``.
   * - 49
     - An envelope group's table holds the largest delay and the largest transition over its states, which
       can come from different states, so a fit to it matches no state.
     - minor
     - None needed: every state is fitted to its own tables from ``libs/CORNER/states``, and the group takes
       the largest driver delay.
     - ``tests/test_drivingpoint.py::test_an_envelope_group_takes_the_largest_driver_delay_in_both_orders_and_names_a_failed_state``.
   * - 50
     - The equivalent capacitor does not lie below near C on every resistive line: on ``line_10kohm`` it
       was 18.95 fF against a near C of 17.56 fF.
     - minor
     - The README gives, for each of the three lines, the share of the record's points whose equivalent
       capacitor lies below near C (135 of 158 on ``line_50kohm``, 41 of 205 on ``line_10kohm``).
     - The README's section Claims on the written cases.
   * - 51
     - ``receiver_capacitance1`` was looked up at the driver's transition (0.034 ns), where sg13g2_buf_8's
       receiver at the end of ``line_20kohm`` takes 1.34 ns, so its load delay came out -5.39%.
     - major
     - The load delays are found again at each receiver's own modelled slew (-3.36%).
     - The claims step on the record;
       ``tests/test_drivingpoint.py::test_each_receiver_takes_its_capacitances_at_its_own_slew_in_both_orders``.
   * - 52
     - The slew's second half took a pin that carried its loads from the start, so with a slow input it met
       more current and left a short tail: sg13g2_a21oi_2 A1 rising into ``tree_balanced_2`` at 0.9 ns, -5.93%.
     - major
     - The second half's pin continues the first half's from its 50% point.
     - The claims step on the record; ``tests/test_follower.py``:
       ``test_a_pin_that_changes_its_load_at_50_percent_against_the_hand_calculation``.
   * - 53
     - Refusing a negative own capacitance left sg13g2_inv_2 A falling at slow_1p08V_125C without a driver
       delay: -0.29 fF into ``mac8.clknet_0_clk``, whose pin node holds none.
     - minor
     - The current takes it as a gain, C / (C + own).
     - ``tests/test_drivingpoint.py::test_a_pin_node_without_capacitance_takes_a_negative_own_capacitance_and_gives_the_driver_delay``.
