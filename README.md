# satreg

satreg is a 0.6 V series regulator for the logic supply of a passive UHF RFID tag, built as hard IP on IHP SG13G2. The load current (0.1 to 5 uA) comes from VDDL, the single-stage multiplier output, through an sg13_hv NMOS source follower. The reference, the current generator and the error amplifier run from VDDH, the two-stage multiplier output, on about 42 nA. There is no trim and no logic. The output keeps the negative temperature coefficient of a junction on purpose, so that subthreshold logic keeps its speed over temperature.

The design follows "Ultra-Low-Power Series Voltage Regulator for Passive Microwave RFID Transponders" (G. De Vita and G. Iannaccone, University of Pisa), Sections 2 and 3, on SG13G2 devices.

```
 VDDH ─┬────────────────┬─────────────────┬────────────────────┬──────────────┐
       │                │                 │                    │              │
  ┌────┴─────┐   ┌──────┴───────┐   ┌─────┴─────┐  vref  ┌─────┴──────┐ ┌─────┴──────┐
  │ startup  │──▶│ bias         │──▶│ ref       ├───────▶│+ ota       │ │ clamp      │
  │ injector │ngate ΔVGS gen,  │iref│ Rs + npn  │ VSENSE▶│- PMOS pair ├─┤ replica of │
  │ isu, leak│◀──│ cascoded     │   └─────┬─────┘        │  mirrors   │vg│ the pass   │
  └────┬─────┘isu│ mirrors      ├─itail───┼─────────────▶│            │ │ device     │
       │         └──────┬───────┴─ilim────┼──────────────┴────────────┴─▶            │
 VSS ──┴────────────────┴─────────────────┴──────────────────────┬──────┴─────┬──────┘
                                                           Cc ═══╪════════════┤ vg
 VDDL ────────────────────────────────────────────── drain ┤ sg13_hv_nmos pass ├ gate
                                                   source ─┴── VOUT ═══ Cout ── VSS
```

## Ports

| Port | Kind | Range | Notes |
|---|---|---|---|
| VDDH | supply | 1.8 to 3.3 V | bias, reference, OTA and clamp |
| VDDL | supply | 0.75 to 3.3 V | carries the load current |
| VOUT | output | 0.6 V at 27 C | 0.1 to 5 uA, 20 pF external |
| VSENSE | input | equal to VOUT | OTA feedback input, tied to VOUT at the load |
| VSS | ground | 0 V | substrate and every NMOS body |

## Blocks

Each block is one hand-written subcircuit in `ip/`.

| Cell | Contents |
|---|---|
| `satreg_bias` | ΔVGS generator (M1 of 100 um2, M2 as two instances of M1, R of two rhigh units), matched NMOS cascodes, low-voltage cascode PMOS mirror with its own bias, copies of I0 into iref, itail, ilim (I0/4) and isu (4 I0) |
| `satreg_startup` | MIM hold capacitor on isu, PMOS injector into ngate, off HV NMOS leak |
| `satreg_ref` | Rs of seven rhigh units in series with a diode-connected npn13G2, vref = VBE + I0 Rs |
| `satreg_ota` | current-mirror OTA, PMOS input pair with wells on the common source, a small dropout device on VDDL beside the reference input, 40 um NMOS mirrors, cascoded leg into the PMOS diode, long PMOS output mirror |
| `satreg_clamp` | replica of the pass device at about 1/25000 of its W/L, fed from ilim, and a PMOS that pulls vg down once the replica trips |
| `satreg` | the blocks, the 200 um pass device, Cc of 4 pF, Cout of 5 pF, estimated wire loads |

I0 is 8.1 nA at tt and spans about 5.5 to 13.9 nA over the corners. R and Rs are built from the same rhigh unit in the ratio 2 to 7, so I0 Rs is 3.5 VT ln 2 and vref sits at 0.60 V at 27 C.

When VDDL falls to within about 30 mV of the target, whether it dips under the reader's modulation or arrives after VDDH, the OTA's dropout device takes over from the reference input. The pair then follows the lower of vref and VDDL, so the loop regulates VOUT just under VDDL instead of winding vg up towards VDDH. When VDDL returns, vg is already close to its working point and VOUT climbs back to vref at the loop's pace. A first cut without this device overshot by up to 274 mV after a 1 ms brown-out.

The clamp is a current limit for overloads. Its replica sees the same vg and VOUT as the pass device and pulls vg down once the pass device would carry more than the trip current. The trip follows I0 and the replica's threshold, so the output holds within 10 mV up to about 20 uA at ss_cold, 40 uA at tt and 160 uA at ff_hot. Below the trip point the replica draws nothing from vg, so the loop gain is untouched.

## Results

All figures are from `signoff run signoff/satreg.toml` on the schematic netlists of this revision (kit models at tt, ss_cold and ff_hot, with the 20 fixed-seed mismatch samples at each corner for the output row). None is extracted and none comes from the model yet. The worst value over the corners is given.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Quiescent current from VDDH, 2.5 V, 27 C | at most 100 nA | 41.7 nA | tt | schematic |
| Output at 27 C | 0.55 to 0.65 V | 0.602 to 0.605 V | all corners | schematic |
| Output at 27 C, 20 mismatch samples a corner | 0.55 to 0.65 V | 0.593 to 0.615 V | all corners | schematic |
| Output change, VDDH 1.8 to 3.3 V at 5 uA | at most 4 mV | 0.40 mV | ff_hot | schematic |
| Output change, load 0.1 to 5 uA at VDDL 0.75 V | at most 5 mV | 0.15 mV | ss_cold | schematic |
| Rejection of VDDL ripple at 915 MHz | at most -40 dB | -82.4 dB | tt | schematic |
| Droop, 0.1 to 5 uA step with 1 us edges | at most 150 mV | 124 mV | ff_hot | schematic |
| Output error 2 ms after a 10 us VDDH ramp | at most 1% | 0.0002% | ss_cold | schematic |
| Output minus reference after power-up | at most 10 mV | 0.15 mV | ss_cold | schematic |
| Phase margin, loads 0.1 and 5 uA | at least 45 deg | 70.9 deg | ff_hot | schematic |
| Reference error 200 us after a 1 ms VDDH ramp | at most 1% | 0.16% | ss_cold | schematic |
| Peak output, VDDL late and dipping (own row) | at most 0.9 V | 0.644 V | ss_cold | schematic |
| Output excursion, VDDH 1.8 to 3.3 V in 10 us (own row) | at most 20 mV | 4.6 mV | ff_hot | schematic |
| Injector current after 1 ms and 10 us VDDH ramps (own rows) | at most 0.05 nA | 0.00006 nA | ff_hot | schematic |
| Model against extracted output | at most 3 mV | not built | | model |
| Temperature coefficient (stretch) | -2.5 to -1.5 mV/C | not built | | model |

What is not built yet is listed in `signoff/pending`: the layout and its extracted runs, the model, the planted faults and the datasheet.

## Verification

`signoff` is the project's sign-off tool, and the project needs it installed. It runs every bench of `benches/` at the three corners of the specification and holds each figure to the limits in `signoff/satreg.limits.toml`, the unchanged copy of the locked specification limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Each bench is a plain ngspice deck that writes its waveforms into its own run folder. `satreg/post.py` turns them into figures with the functions of `satreg/measure.py`, and prints nan for any figure taken while the generator is not running (vref outside 0.45 to 0.75 V or less than 20 nA from VDDH), so that a dead generator never passes.

| Command | What it does |
|---|---|
| `make` | every bench at tt, figures printed |
| `make corners` | every bench at tt, ss_cold and ff_hot |
| `make test` | the pytest tests of the measurement code |
| `make check` | the tests, then `signoff run` on each configuration in `signoff/` |

The test command is `make check`. CI runs `.ci/run`, which installs Python's packages in a venv of its own, runs `make check` and prints `signoff/pending`. It needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and `signoff` on the path. Python packages are in `requirements.txt`.

## Documents

- `doc/design_review.rst` keeps the findings of the plan reviews, their fixes and the runs that cover them.
- `doc/design_notes.md` records each design failure met on the way, with its cause and fix.
