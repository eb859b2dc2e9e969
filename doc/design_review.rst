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
and a review of the plan as those four changed it gave DR28 to DR32. The plan
then gained a layout in three parts, and a review of it gave DR33 to DR38.
This page gives every finding with the state of its test in the project.

The failing cases of DR1 to DR13 come from the design review's small ngspice
decks of the planned sizes on the schematic, before any layout. Those of DR14
to DR18 were computed from the plan's own numbers. Those of DR19 to DR23 come from
small schematic decks of the starting sizes where they are marked as
simulated, and from hand calculations otherwise. Those of DR24 to DR27 come
from the sizing report of that first run and from probe runs of its decks,
changed one element at a time. Those of DR28 to DR32 come from hand
calculations, and from ngspice runs where a hand calculation could not settle
a case. Those of DR33 to DR38 come from the review's small ngspice decks
of the chosen netlist and from reading the kit's rules against it.

The project holds its CI, the mos_fingers, mirror_cascoded, cap_array,
ring_substrate, ring_nwell and route_shielded primitives, the sizing study,
which sizes the core and its DC feedback on the schematic, the preamplifier's
hand-written netlist ``blocks/csa/csa.spice``, which the study runs as its
chosen design, the signoff configuration ``signoff/csa.toml`` with the pulse,
noise, psrr, settle, loop, leakage, step and vref benches of that netlist,
which CI runs on the schematic, and the datasheet's generator. No layout and
no fault entry of the preamplifier exist yet. Each status gives the current
state of its finding. Figures of the study come from the sizing report
written at 194aa5b, with the chosen servo feedback and its rest reference
from VREF in place unless a status says otherwise. Figures of the signoff
benches come from the run of ``make datasheet`` at 0880b39 on the schematic.
Each item that is still open is named by its row of ``signoff/pending``, and
the history of each finding is in the commit log.

The study sizes the core at the seven corners and at six crossings, with an
analysis-only DC servo in place of the DC feedback. The crossings are mos_ss
at -20 C and mos_ff at 85 C, each at 1.08 V and 1.32 V, mos_ff at 85 C with
cap_wcs and res_wcs, and mos_ss at -20 C with cap_bcs and res_bcs. Two
alternatives were sized. One is a short M3 with a regulated cascode (booster
M6 and M7), and the other a long M3 on its own VCN bias with more current and
a compensation capacitor at AOUT. The regulated cascode was chosen, because
it meets 7 of the 8 sizing targets against 3 for the long M3. The DC feedback
study then runs the plan's three candidates with the chosen core, chooses the
servo and puts it in place of the analysis-only servo at every corner and
crossing. With the servo in place the design meets 6 of the 8 targets. A
figure of the core without its feedback, under the analysis-only servo, is
labelled as such. The whole study runs outside CI, and CI repeats the chosen
design at tt against the report (DR27). The covering tests of the layout, the
faults and the isolation check come with those parts.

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
     - A sizing script test of the headroom assertion at ss_cold and ff_hot, and the post-layout efficiency row. The sizing report holds the saturation target at every corner and crossing, ``tests/sizing_core.test`` holds it just inside and just past its limit, and the row comes with the preamplifier layout.
     - With the servo in place the least margin in the sizing report written at 194aa5b is -59.96 mV at ff_hot_low, DB's with AOUT at 0.547 V, so the target of VDSsat + 50 mV is unmet (``sizing:target:saturation`` in ``signoff/pending``). DB is one of the servo's picoamp devices FBP, FBN, FR, DA, DB and DK, which the window bench leaves out at tt_hot, ss_hot and the ff 85 C corners (DR28, DR29). M4 and M5 keep the margin at the rest at every corner, crossing and leakage, where the rest point lies inside AOUT's window. With +1 nA the least margin is -69 mV at ff_hot_low, DA's (DR9). The core under the analysis-only servo keeps every amplifying or bias transistor at least 60.02 mV above VDSsat at every corner and crossing, least MR2's at ff_hot_low. On the schematic the rest headroom row (the pulse bench's in that run, its own headroom bench's since the device lookup) gives -59.623 mV at ff_hot in the run of ``make datasheet`` at 0880b39 (``csa:spec:rest_headroom/schematic``). The efficiency rows are met there, at least 99.709 % at ss_hot. The post-layout efficiency row needs the preamplifier layout, which is not drawn (``unbuilt:csa:layout``).
   * - DR2
     - The open-loop gain is near 1000 rather than 7000.
     - serious
     - The folded side reaches only 0.85 to 1.0 MOhm, so A is 905 to 1100. The efficiency is 97.3 % at ss 85 C, and a 10 us reset decay takes it to 96.3 %.
     - A of at least 5000 at the worst corner, with M1 at L 0.5 um, M3 at L 2 um or more and more VDS for M2 (or a boosted cascode). The ballistic deficit is held to 0.3 %.
     - The sizing script's gain and efficiency budget at every corner, and the locked efficiency rows of ``signoff/csa.toml`` over corners and mismatch.
     - With the servo in place the least open-loop gain in the sizing report written at 194aa5b is 1.083e4 at ff_hot_low, against the target of 5000. The efficiency includes the feedback, so no deficit is set aside for it, and it is at least 99.59 % at ss_cold_low against 98.5 %. The servo's ballistic deficit is at most 0.153 % (ss_cold_low, +1 nA) against 0.3 %. The long cascode, as a core without its feedback, reaches a gain of only 937.4 at ss_hot. The locked efficiency rows are met on the schematic in the run of ``make datasheet`` at 0880b39, at least 99.709 % at ss_hot at the seven corners and 99.747 % over 30 samples. They stay in ``signoff/pending`` as ``csa:spec:efficiency`` and ``csa:spec:efficiency_mc`` until they are met after extraction.
   * - DR3
     - M3 and M4 cannot share one cascode bias.
     - serious
     - M3 needs a gate bias of 0.64 V or more, while M4 needs 0.19 V or less.
     - Separate VCN and VCP legs are taken from IBIAS and counted in the current budget.
     - The sizing script's headroom assertion and the locked supply current rows of the pulse bench.
     - M3's gate is driven by the booster and M4 has its own VCP leg, so no cascode bias is shared. With the servo in place the supply current with the bias legs is at most 114.8 uA at ss_cold_high in the sizing report written at 194aa5b, against the target of 120 uA. M3 and M4 keep the saturation margin at the rest at every corner, crossing and leakage, and the saturation target is missed by the servo's picoamp devices only (DR1). The locked supply current rows are met on the schematic in the run of ``make datasheet`` at 0880b39, at most 114.38 uA at ss_cold at the seven corners and 117.16 uA over 30 samples. They stay in ``signoff/pending`` as ``csa:spec:supply_current`` and ``csa:spec:supply_current_mc`` until they are met after extraction.
   * - DR4
     - Supply rejection falls short of 30 dB.
     - serious
     - With M4's gate on VSS, gds5 (1.06 uS at tt, 1.25 uS at ff 85 C) couples VDD into AOUT, whose impedance at CD 5 pF is about 21 kOhm. The rejection is 26.9 dB at tt and 23.9 dB at ff 85 C.
     - VH and VCP are derived from VDD. The sizing script checks the mid-band VDD gain against 36 dB.
     - The sizing script's supply gain at every corner, and the locked supply rejection rows of the psrr bench.
     - VH, VCP and the booster load are derived from VDD, and the servo's rest reference VREST is a replica of N2 fed from VREF (DR24). With the servo in place the least rejection in the sizing report written at 194aa5b is 40.09 dB at ss_cold_low, above the sizing target of 36 dB and the locked 30 dB. The core under the analysis-only servo gives at least 39.96 dB, at ff_hot_low. The locked supply rejection rows are met on the schematic in the run of ``make datasheet`` at 0880b39, at least 41.802 dB at ss_hot at the seven corners and 42.237 dB over 30 samples. They stay in ``signoff/pending`` as ``csa:spec:supply_rejection`` and ``csa:spec:supply_rejection_mc`` until they are met after extraction.
   * - DR5
     - Device primitives without ties fail the latch-up rules.
     - serious
     - LU.a and LU.b flag every finger of an nMOS cell without a p-tap. A pMOS cell leaves its n-well floating, with no metal for the bulk label.
     - Every device primitive draws its own ties, on by default, with the bulk pin on metal and in the netlist.
     - DRC and LVS of the nMOS and pMOS cases of mos_fingers in ``signoff run signoff/primitives.toml``.
     - mos_fingers and mirror_cascoded draw their own ties by default (``ties 1``), a substrate tap for nMOS and an n-well tap for pMOS, joined to the bulk port B on Metal1, which is also a port of the reference netlist. Their nMOS and pMOS cases pass DRC and LVS in ``signoff run signoff/primitives.toml``. cap_array holds no transistor and draws no tie. pair_interdigitated, pair_common_centroid and resistor_strip are not drawn yet (``unbuilt:primitive:pair_interdigitated``, ``unbuilt:primitive:pair_common_centroid`` and ``unbuilt:primitive:resistor_strip`` in ``signoff/pending``).
   * - DR6
     - CI does not fit a 2-core machine.
     - serious
     - 30 minutes on 8 cores is 240 core-minutes, about 120 minutes on 2 cores against a limit of 60. The count of about 200 simulations grows to about 470 once rebuilds, primitive rows and DRC runs are included.
     - A budget of 90 core-minutes, short forms of every bench with fixed counts, and a measured figure.
     - The time of ``make test`` pinned to two CPUs, first measured and recorded in the report "CI time of make test".
     - Measured, and recorded in the report "CI time of make test". At 15ae435 it gives 953.1 s of wall time and 30.73 core-minutes for a fresh clone's ``.ci/run`` pinned to two CPUs, with the preamplifier's signoff run on the schematic, against the budget of 90 core-minutes.
   * - DR7
     - The leakage bench cannot see the leakage's noise.
     - serious
     - ``.noise`` takes sources as noiseless and ``.tran`` has no device noise. The bench would have left out the 107 e- of shot noise that 1 nA gives at 1 us.
     - Device noise comes from ``.noise`` and shot noise from a fixed-seed trnoise transient through the same CR-RC weighting, added in quadrature.
     - A test that the shot part gives 107 e- for 1 nA on an ideal circuit, ``csa_benches-8.1`` in ``tests/csa_benches.test``.
     - Built. The leakage bench of ``signoff/csa.toml`` takes the devices' noise from ``.noise`` with the leakage flowing and the leakage's shot noise from a current of 2 q I through an ideal CR-RC of 1 us on AOUT over 100 us (1 ms in its long form), and adds them in quadrature. The current is a trrandom source of Gaussian samples held for 5 ns, which repeats from the run's seed. The run of ``make datasheet`` at 0880b39 gives at most 399.02 e, at ff_hot with -1 nA, against the stretch row's 500 e. ``csa_benches-8.1`` in ``tests/csa_benches.test`` holds the shot part of 1 nA on an ideal charge amplifier, over the long form's span, to 107 e within 10 %.
   * - DR8
     - The ENC budget omits its largest terms.
     - minor
     - M1's 1/f noise (corner near 0.8 MHz) gives 220 to 255 e-, M2 about 90 e- and M5 about 60 e-. The total of 293 to 338 e- fits 400 e- with little room.
     - M1's gate grows to about 150 um2. The sizing script budgets ENC from ``.noise`` with every device, against 300 e- at the worst corner.
     - The locked ENC rows over corners and mismatch, and the ENC cross-check against a resistor of known value, ``csa_benches-2.1`` in ``tests/csa_benches.test``.
     - The sizing script takes the ENC from ``.noise`` with every device, and with the servo in place the ENC includes the feedback's own noise. In the sizing report written at 194aa5b it is at most 355 e- at ff_hot_high, within the locked 400 e- but above the 300 e- target (``sizing:target:enc`` in ``signoff/pending``). The feedback alone gives 103.6 e- there, above its own demand of 90 e- (``sizing:target:noise``). The core without its feedback, with 100 e- added in quadrature for it, gives at most 351.5 e- at ff_hot_high. The bias lines VL and VH are RC-filtered. The locked ENC rows are met on the schematic in the run of ``make datasheet`` at 0880b39, at most 350.78 e at ff_hot at the seven corners and 295.53 e over 30 samples. They stay in ``signoff/pending`` as ``csa:spec:enc`` and ``csa:spec:enc_mc`` until they are met after extraction. ``csa_benches-2.1`` holds the noise bench's ENC of 100 MOhm at the input of an ideal amplifier to sqrt(4kT/R tau / 8) e / q within 1 %.
   * - DR9
     - The DC reset cannot carry the input's DC current.
     - serious
     - A weak-inversion MOS reset of 50 MOhm or more carries about 0.5 nA at most. M1's gate leaks 0.11 nA at ff 85 C for 40 um2, more for a larger gate, and the stretch row adds 1 nA, so the amplifier drifts to a rail.
     - The DC feedback carries the input's DC current at every corner within its noise and ballistic deficit demands. It is a level-shifted MOS resistor in moderate inversion or a leakage-compensating feedback.
     - The sizing study's record of the DC feedback at every corner, the leakage stretch row of the leakage bench and the pulse bench's operating point at ff_hot.
     - In the DC feedback study of the sizing report written at 194aa5b, the chosen servo carries M1's gate current and 1 nA into and out of AIN at the seven corners and six crossings. Its source P supplies 278 pA at ff_hot without leakage. With 1 nA of either sign the efficiency stays at 99.58 % or more and the rise time at 43.3 ns or less. The least margin with leakage is -69 mV, DA's at ff_hot_low with +1 nA, below the demand's 50 mV (``sizing:target:leakage`` in ``signoff/pending``). At 1.08 V AOUT's window is 0.595 to 0.648 V at ss_cold_low and 0.482 to 0.637 V at ff_hot_low without leakage, and the rest point lies inside its window at every corner, crossing and leakage (DR28). In the run of ``make datasheet`` at 0880b39 the leakage stretch row gives at most 399.02 e at ff_hot with -1 nA against 500 e. At ff_hot the pulse bench meets the efficiency (99.695 %) and the rise time (43.082 ns) with +1 nA, and the headroom bench misses the rest headroom, -59.623 mV with no leakage and -67.48 mV with +1 nA (``csa:spec:rest_headroom/schematic`` and ``csa:spec:rest_headroom_leakage/schematic``).
   * - DR10
     - An uncaught fault blocks every release.
     - serious
     - With M2 cut to 5 fingers, M1 keeps about a quarter of its current. ENC estimates range from 320 to 518 e-, so the ENC row may miss the fault.
     - The sizing script computes each spec fault's figures before layout. An uncaught fault stays listed with its figure, and no release is cut while it stands. The design is never weakened to catch it.
     - The sizing script's fault table and the faults check. The faults check comes with the preamplifier's fault entries.
     - The sizing report written at 194aa5b predicts the spec faults on the schematic of each core without its feedback at the seven corners, with 100 e- added to the ENC for the feedback. With M2 cut to 5 fingers, the ENC is 386.8 to 570.6 e- and the rise time 82.04 to 129.2 ns, and both rows catch it at ss_hot. With M3 at L 0.13 um, the chosen regulated cascode keeps an efficiency of 99.63 % to 99.74 %, because the booster holds the gain, so the fault is not caught (DR31). For the long cascode it would be 91.2 % to 93.21 %, which is caught. The uncaught fault stays listed, and the design is not weakened to catch it. No fault entry of the preamplifier exists, so the faults check does not run on it. Each entry is listed in ``signoff/pending`` under its ``unbuilt:fault:`` row, among them ``unbuilt:fault:bias_mirror_cut_enc``, ``unbuilt:fault:bias_mirror_cut_rise_time`` and ``unbuilt:fault:cascode_length_efficiency``.
   * - DR11
     - The supply current counts IBIAS twice.
     - minor
     - IBIAS is fed from the VDD source, so adding the IBIAS source's current counts 6.4 uA a second time.
     - The figure is the sum of the VDD and VREF source currents.
     - The supply current cross-check against the summed branch currents, ``csa_benches-1.5`` in ``tests/csa_benches.test``.
     - Built. The pulse bench of ``signoff/csa.toml`` hangs IBIAS from the VDD source and prints the sum of the VDD and VREF source currents. The run of ``make datasheet`` at 0880b39 gives at most 114.38 uA at ss_cold at the seven corners and 117.16 uA over 30 samples at tt. ``csa_benches-1.5`` runs the bench on an ideal core with 10 uA from VDD, 100 uA from VREF and the IBIAS pin on a resistor, and holds the figure to the hand sum of 116.4 uA, with IBIAS counted once, within 0.2 %.
   * - DR12
     - The Cf measurement has no stated direction.
     - minor
     - Driving AIN and reading the AOUT current adds the forward path gm1/s_m, about 0.74 pF, to the 0.2 pF of Cf. The efficiency would be judged against a Q/Cf 4 to 5 times too small.
     - AOUT is driven and AIN is held, and Cf = -Im(I_AIN / V_AOUT) / w on a second instance with its own supplies.
     - The efficiency cross-check on an ideal amplifier with a known Cf, ``csa_benches-1.1`` to ``1.3`` in ``tests/csa_benches.test``.
     - Built, on the instance under test. AOUT is driven and AIN held through two 1 uF capacitors, open in DC and AC shorts at 1 MHz, which the bench shrinks to 1e-21 F before the transient, and Cf is Im(I)/w of the current into the held AIN. The plan's second instance is not used, because with it in the deck ngspice's Newton, gmin and source stepping fail, and the pseudo-transient fallback leaves the instance under test on the bias-off point (AOUT 0.33 V) at tt. The efficiency against Q/Cf is at least 99.709 %, at ss_hot, in the run of ``make datasheet`` at 0880b39. On ideal cores ``csa_benches-1.2`` and ``1.3`` hold the bench's Cf to 200 fF for 0.2 pF and to 250 fF with a known 50 fF added between AIN and AOUT, and ``csa_benches-1.1`` holds the efficiency of a gain of 100 to A Cf / (CD + Cf (1 + A)), the output step over Q/Cf, each within 0.2 %. ``csa_benches-1.1b`` holds it to Cf (1 + A) / (CD + Cf (1 + A)), the share of the charge collected on Cf, and stays in as a listed miss.
   * - DR13
     - The plan misread signoff on faulted layouts.
     - minor
     - The plan patched the schematic for the Cf fault, believing a spec row needs a layout that passes LVS. signoff writes the simulated netlist even when LVS fails, provided every port is present.
     - One layout-only patch serves both Cf via entries, and the inner nets that benches probe are labelled in the top cell.
     - The faults check. It comes with the faults.
     - Not written yet. No fault entry of the preamplifier exists, and the Cf via entries are listed in ``signoff/pending`` as ``unbuilt:fault:cf_via_lvs`` and ``unbuilt:fault:cf_via_efficiency``.
   * - DR14
     - The phase margin is checked only at the heaviest load.
     - serious
     - CL sets the dominant pole, so a lighter load raises the crossover. At CD 0 pF, with mu0 about 0.5 and s_m at 1.7 w_c, CL + mu0 C_in falls from 0.6 pF at CL 0.5 pF to 0.2 pF at CL 0.1 pF. The crossover moves to about 2.15 w_c and the margin falls from 60 deg to about 38 deg while every row passes. The review of the revision simulated 53 to 56 deg at CL 0 instead (DR19).
     - The phase margin rows and the sizing target hold at CL 0 (wiring only) as well as at CL 0.5 pF, at CD 0 and 5 pF.
     - The locked phase margin rows of the loop bench and the sizing script's stability target.
     - With the servo in place, double injection at M1's gate gives at least 60 deg at CD 0 and 5 pF, each at CL 0 and 0.5 pF, in the sizing report written at 194aa5b. The least is 63.91 deg at ss_cold_high. The core without its feedback gives 63.76 deg there (CD 0, CL 0). The loop bench of ``signoff/csa.toml`` copies the subcircuit of the netlist under test with every input finger's gate on a probe port, inserts Tian's probe there and prints the least margin over every unity crossing, at CD 0 and 5 pF, each with CL 0 and 0.5 pF. The run of ``make datasheet`` at 0880b39 gives at least 66.093 deg at ss_cold (CD 0, CL 0) at the seven corners and 67.054 deg over 30 samples. The benches add no wiring at N2, where the sizing study adds 30 fF. ``csa_loop-3.1`` in ``tests/csa_loop.test`` holds the bench's margin of an ideal two-pole amplifier to that of its poles within 0.5 deg. The locked phase margin rows stay in ``signoff/pending`` as ``csa:spec:phase_margin`` and ``csa:spec:phase_margin_mc`` until they are met after extraction.
   * - DR15
     - The DC feedback carries leakage of one sign only.
     - serious
     - A Krummenacher feedback built for current into AIN can supply only about half its tail current the other way, about 0.3 nA for 4 nS. A detector that draws 1 nA out of AIN then drives AOUT to a rail.
     - The DC feedback carries 1 nA in either direction. The leakage and pulse benches run with both signs and report the worse figure.
     - The sizing study's record of the DC feedback, the locked leakage row at both signs, and the project's own pulse rows at both signs in ``signoff/csa.toml``.
     - In the DC feedback study of the sizing report written at 194aa5b, the servo sources and sinks at AIN and carries 1 nA of either sign at every corner and crossing. The Krummenacher candidate also carries both signs at its four corners, with 47 mV of margin at ff_hot and +1 nA. The servo's demand is unmet only by its margin, which is -69 mV at ff_hot_low with +1 nA, DA's (DR28), listed as ``sizing:target:leakage``. The leakage bench and the project's own pulse rows of ``signoff/csa.toml`` run with 1 nA into AIN and out of it. In the run of ``make datasheet`` at 0880b39 the locked leakage row, a stretch row, gives at most 399.02 e at ff_hot with -1 nA against 500 e, and the own rows give an efficiency of at least 99.695 % and a rise time of at most 43.082 ns at the seven corners. The own rows stay in ``signoff/pending`` as ``csa:spec:efficiency_leakage`` and ``csa:spec:rise_time_leakage`` until they are met after extraction.
   * - DR16
     - Noise on VREF reaches the output 26 times.
     - serious
     - M1 holds its gate-source voltage, so AIN follows VREF. With CD returned to VSS the output moves by 1 + CD/Cf, about 26 times. 13 uV of in-band noise across 5 pF is worth 400 e-. The benches held VREF ideal, so nothing showed it.
     - VREF has its own filtered feed and is never joined to VDD, and the detector returns to VREF for AC. A vref bench measures both hookups and gives the allowed noise density for the datasheet, for CD returned to VREF as well. The north shield is tied to VREF, because a shield on VSS is an AC path from VSS into AIN.
     - The vref bench of ``signoff/csa.toml``, the datasheet's port table and the isolation check's net of the shield. The isolation check reads the layout.
     - For the core without its feedback, the sizing report written at 194aa5b gives the allowed white noise density on VREF for 100 e- at every corner and crossing, 49.7 to 54.1 nV/rtHz with CD returned to VREF and 3.16 to 3.19 nV/rtHz with CD returned to VSS. The vref bench of ``signoff/csa.toml`` prints the gain from VREF to AOUT referred to the input as charge and the allowed density, with the detector returned to VREF and to VSS, as stretch rows. The datasheet's ports table, from the run of ``make datasheet`` at 0880b39, gives at most 50.5 nV/rtHz with the detector returned to VREF and 3.15 nV/rtHz with it returned to VSS, both at ss_cold, and says that VREF needs its own filtered feed, is never joined to VDD and is the detector's AC return. ``csa_benches-10.1`` holds the bench's gain on an ideal amplifier to 1 + CD/Cf = 26 with the detector on VSS and to 1 with it on VREF, within 1 %. The isolation check is not written yet (``unbuilt:isolation:check``).
   * - DR17
     - The DC feedback's slow loop can ring after each pulse.
     - serious
     - A Krummenacher feedback adds a slow integrating loop, s^2 + s gf/Cf + gf gmL/(Cf C) = 0. With gf 4 nS, Cf 0.2 pF, gmL about 28 nS at 1 nA and C of 1 pF, the damping is 0.42. AOUT undershoots by tens of percent about 100 us after the pulse, while the efficiency and rise time benches see only the first peak.
     - A fifth demand on the DC feedback bounds the undershoot at zero and full leakage, now to 5 % of the step (DR20). The settle bench measures it over several hundred us at every corner.
     - The settle bench and the project's own undershoot row of ``signoff/csa.toml``.
     - In the DC feedback study of the sizing report written at 194aa5b, the settle bench follows a 4 fC step for 80 ms at every corner and crossing, at zero leakage and at 1 nA of either sign. The largest undershoot is 4.18 % at ff_hot_high with -1 nA, and no extreme lies in the last tenth of the span, so the demand is met. The slow loop's poles are not extracted. The settle bench of ``signoff/csa.toml`` follows the step over 30 ms with 12000 points in its short form and over 80 ms in its long form. The run of ``make datasheet`` at 0880b39 gives an undershoot of at most 3.72 %, at ff_hot with -1 nA, at the seven corners and three leakages, against the own row's 5 %. The row stays in ``signoff/pending`` as ``csa:spec:undershoot`` until it is met after extraction, and the time of the extreme is missed on the schematic at the bench's step and depends on the step (DR20).
   * - DR18
     - The supply limits are never simulated.
     - serious
     - Both listed supply crossings were at 1.08 V, and only the pulse bench ran there. At 1.32 V AIN rises 0.12 V with VREF while AOUT must stay near 0.6 V, worst at ff 85 C.
     - mos_ss at -20 C and mos_ff at 85 C, each at 1.08 V and 1.32 V, are crossings. The pulse, noise, loop and psrr benches run at every crossing.
     - The crossing study outside CI, recorded with its command.
     - The sizing script runs its own decks of the chosen design at the six crossings, at 1.08 V and 1.32 V, and evaluates all eight of its targets at each in the sizing report written at 194aa5b. The benches of ``signoff/csa.toml`` run at the seven corners only. The crossing study with the pulse, noise, loop and psrr benches is not done (``unbuilt:study:crossings`` in ``signoff/pending``).
   * - DR19
     - The phase margin at CD 0 pF and CL 0 misses 60 deg, and a long M3 sets it.
     - serious
     - At CD 0 pF the margin was 79 deg at CL 0.5 pF but 53 to 56 deg at CL 0 with 10 to 30 fF at AOUT, at all five corners simulated. M3's source at L 2 um is half of C_N2, so a wider M3 does not help. 80 fF added at AOUT gave 64 deg but a rise time of 57 ns at ss 85 C, and M3 at L 1 um or 0.5 um gave 64 to 71 deg. The rise time of the starting sizes was 43 ns at tt 27 C and 51 ns at ss 85 C, above the 45 ns target.
     - The Stability section of the plan uses the simulated figures. The sizing script budgets the margin at CL 0 with only the device drains at AOUT and compares two ways on every target. One is a shorter M3 with a regulated cascode, and the other the long M3 with more current in M3 and M1 and a compensation capacitance at AOUT. The cascode-length fault's figure is computed for both.
     - The sizing script's stability target at CL 0 and the locked phase margin rows of the loop bench.
     - The sizing script chose the regulated cascode. Cc at AOUT is 50 fF, the least from a list that gives 60 deg at CD 0 and CL 0 at every corner. With the servo in place the least margin in the sizing report written at 194aa5b is 63.91 deg at ss_cold_high, and the rise time is at most 43.15 ns at ff_hot_low against 45 ns. The core without its feedback gives 63.76 deg (CD 0, CL 0) and 42.16 ns at the same corners. The locked phase margin rows are met on the schematic in the run of ``make datasheet`` at 0880b39, at least 66.093 deg at ss_cold (CD 0, CL 0), and stay in ``signoff/pending`` until they are met after extraction (DR14).
   * - DR20
     - The settle bench ends before the undershoot it judges.
     - serious
     - With two real poles a and b = r a, the undershoot is r^-((r+1)/(r-1)) and its lowest point comes at 2 ln(r)/(b - a). At Rf Cf of 100 us and r of 20 the true undershoot is 3.65 %. A 300 us span reads 0 %, because the output has not yet crossed the rest level.
     - The settle bench runs for at least 20 Rf Cf and fails when the lowest point lies in the last tenth of its span. The undershoot bound is 5 % with real poles, because 1 % would take r of about 90.
     - A cross-check of the settle measurement on a second-order circuit of known poles, ``csa_benches-4.1`` and ``4.2`` in ``tests/csa_benches.test``, and the project's own undershoot rows of ``signoff/csa.toml``.
     - The settle bench of ``signoff/csa.toml`` follows the step over 30 ms with 12000 points, a 2.5 us step, in its short form and over 80 ms in its long form. Its own rows fail a span under 20 Rf Cf (``settle_span``) and an extreme in the last tenth of the span (``undershoot_late``). The run of ``make datasheet`` at 0880b39 gives a span of at least 242.34 Rf Cf (ss_hot, -1 nA) and puts the extreme at 0.997 of the span at ss_hot with +1 nA, over the 0.9 limit, so ``undershoot_late`` is missed on the schematic at the bench's step (``csa:spec:undershoot_late/schematic`` in ``signoff/pending``). That verdict depends on the time step. At a 0.625 us step the same case has its extreme at 0.481 of the span, and with the single capacitors before the netlist was split into units the two steps gave the other verdicts (0.536 at 2.5 us, the span's end at 0.625 us). ``tests/csa_settle.test`` runs the bench on the block at both steps, and its cases ``csa_settle-1.1`` and ``1.3`` are listed misses (the extreme at 0.9969 of the span, and an undershoot of 1.498 % at 2.5 us against 0.846 % at 0.625 us). The cause, the solver's or the servo's, is not found. In the DC feedback study of the sizing report written at 194aa5b the span is 80 ms, and the servo meets the demand at every corner, crossing and leakage, with a largest undershoot of 4.18 % at ff_hot_high with -1 nA. The undershoot measurement is held to r^-((r+1)/(r-1)) at r of 13 and 30 in ``tests/sizing_settle.test``, and the signoff bench's undershoot and the time of its extreme on an ideal core of poles a = 1/(200 us) and 4 a in ``csa_benches-4.1`` and ``4.2``, within 2 %.
   * - DR21
     - Leakage of either sign reaches no gating row.
     - serious
     - The leakage row is stretch, and the settle figure is a percentage of the step. A one-way feedback at -1 nA rails AOUT high and leaves a step of under a millivolt with no undershoot, so it passes. M1's gate current also flows out of AIN at ff 85 C (0.19 nA simulated). A linear 4 nS feedback at +1 nA moves AOUT to 0.35 V, below the headroom of M3.
     - The project's own rows hold the efficiency, rise time and AOUT's rest point at 1 nA of either sign at the seven corners, and the rest point also over 30 samples. The settle bench prints its step's efficiency, with a row on it.
     - The project's own rows of the fix in ``signoff/csa.toml``.
     - In the DC feedback study of the sizing report written at 194aa5b, the servo holds the efficiency at 99.58 % or more, the rise time at 43.3 ns or less and AOUT inside its window at 1 nA of either sign. The servo's picoamp devices miss the margin at tt_hot, ss_hot and the ff 85 C corners, least -69 mV, DA's at ff_hot_low with +1 nA (DR28, ``sizing:target:leakage``). The project's own rows of ``signoff/csa.toml`` hold the efficiency, the rise time and the rest headroom at 1 nA of either sign at the seven corners, the headroom also with no leakage and over 30 samples at tt, and the settle bench's step efficiency. The run of ``make datasheet`` at 0880b39 meets the efficiency (at least 99.695 %), the rise time (at most 43.082 ns), the headroom over the samples (at least 76.182 mV with no leakage and 76.178 mV with leakage) and the step efficiency (at least 99.695 %). It misses the headroom at the hot corners, -59.623 mV at ff_hot with no leakage and -67.48 mV at ff_hot with +1 nA, by the servo's picoamp devices (DR28, DR29). Each row stays in ``signoff/pending`` until it is met after extraction, the two missed ones also as ``csa:spec:rest_headroom/schematic`` and ``csa:spec:rest_headroom_leakage/schematic``.
   * - DR22
     - The crossings leave out the benches that load the DC feedback.
     - minor
     - At ff 85 C and 1.32 V, AIN sits at 1.053 V and M1's gate current out of AIN is 0.33 nA (simulated). At -1 nA the feedback then carries 1.33 nA, and a weak-inversion servo's loop gain rises by about 12 %. None of the crossing benches carried leakage.
     - The settle and leakage benches also run at the crossings with both signs.
     - The crossing study, with the settle and leakage benches run at every crossing.
     - In the DC feedback study of the sizing report written at 194aa5b, the chosen servo runs at all six crossings with no leakage and with 1 nA of either sign, through the operating point, pulse, noise, settle and deficit benches. At ff_hot_high with -1 nA it undershoots by 4.18 %, the largest at any corner, crossing or leakage. The settle and leakage benches of ``signoff/csa.toml`` run at the seven corners only, and the crossing study with them is not done (``unbuilt:study:crossings`` in ``signoff/pending``).
   * - DR23
     - The area budget leaves out the slow loop's integrator.
     - minor
     - A 1 % undershoot needs a servo gain gm_a gm_b / C_s of at most about 8.7e-7 S/s at gf of 4 nS. With gm_b of 33 nS and gm_a of 0.1 to 1 nS, C_s is 3.8 to 38 pF, which is 2,500 to 25,000 um2 of cap_cmim.
     - The undershoot bound is 5 % (DR20), which needs about a seventh of that capacitance. The sizing study reports each candidate's integrator area and its pA-level bias currents at 85 C, and these enter the area budget.
     - The sizing study's table and the area stretch row. The area row comes with the preamplifier layout.
     - In the DC feedback study of the sizing report written at 194aa5b, the integrating capacitors take 12648 um2 of cap_cmim for the servo, 7327 um2 for the Krummenacher candidate and 1332 um2 for the level-shifted resistor. The report lists each candidate's transistor currents below 1 nA at ff_hot. For the servo these are P 278 pA, F1 to F8 93 to 96.3 pA, A1, A2, B1, B2, DA, DB, UG and UH 19.8 to 26.3 pA, MH 75.1 pA, DK 83.1 pA, the sink K 13.6 pA and the start-up timer's SUP 0.189 pA. No layout of the preamplifier exists, so the area stretch row is not measured (``stretch:area`` in ``signoff/pending``).
   * - DR24
     - The servo's rest reference carries VDD into AIN.
     - serious
     - VREST was 11/19 of VDD from a resistor divider, and the servo's replica put it on the gate of the signal feedback chain, whose current Cf integrates. With the servo in place the rejection was 14.07 dB at tt and 9.29 dB at ff_cold, least at 10 kHz and falling about as 1/f below it, against 34 to 38 dB for the core under the analysis-only servo. With the divider fed from VREF it was 36.65 and 36.37 dB, and with every servo tie on VREF 35.07 and 34.61 dB, which is the core's own floor.
     - VREST never follows VDD. It is set by IBIAS into an element returned to VSS, or taken from VREF at a constant current of at most 1 uA. The core's own rejection is raised to the 36 dB target.
     - The sizing study's rejection target with the feedback in place at every corner and crossing, then the locked supply_rejection rows of the psrr bench.
     - Built. VREST is taken from VREF by a replica of N2. An nMOS sink mirrored from VL draws about 0.5 uA through a pMOS diode on VREF, and its half-size mirror drives about 0.25 uA from VREF into rppd and an nMOS diode returned to VSS, so VDD does not reach it. The sizing report written at 194aa5b compares it with a replica of N2 fed from VDD at every corner, crossing and leakage, and chooses it because its rest point lies inside its window at 39 of 39 corners and leakages against 0 of 39 (its least rejection is 40.1 dB, the rival's 40.8 dB). With the servo in place the least rejection is 40.09 dB at ss_cold_low and 43.4 dB at tt, above the sizing target of 36 dB. The core under the analysis-only servo gives at least 39.96 dB, at ff_hot_low. The locked supply rejection rows are met on the schematic in the run of ``make datasheet`` at 0880b39, at least 41.802 dB at ss_hot, and stay in ``signoff/pending`` until they are met after extraction (DR4).
   * - DR25
     - The chosen design has no netlist of its own.
     - serious
     - The study draws the chosen core and servo from Tcl procedures into generated decks, and ``blocks/csa/`` holds only the sizes. A hand-written netlist for signoff would be a second copy that can drift from what the study reports.
     - ``blocks/csa/csa.spice`` is the one netlist of the chosen design, and the study's runs of it include that file.
     - A test that the study's chosen-design decks include it, and the tt reproduction of the committed report.
     - Written. ``blocks/csa/csa.spice`` is the subcircuit ``csa`` with the ports AIN AOUT VDD VREF VSS IBIAS, hand-written, of 71 kit devices (54 MOS, 6 rppd, 6 rhigh, 5 cap_cmim), each sized by a parameter of ``blocks/csa/sizes.spice``. The sizing study draws the rivals and the candidates from its Tcl procedures, and from the choice of the feedback onward its runs of the chosen design and its targets include the netlist. The loop benches alone make a copy of the subcircuit at run time with the input FET's gate on a probe port. ``tests/sizing_netlist.test`` checks that every bench deck of the chosen design includes the file and types no subcircuit of its own, that every run of the tt reproduction with the feedback includes it, and that its devices, nodes and sizes are those that the Tcl procedures type. The tt reproduction in ``make test`` runs the netlist against the sizing report written at 194aa5b (DR27). netgen has not compared the netlist as it stands with the subcircuit that the procedures type.
   * - DR26
     - The servo's start-up at the cold corners outlasts its bench.
     - serious
     - At ss_cold the start-up ended 13.8 mV from the rest point after 500 ms. Run for 5 s, it reached the rest point within 5 mV from 1.37 s, because the integrator node G slews at about 0.2 V/s on 2.4 to 2.9 pA into 12 pF. The servo's currents come from leakage and fall about seven times from ff_hot to ss_cold.
     - The servo's time constants and start-up hold from -20 C to 85 C, by a bias from IBIAS through low-leakage devices (DR29) or by a path that slews the integrators only during start-up.
     - The start-up demand at every corner and crossing, with each servo current printed at ss_cold and ff_hot, in the sizing study.
     - Built, by the path that slews the integrators during start-up. A start-up timer, a mirror of FB_VPB (SUP, 0.15/40 um) charging 1 pF (CSU), holds a switch (SUS) in the error follower's drain open for about 6 to 60 ms after power-up, so that the follower's current flows through the error branches and the integrators slew. In DC the timer's node sits at VDD and the switch is closed. The sizing report written at 194aa5b compares it at tt, ss_cold_low and ff_hot_high, with no leakage and 1 nA either way, with the switch held open, which runs the branches on the follower's whole current at all times, as a bias from IBIAS well above their leakage would. That path's largest undershoot is 66.60 %, at tt with +1 nA, against 4.18 % for the switched path, at ff_hot_high with -1 nA, because the branches' current sets the slow loop's gain, so the switched path is chosen. At every corner and crossing the start-up ends within 5 mV of the rest, the farthest 0.3 mV from it at ss_cold_high and held from 20.5 ms. The slow loop's undershoot is at most 4.18 %, at ff_hot_high with -1 nA, and no extreme lies in the last tenth of the span. The servo's small-signal currents still come from leakage (DR29). In the same report's comparison of the three candidates, the servo's start-up run at ss_cold stops on an ngspice error (incomplete or empty netlist) and is printed as unmet, and no row of ``signoff/pending`` lists it.
   * - DR27
     - The full sizing study runs in every CI run.
     - serious
     - ``make test`` depended on the whole study. The review gave 1300 s and 31.2 core-minutes of the 90 core-minute budget for a fresh clone's ``.ci/run`` pinned to two CPUs before any block bench exists; no run of the project's records gives that figure, and the report "CI time of make test" gives 1206.2 s and 31.1 core-minutes at 63743f4 and 1567.1 s and 38.2 core-minutes at 1284344 for runs timed that way. The committed report was written with uncommitted changes.
     - CI repeats the reference's numbers and the chosen design at tt against the committed report within stated tolerances. ``make sizing-doc`` runs the whole study outside CI from a clean commit, which the report names.
     - The CI time recorded in the report "CI time of make test", and the tt reproduction's tests just past each tolerance.
     - ``make sizing-doc`` runs the whole study outside CI. It refuses a checkout with uncommitted changes or one that moved while the study ran, and the report names its commit. ``make test`` and ``make unit`` run ``make reproduce`` instead, which builds the design that ``blocks/csa/sizes.spice`` records and runs it at tt with the study's own procedures. The unit tests compare its supply current, least margin, open-loop gain, efficiency, rise time, ENC, ENC of the feedback alone, rejection, phase margin and AOUT's rest point with the sizing report written at 194aa5b. The tolerances, stated in ``sizing/lib/reproduce.tcl``, are 0.5 uA, 2 mV, 1 % of the gain, 0.05 % of efficiency, 0.3 ns, 3 e, 1 e, 0.3 dB, 0.5 deg and 2 mV. The reproduced sizes file must hold every ``.param`` line of the committed one, and the reproduced section of the reference's numbers must equal the report's. In ``tests/sizing_reproduce.test`` each figure just past its tolerance fails, above and below, and just inside it passes. The report "CI time of make test" gives 30.73 core-minutes at 15ae435 with the study outside CI.
   * - DR28
     - A fixed rest point leaves AOUT an 11 mV window at 1.08 V.
     - serious
     - At ss_cold_low M3 had 51 mV of margin with AOUT at 0.619 V, and at ff_hot_low M4 had 38 mV at 0.641 V, so with 50 mV margins AOUT must lie between about 0.618 and 0.629 V. The servo puts AOUT 1 to 16 mV above VREST, and 1 nA moves it 7 mV down or 3 mV up, so VREST must be at least 0.624 V at ss_cold_low and at most 0.610 V at ff_hot_low. N2 sits at M6's gate-source voltage, 0.451 V at ss -20 C and 0.306 V at ff 85 C. A constant VREST fails, and so does one taken down from VREF by a pMOS diode. With an ideal VREST each corner's own window is wide (117 mV at ss_cold_low, 144 mV at ff_hot_low), while widening the common window cost more than it gave.
     - VREST tracks the core's headroom from corner to corner, and the study prints every corner's window with the rest point inside it. The servo's gate source FS, which narrows the ss_cold_low window to 32 mV, is held to the margin like every source.
     - The saturation target at ss_cold_low and ff_hot_low at zero leakage and at 1 nA of either sign, in the sizing study.
     - Built in part. VREST follows M6's gate-source voltage through its replica of N2 (DR24), and AOUT rests at 0.643 V at ss_cold_low and 0.547 V at ff_hot_low without leakage. The sizing report written at 194aa5b prints AOUT's window at every corner, crossing and leakage from a window bench that holds VREST by an analysis-only source and sweeps it. The window is 0.595 to 0.648 V at ss_cold_low and 0.482 to 0.637 V at ff_hot_low without leakage, and the rest point lies inside its window at all 39 corners and leakages. The bench leaves out of the window the servo's picoamp devices FBP, FBN, FR, DA, DB and DK at tt_hot, ss_hot and the ff 85 C corners, because they are below the margin at every point of its sweeps or VREST moves their margin by less than 10 mV (DR29). The least of them is -69 mV, DA's at ff_hot_low with +1 nA. Every other held transistor keeps at least 50 mV at every rest point, and where the report names one of them as the least it is 60 mV, FS's at ss_cold_low. FS is held like every source, and the off half of the push-pull output (UG, UH) and the sink diode DK are held at the leakage sign that turns them on. The saturation target with the feedback is unmet, at -59.96 mV at ff_hot_low, and the servo's rest and leakage demands at -60.0 mV and -69 mV (``sizing:target:saturation``, ``sizing:target:rest`` and ``sizing:target:leakage`` in ``signoff/pending``). On the schematic the headroom bench's rest headroom rows give -59.623 mV at ff_hot with no leakage and -67.48 mV with +1 nA in the run of ``make datasheet`` at 0880b39 (``csa:spec:rest_headroom/schematic`` and ``csa:spec:rest_headroom_leakage/schematic``).
   * - DR29
     - Leakage of lv devices swamps a picoamp mirror at ff 85 C.
     - serious
     - The servo's devices carry 9.8 to 258 pA at ff_hot. An sg13_lv_nmos of 0.15/10 um leaks 1.15 to 1.51 nA at VGS 0 and ff 85 C, an sg13_lv_pmos of that size 5.8 pA, and the hv devices about 0.1 pA. A mirror from IBIAS built of lv nMOS cannot hold 20 pA there.
     - A picoamp bias, where one is used, is built of lv devices whose leakage is under a tenth of its current, by running them well above it or with their gates held beyond their sources. Otherwise the start-up gets a slew path instead. The hv devices that the review proposed are not used, because the specification names lv devices only.
     - Each servo current and its device's leakage at VGS 0, printed at ss_cold and ff_hot by the sizing study.
     - Measured, and the start-up given a slew path instead of a bias above leakage (DR26). The sizing report written at 194aa5b gives each feedback transistor's current at ss_cold and ff_hot without leakage beside the drain current of a copy of it alone at VGS 0. At ff_hot the copy of K (0.15/40 um) draws 580 pA against K's 13.6 pA, that of A1 725 pA against 26.1 pA, and that of each of F1 to F8 990 pA against 93 to 96.3 pA. The start-up timer's SUP carries 0.0155 pA at ss_cold and 0.189 pA at ff_hot at the rest, below its copy's 0.0244 pA and 2.89 pA, which is expected of a mirror with no voltage across it. No bias from IBIAS runs the servo above its leakage. The picoamp devices that lie near their leakage at the hot corners set the open targets ``sizing:target:saturation``, ``sizing:target:rest`` and ``sizing:target:leakage`` (DR28).
   * - DR30
     - ngspice's own operating point can land on a bias-off state.
     - serious
     - The study takes each rest point from a 500 ms start-up and a release sweep, because Newton found railed points, among them a state at ss_cold_low with the bias off and AOUT near 0.31 V. signoff's benches take ngspice's own operating point. A plain operating point of the chosen design with no nodeset landed on that state at mos_ss and -20 C at both 1.2 V and 1.08 V (AOUT 0.31 to 0.34 V, about 0.01 to 0.07 uA in VREF, so M1 is off). It found the working point at tt, at ff -20 C and at ff 85 C 1.32 V. ss_cold is one of the seven corners of the binding rows.
     - The bias-off state is designed out. The operating points from the defaults, from the end of 10 us and 10 ms supply ramps and from a high nodeset agree within 5 mV at every corner, crossing and leakage and over 30 samples.
     - That comparison in the sizing study, and the signoff benches of ``signoff/csa.toml`` themselves.
     - Built. The sizing report written at 194aa5b takes the chosen design's operating point from ngspice's defaults, from AOUT and N2 at VDD, and from the last point of 10 us and 10 ms supply ramps, at every corner, crossing and leakage and over 30 mismatch samples at tt, each against the rest point that the start-up reaches. All 156 starts at the corners and crossings agree within 5 mV of AOUT and 5 % of the supply current, and 119 of 120 over the samples. The one that differs is sample 26 from the end of the 10 ms ramp, which ends with the start-up timer half run. Newton, gmin and source stepping fail from that point, and ngspice's pseudo-transient fallback stops at AOUT 0.216 V and 20.6 uA, which is no DC solution (``sizing:target:starts`` in ``signoff/pending``). The benches of ``signoff/csa.toml`` take ngspice's own operating point. The run of ``make datasheet`` at 0880b39 meets the twelve binding rows on the schematic at the seven corners and over the 30 samples, with a supply current of at most 114.38 uA and a rise time of at most 42.951 ns. The datasheet gives each row's worst value only, so it shows no run's least supply current. Every bench voids a run whose operating point draws under 32 uA into VREF (DR37).
   * - DR31
     - The cascode-length fault cannot be caught on the regulated cascode.
     - serious
     - With M3 at 0.13 um the study predicts 99.63 to 99.74 % against the 97 % efficiency row, because the booster holds the gain.
     - The entry stays and is listed with its predicted figure. The new patch that the review proposed is not taken, because a fault that is not caught stays as given and the design is not weakened. A fault of the project's own that the gain depends on (the booster removed) may stand beside it.
     - The fault's figure in ``signoff/pending``, and the faults run once the layout exists.
     - ``signoff/pending`` lists the entry under ``unbuilt:fault:cascode_length_efficiency`` with its predicted 99.63 to 99.74 % at the seven corners from the sizing report written at 194aa5b (DR10). The fault entry is not added yet, and no fault with the booster removed exists. The faults run needs the preamplifier layout, which is not drawn (``unbuilt:csa:layout``).
   * - DR32
     - The capacitors alone fill the area row.
     - minor
     - The core's 6,000 um2, the servo's 11,984 um2 of cap_cmim and 4,682 um2 of MOS filter capacitors make 22,700 um2 side by side. This is over the 20,000 um2 stretch row before the dummy ring of each array.
     - The integrators lie over the MOS capacitors and the bias, because cap_cmim is between Metal5 and TopMetal1. cap_array can leave out its ring, and a floorplan from the primitives' drawn boxes is held to the row before the layout is drawn.
     - The area stretch row and that floorplan estimate. The area row comes with the preamplifier layout.
     - cap_array is drawn and leaves out its ring with ``ring 0``. Its cases in ``signoff/primitives.toml`` draw CG's sixteen 22.31 um units in a ring and CH's six units without one. No layout of the preamplifier exists, so the area stretch row is not measured (``stretch:area`` in ``signoff/pending``). The floorplan ``blocks/csa/floorplan.tcl`` draws every device with the primitives and gives 151,979 um2 in ``blocks/csa/floorplan.md`` (its run at 2ef71c2), with CG and CH without their rings over the servo's devices and FHC; ``stretch:area`` gives that figure (DR34).
   * - DR33
     - After extraction with wire resistance, a lookup by net name finds no device.
     - serious
     - With ``parasitics = "rc"`` every net is split into pieces named ``NET__*`` and Magic writes one device a finger, so a lookup keyed on the schematic's nets and M1's 300 um finds nothing, and a probe on the bare net AIN rewires only some of M1's fingers.
     - A lookup maps each node to its net, gathers the fingers of one device by their nets and compares their summed width and their count with the schematic's. A bench that rewires or reads a device fails unless it finds exactly the schematic's width and finger count.
     - ``tests/csa_lookup.test`` on the schematic, on the finger-split netlist ``tests/cases/lookup/csa_fingers.spice`` with its nets in pieces, on that netlist with one finger of M1 left out (must fail) and on two rc extractions of the primitives in ``tests/fixtures/``.
     - Built. ``benches/csa/lookup.tcl`` finds every transistor that the rest headroom holds, and the loop bench's probe checks that the gates it moves are exactly XM1's 30 fingers of 300 um. The rest headroom rows take their figure from a command bench of their own, ``benches/csa/headroom.tcl``, which finds each held transistor in the netlist under test; on the schematic it gives the pulse bench's former figures at every corner, leakage and sample of a run at the same commit. On the finger-split netlist at tt the headroom is 79.34 mV against 79.23 mV and the phase margin at CD 0 and CL 0 68.69 against 67.31 deg (``signoff sim`` at 81be88f). No extraction of the preamplifier exists yet (``unbuilt:csa:layout``), so the lookup's naming of a part's inner nets (``xcore_n1``) is taken from signoff's description and not yet seen on a real extraction.
   * - DR34
     - The area budget leaves out the servo's narrow devices, the resistors and the bias.
     - serious
     - At the kit's pitch the devices that DR32 left out add about 20,100 um2, XF and XF2 alone about 8,400 um2, so the block is at least 26,000 um2 against the 20,000 um2 stretch row.
     - The floorplan budgets every device from its drawn footprint, every strip and the drawn capacitor arrays, and the expected miss is listed with its figure. The servo's many-finger devices are resized by the sizing study before the servo is drawn where its targets allow.
     - The floorplan's figure, then signoff's area row on the drawn cell.
     - Floorplan built. ``blocks/csa/floorplan.tcl`` draws every transistor with ``mos_fingers`` (extrapolating the 15 devices longer than its 20 um), every capacitor with ``cap_array`` and budgets the resistor strips from the kit's rules: the block is 781.0 by 194.6 um, 151,979 um2, in ``blocks/csa/floorplan.md`` (its run at 2ef71c2), the servo's region 82.6 % of it. The boxes alone take 75,061 um2; each 0.15 um finger row of XF and XF2 is drawn 2.71 um high with its buses and tie row, so those two take 36,321 um2 of rows where the finding counted 8,400 um2. ``stretch:area`` in ``signoff/pending`` gives the figure. The sizing study has not resized the servo's many-finger devices yet.
   * - DR35
     - Extraction multiplies every simulation's cost about ten times.
     - serious
     - A whole ``signoff run`` on the netlist split into single fingers took 318 core-minutes at c118425, 15 times the schematic's, past the 90 core-minute budget before wire resistance and the faults; the leakage bench took 45 % of it.
     - Fewer, wider fingers where the study allows, and benches that simulate less for the same figures, each checked against its long form. The target is 60 core-minutes for the finger-split run.
     - Each layout issue's ``make test`` time on two CPUs, and the CI budget row of the plan.
     - Measured, not yet cut. Each bench's run at tt at 0bdc36d, timed on the schematic and on the finger-split netlist ``tests/cases/lookup/csa_fingers.spice`` (every net in wire pieces as well), gives a factor of 19.5 over the whole run: 24.0 core-minutes on the schematic and 468 projected on the finger-split netlist, in ``doc/ci-time.md``. The leakage bench sets 47 % of it, the settle bench 15 %, the loop bench 13 % and the pulse bench 9 %. The wire pieces add to the 318 core-minutes that the fingers alone cost at c118425. The servo's fingers and the benches' own cost are the next work (the sizing study's resizing, and benches that simulate less), and the first drawn part measures what an extraction's wire resistance adds.
   * - DR36
     - An integrator plate on VDD over the VL filter's capacitor breaks the rejection row.
     - serious
     - Metal5 over FLC couples about 30 fF from VDD into VLF, and the project's rejection bench at tt gave 43.4 dB as drawn, 32.6 dB with 6 fF and 17.9 dB with 30 fF from VDD to VLF, against the 30 dB row.
     - No VDD plate lies over FLC, the VL chain or a wire of VL or VLF unless a Metal4 screen on VSS lies between. The integrators go over FHC and devices referenced to VDD.
     - The mixed-level rejection run of the bias part and of the servo, then the extracted rejection rows.
     - In the floorplan. ``blocks/csa/floorplan.tcl`` places FB0 and RK, the servo's devices on the VL chain's nets, in a shelf beside the bias with the VL and VLF wiring south of it, and CG, CH and CSU over the servo's other devices and FHC; the script stops if an integrator lies over FLC, the VL chain, a device on its nets or the channel of its wires. The integrators' top plates are on VDD and their Metal5 plates on FB_G and FB_H (DR38), so the plate nearest the devices below is a servo node, not VDD. No part is drawn yet, so no mixed-level rejection run exists.
   * - DR37
     - A failed Newton solve hands every bench a bias-off snapshot.
     - serious
     - With a floating 1 fF node in ``csa`` Newton, gmin and source stepping fail and ngspice falls back to its transient operating point, whose end is no equilibrium; the pulse bench at tt read 225 % and 23.5 uA, both rows met.
     - Every bench voids its run where the operating point is not the working one, and the extracted runs repeat DR30's agreement of operating points.
     - A test that a bench fails on a netlist with a floating node and no shunt, and the agreement run on each mixed-level and extracted netlist.
     - Built. Every bench of ``signoff/csa.toml`` (the seven decks and the loop and headroom command benches) ends its run with an error unless the current into VREF at its operating point is at least 32 uA, half of the schematic's least of 64.54 uA over the seven corners and 30 samples in the run at c118425; the refused current and the bound are printed. ``tests/csa_guard.test`` runs the pulse and headroom benches through ``signoff sim`` on the block with a floating 1 fF node and no shunt (refused at 3.70 and 0.84 uA) and on the unchanged block (passed), and the decks on ideal cores just either side of the bound. ``.option rshunt`` is not used: it lets the floating node converge, but it gives any open node of an extracted netlist a value, and at tt it moved the settle bench's undershoot with no leakage from 0.116 % to 0.204 %. The guard checks the operating point before the transient, not the transient's own first point. The agreement of operating points on a mixed-level or extracted netlist comes with the layout.
   * - DR38
     - The netlist's integrator is one MIM device larger than the kit allows.
     - serious
     - ``csa.spice`` wrote CG as one cap_cmim of 7,990 um2 against MIM.g's 5,625 um2, and LVS would compare sixteen drawn units against one device.
     - ``csa.spice`` writes every capacitor as the units that ``cap_array`` draws, as repeated instances with no m=, and the split netlist's figures are compared with the flat one's.
     - netgen of the flat netlist against the split one, the tt reproduction, and LVS of each part.
     - Built. ``blocks/csa/csa.spice`` holds ``csa_core``, ``csa_bias`` and ``csa_servo`` under ``csa``, with Cf as 4 units of 5.72 um, CC 1 of 5.72 um, CG 16 of 22.31 um, CH 6 of 33.19 by 20 um and CSU 1 of 25.77 um. netgen 1.5.321 with the kit's setup, series and parallel merging off and a w and l tolerance of 1e-6, matched the flat netlist at 2028050 and the split one at 0bdc36d, each flattened with its capacitors taken out, uniquely: 66 devices and 47 nets each, and every device's name, model, w, l and fingers equal. The capacitors, compared by hand from the kit's 1.5 fF/um2 and 0.04 fF/um: Cf 200.007 against 199.971 fF, CG 11,999.9 against 12,002.8 fF, CH 5,999.95 against 5,999.73 fF, CSU 1,000.03 against 1,000.26 fF. With the units, the integrators' top plates (the kit model's fixed 55 mOhm in series) on FB_G and FB_H left 4 of the pulse bench's 21 plain operating points (seven corners, three leakages) on ngspice's transient fallback at 6f3b6f6, against none before, so CG and CH now have their top plates on VDD and their Metal5 plates on FB_G and FB_H, with which none fell back. ``make reproduce`` then repeats the committed report at tt within its tolerances (the undershoot at +1 nA moved from 1.75 % to 1.63 %), and a whole ``signoff run signoff/csa.toml`` at a608b58 gave every figure within a tenth of its margin of the run at c118425 except the settle bench's extreme at ss_hot with +1 nA (0.536 to 0.997 of the span, over its 0.9 limit, listed as ``csa:spec:undershoot_late/schematic``) and three figures of single mismatch samples, whose draws moved because every unit takes its own (the worst over the samples moved by less than a tenth of each margin). No part is drawn yet, so no LVS of a part exists.

Second review of the plan
-------------------------

The second review worked five cases against the plan, and cases 1 to 5 are
DR14 to DR18 in the findings table. All five hold against the plan as written,
because their numbers agree with the plan's own figures. When the cases were
filed, none of the parts they concern was built. Each case therefore adds a
rule that the part must meet when it is built, and each is listed in
``signoff/pending`` until then. The sizing report gives figures for all five
cases, and the run of ``make datasheet`` at 0880b39 for cases 1 to 4.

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
       The loop bench of ``signoff/csa.toml`` gives at least 66.093 deg at
       ss_cold (CD 0, CL 0) in the run of ``make datasheet`` at 0880b39. The
       phase margin rows stay in ``signoff/pending`` under
       ``csa:spec:phase_margin`` and ``csa:spec:phase_margin_mc`` until they
       are met after extraction.
   * - 2, polarity of the leakage
     - Holds
     - The sizing study's chosen servo carries 1 nA of either sign at every
       corner and crossing. With +1 nA the servo's picoamp diode DA has
       -69 mV of margin at ff_hot_low against 50 mV (see DR15, DR29), listed
       under ``sizing:target:leakage``. The leakage and pulse benches of
       ``signoff/csa.toml`` run with both signs. In the run of
       ``make datasheet`` at 0880b39 the efficiency and rise time with
       leakage are met, and the rest headroom with +1 nA is missed at ff_hot
       (-67.48 mV), listed
       under ``csa:spec:rest_headroom_leakage/schematic``.
   * - 3, noise on VREF
     - Holds
     - The sizing report gives the allowed VREF noise for both hookups
       (see DR16). The vref bench of ``signoff/csa.toml`` measures both, and
       the datasheet's ports table gives at most 50.5 nV/rtHz with the
       detector returned to VREF and 3.15 nV/rtHz with it returned to VSS.
       The datasheet holds figures of the schematic only, and its figures
       after extraction are listed under ``unbuilt:view:datasheet``.
   * - 4, ringing of the slow loop
     - Holds
     - The sizing study's settle bench follows the step for 80 ms at every
       corner and crossing. The servo undershoots by at most 4.18 %, and no
       extreme lies in the last tenth of the span, so the demand is met
       (see DR17 and DR20). The settle bench of ``signoff/csa.toml`` gives at
       most 3.72 % over its 30 ms span in the run of ``make datasheet`` at
       0880b39. Whether the extreme lies before the span's last tenth depends
       on the time step, and at the bench's step it lies at 0.997 of the
       span, listed as ``csa:spec:undershoot_late/schematic`` in
       ``signoff/pending``.
   * - 5, the supply limits
     - Holds
     - The sizing script runs its own decks at the crossings at 1.08 V and
       1.32 V (see DR18). The crossing study with the signoff benches is not
       done yet, listed in ``signoff/pending`` under
       ``unbuilt:study:crossings``.
