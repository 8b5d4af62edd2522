Run times
=========

We record the time of one run of each bench and the wall time of the whole CI run. The
table gives, for the CI run of commit 122a8cb, the wall time of each run from the creation of
its deck to the last file it wrote, which bounds its CPU time from above (single-thread
ngspice, 8 cores, 8 to 10 processes running). Where a bench was also timed alone or in a
small batch, the user CPU seconds of ``/usr/bin/time`` around ``signoff sim`` are in the
notes. CPU time on this machine grows with the load of the other cores. They are measured
figures, not limits.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall a run in CI
     - Runs in CI
     - Sum in CI (min)
     - Notes
   * - agree_dc
     - 419 to 486 s
     - 15
     - 112.4
     - the whole modulator over 24 + 128 cycles at five DC inputs a corner, and the model
       with the rc, ota, comparator and dac decks of its blocks (about 45 s of the run)
   * - modulator
     - 870 to 931 s
     - 3
     - 44.9
     - 352 cycles, about 2.5 s a cycle of wall time in CI (2.2 s a cycle of CPU timed in a
       small batch)
   * - model
     - 167 to 198 s
     - 12, and 12 in the comparator fault
     - 36.4
     - the block decks printed 128 to 162 s of CPU and the model's loops 31 to 36 s
       (``block_cpu_s``, ``model_cpu_s``, ngspice children included): 162 to 193 s in all,
       against the 3 CPU-minutes aimed at; the slow corner's four runs took 183 to 193 s
   * - comparator
     - 38 to 62 s
     - 33
     - 27.4
     - successive approximation on all seven comparators
   * - flow
     - 1525 s
     - 1
     - 25.4 (on four cores)
     - the stock OpenROAD flow of coutrim_cal, about 10,600 cells; detailed routing takes
       most of it. The flow rows come last in a run, so the script now takes all eight
       cores.
   * - agree_sine
     - 473 to 512 s
     - 3
     - 24.6
     - as agree_dc, -3 dBFS at fs/256
   * - psr_codes, psr
     - 3 to 36 s
     - 96
     - 14.6
     - one operating point and one ``.ac`` a code from a stored starting point
   * - ota1_loop, ota2_loop
     - 65 to 97 s
     - 12
     - 15.4
     - three output levels, four loop operating points each
   * - dac_dynamic, dac_select
     - 69 to 99 s
     - 6
     - 8.1
     - the real outer-DAC path on the drawn core; every SEL and SWAP pair
   * - startup
     - 38 to 63 s
     - 6
     - 4.7
     - both integrators, quantizer and bias block, fast and slow ramps
   * - dac_units
     - 4 to 7 s
     - 30, and 30 in the fault
     - 2.8
     - 30 mismatch samples at tt on the drawn core
   * - logic
     - 20 s
     - 1, and 1 in the fault
     - 0.3
     - Icarus against the model bit for bit, and the reset test
   * - bias_loops, rc_trim, ref_ripple
     - 1 to 2 s
     - 18
     - 0.5
     -

The runs of coutrim.toml in the CI run of 122a8cb add up to about 330 minutes of wall time,
an upper bound on their CPU. The agreement runs and the model came first and filled the
eight cores for about 20 minutes, the whole-modulator runs followed, and the flow ran last,
mostly alone. The comparator fault reruns the twelve model runs two at a time.

CI wall time
------------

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
