Run times
=========

We record the time of one run of each bench and the wall time of the whole CI run. The
table gives, for the CI run of commit fd42d5d, the wall time of each run from the creation of
its deck to the last file it wrote, which bounds its CPU time from above (single-thread
ngspice, 8 cores, 8 to 10 processes running). Where a bench was also timed alone or in a
small batch, the user CPU seconds of ``/usr/bin/time`` around ``signoff sim`` are in the
notes. CPU time on this machine grows with the load of the other cores: the same dac_select
run took 133 s earlier in the work and 437 s beside four other runs. They are measured
figures, not limits.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall a run in CI
     - Runs in CI
     - Sum in CI (min)
     - Notes
   * - modulator
     - 998 to 1018 s
     - 3
     - 50.4
     - 352 cycles, 2.8 to 2.9 s a cycle of wall time in CI; with ``/usr/bin/time``, three
       runs side by side with up to three other simulations took 769 to 774 s of CPU, 2.2 s a
       cycle (device bypass and a 0.1 fC charge tolerance; before them 1376 to 1601 s, 3.9
       to 4.5 s a cycle)
   * - comparator
     - 40 to 65 s
     - 33
     - 29.2
     - successive approximation on all seven comparators (first cut: 253 s)
   * - ota1_loop
     - 66 to 138 s
     - 6
     - 10.4
     - three output levels, four loop operating points each
   * - psr_codes
     - 5 to 42 s
     - 48
     - 9.3
     - one operating point and one ``.ac`` a code from a stored starting point
   * - psr
     - 4 to 41 s
     - 48
     - 7.7
     - as psr_codes, one code (before the stored starting point: 80 s to over 30 minutes a
       run in a transient power-up)
   * - ota2_loop
     - 58 to 83 s
     - 6
     - 7.2
     - as ota1_loop
   * - dac_dynamic
     - 91 to 105 s
     - 3
     - 5.0
     - 23 periods of the real outer-DAC path on the drawn core
   * - startup
     - 36 to 63 s
     - 6
     - 4.6
     - both integrators, quantizer and bias block, fast and slow ramps
   * - dac_select
     - 74 to 80 s
     - 3
     - 3.8
     - every SEL and SWAP pair, two cycles each; 76 and 78 s of CPU at tt and slow beside
       four other runs, with KLU, the node shunt, bypass and a 1 ns step cap (before: 133 to
       437 s)
   * - dac_units
     - 4 to 10 s
     - 30, and 30 in the fault
     - 2.7
     - 30 mismatch samples at tt on the drawn core
   * - ref_ripple, bias_loops, rc_trim
     - 1 to 3 s
     - 18
     - 0.5
     -
   * - dac_core.toml
     - 97 s wall in all
     - 1
     - about 2
     - DRC, LVS, extraction with wire resistance, unit currents at three corners, two faults

The runs of coutrim.toml add up to 131 minutes of wall time, an upper bound on their CPU. The
three whole-modulator runs, about 17 minutes each in CI, still set the shortest possible CI
wall time, and ota1_loop and dac_dynamic are the other benches over a minute a run. KLU was
tried in ota1_loop (fast, -20 C) and failed it: KLU cannot hold the deck's ``.nodeset`` on nodes
without a diagonal entry, and without the nodesets the loop's operating point was lost and the
bench stopped with its loop gain never crossing 0 dB, so ota1_loop keeps the default solver.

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

What the next part adds
-----------------------

The model (sndr_cal at four seeds and three corners, cal_loss_2pct, and the reruns of the
comparator fault) must stay within 3 CPU-minutes a run, about 75 CPU-minutes in all. The
agreement rows add 18 whole-modulator runs of about 160 cycles, about 110 to 140
CPU-minutes at today's 2.2 to 2.9 s a cycle, and the flow a few minutes. With today's 131
minutes that is about 320 to 350 CPU-minutes against about 360 that fit into 45 minutes on 8
cores, so the budget holds only if the runs pack well; a shorter warm-up of the agreement
runs or a cheaper whole-modulator transient is the first place to look.
