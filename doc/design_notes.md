# Design notes

Failures met while building satreg, each with its cause and the fix. Figures name the run that showed them.

## Clamp tripped in normal operation

The first top-level run with ideal bias currents (tt, 5 uA) settled at VOUT = 0.12 V with vg at 0.67 V. The clamp's sense node had been written under an internal name, so the `ilim` port was left open, the replica's drain floated down to VOUT and the clamp PMOS held vg low. The sense node now is the `ilim` port itself.

## npn13G2 stalls the transient solver

`output` and `bias_start` at tt stopped with "timestep too small" on the reference transistor, first at about 0.44 ms of the 1 ms VDDH ramp while vref was rising through 0.5 V. The isolated reference did not fail, and neither self-heating off nor other integration settings helped on their own. The charge tolerance was the cause: the default `chgtol` of 1e-14 C is larger than the charge on most nodes of a circuit that runs on nA and fF. Every simulation now runs with `chgtol=1e-18` and `abstol=1e-14`, and the diode keeps `selft=0` because its self-heating is negligible at 8 nA.

## Ramped load and line measured the loop, not the regulation

The first `load` bench ramped the load from 0.1 to 5 uA in 2 ms and took the peak-to-peak output over the ramp. At tt it read 15.1 mV, against 0.03 mV between the settled ends. At light load the regulator's output impedance is inductive above a few Hz, so a load ramp of 2.5 uA/ms shows up as an 8 mV step at its start. The limit is a static one, so `line` and `load` now step through five levels and take the spread of the settled means.

## Operating point in the zero-current state

With nodesets on the bias lines, the `ripple` operating point at ss_cold came out at vref = 0.08 V and 0.8 uA from VDDH, a state that no power-up reaches. The state check printed nan, as it should. The .ac benches now take their operating point from a 4 ms transient from zero (ngspice's `optran`), so the generator reaches its running state through its own start-up circuit, and the state check still guards the result.

## I0 moved 1.5% over the line at ff_hot

The first generator with NMOS and PMOS cascodes still moved I0 by 1.48% for VDDH 1.8 to 3.3 V at ff_hot, against a budget of 0.5%. Two leakages grow steeply above 3 V: impact ionization in the M2 cascode, which holds off up to 2.6 V and returns its current on the diode side, and gate-induced drain leakage of the PMOS cascodes into ngate and iref. A short NMOS (XNS2) now takes the top of the M2 cascode's drop, and weak PMOS shields (XPS1, XPSREF) lift the PMOS cascode drains. A 55 fF MIM from VDDH to the top of R cancels the edge coupling into the loop. The block run at ff_hot then gave +0.19%.

## vref jumped on a fast VDDH edge

With VDDH moved from 1.8 to 3.3 V in 10 us (`vddh_step`), the output moved by 22 to 24 mV at every corner and vref by up to 68 mV. The well of the iref shield sat on VDDH, so its drain junction fed about 10 fF times the edge rate into the reference, which has no low-impedance path. That shield now has a well of its own on its source, and the excursion fell to 3.8 to 4.6 mV.

## Start-up injector re-armed by a fast VDDH edge

With the isu copy at a quarter of I0, as first planned, the same 10 us edge leaves isu 1.08 V below VDDH on its hold capacitor. At tt the injector then pushes 260 nA into ngate, vref reaches 0.80 V and the output rises by 62 mV. The isu copy is now four times I0, so it keeps isu within a few tens of mV of VDDH during the edge. In steady state isu sits at VDDH, so the larger copy carries only the leak.

## OTA mirror poles too low with 80 um loads

NMOS mirror loads 80 um long, as in the reference design, put about 750 fF on each mirror node and placed its pole at 26 kHz, only 5.4 times the unity-gain frequency. At 40 um the nodes stay under 200 fF, the lowest mirror pole is at least 12 times the unity-gain frequency and the gain is still above 73 dB.

## Output overshoot after a VDDL brown-out

With VDDL held 10 mV under the output for 1 ms and brought back in 1 us (`brownout`), the first cut's output rose 165 mV above its value at tt and 0.1 uA, and the review of the first cut saw 274 mV at ff_hot. While VDDL sits under the target, the OTA winds vg up until the replica clamp trips, so vg ends near VOUT plus the VGS of the trip current. When VDDL returns, the pass device starts at the trip current and VOUT climbs by about n VT ln(I_trip / I_load). The trip must stay above twice the largest load, so no setting of the clamp alone keeps the light-load overshoot under 150 mV.

A small PMOS (XM1B) now sits beside XM1 in the OTA with its gate on VDDL. The pair then follows whichever of vref and VDDL is lower, and in dropout the loop regulates VOUT to about 30 to 40 mV under VDDL instead of winding vg up. The pass device stays just out of deep triode, so when VDDL comes back vg is already close to where it must be. The overshoot fell to 0 mV at tt and ss_cold and 47 mV at ff_hot (`signoff sim ... brownout`, schematic). While VDDL is missing altogether, vg now stays near 0.1 V, so after a late VDDL the output comes up about 0.55 ms later than it did with vg at the clamp.

## VDDL edges coupled into vref through the dropout device

The first XM1B was two 10u/10u devices, as large as XM1. Its gate sits on VDDL and its well on itail, so every VDDL edge reached itail through about 0.5 pF of gate capacitance and vref through XM1. At ff_hot the 2.8 V edge of the brown-out took vref to -0.09 V, and ngspice stopped with "timestep too small". A 1u/0.5u device cut the kick to about 30 mV, most of which the input pair's own coupling makes.

## Dropout device shifted the output at ss_cold

XM1B at 1u/0.5u conducts like a device about 13 times its W/L at the pair's current, because the short HV PMOS has a lower threshold than the 10 um long XM1. At ss_cold, where VDDL is 0.75 V and the output 0.644 V, it took 13 mV from the output in normal operation. At equal current density the 1 um long device is 21 to 27 mV from XM1 over the process corners, against 46 to 77 mV for 0.5 um (block runs of the kit's HV PMOS). XM1B is now 0.6u/1u, which leaves 3.2 mV at ss_cold and still keeps the brown-out overshoot under 50 mV.

## Timestep too small on the npn13G2

`function` at ff with 0 C, VDDH 3.3 V and VDDL 0.75 V stopped at 0.485 ms with "timestep too small" on the reference transistor, in steady operation. A 100 ms VDDH ramp at tt and ss_cold stopped the same way at 27 and 44 ms, just as the generator took off. In both cases the step had grown to its ceiling (10 and 100 us) while the truncation estimate of the npn13G2's charges stayed small, because at nA its junction charges are a few fC. When the reference drifted or the generator's regenerative start set in, the next step missed by so much that each retry cut it by eight until it hit the floor. Changing chgtol, abstol or reltol did not help, and neither did trapezoidal integration. A tighter voltage tolerance (vntol 0.1 uV) cured the first case but not the ramp, and a smaller step ceiling cured the ramp at several times the run time. The option `trtol=1` (default 7) makes the step control trust its truncation estimate instead of discounting it sevenfold, and it cured both cases at no cost in run time. It is now in every simulation.

## npn13G2 lost under the thick-oxide marker

The first generator layout laid one ThickGateOx region over the whole cell, as the HV devices need. Magic then found no npn13G2 and LVS failed on the reference. The region now has a hole over the transistor, which the kit's DRC accepts.

## Top plates of Cc and Cout too close

With Cc and Cout placed side by side over the generator and the OTA, 0.6 um apart on Metal5, their TopMetal1 plates came 1.37 um apart, and the kit's DRC flagged TM1.b (1.64 um). Cout moved 0.5 um to the right.

## Dropout margin lost to the dropout device's own offset

The 0.6u/1u dropout device held VOUT only 8.5 mV under VDDL in deep dropout at ss and 70 C, and its threshold mismatch is about 5.8 mV sigma. A review deck with the kit's mismatch at ss and 70 C found 22 of 200 samples in which the margin was gone and vg wound up to the clamp as in the first cut. One sample overshot by 148 mV after a 20 ms dip 73 mV deep. The device is now four 1u/1u PMOS in two branches of two in series, so its W/L is doubled and its area quadrupled. The same review deck gave a margin of 19.2 mV at least over 40 samples. The own row `dropout_mismatch` now runs a 10 ms dip 70 mV deep at 70 C with 20 samples at each corner.

## Temperature coefficient just outside the stretch window

The model bench gives -1.49 mV/C at tt and ff_hot and -1.485 mV/C at ss_cold, at the corner's VDDH, VDDL 1.2 V and 1 uA (`signoff sim signoff/satreg.toml model`), just short of the stretch window of -2.5 to -1.5 mV/C. At a fixed output the slope is close to (VOUT - VG0)/T - (XTI - α) k/q, where VG0 and XTI are the diode's fitted constants (about 0.95 V and 4.5 at tt) and α is the temperature exponent of I0, about 1.7 because rhigh falls by 2300 ppm/K. The share of the output carried by I0 Rs drops out of this expression, so no choice of Rs or R moves the slope without moving the output. We tried three changes on schematic copies of the netlists, at 0, 27 and 70 C and all three corners (study runs kept outside the repository):

| Change | tc, tt / ss_cold / ff_hot (mV/C) | Output at 27 C over the corners (V) |
|---|---|---|
| none | -1.491 / -1.486 / -1.480 | 0.6023 to 0.6047 |
| Rs one unit shorter, R shortened to restore the output | -1.489 / -1.484 / -1.478 | 0.6027 to 0.6052 |
| 20% of R in rppd (+170 ppm/K) | -1.541 / -1.524 / -1.549 | 0.6011 to 0.6061 |
| 60% of R in rppd | -1.638 / -1.608 / -1.662 | 0.5944 to 0.6110 |
| core pair W/L times 4, R retrimmed | -1.499 / -1.488 / -1.502 | 0.6023 to 0.6042 |

Only a resistor with a higher temperature coefficient in R works, because it lowers α and lets Rs/R fall with temperature. We kept R in rhigh. The generator is specified with an rhigh resistor, and R and Rs of one material are what keeps the output spread over the resistor corners at 2 mV. With rppd in R the two stop tracking, the spread grows to 5 mV (20%) or 17 mV (60%) before mismatch, and the 20% version clears the window by only 0.024 mV/C at ss_cold with no mismatch run behind it. The row stays printed as missed.

## DC sweeps of the self-biased regulator

The first model decks swept temperature and VDDH with `.dc` after an `optran` operating point. ngspice repeats the transient operating point at the first point of every sweep and stopped there with "timestep too small" on VDDH and on the npn13G2, and a plain `.dc` without `optran` landed in the zero-current state (vref 0.06 V). Every point of the model decks is now its own `op` from a 4 ms transient, stepped with `alter` and `option temp`, and each is held to the generator's state check.

## Two layout builds at once lost the kit's PCell modules

The clean-clone CI failed twice in the fault stage, once with FileNotFoundError on `rfcmim_code.py` and once on `/tmp/via_stack_code_pre.py` (build log of the cut_injector fault). signoff builds the two faults' copies of the layout at the same time. The kit's PCell loader writes each preprocessed module to the temporary directory as `<module>_pre.py`, imports it and deletes it, so one build deleted the file the other was about to import. `load_kit_pcells` in the layout script now points Python's temporary directory at a private folder while the kit loads, and restores it after. Three builds started together all finished, each with the same 154.00 x 77.62 um core. `tests/test_layout.py` checks that the kit's files land in a private folder that is gone afterwards.
