# satreg

satreg is a 0.6 V series regulator for the logic supply of a passive UHF RFID tag, built as hard IP on IHP SG13G2. The load current (0.1 to 5 uA) comes from VDDL, the single-stage multiplier output, through an sg13_hv NMOS source follower. The reference, the current generator and the error amplifier run from VDDH, the two-stage multiplier output, on 43.8 nA at tt (the `quiescent` bench, row `iq` of `make results`, extracted). There is no trim and no logic. The output keeps the negative temperature coefficient of a junction on purpose, so that subthreshold logic keeps its speed over temperature.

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
| `satreg_bias` | ΔVGS generator (M1 of 100 um2, M2 as two instances of M1, R of two rhigh units), matched NMOS cascodes, low-voltage cascode PMOS mirror with its own bias, copies of I0 into iref, itail, ilim (I0/4), idet (I0/4) and isu (4 I0), and XCFF, which feeds VDDH edges into the top of R through a low-pass of about 1 MOhm and 0.5 pF |
| `satreg_startup` | MIM hold capacitor on isu, PMOS injector into ngate, off HV NMOS leak |
| `satreg_ref` | Rs of seven rhigh units in series with a diode-connected npn13G2, vref = VBE + I0 Rs |
| `satreg_ota` | current-mirror OTA, PMOS input pair with wells on the common source, 40 um NMOS mirrors, cascoded leg into the PMOS diode, long PMOS output mirror |
| `satreg_detect` | VDDL takeover detector: an RC of about 1 MOhm and 0.6 pF on VDDL, a PMOS pair on idet of three units on the averaged VDDL against one on VSENSE, an NMOS mirror that copies half the VSENSE side against the VDDL side, and XDM and XMS, which pull vg down with up to 1.25 I0 |
| `satreg_clamp` | replica of the pass device at about 1/23000 of its W/L, seven 0.3u/10u units in series fed from ilim, and a PMOS that pulls vg down once the replica trips |
| `satreg` | the blocks, the pass device of 150 um by 1.5 um, Cc of 4 pF and Cout of 5 pF |

I0 is 8.06 nA at tt and 27 C and spans 5.49 to 13.74 nA over the three corners from 0 to 70 C (schematic bias block, the model bench of `make results`). R and Rs are built from the same rhigh unit in the ratio 2 to 7, so I0 Rs is 3.5 VT ln 2 and vref sits at 0.60 V at 27 C.

When VDDL sags towards the output, whether under the reader's modulation or because it arrives after VDDH, the OTA alone would wind vg up towards VDDH, and when VDDL returned VOUT would overshoot. The detector prevents that. It compares VDDL, averaged by its RC so that the carrier does not reach its exponential pair, with VSENSE. While VDDL stays more than about nVT ln 6 above VSENSE (near 60 mV at 0 C and 80 mV at 70 C, in schematic sweeps that were not kept) its mirror holds the sense node at VSS and it takes nothing from the loop. Below that point it pulls vg down, so the loop lets VOUT follow VDDL instead of winding vg up, and when VDDL returns VOUT climbs back to vref at the loop's pace. After 1 ms at 10 mV under the output the output overshoots by 1.7 mV at most, and after 10 ms at 70 mV under it at 70 C by 48.6 mV over 20 samples a corner (`brownout` and `dropout_mismatch` of `make results`, extracted).

Because the detector is off at the bottom of VDDL's range, the output at VDDL 0.75 V is within 0.003 mV of its value at 3.3 V at every corner and both loads, and within 0.0034 mV over 20 samples a corner (`vddl_line` and `vddl_line_mismatch`). 200 mV pp at 10 MHz on the VDDL pin at 0.75 V moves it by 0.10 mV at most (`carrier_shift`). The phase margin with VDDL 70 or 45 mV above the output, where the detector adds its slope to the pair's, is at least 61.2 degrees (`takeover_stability`). With VDDL missing altogether the detector holds vg low, so when VDDL arrives 1 ms after VDDH the output settles within 1% 1.00 ms after VDDL's edge at ss_cold and 0.1 uA with a load that draws its current only above about 50 mV (`signoff sim benches/review.toml late_vddl --corner ss_cold`, extracted). A load that draws it from a few tens of millivolts up takes longer.

VDDL's rejection misses its own rows. Between the loop's bandwidth and the output pole, from about 5 kHz to 1 MHz, VDDL reaches the output through the pass device's drain conductance and through its gate-drain overlap onto vg, which Cc holds only in ratio. The worst is -36.9 dB with VDDL at 0.85 V and -29.0 dB at 0.75 V, both at ss_cold and 5 uA near 15 kHz, against -40 and -30 dB (`vddl_rejection` and `vddl_rejection_low`, extracted). At 10 Hz it is -75.3 dB at worst, in the same runs, and at 915 MHz -74.4 dB (`ripple`). The design notes give the attempts, which `make pass-attempts` records in `doc/pass_attempts.md`, and both rows stand in `signoff/pending`.

The clamp is a current limit for overloads. Its replica sees the same vg and VOUT as the pass device and pulls vg down once the pass device would carry more than the trip current. The trip follows I0 and the replica's threshold, so the output holds within 10 mV up to at least 21.3 uA at ss_cold, 40.2 uA at tt and 57.1 uA at ff_hot (extracted, the `trip` bench of `make results`), and the trip lies below the trip bench's next load level (28.3, 56.6 and 80 uA). Below the trip point the replica draws nothing from vg, so the loop gain is untouched.

## Layout

The core is drawn in klayout.db Python under `layout/`, one file per block as in `ip/`: `satreg_bias.py`, `satreg_startup.py`, `satreg_ref.py`, `satreg_ota.py`, `satreg_clamp.py` and `satreg_detect.py` draw their blocks, `drawing.py` holds the layer table, the kit's PCell loader and the drawing helpers they share, and `satreg.py` places the pass device, the capacitors and the blocks and draws the straps between them. Every device is a kit PCell (library SG13_dev) and every strap is chosen by hand. `python3 layout/satreg.py build/gds` writes `build/gds/satreg.gds` with the top cell `satreg`, 153.85 by 89.5 um (13,770 um2).

The block files were split out of a single script of about 1,300 lines that held three layer tables and three sets of drawing helpers. Right after the split, KLayout's flat XOR of the new GDS against the one the single script built came out empty on all 40 layers and the labels matched, so the split did not change the drawn core.

![satreg core layout](doc/satreg_layout.png)

The generator and reference fill the left of the core, inside one ring of substrate ties. XCFF's low-pass lies above that ring, its rhigh resistor turned on its side under its MIM, whose bottom plate sits on VSS and shields the resistor and the blocks below from its top plate. The OTA sits to the right with the pass device and its clamp above it, and the VDDL detector above them under its own MIM. Cc and Cout lie over these blocks on Metal5 and TopMetal1, with their bottom plates on VSS, because the blocks keep to Metal1 to Metal3. A channel under the core carries VSS and vref. The straps between blocks run on Metal2 to Metal4.

VDDL is kept to the top of the pass cell, where the drain strap, the lower end of XRLP and the pin lie, while VOUT leaves the pass cell at its bottom and runs down the right edge to its pin. No VDDL wire runs beside a VOUT or VSENSE wire. The extracted netlist holds 3.05 fF between VDDL and VOUT and 5.92 fF between VDDL and vg (`signoff extract signoff/satreg_core.toml`), most of both inside the pass device, between its drain strips and its source strips and gates.

| What | How it is drawn |
|---|---|
| M1, M2A, M2B | one column of five 10u/10u devices, dummy, M2A, M1, M2B, dummy, with the cascodes beside M1 |
| R and Rs | the nine rhigh units in one row, equal and in one direction, in the order dummy, Rs7, Rs6, Rs5, R2, Rs4, R1, Rs3, Rs2, Rs1, dummy, so R and Rs share a centroid |
| PMOS copies of I0 | one row on a shared VDDH well, the cascodes in a column beside it; the iref shield in a well of its own |
| Mirror gate line and xr | a VDDH guard in poly and Metal1 between the gate line and the substrate ties, and xr on Metal4 under Cout's VSS plate, so that a VDDH edge does not move I0 or iref through the wiring |
| OTA input pair | each device as two 5u/10u halves in a 2 by 2 common-centroid group with dummies at the row ends |
| OTA mirrors | the four-device NMOS stacks in adjacent rows, dummy rows at both ends |
| Pass device and clamp | 15 fingers of 10 um between a VDDL strap above and a VOUT strap below, the seven replica units beside it in the same orientation, stacked at the poly end caps so that their gates form one plate |
| VDDL detector | the four pair units in one row on the idet well, in the order dummy, XD1A, XD2, XD1B, XD1C, dummy; XN2A, XN1 and XN2B in one row between dummies; XDM and XMS side by side; XRLP drawn as XRFF, under XCLP with the devices |
| XCFF's low-pass | XRFF (one rhigh of twelve 30 um segments) under XCFL (33 by 10 um) above the generator's ring, VDDH fed up from the well ties on Metal2 and cff taken to both MIM top plates on TopMetal1 |
| Pins | VDDH on the top edge, VDDL on the right at the pass drain strap, VOUT, VSENSE and VSS on the bottom; VOUT and VSENSE meet only outside the core. vref, vg, ngate and isu are labelled for probing |

The kit's DRC, as `signoff run signoff/satreg_core.toml` runs it, finds no marker, and the LVS (netgen) matches the circuits uniquely, with 93 elements on each side, five of them the pins (the netgen report of `signoff run signoff/satreg_core.toml`). That DRC leaves out the kit's density and antenna rules, which were not run. The extraction is capacitance only, with no wire resistance or inductance. `layout/rules.py` measures the two rules that the kit's deck misses on the built GDS: every part of every N+ area outside a well lies within 14.2 um of a substrate tie (at most 20 um), and no wide-metal space falls under its limit.

## Results

All figures are from `make results`, which runs every bench of `signoff/satreg.toml` at the corners, samples and points of its rows twice, once on the schematic (`signoff sim ... --schematic`) and once on the netlist extracted from the layout. `doc/results.md` holds both tables in full. The table below is written by `make datasheet` (`doc/make_datasheet.py`) from those runs. Each row is given under its name in the configuration, with the worst value over the corners, samples and points and where it occurred. The row `model_agreement` holds the model against the run's own core, and `tc` comes from the fitted model alone. The schematic has no wire loads of its own since the core was drawn, and the core's area is held by `signoff/satreg_core.toml` (see Layout).

<!-- results: written by doc/make_datasheet.py -->
| Row | Figure | Limit | Extracted, worst | Schematic, worst | Status (extracted) |
|---|---|---|---|---|---|
| `iq` | Quiescent current from VDDH at 2.5 V and 27 C | at most 100 nA | 43.8 nA (tt), extracted | 43.8 nA (tt), schematic | met |
| `vout` | Output voltage at 27 C, 0.1 and 5 uA, untrimmed | at least 0.55, at most 0.65 V | 0.605 V (ff_hot temp=27), extracted | 0.605 V (ff_hot temp=27), schematic | met |
| `vout_mismatch` | Output voltage at 27 C, 20 mismatch samples a corner | at least 0.55, at most 0.65 V | 0.615 V (ff_hot temp=27 sample 17), extracted | 0.611 V (ff_hot temp=27 sample 19), schematic | met |
| `line` | Output change for VDDH from 1.8 to 3.3 V at 5 uA | at most 4 mV | 0.27 mV (ff_hot), extracted | 0.41 mV (ff_hot), schematic | met |
| `load` | Output change for a load from 0.1 to 5 uA at VDDL 0.75 V | at most 5 mV | 0.20 mV (ss_cold), extracted | 0.20 mV (ss_cold), schematic | met |
| `ripple` | Rejection of VDDL ripple at 915 MHz | at most -40 dB | -74.4 dB (tt), extracted | -77.8 dB (tt), schematic | met |
| `droop` | Droop on a 0.1 to 5 uA load step with 1 us edges | at most 150 mV | 122 mV (ff_hot), extracted | 122 mV (ff_hot), schematic | met |
| `startup` | Output error 2 ms after a 10 us VDDH ramp | at most 1 % | 0.00158 % (ss_cold), extracted | 0.00107 % (ss_cold), schematic | met |
| `function_typical` | Output less reference after power-up, at tt | at most 10 mV | 0.11 mV (tt), extracted | 0.11 mV (tt), schematic | met |
| `function` | Output less reference after power-up, at every corner | at most 10 mV | 0.18 mV (ss_cold), extracted | 0.17 mV (ss_cold), schematic | met |
| `stability` | Phase margin of the loop at 0.1 and 5 uA | at least 45 deg | 72.4 deg (ff_hot), extracted | 72.8 deg (ff_hot), schematic | met |
| `bias_start` | Reference error 200 us after a 1 ms VDDH ramp | at most 1 % | 0.094 % (tt), extracted | 0.051 % (tt), schematic | met |
| `model_agreement` | Model less the core, 0 to 70 C and the supply ends | at most 3 mV | 0.27 mV (ff_hot), model against extracted | 0.27 mV (ff_hot), model against schematic | met |
| `tc` | Temperature coefficient of the output from 0 to 70 C, stretch | at least -2.5, at most -1.5 mV/C | -1.482 mV/C (ff_hot), model | -1.482 mV/C (ff_hot), model | missed (stretch) |
| `iq_stretch` | Quiescent current from VDDH at 2.5 V and 27 C, stretch | at most 50 nA | 43.8 nA (tt), extracted | 43.8 nA (tt), schematic | met (stretch) |
| `sequence_peak` | Highest output with VDDL 1 ms late and a 10 us dip to 0.4 V | at most 0.9 V | 0.644 V (ss_cold), extracted | 0.644 V (ss_cold), schematic | met |
| `brownout` | Overshoot after a 1 ms brown-out 10 mV under the output | at most 150 mV | 1.7 mV (ff_hot), extracted | 2.0 mV (ff_hot), schematic | met |
| `dropout_mismatch` | Overshoot after 10 ms in dropout 70 mV deep at 70 C, 20 mismatch samples a corner | at most 150 mV | 48.6 mV (ff_hot temp=70 sample 6), extracted | 28.4 mV (ff_hot temp=70 sample 2), schematic | met |
| `release_overshoot` | Rise of the output on a 5 to 0.1 uA release with a 1 us edge | at most 150 mV | 107 mV (ff_hot), extracted | 107 mV (ff_hot), schematic | met |
| `clamp_trip` | Clamp trip, a load up to which the output holds within 10 mV (lower bound) | at least 10 uA | 21.3 uA (ss_cold), extracted | 21.4 uA (ss_cold), schematic | met |
| `clamp_trip_mismatch` | Clamp trip, 20 mismatch samples a corner | at least 10 uA | 20.2 uA (ss_cold sample 10), extracted | not measured, schematic | met |
| `bias_start_mismatch` | Reference error after a 1 ms VDDH ramp, 20 mismatch samples a corner | at most 1 % | 0.372 % (tt sample 11), extracted | 0.331 % (tt sample 8), schematic | met |
| `vddh_dip` | Output error 2 ms after VDDH returns from 100 us at zero | at most 1 % | 0.0000031 % (ss_cold), extracted | 0.00000036 % (ff_hot), schematic | met |
| `vddh_step` | Output excursion for VDDH steps between 1.8 and 3.3 V, up and down, in 10 us and in 1 us | at most 20 mV | 11.1 mV (tt), extracted | 12.4 mV (ss_cold), schematic | met |
| `vddh_carrier_shift` | Output shift with 50 mV pp at 10 MHz added on the VDDH pin | at most 1 mV | 0.21 mV (ff_hot), extracted | 0.15 mV (ff_hot), schematic | met |
| `carrier_shift` | Output shift with 200 mV pp at 10 MHz added on the VDDL pin at 0.75 V | at most 1 mV | 0.10 mV (ff_hot vddl=0.75), extracted | 0.14 mV (ff_hot vddl=0.75), schematic | met |
| `takeover_stability` | Phase margin of the loop with VDDL 70 and 45 mV above the output | at least 45 deg | 61.2 deg (tt), extracted | 63.1 deg (tt), schematic | met |
| `vddl_rejection` | Worst gain from VDDL to the output from 10 Hz to 3 GHz, VDDL at least 0.85 V | at most -40 dB | -36.9 dB (ss_cold iload=5u), extracted | -36.7 dB (ss_cold iload=5u), schematic | missed |
| `vddl_rejection_low` | Worst gain from VDDL to the output from 10 Hz to 3 GHz, VDDL at 0.75 V | at most -30 dB | -29.0 dB (ss_cold iload=5u vddl=0.75 vddl_min=0.75), extracted | -29.0 dB (ss_cold iload=5u vddl=0.75 vddl_min=0.75), schematic | missed |
| `vddl_line` | Output change for VDDL stepped from 0.75 to 3.3 V, settled levels, 0.1 and 5 uA | at most 1 mV | 0.003 mV (ff_hot iload=5u), extracted | 0.003 mV (ff_hot iload=5u), schematic | met |
| `vddl_line_mismatch` | Output change for VDDL stepped from 0.75 to 3.3 V, 20 mismatch samples a corner | at most 1 mV | 0.003 mV (ff_hot iload=5u sample 17), extracted | 0.003 mV (ff_hot iload=5u sample 7), schematic | met |
| `function_mismatch` | Output less reference after power-up, 20 mismatch samples a corner | at most 10 mV | 4.34 mV (ss_cold sample 1), extracted | 4.49 mV (ss_cold sample 5), schematic | met |
| `injector` | Current of a correct injector at the drawn one's voltages, after a 1 ms VDDH ramp | at most 0.05 nA | 0.0029 nA (ff_hot), extracted | 0.0029 nA (ff_hot), schematic | met |
| `injector_fast` | Current of a correct injector at the drawn one's voltages, after a 10 us VDDH ramp | at most 0.05 nA | 0.0029 nA (ff_hot), extracted | 0.0029 nA (ff_hot), schematic | met |
<!-- end of results -->

On the schematic one run of `clamp_trip_mismatch` (tt, sample 5) stopped with "timestep too small" early in its VDDH ramp, so that row shows as not measured there. The extracted run measured every sample (see the design notes). The two `vddl_rejection` rows are missed and stand in `signoff/pending`. The `injector` rows give the current of a correct injector at the terminal voltages found on the simulated one. It is rebuilt in the benches on a copy of the device, because the extracted core has no device to probe, so it includes the drain junction's leakage. A cut or misdrawn injector is the LVS's to catch, since the copy reads as if it were whole. `make crossings` ran each block's shortest bench, with `droop` and `vddh_step` beside them, at every combination of the corners with passives on either side of their transistors, 0 and 70 C, VDDH 1.8 and 3.3 V and VDDL 0.75 and 3.3 V, on the extracted netlist, and the detector's `vddl_line` and `takeover_stability`, which set VDDL themselves, over the corners, temperatures and VDDH levels. `doc/crossings.md` records every run, and all 480 met.

The datasheet, `doc/datasheet.md`, is written by `doc/make_datasheet.py` from the runs of `make results` and holds the full table with its plots (`make datasheet`). Its zero-load operating points come from the deck in `benches/datasheet/`, which only the datasheet generator runs.

`benches/review.toml` adds the decks in `benches/review/` to the sign-off configuration. They give figures that no row holds (the gain from VDDL at the bottom of its range, the settling after a late VDDL, the OTA's mirror gate capacitance, the npn13G2's small-signal conductance and noise after a plain op and after optran, and the `vddh_carrier` bench's circuit at 0.1 uA, held for 500 us and with three step ceilings), and each runs alone with `signoff sim benches/review.toml BENCH --corner CORNER`.

The `stability` bench is a command bench. `satreg/stability_bench.py` runs `benches/stability.sp` once for each load, each in an ngspice run of its own, because a power-up that followed the other load's .ac in the same run could stop or stall on the npn13G2 (see the design notes). Its figures come from the same post step as the deck benches'.

The `takeover_stability` bench measures the same loop gain with VDDL 70 and 45 mV above the output, at both loads. `satreg/takeover_bench.py` runs two decks for each case. `benches/takeover_gap.sp` is a transient in which VDDL's pin sits on the output plus the gap, and it gives the source voltage that `benches/takeover_stability.sp` then holds fixed through the 1 kOhm, so that VDDL carries none of the injected signal. The bench fails when the second run's gap differs from the first's by more than 1 mV, and it prints the gap of each case as `gap_mv`.

## Model

`satreg/model.py` gives VOUT as a function of temperature, both supplies and load, and the output noise density. Each term is one function: I0 = VT ln 2 / R(T), VBE of the npn13G2 from its saturation current and its temperature dependence, vref = VBE + I0 Rs, the OTA's offset, a VDDH and a VDDL line term, Rout times the load, and a takeover term. Once VDDL comes within Vd(T, I) of the output, where the detector switches, VOUT falls by a fraction alpha of each further volt of VDDL, because the pair's own imbalance then asks for more steering and the gap that the detector holds shrinks, and VOUT never rises above VDDL less the pass device's on-drop Ron I. The noise density is white plus 1/f above the loop's roll-off, and its rms is taken from 10 Hz to 100 kHz.

The command bench `model` (`satreg/model_bench.py` with the decks in `benches/model/`) fits the parameters at each corner from the schematic's blocks: the bias block for I0 over temperature, with iref into the reference, itail into the OTA and ilim into the clamp, the reference alone for vref over temperature and current (and its .noise, to check that the resistors make noise), and the whole regulator for offset, line, load, dropout and noise. It then simulates the extracted core at the ends of both supply ranges with both loads at 0, 27 and 70 C, and at five temperatures from 0 to 70 C at the corner's supplies, among them the corner's own point, and prints the largest difference as `vout_error_mv`. The bench runs one ngspice process at a time, so signoff's job count bounds it. The whole regulator powers up once a temperature, through a 2.5 ms transient from zero that is the operating point of one `tran`, and then steps through its supply and load points, each held for 1 ms after a 10 us edge and read at the end of its hold. The bias block still takes one power-up a temperature and the reference alone a plain operating point. Every point is held to the generator's state check, each deck must print exactly as many points as its loops make, and a failed run or fit ends the bench with an error. The noise is taken in two runs. The first powers up through the same transient and prints every node, and the second starts from those nodes as nodesets, finds a plain operating point and runs `.noise` there. The bench requires both in the running state, vout and vref within 0.1 mV of the first run, and every other node that the second run does not read as exactly 0 V within 1 mV. Every node agreed within 0.1 uV at the three corners (the model bench's record in `make results`). A `.noise` taken straight after the transient used the npn13G2's small-signal values of the last time step, so a change of a femtofarad moved the noise by up to 14% (see the design notes), and `make noise-perturbations` records the figure under such changes in `doc/noise_perturbations.md`. `tests/test_model_fit.py` fits tables printed from a model of known parameters on the decks' own grids and gets the parameters back. Because the model is fitted on the schematic, a slip in the schematic that the drawn core does not share shows up as disagreement: the planted fault `rs_unit_skipped` writes the last unit of Rs from the wrong node in `ip/satreg_ref.spice`, so the schematic's Rs loses a unit while the drawn core keeps seven, and `model_agreement` reads 10.6 to 10.7 mV at the three corners (the fault stage of `signoff run signoff/satreg.toml` in `make check`).

<!-- model: written by doc/make_datasheet.py -->
| Corner | vout_error_mv | tc_mv_per_c | Noise, 10 Hz to 100 kHz |
|---|---|---|---|
| tt | 0.129 | -1.491 | 160 uV rms |
| ss_cold | 0.108 | -1.485 | 147 uV rms |
| ff_hot | 0.266 | -1.482 | 175 uV rms |
<!-- end of model -->

These figures are from the model bench of the extracted run of `make results` (`signoff sim signoff/satreg.toml model` at the three corners, in `build/results/extracted`). The temperature coefficient is taken at the corner's VDDH, VDDL 1.2 V and 1 uA, and misses the stretch window of -2.5 to -1.5 mV/C by 0.009, 0.015 and 0.018 mV/C at tt, ss_cold and ff_hot (model, -1.4914, -1.4853 and -1.4815 mV/C). At a fixed output it does not depend on how the output is split between VBE and I0 Rs, so we kept the specified rhigh R, and the design notes give the study.

## Verification

On a fresh clone two commands cover the design:

```
make          # every bench at tt, figures printed
make check    # the tests, the layout, the rule check, then signoff run on both configurations
```

Both make a venv in `build/venv` from `requirements.txt` when it is missing or older than that file, and run every Python step and signoff's post steps in it, so the system's python3 only has to make the venv.

`signoff` is the project's sign-off tool, and the project needs it installed. It runs every bench that `signoff/satreg.toml` lists at the three corners of the specification and holds each figure to the limits in `signoff/satreg.limits.toml`, the unchanged copy of the locked specification limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Each bench is a plain ngspice deck that writes its waveforms into its own run folder. `satreg/post.py` turns them into figures with the functions of `satreg/measure.py`, and prints nan for any figure taken while the generator is not running (vref outside 0.45 to 0.75 V or less than 20 nA from VDDH), so that a dead generator never passes.

| Command | What it does |
|---|---|
| `make` | every bench at tt, figures printed |
| `make venv` | the venv alone |
| `make corners` | every bench at tt, ss_cold and ff_hot |
| `make gds` | the core's layout, `build/gds/satreg.gds` |
| `make picture` | the layout picture in `doc/` |
| `make rules` | the project's own check of LU.b and wide-metal spacing on the built core |
| `make test` | the pytest tests of the measurement code, the rule check and the record generators |
| `make check` | the tests, the layout, the rule check, then `signoff run` on each configuration in `signoff/` |
| `make results` | every row on the schematic and on the extracted layout, written to `doc/results.md` (48 minutes with `JOBS=4` as last run, with `make datasheet`, while `make crossings` shared the machine for its first 20 minutes) |
| `make datasheet` | `make results`, then `doc/datasheet.md` and its plots |
| `make noise-perturbations` | the model bench's noise at tt with XCFF or reltol nudged, written to `doc/noise_perturbations.md` |
| `make crossings` | the crossing runs, written to `doc/crossings.md` (31 minutes with `JOBS=5` as last run, while `make results` shared the machine) |

`signoff/satreg.toml` (kind models) holds every row and simulates the netlist that signoff extracts from the layout. `signoff/satreg_core.toml` (kind analog) runs the kit's DRC, the LVS and the extraction of the drawn core, and holds the `function` row and the area on it. The configurations plant the faults of `tests/faults/` in a copy of the project. Two are slips in the netlists of `ip/`: the last unit of Rs written from the wrong node (`rs_unit_skipped`), which `model_agreement` must catch, in `satreg.toml`, and the OTA's inputs named in the wrong order in the top netlist (`ota_inputs_swapped`), which the LVS must catch, in `satreg_core.toml`. One is a slip in the layout: the start-up injector's drain via left out (`cut_injector`), which `bias_start` must catch, in `satreg.toml`.

The test command is `make check`. CI runs `.ci/run`, which installs make, ngspice, python3 and python3-venv with apt where they are missing (python3-venv whenever `python3 -m venv` cannot make a venv), runs `make check`, which makes the venv, and prints `signoff/pending`. The whole run of `.ci/run` at commit 02b0110 on a clean clone with an empty HOME took 24.4 minutes on 8 cores, of which the rows of `signoff/satreg.toml` took 20.9 minutes. The run at c9d056b, whose changes since touched documents and comments only, took 47.4 minutes, with 42.1 minutes for the rows and 344 minutes of CPU time (from the run's printed output and a shell timer around it, neither kept); why it took twice as long was not looked into. In the run at 02b0110 the `vddh_carrier` and `vddl_carrier` benches took 10.2 to 10.7 and 8.6 to 11.7 minutes a corner and started 7.3 to 7.8 minutes into the rows, although they are listed first in the configuration, and the model bench took 2.1 to 2.3 minutes a corner (the file times of their run folders in `build/signoff/satreg`). It needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (which `.ci/run` sets when it is unset) and `signoff` on the path. Python packages are in `requirements.txt`; the layout script uses the `klayout` module from PyPI with the kit's PCell library.

## Documents

- `doc/design_review.rst` keeps the findings of the plan reviews, their fixes and the runs that cover them.
- `doc/design_notes.md` records each design failure met on the way, with its cause and fix.
- `doc/datasheet.md` is the datasheet, generated from `make results`.
- `doc/results.md`, `doc/crossings.md`, `doc/noise_perturbations.md` and `doc/pass_attempts.md` are the records of `make results`, `make crossings`, `make noise-perturbations` and `make pass-attempts`.
- `doc/attempts/` holds the three recorded attempts at the VDDL rejection rows, which the rows' `out_of_reach` in `signoff/satreg.toml` names.
