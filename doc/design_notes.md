# Design notes

Failures met while building satreg, each with its cause and the fix, grouped by block. Within a block the latest state comes first. Each note names the rows it touched, and its figures name the run that showed them.

## Generator (`satreg_bias`)

### Carrier ripple on VDDH rectified through XCFF

Rows: `vddh_carrier_shift`, `vddh_step`.

XCFF, which nulls the VDDH step, also put the carrier ripple on VDDH onto the top of R, where M2 rectifies it and lifts I0 (entry 32 of the review table gives the review's figures). XCFF now takes VDDH through a low-pass: XRFF, an rhigh of about 1 MOhm, and XCFL, 0.5 pF to VSS, a corner near 300 kHz. It attenuates 10 MHz about thirty times and delays the VDDH edge that it passes by about 0.5 us. Hand runs on edited copies of the extracted netlist, whose decks were not kept and whose figures are therefore not given, showed that the output still shifts a little with XCFF taken out altogether, so the ripple also reaches the generator by other paths that the filtered XCFF partly cancels, and that 2 MOhm with the same capacitor left a larger shift than 1 MOhm. One resistor with its capacitor was kept.

The shift settles with the loop, because vref moves within about 100 us and the output follows it at the loop's pace, which at ss_cold takes about 300 us. The `vddh_carrier` bench therefore applies the ripple for 300 us after the power-up and takes the mean over the last 10 us. The figure depends on the time step. Over the first 70 us at tt the output's shift reads 0.080 mV with steps of at most 5 ns, 0.060 mV with 2 ns and 0.076 mV with 1 ns (`signoff sim benches/review.toml vddh_carrier_step --corner tt`, extracted). The figure does not converge as the step shrinks, so it should be read as good to about 0.02 mV. The bench holds the ceiling at 2 ns. On the extracted core the bench reads 0.116, 0.156 and 0.181 mV at tt, ss_cold and ff_hot (`make results`), and it takes 8 to 11 minutes a corner. Held for 500 us at ss_cold, the same circuit reads 0.156 mV over 300 to 310 us and 0.161 mV over 500 to 510 us (`signoff sim benches/review.toml vddh_carrier_long --corner ss_cold`, extracted), so at the slowest corner the bench's figure lies 0.005 mV under the figure after 500 us. At 0.1 uA instead of 5 uA it reads 0.128 mV at tt (`vddh_carrier_light`, the same way). A bench that skips cycles, such as a shorter run extrapolated to its end, was not adopted, because the shift settles with two time constants and its size already depends on the step.

What else the low-pass passes was looked at on the extracted core. It adds no path to VDDL or VOUT (the extracted netlist has no wiring capacitance from cff to either), and the 915 MHz VDDL rejection reads -58.5 dB at ff_hot as before (`ripple`, `make results`). VDDL ripple at 10 MHz, the subject of the carrier_shift row still pending, was not run on this core. Fast VDDH edges and both loads are the `vddh_step` bench's, below.

The `vddh_step` bench now steps VDDH up and down in 10 us and in 1 us, and the low-pass lowered its worst step. Before the low-pass, the 1 us up-step moved the output by 14.5 mV at tt (extracted, `signoff sim signoff/satreg.toml vddh_step --corner tt` with this bench on commit f2c9707's core), and with it the worst step reads 10.9, 9.5 and 10.7 mV at tt, ss_cold and ff_hot (`make results`).

The low-pass sits above the generator's ring, with XRFF turned on its side under XCFL. The core grew from 154.0 by 77.6 um to 154.0 by 89.5 um. The extracted netlist has 0.39 fF of wiring from VDDH to cff, against the 0.5 pF of XCFL.

### VDDH step null moved by the drawn core

Rows: `vddh_step`, `line`, `bias_start`.

On the extracted core a VDDH step from 1.8 to 3.3 V in 10 us moved the output by 10.8 mV and vref by 22.9 mV at ff_hot, against 4.7 and 12.4 mV on the schematic (`signoff sim signoff/satreg.toml vddh_step --corner ff_hot`, extracted and `--schematic`). The four largest couplings that the review named (VDDH to pgate and pcas, VSENSE and vref to itail) were not the cause: adding all four to the schematic moved the output by 0.03 mV, and taking them out of the extracted netlist changed nothing. Taking out single wiring capacitors found two others. The mirror's gate line ran along the edge of its well, 1 um from the substrate tie row, and carried 11.9 fF to VSS. On a VDDH edge that charge had to come through the XP2 diode, so every copy of I0 rose (removing it alone took the output to 7.0 mV and vref to 13.3 mV). About 6 fF from pcas, pr and isu onto xr went straight into iref.

Three changes were tried, each kept. A VDDH guard in poly and Metal1 between the gate line and the tie row took pgate's capacitance to VSS from 11.9 to 5.1 fF (8.9 mV, vref 16.2 mV). xr now runs on Metal4 under Cout's VSS plate (8.3 mV, vref 14.1 mV). XCFF grew from 6u by 6u to 7u by 7u, about 75 fF (7.2 mV, vref 11.4 mV). The bias block's null is back, since vref now kicks by 11.4 mV extracted against 12.2 mV on the schematic. The output still moves by 7.2 mV against 3.8 mV on the schematic (ff_hot, both with XCFF at 7u), and at tt and ss_cold by 7.0 and 6.4 mV extracted (10.3 and 9.1 before). The rest comes from the OTA's PMOS mirror gate, which has 4.8 fF to VSS and 2.7 fF to itail in the extracted core: taking those out of the netlist took the output from 8.3 to 5.7 mV with vref unchanged. XCFF cannot cancel it, because at 9u by 9u the output still moved 5.8 mV while vref swung by -19 mV. The row's limit is 20 mV, so the OTA's strap was left as drawn. DRC and LVS stayed clean. In the `bias_start` bench at tt, extracted, the worst of the 20 mismatch samples rose from 0.14% to 0.37%, which the new routing, not XCFF, causes (the same sample with XCFF at 6u gave 0.36%). The limit is 1%.

### Temperature coefficient just outside the stretch window

Rows: `tc` (stretch).

The model bench of `make results` gives -1.4914, -1.4853 and -1.4815 mV/C at tt, ss_cold and ff_hot, at the corner's VDDH, VDDL 1.2 V and 1 uA. The stretch window is -2.5 to -1.5 mV/C, so the row misses by 0.009, 0.015 and 0.018 mV/C.

At a fixed output the slope is close to (VOUT - VG0)/T - (XTI - α) k/q, where VG0 and XTI are the diode's fitted constants (about 0.95 V and 4.5 at tt) and α is the temperature exponent of I0, about 1.7 because rhigh falls by 2300 ppm/K. The share of the output carried by I0 Rs drops out of this expression, so no choice of Rs or R moves the slope without moving the output. Only a resistor with a higher temperature coefficient in R moves it, because it lowers α and lets Rs/R fall with temperature. We kept R in rhigh. The generator is specified with an rhigh resistor, and R and Rs of one material keep the output's spread over the resistor corners small, which a share of rppd in R would give up. An earlier study on schematic copies tried such changes, but its runs were not kept, so its figures are not given here and the row stays printed as missed.

### vref jumped on a fast VDDH edge

Rows: `vddh_step`.

With VDDH moved from 1.8 to 3.3 V in 10 us, the output moved by 22 to 24 mV at every corner and vref by up to 68 mV (schematic). The well of the iref shield sat on VDDH, so its drain junction fed about 10 fF times the edge rate into the reference, which has no low-impedance path. That shield now has a well of its own on its source, and the excursion fell to 3.8 to 4.6 mV.

### I0 moved 1.5% over the line at ff_hot

Rows: `line`, `vddh_step`.

The first generator with NMOS and PMOS cascodes still moved I0 by 1.48% for VDDH 1.8 to 3.3 V at ff_hot, against a budget of 0.5%, in a block run on the schematic whose deck was not kept. Two leakages grow steeply above 3 V: impact ionization in the M2 cascode, which holds off up to 2.6 V and returns its current on the diode side, and gate-induced drain leakage of the PMOS cascodes into ngate and iref. A short NMOS (XNS2) now takes the top of the M2 cascode's drop, and weak PMOS shields (XPS1, XPSREF) lift the PMOS cascode drains. A 55 fF MIM (XCFF) from VDDH to the top of R cancels the edge coupling into the loop (75 fF since the VDDH step fix above). The same block deck at ff_hot then gave +0.19%.

## Start-up (`satreg_startup`)

### Injector re-armed by a fast VDDH edge

Rows: `vddh_step`, `injector_fast`.

With the isu copy at a quarter of I0, as first planned, a 10 us VDDH edge from 1.8 to 3.3 V leaves isu 1.08 V below VDDH on its hold capacitor. At tt the injector then pushed 260 nA into ngate, vref reached 0.80 V and the output rose by 62 mV (schematic). The isu copy is now four times I0, so it keeps isu within a few tens of mV of VDDH during the edge. In steady state isu sits at VDDH, so the larger copy carries only the leak.

## VDDL detector (`satreg_detect`)

### Soft takeover of the OTA's dropout device

Rows: `function_mismatch`, `vddl_line`, `vddl_line_mismatch`, `vddl_rejection_low`, `carrier_shift`.

Until this release the takeover was four 1u/1u PMOS beside XM1 with VDDL on their gates. Their share of the tail changed by e only every n VT, so at ss_cold with VDDL at 0.75 V they already carried part of it. The output sat 4.4 mV under vref (`function` of `make results` at ss_cold on the core of commit 94f0bc3, extracted), it followed VDDL at 0.110 V/V at 10 Hz (`signoff sim benches/review.toml vddl_gain --corner ss_cold` on that core, extracted), and carrier ripple on VDDL was rectified in the devices' mean current and pulled the output down (design review, entry 27).

A takeover is needed because of the brown-out. With VDDL held 10 mV under the output for 1 ms and brought back in 1 us, the first cut's output rose 165 mV above its value at tt and 0.1 uA (`brownout` on the first cut's schematic), because the OTA wound vg up to the replica clamp while VDDL sat under the target.

The dropout devices are gone. `satreg_detect` compares a low-passed VDDL with VSENSE in a PMOS pair on I0/4 (idet, the copy XPDET in the bias block). The VDDL side is three units against one, and its NMOS mirror copies half of the VSENSE side against it, so the pair is off until VDDL comes within about nVT ln 6 of VSENSE (60 mV at 0 C and 80 mV at 70 C in schematic sweeps that were not kept). Below that point XN1 can no longer sink the VDDL side's current. The excess flows into XDM and XMS copies it five times onto vg, 1.25 I0 at most. Above the point XN1 holds the sense node near VSS and XMS is off, so the output is not moved at all. The RC of about 1 MOhm and 0.6 pF on the VDDL input averages the carrier before the exponential pair, and at about 150 kHz it still follows the 1 us edges of the brown-out benches.

The detector adds paths from VDDL (through XRLP and the pair) and from VDDH (through XPDET) to vg, so we looked at what they pass. With carrier ripple the output moves by at most 0.10 mV for 200 mV pp at 10 MHz on the VDDL pin at 0.75 V and 5 uA (`carrier_shift`), by 0.08 mV at 0.1 uA at ss_cold (the review deck `vddl_carrier_light`), and by at most 0.21 mV for 50 mV pp on the VDDH pin (`vddh_carrier_shift`). On fast edges, the 1 us VDDL returns of `brownout` overshoot by at most 1.7 mV at both loads, the 10 us VDDL dip to 0.4 V of `sequence` peaks at 0.644 V, the 10 us VDDL steps of `vddl_line` leave no settled change above 0.003 mV, and the 1 us VDDH steps of `vddh_step` move the output by at most 11.1 mV at both loads. All are from `make results`, extracted, except the review deck, which is extracted too.

### Phase margin at the onset of the takeover

Rows: `takeover_stability`.

Just below its switching point the detector adds its slope to the pair's, and in trial decks on the schematic that were not kept the margin at ff_hot and 0.1 uA was lowest with VDDL 75 to 80 mV above the output, where the takeover begins, not at the 70 and 45 mV of the row. With XMS eight times XDM (2 I0 at most) and the pair's mirror at one to one, the margin there was 45.2 degrees with Cc at 4 pF. The onset slope is the detector's largest current times its mirror ratio over the sum (g/(1+g) with g the ratio), so the mirror now copies half (g = 0.5) and XMS is five times XDM, which gave 52.3 degrees at that point in the same decks. A larger Cc raised the margin too, but it slows the start-up (see the pass device note). With 1.25 I0 the detector still holds vg in deep dropout, where VOUT falls under VDDL down to the pass device's on-drop.

### Pass device against VDDL rejection

Rows: `vddl_rejection`, `vddl_rejection_low`, `startup`, `clamp_trip_mismatch`. Both rejection rows are unmet.

The plan made the pass device longer at a constant IC, 600 um by 1.5 um, to bring its drain conductance under 1% of its source transconductance. Its rejection stayed at -30 dB from 5 kHz to 1 MHz, where the loop gain is below one, because most of VDDL now came through the gate. The device's gate-drain overlap capacitance grows with its width, 165 fF at 600 um, and with Cc it divides VDDL onto vg, which the follower passes on to the output. That path is Cgd over the gate's total capacitance whatever the length, so the drain-conductance term and the overlap term must both stay under about -44 dB for -40 dB in total.

The pass device is now 150 um by 1.5 um (IC about 1.3 at 5 uA), with about 40 fF of overlap, and the clamp's replica became seven 0.3u/10u units, so that the trip stays where it was (21.3 uA at ss_cold, `trip` of `make results`). The cases of `make pass-attempts`, in `doc/pass_attempts.md`, are the three recorded attempts at the two rows, each written up in `doc/attempts/`, which the rows' `out_of_reach` names. A larger Cc brings both rows to their limits, but the OTA slews vg up at I0 over Cc, so at 5.5 pF the output settled within 1% only about 2 ms after the ramp at ss_cold, and at 8 pF the `startup` row fails. With Cc at 5 pF, two of twenty mismatch samples of the `trip` bench at ss_cold had not settled by 2 ms, where the bench takes its 5 uA level, and read a trip of 6.2 uA (schematic, in a run that was not kept). Cc stays at 4 pF. Reaching -40 dB would take a gate that is held by more than the OTA's I0 can slew, for example a start-up boost of the OTA's tail, which this release does not have.

## OTA (`satreg_ota`)

### Mirror poles too low with 80 um loads

Rows: `stability`.

NMOS mirror loads 80 um long, as in the reference design, put about 750 fF on each mirror node and placed its pole at 26 kHz, only 5.4 times the unity-gain frequency. The loads are now 40 um long, and the first cut's schematic runs gave the lowest mirror pole at least 12 times the unity-gain frequency with the gain still above 73 dB. Those runs, and the ones on the 80 um loads, were not kept. On the extracted core at tt the two NMOS mirror gate nodes carry 199 and 197 fF, taken from their admittance at 100 kHz, and their poles sit at 61 and 63 kHz (`signoff sim benches/review.toml mirror_gate --corner tt`, extracted).

## Clamp (`satreg_clamp`)

### Clamp tripped in normal operation

Rows: `function`.

The first top-level run with ideal bias currents (tt, 5 uA) settled at VOUT = 0.12 V with vg at 0.67 V. The clamp's sense node had been written under an internal name, so the `ilim` port was left open, the replica's drain floated down to VOUT and the clamp PMOS held vg low. The sense node now is the `ilim` port itself.

## Layout

### TopMetal1 strap of cff too narrow

Rows: the DRC of `signoff/satreg_core.toml`.

The first drawing of XCFF's low-pass took cff from XRFF's via stack to XCFL's top plate on a TopMetal1 strap 1.3 um wide, and the kit's DRC flagged TM1.a (at least 1.64 um) at the strap (`signoff run signoff/satreg_core.toml`). The strap is now 1.7 um wide, and the DRC finds no marker. The change adds about 1.6 um2 of TopMetal1 to cff. `make crossings`, `make results`, the datasheet and the review decks named in the note on the carrier ripple were run after it.

### Two layout builds at once lost the kit's PCell modules

Rows: the `cut_injector` fault.

The clean-clone CI failed twice in the fault stage, once with FileNotFoundError on `rfcmim_code.py` and once on `via_stack_code_pre.py` in the temporary directory (build log of the cut_injector fault). signoff builds the faults' copies of the layout at the same time. The kit's PCell loader writes each preprocessed module to the temporary directory as `<module>_pre.py`, imports it and deletes it, so one build deleted the file the other was about to import. The PCell loader of the layout now points Python's temporary directory at a private folder while the kit loads, and restores it after. Three builds started together all finished, each with the same 154.00 x 77.62 um core. `tests/test_layout.py` checks that the kit's files land in a private folder that is gone afterwards.

### Top plates of Cc and Cout too close

Rows: DRC of `satreg_core`.

With Cc and Cout placed side by side over the generator and the OTA, 0.6 um apart on Metal5, their TopMetal1 plates came 1.37 um apart, and the kit's DRC flagged TM1.b (1.64 um). Cout moved 0.5 um to the right.

### npn13G2 lost under the thick-oxide marker

Rows: LVS of `satreg_core`.

The first generator layout laid one ThickGateOx region over the whole cell, as the HV devices need. Magic then found no npn13G2 and LVS failed on the reference. The region now has a hole over the transistor, which the kit's DRC accepts.

## Benches and simulation

### Second power-up of the stability bench

Rows: `stability`, and `make crossings`.

With XCFF's low-pass in the core, the `stability` deck at ss_cold (0 C, VDDH 1.8 V, VDDL 0.75 V) stopped with "timestep too small" on the npn13G2 in the power-up for its second load, after the light load's power-up and .ac had run (`signoff sim signoff/satreg.toml stability --corner ss_cold`, and the same point in `make crossings`). Each load's power-up completed when it was the first of the run. With the heavy load first the deck met at ss_cold and at its crossings, but on the schematic at tt the light load's .ac, whose operating point is a fourth power-up from zero, then ran for 18 minutes without finishing (`make results`), and reloading the circuit with `mc_source` between the loads did not help. The cause may be state that one transient leaves for the next in the npn13G2's VBIC model, as in the note on the output noise below, but that was not shown.

The `stability` bench is now a command bench (`satreg/stability_bench.py`) that runs `benches/stability.sp` once for each load in a folder of its own, so that no run powers up again after another load's .ac (each run still powers up for its op and again for its .ac, as the `ripple` bench does), and then takes the figures from both runs with the same post step as before. It meets at the three corners with a phase margin of at least 70.2 degrees (`signoff sim signoff/satreg.toml stability`, extracted) and at all 40 crossings. `make crossings` was then run again in full on the final layout, and every one of its 440 runs met.

### Output noise moved with a femtofarad

Rows: the model's noise, in the datasheet.

The output noise moved by up to 14% when XCFF or a few femtofarads of wiring were changed by 1%, with every node of the operating point the same to seven digits (entry 36 of the review table). In a study on copies of the project, whose runs were not kept, the model bench's noise moved the same way, and ngspice's per-device noise summary showed that only the reference diode XQ1 moved, and with it every device of the generator by one factor. ngspice 45's VBIC model, which the kit uses for the npn13G2, adds the companion conductance of each junction capacitance for the present time step to the small-signal conductances that it stores during a transient, and the set-up of .ac and .noise does not store them again. After `optran` the diode's gpi therefore followed the length of the last time step, which any change in the circuit or in reltol moves. The smallest deck that shows it is `benches/review/vbic_noise.sp`, XQ1 alone at 8 nA (`signoff sim benches/review.toml vbic_noise --corner tt --schematic`). After a plain op the diode's gpi is 5.7e-10 S and the noise at its base 167.6 nV/rtHz at 1 kHz, the shot noise of 8 nA across its small-signal resistance. After optran with 10 ns steps the same op gives 4.8e-7 S and 49.3 nV/rtHz. The model bench's reference deck checks that the kit's rhigh units make their noise.

The noise run now takes two ngspice runs. The first powers up with optran and prints every node. The bench writes them as .nodeset lines for the second, which finds a plain operating point from there and runs .noise. Both must be in the running state, vout and vref must agree within 0.1 mV, and every node that the second run does not read as exactly 0 V (the nodes joined only through capacitors) within 50 mV. In the model bench of `make results` (schematic, and the same on the extracted run) the largest change was 0.1 uV at tt and ss_cold. At ff_hot it was 16.9 mV, on the two inner nodes of the OTA's dropout device, which sits between two off PMOS with VDDL at 3.3 V and is set by their leakage, and every other node of that run's two outputs agreed within 0.1 uV. A first version held every node within 1 mV and stopped the bench there, so the tolerance on other nodes was widened, since a run that falls out of its running state moves vref and the bias lines by hundreds of millivolts. With the dropout device gone every node agreed within 0.1 uV at all three corners (the model bench's record in `make results`, schematic and extracted), so the tolerance on other nodes is 1 mV again. With the two runs, `make noise-perturbations` (`doc/noise_perturbations.md`) gave 164.630 uV rms at tt as drawn, and 164.629 to 164.632 uV with XCFF 1% narrower or wider in one or both sides and with reltol 1e-5, a spread of 0.002%. On the detector core it gives 159.581 uV as drawn and 159.580 to 159.583 uV under the same changes, again a spread of 0.002%. The ripple and stability benches also take their operating point from optran before .ac. The npn13G2 lies outside the loop and outside the path from VDDL to the output, but those benches were not run with two passes, so that was not checked.

### Model bench too slow for CI

Rows: `model_agreement`, `tc`, and the `rs_unit_skipped` fault.

With one 2.5 ms power-up for every operating point, the model bench took 8.5, 8.1 and 8.3 minutes at tt, ss_cold and ff_hot (`signoff sim signoff/satreg.toml model --corner CORNER`, extracted, on the commit before this change), and the planted fault reruns it at every corner. Most of it was the extracted core's 36 points at 257 s a corner at tt, then the regulator's 25 and the temperature deck's 34 at 89 and 117 s. A second `op` that starts from the first one's solution did not help in a trial deck, because ngspice's plain Newton run from there gave nan on every node and its fallback transient stopped with "timestep too small". A `.dc` sweep repeats the transient operating point at its first point and stops there on the npn13G2, as below.

The regulator, temperature and core decks now power up once a temperature, as the operating point of one `tran`, and step their supplies and load with PWL sources. Every point is held for 1 ms after a 10 us edge, and `option interp` puts one sample at the end of each hold. Point by point the held values came within 4 uV of the separate operating points at tt, the worst being VDDL 0.55 V at 0.1 uA, deep in dropout, which settles slowest. A 300 us hold was too short, since it left that point 11.7 mV high. The trial decks of this paragraph and the last were not kept. The core deck lost the corner's own point, which repeated its temperature point at the corner's supplies, so it prints 34 points. The bench now takes 2.0 minutes a corner, of which the bias block's nine power-ups take 30 s (2.1 to 2.2 minutes in the clean-clone run of `.ci/run`, whose total fell from 20 to 11.7 minutes), and `model_agreement` moved from 0.2043, 0.1252 and 0.2887 mV to 0.2050, 0.1296 and 0.2887 mV at tt, ss_cold and ff_hot (the same command on both commits, three corners run side by side).

### DC sweeps of the self-biased regulator

Rows: `model_agreement`, `tc`.

The first model decks swept temperature and VDDH with `.dc` after an `optran` operating point. ngspice repeats the transient operating point at the first point of every sweep and stopped there with "timestep too small" on VDDH and on the npn13G2, and a plain `.dc` without `optran` landed in the zero-current state (vref 0.06 V). Every point of the model decks then became its own `op` from a transient power-up, stepped with `alter` and `option temp`, and each was held to the generator's state check (the held points of the note above replaced them). The power-up was 4 ms at first. Once the model bench ran one simulation at a time it took about 9.5 minutes a corner (signoff sim at tt and ss_cold), and a planted fault reruns it at every corner. At ss_cold the regulator deck gave the same points within 12 uV after a 2 ms power-up and 111 s became 67 s, while 1 ms left the output up to 0.27 V short, so the decks power up for 2.5 ms. The run that showed this was made before the decks were committed in their present form, and its deck was not kept.

### Timestep too small on the npn13G2

Rows: every transient row, and `make crossings`.

`function` at ff with 0 C, VDDH 3.3 V and VDDL 0.75 V stopped at 0.485 ms with "timestep too small" on the reference transistor, in steady operation. A 100 ms VDDH ramp at tt and ss_cold stopped the same way at 27 and 44 ms, just as the generator took off. In both cases the step had grown to its ceiling (10 and 100 us) while the truncation estimate of the npn13G2's charges stayed small, because at nA its junction charges are a few fC. When the reference drifted or the generator's regenerative start set in, the next step missed by so much that each retry cut it by eight until it hit the floor. Changing chgtol, abstol or reltol did not help, and neither did trapezoidal integration. A tighter voltage tolerance (vntol 0.1 uV) cured the first case but not the ramp, and a smaller step ceiling cured the ramp at several times the run time. The option `trtol=1` (default 7) makes the step control trust its truncation estimate instead of discounting it sevenfold, and it cured both cases at no cost in run time. It is now in every simulation.

An earlier stall had a different cause. `output` and `bias_start` at tt stopped at about 0.44 ms of the 1 ms VDDH ramp while vref was rising through 0.5 V, because the default `chgtol` of 1e-14 C is larger than the charge on most nodes of a circuit that runs on nA and fF. Every simulation runs with `chgtol=1e-18` and `abstol=1e-14`, and the diode keeps `selft=0` because its self-heating is negligible at 8 nA.

On the detector core, the schematic run of `clamp_trip_mismatch` in `make results` lost one of its 60 runs: the `trip` deck at tt, sample 5, stopped with "timestep too small" at 6.7 us of the VDDH ramp, on the thermal node of Rs's last rhigh unit. The extracted run of the same row measured all 60 samples, and no other run of `make results` or `make crossings` stopped. The row stands as not measured on the schematic in `doc/results.md`. Its cause was not looked into further.

### Operating point in the zero-current state

Rows: `ripple`, `stability`.

With nodesets on the bias lines, the `ripple` operating point at ss_cold came out at vref = 0.08 V and 0.8 uA from VDDH, a state that no power-up reaches. The state check printed nan, as it should. The .ac benches now take their operating point from a 4 ms transient from zero (ngspice's `optran`), so the generator reaches its running state through its own start-up circuit, and the state check still guards the result.

### Ramped load and line measured the loop, not the regulation

Rows: `line`, `load`.

The first `load` bench ramped the load from 0.1 to 5 uA in 2 ms and took the peak-to-peak output over the ramp. At tt it read 15.1 mV, against 0.03 mV between the settled ends. At light load the regulator's output impedance is inductive above a few Hz, so a load ramp of 2.5 uA/ms shows up as an 8 mV step at its start. The limit is a static one, so `line` and `load` now step through five levels and take the spread of the settled means.
