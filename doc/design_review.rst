Design review
=============

The release 1 plan was reviewed before design work by reviewers who had only the statement of work, the plan, the specification table and the sign-off documentation. Each finding below was worked as a concrete failing case, and the plan was changed before design began. No limit was changed. A second review read the plan and the specification without simulating, and its cases are S1 to S5. A third review of the changed plan found T1 to T3. Probes of the extracted channel and comparator after the comparator was built found U1 to U3. The review of the reopened Time budget found V1 to V3. V2 and V3 were worked with the Time budget, and V1 with the brown-out detector, which also closed U1. A random draw of the library at the fourth review found W1 to W3.

The last column names the test or run that covers a finding, or the later step of release 1 that will.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The calibration bench did not fit the CI time. One 500 us cycle of an unextracted channel took 20 to 34 s on one core at a 5 ns tran step, and 18 calibration runs came to 90 to 130 min.
     - high
     - Long benches use a tran step of 100 ns or more, each compared once with a ten times smaller step. The controller clock is digital only, no vectors are saved and extraction is capacitance only. The seconds per PWM period of the extracted channel are measured before the calibration bench is written.
     - efficiency bench prints seconds_per_period (0.27 to 0.28 s alone on one core with the 96 um NMOS, over the 0.25 s first assumed, see doc/channel.md); step comparison in tests/test_efficiency.sh --step; 12 cycles on the extracted stimulator in benches/long/cycles.sp, 1.23 to 1.56 s per active period at ss_cold with trtol kept at 7 (Stimulator note, Timing); benches/calibration.sp at a 1 us step, 5 ns controller edges and reltol 2e-3, whose 12 cycles at ss_cold and load 3, at phase-1 duty 0.2 and 0.8, moved by at most 0.22 mV at a 100 ns step and 0.58 mV at 100 ns, 1 ns and 1e-3, with every N2 kept (Stimulator note, Calibration, Settings; make characterise)
   * - R2
     - The offset budget took one device's mismatch as the pair's. With the first sizes 3 sigma came to 6.6 to 8.7 mV, over 10 mV for about 15% of 40-sample seeds.
     - high
     - Input pair of 400 um2 per side in common centroid, mirror load of 100 um2, a preamplifier gain of 10 or more ahead of the latch. The 3 sigma budget is 3.4 mV.
     - row offset in signoff run, 40 samples at each of tt, ss_cold and ff_hot on the extracted comparator: mean minus and plus 3 sigma from -2.18 to +5.00 mV, 3 sigma 2.98 to 3.20 mV; the long form of 300 samples at each corner, whose 3 sigma is within 2% of these (make characterise); the pair is 16 fingers of 12.5/2 um a side in one A B B A row and the load 4 fingers of 2.5/10 um a side, whose centroids tests/lib/analog.test checks on the extracted devices; preamplifier gain 88 to 108 over the corners and crossings from benches/long/comparator.sp (Comparator note, Offset and Current)
   * - R3
     - A bare StrongARM kicked the released E0 by about 100 mV and moved the trip point by +14 to +16 mV at loads 1 and 2, so the loop could miss row vrest with a comparator that met row offset.
     - high
     - A preamplifier ahead of the latch, and an offset bench that drives the inputs through the electrode networks, so kickback is part of the offset row. V_rest is read 100 ns before the strobe.
     - row offset, whose bench drives E0 through 10 kOhm, 10 nF and Cel and E1 through 50 Ohm and Cel, so kickback is in its figure (tests/test_offset.sh checks the network with a deck that moves it onto E1, and the Cdl level within 2 uV); a preamplifier of gain 88 to 108 ahead of a latch sized small and slow for the kick on the preamplifier's output (Comparator note, Design); row vrest on the extracted stimulator with the loop closed through the controller model, V_rest read 100 ns before the strobe, 14.1 to 57.8 mV at loads 1 to 3 and tt, ss_cold and ff_hot (Stimulator note, Calibration); tests/test_calibration.sh, in which a read at the strobe edge fails
   * - R4
     - Dead times pull an electrode below VSS. At phase-2 edges E1 reached -0.5 to -0.66 V, with milliamperes through the drain junction for the dead time.
     - medium
     - Every bridge switch sits in a double ring (own-type tap ring, opposite-type collector ring at its rail). Logic and level shifters are 20 um or more from the switches. The dead time is kept at 5 to 15 ns at load 3.
     - rules/guard_ring.py in make check-guard, which finds every 5 V transistor of the three built layouts in a closed ring of its own type with a contact at least every 2 um, and the four bridge switches also in their collector rings (tests/test_guard_ring.sh, 26 cases); the planted fault guard_ring_removed, which signoff's faults check catches; own dead-time rows at both temperature extremes, 5.68 to 17.20 ns (doc/channel.md), so above 15 ns at ss, 125 C; benches/long/deadtime.sp at load 3, which measured -0.70 to -0.94 V at the first phase-2 edges, deeper than the review's -0.66 V, and 13 to 40 pC a period through the drain junctions (doc/channel.md, Dead time at load 3)
   * - R5
     - With VDDH up and VDDL absent, a cross-coupled level shifter sat at 1.1 to 1.4 V on its weak node and the inverter reading it drew 20 to 75 uA.
     - medium
     - A VDDL-presence detector holds every shifter in its off state until VDDL is valid, at 100 nA or less. Two binding rows (powerup_charge, powerup_supply) were added.
     - sustim_detector in the channel, with a hold NMOS on each shifter; rows powerup_charge and powerup_supply met at tt, ss_cold and ff_hot after extraction (1.1e-7 nC and 0.087 uA at most) and at every crossing; own row powerup_switches_off, since without the detector both high-side switches woke on and no charge crossed the load; own rows detector_absent, detector_present (32.5 nA at ff_hot) and detector_release (0.99 to 1.15 V); all in signoff run and doc/channel.md
   * - R6
     - One cut per mA in the bridge straps was 3.4 times over the kit's rating at load 3.
     - medium
     - via_stack, strap and the finger contacts of switch_array size their cuts at 0.2 mA or less.
     - tcltest cases counting the cuts of a 6 mA and a 15 mA stack
   * - R7
     - A 4:1 input pair moved the trip point beyond a search range sized for 10 mV, which voids the run instead of failing the row.
     - low
     - The offset search covers plus and minus 1 V in 12 steps, and a search that ends at a limit prints that limit.
     - the planted fault input_pair_mismatch, which signoff's faults check catches with the row at 56.4 to 83.7 mV, inside the search range; tests/test_offset.sh, whose stand-ins at +5, -5 and +300 mV read back within 0.5 mV with their sign and whose stand-ins at plus and minus 1.2 V print the limits; the decision sweep of benches/long/comparator.sp, which finds one change of decision at its points over plus and minus 1 V at every corner and crossing (Comparator note, Current), and its fine sweep near the threshold (U3)
   * - R8
     - The 48 um low-side NMOS leaks 0.65 nA/um at 125 C and 5.5 V, so the leakage stretch row (10 nA) misses at ff_hot.
     - low
     - The low-side NMOS is 1 um long at the width that keeps the on-resistance of the 96 um switch of T2 at ff, 125 C (171.2 um in eight gates of 21.4 um). The kit gives it 0.048 nA/um at ff, 125 C and 5.5 V against 0.52 nA/um at 0.5 um, and E1 stays nearer VSS in the T2 gap. Two other attempts were recorded: 2 um long and 338 um wide, and two 0.5 um switches in series (Leg and channel note, Leakage).
     - benches/leakage.sp in signoff run of commit 067581b: 8.30 nA at ff_hot, met (50.0 nA with the 96 um switch at 0.5 um, 70.7 nA on the rows of 12 gates); the crossings give 12.4 nA at sf, 125 C, which no locked corner covers and only the 2 um switch would meet (Leg and channel note, Crossings)
   * - R9
     - At load 3 the two switches in series (82 to 112 Ohm) are as large as Rs, so E0 reaches 3.8 V and the efficiency is near 48%.
     - low
     - Stated in the datasheet. Switches programmable in M are a later release.
     - long-form efficiency at load 3 (step 5)
   * - S1
     - The row vrest names no duty, and the step per PWM pulse grows with the duty. At duty 0.4 and 5.5 V one pulse moves Vcdl by about 110 mV, so a loop that dithers by one pulse cannot hold 75 mV, and a bench run only at duty 0.2 would not show it.
     - high
     - Phase 2 has its own duty, DUTY2, which must be 1 (0.2) for row vrest, and the calibration bench also runs at phase-1 duty 0.8.
     - own row vrest_duty_high (benches/calibration.sp at duty 0.8 on load 3, every corner) in signoff run: 17.4 to 30.2 mV, with N2 ending at 42 to 44 (Stimulator note, Calibration)
   * - S2
     - The locked corners move VDDH and VDDL together, so a cross-coupled shifter is never run at 5.5 V with 1.62 V, where its PMOS loads are strongest against its weakest inputs.
     - medium
     - The leg's shifters are sized at ss, -40 C, 5.5 V and 1.62 V, and a row of our own holds the switching bench there at every corner.
     - own rows shifter_high_vddh_low_vddl_rise and _fall (switching bench, -40 C, 5.5 V, 1.62 V, every corner's process); sf at the same point on the schematic, see doc/channel.md
   * - S3
     - The comparator's own level shifters for enable and strobe are not held by the VDDL-presence detector, so with VDDL absent they can draw tens of microamperes and enable the preamplifier.
     - medium
     - The comparator's enable and strobe shifters each have a hold NMOS on the comparator's HOLD port, which pulls them to the disabled and reset state. The channel has HOLD as a port, the stimulator joins it to the comparator's, and the powerup bench runs on sustim_stimulator as well.
     - sustim_comparator (Comparator note, Design); sustim_stimulator, which joins the channel's HOLD port to the comparator's, matched by lvs in signoff run; own rows stimulator_powerup_charge and stimulator_powerup_supply (benches/stimulator_powerup.sp) at tt, ss_cold and ff_hot in signoff run, 0.011, 0.0023 and 0.105 uA against 10 uA, and at every crossing in make characterise (Stimulator note, Power-up); stand-in cases in tests/test_powerup.sh
   * - S4
     - The bridge straps were sized for the average current at duty 0.2 (6 mA at load 3). At duty 0.8 and 5.5 V the shared VDDH strap carries about 15 mA averaged over a 400 us cycle, so 30 cuts would each carry 0.5 mA.
     - medium
     - The bridge straps and vias are sized for 15 mA, at 0.2 mA per cut and our own rule of 1 mA per um of metal width.
     - doc/calc/strap_current.py (14.8 mA at 45 Ohm switches); tcltest case with a 15 mA via stack; sustim_leg and sustim_channel layouts
   * - S5
     - The short calibration bench judged cycles 8 to 10 while the locked row vrest covers cycles 8 to 12.
     - medium
     - The calibration bench runs 12 cycles and takes the largest abs(V_rest) over cycles 8 to 12, and a run of fewer cycles fails.
     - benches/calibration.sp for rows vrest and vrest_duty_high; tests/test_calibration.sh, where 76 mV at cycle 8, 11 or 12 is reported, 90 mV at cycle 7 is not, a copy that judges cycles 7 to 11 fails and a run of 11 cycles fails
   * - T1
     - The time budget left out the flipped-sign fault. Under that fault N2 runs to 63 within five cycles, so each fault run is about 6 minutes, and the fault runs all nine items of the calibration row. The budget came to 126 to 150 minutes on one core, over 60 minutes on two cores.
     - high
     - The budget was recomputed (151 minutes on one core, about 30 on this 8-core machine, about 80 on two cores as an open risk). Simulator settings that move the figures are not used. Fewer extracted devices and slower input edges are the levers. One calibration run at N2 = 63 and one CI run held to two cores are timed before the calibration bench is frozen.
     - benches/long/cycles.sp, 12 cycles with N2 driven to 63 as under the fault: 24.4 to 31.0 min on one core at ss_cold and load 3 at the 100 ns step, and 54.2 min with ngspice's trtol of 1 (layout of 285 transistors); benches/calibration.sp at a 1 us step, 5 ns controller edges and reltol 2e-3, which halve the Newton iterations and move V_rest by at most 1.44 mV on the layout of 195 transistors (Stimulator note, Calibration, Settings); the flipped-sign fault runs in every .ci/run against the own row vrest_fault_point, one item at tt and load 1, caught in 257 to 263 s, with no --release and no patience; one calibration run at ss_cold and load 3 in 124.05 s on one core against 192.05 s for the layout of 285 transistors, and .ci/run on a clean clone in 14.1 min on eight cores and 31.3 min held to two cores, scaled to the slow machine 30.4 and 67.3 min, the two-core figure listed in signoff/pending as budget:ci_two_cores (Stimulator note, Timing); .ci/run prints the wall time of signoff run
   * - T2
     - At load 3 and phase-1 duty 0.6 to 0.8, Cdl discharges through both low-side switches in every off-time, so E1 sits below VSS for whole off-times. With the 48 um NMOS a bare bridge at ff, 125 C put E1 at -0.55 V, with 1.2 mA through the drain junction and 31 nC per cycle.
     - medium
     - The low-side NMOS is doubled to 96 um, which gave -0.41 V, 53 uA and 4.7 nC per cycle in the review's same run. Its driver is scaled with it. The collector rings and their straps are 2 um wide, for 2 mA at our rule of 1 mA per um. A dead-time bench runs a whole cycle at duty 0.8 and load 3, at ff_hot and at ss, 125 C.
     - cells/sustim_leg.spice (XMNSW, 12 units of 8 um, now 4 gates of 24 um) and the leg layout, matched by lvs in signoff run; dead-time rows and efficiency before and after in doc/channel.md; benches/long/deadtime.sp at ff_hot and at ss, 125 C, which put E1 at -0.44 and -0.37 V in the gap, with 78 and 14 pC through the junctions, and on the 24 um gates at -0.45 and -0.38 V with 110 and 16 pC (Leg and channel note, Dead time at load 3)
   * - T3
     - The offset row ran at tt only, while every row binds at tt and two extreme corners, and the loop's margin is thinnest at ff_hot.
     - medium
     - The locked row offset now runs 40 samples at each of tt, ss_cold and ff_hot, and the budget counts them.
     - row offset in signoff run, met at each of tt, ss_cold and ff_hot with 40 samples: mean minus and plus 3 sigma from -2.18 to +5.00 mV (Comparator note, Offset)
   * - U1
     - A VDDL sag does not hold the bridge. With VDDL at 0.7 V for 50 us at tt, HOLD stayed low and one leg followed broken logic, and at ss_cold a sag to 1.0 V left a switch on for more than 50 ns after its input turned it off. The detector asserts HOLD only at 0.36 to 0.82 V of falling VDDL, while the shifters need 0.81 to 1.18 V to follow POL within 50 ns.
     - high
     - Fixed in two steps. The decode PMOS are 0.25 um long and wider and the shifter loads 2 um long, which lowered the 50 ns level to 0.67 to 1.07 V. The detector then got two replica senses with a bias of its own (V1), which assert HOLD at 0.88 to 1.22 V of falling VDDL, 0.11 to 0.27 V above that level at every corner and crossing. HOLD is also a third input of each leg's low-side NOR, because at sf, -40 C a held LS5 left the low-side switch on while VDDL still drove the shifter's input.
     - own rows brownout_wrong_drive (slow sags to 1.4, 1.2, 1.0, 0.7 and 0.4 V, and fast sags to the same levels in 1 us at four phases of the PWM period) and brownout_supply in signoff run at tt, ss_cold and ff_hot, and at the nine crossings in make characterise, all met (Leg and channel note, VDDL brown-out); the shifters' 50 ns level from benches/long/shifter.sp beside the detector's assert_v in the same note; tests/test_brownout.sh and tests/test_shifter_long.sh
   * - U2
     - device_rows accepted nf=2 on a device line and drew one gate of the full width, so extraction did not match the schematic.
     - medium
     - device_rows refuses any word on a device line other than W, L, m and fingers, naming the word and its line.
     - tcltest cases parameter-nf and parameter-unknown in tests/lib/rows.test
   * - U3
     - The offset search assumes one change of decision, but at the bench's 10 ns step the decision changed three times within 0.2 mV of the threshold.
     - low
     - Counted by a fine sweep of 0.02 mV steps around the threshold in the comparator's long bench. The latch and the offset bench are unchanged, because one search step (0.49 mV) is small against the row's margin.
     - fine sweep in benches/long/comparator.sp (make characterise): 1, 3 and 1 changes at tt, ss_cold and ff_hot at the 10 ns step, 1 at each at 1 ns, listed as a miss in the Comparator note (Offset); tests/test_comparator_long.sh
   * - V1
     - A detector biased at nanoamperes is too slow for the sags its rows judge. At ss, -40 C and 4.5 V a 0.42/60 um NMOS replica at 15 nA switched 1.15 us after VDDL passed the shifters' 50 ns level on a sag to 0.7 V in 1 us, and 3.9 us after it at 6 nA, while POL0 edges come 1 and 4 us apart. The slow ramp of the detector bench would still report the margin as met.
     - high
     - The senses are biased only while the bridge is active, which each leg's high-side shifter signals on the VDDH side through a timer of about 40 us, and in idle the detector is the first one, at nanoamperes. The bias is two 0.42/20 um PMOS in series with the whole of VDDH across their gates, 1.9 uA at tt, so the replicas have the shifter path's own lengths (a 1.8 V PMOS of 0.25 um, a 5 V NMOS of 0.5 um) and switch 15 to 50 ns after VDDL passes their slow-ramp threshold at 0.92 V/us. It needs no start-up path. The active current is 4 to 14 uA, not the fraction of a microampere that the plan expected, which costs about 2.5 points of efficiency.
     - own rows detector_active, detector_start and detector_recover, and detector_absent, detector_present and detector_release measured in idle, at tt, ss_cold and ff_hot in signoff run and at the nine crossings; assert_v at 2 mV/us, 0.09 and 0.92 V/us in the detector bench, and the fast sags of the brown-out bench; assert_v against a staircase of held levels in tests/test_detector_levels.sh (outside CI); tests/test_detector.sh
   * - V2
     - The reopened budget still missed 60 minutes on two cores of the slow machine. From the recorded runs the calibration items alone were 2,650 to 2,900 s of the two-core spec check, and with about 180 devices and the flipped-sign fault's one item the two-core run came to 72 to 84 min there, while a faster machine would pass a 60 min bar with no change.
     - high
     - The machine's speed is recorded as one calibration run alone on one core, and both .ci/run times are scaled to the slow machine by it. The mismatch fault moves to the own row offset_fault_point at tt, 40 samples in place of 120. A scaled two-core figure over 60 min is listed as budget:ci_two_cores with the next lever.
     - the four timing figures in the Stimulator note, Timing, from one session: the speed figure 192.05 s (412.7 s on the slow machine, a ratio of 2.149), 124.05 s on the layout of 195 transistors, .ci/run scaled to 30.4 min on eight cores and 67.3 min on two; own row offset_fault_point, which the faults check runs for input_pair_mismatch; budget:ci_two_cores in signoff/pending with the cost of each part and the next lever
   * - V3
     - The device target did not follow from the listed changes. Counted from the schematics, wider stripes everywhere give about 205 devices (219 if the switches keep 8 stripes for the electrode strap), so the saving is 17 to 20%, not 27%.
     - medium
     - The switches' stripe count was settled first: the electrode strap runs along the stripes and on over the rings, so the switches are 5 and 4 gates of 24 um. Every other group of parallel fingers was merged where matching allows, and the mirrors keep unit devices where their ratio or centre line needs them.
     - extracted stimulator of 195 devices (285 before), counted in the calibration run of the Stimulator note, Timing; lvs in signoff run of every cell; the switches in the Leg and channel note, Layout, and the comparator's fingers in the Comparator note
   * - W1
     - device_rows drew ``W=3 L=0.75 fingers=2`` on a pfet_g5v0d10v5 as two gates of 1.0 um instead of 1.5 um, because an integer width was divided as an integer, so extraction did not match the schematic.
     - high
     - Widths are read as real numbers, and a split whose fingers fall off the 5 nm grid, or a count of fingers that is not a whole number, is refused.
     - tcltest cases device_rows-split-extracted, device_rows-split-drc, device_rows-split-off-grid and device_rows-split-fingers in tests/lib/rows.test
   * - W2
     - ``cc_pair -type pfet_g5v0d10v5 -w {3.815 9.72} -l 0.85 -units 16 -pattern cross -dummies 2`` was drawn with 24 Magic errors and 12 KLayout m1.2 errors (metal1 spacing).
     - medium
     - Where the straps of the two rows of a cross pass each other they narrow to keep 0.14 um apart (m1.2), and a strap narrower than a via1 gets a pad under each via1 that keeps the same space.
     - tcltest case cc_pair-cross-extract-w2 in tests/lib/analog.test and the random-draw example pair_cross_mixed in tests/lib/examples.tcl, checked by Magic's full DRC and extraction in tests/lib; the kit's KLayout deck (sky130A_mr.drc with its FEOL and BEOL sections) ran once on the W2 pair in its n tap ring, drawn by the library of 307ad04 and by this one: 12 m1.2 errors before and none now, a run of this step that CI does not repeat
   * - W3
     - ``mirror -ratio {1 1 1 1} -diode 2`` was refused ("-diode must be a branch from 0 to 1"), although the reference page allows any branch.
     - low
     - The check counts the branches of -ratio.
     - tcltest cases mirror-extract-four, mirror-diode-last and analog-drc-mirror-four in tests/lib/analog.test
