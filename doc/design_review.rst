Design review
=============

The plan was reviewed before any design work began, by review that saw only the
requirements and the plan and reported only faults that it could show with a failing case. The table
below keeps each finding, the fix that the plan now carries, and the test or run that covers it. Where
the part is not built yet, the row of ``signoff/pending`` that holds it is named instead, and the finding
stays open until that part lands with its test.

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
     - Not built. Pending row ``part:pi_model``.
   * - 2
     - The Ceff formula was fed the 20% to 80% slew as its ramp time. sg13g2_buf_8 into 3 mm of Metal2
       gave 59.3 fF against 67.2 fF.
     - critical
     - Tr = slew x derate / (upper - lower slew threshold), for Ceff and every waveform.
     - The characterisation ramps already use this rule (``tests/test_kit.py::test_header_values``,
       ``tests/test_characterise.py::test_deck_of_one_point``). The Ceff part is not built: pending row
       ``part:ceff``.
   * - 3
     - OpenSTA keeps an ``*R_NET`` pi model for a rising output at max only, and its arnoldi and prima
       calculators ignore it.
     - major
     - Read the written ``*R_NET`` back on a rising output at ``-max``; every other comparison uses the
       case's ``*D_NET``.
     - Not built. Pending rows ``part:reduced_spef`` and ``part:opensta_comparison``.
   * - 4
     - ABC cannot map with the six drivers alone, which have no two-input NAND or NOR.
     - major
     - Characterise sg13g2_nand2_1 and sg13g2_nor2_1, and map with a merged library for each corner.
     - Not built. Pending rows ``cell:sg13g2_nand2_1``, ``cell:sg13g2_nor2_1`` and
       ``part:yosys_mapping``.
   * - 5
     - A reduced SPEF without ``*L_UNIT`` stops OpenSTA with a syntax error, so both SPEF faults would
       crash instead of being caught.
     - major
     - Write all four units.
     - Not built. Pending row ``part:reduced_spef``.
   * - 6
     - Balanced trees of 2, 4 and 8 receivers break down at steps 3, 4 and 6 although the model before
       the breakdown is already exact.
     - major
     - At a breakdown at step k, compare the order k-1 model with sparse solves at five frequencies and
       end there as exact if they agree within 1e-9.
     - Not built. Pending row ``part:pvl``.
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
     - Not built. Pending rows ``part:direct_runs`` and ``part:cases``.
   * - 9
     - A ramp at the driver pin missed the far-end figures on resistive nets (buf_8 into 3 mm: load
       delay -13.6%, load slew -26%).
     - critical
     - A Thevenin driver fitted at Ceff drives the reduced net, and the 5% is split into measured shares.
     - Not built. Pending rows ``part:thevenin_driver`` and ``part:load_delay_slew``. The Thevenin
       change gets its own review when it is built.
   * - 10
     - No single linear receiver capacitance passes both delay and slew on short nets (inv_2 into
       100 um into an inv_2).
     - major
     - Model each receiver by ``receiver_capacitance1`` and ``receiver_capacitance2``, per pin and edge.
     - Not built. Pending row ``part:receiver_capacitance``.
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
     - ``reports/characterisation.md`` (points simulated, core-seconds, time per point) and the time
       that ``.ci/run`` prints. The sample of this release is sg13g2_inv_2 and sg13g2_buf_8 at
       typ_1p20V_25C; sg13g2_nor3_1 and the slow and fast corners stand in pending rows
       ``cell:sg13g2_nor3_1``, ``corner:slow_1p08V_125C`` and ``corner:fast_1p32V_m40C``.
