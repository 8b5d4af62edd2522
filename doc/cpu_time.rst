Run times
=========

We record the time of one run of each bench and the wall time of the whole CI run. The
table gives, for the CI run of commit 0879a35, the wall time of each run from the creation of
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
     - 402 to 491 s
     - 15
     - 110.4
     - the whole modulator over 24 + 128 cycles at five DC inputs a corner, and the model
       with the rc, ota, comparator and dac decks of its blocks
   * - modulator
     - 919 to 1042 s
     - 3
     - 48.5
     - 352 cycles, 2.6 to 3.0 s a cycle of wall time in CI
   * - comparator
     - 54 to 106 s
     - 33
     - 42.2
     - successive approximation on all seven comparators
   * - model
     - 165 to 191 s
     - 12, and 12 in the comparator fault
     - 35.2
     - the runs printed 161 to 187 s of CPU (block decks and model loop, ngspice children
       included), against the 90 s aimed at (row model_cpu); the dynamic DAC deck is 65 to
       80 s of it
   * - agree_sine
     - 432 to 465 s
     - 3
     - 22.6
     - as agree_dc, -3 dBFS at fs/256
   * - ota1_loop, ota2_loop
     - 71 to 123 s
     - 12, and 6 in the OTA1 fault
     - 18.8
     - three output levels, four loop operating points each
   * - psr_codes, psr
     - 2 to 43 s
     - 96
     - 16.7
     - one operating point and one ``.ac`` a code from a stored starting point, the input
       driver on the VCM pin
   * - flow
     - 884 s
     - 1
     - 14.7 (on eight threads)
     - the stock OpenROAD flow of coutrim_cal, 5,916 cells; it starts after the runs of
       every locked row before it and shares the cores with the project benches queued
       after it
   * - dac_dynamic, dac_select
     - 88 to 121 s
     - 6
     - 10.3
     - the real outer-DAC path on the drawn core; every SEL and SWAP pair
   * - startup
     - 41 to 66 s
     - 6
     - 5.3
     - both integrators, quantizer, bias block and the VCM pin at its design load
   * - dac_units
     - 4 to 8 s
     - 30, and 30 in the fault
     - 3.0
     - 30 mismatch samples at tt on the drawn core
   * - comparator_cm
     - 23 to 26 s
     - 3
     - 1.2
     - trip points of the seven comparators at both input common modes
   * - vcm_load
     - 18 to 23 s
     - 3
     - 1.0
     - one copy of the bias block and both OTAs, three pin loads in one sweep
   * - logic
     - 49 s
     - 1, and 1 in the fault
     - 0.8
     - Icarus against the model bit for bit, and the reset test
   * - bias_loops, rc_trim, ref_ripple
     - 1 to 4 s
     - 18
     - 0.6
     -

The CI run of commit 0879a35 (``.ci/run`` on a clean clone with an empty HOME and a read-only
copy of shared/ beside it, 22:31 to 23:34 UTC on 21 December 2026, nothing else running)
passed, with SIGNOFF OPEN for coutrim (40 of 45 items; the five open ones are the pending
rows trim_residual, dac_transition, dac_reference_activity, dac_swap_charge and
cal_loss_2pct) and SIGNOFF PASS for dac_core, in 3739 s (62.3 minutes) of wall time.
``/usr/bin/time`` counted 22720 s of user and 298 s of system CPU time (384 CPU-minutes). The
build and the tests took about two minutes, the runs of coutrim.toml 44 minutes (2639 s), its
four planted faults 16.5 minutes (991 s, all four caught) and dac_core.toml about one minute.
This is over the 50 minutes aimed at (pending row ci_wall_time).

- The flow started after every locked row's runs had been started and shared the cores with
  the comparator runs and the other project benches; it took 14.7 minutes (pending row
  flow_time).
- The fault runs share the cores out equally, two for each of the four faults. The
  comparator fault reruns the twelve model runs two at a time, which sets the fault time.
- The CI run of commit 294dd37 before it, whose tree differs only in the pending list and
  documents, gave the same 385 figures and failed on cal_loss_2pct (2.02 dB at tt, mismatch
  sample 3), which was not yet pending. It took 4177 s (69.6 minutes) of wall time and 410
  CPU-minutes, with the flow at 1122 s and most benches slower than in the run of 0879a35.
- The CI run of commit f0ec062 failed on one model run: at slow, mismatch sample 4, the
  chain deck needed true gmin stepping, which the block runner refuses (note on VCM pin
  supply rejection). It took 3711 s of wall time and 382 CPU-minutes.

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
