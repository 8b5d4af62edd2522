Run times
=========

We record the CPU time of one run of each bench and the wall time of the whole CI run. The
per-run figures are user CPU seconds of single-thread ngspice runs (``/usr/bin/time`` around
``signoff sim``, or the mean over a ``signoff sim -j 3`` batch) on the 8-core machine with
other simulations running beside them. CPU time on this machine grows with the load of the
other cores: the same dac_select run took 133 s earlier in the work and 437 s beside four
other runs. They are measured figures, not limits.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Runs in CI
     - CPU in CI (min)
     - Notes
   * - modulator
     - 1376 to 1601 s
     - 3
     - about 75
     - 352 cycles, 3.9 to 4.5 s a cycle (tt 1454 s, slow 1601 s, fast 1376 s); before the
       node shunt the runs did not finish in 60 minutes
   * - psr
     - about 9 s
     - 48
     - about 7
     - plain operating point from a stored starting point, one ``.ac`` for both gains
       (before: 80 s to over 30 minutes a run in a transient power-up)
   * - psr_codes
     - about 9 s
     - 48
     - about 7
     - as psr, one operating point a code (96 runs of psr and psr_codes: 14 CPU-minutes)
   * - dac_select
     - 133 to 437 s
     - 3
     - 7 to 22
     - every SEL and SWAP pair, two cycles each
   * - dac_dynamic
     - 94 to 250 s
     - 3
     - 5 to 13
     - 23 periods of the real outer-DAC path on the drawn core
   * - comparator
     - about 53 s
     - 33
     - about 29
     - successive approximation on all seven comparators (first cut: 253 s)
   * - ota1_loop
     - 70 to 100 s
     - 6
     - about 9
     - three output levels, four loop operating points each
   * - ota2_loop
     - 90 to 105 s
     - 6
     - about 10
     - as ota1_loop
   * - startup
     - 60 to 75 s
     - 6
     - about 7
     - both integrators, quantizer and bias block, fast and slow ramps
   * - dac_units
     - 6 s
     - 30, and 30 in the fault
     - 6
     - 30 mismatch samples at tt on the drawn core
   * - ref_ripple, bias_loops, rc_trim
     - 1 to 2 s
     - 18
     - under 1
     -
   * - dac_core.toml
     - 95 s wall
     - 1
     - about 3
     - DRC, LVS, extraction with wire resistance, unit currents at three corners, two faults

These add up to about 170 to 190 CPU-minutes. The three whole-modulator runs, about 25
minutes each, set the shortest possible CI wall time.

CI wall time
------------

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
minutes. Both causes are mended in this commit (see the notes on the modulator's run time and
on the supply-rejection operating point).

What the next part adds
-----------------------

The model (sndr_cal at four seeds and three corners, cal_loss_2pct, and the reruns of the
comparator fault) must stay within 3 CPU-minutes a run, about 75 CPU-minutes in all. The
agreement rows add 18 whole-modulator runs of about 160 cycles, about 200 CPU-minutes at
today's 4 s a cycle, and the flow a few minutes. That is about 460 CPU-minutes against about
360 that fit into 45 minutes on 8 cores, so the whole-modulator transient has to get cheaper
first, or the agreement runs shorter.
