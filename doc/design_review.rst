=============
Design review
=============

The preamplifier and its primitives follow the plan in bodkin-cells
architecture. That plan went through a design review, whose thirteen findings
(DR1 to DR13) each changed the plan and named a test or run that must cover
the change. A second review of the plan then worked five further cases. This
page gives every finding and case with the state of its test in the project.

The numbers in the first table are the design review's own, taken from small
ngspice decks of the planned sizes on the schematic, before any layout. The
project at present holds its skeleton, CI and the mos_fingers primitive, so
most covering tests are still to come with later parts of the plan.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 20 10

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
     - Not written yet.
   * - DR2
     - The open-loop gain is near 1000 rather than 7000.
     - serious
     - The folded side reaches only 0.85 to 1.0 MOhm, so A is 905 to 1100. The efficiency is 97.3 % at ss 85 C, and a 10 us reset decay takes it to 96.3 %.
     - A of at least 5000 at the worst corner, with M1 at L 0.5 um, M3 at L 2 um or more and more VDS for M2 (or a boosted cascode). The ballistic deficit is held to 0.3 %.
     - The sizing script's gain and efficiency budget at every corner, and the efficiency row over corners and mismatch. These come with the sizing script and the preamplifier benches.
     - Not written yet.
   * - DR3
     - M3 and M4 cannot share one cascode bias.
     - serious
     - M3 needs a gate bias of 0.64 V or more, while M4 needs 0.19 V or less.
     - Separate VCN and VCP legs are taken from IBIAS and counted in the current budget.
     - The sizing script's headroom assertion and the supply current row. These come with the sizing script and the pulse bench.
     - Not written yet.
   * - DR4
     - Supply rejection falls short of 30 dB.
     - serious
     - With M4's gate on VSS, gds5 (1.06 uS at tt, 1.25 uS at ff 85 C) couples VDD into AOUT, whose impedance at CD 5 pF is about 21 kOhm. The rejection is 26.9 dB at tt and 23.9 dB at ff 85 C.
     - VH and VCP are derived from VDD. The sizing script checks the mid-band VDD gain against 36 dB.
     - The sizing script's supply gain at every corner, and the supply rejection row. These come with the sizing script and the psrr bench.
     - Not written yet.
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
     - Not written yet.
   * - DR8
     - The ENC budget omits its largest terms.
     - minor
     - M1's 1/f noise (corner near 0.8 MHz) gives 220 to 255 e-, M2 about 90 e- and M5 about 60 e-. The total of 293 to 338 e- fits 400 e- with little room.
     - M1's gate grows to about 150 um2. The sizing script budgets ENC from ``.noise`` with every device, against 300 e- at the worst corner.
     - The ENC rows over corners and mismatch, and the ENC cross-check against a resistor of known value. These come with the noise bench.
     - Not written yet.
   * - DR9
     - The DC reset cannot carry the input's DC current.
     - serious
     - A weak-inversion MOS reset of 50 MOhm or more carries about 0.5 nA at most. M1's gate leaks 0.11 nA at ff 85 C for 40 um2, more for a larger gate, and the stretch row adds 1 nA, so the amplifier drifts to a rail.
     - The DC feedback carries the input's DC current at every corner within its noise and ballistic deficit demands. It is a level-shifted MOS resistor in moderate inversion or a leakage-compensating feedback.
     - The sizing study's record of the DC feedback at every corner, the leakage stretch row and the pulse bench's operating point at ff_hot. These come with the sizing script, the leakage bench and the pulse bench.
     - Not written yet.
   * - DR10
     - An uncaught fault blocks every release.
     - serious
     - With M2 cut to 5 fingers, M1 keeps about a quarter of its current. ENC estimates range from 320 to 518 e-, so the ENC row may miss the fault.
     - The sizing script computes each spec fault's figures before layout. An uncaught fault stays listed with its figure, and no release is cut while it stands. The design is never weakened to catch it.
     - The sizing script's fault table and the faults check. These come with the sizing script and the faults.
     - Not written yet.
   * - DR11
     - The supply current counts IBIAS twice.
     - minor
     - IBIAS is fed from the VDD source, so adding the IBIAS source's current counts 6.4 uA a second time.
     - The figure is the sum of the VDD and VREF source currents.
     - The supply current cross-check against the summed branch currents. It comes with the pulse bench.
     - Not written yet.
   * - DR12
     - The Cf measurement has no stated direction.
     - minor
     - Driving AIN and reading the AOUT current adds the forward path gm1/s_m, about 0.74 pF, to the 0.2 pF of Cf. The efficiency would be judged against a Q/Cf 4 to 5 times too small.
     - AOUT is driven and AIN is held, and Cf = -Im(I_AIN / V_AOUT) / w on a second instance with its own supplies.
     - The efficiency cross-check on an ideal amplifier with a known Cf. It comes with the pulse bench.
     - Not written yet.
   * - DR13
     - The plan misread signoff on faulted layouts.
     - minor
     - The plan patched the schematic for the Cf fault, believing a spec row needs a layout that passes LVS. signoff writes the simulated netlist even when LVS fails, provided every port is present.
     - One layout-only patch serves both Cf via entries, and the inner nets that benches probe are labelled in the top cell.
     - The faults check. It comes with the faults.
     - Not written yet.

Second review of the plan
-------------------------

The second review worked five cases against the plan. All five hold against
the plan as written, because their numbers agree with the plan's own figures.
None of the parts they concern is built yet. Each case therefore adds a rule
that the part must meet when it is built, and each is listed in
``signoff/pending`` until then.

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
     - Not built yet, listed in ``signoff/pending`` under
       ``unbuilt:sizing:script`` and ``unbuilt:csa:schematic``.
   * - 2, polarity of the leakage
     - Holds
     - Not built yet, listed in ``signoff/pending`` under
       ``unbuilt:sizing:script`` and ``unbuilt:csa:schematic``.
   * - 3, noise on VREF
     - Holds
     - Not built yet, listed in ``signoff/pending`` under
       ``unbuilt:csa:schematic`` and ``unbuilt:view:datasheet``.
   * - 4, ringing of the slow loop
     - Holds
     - Not built yet, listed in ``signoff/pending`` under
       ``unbuilt:sizing:script`` and ``unbuilt:csa:schematic``.
   * - 5, the supply limits
     - Holds
     - Not built yet, listed in ``signoff/pending`` under
       ``unbuilt:study:crossings``.
