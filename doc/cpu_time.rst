Run times
=========

We record the time of one run of each bench and the wall time of the whole CI run. The
table gives, for the CI run of commit 8e715c3, the wall time of each run from the creation of
its deck to the last file it wrote, which bounds its CPU time from above (single-thread
ngspice, 8 cores, 8 to 10 processes running, the flow on eight threads of its own). Where a
bench was also timed alone or in a small batch, the user CPU seconds are in the notes. CPU
time on this machine grows with the load of the other cores. They are measured figures, not
limits.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall a run in CI
     - Runs in CI
     - Sum in CI (min)
     - Notes
   * - agree_dc
     - 295 to 338 s
     - 15
     - 79.4
     - the whole modulator over 24 + 128 cycles at five DC inputs a corner, and the model
       with the rc, ota, comparator and dac decks of its blocks
   * - modulator
     - 639 to 693 s
     - 3
     - 33.3
     - 352 cycles, 1.8 to 2.0 s a cycle of wall time in CI
   * - comparator
     - 29 to 53 s
     - 33
     - 22.4
     - successive approximation on all seven comparators
   * - model
     - 97 to 124 s
     - 12, and 12 in the comparator fault
     - 22.3
     - the runs printed 95 to 122 s of CPU (block decks and model loop, ngspice children
       included), against the 90 s aimed at (row model_cpu); the dynamic DAC deck is 32 to
       59 s of it, the model's loops 14 to 19 s
   * - agree_sine
     - 296 to 326 s
     - 3
     - 15.4
     - as agree_dc, -3 dBFS at fs/256
   * - flow
     - 642 s
     - 1
     - 10.7 (on eight threads)
     - the stock OpenROAD flow of coutrim_cal, 6,056 cells; it shares the cores with the
       project benches queued after it (alone on eight cores: 437 s)
   * - psr_codes, psr
     - 2 to 46 s
     - 96
     - 11.5
     - one operating point and one ``.ac`` a code from a stored starting point, the input
       driver on the VCM pin
   * - ota1_loop, ota2_loop
     - 25 to 48 s
     - 12, and 6 in the OTA1 fault
     - 7.4
     - three output levels, four loop operating points each
   * - dac_dynamic, dac_select
     - 54 to 101 s
     - 6
     - 7.9
     - the real outer-DAC path on the drawn core; every SEL and SWAP pair
   * - startup
     - 19 to 26 s
     - 6
     - 2.2
     - both integrators, quantizer, bias block and the VCM pin at its design load
   * - dac_units
     - 3 to 5 s
     - 30, and 30 in the fault
     - 1.7
     - 30 mismatch samples at tt on the drawn core
   * - comparator_cm
     - 15 to 19 s
     - 3
     - 0.9
     - trip points of the seven comparators at both input common modes
   * - vcm_load
     - 8 to 15 s
     - 3
     - 0.6
     - one copy of the bias block and both OTAs, three pin loads in one sweep
   * - logic
     - 28 s
     - 1, and 1 in the fault
     - 0.5
     - Icarus against the model bit for bit, and the reset test
   * - cal_loss_case
     - 24 s
     - 1
     - 0.4
     - six trajectories of the stored case on two processes (about 12 s of CPU each)
   * - bias_loops
     - 3 to 5 s
     - 6
     - 0.4
     - fourteen loop copies (seven loops, two cuts each), 100 points a decade
   * - rc_trim, ref_ripple
     - 0.4 to 1 s
     - 12
     - 0.1
     -

The CI run of commit 8e715c3 (``.ci/run`` on a clean clone with an empty HOME and a read-only
copy of shared/ beside it, 05:22 to 06:04 UTC on 22 December 2026, nothing else running)
passed, with SIGNOFF OPEN for coutrim (41 of 46 items; the five open ones are the pending
rows cal_loss_case, dac_transition, dac_reference_activity, dac_swap_charge and
trim_residual) and SIGNOFF PASS for dac_core, in 2510 s (41.8 minutes) of wall time. Its CPU
time was not counted. The runs of coutrim.toml took 29.4 minutes (1765 s), its four planted
faults 11.3 minutes (675 s, all four caught), and the build, tests and dac_core.toml the
rest. This is under the 45 minutes kept for the project and over the 30 minutes that the
specification aims at (pending row ci_wall_time).

- The whole-modulator runs took 1.8 to 2.0 s a cycle of wall time, against 2.6 to 3.0 s in the
  CI run of 0879a35; the model runs 97 to 124 s against 165 to 191 s. The machine carried no
  other load in either run, and the trees differ in the references' sense taps, the
  calibration's estimator, the comparator staircase and the whole-modulator nodesets; the
  cause of the speed-up was not analysed.
- The CI run of commit 476313e before it, whose tree differs in the comparator staircase's
  reading and the pending list, gave the same figures and failed: the comparator fault's
  model run at fast, mismatch sample 1 stopped on a wavering comparator, and cal_loss_2pct
  was met under its pending row. It took 3023 s of wall time. The CI run of defb621 before
  that stopped every whole-modulator run at its start check (note on the whole-modulator
  dead start), in 2214 s.
- The CI run of commit 0879a35 took 3739 s (62.3 minutes) and 384 CPU-minutes, with the flow
  at 884 s.

Earlier runs
------------

The CI run of commit f42bb3b (08:15 to 09:21 UTC on 21 December 2026, nothing else running)
passed, with SIGNOFF OPEN for coutrim, in 3952 s (65.9 minutes) of wall time and 394
CPU-minutes; its flow took 958 s. The CI run of commit d806e62 just before it, which differs
only in the whole-modulator decks' initial state, failed: every whole-modulator run at fast
stopped at its start check with 0.47 A from VDDA (note on the whole-modulator dead start). It
took 3688 s of wall time and 375 CPU-minutes.

The runs of coutrim.toml in the CI run of 122a8cb add up to about 330 minutes of wall time,
an upper bound on their CPU. The agreement runs and the model came first and filled the
eight cores for about 20 minutes, the whole-modulator runs followed, and the flow ran last,
mostly alone. The comparator fault reruns the twelve model runs two at a time.

The CI run of commit fd42d5d (``.ci/run`` on a clean clone with an empty HOME and a read-only
copy of shared/ beside it, 19:20 to 19:40 UTC on 20 December 2026) passed (SIGNOFF OPEN for
coutrim, SIGNOFF PASS for dac_core) in 1169 s (19.5 minutes) of wall time, with the two
2048-cycle whole-modulator runs of ``make long-record`` on two of the eight cores throughout.
The whole-modulator runs ended about 17 minutes in; the fault run and dac_core.toml took
the rest.

The CI run of commit e0c2432, which differs from fd42d5d in the limit of the whole-modulator
deck's start check (0.1 A in place of 10 mA) and in documents, passed in the same way in
1152 s (19.2 minutes) of wall time, 19:53 to 20:13 UTC, again beside the two long-record runs,
and gave the same figures. ``/usr/bin/time`` around ``.ci/run`` counted 6440 s of user and
98 s of system CPU time (109 CPU-minutes). The commits after it change documents only.

The CI run of commit a313ed6, the last of those document changes, passed in the same way
with the same figures in 927 s (15.5 minutes) of wall time, 20:40 to 20:56 UTC, with nothing
else running on the machine; ``/usr/bin/time`` counted 6520 s of user and 99 s of system CPU
time (110 CPU-minutes). Its three whole-modulator runs took 784 to 800 s of wall time each,
2.2 to 2.3 s a cycle, and set the CI wall time.

The CI run of commit df1376b, which moves the whole-modulator start check into one include
shared with the long record and derives two layout coordinates from channel_x (GDS unchanged),
passed in the same way with the same figures in 1037 s (17.3 minutes) of wall time, 21:01 to
21:18 UTC, in a fresh clone with an empty HOME; ``/usr/bin/time`` counted 7288 s of user and
111 s of system CPU time (123 CPU-minutes). The commits after it change documents and the
wording of pending rows only.

The CI run of commit c9721d1 (``.ci/run`` on a clean clone with an empty HOME and a read-only
copy of shared/ beside it) took 2072 s (34.5 minutes) of wall time and 174 CPU-minutes, with
the two 2048-cycle whole-modulator runs of ``make long-record`` on two of the eight cores
throughout. Build and tests took about a minute. All benches but the three whole-modulator
runs had finished after about 26 minutes; those ended at about 31 minutes, and the fault run
and ``signoff/dac_core.toml`` took the rest. It failed on one item only: the pending list
still held the stretch row sndr_cal_stretch, under which nothing fails.

The CI run of commit 946e747, which differs from c9721d1 only in that pending row and in
documents, passed (SIGNOFF OPEN for coutrim, SIGNOFF PASS for dac_core) in 2054 s (34.2
minutes) of wall time and 170 CPU-minutes, again with the two long-record runs on two cores,
and gave the same 31 figures. The commits after it change documents and the wording of
pending rows only.

The CI run of commit b96ea14 (``.ci/run`` on a clean clone with an empty HOME and a read-only
copy of shared/ beside it) failed after 4012 s: the three whole-modulator runs had not
finished after 60 minutes each, and four psr samples at fast, -20 C gave no figure within 30
minutes. Both causes were mended in c9721d1 (see the notes on the modulator's run time and
on the supply-rejection operating point).

The CI run of commit 122a8cb, the first with the model, the agreement benches, the logic
bench and the flow (``.ci/run`` on a clean clone with an empty HOME and a read-only copy of
shared/ beside it, from 00:18 UTC on 21 December 2026), finished the runs of coutrim.toml
after 3272 s (54.5 minutes) and failed them on two items: setup_slow (-0.366 ns, a path from
CODE through the correction's count and mean) and the out_of_reach records of three project
rows, which signoff reads as file names. It was stopped about 62 minutes in, during the
comparator fault's reruns of the model. Its figures are those of the table above.

The CI run of commit 8b67759, which differs from 122a8cb in the logic's path from CODE to
its correction, the flow's eight cores and the removal of those records (``.ci/run`` on a
clean clone with an empty HOME and a read-only copy of shared/ beside it, from 01:19 UTC on
21 December 2026), finished the runs of coutrim.toml after 2999 s (50.0 minutes) with the
verdict OPEN for that part: 37 of 41 items passed and the four that failed are the pending
rows trim_residual, dac_transition, dac_reference_activity and dac_swap_charge. Its 370
figures equal those of 122a8cb but for the four slacks of the flow, which now pass (3.958,
0.511, 13.117 and 0.120 ns). The flow took 1302 s in it, with 11,155 cells after synthesis.
The whole run passed (SIGNOFF OPEN for coutrim with the three planted faults caught in
1127 s, SIGNOFF PASS for dac_core) in 4237 s (70.6 minutes) of wall time, 01:19 to 02:30 UTC,
with nothing else running; ``/usr/bin/time`` counted 24551 s of user and 358 s of system CPU
time (415 CPU-minutes), over the 60 minutes aimed at (pending row ci_wall_time). The commits
after it change documents, pending rows and one comment of the RTL.
