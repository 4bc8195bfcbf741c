# Leg and channel

## Design

A leg drives one electrode through a 120 um PMOS to VDDH and a 96 um NMOS to VSS, both pfet_g5v0d10v5 and nfet_g5v0d10v5 at L = 0.5 um. The NMOS was 48 um in the first layout. It was doubled because at load 3 and phase-1 duty 0.8 the off-time current enters E1 from VSS through its NMOS, and the drop across that switch sets how far E1 goes below VSS (design review T2). The channel is two legs that share VDDH, VDDL and VSS, with the electrodes E0 and E1. It also brings the detector's output out as the port HOLD, on its metal4 trunk, so that the stimulator can hold the comparator's shifters with it.

| port | domain | function |
|---|---|---|
| EN | VDDL | 0 turns both switches of the leg off, so the electrode floats |
| POL | VDDL | with EN at 1, 1 connects the electrode to VDDH and 0 to VSS |
| E | VDDH | electrode |
| VDDH, VDDL, VSS | | supplies |

The signal path of a leg is as follows:
- decode at VDDL on 1.8 V devices, the NMOS at L = 0.5 um and the PMOS at L = 0.25 um as single gates, which keeps their leakage at ff, 125 C negligible (see VDDL brown-out for the PMOS length);
- two cross-coupled 1.8-to-5 V level shifters with 10 um inputs and 0.42/2 um loads, one for each switch, each with a 0.42 um NMOS that pulls its output low while HOLD is high, which is the state that turns its switch off;
- the interlock, two skewed inverters that sense the switch gates (GN and GP). A NAND lets GP fall only once GN is below the NMOS threshold, and a NOR lets GN rise only once GP is near VDDH;
- two inverters after each gate, tapered towards the switch.

The skewed inverters use long weak devices (PMOS L = 12 um, NMOS L = 14 um) that charge the NAND and NOR inputs, so they set the dead time. The NMOS is longer because the fall dead time came out shortest at ff, -40 C.

The NMOS switch's driver was scaled with the switch. Its output stage is 9 um of NMOS and 20 um of PMOS, and the inverter before it 2 um and 6 um. The pull-down is 1.8 times the first layout's rather than 2 times, which keeps the first layout's ratio of gate load to pull-down width (about 12). At 2 times GN fell faster and the shortest dead time (NMOS off to PMOS on, ff, -40 C) came out at 5.20 ns, against 5.33 ns at 1.8 times and 5.41 ns at 1.6 times (`signoff sim signoff/sustim.toml switching` on the layout before its collector rings were widened).

## VDDL-presence detector

With VDDH up and VDDL absent, both inputs of a cross-coupled shifter are off and its state is undefined (design review R5). On the schematic without the detector, every high-side shifter woke in the on state at tt, ss_cold and ff_hot, so both high-side switches were on and both electrodes sat at VDDH. No charge crossed the load, so the power-up rows would have passed. A 10 fF imbalance on one leg's shifter nodes was enough to wake that leg with its low side on, which put 144 to 175 nC through the load and drew 0.8 to 1 mA from VDDH. These were runs of benches/powerup.sp on the schematic of commit 2476f17 with plain ngspice, and the imbalance was a probe that is not kept. The own row powerup_switches_off now holds the largest gate drive of the four switches after the ramp below 0.6 V, which the load current alone cannot show.

One detector (sustim_detector) serves the channel. Its output HOLD goes to the hold NMOS of all four shifters. It is a latch between two nodes, ABSENT and PRESENT.

| device | size (W/L, um) | role |
|---|---|---|
| XMSENSE | 2 / 0.5 | NMOS with VDDL on its gate, pulls ABSENT low once VDDL is present |
| XMDROP1, XMDROP2 | 0.42 / 16 | two PMOS diodes from VDDH, the source of XMABSENT |
| XMABSENT | 0.42 / 1 | PMOS with VDDL on its gate, pulls ABSENT up from the diodes while VDDL is absent |
| XMKEEP | 0.42 / 3 | keeper, holds ABSENT at VDDH with no current in the diodes |
| XMPRESENTP, XMPRESENTN | 0.42 / 8, 1 / 0.5 | inverter from ABSENT to PRESENT, skewed so that ABSENT and the keeper win the race at power-up |
| XMHOLDP, XMHOLDN | 1 / 0.5, 0.42 / 0.5 | inverter from PRESENT to HOLD |

While VDDH ramps with VDDL at 0, PRESENT starts at 0, so the keeper turns on as soon as VDDH passes a PMOS threshold and ABSENT and HOLD follow VDDH. Once VDDL rises past about 1 V, XMSENSE overcomes the keeper and the latch turns over. With VDDL present the diodes leave XMABSENT's source within a PMOS threshold of VDDL, so the only steady current is what two long diodes pass at that voltage. If VDDL is lost, XMABSENT pulls ABSENT up through the diodes and the latch turns back.

The keeper sets the release threshold. At L = 2 um it reached 1.375 V at fs, -40 C and 5.5 V, too close to the lowest VDDL of 1.62 V, and at L = 4 um it fell to 0.82 V at sf, 125 C. L = 3 um gives 0.83 to 1.29 V over every corner and crossing. The first version had three diodes of L = 4 um. It drew only 9 nA at ff_hot with VDDL present, but at ss_cold its diodes passed picoamps with VDDL gone, so HOLD came back 0.7 ms after VDDL was lost. Two diodes of L = 16 um bring that to under 1 us, for 33 nA at ff_hot.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| current with VDDL at 0 | 0.04 nA | 0.01 nA | 4.4 nA | at most 100 nA (own row detector_absent) |
| current with VDDL present | 0.98 nA | 0.02 nA | 32.5 nA | at most 100 nA (own row detector_present) |
| VDDL at which HOLD falls, VDDL rising | 1.07 V | 1.15 V | 0.99 V | 0.8 to 1.4 V (own row detector_release) |
| VDDL at which HOLD rises, VDDL falling | 0.49 V | 0.56 V | 0.59 V | none |

The figures are from `signoff run signoff/sustim.toml` on the extracted detector (benches/detector.sp). The thresholds come from a transient ramp of VDDL, 0 to 2 V in 200 us and back in 1 ms. A DC sweep would be shorter, but under the HSPICE compatibility that signoff runs ngspice in, the sweep loses the latch's state between points. It gave 0.54 V rising and 0.98 V falling at tt, where plain ngspice gave 1.15 V and 0.38 V on the same netlist. The falling threshold trails the ramp by the time the diodes need to charge ABSENT, so it reads low by a few tens of mV.

The hysteresis is wide. A VDDL that sags to between 0.6 and 1 V after power-up does not assert HOLD, and the shifters then keep whatever state they had or follow POL late. VDDL brown-out below gives the figures.

## Layout

The layout scripts read the device list from the schematic, so a change of size or order in cells/sustim_leg.spice is followed by the layout. The devices of each voltage are placed in two rows in the order of the file. PMOS sit above a routing channel with their gates facing down and NMOS below it with their gates facing up. Each row is in one guard ring of its own type (an n+ ring in n-well for PMOS, a p+ ring for NMOS). Every pin drops to the channel on its own metal2 column, and the nets run on metal3 tracks.

The switches are placed 20 um to the right of the logic (design review R4). Each switch sits in a double ring, its own-type tap ring inside and an opposite-type collector ring outside at the other rail. The collector rings and their metal2 straps to the rails are 2 um wide, for 2 mA of injected current at our rule of 1 mA per um (design review T2). Both switches are rows of 24 um gates, five for the PMOS and four for the NMOS, which is about as tall as a tap ring on either side can reach (LU.2, LU.3). Each gate is one device of the extracted netlist, so the switches went from 24 devices a leg to 9 (rows of 12 gates of 10 and 8 um before). The rows are then only 4.5 and 3.8 um long, too narrow for 15 mA on metal2 and metal3. The electrode strap and both drain buses therefore run on to the right over the rings until the strap is 7.5 um wide, and the source strips to the rails are as wide. The NMOS collector ring rises to VDDH on its metal2 column right of the strap, from a metal1 jog off the bottom of its ring. The gate drivers and the shifters' inputs are single gates too (GNP 20 um, GPP and GPHIGHP 15 um, GNLOWN and the shifter inputs 10 um, GNN 9 um, GNDRIVEP 6 um). GNP sits exactly at the criterion of rules/guard_ring.py and rules/spacing.py, which take a 5 V island with more than 20 um of gate as a switch, so `make check-guard` still finds exactly the four bridge switches of the channel. The margin is zero: a wider GNP would be taken for a switch and would need a collector ring and a test case of its own.

The switches carry 8 mA, so switch_array draws their source buses on metal2 over the rings (doc/library.md), and each source bus runs on to its rail on metal2 and metal3.

The straps that carry the bridge current (the electrode, the switch sources and the VDDH and VSS bars of the channel) are sized for 15 mA at our own rule of 1 mA per um of width, and their vias at 0.2 mA per cut. The 15 mA is the average over a 400 us cycle at load 3, 5.5 V and duty 0.8, from the behavioural model in doc/calc/strap_current.py (design review S4).

Leg 1 is the mirror image of leg 0, so the two switch columns meet in the middle of the channel and share the VDDH and VSS bars.

The logic rows of the leg and of the detector are drawn by sustim::device_rows (doc/library.md), which was the leg's own placer and router. The detector sits upside down above leg 0's 5 V logic, with its VDDH rail on the leg's VDDH rail, and keeps 34 um from the switches. Its VSS comes down on metal4 from leg 0's VSS rail, and its VDDL input joins leg 0's VDDL riser on metal3. HOLD runs on a metal4 trunk above the VDDL strap, down to the HOLD pins at the two legs' outer ends. Both legs expose HOLD on metal3 beside EN and POL, and the channel has no HOLD port of its own.

## Results

Unless noted, every figure is from the spec check of the eight-core .ci/run in the Stimulator note (Timing), on the extracted layouts with the switches as rows of 24 um gates.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| efficiency, load 1, duty 0.2 | 95.05% | 95.59% | 94.57% | at least 80% |
| charge through load 1 at power-up | 1.2e-7 nC | 1.2e-7 nC | 7.5e-8 nC | at most 1 nC |
| VDDH current at the end of power-up | 0.006 uA | 0.002 uA | 0.069 uA | at most 10 uA |
| largest switch gate drive after the power-up ramp | 2 uV | 4 uV | 2 uV | at most 0.6 V (own row) |
| leakage into an electrode, both switches off | 0.23 nA | 0.03 nA | 50.0 nA | at most 10 nA (stretch row, missed) |
| dead time, NMOS off to PMOS on | 10.2 ns | 10.7 ns | 10.2 ns | 5 to 30 ns (own row) |
| dead time, PMOS off to NMOS on | 10.5 ns | 9.4 ns | 11.6 ns | 5 to 30 ns (own row) |
| POL0 rising to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 11.4 ns | 12.6 ns | 10.0 ns | at most 50 ns (own row) |
| POL0 falling to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 8.9 ns | 10.0 ns | 7.9 ns | at most 50 ns (own row) |

The dead time is measured between the gate drive of one switch falling below 0.6 V and that of the other rising above it. 0.6 V is below the threshold of either switch at every corner, so the figure is the interval in which neither switch can conduct.

The leakage is almost all in the off 96 um low-side NMOS with its electrode at VDDH. On the layout of twelve 8 um gates it was 56 of the 71 nA at ff_hot, about 0.59 nA/um. As four 24 um gates the same bench gives 50.0 nA at ff_hot. Neither the share of the NMOS nor the cause of the drop was traced on this layout. With the 48 um NMOS of the first layout the bench gave 35 nA. It is a stretch row and stays missed in release 1 (design review R8), listed in signoff/pending as stretch:leakage with this figure, as is the area as stretch:area.

| figure | value | run |
|---|---|---|
| area of sustim_leg | 12657 um2, 8668 um2 with rows of 12 gates | signoff run (lvs) |
| area of sustim_detector | 1192 um2 | signoff run (lvs) |
| area of sustim_channel | 36379 um2, against the stretch row's 5000 um2 (28947 um2 with rows of 12 gates) | signoff run (lvs) |
| devices of the extracted channel | 115, 187 with rows of 12 gates | the extracted netlist of the same run |
| shortest dead time | 5.70 ns at ff, -40 C (NMOS off to PMOS on) | own row deadtime_rise_temperature |
| longest dead time | 18.27 ns at ss, 125 C (PMOS off to NMOS on) | own row deadtime_fall_temperature |
| simulation time per PWM period, extracted channel | 0.226 to 0.228 s | seconds_per_period of the efficiency runs at the three corners, with the other items of the spec check sharing the eight cores |

Single gates in the switches and their drivers took the extracted channel from 187 devices to 115 and the whole stimulator from 285 to 195. The time of a calibration run, the figure that sets CI, is compared on one core in the Stimulator note (Timing): 124.1 s against 192.1 s for the same run on the layout before.

The longest dead time, 18.3 ns at ss, 125 C and 4.5 V, is above the 15 ns that the plan aims for at load 3 (design review R4), although inside the 5 to 30 ns of the own rows. It was 17.1 ns on the layout of rows of 12 gates; the single gates of the switches and drivers together lengthened it by about 1 ns, and which of them does was not traced. Shortening it would take the fast cold corner, now 5.70 ns, below 5 ns.

## Before and after the low-side switch was doubled

The before figures are from `signoff run signoff/sustim.toml` on a clone of commit d414e87 with the renewed lock, the after figures from the same command on the layout of that step, with the switches as rows of 12 gates. The 10 ns rows rerun the efficiency decks that signoff run wrote, with the tran step cut from 100 ns to 10 ns, alone with `ngspice -b`. The times per period come from the tt deck, run twice each, back to back, pinned to one core.

| figure | 48 um NMOS | 96 um NMOS |
|---|---|---|
| efficiency tt / ss_cold / ff_hot, 100 ns step | 94.02 / 95.27 / 93.60% | 95.08 / 95.27 / 94.36% |
| efficiency tt / ss_cold / ff_hot, 10 ns step | 94.11 / 94.60 / 93.51% | 95.03 / 95.38 / 94.58% |
| efficiency at ss, 125 C, 4.5 V | 92.76% | 93.99% |
| dead time, NMOS off to PMOS on, tt / ss_cold / ff_hot | 10.21 / 9.17 / 9.76 ns | 10.01 / 9.18 / 9.50 ns |
| dead time, PMOS off to NMOS on, tt / ss_cold / ff_hot | 9.84 / 8.81 / 10.88 ns | 9.85 / 8.82 / 10.93 ns |
| shortest dead time, ff, -40 C | 5.64 ns | 5.33 ns |
| longest dead time, ss, 125 C | 17.15 ns | 17.16 ns |
| POL0 to E0 rising, tt / ss_cold / ff_hot | 14.51 / 14.44 / 13.80 ns | 14.35 / 14.44 / 13.54 ns |
| POL0 to E0 falling, tt / ss_cold / ff_hot | 12.77 / 12.67 / 13.52 ns | 12.65 / 12.53 / 13.42 ns |
| area, sustim_leg / sustim_channel | 7896 / 24946 um2 | 8243 / 25863 um2 |
| devices in the extracted channel | 152 | 160 |
| simulation time per PWM period | 0.25, 0.26 s | 0.27, 0.28 s |

The 10 ns rows give the efficiency gain as 0.9, 0.8 and 1.1 points. The 100 ns figures differ from them by up to 0.67 points (before, ss_cold), which is inside the tenth of the margin (1.4 points) that the step rule allows, but larger than the 0.013 points that the same comparison gave on the schematic. With the NMOS driver at 10 um the 100 ns step put tt 0.61 points above its 10 ns figure, while the committed 9 um driver differs by 0.05 points, so small changes of the netlist move the 100 ns figure by a few tenths of a point.

The eight more devices are the driver's extra units (XMGNN, XMGNP and XMGNDRIVEP are drawn as one gate per unit of m), and they cost 6 to 9% more time per period. The area grew by the 2 um collector rings. The narrower NMOS ring, which no longer has to clear an 8 um metal1 source bus, gave some of it back.

## Benches

| bench | prints | short form |
|---|---|---|
| efficiency | efficiency_pct, vcdl_after_phase2_mv, run_seconds, seconds_per_period | one cycle at load 1: 40 periods, a 5 us gap, N2 = 12 periods, then rest until abs(Vcdl) is below 1 mV |
| switching | deadtime_rise_ns, deadtime_fall_ns, delay_rise_ns, delay_fall_ns | one PWM period of E0 at load 1 |
| powerup | electrode_nc, supply_ua, drive_v | VDDH ramped from 0 in 10 us with VDDL and the inputs at 0, load 1, then 100 us |
| leakage | leakage_na and each electrode's current at 0, VDDH/2 and VDDH | operating points with EN0 and EN1 low, both electrodes driven |
| detector (on sustim_detector) | absent_na, present_na, release_v, renew_v | operating points with VDDL at 0 and at the corner's level, then VDDL ramped to 2 V and back |
| brownout | wrong_drive_v, load_nc, supply_peak_ua, hold_v | phase 1 at duty 0.2 on load 1 while VDDL sags from its corner level to sag (10 us down, 50 us at sag, 10 us up), at each sag of 1.4, 1.2, 1.0, 0.7 and 0.4 V |
| brownout_hold | supply_ua, supply_peak_ua, drive_v, hold_v | every input low, VDDL brought down in 10 us to level and held 50 us, at each level of 1.2, 0.9, 0.6 and 0.3 V |
| long/shifter (long form, on sustim_leg) | high_side_v, low_side_v | a binary search in 10 steps for the lowest VDDL at which each shifter follows POL within allowed (50 ns) |
| long/deadtime (long form, schematic) | lowest_mv, highest_mv, junction_pc | phase 1 of 40 periods at duty 0.8 on load 3, the gap, then 44 periods of phase 2 at duty 0.2 |

N2 = 12 leaves +7.6 to +12.8 mV in Cdl after phase 2 at the three corners (+13 to +23 mV with the 48 um NMOS, which left -29 mV for 13). The energy integral runs until Vcdl has settled in the rest, so the remainder is dissipated in Rs and counted.

The efficiency measure was compared with a hand calculation on a stand-in channel of 50 Ohm ideal switches (tests/test_efficiency.sh): 93.28% against 93.14%. The hand calculation steps the Rs + 2 Ron and Cdl loop with exact exponentials and charges one Cel to VDDH at each pulse. The tran step of 100 ns was compared once with 10 ns on the schematic at tt: 94.112% against 94.125%, a difference of 0.013 points against a tenth of the margin, 1.4 points (`bash tests/test_efficiency.sh --step`, run outside CI). On the schematic with the switches as single 24 um gates it gave 94.981% against 95.031%, a difference of 0.050 points (the same command, run in this step).

Each of the new benches was compared once with a hand calculation on a stand-in channel or detector of ideal elements. tests/test_powerup.sh checks the charge of a known current for a known time and the current of a known resistor, within 0.5%, and the gate drive of each switch in turn. tests/test_leakage.sh checks the current of known resistors on each electrode, in both orders. tests/test_detector.sh checks known thresholds within 10 mV and the currents of known resistors within 0.5%. tests/test_deadtime.sh checks known excursions and junction charges. Each also runs copies of its bench with one mistake planted (a signed current, a wrong window, swapped thresholds), which must fail.

The power-up bench was compared once at a 10 ns step on the schematic at tt. The supply current moved by 0.007%, and the charge stayed at the level of numerical noise (3e-10 nC).

## Dead time at load 3

At load 3 the current through Rs is tens of milliamperes, and Rs x Cel is 1 ns, so in each dead time the electrode that was carrying the current is pulled past its rail until a drain junction conducts (design review R4). benches/long/deadtime.sp runs phase 1 at duty 0.8 and then 44 periods of phase 2 at duty 0.2, which brings Vcdl back within 0.1 V of 0. It reads the forward current of each switch's electrode-side junction (BSIM4's ibd) and gives the charge per period, so it runs on the schematic, where the device names are known. The schematic gives the switches no diffusion geometry, and BSIM4 would then use a fixed junction at every temperature, so the bench first sets each unit's drain area and perimeter to the extracted layout's: 3.48 um2 and 24.29 um for each 24 um NMOS gate, and 4.176 um2 and 29.148 um for each PMOS gate (the electrode-side totals of the extracted leg over the five gates). On the rows of 12 gates they were 1.16 um2 and 8.29 um, and 1.45 um2 and 10.29 um. The bench first ran on the single-gate schematic with those old figures, and E1 then fell to -1.57 V at tt with no junction current at all: in transient probes of a 24 um NMOS at -0.8 V, the 8 um units' 1.16 um2 and 8.29 um gave no junction current at all, while the area or the perimeter of a 24 um gate alone (3.48 um2 or 24.29 um) gave 2.3 and 2.6 mA over four gates, both 4.4 mA, and the extracted figures written on the instance line of one gate 1.1 mA. Why the kit's model drops the junction was not traced, and the probes are not kept. The extracted netlists give each device its own area and perimeter and are not affected; the bench's constants must follow the unit width, and nothing checks that they do.

| figure | tt | ss_cold | ff_hot | ss, 125 C, 4.5 V |
|---|---|---|---|---|
| lowest electrode voltage, phase 2 | -900 mV | -982 mV | -801 mV | -761 mV |
| highest electrode voltage above VDDH, phase 2 | -1606 mV | -1391 mV | -1815 mV | -1773 mV |
| junction charge per period, phase 2 | 19.3 pC | 12.7 pC | 37.4 pC | 35.4 pC |
| lowest electrode voltage in the gap | -376 mV | -308 mV | -454 mV | -378 mV |
| junction charge in the gap | 0.02 pC | 0 pC | 110.0 pC | 16.1 pC |
| junction charge per cycle | 0.85 nC | 0.56 nC | 1.91 nC | 1.60 nC |

The figures are from the DEAD TIME part of benches/long/run.sh (`make characterise`), run in this step on the single-gate schematic with the junction figures above, with the kit's combined models as signoff uses them. Nothing in the bridge goes above VDDH at load 3, because the floating electrode only swings by about Vcdl. The first phase-2 edges reach -0.76 to -0.98 V, below the -0.5 to -0.66 V of the review. On the rows of 12 gates, the charge per period was largest in the first periods of phase 2 (70 to 185 pC) and fell with Vcdl, the peak junction current at the first edges was 11 to 17 mA, and about 90% of the charge per cycle came from those dead-time spikes; these were not measured again. In the gap E1 sits at -0.45 V at ff_hot, close to the -0.41 V that the review found with the 96 um NMOS (design review T2), with 110 pC through the junctions against 78 pC on the rows of 12 gates. The step was compared once at ff_hot: at 10 ns the charge per period moved by 1.3% (37.83 against 37.36 pC) and the lowest voltage by 0.06 mV (`bash tests/test_deadtime.sh --step`, in this step; 1.7% and 0.013 mV on the rows of 12 gates). The charge that the off NMOS carries in reverse through its channel stays in the bridge and is not counted.

No row limits these figures. The injected charge is collected by the double rings that the guard-ring rule script checks around every switch, and the logic keeps 20 um or more from the switches.

## Crossings

The locked corners cover tt, ss_cold and ff_hot. signoff/crossings.toml includes the same limits file and adds the crossings that they leave out, as corners of its own, with the channel's own rows that hold at a corner's own point. They run outside CI, in `make characterise`, with `signoff sim signoff/crossings.toml efficiency switching powerup leakage detector brownout brownout_hold --corner NAME` on the extracted layouts. The table is from those runs on the layout with the switches as rows of 24 um gates, made in this step with two crossings at a time on cores 2 to 7 (`-j 2`), all nine crossings included.

| crossing | efficiency | dead time rise / fall | load charge at power-up | VDDH current after power-up | switch drive after power-up | leakage | detector release / renew | detector current, VDDL present |
|---|---|---|---|---|---|---|---|---|
| ss, 125 C, 4.5 V | 94.32% | 16.93 / 18.27 ns | 1.1e-7 nC | 0.010 uA | 1 uV | 8.1 nA | 1.00 / 0.47 V | 2.0 nA |
| ff, 125 C, 4.5 V | 94.32% | 13.20 / 14.11 ns | 6.1e-8 nC | 0.046 uA | 2 uV | 34.0 nA | 0.91 / 0.41 V | 6.7 nA |
| sf, -40 C, 5.0 V | 95.65% | 7.29 / 7.49 ns | 1.3e-8 nC | 0.121 uA | 3 uV | 0.08 nA | 1.01 / 0.53 V | 0.03 nA |
| sf, 125 C, 5.0 V | 94.34% | 12.27 / 14.70 ns | 2.4e-8 nC | 0.109 uA | 4 uV | 90.2 nA | 0.87 / 0.36 V | 7.2 nA |
| fs, -40 C, 5.0 V | 95.89% | 7.75 / 7.25 ns | 1.2e-6 nC | 0.0005 uA | 1 uV | 0.08 nA | 1.26 / 0.81 V | 0.2 nA |
| fs, 125 C, 5.0 V | 94.45% | 13.56 / 13.90 ns | 2.8e-8 nC | 0.013 uA | 2 uV | 4.3 nA | 1.12 / 0.62 V | 19.1 nA |
| ff, -40 C, 5.5 V | 95.82% | 5.70 / 6.02 ns | 3.5e-7 nC | 0.014 uA | 2 uV | 0.34 nA | 1.12 / 0.70 V | 0.6 nA |
| ss, -40 C, 4.5 V, passives low | 95.59% | 10.74 / 9.44 ns | 1.2e-7 nC | 0.002 uA | 4 uV | 0.03 nA | 1.15 / 0.55 V | 0.02 nA |
| ff, 125 C, 5.5 V, passives high | 94.57% | 10.16 / 11.65 ns | 7.5e-8 nC | 0.069 uA | 2 uV | 50.0 nA | 0.99 / 0.49 V | 32.5 nA |

Every binding row and every own row is met at every crossing, except brownout_wrong_drive (VDDL brown-out), which misses at every crossing but ff, 125 C at both supplies. The least efficiency is 94.32% (ss and ff at 125 C and 4.5 V) against 80%. The dead times stay between 5.70 ns (ff, -40 C, 5.5 V) and 18.27 ns (ss, 125 C, 4.5 V). On the layout of rows of 12 gates they were 5.68 and 17.12 ns, with the least efficiency 94.40%.

Each sf and fs corner was also run at both ends of the supply range (`--at vdd=4.5 --at vddl=1.62` and `--at vdd=5.5 --at vddl=1.98`, in build/crossings/supply). On the layout with the detector's first sizes (the bridge is the same) the efficiency stayed between 93.93 and 96.02%, and the dead times between 6.36 ns (fs, -40 C, 5.5 V) and 15.45 ns. These supply runs were not repeated after the decode change. On the layout before it the detector's release came to 1.29 V at fs, -40 C, 5.5 V, 0.11 V inside its own row and 0.33 V below the lowest VDDL, and to 0.83 V at sf, 125 C, 4.5 V, 0.03 V inside its row.

The leakage stretch row misses at three crossings, worst at sf, 125 C: 90.2 nA at 5.0 V (121.8 nA on the layout of rows of 12 gates, and 150.9 nA there at 5.5 V, which was not run again). In the kit's models sf makes the 5 V NMOS fast and shifts its threshold further than ff does, so the off low-side switch leaks about twice as much as at ff_hot. No locked corner covers this. It is the stretch row of design review R8, which stays missed in release 1.

The two crossings with the passives opposite to the transistors give the same figures as ss_cold and ff_hot. The extracted channel holds only fixed wiring capacitance and no kit resistors or capacitors, so the res and cap corners have nothing to act on, in CI too.

## Level shifters

The worst case for a cross-coupled shifter is VDDH high with VDDL low and cold, which no locked corner covers (design review S2). On the schematic at ss and sf, -40 C and VDDH = 5.5 V, the shifters still flip down to VDDL = 0.9 V (80 to 240 ns there), and take 0.5 ns at 1.62 V. These runs were made with one-off probe decks that are not kept. The own rows shifter_high_vddh_low_vddl_rise and _fall hold the extracted channel at this point at every corner's process.

## VDDL brown-out

VDDL can sag while VDDH stays up. A shifter holds its state with its inputs weak, so a sag with the inputs at rest drives nothing wrong, but a shifter that is asked to flip with VDDL low flips late or not at all. The bridge then follows old logic, for example the low-side switch stays on through whole on-times, or the high-side switch stays on after POL has turned it off. The detector must assert HOLD before that happens.

### Benches and rows

The brown-out bench runs phase 1 at duty 0.2 on load 1 and lets VDDL fall to the sag level in 10 us, stay 50 us and come back in 10 us. EN0, EN1 and POL0 are driven at VDDL, as the controller on VDDL would drive them. The own row brownout_wrong_drive takes the largest gate drive of a switch whose inputs have turned it off for more than 50 ns, over the whole run, and it must stay below the 0.6 V at which the switching bench counts a switch as off. The 50 ns is the delay from POL to the electrode that the own rows shifter_high_vddh_low_vddl_rise and _fall allow. The judged switches are leg 0's PMOS while POL0 is low, leg 0's NMOS while POL0 is high and leg 1's PMOS throughout. A second bench holds VDDL at each level with every input low, and the own row brownout_supply takes the VDDH current 50 us into the level against the 10 uA of powerup_supply.

The 10 us ramps pass each VDDL between the sag levels at one instant, so whether an input edge falls at that instant depends on the timing. The levels themselves are covered by ten PWM periods each.

tests/test_brownout.sh checks both measures on ideal stand-ins: each judged switch as the largest drive in turn, just under and just over 0.6 V, a drive inside the 50 ns and one 4 ns after it, a drive on a switch that is on, the load charge and the held current against hand values within 0.5%, and copies of both decks with one planted mistake each. tests/test_shifter_long.sh checks the shifter search on a stand-in leg with known levels and delays. The brown-out bench's 100 ns step was compared once with 10 ns on the extracted channel at ff_hot with a 0.7 V sag, where the row is met (`bash tests/test_brownout.sh --step`, outside CI): the wrong drive came to 0.36 mV against 0.31 mV and the load charge to 50.072 nC against 50.067 nC.

### Where the shifters stop following

The shifter bench searches, on the extracted leg with HOLD low, for the lowest VDDL at which each shifter has crossed to within a tenth of VDDH of its new rail 50 ns after each POL edge, and again with 1 us allowed. VDDL comes down from its corner level before each trial. The high and low sides agree within 11 mV, and the table gives the higher. "Before" is the leg with every decode device at L = 0.5 um and shifter loads of 0.42/1 um, "after" the leg with the decode change and the switches as rows of 12 gates, and "single gates" this leg, with the shifter inputs as single 10 um gates. The detector's thresholds are those of the detector bench (its transient ramp of VDDL, 2 mV/us down), and the detector was not changed.

| corner | 50 ns, before | 50 ns, after | 50 ns, single gates | 1 us, before | 1 us, after | 1 us, single gates | detector release / renew |
|---|---|---|---|---|---|---|---|
| tt | 1.00 V | 0.85 V | 0.86 V | 0.83 V | 0.79 V | 0.79 V | 1.07 / 0.59 V |
| ss_cold | 1.16 V | 1.02 V | 1.04 V | 1.00 V | 0.95 V | 0.96 V | 1.15 / 0.56 V |
| ff_hot | 0.82 V | 0.67 V | 0.68 V | 0.63 V | 0.59 V | 0.59 V | 0.99 / 0.49 V |
| ss, 125 C, 4.5 V | 0.87 V | 0.77 V | 0.78 V | 0.75 V | 0.71 V | 0.71 V | 1.00 / 0.47 V |
| ff, 125 C, 4.5 V | 0.81 V | 0.67 V | 0.68 V | 0.64 V | 0.59 V | 0.60 V | 0.91 / 0.41 V |
| sf, -40 C, 5.0 V | 1.19 V | 1.05 V | 1.07 V | 1.03 V | 0.89 V | 0.91 V | 1.01 / 0.53 V |
| sf, 125 C, 5.0 V | 0.88 V | 0.70 V | 0.71 V | 0.65 V | 0.54 V | 0.55 V | 0.87 / 0.36 V |
| fs, -40 C, 5.0 V | 1.10 V | 1.03 V | 1.03 V | 1.04 V | 1.01 V | 1.01 V | 1.26 / 0.81 V |
| fs, 125 C, 5.0 V | 0.87 V | 0.82 V | 0.82 V | 0.80 V | 0.76 V | 0.76 V | 1.12 / 0.62 V |
| ff, -40 C, 5.5 V | 1.12 V | 0.96 V | 0.98 V | 0.96 V | 0.84 V | 0.85 V | 1.12 / 0.70 V |

The figures are from `signoff sim signoff/crossings.toml shifter detector --corner X`, and the same with `--at allowed=1e-6`, on the layout of commit 649b2b1 (before), on the layout of the decode change (after), and for single gates with `signoff sim signoff/crossings.toml shifter --corner X` and `--at allowed=1e-6` in this step, on cores 2 to 7 beside other runs. The single gates raised the 50 ns level by 0 to 0.02 V and left the 1 us level within 0.02 V. At ss, -40 C and 5.5 V the leg before the change needed 1.16 V, as at 4.5 V.

The 50 ns level is not set by the shifters' own fight. On the schematic, loads of 4 um instead of 1 um moved it by less than 10 mV and inputs twice as wide raised it by 20 to 40 mV, because the decode then drives more gate. Tracing the stages at sf, -40 C and VDDL = 1.10 V, with decode PMOS three times as wide at 0.5 um, put 20 ns into HS rising and 56 ns into LSB rising, both pulled up by 1.8 V PMOS with VDDL on their gates. The kit's pfet_01v8 has a threshold of 1.05 to 1.09 V at ss and sf, -40 C at L = 0.5 um (100 nA per square), 0.97 to 1.02 V at 0.25 um, and 0.87 to 0.90 V at 0.15 um. At 0.15 um it leaks 210 nA/um at ff, 125 C and 1.98 V, against 0.08 nA/um or less at 0.25 um. The decode PMOS are therefore 0.25 um long and 2 to 3 times as wide, the decode NMOS twice as wide, and the shifter loads 2 um long. At fs, -40 C the 5 V NMOS inputs (threshold 0.94 V) set the level, and the longer loads took 30 mV off it. These were design probes on the schematic with plain ngspice and the kit's combined models, and are not kept. Each 0.25 um PMOS is one gate, whose gate strap device_rows runs on in metal1 so that its gate column and drain column fit beside each other.

### Brown-out figures

Sag levels at which brownout_wrong_drive is missed, with the largest drive among them, before and after the decode change, and on this leg with single gates (the locked corners from the spec check of the eight-core .ci/run in the Stimulator note, Timing, the crossings from the crossing runs of this step above). The single gates added the 0.7 V sag at fs, -40 C to the misses; everywhere else the missed levels are those after the decode change:

| corner | before | after | single gates |
|---|---|---|---|
| tt | 0.7 and 0.4 V (5.0 V) | 0.7 and 0.4 V (5.0 V) | 0.7 and 0.4 V (5.0 V) |
| ss_cold | 1.0, 0.7 and 0.4 V (4.5 V) | 1.0, 0.7 and 0.4 V (4.5 V) | 1.0, 0.7 and 0.4 V (4.5 V) |
| ff_hot | 0.7 V (5.5 V) | none (3.3 mV at most) | none (2.3 mV at most) |
| ss, 125 C, 4.5 V | 0.7 and 0.4 V (4.5 V) | 0.7 V (4.5 V) | 0.7 V (4.5 V) |
| ff, 125 C, 4.5 V | 0.7 and 0.4 V (4.5 V) | none (1.1 mV at most) | none (5.9 mV at most) |
| sf, -40 C, 5.0 V | 1.0, 0.7 and 0.4 V (5.0 V) | 1.0, 0.7 and 0.4 V (5.0 V) | 1.0, 0.7 and 0.4 V (5.0 V) |
| sf, 125 C, 5.0 V | 0.7 and 0.4 V (5.0 V) | 0.4 V (5.0 V) | 0.4 V (5.0 V) |
| fs, -40 C, 5.0 V | 1.0, 0.7 and 0.4 V (5.0 V) | 1.0 and 0.4 V (5.0 V) | 1.0, 0.7 and 0.4 V (5.0 V) |
| fs, 125 C, 5.0 V | 0.7 and 0.4 V (5.0 V) | 0.7 V (5.0 V) | 0.7 V (5.0 V) |
| ff, -40 C, 5.5 V | 1.0, 0.7 and 0.4 V (5.5 V) | 0.7 and 0.4 V (5.5 V) | 0.7 and 0.4 V (5.5 V) |

Every sag of 1.2 and 1.4 V is met at every corner, with less than 1 mV of drive. The locked corners after the change are from `signoff run signoff/sustim.toml`, and every other figure from `signoff sim signoff/crossings.toml brownout brownout_hold --corner X` on the layout in question. In all, 15 of the 50 points miss after the change, against 23 before, and 16 with single gates.

A miss below the 50 ns level and above the detector's renew is a switch left in its old state. At ss_cold with a 0.7 V sag the load took 106 nC in the 75 us window before the change, against 41 nC without a sag, so a switch stayed on beyond its on-times. After the change it takes 15 nC, so the pulses stop, and the row still counts the switch that is left on. At 1.0 V (ss_cold, sf and fs at -40 C) the shifters still follow, but later than 50 ns.

The held levels draw at most 2.65 uA from VDDH (ss_cold, 0.6 V) and 1.54 uA at tt, where the detector's ABSENT node sits near its threshold. The other corners draw 0.42 uA or less, and the row brownout_supply is met everywhere. These figures are the same before and after the decode change. The peak VDDH current while VDDL falls through the detector's threshold, which the review saw at 274 uA, is printed as supply_peak_ua (up to 247 uA at ff_hot going to 0.3 V).

### Why the detector was not changed

For the row to hold at every sag, HOLD must assert while VDDL is still above the 50 ns level, and release above it too, since the rise passes the same band. The release must stay at 1.4 V or less (own row detector_release). After the change the 50 ns level lies between 0.67 and 1.05 V, so the falling threshold must sit less than about 0.35 V above a level that moves by 0.38 V over the corners. That level follows the 1.8 V PMOS threshold at ss and sf, -40 C and the 5 V NMOS threshold at fs, -40 C. The detector's falling threshold is where XMSENSE, a 5 V NMOS on VDDL, loses against what the two long diodes pass into XMABSENT. That is nanoamperes at 125 C and picoamperes at -40 C, so the threshold lands 0.36 to 0.81 V at the corners.

A threshold that follows both devices needs a PMOS and an NMOS on VDDL compared against a current of tens of nanoamperes that does not itself follow their thresholds. A comparison of the two devices against each other from VDDL draws the strong-inversion current of the weaker one at the highest VDDL, several microamperes for a 0.42/20 um device, against the 100 nA of detector_present.

We made three attempts, and the third is in this layout:
1. Sizes of the present detector. 20 sets of the diodes (one or two, L of 2 to 16 um), XMABSENT, XMSENSE and the keeper were run on the schematic at every corner and crossing. The best set that kept the release between 0.8 and 1.4 V and the currents under 90 nA left the falling threshold 0.43 V below an estimate of the 50 ns level after the change (its schematic figure plus 30 mV) at the worst corner, against 0.55 V for the committed sizes, so no sag point would have changed.
2. A reference current. A self-biased loop of 5 V NMOS in weak inversion with a triode NMOS as its resistor, a PMOS mirror and a start-up inverter was to bias a PMOS and an NMOS sense on VDDL. In our probes the loop either ran at 0.8 to 2.8 uA, set by its start-up device, or did not start (0.1 nA). It was not carried further.
3. The decode and shifter change above, which lowered the 50 ns level by 0.05 to 0.18 V and meets the row at ff_hot and at ff, 125 C, 4.5 V.

The first two were design probes on the schematic that are not kept. brownout_wrong_drive stays in signoff/pending with these figures. A brown-out detector with its own reference current changes the architecture, and it needs the review that the plan asks for such changes.

