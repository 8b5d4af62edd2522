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

## Every corner, with the compensated sense taps

The CI run of defb621, the first with a 117 fF capacitor across each upper resistor of the reference drivers' sense dividers, stopped every whole-modulator run at the start check: 0.399 A from VDDA at tt, 0.352 A at slow and 0.450 A at fast, in modulator, agree_dc and agree_sine. The capacitors are open at DC, but they change the matrix that the search walks with bypass and the initial conditions. In the dead state at fast VREFP sat at 0.58 V and VREFN at 0.30 V, the reference drivers' source diode PD at 0.91 V instead of 1.52 V, so their twenty source devices conducted hard against the shunt sinks, and PT was at the rail. The same decks with the two capacitors taken out of the netlist started live (7.4, 4.9 and 9.6 mA); nodesets on VREFP, VREFN and the taps alone found the live state at tt and slow but not at fast.

The testbench now also sets nodesets on VREFP (1.2 V), VREFN (0.6 V), the two taps (0.6 and 0.3 V), both drivers' PD (VDD - 0.65 V), PT (VDD - 0.75 V) and NF (0.67 V), the live levels within about 0.15 V at the three corners. With signoff's start-up file, copies of the CI decks stopped after the operating point found the live state at all three corners for the modulator deck and for all eighteen agreement decks (7.41, 4.93 and 9.64 mA, the currents without the capacitors).
