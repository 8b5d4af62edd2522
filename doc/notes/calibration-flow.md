# Calibration logic through the OpenROAD flow

coutrim_cal goes through the kit's stock OpenROAD flow on sky130hd with `python3 flow/run.py`. The script builds in `build/flow/` (emptied first), reads `flow/config.mk` and `flow/constraint.sdc`, and uses eight cores, because the flow rows come last in a sign-off run, when most simulations have ended. After the flow it times the routed netlist once per corner in OpenSTA, with only that corner's Liberty loaded, the committed SDC and the flow's extracted SPEF. It prints five figures and exits non-zero when the flow fails or any report, count or slack is missing or unreadable.

| figure | source |
|---|---|
| violations | detailed-route DRC entries, antenna nets of the last check, and max slew, capacitance and fanout violators at each corner |
| setup_slow_ns, hold_slow_ns | worst setup and hold slack at the slow corner, recovery and removal included |
| setup_fast_ns, hold_fast_ns | the same at the fast corner |

The DRC count of the report must equal the router's last count in its log, and the antenna report must be empty exactly when the last check found no net. A timing session must end cleanly, print no warning or error, and leave check_setup silent, so an unconstrained endpoint or an unmatched port name fails the run. The parsing is tested on fixed report text in `tests/test_flow_reports.py`, without the flow.

## Constraints

CLK is 20.48 MHz (48.828 ns). Every port delay counts from the CLK port, and clocks are propagated after the tree, so the logic's own insertion delay is timed. A 5% derate (early 0.95, late 1.05) covers cells and nets in the flow's repair and in the final timing.

| port | edge | max (ns) | min (ns) | reason |
|---|---|---|---|---|
| CODE[6:0] | input, falling | 8.0 | 0.0 | the latch pairs change it after the falling edge, and the logic takes it on the rising edge |
| SEL[2:0], SWAP | output, falling | 5.0 | -0.2 | launched on the rising edge, decoded by dac_select and taken by the latch pairs on the falling edge |
| CAL_EN, RST_N | input, rising | 5.0 | 0.0 | quasi-static system inputs; RST_N asserts asynchronously and is released on CLK, so it gets recovery and removal checks |
| Y_CAL[15:0] | output, rising | 10.0 | -0.2 | taken by the system's filter on the rising edge |

Timing CODE against the falling edge gives it half a period either way, so a comparator decision close to the rising edge can never be taken a cycle early. Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs load 10 fF. The SDC sets a 1.5 ns transition limit (the Liberty's default) and a fanout limit of 20.

## Corners

| corner | Liberty | use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, and hold of the flow's repair |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold, and setup of the flow's repair |

VDDD runs from 1.62 to 1.98 V and -20 to 105 C. The kit has ss views at 1.60 V and ff views at 1.95 V at most, so the fast corner is 30 mV short of the top of the supply range. At these voltages the temperature effect is inverted for most cells. Over the 856 timing arcs compared at one table point, the -40 C view is slower than the 100 C one on about two thirds of the ss arcs and faster on about three fifths of the ff arcs, which is why the cold views are used. The rest of the arcs move the other way by up to 30%, so the two corners bound the range for most paths but not for every arc.

Synthesis maps to the typical view. The flow repairs both corners (CORNERS = slow fast) with a hold margin of 0.1 ns. The SPEF comes from OpenRCX with the platform's nominal rules, the same at both corners.

## What the flow needed

- SystemVerilog is read with the slang front end (SYNTH_HDL_FRONTEND = slang), and synthesis runs with `-noabc`.
- Yosys's abc can hang with a long TMPDIR, so the script sets TMPDIR to /tmp.
- ORFS reads the clock period for abc from the SDC by pattern, so the period is written as `set clk_period 48.828`.
- Standalone `sta` (3.1.0) crashed with a segmentation fault in `sta::max_fanout_violation_count` when no fanout report had run in the session. The timing script runs `report_check_types` for slew, capacitance and fanout before reading the counts.
- The first timing sessions read the flow's `6_final.v`, which leaves out the antenna diodes, so the SPEF named pins that did not exist (Warning 1648, ANTENNA_1:DIODE) and the diodes' capacitance was lost. The session now runs in openroad on `6_final.odb`, which holds them.
- The router's last antenna check found a net that global routing had passed, and each repair there reruns detailed routing with its own pin access (over four minutes here). After global routing, `flow/antenna.tcl` therefore repairs antennas again with a 30% ratio margin (POST_GLOBAL_ROUTE_TCL). It found six more nets, but the router's check still found one, so one rerun of detailed routing remains.
- The clock tree's leaf buffer drove 18 registers, which a first fanout limit of 16 reported as a violation. CTS_CLUSTER_SIZE of 12 and a cluster diameter of 20 um did not change the tree at 51 sinks, so the limit was set to 20. The limit is meant for data nets, and that clock net met its slew and capacitance limits at the slow corner.

## Results

The whole calibration (band-pass correlator, error store and correction with sixteen taps) grew to about 10,600 cells after synthesis. Its first run with the correction's mean on the path from CODE missed setup at the slow corner by 0.40 ns: the path ran from CODE through the count of ones, a multiplier of the errors' mean by y and the sum of eps into the first register of the correction. The mean is now registered together with the error that it follows, which gave +0.14 ns, and the mean's product with each of the eight possible y is formed from that register, so that CODE only selects it. The figures below are from the run with the registered mean and before that last change (`python3 flow/run.py` at 23:58 to 00:16 UTC on 21 December 2026, four cores, with other simulations on the machine); the CI run of the submitted commit gives the figures of the final logic in the README.

| item | value |
|---|---|
| cells after synthesis | 10,589 |
| violations | 0 |
| setup_slow_ns | 0.141 |
| hold_slow_ns | 0.473 |
| setup_fast_ns | 12.262 |
| hold_fast_ns | 0.106 |
| run time | 17.7 min wall, 54 min of CPU |

Detailed routing takes most of the time, in two passes that each start with about 4.5 minutes of pin access, and global routing another 7 minutes, most of it its own pin access. A core utilization of 25% in place of 40% did not lower the router's first count of violations (about 2,600). The timing of the two corners takes 15 s. The earlier run on the sequencer alone (214 cells) took 3.3 min, with every slack positive.
