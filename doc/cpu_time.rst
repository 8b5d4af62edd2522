Run times
=========

We record the CPU time of one run of each bench and the wall time of the whole CI run. The
per-run figures are user CPU seconds of single-thread ngspice runs (``/usr/bin/time`` around
ngspice or ``signoff sim -j 1``) measured while the benches were developed, on the 8-core
development machine with other simulations running beside them (load average 4 to 15), so
they read high by up to a third against a quiet machine. They are measured figures, not
limits.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Runs in CI
     - CPU in CI (min)
     - Notes
   * - modulator
     - 1028 s
     - 3
     - 51
     - 352 cycles at tt, about 2.9 s a cycle (first cut: 1338 s, 3.8 s a cycle)
   * - psr_codes
     - 56 to 243 s
     - 48
     - about 110
     - one transient power-up a code, both gains from one ``.ac``; tt, -20 C took over 300 s
   * - psr
     - 80 s to over 15 min
     - 48
     - over 100
     - one transient power-up; most samples finish in 1 to 4 minutes, some at fast, -20 C
       take over 15
   * - dac_dynamic
     - 94 to 115 s
     - 3
     - 5.5
     - 23 periods of the real outer-DAC path (first version: 893 to 1179 s)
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
   * - dac_select
     - 133 s
     - 3
     - 7
     - every SEL and SWAP pair, two cycles each (first cut, unchanged)
   * - dac_units
     - 3.7 s
     - 30
     - 2
     - 30 mismatch samples at tt
   * - ref_ripple
     - about 2 s
     - 6
     - 0.2
     - references' supply gain at 300 kHz
   * - bias_loops
     - about 1 s
     - 6
     - 0.1
     -
   * - rc_trim
     - about 2 s
     - 6
     - 0.2
     -
   * - dac_core.toml
     - 95 s wall
     - 1
     - about 3
     - DRC, LVS, extraction with wire resistance, unit currents at three corners, two faults

These add up to about 270 CPU-minutes, which on 8 cores is about 34 minutes if the
schedule packed the cores; psr_codes alone is 40% of it.

CI wall time
------------

The CI run of commit b96ea14 (``.ci/run`` on a clean clone with an empty HOME and a read-only
copy of shared/ beside it) started at 11:31 UTC and had not finished when the working session
ended, so the CI wall time of the submitted commit is not known. What it showed by 11:57:

- build and tests took under a minute, and the sign-off of ``signoff/coutrim.toml`` began at once;
- the three whole-modulator runs had used 21 CPU-minutes each and were still running (the same
  deck took 17 CPU-minutes at tt on a less loaded machine);
- 44 of the 48 psr runs had finished; three samples at fast, -20 C were past 15 CPU-minutes each
  in their power-up, which the looser power-up tolerances did not shorten;
- psr_codes, the comparator samples and the faults had not started.

The run before it, on the commit without the looser power-up tolerances, was stopped after 26
minutes, when four psr samples at tt, -20 C had spent 20 CPU-minutes each in their power-up.
The first cut's CI took 4700 s. With psr and psr_codes as they are, this design's CI is
expected to take longer than the 45-minute target.

What the next part adds
-----------------------

The model (sndr_cal at four seeds and three corners, cal_loss_2pct, and the reruns of the
comparator fault) must stay within 3 CPU-minutes a run, about 75 CPU-minutes in all. The
agreement rows add 18 whole-modulator runs of about 160 cycles, about 140 CPU-minutes at
today's 2.9 s a cycle, and the flow a few minutes. That is about 490 CPU-minutes against
about 360 that fit into 45 minutes on 8 cores, so psr_codes and the whole-modulator
transient have to get cheaper first.
