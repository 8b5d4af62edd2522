# Whole-modulator dead start at fast

## What was seen

In the CI run of d806e62, the first with the buffered VCM pin and the wider comparators, every whole-modulator run at fast stopped at its start check: modulator, agree_sine and the five agree_dc inputs. Each transient started with 0.468 A from VDDA against the 0.1 A limit of the check. tt and slow started live.

## Cause

The operating point search converged to the dead state that device bypass had found once before. CK sat at 0.80 V and CKB at 1.21 V for a clock input at 0 V, so the clock buffer's last inverters conducted from rail to rail, VREFP and VREFN collapsed to 0.58 V and 0.30 V, CM to 0.44 V and the VCM pin to 1.16 V. The same deck without bypass found the live state (9.64 mA, VREFP 1.198 V, CM 0.900 V). The new cells changed the path of the gmin stepping, not the circuit's DC solutions.

## Fix

The whole-modulator testbench (`benches/modulator_bench.inc`, shared by the modulator, long-record and agreement decks) sets CK to 0 and CKB to VDDA as initial conditions, the levels of the live state for a low clock (2.3 uV and 1.8 V at tt). With them the search at fast found the live state with bypass on: 9.64 mA from VDDA, VREFP 1.198 V, CM 0.900 V, the same as without bypass, in scratch copies of the fast deck and in `signoff sim` of modulator and of agree_dc at -0.56 V, both stopped once past the start check. The start check stays.

## At tt, with the NMOS-output VCM buffer

The first `signoff sim` of modulator at tt after the VCM buffer was rebuilt (note on VCM pin supply rejection) stopped at the start check with 0.399 A from VDDA. The search had ended, after dynamic gmin stepping failed and true gmin stepping completed, with the clock and logic buffers at mid-rail for a 0 V input, VREFP and VREFN at 0.52 V and 0.29 V, CM at 0.41 V and the VCM pin at 0.18 V. The same deck without bypass found the live state (7.4 mA), and slow and fast started live with bypass.

The testbench now also sets nodesets on the pin and the tap (0.9 V) and on the buffer's tail, mirror and output-stage gate nodes (1.15, 0.52 and 0.52 V). In operating-point copies of the deck, this found the live state with bypass at tt, slow and fast (7.4, 4.9 and 9.6 mA). Nodesets on the three inner nodes alone, or on VREFP, VREFN, CM and the pin alone, did not. Setting bypass again before a `resume` of a transient begun without it left the load time that of a run without bypass, so the search cannot run without bypass and the transient with it.
