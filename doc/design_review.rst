satreg design review
====================

The plan was reviewed before any design work by reviewers who had no part in it and who worked concrete cases through it by hand. A second review of the plan and the specification followed, again by reading only. A third review read the first cut's netlists and benches and ran short decks of its own (entries 12 to 16), and a fourth did the same for the dropout device that answered entry 12 (entries 17 to 20). A review of the plan for VDDL isolation and the output step followed, by reading the netlists and the kit's model cards (entries 21 to 26), a review of the signed-off core ran decks of its own on the extracted core (entries 27 to 31), a review of the VDDH step fix did the same (entries 32 to 36), and a review of the documents ran decks on the extracted core (entry 37). The reviews' own decks were not kept. Where a figure of theirs was run again, the entry names the deck in ``benches/review/`` and the ``signoff sim benches/review.toml`` command that made it. Where a part is not built yet, the entry names the row of the next release that will cover it, and ``signoff/pending`` lists it. The table keeps every finding that held, what was changed and which run covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Line regulation at every corner. M2's drain hangs under the PMOS diode and follows VDDH, so I0 moves by about 5% from 1.8 to 3.3 V and vref by 4 to 5 mV. The OTA leg into its PMOS diode adds a second Early term. Together they exceed the 4 mV limit.
     - serious
     - NMOS cascodes on M1 and M2, a cascode on the OTA leg whose gate rides on the pair's common source, and a long PMOS output mirror.
     - ``line`` at every corner.
   * - 2
     - VDDL arrives after VDDH, or dips during the reader's modulation. The OTA winds vg up towards VDDH, the pass device sees more than 3 V from gate to source, and when VDDL returns VOUT follows it towards 2 V until the OTA slews vg back.
     - serious
     - A replica of the pass device (``satreg_clamp``) senses the current the pass device would carry at the present vg and VOUT. Past about 50 uA it pulls vg down, so vg stays near VOUT plus the VGS of that current and VOUT rises at a limited rate when VDDL returns. It replaces the vref-referenced clamp of the plan because a clamp that senses vg directly loads the OTA in normal operation, while the replica draws nothing below its trip point.
     - ``sequence`` with the project's own row ``sequence_peak`` (at most 0.9 V) at every corner and both loads.
   * - 3
     - The start-up leak cannot be sized for 0 to 70 C, since an off HV NMOS changes by a factor of hundreds. Sized for ss_cold it beats the I0 copy at ff_hot and the injector never releases. Sized for ff_hot it cannot discharge isu after a fast ramp when cold.
     - serious
     - The leak is sized at ff_hot, under a third of the isu copy. A MIM capacitor holds isu low on any ramp, so start-up no longer relies on the leak. The isu copy is a strong one and keeps the injector off after start-up.
     - ``bias_start`` (1 ms ramp) and ``startup`` (10 us ramp) at every corner, with the injector current as the project's own row ``injector``, and ``bias_start_mismatch`` with 20 samples at each corner. The own row ``vddh_dip`` (VDDH at zero for 100 us, output error 2 ms after it returns) at every corner and at every crossing of ``make crossings``.
   * - 4
     - A dead generator passes. A settling error against the run's own final value reads 0% when nothing starts, and an .ac run whose operating point fell into the zero-current state shows a rejection far below -40 dB.
     - serious
     - Every bench checks vref (0.45 to 0.75 V) and the VDDH current (above 20 nA) where it measures, and prints nan otherwise. The .ac benches take their operating point from the end of a 4 ms transient from zero (ngspice's ``optran``), so the generator starts through its own start-up circuit, and check the state they got.
     - Every bench, through ``satreg.post``, and every point of the ``model`` bench. The planted fault ``cut_injector`` (the injector's drain via left out), which ``bias_start`` catches.
   * - 5
     - Phase margin at ff_hot. I0 spans 0.7 to 1.7 times its typical value, and with the MIM at bcs and Cc of 2.5 pF the crossover sits at 0.6 of the 22 kHz light-load pole.
     - serious
     - Cc is 4 pF drawn, sized with the MIM at bcs and the highest I0. The OTA's 40 um NMOS mirrors put 199 and 197 fF on their gate nodes (sink_gate and leg_gate, extracted core at tt), with their poles at 61 and 63 kHz.
     - ``stability`` at every corner and both loads. The gate capacitance from ``mirror_gate`` (``signoff sim benches/review.toml mirror_gate --corner tt``, extracted).
   * - 6
     - Output window. M2's body is at VSS, so the drop across R is VT ln 2 rather than n VT ln 2, and vref came out 20 mV low. The offset budget also missed the reference, where M1 and M2 mismatch reaches vref multiplied by about 5.
     - serious
     - R and Rs are built from one rhigh unit in the ratio 2 to 7, which sets I0 Rs to 3.5 VT ln 2 and centres vref at 0.600 V. M1 is 100 um2 and M2 is two separate instances of M1.
     - ``vout`` at every corner and ``vout_mismatch`` with 20 samples at each corner. The common-centroid array belongs to the layout.
   * - 7
     - The output coefficient comes out near -1.5 mV/C, at the edge of the stretch window, because I0 rises with temperature and flattens VBE.
     - minor
     - None adopted. The model bench of ``make results`` gives -1.491, -1.485 and -1.482 mV/C at tt, ss_cold and ff_hot, so the row misses its window by 0.009 to 0.018 mV/C. At a fixed output the slope does not depend on how the output is split between VBE and I0 Rs. Only a resistor with a higher temperature coefficient in R moves it, at the cost of R and Rs no longer tracking over the resistor corners, so the generator keeps its rhigh R. The design note on the temperature coefficient gives the analysis.
     - Stretch row ``tc`` from the ``model`` bench at every corner, printed as missed.
   * - 8
     - Start-up time at ss_cold is about 1 ms rather than 0.5 ms, with the lowest I0 slewing Cc.
     - minor
     - The budget is 1 ms, inside the 2 ms of the specification.
     - ``startup`` at ss_cold.
   * - 9
     - Pass-gate headroom at ss_cold and 5 uA. With the body effect the pass VGS is large and little is left below the OTA's swing.
     - minor
     - Pass device of 200 um at the minimum HV length, in weak inversion up to 5 uA. For the VDDL rejection of entry 24 it is now 150 um by 1.5 um, about IC 1.3 at 5 uA, and vg at ss_cold and 5 uA sits at about 1.46 V (trial decks on the schematic, not kept), still under the OTA's swing.
     - ``load`` at ss_cold (VDDL 0.75 V). The runs at 1.8 V across the crossings belong to the corner work.
   * - 10
     - OTA headroom. A cascoded tail needs two saturation voltages, and input wells on VDDH add body effect.
     - minor
     - Plain tail source, input wells on the common source.
     - ``function`` at ss_cold.
   * - 11
     - A fast VDDH rise in normal operation (1.8 to 3.3 V in 10 us) leaves isu behind on its capacitor while only a weak I0 copy charges it. The injector then conducts again, pushes I0 and vref up, and the OTA lifts VOUT. No row moved VDDH quickly while the generator ran.
     - serious
     - The case held: with a copy of I0/4 the run at tt gave 260 nA from the injector, vref at 0.80 V and a 62 mV output excursion. The isu copy is now 4 I0, so it slews the isu capacitor as fast as the supply moves, and the iref shield has a well of its own so that the edge does not couple into vref.
     - The project's own row ``vddh_step`` (VDDH 1.8 to 3.3 V in 10 us at both loads, output excursion at most 20 mV) at every corner.
   * - 12
     - Brown-out. VDDL sags just under the output for 1 ms and returns in 1 us. vg winds up to the replica clamp's trip, and the output then overshoots by about n VT ln(I_trip / I_load), 274 mV at ff_hot and 0.1 uA in a review deck on the first cut, which was not kept. No bench reached the case.
     - serious
     - A small PMOS beside the OTA's reference input, with its gate on VDDL, makes the loop regulate to just under VDDL in dropout instead of winding up. The overshoot fell to at most 47 mV, at ff_hot. The design note on the brown-out has the numbers. The detector of entry 23 has since replaced the PMOS, and the row still runs on it.
     - The project's own row ``brownout`` (at most 150 mV) at every corner, both loads, and at every crossing.
   * - 13
     - The comments and README gave the clamp trip as 50 uA, while it spans about 20 uA at ss_cold to 325 uA at ff_hot.
     - minor
     - Comments and README corrected. The trip is now measured as a load up to which the output stays within 10 mV of its value at 5 uA, a lower bound set by the trip bench's load levels.
     - The project's own rows ``clamp_trip`` (at least 10 uA) at every corner and ``clamp_trip_mismatch`` with 20 samples at each corner.
   * - 14
     - Load release from 5 to 0.1 uA in 1 us lifts the output by 108 mV at ff_hot, and no row covered the falling edge.
     - minor
     - ``droop`` now releases the load at 3 ms.
     - The project's own row ``release_overshoot`` (at most 150 mV) at every corner.
   * - 15
     - ngspice stopped with "timestep too small" on the npn13G2 at some crossings and on a 100 ms VDDH ramp.
     - minor
     - Every simulation runs with ``trtol=1``. The design note on the npn13G2 gives the cause.
     - ``make crossings``, recorded in ``doc/crossings.md``.
   * - 16
     - The README said that the loop takes over without overshoot when VDDL returns, and entry 4 said that the .ac benches start from nodesets.
     - minor
     - The README now says that VOUT climbs back to vref at the loop's pace when VDDL returns, and entry 4 that the .ac benches take their operating point from the end of a 4 ms ``optran`` power-up.
     - No run, since both were wording fixes.
   * - 17
     - The dropout device's own offset. As first drawn (one 0.6u/1u PMOS), it held VOUT only 8.5 to 24 mV under VDDL in deep dropout, while its threshold mismatch is about 5.8 mV sigma. In the review's kit mismatch samples at ss and 70 C (a deck that was not kept), 22 of 200 lost the margin and wound vg up to the clamp again, and one reached 148 mV of overshoot after a 20 ms dip 73 mV deep.
     - serious
     - The device is now four 1u/1u PMOS, two in series in each of two branches, which doubles its W/L and quadruples its area. The review's decks, which were not kept, gave a margin of 25.6 mV mean, 3.1 mV sigma and 19.2 mV at least over 40 samples at ss and 70 C. The cost is about 1 mV more output error at VDDL 0.75 V and 0 C. The detector of entry 23 has since replaced the device, and the row still runs on it.
     - The project's own row ``dropout_mismatch`` (VDDL 70 mV under the output for 10 ms, 0.1 uA, at 70 C, 20 samples at each corner, at most 150 mV).
   * - 18
     - With VDDL 1 ms late, the dropout device holds vg near 0.1 V instead of the clamp's 0.66 V, so the output reaches 1% of its value later. With VDDL 1 ms after VDDH it settles within 1% 1.21 ms after VDDL's edge at ss_cold and 0.1 uA on the extracted core and 1.19 ms on the schematic, against 0.63 ms for the first cut in a review deck that was not kept.
     - minor
     - None, since no row is near its limit. The design note no longer says that a late VDDL benefits. With the detector of entry 23, which pulls vg down while VDDL is missing, the output settles within 1% 1.00 ms after VDDL's edge (``late_vddl`` on the present core, extracted).
     - ``sequence`` at every corner. The settling time from ``late_vddl`` (``signoff sim benches/review.toml late_vddl --corner ss_cold``, extracted and with ``--schematic``).
   * - 19
     - The documents described a sharper takeover than the circuit has. At ss and 0 C with 5 uA the review's decks, which were not kept, found the output already 2.8 mV low at VDDL 0.75 V and 9.4 mV low at 0.70 V.
     - minor
     - The README now calls the takeover soft and gives the output's drop from the model bench of ``make results`` at ss_cold with 5 uA, 4.2 mV at VDDL 0.75 V (extracted) and 14.5 mV at 0.70 V (schematic). The design note on the dropout device gives the output's offset at VDDL 0.75 V and its gain from VDDL. The detector of entry 23 has since replaced the soft takeover, and the README gives its figures.
     - No run, since this was a wording fix. The README's figures come from the model bench of ``make results``.
   * - 20
     - Near the bottom of VDDL's range the output follows VDDL. The review's schematic decks, which were not kept, gave 0.077 V/V at DC with VDDL 0.75 V at ss and 0 C, against 0.003 V/V without the dropout device. With VDDL at 0.75 V and 5 uA at ss_cold the output follows at 0.110 V/V (-19.2 dB) at 10 and 100 Hz on the extracted core, and at -19.2 dB on the schematic as well (entry 28), so the review's schematic figure understated it. No row covers it yet, and the load row sees only 0.4 mV through the 1 kOhm source.
     - minor
     - The takeover detector of entry 23 replaced the dropout device. At ss_cold with VDDL at 0.75 V and 5 uA the output now follows VDDL at -75.3 dB at 10 Hz (``vddl_rejection_low`` of ``make results``, extracted), and the output at 0.75 V is within 0.003 mV of its value at 3.3 V.
     - ``vddl_line``, ``vddl_line_mismatch`` and ``vddl_rejection_low`` at every corner, on the extracted core.
   * - 21
     - Down-step of the planned output step, 0.75 to 0.6 V, at 0.1 and 5 uA. A limit on vg leaves the pass device carrying the whole light load, a replica spreads too far over the corners, and the OTA alone slews Cc too slowly, so the output undershoots by 30 to 200 mV.
     - serious
     - In the plan: a sink on VOUT that conducts only while VOUT is well above its target, or a tail boost while VOUT and vref are far apart.
     - Next release (the output step is not built).
   * - 22
     - Stability in the takeover. A VDDL detector that steers the tail has up to three times the pair's gain across its transition, which can take the phase margin from 70 to about 35 to 43 degrees. ``stability`` breaks only VSENSE and runs where the detector is off.
     - serious
     - The detector reads VSENSE, so it sits inside the loop that ``stability`` breaks. Its slope adds to the pair's just below its switching point, which in trial decks on the schematic (not kept) left 45.2 degrees at ff_hot and 0.1 uA with VDDL 80 mV above the output when XMS could take 2 I0. XMS now takes at most 1.25 I0 and the NMOS mirror copies half the VSENSE side, which halves the slope at the onset. The margin is at least 61.2 degrees at the four cases of every corner (``takeover_stability`` of ``make results``, extracted) and 62.4 degrees over the crossings.
     - The project's own row ``takeover_stability`` (VDDL 70 and 45 mV above the output, 0.1 and 5 uA, at least 45 degrees) at every corner, and at every crossing of corner, temperature and VDDH in ``make crossings``.
   * - 23
     - Takeover window against the output's spread at ss, 0 C and VDDL 0.75 V. A sample 3 sigma high leaves about 90 mV between VDDL and VOUT, where 1 to 2% of the tail is already steered.
     - serious
     - A detector (``satreg_detect``) compares VDDL, averaged by an RC, with VSENSE in a pair of three units against one and pulls vg down through a mirror only once VDDL falls under about nVT ln 6 above VSENSE, near 60 mV at 0 C and 80 mV at 70 C (schematic sweeps, not kept). Above that point it takes nothing from the loop. Over 20 samples the onset moved by 2.5 mV sigma at ss_cold on the schematic (a trial deck, not kept), and the output at VDDL 0.75 V stays within 0.0034 mV of its value at 3.3 V over every sample (``vddl_line_mismatch``).
     - The project's own rows ``vddl_line`` and ``vddl_line_mismatch`` (VDDL stepped from 0.75 to 3.3 V, the spread of the settled levels, 0.1 and 5 uA, 20 samples at every corner, at most 1 mV), on the extracted core.
   * - 24
     - -40 dB of VDDL rejection at VDDL 0.75 V. With 4.5 VT across the pass device, diffusion alone sets its drain conductance over its source transconductance to about 0.011, whatever its length.
     - serious
     - Unmet. A longer pass device at the old IC (600 um by 1.5 um) stayed at -30 dB, because VDDL reaches vg through the gate-drain overlap, which grows with the width. The pass device is 150 um by 1.5 um, and ``vddl_rejection`` reads -36.9 dB and ``vddl_rejection_low`` -29.0 dB, both at ss_cold and 5 uA (``make results``, extracted). A larger Cc would hold vg, but then the OTA slews it up too late for ``startup``. The three recorded attempts are in ``doc/attempts/``, with their figures from ``doc/pass_attempts.md`` (``make pass-attempts``), and both rows stand in ``signoff/pending`` with ``out_of_reach`` naming those records.
     - The project's own rows ``vddl_rejection`` (VDDL at least 0.85 V, at most -40 dB) and ``vddl_rejection_low`` (VDDL 0.75 V, at most -30 dB), worst from 10 Hz to 3 GHz at 0.1 and 5 uA, at every corner, on the extracted core. ``make pass-attempts`` for the attempts.
   * - 25
     - Input of the planned level shifter at 70 C, VDDH 3.3 V and ss. STEP high equals the output, which can sit as low as 0.486 V, while a shifter sized for 0.54 V keeps only a fraction of its current.
     - serious
     - In the plan: the shifter toggles with STEP high from 0.48 to 0.83 V, sized at ss, 70 C and VDDH 3.3 V.
     - Next release (the shifter is not built).
   * - 26
     - OTA tail in step mode at ss, 0 C and VDDH 1.8 V. The common source sits at about 1.53 V, while the tail's cascode holds I0 only to about 1.5 V.
     - minor
     - In the plan: a tail of less drop.
     - Next release: ``function`` in step mode at ss_cold.
   * - 27
     - Carrier ripple rectified in the dropout devices. At ss_cold, VDDL 0.75 V and 5 uA, 196 mV pp at 10 MHz on VDDL pulls the output down by 8.2 mV, because the devices already conduct and their mean current grows with the ripple.
     - serious
     - The dropout devices are gone. The detector's pair sees VDDL through an RC of about 1 MOhm and 0.6 pF (a corner near 150 kHz), so the carrier is averaged before the exponential pair, and at the bottom of VDDL's range the detector is off. With 200 mV pp at 10 MHz on the VDDL pin at 0.75 V the output moves by at most 0.10 mV (``carrier_shift`` of ``make results``, extracted), and by 0.08 mV at 0.1 uA at ss_cold, still moving by 0.24 mV over the last 100 us of its 300 us (``signoff sim benches/review.toml vddl_carrier_light --corner ss_cold --at vddl=0.75``, extracted). What is left comes from the pass device itself, whose mean current falls in the ripple's troughs until the loop lifts vg.
     - The project's own row ``carrier_shift`` (VDDL 0.75 V, 5 uA, at most 1 mV) at every corner, on the extracted core, and the review deck ``vddl_carrier_light`` at 0.1 uA.
   * - 28
     - The extracted core follows VDDL at 0.110 V/V (-19.2 dB) at 10 and 100 Hz at ss_cold, VDDL 0.75 V and 5 uA, and at -25.5 to -27.4 dB from 7 to 30 kHz (``vddl_gain`` at ss_cold, extracted, the kHz figures from its sweep). Entry 20 understated it.
     - moderate
     - Entry 20 corrected to the extracted figure. The detector of entry 23 replaced the dropout devices. At ss_cold with VDDL 0.75 V the output follows VDDL at -75.3 dB at 10 Hz, and at -29.0 dB near 15 kHz, which is entry 24 (``vddl_rejection_low`` of ``make results``, extracted).
     - The project's own rows ``vddl_line``, ``vddl_line_mismatch`` and ``vddl_rejection_low`` at every corner, on the extracted core.
   * - 29
     - Function under mismatch at ss_cold and VDDL 0.75 V. Over 6 samples of the extracted core the output sat 0.27 to 7.98 mV under vref, against the row's 10 mV, and no row combines 0 C, VDDL 0.75 V and mismatch.
     - moderate
     - As entry 27. With the detector off at VDDL 0.75 V the output sits within 4.34 mV of vref over 20 samples at every corner (``function_mismatch`` of ``make results``, extracted). The largest are samples whose OTA offset holds them about 4 mV off at every corner, so the VDDL level no longer matters.
     - The project's own row ``function_mismatch`` (20 samples at every corner, at most 10 mV), on the extracted core.
   * - 30
     - VDDH step on the extracted core at ff_hot. The output moved by 10.8 mV against 4.7 mV on the schematic, and vref kicked by 22.9 mV against 12.4 mV, because the extracted couplings moved the null that XCFF was sized for on the schematic.
     - minor
     - The cause was 11.9 fF from the PMOS mirror's gate line to VSS and about 6 fF onto xr, not the four couplings named. A VDDH guard beside the gate line, xr moved to Metal4 and XCFF at 7u by 7u bring vref's kick to 11.4 mV extracted (12.2 mV schematic) and the output's excursion to 7.2 mV. The OTA's mirror gate keeps 3.4 mV of the gap to the schematic, within the 20 mV limit.
     - The project's own row ``vddh_step`` at every corner, on the extracted core.
   * - 31
     - 915 MHz rejection falls from -64.4 dB on the schematic to -58.5 dB extracted, because 14.2 fF of wiring couple VDDL to VOUT.
     - minor
     - The pass device was redrawn with its VDDL strap above it and its VOUT strap below it, and no VDDL wire runs beside a VOUT or VSENSE wire. The extracted core holds 3.05 fF from VDDL to VOUT, most of it inside the device (``signoff extract signoff/satreg_core.toml``), and the 915 MHz rejection is -74.4 dB at worst (``ripple`` of ``make results``, extracted).
     - ``ripple`` at every corner, on the extracted core.
   * - 32
     - Carrier ripple on VDDH rectified through XCFF. At tt with 50 mV pp at 10 MHz added on the VDDH pin and 5 uA, XCFF put 57% of the pin's ripple on the top of R, where M2 rectifies it, and vref rose by 5 to 8 mV at the three corners, still rising after 70 us. 200 mV pp lifted the output by 82 mV.
     - serious
     - XCFF takes VDDH through a low-pass of one rhigh (XRFF, about 1 MOhm) and a 0.5 pF MIM to VSS (XCFL), a corner near 300 kHz. One rhigh unit without the capacitor, as first proposed, was not enough. On the extracted core 50 mV pp now moves the output by 0.116, 0.156 and 0.181 mV at tt, ss_cold and ff_hot after 300 us of ripple (``make results``). The datasheet states the ripple that the IP tolerates.
     - The project's own row ``vddh_carrier_shift`` at every corner, on the extracted core (``signoff sim signoff/satreg.toml vddh_carrier``), and ``vddh_carrier_long`` and ``vddh_carrier_light`` of ``benches/review.toml``.
   * - 33
     - A fast VDDH edge fires the start-up injector again. At tt a 1.8 to 3.3 V step in 1 us at 0.1 uA moved the output by 14.5 mV, and the down-step was not run.
     - moderate
     - The ``vddh_step`` bench now steps VDDH up and down in 10 us and in 1 us at both loads. With XCFF's low-pass of entry 32 the worst step reads 10.9, 9.5 and 10.7 mV at tt, ss_cold and ff_hot, extracted (``make results``). The datasheet states the edges covered.
     - The project's own row ``vddh_step`` at every corner, on the extracted core.
   * - 34
     - The load-release overshoot is worst at crossings that ``make crossings`` did not run, and neither ``droop`` nor ``vddh_step`` was among its benches.
     - minor
     - Both benches are now in ``make crossings``. Over their 40 crossings each, the release overshoot reads at most 113.1 mV (ss_cold's devices and passives at 70 C, VDDH 1.8 V, VDDL 3.3 V) and the droop 124.3 mV (tt at 70 C, VDDH 1.8 V, VDDL 3.3 V), and ``vddh_step`` at most 12.2 mV (ss_bcs at 0 C, VDDH 1.8 V, VDDL 3.3 V), all met.
     - ``make crossings`` (``doc/crossings.md``).
   * - 35
     - The ``injector`` rows measure a copy of the injector built from the voltages at its terminals, not the drawn device, so a cut injector still reads as working.
     - minor
     - The rows now say that they give the current of a correct injector at the voltages found on the simulated one, and that LVS covers the drawn device.
     - Reading of ``signoff/satreg.toml``, and the LVS of ``signoff/satreg_core.toml``.
   * - 36
     - The output noise is not reproducible. On the extracted core a 1% change of XCFF, a few femtofarads of wiring or reltol 1e-5 moved the noise at 1 kHz between 2.16 and 2.47 uV/rtHz, with the same operating point.
     - moderate
     - The cause is in ngspice 45's VBIC model, which the kit uses for the npn13G2. After ``optran`` the reference diode's stored small-signal conductance still holds the companion conductance of the last time step, which any small change moves. The model bench now takes .noise at a plain operating point that starts from the powered-up nodes, and ``make noise-perturbations`` (``doc/noise_perturbations.md``) gave 164.630 uV rms at tt as drawn, and 164.629 to 164.632 uV with XCFF 1% narrower or wider in one or both sides and with reltol 1e-5, a spread of 0.002%. On the detector core it gives 159.581 uV as drawn and 159.580 to 159.583 uV under the same changes, again a spread of 0.002%. A study on copies of the project, whose runs were not kept, did not reproduce the review's 2.08 uV/rtHz with XCFF at 5.9 um, and found its 3.6 fF wiring capacitor between VSS and xr, not the middle of R.
     - The model bench's noise run at every corner, ``make noise-perturbations``, and ``vbic_noise`` of ``benches/review.toml``.
   * - 37
     - The documents gave the trip bench's lower bound as the highest load, and the late-VDDL settling without its load's 50 mV threshold.
     - minor
     - Both statements now name these bounds.
     - ``trip`` and ``late_vddl``.
