Run times
=========

We record the CPU time of each bench at the typical corner, one simulation on one core
(``/usr/bin/time`` around ``signoff sim -j 1 ... --corner tt --samples 0``), and the wall
time of the whole CI run. These are measured figures on the 8-core development machine,
not limits. A bench whose row sweeps temperature runs once for each temperature in the
figure below.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Runs in CI
     - Notes
   * - modulator
     - 1338 s (22.3 min)
     - 3
     - 352 cycles, about 3.8 s a cycle including a 16 s operating point; slow and fast took
       about 1120 s each
   * - comparator
     - 253 s
     - 33
     - two threshold ramps and a decision run; 30 mismatch samples at tt
   * - dac_select
     - 133 s
     - 3
     - every SEL and SWAP pair, two cycles each
   * - ota1_loop
     - 14.3 s
     - 6
     - two temperatures
   * - ota2_loop
     - 15.0 s
     - 6
     - two temperatures
   * - startup
     - 8.9 s
     - 6
     - two temperatures, fast and slow ramps in one deck
   * - dac_units
     - 3.7 s
     - 30
     - 30 mismatch samples at tt
   * - bias_loops
     - 2.6 s
     - 6
     - two temperatures
   * - rc_trim
     - 1.9 s
     - 6
     - two temperatures
   * - psr
     - 39 s
     - 48
     - two temperatures; each run takes its operating point from a 1 s transient power-up
   * - psr_codes
     - 114 s
     - 48
     - two temperatures, two codes, each with its own power-up

The plan budgets about 1.5 s a cycle for the whole modulator and about 35 minutes for CI
on 8 cores. The modulator takes about 3.8 s a cycle (see the note on its run time), so one
corner takes about 20 minutes and sets the CI's critical path.

The whole CI run (``.ci/run`` on a clean clone with an empty HOME) took 4700 s (78 minutes)
at commit 3915f84, with other simulations sharing the cores for most of
that time. The modulator corners and the 30 comparator samples are its longest parts.
