Design review
=============

The plan was reviewed before circuit work by reading and by small numerical models of
the loop, and a second reading of the plan and the specification followed. Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row marked pending names the part that will cover it; that part is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One DAC unit drives 0.6 V differential, a quantizer unit is 0.1 V. Sized without that
       factor the loop gains come out six times too large and the NTF has a pole near z = -7.24.
     - serious
     - The factor 6 is in k1 and kd, Rz/Ru2 = c0/6, and the ladder spans VREFP - VREFN.
     - ``tests/test_loop.py`` rebuilds the NTF from the chosen R and C values and shows the
       pole without the factor; rows convert_tt and convert.
   * - R2
     - Correcting the output with the unit errors alone leaves (1 - G) eps, only 17 dB down
       at 320 kHz.
     - serious
     - Y_CAL = y + g * eps, through the outer-DAC-to-code response.
     - The correction in coutrim_cal and its twin; bench model (row cal_loss_2pct);
       ``tests/test_model.py`` (exact errors within 0.5 dB, g doubled or negated fails).
   * - R3
     - Averaging from a reset value of zero, and too few frames, leave too much unit error.
     - serious
     - A valid bit loads the first estimate, later ones are averaged, and the model
       calibrates for eight frames.
     - Bench model, eight frames at four seeds a corner (rows sndr_cal, cal_loss_2pct); bench
       logic, reset followed by two frames (row logic_bench).
   * - R4
     - The short-record SNDR moved 16 dB with the input's start phase.
     - moderate
     - The modulator bench starts the sine at phase 0 at t = 0 with the integrators reset,
       and the post script also reports the ideal loop's figure for the same record.
     - ``tests/test_measure.py`` (ideal loop record) and ``tests/test_modulator_post.py``;
       bench modulator.
   * - R5
     - The logic sampling CODE on the edge that changes it scales each estimate.
     - serious
     - CODE comes from the latch pairs, which change on the falling edge, and the logic
       takes it on the rising edge.
     - The whole-modulator run, where the co-simulated logic reads CODE from the latch
       pairs (row swap_path); the flow's constraint of CODE against the falling edge
       (rows setup_slow to hold_fast).
   * - R6
     - An overloaded loop writes an estimate of zero.
     - serious
     - A set with four cycles at full scale is discarded.
     - Bench logic, an over-range segment inside a set (row logic_bench);
       ``tests/test_calibration.py``.
   * - R7
     - With SEL = 0 the swap bit was undefined.
     - serious
     - SWAP is held at 0 while SEL is 0, and dac_select parks the spare when SEL is 0.
     - Bench dac_select drives every SEL and SWAP pair (row select_decode);
       ``tests/test_sequencer.py`` checks the RTL against the sequencer model.
   * - R8
     - A one-time RC trim cannot hold over temperature.
     - moderate
     - A 4-bit bank, the code recomputed from the kit's R and C at each corner and
       temperature. The binary bank's largest step is 5.3%, above the planned 4.5%, and
       the worst residual is 2.74% at slow, -20 C, so the model must take the measured
       residual plus drift rather than 4%.
     - Bench rc_trim at tt, slow and fast, each at -20 C and 105 C (row trim_residual);
       bench model, whose R and C take the code chosen 30 C nearer to 27 C.
   * - R9
     - A sinc3 of 32 needs 94 input samples, so a record without warm-up fits filter
       outputs that reach before it.
     - serious
     - 96 warm-up cycles and 256 record cycles; the measurement refuses a fit whose window
       starts before the record.
     - ``tests/test_measure.py``; bench modulator.
   * - R10
     - The CI time did not close at 30 minutes.
     - moderate
     - The budget counts 240 CPU-minutes, about 35 minutes on 8 cores.
     - The CPU time of each bench and the CI wall time are recorded in ``doc/cpu_time.rst``.
   * - R11
     - The planned comparator fault could catch nothing.
     - moderate
     - The fault goes in the +0.2 V comparator.
     - The fault entry on row sndr_cal: the model's quantizer bench takes its comparator
       wiring from the quantizer's netlist, and the fault drops the calibrated SNDR to
       63.9 dB at fast (signoff sim of the patched tree, no mismatch).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - No transistor bench exercised SEL and SWAP, so a swap applied a cycle late would pass
       every row while calibration corrects nothing.
     - serious
     - SWAP launched at rising edge n acts at falling edge n, with the decision of edge n,
       which the logic reads as CODE at edge n + 1. The modulator bench runs with the
       sequencer at unit 1 and checks every cycle's select, swap, parked unit and spare data
       against the sequencer model.
     - Row swap_path at every corner; ``tests/test_modulator_post.py`` plants a late swap.
   * - C2
     - The model has linear integrators, so OTA1 distortion that costs 6 dB would pass
       every row.
     - serious
     - The model takes OTA1's nonlinearity from a block bench at each corner.
     - Pending: the model.
   * - C3
     - A bias loop that never starts has settled at once, so the start-up row passes a dead
       chip.
     - serious
     - The start-up bench ramps from a discharged state, fast and slow, and also reports
       the deviation of each final current and reference from its design value.
     - Bench startup (rows startup and startup_final).
   * - C4
     - Supply rejection at four units high and three low hides reference ripple that a DC
       input near full scale sees.
     - moderate
     - Project rows at six high and one low, and one high and six low, with the same 50 dB.
     - Bench psr_codes (rows psr_six_high, psr_one_high). The case holds: both rows read
       26.2 dB at slow, 105 C against 50, and stay pending until the VREFP buffer is fixed.
   * - C5
     - Pausing calibration and resuming replaced the averaged errors with one noisy
       estimate.
     - moderate
     - Valid bits and frame counts clear only at reset; CAL_EN rising resumes averaging.
     - Pending: the correlator and its pause-and-resume logic-bench case.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The short-record figure reads the ideal loop at 78.5 dB while a long FFT gives 72 to
       74 dB, and it scatters by about 2 dB between start phases, so it cannot rank causes of
       a few dB.
     - serious
     - NTF poles moved to 0.5 at plus and minus 1.3 rad (out-of-band gain 2.64) by retuning
       R2 to 34.79 kOhm and Rz to 35.99 kOhm. The model's long record reads 77.68 dB at
       nominal RC and 76.65 dB at RC plus 4.6%.
     - ``tests/test_long_record.py``; ``make long-record`` for the transistors: 2048 cycles
       on the drawn core give 72.48 dB at tt and 75.21 dB at slow with the default
       tolerances, and 73.11 and 72.38 dB with the present deck's bypass and charge
       tolerance, against 76.81 dB for the ideal loop on the same record, whose own figure
       scatters by 1.3 to 1.8 dB (standard deviation) under perturbations of a few ppm.
   * - F2
     - The slow corner lost about 7 dB that no linear loop error explains.
     - serious
     - The dynamic DAC bench found the cause in three parts: VREFP - VREFN follows the
       switching activity, a unit's fall lags its rise by about 77 ps, and a park or return
       injects charge. The reference drivers were redesigned (activity 1291 to 2122 ppm down
       to 566 to 591 ppm), and the unit ends of the drawn core were spaced to take charge
       out of a park (3424 to 3075 ppm at slow); the rest is open. The whole modulator now
       reads 79.73 dB at tt, 79.62 dB at slow and 79.66 dB at fast on the drawn core (CI run
       of fd42d5d).
     - Bench dac_dynamic (rows dac_transition, dac_reference_activity, dac_swap_charge, each
       pending with its attempts).
   * - F3
     - The reference drivers could not reach 50 dB of supply rejection by sizing, and the
       switch gates took their drive from VDDA.
     - serious
     - Both drivers alike, each sensing its own output through a 2:1 divider, with a pull-up
       biased from a current that does not follow VDDA; every DAC pfet well on VREFP and the
       VREFN and steering switches lvt and wide (80 Ohm, 0.05% of the unit).
     - Benches psr, psr_codes (rows psr, psr_six_high, psr_one_high) and ref_ripple (row
       reference_ripple).
   * - F4
     - Supply-rejection runs at fast, -20 C gave no value, and the start-up bench had only
       the bias block.
     - serious
     - The supply-rejection benches' DC paths act on the differential mode alone, so their
       second, starved operating point is gone, and Newton starts from the loop filter's
       typical operating point; every one of the 96 runs gives a figure without a power-up.
       The start-up bench holds both integrators, the quantizer, the tap CM, the buffered
       VCM pin at its design load and a slowly rising input, and checks each integrator's common mode and each OTA's
       current. A dead OTA and a stuck input common mode both fail it.
     - Benches psr, psr_codes, startup (rows psr, psr_six_high, psr_one_high, startup,
       startup_final).
   * - F5
     - The trim residual row read a code chosen at each temperature.
     - moderate
     - The row holds the code chosen at 27 C and reads it at -20 C and 105 C, with the
       switches in the reference. It misses (6.94% at fast, 105 C) because res_high_po
       drifts 4.5% over that span.
     - Bench rc_trim (row trim_residual, pending).
   * - F6
     - The OTA loop benches loaded OTA1 with bare resistors and read the margin only at the
       common-mode operating point.
     - moderate
     - OTA1 sees dac_core with held latch levels and the summing-node wire, OTA2 the inner
       DAC and the evaluating quantizer, and the margin is read at 0 and plus and minus 0.6 V
       differential output. OTA1 at fast reads 57.7 degrees worst.
     - Benches ota1_loop, ota2_loop (rows pm_ota1, pm_cmfb1, pm_ota2, pm_cmfb2).
   * - F7
     - No bench measured a DAC transition, and the offset row covered the centre comparator
       only.
     - moderate
     - The dynamic DAC bench, and offset and decision time for all seven comparators.
     - Benches dac_dynamic and comparator (rows comparator_offset_1 to _7,
       comparator_decision).
   * - F8
     - The whole-modulator transient took 3.8 s a cycle.
     - moderate
     - trtol back at 7 for the XSPICE devices and no step cap. The run had since become
       several times slower: once a unit was under calibration, the floating inner nodes of
       the select logic's transistor stacks took Newton about 27 iterations a time point. A
       1 TOhm shunt on every node brings that to about 5 (3.9 to 4.5 s a cycle of CPU on a
       shared machine). Device bypass with a 0.1 fC charge tolerance then took 40% off the
       transient, with the first integrator's output within 0.4 mV of a run at reltol = 1e-4;
       the deck checks that its operating point is live, since bypass once let it converge
       falsely. A run takes about 2.2 s a cycle, against 1.5 s. The comparator bench went from
       253 s to about 53 s a run and psr_codes from minutes to seconds.
     - ``doc/cpu_time.rst``; ``signoff/pending`` (row modulator_speed).
   * - F9
     - A resonator for the NTF zeros costs the DC channel its infinite gain.
     - moderate
     - No resonator; the poles moved instead (F1).
     - ``tests/test_long_record.py``.
   * - F10
     - A README figure did not reproduce.
     - minor
     - Every figure in the README names the run that made it.
     - The README's results table.

Review of the model and the calibration
---------------------------------------

The model with every block's own figures was run at tt, slow and fast with four mismatch
seeds each before the calibration logic was settled. These findings changed the logic; the
note on the calibration constants gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - g and the estimate's scale taken from the ideal loop differ from the loop with OTAs of
       their real bandwidth (g of 0, 0.485, 0.867 against 0, 0.317, 0.953), so every estimate
       and the correction miss by 4% to 10%, and the 2% case lost up to 2.8 dB.
     - serious
     - g and the scale come from the model's loop with the OTAs at their tt figures.
     - ``tests/test_calibration.py`` (the RTL's constants equal the computed ones); bench
       model (row cal_loss_2pct).
   * - M2
     - Errors measured against a spare that is itself off (4.1% in one 2% draw) change the
       correction's gain, and the product with the uncorrected mismatch lost 3 dB.
     - serious
     - The correction takes the seven errors less their mean, so the spare's error stays a
       gain error of the channel.
     - Bench model (rows sndr_cal, cal_loss_2pct); bench logic bit for bit.
   * - M3
     - Ten taps of the real loop's g leave -38.5 dB of it in the band, which cost 1 dB with a
       2% draw whose uncalibrated SNDR was 44 dB.
     - moderate
     - Sixteen taps.
     - Bench model (row cal_loss_2pct).
   * - M4
     - The plan's band-pass from 450 kHz lets a 300 kHz tone into the estimate (2.3% spread
       with first-order sections).
     - moderate
     - Two second-order sections, 600 kHz to 1.5 MHz.
     - Bench logic, a tone near the band edge; the calibration arithmetic note.

Review of the release
---------------------

The release was read as a whole, every leaf netlist, the levels above, the benches and the
model, with operating points and short benches on the schematic cells and a 205-cycle
whole-modulator run at slow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - VCM is a bare 49 kOhm divider tap that is also both integrators' CMFB reference. An
       input driver drawing 1 uA moves OTA2's output common mode 50 mV from the ladder's,
       and comparators 1 and 7, whose 0.6 V pair sits on a starved tail, then trip 16 mV
       and -38 mV off at slow with no mismatch.
     - serious
     - The VCM pin is driven by a two-stage follower (vcm_buffer, 20.5 uA) of the tap CM,
       the midpoint of VREFP and VREFN in bias_divider, which has the ladder's ratio between
       the same rails and carries no load but the buffer's and both CMFB inputs' gates.
       Every comparator has wider pairs (W = 24 um) and longer, wider tails (W = 64 um,
       L = 4 um), so the tail of the 0.6 V pair keeps 25 mV above VDSAT at slow with OTA2 at
       plus or minus 0.9 V.
     - Rows comparator_common_mode, vcm_load_trip and vcm_load_headroom at every corner; the
       buffer's loop at its 50 pF design load in pm_bias, and the pin at its design load in
       startup.
   * - G2
     - No schematic shows its circuit: every xschem cell is a grid of devices joined only by
       net labels.
     - serious
     - Each cell is redrawn with wires for the signal path, halves mirrored and supplies at
       top and bottom, and netgen compares the old and new netlists. Not done yet.
     - The redraw of ota1, ota2 and the comparator before they are drawn (architecture,
       "Next step 1: blocks drawn"), then the other cells.
   * - G3
     - The specification's second planted fault in a circuit is missing.
     - moderate
     - OTA1's Miller capacitors tied to the first-stage outputs, which shorts the nulling
       resistors (``tests/faults/ota1_rz_short.patch``).
     - The fault entry of ``signoff/coutrim.toml``, which must fail pm_ota1 (36.4 to 50.3
       degrees at -20 C in scratch runs of the OTA1 loop deck).
   * - G4
     - Recovery from an over-range input is shown nowhere, and the model's unbounded
       integrators did not recover from a 40-cycle burst.
     - serious
     - Not done yet. The whole-modulator bench is to append a burst of 1.3 times full scale
       for 40 cycles and count the cycles to recovery, with an integrator reset if the
       transistors do not recover.
     - A recovery row at every corner (architecture, "Next step 3: trim, overload,
       datasheet").
   * - G5
     - OTA1's loop margin is 57.8 degrees at fast against 55, with the drawn cell's
       capacitance still to come.
     - moderate
     - The nulling resistor from 2.1 to 3.5 kOhm (L = 14 um), which brings the Miller zero
       to the crossing at ff: 67.9 degrees at worst on the schematic. Project row
       pm_ota1_margin at 60 degrees.
     - Bench ota1_loop, rows pm_ota1 and pm_ota1_margin at every corner and temperature
       end; on the extracted cell once OTA1 is drawn.
   * - G6
     - With the input driver on the VCM pin, psr read 45.4 dB, because the buffer's PMOS
       output passed VDDA to the pin.
     - serious
     - An NMOS output stage on VSSA (pin at -56.7 dB of VDDA).
     - psr and psr_codes, driver on the pin.
   * - G7
     - The reference drivers' loops read 43.8 degrees when cut with both sides loaded; the
       sense tap's 100 kOhm and the gate made a pole.
     - serious
     - 117 fF across each upper divider resistor.
     - pm_bias by double injection.
   * - G8
     - At 2% mismatch one sample's calibrated loop lost up to 2.98 dB: estimator bias, errors the
       correction cannot reach, a favourable reference.
     - moderate
     - The estimator correlates the corrected word (2.29 dB at worst).
     - cal_loss_case, pending.

Review of the next step's plan
------------------------------

The plan's new parts (start-up calibration, finer trim, overload, drawn blocks and their
rows, CPU budget) were checked with small models of the ideal loop before any of them was
built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The single-pass start-up estimate keeps a bias from the units that toggle at the
       input's level (up to 510 ppm at 1% and 3,060 ppm at 2%), which more cycles do not
       remove.
     - serious
     - A second pass weights each code by the first-pass errors, and the start-up loads its
       errors with a weight of two frames. Not built yet.
     - Model rows of the start-up error at 1% and 2% at every corner and DC level
       (architecture, "Next step 2").
   * - H2
     - A 1 mV tone at the block rate or a slow ramp during start-up corrupts every estimate
       unseen (up to -35,500 ppm).
     - serious
     - Block order from the LFSR, sums in two interleaved halves, and a unit whose halves
       disagree is left not valid. Not built yet.
     - Model and logic-bench cases with the tone and the ramp (architecture, "Next step 2").
   * - H3
     - The CI budget of 45 minutes did not add up: about 300 CPU-minutes of benches and then
       the flow alone for 22 minutes.
     - serious
     - The calibration logic from 11,155 to 5,916 cells with the same outputs, so the flow
       runs beside the project benches on eight threads instead of alone at the end; the
       model's cycle loop and block decks shortened. Both fall short: the flow took
       16 minutes in CI, and a model run 149 to 190 s of CPU against 90 s, which the
       comparator fault reruns twelve times on two cores. The CI run of f42bb3b took
       65.9 minutes against 50 (rows model_cpu, flow_time and ci_wall_time pending).
     - The timed fresh-clone CI run in ``doc/cpu_time.rst``.
   * - H4
     - Five trim bits leave 3.6% at fast, 105 C with the code chosen 30 C nearer, against 3%.
     - moderate
     - Six trim bits (largest step 1.4%). Not built yet.
     - Bench rc_trim with the update rule at every corner and both temperature ends, and the
       crossed corner at ss with low R and C (architecture, "Next step 3").
   * - H5
     - A systematic offset row of a drawn OTA cannot fail, because extraction is capacitance
       only and LVS forces equal devices.
     - moderate
     - Each OTA's own row is the gain from VDDA to the differential output at 300 kHz of the
       extracted cell in its integrator, limited between the schematic's figure and that
       of a planted one-sided 20 fF at a Miller node.
     - That row and its layout fault in each OTA's own configuration, once the OTAs are
       drawn (architecture, "Next step 1: blocks drawn").
