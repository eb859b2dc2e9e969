=============
Design review
=============

The preamplifier and its primitives follow the plan in bodkin-cells
architecture. That plan went through a design review, whose thirteen findings
(DR1 to DR13) each changed the plan and named a test or run that must cover
the change. A second review of the plan then worked five further cases, which
are DR14 to DR18. The plan with those five then had a review of its own, and
that review of the revision gave DR19 to DR23. The sizing study's first full
run of the chosen design, with the servo feedback in place, gave DR24 to DR27,
and a review of the plan as those four changed it gave DR28 to DR32. This page
gives every finding with the state of its test in the project.

The failing cases of DR1 to DR13 come from the design review's small ngspice
decks of the planned sizes on the schematic, before any layout. Those of DR14
to DR18 were computed from the plan's own numbers. Those of DR19 to DR23 come from
small schematic decks of the starting sizes where they are marked as
simulated, and from hand calculations otherwise. Those of DR24 to DR27 come
from the sizing report of that first run and from probe runs of its decks,
changed one element at a time. Those of DR28 to DR32 come from hand
calculations, and from ngspice runs where a hand calculation could not settle
a case.

The project at present holds its skeleton, CI, the mos_fingers, mirror_cascoded,
cap_array, ring_substrate, ring_nwell and route_shielded primitives,
the sizing study, which sizes the core and its DC feedback on the schematic,
the preamplifier's hand-written netlist ``blocks/csa/csa.spice``, which
the study runs as its chosen design, and the signoff benches of that netlist
on the schematic. Figures in the Status column come from
the sizing report written at commit ab44684, whose every figure equals that of the report written at 6a787ac, which the rows below name, except DR26, DR29 and DR30, which name the report written at 194aa5b with the servo's start-up timer, with the chosen servo feedback
and its rest reference from VREF in place unless a status says otherwise. The study sizes the core at the seven corners and at six
crossings, with an analysis-only DC servo in place of the DC feedback. The
crossings are mos_ss at -20 C and mos_ff at 85 C, each at 1.08 V and 1.32 V,
mos_ff at 85 C with cap_wcs and res_wcs, and mos_ss at -20 C with cap_bcs and
res_bcs. Two alternatives were sized. One is a short M3 with a regulated
cascode (booster M6 and M7), and the other a long M3 on its own VCN bias with
more current and a compensation capacitor at AOUT. The regulated cascode was
chosen, because it meets 7 of the 8 sizing targets against 3 for the long M3.
The DC feedback study then runs the plan's three candidates with the chosen
core, chooses the servo and puts it in place of the analysis-only servo at
every corner and crossing. With the servo in place the design meets 6 of the
8 targets. A figure of the core without its feedback, under the analysis-only
servo, is labelled as such. The whole study runs outside CI, and CI repeats
the chosen design at tt against the report (DR27). Most covering tests are
still to come with later parts of the plan.

Findings of the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 13 7 21 19 17 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - DR1
     - The cascoded load has no headroom.
     - serious
     - AOUT rested at VREF - VSG1, and VSG1 is 0.37 V at tt 27 C (0.27 V at ff 85 C, 0.45 V at ss -20 C). M4 and M5 need 0.61 to 0.85 V, so both sat in triode, with a gain of 30 to 480 and an efficiency of 54 % to 95 %.
     - The DC feedback holds AOUT near 0.6 V whatever VSG1 is. M4 and M5 run in weak or moderate inversion, and the sizing script asserts VDS of at least VDSsat + 50 mV.
     - A sizing script test of the headroom assertion at ss_cold and ff_hot, and the post-layout efficiency row. These come with the sizing script and the preamplifier layout.
     - With the servo in place, the least margin in the sizing report's targets is -60.31 mV, DB's at ff_hot_low with AOUT at 0.547 V, so the target of VDSsat + 50 mV is unmet. DB is one of the servo's picoamp devices that miss the margin at every point of the window bench's sweeps at tt_hot, ss_hot and the ff 85 C corners, while M4 and M5 keep it at the rest at every corner, crossing and leakage, where the rest point lies inside AOUT's window (DR28). With +1 nA of leakage the margin at ff_hot_low is -69 mV, DA's (DR9, DR28). The core without its feedback, with AOUT held at 0.62 V by the analysis-only servo, kept every amplifying or bias transistor at least 60.02 mV above VDSsat at every corner and crossing, least MR2's at ff_hot_low. The post-layout efficiency row is not run yet.
   * - DR2
     - The open-loop gain is near 1000 rather than 7000.
     - serious
     - The folded side reaches only 0.85 to 1.0 MOhm, so A is 905 to 1100. The efficiency is 97.3 % at ss 85 C, and a 10 us reset decay takes it to 96.3 %.
     - A of at least 5000 at the worst corner, with M1 at L 0.5 um, M3 at L 2 um or more and more VDS for M2 (or a boosted cascode). The ballistic deficit is held to 0.3 %.
     - The sizing script's gain and efficiency budget at every corner, and the efficiency row over corners and mismatch. These come with the sizing script and the preamplifier benches.
     - With the servo in place, the least open-loop gain in the sizing report is 1.083e4 at ff_hot_low, against the target of 5000. The efficiency includes the feedback, so no deficit is set aside for it, and it is at least 99.59 % at ss_cold_low against 98.5 %. The servo's ballistic deficit is at most 0.153 % (ss_cold_low, +1 nA) against 0.3 %. The long cascode, as a core without its feedback, reaches a gain of only 937.4. The efficiency row is not written yet.
   * - DR3
     - M3 and M4 cannot share one cascode bias.
     - serious
     - M3 needs a gate bias of 0.64 V or more, while M4 needs 0.19 V or less.
     - Separate VCN and VCP legs are taken from IBIAS and counted in the current budget.
     - The sizing script's headroom assertion and the supply current row. These come with the sizing script and the pulse bench.
     - M3's gate is driven by the booster and M4 has its own VCP leg, so no cascode bias is shared. With the servo in place, the supply current with the bias legs is at most 114.8 uA at ss_cold_high in the sizing report, against the target of 120 uA. The supply current row is not written yet.
   * - DR4
     - Supply rejection falls short of 30 dB.
     - serious
     - With M4's gate on VSS, gds5 (1.06 uS at tt, 1.25 uS at ff 85 C) couples VDD into AOUT, whose impedance at CD 5 pF is about 21 kOhm. The rejection is 26.9 dB at tt and 23.9 dB at ff 85 C.
     - VH and VCP are derived from VDD. The sizing script checks the mid-band VDD gain against 36 dB.
     - The sizing script's supply gain at every corner, and the supply rejection row. These come with the sizing script and the psrr bench.
     - VH, VCP and the booster load are derived from VDD. With the servo in place, the least rejection in the sizing report is 40.05 dB at ss_cold_low, above both the locked 30 dB and the sizing target of 36 dB, now that the servo's rest reference VREST is a replica of N2 instead of a divider of VDD (DR24). The core without its feedback gives at least 39.96 dB, at ff_hot_low, which also meets both. The supply rejection row is not written yet.
   * - DR5
     - Device primitives without ties fail the latch-up rules.
     - serious
     - LU.a and LU.b flag every finger of an nMOS cell without a p-tap. A pMOS cell leaves its n-well floating, with no metal for the bulk label.
     - Every device primitive draws its own ties, on by default, with the bulk pin on metal and in the netlist.
     - DRC and LVS of the nMOS and pMOS cases of mos_fingers in ``signoff run signoff/primitives.toml``.
     - Exists for mos_fingers. The other device primitives are not drawn yet.
   * - DR6
     - CI does not fit a 2-core machine.
     - serious
     - 30 minutes on 8 cores is 240 core-minutes, about 120 minutes on 2 cores against a limit of 60. The count of about 200 simulations grows to about 470 once rebuilds, primitive rows and DRC runs are included.
     - A budget of 90 core-minutes, short forms of every bench with fixed counts, and a measured figure.
     - The time of ``make test`` pinned to two CPUs, first measured and recorded in the report "CI time of make test".
     - Measured for the skeleton. It is repeated in every closing note.
   * - DR7
     - The leakage bench cannot see the leakage's noise.
     - serious
     - ``.noise`` takes sources as noiseless and ``.tran`` has no device noise. The bench would have left out the 107 e- of shot noise that 1 nA gives at 1 us.
     - Device noise comes from ``.noise`` and shot noise from a fixed-seed trnoise transient through the same CR-RC weighting, added in quadrature.
     - A test that the shot part gives 107 e- for 1 nA on an ideal circuit. It comes with the leakage bench.
     - Built. The leakage bench of ``signoff/csa.toml`` takes the devices' noise from ``.noise`` with the leakage flowing and the leakage's shot noise from a current of 2 q I through an ideal CR-RC of 1 us on AOUT over 100 us (1 ms in its long form), and adds them in quadrature. The current is a trrandom source of Gaussian samples held for 5 ns, which repeats from the run's seed; the first form used trnoise, which signoff's notes say does not repeat, and the CI run at 68128e4 on a fresh clone gave 391.92 e at ff_hot with -1 nA where a run of the same commit's benches in the working tree had given 392.42 e. With trrandom the CI run at c1b55cf on a fresh clone gives at most 399.02 e, at ff_hot with -1 nA, against the stretch row's 500 e, over 317.88 to 399.02 e at the seven corners. On an ideal charge amplifier whose DC path is noiseless, ``tests/csa_benches.test`` reads 110.6 e of shot noise for 1 nA over the long form against 107.4 e; with trnoise over seeds 1 to 4 outside the test the figure was 101.0 to 110.5 e, 106.1 e on average.
   * - DR8
     - The ENC budget omits its largest terms.
     - minor
     - M1's 1/f noise (corner near 0.8 MHz) gives 220 to 255 e-, M2 about 90 e- and M5 about 60 e-. The total of 293 to 338 e- fits 400 e- with little room.
     - M1's gate grows to about 150 um2. The sizing script budgets ENC from ``.noise`` with every device, against 300 e- at the worst corner.
     - The ENC rows over corners and mismatch, and the ENC cross-check against a resistor of known value. These come with the noise bench.
     - The sizing script takes the ENC from ``.noise`` with every device. With the servo in place the ENC includes the feedback's own noise, and it is at most 355 e- at ff_hot_high, where the feedback alone gives 103.6 e-, above its own demand of 90 e-. This is within the locked 400 e- but above the 300 e- target, which the report records as unmet. The core without its feedback, with 100 e- added in quadrature for it, gave at most 351.5 e- at ff_hot_high. The bias lines VL and VH are RC-filtered. The ENC rows and the cross-check are not written yet.
   * - DR9
     - The DC reset cannot carry the input's DC current.
     - serious
     - A weak-inversion MOS reset of 50 MOhm or more carries about 0.5 nA at most. M1's gate leaks 0.11 nA at ff 85 C for 40 um2, more for a larger gate, and the stretch row adds 1 nA, so the amplifier drifts to a rail.
     - The DC feedback carries the input's DC current at every corner within its noise and ballistic deficit demands. It is a level-shifted MOS resistor in moderate inversion or a leakage-compensating feedback.
     - The sizing study's record of the DC feedback at every corner, the leakage stretch row and the pulse bench's operating point at ff_hot. These come with the sizing script, the leakage bench and the pulse bench.
     - In the sizing report's DC feedback study, the chosen servo carries M1's gate current and 1 nA into and out of AIN at the seven corners and six crossings. Its source P supplies 278 pA at ff_hot without leakage, most of it M1's gate current. With 1 nA of either sign the efficiency stays at 99.58 % or more and the rise time at 43.3 ns or less. The least margin with leakage is -69 mV, DA's at ff_hot_low with +1 nA, below the 50 mV of the demand, and DA is one of the servo's picoamp devices that miss the margin at every point of the window bench's sweeps. At 1.08 V AOUT's window is 0.595 to 0.648 V at ss_cold_low and 0.482 to 0.637 V at ff_hot_low without leakage, and the rest point lies inside its window at every corner, crossing and leakage (DR28). The leakage stretch row and the pulse bench are not written yet.
   * - DR10
     - An uncaught fault blocks every release.
     - serious
     - With M2 cut to 5 fingers, M1 keeps about a quarter of its current. ENC estimates range from 320 to 518 e-, so the ENC row may miss the fault.
     - The sizing script computes each spec fault's figures before layout. An uncaught fault stays listed with its figure, and no release is cut while it stands. The design is never weakened to catch it.
     - The sizing script's fault table and the faults check. These come with the sizing script and the faults.
     - The sizing script predicts the spec faults on the schematic of the core without its feedback at the seven corners, in the sizing report, with 100 e- added to the ENC for the feedback. With M2 cut to 5 fingers, the ENC is 386.8 to 570.6 e- and the rise time 82.04 to 129.2 ns over the seven corners, and both rows catch it at ss_hot. With M3 at L 0.13 um, the chosen regulated cascode keeps an efficiency of 99.63 % to 99.74 %, because the booster holds the gain, so the fault is not caught (DR31). For the long cascode it would be 91.2 % to 93.21 %, which is caught. The uncaught fault stays listed, and the design is not weakened to catch it. The faults check is not written yet.
   * - DR11
     - The supply current counts IBIAS twice.
     - minor
     - IBIAS is fed from the VDD source, so adding the IBIAS source's current counts 6.4 uA a second time.
     - The figure is the sum of the VDD and VREF source currents.
     - The supply current cross-check against the summed branch currents. It comes with the pulse bench.
     - Built. The pulse bench of ``signoff/csa.toml`` hangs IBIAS from the VDD source and prints the sum of the VDD and VREF source currents. ``signoff run signoff/csa.toml`` on the schematic in the CI run at e0f768f on a fresh clone gives 109.01 to 114.38 uA at the seven corners and 108.33 to 116.28 uA over 30 samples at tt. ``tests/csa_benches.test`` runs the bench on an ideal core with 100 uA from VDD, 10 uA from VREF and the IBIAS pin on a resistor, and reads 116.400 uA against the hand sum of 116.4 uA, with IBIAS counted once.
   * - DR12
     - The Cf measurement has no stated direction.
     - minor
     - Driving AIN and reading the AOUT current adds the forward path gm1/s_m, about 0.74 pF, to the 0.2 pF of Cf. The efficiency would be judged against a Q/Cf 4 to 5 times too small.
     - AOUT is driven and AIN is held, and Cf = -Im(I_AIN / V_AOUT) / w on a second instance with its own supplies.
     - The efficiency cross-check on an ideal amplifier with a known Cf. It comes with the pulse bench.
     - Built, on the instance under test. AOUT is driven and AIN held through two 1 uF capacitors, open in DC and AC shorts at 1 MHz, which the bench shrinks to 1e-21 F before the transient, and Cf is Im(I)/w of the current into the held AIN. The plan's second instance with AIN held by a DC source was tried first: with it in the deck ngspice's Newton, gmin and source stepping failed, and the pseudo-transient fallback left the instance under test on the bias-off point (AOUT 0.33 V) at tt. ``signoff run signoff/csa.toml`` on the schematic in the CI run at e0f768f on a fresh clone reads Cf as 200.2 fF at tt. On ideal cores ``tests/csa_benches.test`` reads 199.999 fF for 0.2 pF and 249.999 fF with a known 50 fF added between AIN and AOUT, and the efficiency of a gain of 100 as 79.365 %, which is A Cf / (CD + Cf (1 + A)), the output step over Q/Cf. The issue's formula Cf (1 + A) / (CD + Cf (1 + A)), 80.16 %, is the share of the charge collected on Cf, and its case stays in as a listed miss.
   * - DR13
     - The plan misread signoff on faulted layouts.
     - minor
     - The plan patched the schematic for the Cf fault, believing a spec row needs a layout that passes LVS. signoff writes the simulated netlist even when LVS fails, provided every port is present.
     - One layout-only patch serves both Cf via entries, and the inner nets that benches probe are labelled in the top cell.
     - The faults check. It comes with the faults.
     - Not written yet.
   * - DR14
     - The phase margin is checked only at the heaviest load.
     - serious
     - CL sets the dominant pole, so a lighter load raises the crossover. At CD 0 pF, with mu0 about 0.5 and s_m at 1.7 w_c, CL + mu0 C_in falls from 0.6 pF at CL 0.5 pF to 0.2 pF at CL 0.1 pF. The crossover moves to about 2.15 w_c and the margin falls from 60 deg to about 38 deg while every row passes. The review of the revision simulated 53 to 56 deg at CL 0 instead (DR19).
     - The phase margin rows and the sizing target hold at CL 0 (wiring only) as well as at CL 0.5 pF, at CD 0 and 5 pF.
     - The locked phase margin rows and the sizing script's stability target. The rows come with the loop bench.
     - With the servo in place, double injection at M1's gate gives at least 60 deg at CD 0 and 5 pF, each at CL 0 and 0.5 pF, in the sizing report. The least is 63.91 deg at ss_cold_high. The core without its feedback gave 63.76 deg there (CD 0, CL 0). The locked phase margin rows are not written yet. The loop bench of ``signoff/csa.toml`` copies the subcircuit of the netlist under test with every input finger's gate on a probe port, inserts Tian's probe there and prints the least margin over every unity crossing, at CD 0 and 5 pF, each with CL 0 and 0.5 pF. ``signoff run signoff/csa.toml`` on the schematic in the CI run at 68128e4 on a fresh clone gives at least 66.09 deg at ss_cold (CD 0, CL 0) at the seven corners and at least 67.05 deg over 30 samples; the benches add no wiring at N2, where the sizing study adds 30 fF. ``tests/csa_loop.test`` reads 66.15 deg through the script on an ideal two-pole amplifier whose poles give 66.16 deg.
   * - DR15
     - The DC feedback carries leakage of one sign only.
     - serious
     - A Krummenacher feedback built for current into AIN can supply only about half its tail current the other way, about 0.3 nA for 4 nS. A detector that draws 1 nA out of AIN then drives AOUT to a rail.
     - The DC feedback carries 1 nA in either direction. The leakage and pulse benches run with both signs and report the worse figure.
     - The sizing study's record of the DC feedback, the locked leakage row at both signs, and the project's own pulse rows at both signs. These come with the DC feedback study, the leakage bench and the pulse bench.
     - In the sizing report's DC feedback study, the servo sources and sinks at AIN and carries 1 nA of either sign at every corner and crossing, including both signs at the crossings. The Krummenacher candidate also carried both signs at its four corners, with 47 mV of margin at ff_hot and +1 nA, which the plan's statement did not expect. The demand is unmet only by its margin, which is -69 mV at ff_hot_low with +1 nA, DA's (DR28). The locked leakage row and the project's pulse rows at both signs are not written yet. The project's own pulse rows run at both signs: ``signoff run signoff/csa.toml`` on the schematic in the CI run at e0f768f on a fresh clone gives an efficiency of at least 99.696 % and a rise time of at most 43.08 ns with 1 nA into AIN and out of it at the seven corners. The locked leakage row comes with the leakage bench.
   * - DR16
     - Noise on VREF reaches the output 26 times.
     - serious
     - M1 holds its gate-source voltage, so AIN follows VREF. With CD returned to VSS the output moves by 1 + CD/Cf, about 26 times. 13 uV of in-band noise across 5 pF is worth 400 e-. The benches held VREF ideal, so nothing showed it.
     - VREF has its own filtered feed and is never joined to VDD, and the detector returns to VREF for AC. A vref bench measures both hookups and gives the allowed noise density for the datasheet, for CD returned to VREF as well. The north shield is tied to VREF, because a shield on VSS is an AC path from VSS into AIN.
     - The vref bench, the datasheet's port table and the isolation check's net of the shield. These come with the preamplifier netlist, the datasheet and the isolation check.
     - The sizing report gives, for the core without its feedback, the allowed white noise density on VREF for 100 e- at every corner and crossing. It is about 50 to 54 nV/rtHz with CD returned to VREF, and about 3.16 to 3.19 nV/rtHz with CD returned to VSS. The vref bench, the datasheet and the isolation check are not built yet. The vref bench of ``signoff/csa.toml`` prints the gain from VREF to AOUT referred to the input as charge and the allowed white noise density on VREF, with the detector returned to VREF and to VSS, as stretch rows. ``signoff run signoff/csa.toml`` on the schematic in the CI run at 68128e4 on a fresh clone gives 321 to 327 fC/V and at least 50.5 nV/rtHz with CD returned to VREF, and about 5330 fC/V and at least 3.15 nV/rtHz with it returned to VSS, within 1 % of the sizing report's figures from a noise source instead of an AC gain. On an ideal amplifier ``tests/csa_benches.test`` reads a gain of 25.99 against 1 + CD/Cf = 26 and of 1.000 with CD on VREF. ``doc/datasheet.md``, which ``make datasheet`` writes from one signoff run, gives both allowed densities in its ports table and says that VREF needs its own filtered feed, is never joined to VDD and is the detector's AC return. The isolation check is not built yet.
   * - DR17
     - The DC feedback's slow loop can ring after each pulse.
     - serious
     - A Krummenacher feedback adds a slow integrating loop, s^2 + s gf/Cf + gf gmL/(Cf C) = 0. With gf 4 nS, Cf 0.2 pF, gmL about 28 nS at 1 nA and C of 1 pF, the damping is 0.42. AOUT undershoots by tens of percent about 100 us after the pulse, while the efficiency and rise time benches see only the first peak.
     - A fifth demand on the DC feedback bounds the undershoot at zero and full leakage, now to 5 % of the step (DR20). The settle bench measures it over several hundred us at every corner.
     - The settle bench and the project's own undershoot row. These come with the DC feedback study and the settle bench.
     - In the sizing report's DC feedback study, the settle bench follows a 4 fC step for 80 ms, at least 20 Rf Cf, at every corner and crossing at zero leakage and at 1 nA of either sign. The largest undershoot is 4.17 % at ff_hot_high with -1 nA. The demand is met, because no extreme lies in the last tenth of the span. The slow loop's poles are not extracted. The project's own undershoot row comes with the settle bench of the preamplifier netlist. The preamplifier's settle bench follows the step for 10 ms in its short form, 80 to 324 times the step's own decay time Rf Cf, and 80 ms in its long form. ``signoff run signoff/csa.toml`` on the schematic in the CI run at e0f768f on a fresh clone gives an undershoot of at most 3.68 %, at ff_hot with -1 nA, at the seven corners and three leakages.
   * - DR18
     - The supply limits are never simulated.
     - serious
     - Both listed supply crossings were at 1.08 V, and only the pulse bench ran there. At 1.32 V AIN rises 0.12 V with VREF while AOUT must stay near 0.6 V, worst at ff 85 C.
     - mos_ss at -20 C and mos_ff at 85 C, each at 1.08 V and 1.32 V, are crossings. The pulse, noise, loop and psrr benches run at every crossing.
     - The crossing study outside CI, recorded with its command.
     - The sizing script runs the crossings at 1.08 V and 1.32 V and evaluates all eight of its targets at each, in the sizing report. The crossing study with the preamplifier benches is not done yet.
   * - DR19
     - The phase margin at CD 0 pF and CL 0 misses 60 deg, and a long M3 sets it.
     - serious
     - At CD 0 pF the margin was 79 deg at CL 0.5 pF but 53 to 56 deg at CL 0 with 10 to 30 fF at AOUT, at all five corners simulated. M3's source at L 2 um is half of C_N2, so a wider M3 does not help. 80 fF added at AOUT gave 64 deg but a rise time of 57 ns at ss 85 C, and M3 at L 1 um or 0.5 um gave 64 to 71 deg. The rise time of the starting sizes was 43 ns at tt 27 C and 51 ns at ss 85 C, above the 45 ns target.
     - The Stability section of the plan uses the simulated figures. The sizing script budgets the margin at CL 0 with only the device drains at AOUT and compares two ways on every target. One is a shorter M3 with a regulated cascode, and the other the long M3 with more current in M3 and M1 and a compensation capacitance at AOUT. The cascode-length fault's figure is computed for both.
     - The sizing script's stability target at CL 0 and the locked phase margin rows. The rows come with the loop bench.
     - The sizing script chose the regulated cascode. Cc at AOUT is 50 fF, the least from a list that reaches 60 deg, and four load units keep the pole at N2 above the crossover. With the servo in place, the least margin in the sizing report is 63.91 deg at ss_cold_high, and the rise time is at most 43.14 ns at ff_hot_low against 45 ns. The core without its feedback gave 63.76 deg (CD 0, CL 0) and 42.16 ns at the same corners. The locked phase margin rows are not written yet.
   * - DR20
     - The settle bench ends before the undershoot it judges.
     - serious
     - With two real poles a and b = r a, the undershoot is r^-((r+1)/(r-1)) and its lowest point comes at 2 ln(r)/(b - a). At Rf Cf of 100 us and r of 20 the true undershoot is 3.65 %. A 300 us span reads 0 %, because the output has not yet crossed the rest level.
     - The settle bench runs for at least 20 Rf Cf and fails when the lowest point lies in the last tenth of its span. The undershoot bound is 5 % with real poles, because 1 % would take r of about 90.
     - A cross-check of the settle measurement on a second-order circuit of known poles, and the project's own undershoot rows. These come with the settle bench.
     - In the sizing report's DC feedback study, the settle span is 80 ms, and an extreme in the last tenth fails the demand. The servo meets it at every corner, crossing and leakage. The largest undershoot is 4.17 % at ff_hot_high with -1 nA. With the earlier span of 2 ms several corners at +1 nA ended with AOUT still rising. A run of 10 ms outside the report still put extremes of 0.07 % to 0.30 % in its last tenth, and without a pulse AOUT moved by 14 uV in 0.5 ms at tt, so those late extremes were of the order of the rest's own drift. The undershoot measurement is cross-checked against r^-((r+1)/(r-1)) at r of 13 and 30 in ``tests/sizing_settle.test``. The preamplifier's settle bench is not written yet. The preamplifier's settle bench has the row ``undershoot_late``, which fails an extreme in the last tenth of the span, and prints the span over Rf Cf, with a row of at least 20. ``signoff run signoff/csa.toml`` on the schematic in the CI run at e0f768f on a fresh clone misses ``undershoot_late`` at ss_hot with +1 nA, where the extreme lies at 0.9986 of the 10 ms span, and the other twenty cases lie between 0.031 and 0.9 of it. On an ideal core of poles a = 1/(200 us) and 4 a, ``tests/csa_benches.test`` reads 10.007 % against 4^(-5/3) = 9.921 %, and the extreme at 0.01843 of the span against 0.01849. The 10 ms span ended before the extreme: ``make csa-long`` on a fresh clone at 24c9d86, whose settle bench keeps the short form's 2.5 us step over 80 ms, put the extreme at ss_hot with +1 nA 16.1 ms after the start, at 0.201 of its span, with an undershoot of 1.80 % where the 10 ms span had cut it at 1.49 %. Runs of the signoff decks of that commit outside the repository, with the counts changed, gave the same case 0.68 % at 20 ms with 4000 points and 1.67 % at 40 ms with 4000 points, so a step coarser than 2.5 us moves the tail's extreme. The short form now holds 12000 points over 30 ms, the same step: those runs gave every one of the 21 cases the long form's undershoot to the printed digits, and the extreme at most at 0.536 of the span. Over the 30 ms span the ideal core's extreme lies at 0.00614 of the span against 0.00616 in ``tests/csa_benches.test``. The verdict still depends on the step: at 0.625 us the same case rises to about 0.25 mV above the rest by about 26 ms and holds there within a few uV to 58 ms, so the greatest point of that plateau falls at the 30 ms span's end and reads 1.29 %, and at 1.25 us it reads 2.17 % at 15.6 ms. With ``abstol`` 1e-14 or 1e-15 the 2.5 us run reads 2.31 % and the 0.625 us one again a plateau. The tail's last few tenths of a millivolt, a few percent of the step, are not resolved by the transient, so ``undershoot_late`` stays open in ``signoff/pending`` as undecided, and ``tests/csa_settle.test`` runs the bench on the block at both steps, with the disagreement as two listed misses. The cause, the solver's or the servo's, was not found.
   * - DR21
     - Leakage of either sign reaches no gating row.
     - serious
     - The leakage row is stretch, and the settle figure is a percentage of the step. A one-way feedback at -1 nA rails AOUT high and leaves a step of under a millivolt with no undershoot, so it passes. M1's gate current also flows out of AIN at ff 85 C (0.19 nA simulated). A linear 4 nS feedback at +1 nA moves AOUT to 0.35 V, below the headroom of M3.
     - The project's own rows hold the efficiency, rise time and AOUT's rest point at 1 nA of either sign at the seven corners, and the rest point also over 30 samples. The settle bench prints its step's efficiency, with a row on it.
     - The project's own rows of the fix. These come with the pulse, leakage and settle benches.
     - In the sizing report's DC feedback study, the servo holds the efficiency at 99.58 % or more, the rise time at 43.3 ns or less and AOUT inside its window at 1 nA of either sign. The servo's picoamp devices still miss the margin at tt_hot, ss_hot and the ff 85 C corners, least -69 mV, DA's at ff_hot_low with +1 nA (DR28). P carries M1's gate current out of AIN at every corner. The project's own rows, the 30 samples and the settle bench's efficiency row come with the pulse, leakage and settle benches. The project's own rows of ``signoff/csa.toml`` hold the efficiency, the rise time and the rest headroom at 1 nA of either sign at the seven corners, the headroom also with no leakage and over 30 samples at tt, and the settle bench's step efficiency. ``signoff run signoff/csa.toml`` on the schematic in the CI run at e0f768f on a fresh clone meets the efficiency (at least 99.696 %), the rise time (at most 43.08 ns), the headroom over the samples (at least 73.98 mV) and the step efficiency (at least 99.696 %), and misses the headroom at the hot corners: -59.68 mV at ff_hot with no leakage and -67.48 mV at ff_hot with +1 nA, by the servo's picoamp devices (DR28, DR29). Each row is listed in ``signoff/pending``.
   * - DR22
     - The crossings leave out the benches that load the DC feedback.
     - minor
     - At ff 85 C and 1.32 V, AIN sits at 1.053 V and M1's gate current out of AIN is 0.33 nA (simulated). At -1 nA the feedback then carries 1.33 nA, and a weak-inversion servo's loop gain rises by about 12 %. None of the crossing benches carried leakage.
     - The settle and leakage benches also run at the crossings with both signs.
     - The crossing study. It comes with the settle and leakage benches.
     - In the sizing report's DC feedback study, the chosen servo runs at all six crossings with no leakage and with 1 nA of either sign, through the operating point, pulse, noise, settle and deficit benches. At ff_hot_high with -1 nA it carries about 1.3 nA and undershoots by 4.17 %, the largest at any corner, crossing or leakage. The crossing study with the preamplifier's benches is not done yet.
   * - DR23
     - The area budget leaves out the slow loop's integrator.
     - minor
     - A 1 % undershoot needs a servo gain gm_a gm_b / C_s of at most about 8.7e-7 S/s at gf of 4 nS. With gm_b of 33 nS and gm_a of 0.1 to 1 nS, C_s is 3.8 to 38 pF, which is 2,500 to 25,000 um2 of cap_cmim.
     - The undershoot bound is 5 % (DR20), which needs about a seventh of that capacitance. The sizing study reports each candidate's integrator area and its pA-level bias currents at 85 C, and these enter the area budget.
     - The sizing study's table and the area stretch row. These come with the DC feedback study and the preamplifier layout.
     - In the sizing report's DC feedback study, the integrating capacitors are 11984 um2 of cap_cmim for the servo (CG 12 pF and CH 6 pF), 7327 um2 for the Krummenacher candidate and 1332 um2 for the level-shifted resistor. The report lists each candidate's transistor currents below 1 nA at ff_hot. For the servo these are P 278 pA, Mf 92.7 to 96 pA, the error branches 19.6 to 26.1 pA, MH 74.6 pA, DK 82.6 pA and the sink K 13.6 pA. The area stretch row comes with the preamplifier layout.
   * - DR24
     - The servo's rest reference carries VDD into AIN.
     - serious
     - VREST was 11/19 of VDD from a resistor divider, and the servo's replica put it on the gate of the signal feedback chain, whose current Cf integrates. With the servo in place the rejection was 14.07 dB at tt and 9.29 dB at ff_cold, least at 10 kHz and falling about as 1/f below it, against 34 to 38 dB for the core under the analysis-only servo. With the divider fed from VREF it was 36.65 and 36.37 dB, and with every servo tie on VREF 35.07 and 34.61 dB, which is the core's own floor.
     - VREST never follows VDD. It is set by IBIAS into an element returned to VSS, or taken from VREF at a constant current of at most 1 uA. The core's own rejection is raised to the 36 dB target.
     - The sizing study's rejection target with the feedback in place at every corner and crossing, then the locked supply_rejection rows. These come with the DC feedback repair and the psrr bench.
     - Built. VREST is taken from VREF by a replica of N2: an nMOS sink mirrored from VL draws about 0.5 uA through a pMOS diode on VREF, whose half-size mirror drives about 0.25 uA from VREF into rppd and an nMOS diode returned to VSS, so VDD does not reach it. The sizing report written at 6a787ac compares it with a replica of N2 fed from VDD at every corner, crossing and leakage, and chooses it because its rest point lies inside its window at 39 of 39 corners and leakages against 0 of 39 (its least rejection is 40.1 dB, the rival's 40.8 dB). With the servo in place the least rejection is 40.05 dB at ss_cold_low and 43.4 dB at tt, above the sizing target of 36 dB. The core under the analysis-only servo gives at least 39.96 dB, at ff_hot_low. The core's own floor, 34.09 dB at first, rose to 36.0 dB when no finger was drawn wider than the sizing tables' 10 um devices (M4, M5, M7, MH3, FLC and FHC had fingers of 14 to 56 um, where the kit's sg13_lv_pmos carries less current per width than the tables hold), and to 39.96 dB when both bias filter resistors became rhigh (DR30). The locked supply_rejection rows come with the psrr bench.
   * - DR25
     - The chosen design has no netlist of its own.
     - serious
     - The study draws the chosen core and servo from Tcl procedures into generated decks, and ``blocks/csa/`` holds only the sizes. A hand-written netlist for signoff would be a second copy that can drift from what the study reports.
     - ``blocks/csa/csa.spice`` is the one netlist of the chosen design, and the study's runs of it include that file.
     - A test that the study's chosen-design decks include it, and the tt reproduction of the committed report.
     - Written. ``blocks/csa/csa.spice`` is the subcircuit ``csa`` with the ports AIN AOUT VDD VREF VSS IBIAS, hand-written, of 85 kit devices (62 MOS, 19 rhigh, 4 cap_cmim), each sized by a parameter of ``blocks/csa/sizes.spice``. The sizing study draws the rivals and the candidates from its Tcl procedures, and from the choice of the feedback onward its runs of the chosen design and its targets include the netlist; the loop bench alone makes a copy of the subcircuit at run time with the input FET's gate on a probe port. ``tests/sizing_netlist.test`` checks that every bench deck of the chosen design includes the file and types no subcircuit of its own, that every run of the tt reproduction with the feedback includes it, and that its devices, nodes and sizes are those that the Tcl procedures type. The tt reproduction with the netlist matches the committed report within every tolerance, and the report written at 43a319a by ``make sizing-doc`` has every table of the one written at b5cfbc3 unchanged. ``netgen`` 1.5.321 compared the netlist with the subcircuit that the procedures typed, device by device without series or parallel merging and with sizes to a part in a million: the circuits match uniquely, 85 devices and 63 nets on each side. That comparison was of the netlist as it then stood, with the VREST divider of VDD. The netlist now takes VREST from its replica of N2 on VREF (DR24), and both its filter resistors are three rhigh of 0.5/600 um (RFL1 to RFL3 for VL, RFH1 to RFH3 for VH). It holds 71 kit devices (54 MOS, 6 rppd, 6 rhigh, 5 cap_cmim) with the servo's start-up timer (DR26), and no finger is wider than 10 um; ``tests/sizing_netlist.test`` holds it to the Tcl procedures as before, and netgen was not run again.
   * - DR26
     - The servo's start-up at the cold corners outlasts its bench.
     - serious
     - At ss_cold the start-up ended 13.8 mV from the rest point after 500 ms. Run for 5 s, it reached the rest point within 5 mV from 1.37 s, because the integrator node G slews at about 0.2 V/s on 2.4 to 2.9 pA into 12 pF. The servo's currents come from leakage and fall about seven times from ff_hot to ss_cold.
     - The servo's time constants and start-up hold from -20 C to 85 C, by a bias from IBIAS through low-leakage devices (DR29) or by a path that slews the integrators only during start-up.
     - The start-up demand at every corner and crossing, with each servo current printed at ss_cold and ff_hot. These come with the DC feedback repair.
     - Built, by the path that slews the integrators during start-up. A start-up timer, a mirror of FB_VPB (SUP, 0.15/40 um) charging 1 pF (CSU), holds a switch (SUS) in the error follower's drain open after power-up, so that the follower's 0.9 to 4 nA flows through the error branches and the integrators slew at tens of V/s. In DC the timer's node sits at VDD and the switch is closed. The sizing report written at 194aa5b compares it at tt, ss_cold_low and ff_hot_high, with no leakage and 1 nA either way, with the switch held open, which runs the branches on the follower's whole current at all times, as a bias from IBIAS well above their leakage would: that path's undershoot is 66.60 % at tt with +1 nA against 4.18 % for the switched path, because the branches' current sets the slow loop's gain. The switched path is chosen. At every corner and crossing the start-up ends within 5 mV of the rest, the farthest 0.3 mV from it at ss_cold_high and held from 20.5 ms, where the report written at 6a787ac ended 17.7 mV away at ss_cold_low. The slow loop's undershoot is at most 4.18 %, at ff_hot_high with -1 nA, and no extreme lies in the last tenth of the span. The servo's small-signal currents still come from leakage and still fall about seven times from ff_hot to ss_cold (DR29). A run of the same study at 83b9cb1, whose start-up bench used an abstol of 1e-14, found the settle bench's extreme at 0.98 of the span at ss_cold_high with +1 nA (1.29 %); with a four times finer step that bench shows a lasting swing of about 0.25 mV with a period near 12 ms there, on the netlist of ab44684 as well (2.15 %), so the verdict at the study's step depends on where Newton leaves the integrators.
   * - DR27
     - The full sizing study runs in every CI run.
     - serious
     - ``make test`` depended on the whole study. The review gave 1300 s and 31.2 core-minutes of the 90 core-minute budget for a fresh clone's ``.ci/run`` pinned to two CPUs before any block bench exists; no run of the project's records gives that figure, and the report "CI time of make test" gives 1206.2 s and 31.1 core-minutes at 63743f4 and 1567.1 s and 38.2 core-minutes at 1284344 for runs timed that way. The committed report was written with uncommitted changes.
     - CI repeats the reference's numbers and the chosen design at tt against the committed report within stated tolerances. ``make sizing-doc`` runs the whole study outside CI from a clean commit, which the report names.
     - The CI time recorded in the report "CI time of make test", and the tt reproduction's tests just past each tolerance.
     - ``make sizing-doc`` runs the whole study outside CI. It refuses a checkout with uncommitted changes or one that moved while the study ran, and the report names its commit. ``make test`` and ``make unit`` run ``make reproduce`` instead, which builds the design that ``blocks/csa/sizes.spice`` records and runs it at tt with the study's own procedures. The unit tests compare its supply current, least margin, open-loop gain, efficiency, rise time, ENC, ENC of the feedback alone, rejection, phase margin and AOUT's rest point with the committed report. The tolerances, stated in ``sizing/lib/reproduce.tcl``, are 0.5 uA, 2 mV, 1 % of the gain, 0.05 % of efficiency, 0.3 ns, 3 e, 1 e, 0.3 dB, 0.5 deg and 2 mV. The reproduced sizes file must hold every ``.param`` line of the committed one, and the reproduced section of the reference's numbers must equal the report's. In ``tests/sizing_reproduce.test`` each figure just past its tolerance fails, above and below, and just inside it passes. The CI time with the study outside CI is recorded in the report "CI time of make test".
   * - DR28
     - A fixed rest point leaves AOUT an 11 mV window at 1.08 V.
     - serious
     - At ss_cold_low M3 had 51 mV of margin with AOUT at 0.619 V, and at ff_hot_low M4 had 38 mV at 0.641 V, so with 50 mV margins AOUT must lie between about 0.618 and 0.629 V. The servo puts AOUT 1 to 16 mV above VREST, and 1 nA moves it 7 mV down or 3 mV up, so VREST must be at least 0.624 V at ss_cold_low and at most 0.610 V at ff_hot_low. N2 sits at M6's gate-source voltage, 0.451 V at ss -20 C and 0.306 V at ff 85 C. A constant VREST fails, and so does one taken down from VREF by a pMOS diode. With an ideal VREST each corner's own window is wide (117 mV at ss_cold_low, 144 mV at ff_hot_low), while widening the common window cost more than it gave.
     - VREST tracks the core's headroom from corner to corner, and the study prints every corner's window with the rest point inside it. The servo's gate source FS, which narrows the ss_cold_low window to 32 mV, is held to the margin like every source.
     - The saturation target at ss_cold_low and ff_hot_low at zero leakage and at 1 nA of either sign. It comes with the DC feedback repair.
     - Built in part. VREST follows M6's gate-source voltage through its replica of N2 (DR24), and AOUT rests at 0.643 V at ss_cold_low and 0.547 V at ff_hot_low without leakage. The sizing report written at 6a787ac prints AOUT's window at every corner, crossing and leakage from a window bench that holds VREST by an analysis-only source and sweeps it: 0.595 to 0.648 V at ss_cold_low and 0.482 to 0.637 V at ff_hot_low without leakage, with the rest point inside its window at all 39 corners and leakages. Inside the window every held transistor keeps 50 mV above VDSsat except the servo's picoamp devices FBP, FBN, FR, DA, DB and DK, which miss it at every point of the sweeps at tt_hot, ss_hot and the ff 85 C corners because their currents lie near their leakage (DR29); the least of them is -69 mV, DA's at ff_hot_low with +1 nA. Every other held transistor keeps at least 50 mV at every rest point, since each rest lies inside its window, and where the report names one of them as the least it is 60 mV, FS's at ss_cold_low. FS is held like every source, and the off half of the push-pull output (UG, UH) and the sink diode DK are held at the leakage sign that turns them on. The saturation target with the feedback stays unmet, at -60.31 mV at ff_hot_low, and is listed in ``signoff/pending``.
   * - DR29
     - Leakage of lv devices swamps a picoamp mirror at ff 85 C.
     - serious
     - The servo's devices carry 9.8 to 258 pA at ff_hot. An sg13_lv_nmos of 0.15/10 um leaks 1.15 to 1.51 nA at VGS 0 and ff 85 C, an sg13_lv_pmos of that size 5.8 pA, and the hv devices about 0.1 pA. A mirror from IBIAS built of lv nMOS cannot hold 20 pA there.
     - A picoamp bias, where one is used, is built of lv devices whose leakage is under a tenth of its current, by running them well above it or with their gates held beyond their sources. Otherwise the start-up gets a slew path instead. The hv devices that the review proposed are not used, because the specification names lv devices only.
     - Each servo current and its device's leakage at VGS 0, printed at ss_cold and ff_hot. These come with the DC feedback repair.
     - Measured, and the start-up given a slew path instead (DR26). The sizing report written at 194aa5b gives each feedback transistor's current at ss_cold and ff_hot without leakage beside its leakage at VGS 0 and beside the currents of the report written at ab44684. The currents are unchanged: at ff_hot the copy of K (0.15/40 um) draws 580 pA against K's 13.6 pA, that of A1 725 pA against 26.1 pA, and that of each Mf device 990 pA against 93 to 96 pA. The start-up timer's SUP carries 0.0155 pA at ss_cold and 0.189 pA at ff_hot once the timer has run, below its copy's 2.89 pA at VGS 0, which is expected of a mirror with no voltage across it. The copy's figure agrees with a probe run outside the study: a 0.15/20 um nMOS at ff 85 C with 1.2 V across it draws 989.7 pA by its supply's current, where the bench gives 990 pA for FB0 of that size. No bias from IBIAS runs the servo above its leakage.
   * - DR30
     - ngspice's own operating point can land on a bias-off state.
     - serious
     - The study takes each rest point from a 500 ms start-up and a release sweep, because Newton found railed points, among them a state at ss_cold_low with the bias off and AOUT near 0.31 V. signoff's benches take ngspice's own operating point. A plain operating point of the chosen design with no nodeset landed on that state at mos_ss and -20 C at both 1.2 V and 1.08 V (AOUT 0.31 to 0.34 V, about 0.01 to 0.07 uA in VREF, so M1 is off). It found the working point at tt, at ff -20 C and at ff 85 C 1.32 V. ss_cold is one of the seven corners of the binding rows.
     - The bias-off state is designed out. The operating points from the defaults, from the end of 10 us and 10 ms supply ramps and from a high nodeset agree within 5 mV at every corner, crossing and leakage and over 30 samples.
     - That comparison in the sizing study, and later the signoff benches themselves. These come with the DC feedback repair and the preamplifier's sign-off configuration.
     - Built. The sizing report written at 194aa5b takes the chosen design's operating point from ngspice's defaults, from AOUT and N2 at VDD, and from the last point of 10 us and 10 ms supply ramps, at every corner, crossing and leakage and over 30 mismatch samples at tt, each against the rest point that the start-up reaches: 156 of 156 starts agree within 5 mV of AOUT and 5 % of the supply current at the corners and crossings, and 119 of 120 over the samples. The one that differs is sample 26 from the end of the 10 ms ramp, which ends with the start-up timer half run: Newton, gmin and source stepping fail from that point, and ngspice's pseudo-transient fallback stops at AOUT 0.216 V and 20.6 uA, which is no DC solution. The bias-off point found before was that fallback too: in a probe at ss_cold_low it left about 7 nA flowing through the VH filter and 12 nA through the VL one with only pA to feed them, and a transient from it left the state within 0.3 ms. Newton failed because the filter capacitors' gate leakage flowed through the weak-inversion nMOS chains of the filter resistors, which also set M2's and M5's bias. With each filter resistor three rhigh of 0.5/600 um, none of the 34 starts that differed in the report written at 13590e3 differs. The signoff benches come with the preamplifier's sign-off configuration. ``signoff run signoff/csa.toml`` on the schematic in the CI run at e0f768f on a fresh clone takes ngspice's own operating point in every bench, and at the seven corners and over the 30 samples every pulse run lands on the working point: the supply current is 108.33 to 116.28 uA, where the bias-off point drew about 20 uA, and the efficiency at least 99.708 %.
   * - DR31
     - The cascode-length fault cannot be caught on the regulated cascode.
     - serious
     - With M3 at 0.13 um the study predicts 99.63 to 99.74 % against the 97 % efficiency row, because the booster holds the gain.
     - The entry stays and is listed with its predicted figure. The new patch that the review proposed is not taken, because a fault that is not caught stays as given and the design is not weakened. A fault of the project's own that the gain depends on (the booster removed) may stand beside it.
     - The fault's figure in ``signoff/pending``, and the faults run once the layout exists.
     - ``signoff/pending`` lists the entry under ``unbuilt:fault:cascode_length_efficiency`` with its predicted 99.63 to 99.74 % at the seven corners (DR10). The fault entry is not added yet, and no fault with the booster removed exists. The faults run comes with the preamplifier layout.
   * - DR32
     - The capacitors alone fill the area row.
     - minor
     - The core's 6,000 um2, the servo's 11,984 um2 of cap_cmim and 4,682 um2 of MOS filter capacitors make 22,700 um2 side by side. This is over the 20,000 um2 stretch row before the dummy ring of each array.
     - The integrators lie over the MOS capacitors and the bias, because cap_cmim is between Metal5 and TopMetal1. cap_array can leave out its ring, and a floorplan from the primitives' drawn boxes is held to the row before the layout is drawn.
     - The area stretch row and that floorplan estimate. These come with the primitives and the preamplifier layout.
     - cap_array is drawn at 3007cc4 and leaves out its ring with ``ring 0``. CG's array of sixteen 22.31 um units takes 22,880 um2 with its ring in ``signoff run signoff/primitives.toml`` and, by hand at the same pitch, about 10,190 um2 without. The area stretch row comes with the preamplifier layout, and the floorplan estimate is not written yet.

Second review of the plan
-------------------------

The second review worked five cases against the plan, and cases 1 to 5 are
DR14 to DR18 in the findings table. All five hold against the plan as written,
because their numbers agree with the plan's own figures. When the cases were
filed, none of the parts they concern was built. Each case therefore adds a
rule that the part must meet when it is built, and each is listed in
``signoff/pending`` until then. The sizing study now sizes the core and its
DC feedback, and the sizing report gives figures for all five cases.

Case 1, phase margin at a light load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase margin is checked only at CL 0.5 pF, the heaviest load AOUT may
drive and the most stable one. A 0.1 pF gate lowers CL + mu0 C_in at CD 0 from
0.6 pF to 0.2 pF, so the gain-bandwidth triples and the margin falls from
60 deg to about 38 deg while every row still passes. The bound behind this is
that of Ikeda, "Electronics for Particle Measurement", section 7.4.

From the case's own numbers (mu0 0.5, C_in 0.2 pF, s_m = 1.7 w_c, a two-pole
loop), the margin at CL 0.5 pF is 59.5 deg, the load term falls by exactly a
factor of 3, the crossover moves to 2.16 w_c and the margin becomes 38.3 deg.
These figures were computed, not simulated.

The sizing targets and the project's own loop runs must also hold 55 deg at
the lightest load (CL 0, wiring only), at CD 0 and 5 pF, at every corner.

Case 2, polarity of the leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan leaves open the direction of the input's DC current. A
Krummenacher feedback compensates leakage in one direction only, and in the
other it supplies just its fixed bias current, about 0.3 nA for the 4 nS that
Rf Cf = 50 us needs. If 1 nA flows out of AIN (a detector that delivers
negative charge), AIN drifts down, M1 turns on harder and AOUT sticks at the
top rail.

The DC feedback must carry 1 nA in either direction. The leakage and pulse
benches must run with both signs and report the worse figure.

Case 3, noise on VREF
~~~~~~~~~~~~~~~~~~~~~

A user with one supply may join VREF to VDD. M1 holds its gate-source voltage,
so AIN follows VREF, and with CD returned to ground AOUT moves by
1 + CD/Cf, about 26 times the ripple. Against the gain of 0.5 from the 0.1 pF
test input this is a rejection of about -34 dB, far below the row's +30 dB,
and the row passes only because its bench holds VREF ideal. With a separate
VREF, 13 uV of in-band noise across 5 pF still injects 400 e-, which is the
whole ENC limit.

The ports table of the datasheet must state that VREF needs its own filtered
feed and that the detector returns to VREF for AC. A bench must move VREF, and
the allowed VREF noise must be published.

Case 4, ringing of the slow loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slow loop of a Krummenacher feedback has its closed-loop poles at the
roots of s^2 + s gf/Cf + gf gmL/(Cf C) = 0. With gf 4 nS, Cf 0.2 pF, gmL about
28 nS at 1 nA and C 1 pF, the damping is 0.42 and AOUT undershoots by about
35 % some 100 us after the pulse. The efficiency and rise time benches read
only the first peak, and the phase margin is read far above this loop, so no
planned row sees the ringing.

From the case's own numbers, w_n^2 = gf gmL/(Cf C) gives w_n of about
2.37e4 rad/s (about 3.8 kHz), and 2 zeta w_n = gf/Cf gives zeta = 0.42. If the
output's response to the charge step is taken as s^2 over the same
polynomial, the deepest undershoot is 35 % of the step at about 106 us. These
figures were computed, not simulated.

The DC feedback gets a fifth demand, which bounds the damping and undershoot
of the slow loop at zero and at full leakage. A pulse transient of several
hundred microseconds checks it at every corner.

Case 5, the supply limits
~~~~~~~~~~~~~~~~~~~~~~~~~

The crossings take the supply only to 1.08 V, so the upper limit of 1.32 V is
never simulated. At 1.32 V AIN rises by 0.12 V with VREF while AOUT must stay
near 0.6 V, so the DC feedback must bridge 0.12 V more, worst at ff 85 C. At
1.08 V only the pulse bench runs, and phase margin, ENC and supply rejection
are never measured there.

The crossings must add mos_ff at 85 C and mos_ss at -20 C, both at 1.32 V.
The pulse, noise, loop and psrr benches must run at every crossing.

Status of the cases
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Case
     - Against the plan
     - Status
   * - 1, phase margin at a light load
     - Holds
     - With the servo in place, the sizing study holds at least 60 deg at
       CD 0 and 5 pF, each at CL 0 and 0.5 pF (least 63.91 deg, see DR14).
       The loop runs are not built yet, listed in ``signoff/pending`` under
       ``unbuilt:csa:schematic``.
   * - 2, polarity of the leakage
     - Holds
     - The sizing study's chosen servo carries 1 nA of either sign at
       every corner and crossing. With +1 nA the servo's picoamp diode DA
       has -69 mV of margin at ff_hot_low against 50 mV (see DR15, DR29). The leakage and pulse benches come
       with the preamplifier netlist. Listed in ``signoff/pending`` under
       ``unbuilt:sizing:script`` and ``unbuilt:csa:schematic``.
   * - 3, noise on VREF
     - Holds
     - The sizing report gives the allowed VREF noise for both hookups
       (see DR16). The bench and the datasheet are not built yet, listed in
       ``signoff/pending`` under ``unbuilt:csa:schematic`` and
       ``unbuilt:view:datasheet``.
   * - 4, ringing of the slow loop
     - Holds
     - The sizing study's settle bench follows the step for 80 ms at every
       corner and crossing. The servo undershoots by at most 4.17 %, and no
       extreme lies in the last tenth of the span, so the demand is met
       (see DR17 and DR20). The settle bench
       of the preamplifier comes with the preamplifier netlist.
       Listed in ``signoff/pending`` under ``unbuilt:sizing:script`` and
       ``unbuilt:csa:schematic``.
   * - 5, the supply limits
     - Holds
     - The sizing script runs the crossings at 1.08 V and 1.32 V (see
       DR18). The crossing study with the preamplifier benches is not done
       yet, listed in ``signoff/pending`` under ``unbuilt:study:crossings``.
