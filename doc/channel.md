# Leg and channel

## Design

A leg drives one electrode through a 120 um pfet_g5v0d10v5 at L = 0.5 um to VDDH and a 171.2 um nfet_g5v0d10v5 at L = 1 um to VSS. The NMOS was 48 um at L = 0.5 um in the first layout. It was doubled to 96 um because at load 3 and phase-1 duty 0.8 the off-time current enters E1 from VSS through its NMOS, and the drop across that switch sets how far E1 goes below VSS (design review T2). It is now 1 um long at the width that keeps that on-resistance, because it leaks a tenth as much per um when off (Leakage). The channel is two legs and the VDDL detector, sharing VDDH, VDDL and VSS, with the electrodes E0 and E1. It also brings the detector's output out as the port HOLD, on a metal4 pad under its VSS bar, so that the stimulator can hold the comparator's shifters with it.

| port | domain | function |
|---|---|---|
| EN | VDDL | 0 turns both switches of the leg off, so the electrode floats |
| POL | VDDL | with EN at 1, 1 connects the electrode to VDDH and 0 to VSS |
| HOLD | VDDH | from the detector, 1 turns both switches off |
| WAKE | VDDH | to the detector's activity timer, pulled up while the high-side shifter is on |
| E | VDDH | electrode |
| VDDH, VDDL, VSS | | supplies |

The signal path of a leg is as follows:
- decode at VDDL on 1.8 V devices, the NMOS at L = 0.5 um and the PMOS at L = 0.25 um as single gates, which keeps their leakage at ff, 125 C negligible (see VDDL brown-out for the PMOS length);
- two cross-coupled 1.8-to-5 V level shifters with 10 um inputs and 0.42/2 um loads, one for each switch, each with a 0.42 um NMOS that pulls its output low while HOLD is high, which is the state that turns its switch off. A 0.42/0.5 um PMOS pulls the detector's WAKE up while the high-side shifter is on;
- the interlock, two skewed inverters that sense the switch gates (GN and GP). A NAND lets GP fall only once GN is below the NMOS threshold, and a NOR lets GN rise only once GP is near VDDH. HOLD is a third input of the NOR (VDDL detector);
- two inverters after each gate, tapered towards the switch.

The skewed inverters use long weak devices (PMOS L = 12 um, NMOS L = 14 um) that charge the NAND and NOR inputs, so they set the dead time. The NMOS is longer because the fall dead time came out shortest at ff, -40 C.

The NMOS switch's driver was scaled with the switch. Its output stage is 9 um of NMOS and 20 um of PMOS, and the inverter before it 2 um and 6 um. The pull-down is 1.8 times the first layout's rather than 2 times, which keeps the first layout's ratio of gate load to pull-down width (about 12). At 2 times GN fell faster and the shortest dead time (NMOS off to PMOS on, ff, -40 C) came out at 5.20 ns, against 5.33 ns at 1.8 times and 5.41 ns at 1.6 times (`signoff sim signoff/sustim.toml switching` on the layout before its collector rings were widened).

## VDDL detector

With VDDH up and VDDL absent, both inputs of a cross-coupled shifter are off and its state is undefined (design review R5). On the schematic without the detector, every high-side shifter woke in the on state at tt, ss_cold and ff_hot, so both high-side switches were on and both electrodes sat at VDDH. No charge crossed the load, so the power-up rows would have passed. A 10 fF imbalance on one leg's shifter nodes was enough to wake that leg with its low side on, which put 144 to 175 nC through the load and drew 0.8 to 1 mA from VDDH. These were runs of benches/powerup.sp on the schematic of commit 2476f17 with plain ngspice, and the imbalance was a probe that is not kept. The own row powerup_switches_off now holds the largest gate drive of the four switches after the ramp below 0.6 V, which the load current alone cannot show.

One detector (sustim_detector) serves the channel. Its output HOLD goes to the hold NMOS of all four shifters and to a third input of each leg's low-side NOR. It has two paths into one latch. The first detector sets HOLD whenever VDDL is absent and at power-up, and draws nanoamperes. Two replica senses with a bias of their own set it from a falling VDDL above the level at which the shifters stop following their inputs, and they run only while the bridge is active.

### Power-up path

The latch is between two nodes, ABSENT and PRESENT.

| device | size (W/L, um) | role |
|---|---|---|
| XMSENSE | 2 / 0.5 | NMOS with VDDL on its gate, pulls ABSENT low once VDDL is present |
| XMDROP1, XMDROP2 | 0.42 / 16 | two PMOS diodes from VDDH, the source of XMABSENT |
| XMABSENT | 0.42 / 1 | PMOS with VDDL on its gate, pulls ABSENT up from the diodes while VDDL is absent |
| XMKEEP | 0.42 / 3 | keeper, holds ABSENT at VDDH with no current in the diodes |
| XMPRESENTP, XMPRESENTN | 0.42 / 8, 1 / 0.5 | inverter from ABSENT to PRESENT, skewed so that ABSENT and the keeper win the race at power-up |
| XMHOLDP1, XMHOLDP2, XMHOLDN | 2 / 0.5 each, 0.42 / 0.5 | inverter from PRESENT to HOLD, its pull-up wide so that HOLD follows VDDH early in the ramp through the HOLD wiring, in two gates so that the detector's rows stay low |

While VDDH ramps with VDDL at 0, PRESENT starts at 0, so the keeper turns on as soon as VDDH passes a PMOS threshold and ABSENT and HOLD follow VDDH. Once VDDL rises past about 1 V, XMSENSE overcomes the keeper and the latch turns over. With VDDL present the diodes leave XMABSENT's source within a PMOS threshold of VDDL, so the only steady current is what two long diodes pass at that voltage. If VDDL is lost, XMABSENT pulls ABSENT up through the diodes and the latch turns back.

The keeper sets the release threshold. At L = 2 um it reached 1.375 V at fs, -40 C and 5.5 V, too close to the lowest VDDL of 1.62 V, and at L = 4 um it fell to 0.82 V at sf, 125 C. L = 3 um gives 0.83 to 1.29 V over every corner and crossing, with sf and fs also at both ends of the supply range. The first version had three diodes of L = 4 um. It drew only 9 nA at ff_hot with VDDL present, but at ss_cold its diodes passed picoamps with VDDL gone, so HOLD came back 0.7 ms after VDDL was lost. Two diodes of L = 16 um bring that to under 1 us. This path asserts HOLD on a falling VDDL only at 0.36 to 0.81 V, set by picoampere to nanoampere diode currents, which is below the level at which the shifters stop following. That is the brown-out case of design review U1, and the senses below cover it.

### Brown-out senses

| device | size (W/L, um) | role |
|---|---|---|
| XMREF1, XMREF2 | 0.42 / 20 each, in series | the bias, with ACTB on their gates: about 1.9 uA at tt while the bridge is active, none in idle |
| XMND, XMNX, XMNY | 2 / 2, 0.5 / 2, 2 / 2 | NMOS mirror from the bias: a quarter to PG, the same again as YP's sink |
| XMPG, XMPX | 0.42 / 8, 0.42 / 2 | PMOS mirror, four times PG's current into X |
| XMRP | 0.7 / 0.25, pfet_01v8 | PMOS sense: source and body on VDDL, gate on VSS, drain on YP |
| XMRN | 0.5 / 0.5 | NMOS sense: VDDL on its gate, against the current into X |
| XMRD | 3 / 0.5 | in series with XMRN, gate on YP, so X also rises when XMRP lets YP fall |
| XMFAIL | 1 / 0.5 | pulls PRESENT low while X is high, which sets the latch to HOLD |
| XMHX, XMHXS, XMNYH, XMNYHS | 0.42 / 8, 0.42 / 0.5, 0.5 / 2, 0.42 / 0.5 | hysteresis: while HOLD is high, about a quarter more current into X and out of YP |

Each sense is a replica of the weaker kind of device in the shifter path, at that device's own length, and carries its bias only above the VDDL at which its kind stops the shifters following within 50 ns. At sf and ss, -40 C that is the 1.8 V PMOS of the decode, which pulls the shifter inputs up with the whole of VDDL across its gate. At fs, -40 C it is the 5 V NMOS input of the shifter. XMRP and XMRN were sized on the schematic, at every corner and crossing, to trip 0.1 V or more above the shifters' 50 ns level while the release stays within 1.4 V (own row detector_release) and under the lowest VDDL of 1.62 V.

The bias is not the self-biased loop that the architecture gives as an example. It is two 0.42/20 um PMOS in series, 20 um being the longest gate that the kit's models take, with the whole of VDDH across their gates. Their overdrive of about 4 V makes the current follow VDDH and the hole mobility, not the thresholds, as the shifters' PMOS loads do, which the shifter inputs fight. The senses therefore trip higher at 5.5 V, where the shifters need more VDDL. A plain current source also has no start-up path to turn off and cannot fail to start. Its spread over the corners and crossings is about 3 times, from the lowest at ss, 125 C and 4.5 V to the highest at ff, -40 C and 5.5 V. A sense biased at nanoamperes is microseconds late on a sag of 1 V/us (design review V1), so the replicas are short and the bias is microamperes. The active current is 4 to 14 uA, against the fraction of a microampere that the architecture expected, and it costs about 2.5 points of efficiency (Results).

### Activity timer

The senses are biased only while the bridge is active, which each leg tells on the VDDH side. A 0.42/0.5 um PMOS in each leg pulls WAKE up to VDDH while that leg's high-side shifter is on, once every PWM period of a phase. XMTD lets WAKE down again through the NMOS capacitor of two 5/20 um gates (XMTC1 and XMTC2) in about 40 us, and an inverter gives ACTB, which gates the bias. XMTD discharges only while HOLD is low or VDDL is absent. A sag that the senses catch therefore keeps them biased until VDDL is back above their release, while a lost VDDL lets the detector fall back to idle, where the power-up path holds HOLD. In idle the long keeper XMTKEEP holds WAKE at VSS against the wake devices' leakage. Without it, in a probe with the first sizes of the bias that is not kept, WAKE drifted up at 125 C and the detector drew 32 to 42 uA in idle.

WAKE floats between wake pulses, and the timer with its keeper is a latch. With a 0.15 pF capacitor and a 0.42/4 um keeper, the transient flipped it to idle within one 100 ns step as the senses tripped, so HOLD stayed low through a sag (extracted channel at ss_cold, sag to 0.4 V, and again on the schematic at sf, -40 C with a 0.42/20 um keeper). At a 10 ns step the first of these runs was met. Between wake pulses no device can move WAKE by volts in 100 ns, so the flip is the integrator's, but the benches run at 100 ns. With a capacitor four times as large against the long keeper, no run at any corner or crossing flipped.

### HOLD in the leg

HOLD pulls each shifter's output low through a 0.42/0.5 um NMOS. That is the state that turns the switch off, and with VDDL absent the shifter's inputs are both off, so the latch follows. The senses assert HOLD at up to 1.24 V of VDDL, where the decode still drives a shifter input. At sf, -40 C the low-side shifter's input then kept LS5B low while HOLD held LS5 low, and the low-side NOR, which reads LS5B, kept the switch on after POL0 had turned it off (brown-out sags to 1.0 and 0.4 V, 5.0 V of drive). HOLD is therefore a third input of the NOR, at the top of its PMOS stack, so the switch is off whatever the shifter holds. The high side needs no such input, because its NAND reads HS5, the node that HOLD pulls low.

## Layout

The layout scripts read the device list from the schematic, so a change of size or order in cells/sustim_leg.spice is followed by the layout. The devices of each voltage are placed in two rows in the order of the file. PMOS sit above a routing channel with their gates facing down and NMOS below it with their gates facing up. Each row is in one guard ring of its own type (an n+ ring in n-well for PMOS, a p+ ring for NMOS). Every pin drops to the channel on its own metal2 column, and the nets run on metal3 tracks. The two rows are packed on their own: a device takes the leftmost place past its row's end where its gate, drain and source riser find free columns, so short devices of one row fill in under the long gates of the other (library note, device_rows).

### Leg

The gate drivers end the leg's 5 V rows, so the switches sit a ring gap of 3 um past the logic rings. The 1.8 V devices and the level shifters, at the other end of the rows, must stay 20 um or more from the switches (design review R4). The leg's script stops if one of them comes closer, and rules/spacing.py checks every 1.8 V transistor of the stimulator against the switches on the GDS (rule spacing.2, run by `make check-guard`). The nearest lies 42.6 um from a switch.

Each switch sits in a double ring, its own-type tap ring inside and an opposite-type collector ring outside at the other rail. The collector rings and their metal2 straps to the rails are 2 um wide, for 2 mA of injected current at our rule of 1 mA per um (design review T2). The PMOS switch is a row of five 24 um gates and the NMOS a row of eight 21.4 um gates at L = 1 um (Leakage below), about as tall as a tap ring on either side can reach (LU.2, LU.3). Each gate is one device of the extracted netlist. The rows are too narrow for 15 mA on metal2 and metal3, so the electrode strap and both drain buses run on to the right over the rings until the strap is 7.5 um wide, and the source strips to the rails are as wide. The NMOS collector ring rises to VDDH on its metal2 column right of the strap and of its own ring, from a metal1 jog off the bottom of the ring. The gate drivers and the shifters' inputs are single gates too (GPP and GPHIGHP 15 um, GNLOWN and the shifter inputs 10 um, GNN 9 um, GNDRIVEP 6 um), except GN's pull-up, which is two gates of 10 um so that the PMOS row is no taller than the 15 um gates. No logic device now reaches the 20 um of gate at which rules/guard_ring.py and rules/spacing.py take a 5 V island for a switch; GNP as one 20 um gate sat exactly on it.

The PMOS stack's top is level with the logic rings' top and the NMOS stack hangs below it, so the leg is as tall as the two stacks and the logic fills its upper part. The logic's VSS rail runs under the rows to the PMOS collector column, which takes it down to the switches' VSS rail. The box under the logic is left free for the channel, which puts the detector there: the leg's script writes that box and the switch cores to sustim_leg.floor beside its .mag, and the channel's script reads them.

The switches carry 8 mA, so switch_array draws their source buses on metal2 over the rings (library note), and each source bus runs on to its rail on metal2 and metal3.

The straps that carry the bridge current (the electrode, the switch sources and the VDDH and VSS bars of the channel) are sized for 15 mA at our own rule of 1 mA per um of width of each layer, and their vias at 0.2 mA per cut. The 15 mA is the average over a 400 us cycle at load 3, 5.5 V and duty 0.8, from the behavioural model in doc/calc/strap_current.py (design review S4).

### Channel

Leg 0 is the mirror image of leg 1 and sits at the left, so the switches are at the channel's two ends and the two legs' 1.8 V ends face each other across a 4 um gap in the middle. HOLD and WAKE run on the same tracks in both legs, so a metal3 bridge across the gap joins each pair of pins, and a metal2 bridge joins the two VDDL rails.

The detector is centred under the two legs' logic, in the box that each leg leaves free, with its VDDH rail at the top. Its devices lie 20 um or more from every switch, which the channel's script checks. Its HOLD and WAKE leave its right end on metal3 stubs to metal4 risers, which go up to their legs' tracks and run left along them to the bridges; the net on the higher track takes the outer riser, so that neither riser crosses the other net's run. Its VDDH rail runs on in metal2 past both risers to a third metal4 riser up to the VDDH bar. VDDL comes from the VDDL bridge down the gap on metal2, under the bar, to just above the detector, and a metal3 run takes it left to a metal4 drop onto the detector's VDDL pin.

The VDDH and VSS bars join the two legs' supply strips across the whole channel, each on two layers of 7.5 um: VDDH on metal3 and metal4 just under the legs' top rails, over their PMOS rows, and VSS on metal2 and metal3 under the legs and the detector, which merge their VSS rails with it. HOLD and VDDL come down on metal4 to pads under the VSS bar, where the stimulator takes them for the comparator. Both legs expose HOLD and WAKE on metal3 beside EN and POL, and the channel has no WAKE port.

The detector's HOLD pull-up is two gates of 2 um and its timer capacitor two of 5/20 um (one of 4 um and one of 10 um before), so that its rows stay about as low as the box under the logic.

### Pictures

doc/pictures/render.py renders a cell's GDS to a PNG under $PYTHON_EXE (`make pictures` renders all five cells into doc/pictures). The pictures before this step are from the GDS of commit 90a9cc0, in doc/pictures/before. Wells and the thick-oxide marker are outlines, diffusion, taps and poly solid, and metal1 to metal4 hatched.

| cell | before (90a9cc0) | after |
|---|---|---|
| sustim_leg | ![leg before](pictures/before/sustim_leg.png) | ![leg](pictures/sustim_leg.png) |
| sustim_channel | ![channel before](pictures/before/sustim_channel.png) | ![channel](pictures/sustim_channel.png) |
| sustim_stimulator | ![stimulator before](pictures/before/sustim_stimulator.png) | ![stimulator](pictures/sustim_stimulator.png) |

## Results

Unless noted, every figure is from `signoff sim -j 6 signoff/sustim.toml efficiency switching powerup leakage idle stimulator_powerup detector brownout brownout_hold` on the extracted layouts of commit 4c6f2c2, run in this step with cores 2 to 7 shared by other runs. The figures in brackets, before the brown-out detector, are from the spec check of the eight-core .ci/run of the last step.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| efficiency, load 1, duty 0.2 | 92.86% (95.05%) | 93.37% (95.59%) | 92.04% (94.57%) | at least 80% |
| charge through load 1 at power-up | 1.9e-8 nC | 1.8e-6 nC | 3.8e-8 nC | at most 1 nC |
| VDDH current at the end of power-up | 0.005 uA | 0.001 uA | 0.071 uA | at most 10 uA |
| largest switch gate drive after the power-up ramp | 2 uV | 29 uV | 3 uV | at most 0.6 V (own row) |
| leakage into an electrode, both switches off | 0.23 nA | 0.03 nA | 50.0 nA | at most 10 nA (stretch row, missed) |
| dead time, NMOS off to PMOS on | 10.7 ns | 10.8 ns | 10.4 ns | 5 to 30 ns (own row) |
| dead time, PMOS off to NMOS on | 11.0 ns | 9.8 ns | 12.3 ns | 5 to 30 ns (own row) |
| POL0 rising to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 11.1 ns | 13.0 ns | 9.3 ns | at most 50 ns (own row) |
| POL0 falling to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 9.2 ns | 10.3 ns | 8.2 ns | at most 50 ns (own row) |

The efficiency fell by 2.2 to 2.5 points, which is the detector's bias while the bridge is active (6 to 9 uA at these corners) over a cycle of about 300 us, with the timer's 40 us after the last pulse. The first sizes of the bias drew half as much again and cost about 3 points.

The dead time is measured between the gate drive of one switch falling below 0.6 V and that of the other rising above it. 0.6 V is below the threshold of either switch at every corner, so the figure is the interval in which neither switch can conduct.

The leakage is almost all in the off 96 um low-side NMOS with its electrode at VDDH. On the layout of twelve 8 um gates it was 56 of the 71 nA at ff_hot, about 0.59 nA/um. As four 24 um gates the same bench gives 50.0 nA at ff_hot. Neither the share of the NMOS nor the cause of the drop was traced on this layout. With the 48 um NMOS of the first layout the bench gave 35 nA. It is a stretch row and stays missed in release 1 (design review R8), listed in signoff/pending as stretch:leakage with this figure, as is the area as stretch:area.

| figure | value | run |
|---|---|---|
| area of sustim_leg | 13287 um2 (12657 um2 before the WAKE device and the third NOR input, 8668 um2 with rows of 12 gates) | signoff run (lvs) |
| area of sustim_detector | 8264 um2 (1192 um2 for the first detector alone) | signoff run (lvs) |
| area of sustim_channel | 49314 um2, against the stretch row's 5000 um2 (36379 um2 before the brown-out senses, 28947 um2 with rows of 12 gates) | signoff run (lvs) |
| devices of the extracted channel | 143: 56 in each leg and 31 in the detector (115 before the brown-out senses, 187 with rows of 12 gates) | signoff extract of the same layout |
| shortest dead time | 5.73 ns at ff, -40 C (NMOS off to PMOS on), 5.70 ns before | own row deadtime_rise_temperature |
| longest dead time | 18.96 ns at ss, 125 C (PMOS off to NMOS on), 18.27 ns before | own row deadtime_fall_temperature and the ss_hot crossing |
| simulation time per PWM period, extracted channel | 0.36 to 0.52 s | seconds_per_period of the efficiency runs at the three corners, six runs at a time on cores 2 to 7 while a two-core .ci/run held cores 0 and 1, so not comparable with the 0.226 to 0.228 s of the last step's CI run |

Single gates in the switches and their drivers took the extracted channel from 187 devices to 115 and the whole stimulator from 285 to 195, and the brown-out senses took them to 143 and 223. The time of a calibration run, the figure that sets CI, is compared on one core in the Stimulator note (Timing).

The longest dead time, 19.0 ns at ss, 125 C and 4.5 V, is above the 15 ns that the plan aims for at load 3 (design review R4), although inside the 5 to 30 ns of the own rows. It was 17.1 ns on the layout of rows of 12 gates and 18.3 ns before the third NOR input, whose series PMOS slows GN's rise. Shortening it would take the fast cold corner, now 5.73 ns, below 5 ns.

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
| detector (on sustim_detector) | absent_na, present_na, release_v, renew_v, active_ua, assert_v, active_release_v, assert_sag_v, assert_fast_v, start_absent_ua, start_present_ua, start_ua, recover_us | in idle: operating points with VDDL at 0 and at the corner's level, then VDDL ramped to 2 V in 200 us and back in 1 ms; with a stand-in of the legs' wake device pulsing every 5 us: the current averaged over one period, VDDL falling at 2 mV/us, 0.09 V/us and 0.92 V/us, VDDH ramped from 0 in 10 us with VDDL at 0 and with VDDL up, and a sag to 0.7 V in 1 us held 20 us |
| brownout | wrong_drive_v, load_nc, supply_peak_ua, hold_v, fast_hold_v | phase 1 at duty 0.2 on load 1 while VDDL sags from its corner level to sag (10 us down, 50 us at sag, 10 us up), then four fast sags to the same level (1 us down, 5 us there, 1 us up) starting 0.3 us before, 0.5, 1.7 and 3.2 us after a POL0 rising edge, at each sag of 1.4, 1.2, 1.0, 0.7 and 0.4 V |
| brownout_hold | supply_ua, supply_peak_ua, drive_v, hold_v | every input low, VDDL brought down in 10 us to level and held 50 us, at each level of 1.2, 0.9, 0.6 and 0.3 V |
| long/shifter (long form, on sustim_leg) | high_side_v, low_side_v | a binary search in 10 steps for the lowest VDDL at which each shifter follows POL within allowed (50 ns) |
| long/deadtime (long form, schematic) | lowest_mv, highest_mv, junction_pc | phase 1 of 40 periods at duty 0.8 on load 3, the gap, then 44 periods of phase 2 at duty 0.2 |

N2 = 12 leaves +7.6 to +12.8 mV in Cdl after phase 2 at the three corners (+13 to +23 mV with the 48 um NMOS, which left -29 mV for 13). The energy integral runs until Vcdl has settled in the rest, so the remainder is dissipated in Rs and counted.

The efficiency measure was compared with a hand calculation on a stand-in channel of 50 Ohm ideal switches (tests/test_efficiency.sh): 93.28% against 93.14%. The hand calculation steps the Rs + 2 Ron and Cdl loop with exact exponentials and charges one Cel to VDDH at each pulse. The tran step of 100 ns was compared once with 10 ns on the schematic at tt: 94.112% against 94.125%, a difference of 0.013 points against a tenth of the margin, 1.4 points (`bash tests/test_efficiency.sh --step`, run outside CI). On the schematic with the switches as single 24 um gates it gave 94.981% against 95.031%, a difference of 0.050 points (the same command, run in this step).

Each of the new benches was compared once with a hand calculation on a stand-in channel or detector of ideal elements. tests/test_powerup.sh checks the charge of a known current for a known time and the current of a known resistor, within 0.5%, and the gate drive of each switch in turn. tests/test_leakage.sh checks the current of known resistors on each electrode, in both orders. tests/test_detector.sh checks every figure of the detector bench on a behavioural stand-in with idle and active thresholds, an active and a start-up current and a recovery delay: currents within 0.1%, thresholds within 2 mV and the recovery within 0.15 us, each row just inside and just past its limit, the two start-up currents unequal in both orders, and runs that must void (no edge in active mode, HOLD released in the dip), with thirteen copies of the bench with one mistake each (39 cases). tests/test_deadtime.sh checks known excursions and junction charges. Each also runs copies of its bench with one mistake planted (a signed current, a wrong window, swapped thresholds), which must fail.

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

The locked corners cover tt, ss_cold and ff_hot. signoff/crossings.toml includes the same limits file and adds the crossings that they leave out, as corners of its own, with the channel's own rows that hold at a corner's own point. They run outside CI, in `make characterise`, with `signoff sim signoff/crossings.toml efficiency switching powerup leakage detector brownout brownout_hold idle stimulator_powerup --corner NAME` on the extracted layouts. The table is from those runs on the layout of commit 4c6f2c2, one crossing at a time on cores 2 to 7 (`-j 6`), all nine crossings included. The detector's figures at every corner are under VDDL brown-out.

| crossing | efficiency | dead time rise / fall | load charge at power-up | VDDH current after power-up | switch drive after power-up | leakage |
|---|---|---|---|---|---|---|
| ss, 125 C, 4.5 V | 92.37% | 16.87 / 18.96 ns | 1.6e-7 nC | 0.010 uA | 1 uV | 8.1 nA |
| ff, 125 C, 4.5 V | 91.90% | 13.14 / 14.81 ns | 2.2e-8 nC | 0.048 uA | 2 uV | 34.0 nA |
| sf, -40 C, 5.0 V | 93.04% | 8.07 / 7.91 ns | 2.3e-6 nC | 0.082 uA | 4 uV | 0.08 nA |
| sf, 125 C, 5.0 V | 92.18% | 12.24 / 15.56 ns | 4.4e-9 nC | 0.113 uA | 4 uV | 90.2 nA |
| fs, -40 C, 5.0 V | 92.90% | 8.47 / 7.54 ns | 1.0e-5 nC | 0.0004 uA | 21 uV | 0.08 nA |
| fs, 125 C, 5.0 V | 92.33% | 13.48 / 14.70 ns | 9.4e-9 nC | 0.013 uA | 1 uV | 4.3 nA |
| ff, -40 C, 5.5 V | 92.42% | 5.73 / 6.30 ns | 9.4e-8 nC | 0.009 uA | 1 uV | 0.34 nA |
| ss, -40 C, 4.5 V, passives low | 93.37% | 10.81 / 9.80 ns | 1.8e-6 nC | 0.001 uA | 29 uV | 0.03 nA |
| ff, 125 C, 5.5 V, passives high | 92.04% | 10.36 / 12.34 ns | 3.8e-8 nC | 0.071 uA | 3 uV | 50.0 nA |

Every binding row and every own row is met at every crossing, except the stretch row leakage. The least efficiency is 91.90% (ff, 125 C, 4.5 V) against 80%, 2.4 points below the 94.32% before the brown-out senses. The dead times stay between 5.73 ns (ff, -40 C, 5.5 V) and 18.96 ns (ss, 125 C, 4.5 V).

Each sf and fs corner was also run at both ends of the supply range (`--at vdd=4.5 --at vddl=1.62` and `--at vdd=5.5 --at vddl=1.98`, in build/crossings/supply). On the layout with the detector's first sizes (the bridge is the same) the efficiency stayed between 93.93 and 96.02%, and the dead times between 6.36 ns (fs, -40 C, 5.5 V) and 15.45 ns. These supply runs were not repeated for the bridge after the decode change. With the brown-out senses, the detector, brownout and brownout_hold benches were run at the same eight points (`signoff sim signoff/crossings.toml detector brownout brownout_hold --corner X --at vdd=V --at vddl=L`, on the layout of commit dc19d6c). Every row is met: the largest wrong drive is 33 mV (sf, 125 C, 4.5 V), the idle release lies between 0.83 V (sf, 125 C, 4.5 V) and 1.29 V (fs, -40 C, 5.5 V), the release with the bridge active is 1.29 V or less, and the active current lies between 4.8 and 12.1 uA. The senses trip 0.02 to 0.04 V lower at 4.5 V and as much higher at 5.5 V, as their bias follows VDDH; the shifters' 50 ns level was not searched at these points. On the layout before it the detector's release came to 1.29 V at fs, -40 C, 5.5 V, 0.11 V inside its own row and 0.33 V below the lowest VDDL, and to 0.83 V at sf, 125 C, 4.5 V, 0.03 V inside its row.

The leakage stretch row misses at three crossings, worst at sf, 125 C: 90.2 nA at 5.0 V (121.8 nA on the layout of rows of 12 gates, and 150.9 nA there at 5.5 V, which was not run again). In the kit's models sf makes the 5 V NMOS fast and shifts its threshold further than ff does, so the off low-side switch leaks about twice as much as at ff_hot. No locked corner covers this. It is the stretch row of design review R8, which stays missed in release 1.

The two crossings with the passives opposite to the transistors give the same figures as ss_cold and ff_hot. The extracted channel holds only fixed wiring capacitance and no kit resistors or capacitors, so the res and cap corners have nothing to act on, in CI too.

## Level shifters

The worst case for a cross-coupled shifter is VDDH high with VDDL low and cold, which no locked corner covers (design review S2). On the schematic at ss and sf, -40 C and VDDH = 5.5 V, the shifters still flip down to VDDL = 0.9 V (80 to 240 ns there), and take 0.5 ns at 1.62 V. These runs were made with one-off probe decks that are not kept. The own rows shifter_high_vddh_low_vddl_rise and _fall hold the extracted channel at this point at every corner's process.

## VDDL brown-out

VDDL can sag while VDDH stays up. A shifter holds its state with its inputs weak, so a sag with the inputs at rest drives nothing wrong, but a shifter that is asked to flip with VDDL low flips late or not at all. The bridge then follows old logic, for example the low-side switch stays on through whole on-times, or the high-side switch stays on after POL has turned it off. The detector's senses must assert HOLD before that happens, and HOLD must turn every switch off at the VDDL where it asserts.

### Benches and rows

The brown-out bench runs phase 1 at duty 0.2 on load 1. VDDL first falls to the sag level in 10 us, stays 50 us and comes back in 10 us. Then it falls to the same level four more times in 1 us, stays 5 us and comes back in 1 us, starting 0.3 us before a POL0 rising edge, 0.5 us after it (in the on-time), 1.7 us after it (just after the on-time) and 3.2 us after it (in the off-time), about 26 us apart. EN0, EN1 and POL0 are driven at VDDL, as the controller on VDDL would drive them. The own row brownout_wrong_drive takes the largest gate drive of a switch whose inputs have turned it off for more than 50 ns, over the whole run, and it must stay below the 0.6 V at which the switching bench counts a switch as off. The 50 ns is the delay from POL to the electrode that the own rows shifter_high_vddh_low_vddl_rise and _fall allow. The judged switches are leg 0's PMOS while POL0 is low, leg 0's NMOS while POL0 is high and leg 1's PMOS throughout. The bench also prints fast_hold_v, the least over the four fast sags of HOLD's peak in each, which shows whether the detector caught each one. A second bench holds VDDL at each level with every input low, and the own row brownout_supply takes the VDDH current 50 us into the level against the 10 uA of powerup_supply.

The detector bench gives the falling threshold in three ways, all with the wake pulses running: assert_v on a 2 mV/us ramp, and assert_sag_v and assert_fast_v at the brown-out bench's two slopes of 0.09 and 0.92 V/us. The own rows detector_active, detector_start and detector_recover hold the bias current, the bias after VDDH ramps from 0 in 10 us with VDDL at 0 and with VDDL already up (a bias that did not come up would read nanoamperes), and the time from VDDL starting back from a 1 us sag to 0.7 V to HOLD falling, at most 50 us. detector_absent, detector_present and detector_release are measured in idle.

tests/test_brownout.sh checks both measures on ideal stand-ins: each judged switch as the largest drive in turn, just under and just over 0.6 V, a drive inside the 50 ns and one 4 ns after it, a drive on a switch that is on, a drive in one fast sag only, HOLD peaks that differ between two fast sags in both orders, the load charge and the held current against hand values within 0.5%, and copies of both decks with one planted mistake each. tests/test_shifter_long.sh checks the shifter search on a stand-in leg with known levels and delays. tests/test_detector_levels.sh compares assert_v once with a second method on the schematic: VDDL comes down a staircase of levels 10 mV apart, each held 20 us with the wake pulses running, and the step at which HOLD rises must lie within 15 mV of assert_v. At tt, ss_cold, ff_hot and sf and fs at -40 C the two agreed within 5 mV (the staircase's half step), and a copy that took active_release_v for assert_v missed by 35 mV at tt, so a swapped edge is caught (run in this step on the schematic of commit dc19d6c, outside CI).

The brown-out bench's 100 ns step was compared once with 10 ns on the extracted channel (`bash tests/test_brownout.sh --step`, outside CI, in this step on the layout of commit 4c6f2c2). At ff_hot with sags to 0.7 V the wrong drive came to 15.4 mV against 6.6 mV and the load charge to 12.391 nC against 12.381 nC. At ss_cold with sags to 0.4 V the wrong drive came to 1.8 mV against 9.8 mV and the load charge to 6.347 nC against 6.334 nC. Both are within the check's limits (a tenth of the wrong drive's distance from the row, 1% of the load charge). On the layout before the last change of the bias, the ss_cold load charge had moved by 1.3%, over the 1%. The load charge has no row, and it moves with the instant at which HOLD stops the pulses.

### Where the shifters stop following

The shifter bench searches, on the extracted leg with HOLD low, for the lowest VDDL at which each shifter has crossed to within a tenth of VDDH of its new rail 50 ns after each POL edge, and again with 1 us allowed. VDDL comes down from its corner level before each trial. The table gives the higher of the two shifters, and the detector's thresholds beside it.

| corner | 50 ns level | 1 us level | assert_v, 2 mV/us | 0.09 V/us | 0.92 V/us | assert_v above the 50 ns level | release, active | release / renew, idle | current, active | current, idle, VDDL absent / present | recovery |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.86 V | 0.79 V | 1.038 V | 1.033 V | 1.009 V | 0.18 V | 1.070 V | 1.069 / 0.589 V | 7.4 uA | 0.082 / 1.1 nA | 0.40 us |
| ss_cold | 1.04 V | 0.96 V | 1.155 V | 1.151 V | 1.129 V | 0.11 V | 1.178 V | 1.152 / 0.502 V | 6.2 uA | 0.036 / 0.073 nA | 0.59 us |
| ff_hot | 0.68 V | 0.60 V | 0.951 V | 0.946 V | 0.924 V | 0.27 V | 0.990 V | 0.989 / 0.485 V | 9.2 uA | 6.5 / 38.0 nA | 0.33 us |
| ss, 125 C, 4.5 V | 0.78 V | 0.71 V | 0.950 V | 0.941 V | 0.904 V | 0.17 V | 0.999 V | 1.000 / 0.466 V | 4.2 uA | 0.75 / 2.5 nA | 0.42 us |
| ff, 125 C, 4.5 V | 0.68 V | 0.60 V | 0.878 V | 0.872 V | 0.846 V | 0.20 V | 0.912 V | 0.912 / 0.408 V | 6.0 uA | 4.5 / 10.0 nA | 0.30 us |
| sf, -40 C, 5.0 V | 1.07 V | 0.91 V | 1.215 V | 1.211 V | 1.187 V | 0.15 V | 1.242 V | 1.014 / 0.519 V | 9.9 uA | 0.046 / 0.096 nA | 0.55 us |
| sf, 125 C, 5.0 V | 0.71 V | 0.55 V | 0.881 V | 0.876 V | 0.853 V | 0.17 V | 0.914 V | 0.869 / 0.357 V | 6.6 uA | 11.7 / 14.9 nA | 0.29 us |
| fs, -40 C, 5.0 V | 1.04 V | 1.01 V | 1.212 V | 1.207 V | 1.183 V | 0.18 V | 1.261 V | 1.261 / 0.807 V | 9.0 uA | 0.04 / 0.27 nA | 0.49 us |
| fs, 125 C, 5.0 V | 0.82 V | 0.76 V | 1.065 V | 1.057 V | 1.025 V | 0.24 V | 1.119 V | 1.119 / 0.616 V | 6.1 uA | 0.58 / 20.1 nA | 0.47 us |
| ff, -40 C, 5.5 V | 0.98 V | 0.85 V | 1.139 V | 1.136 V | 1.124 V | 0.16 V | 1.172 V | 1.124 / 0.694 V | 13.7 uA | 0.049 / 0.7 nA | 0.39 us |

The two crossings with the passives opposite to the transistors give the figures of ss_cold and ff_hot. The detector's figures are from the runs of the Results and of Crossings above on the layout of commit 4c6f2c2. The shifters' levels are from `signoff sim signoff/crossings.toml shifter --corner X` and the same with `--at allowed=1e-6`, run in this step on the leg of that layout, whose shifters are those of the last step with the WAKE device on HS5B and the third NOR input (the levels agree with the last step's table to its 10 mV). "release, active" is where HOLD falls again after the 2 mV/us ramp down to 0.3 V, which also turned the first detector's latch over, so it is the higher of the two releases. "release / renew, idle" are the detector bench's idle thresholds, and the release is the own row detector_release (0.8 to 1.4 V). The idle currents are the own rows detector_absent and detector_present (at most 100 nA), and "current, active" is detector_active (at most 25 uA).

The falling threshold lies 0.11 to 0.27 V above the 50 ns level on the slow ramp, and 0.09 to 0.24 V above it at 0.92 V/us, so at the brown-out bench's fast slope the senses switch 15 to 50 ns after VDDL passes the slow-ramp threshold. The release with the bridge active stays below 1.27 V at every corner, 0.35 V under the lowest VDDL of 1.62 V. The margin is least at ss_cold.

The 50 ns level is not set by the shifters' own fight. On the schematic, loads of 4 um instead of 1 um moved it by less than 10 mV and inputs twice as wide raised it by 20 to 40 mV, because the decode then drives more gate. Tracing the stages at sf, -40 C and VDDL = 1.10 V, with decode PMOS three times as wide at 0.5 um, put 20 ns into HS rising and 56 ns into LSB rising, both pulled up by 1.8 V PMOS with VDDL on their gates. The kit's pfet_01v8 has a threshold of 1.05 to 1.09 V at ss and sf, -40 C at L = 0.5 um (100 nA per square), 0.97 to 1.02 V at 0.25 um, and 0.87 to 0.90 V at 0.15 um. At 0.15 um it leaks 210 nA/um at ff, 125 C and 1.98 V, against 0.08 nA/um or less at 0.25 um. The decode PMOS are therefore 0.25 um long and 2 to 3 times as wide, the decode NMOS twice as wide, and the shifter loads 2 um long. At fs, -40 C the 5 V NMOS inputs (threshold 0.94 V) set the level, and the longer loads took 30 mV off it. These were design probes on the schematic with plain ngspice and the kit's combined models, and are not kept. Each 0.25 um PMOS is one gate, whose gate strap device_rows runs on in metal1 so that its gate column and drain column fit beside each other.

### Brown-out figures

Every sag level, slow and fast, is met at every corner and crossing. The table gives wrong_drive_v in mV for each sag level. A star marks a level above the senses' threshold, where HOLD stayed low in every fast sag and the shifters followed.

| corner | 1.4 V | 1.2 V | 1.0 V | 0.7 V | 0.4 V | held levels, largest VDDH current |
|---|---|---|---|---|---|---|
| tt | 0.2* | 0.2* | 1.5 | 4.1 | 5.1 | 1.5 uA |
| ss_cold | 0.2* | 0.2* | 4.6 | 8.2 | 1.8 | 0.007 uA |
| ff_hot | 0.3* | 0.3* | 0.3* | 15.4 | 4.5 | 0.26 uA |
| ss, 125 C, 4.5 V | 0.2* | 0.2* | 0.2* | 3.1 | 2.7 | 0.041 uA |
| ff, 125 C, 4.5 V | 0.2* | 0.2* | 0.2* | 2.7 | 3.2 | 0.13 uA |
| sf, -40 C, 5.0 V | 0.2* | 4.7 | 10.1 | 11.7 | 1.3 | 0.0077 uA |
| sf, 125 C, 5.0 V | 0.2* | 0.2* | 0.2* | 2.2 | 4.0 | 0.31 uA |
| fs, -40 C, 5.0 V | 0.2* | 21.8 | 7.8 | 5.0 | 13.2 | 0.02 uA |
| fs, 125 C, 5.0 V | 0.2* | 0.2* | 2.8 | 6.2 | 6.5 | 0.41 uA |
| ff, -40 C, 5.5 V | 0.3* | 0.3* | 3.8 | 3.2 | 2.0 | 0.071 uA |

The locked corners are from the runs of the Results, and the crossings from those of Crossings, on the layout of commit 4c6f2c2. In all, 0 of the 50 points miss, against 16 before the senses. The largest wrong drive is 21.8 mV (fs, -40 C, sag to 1.2 V). The held levels draw at most 1.54 uA from VDDH (tt, 0.6 V), where the first detector's ABSENT node sits near its threshold, against the row's 10 uA.

After a VDDL lost for long enough, the timer runs down and the detector returns to idle, so VDDL coming back is released by the first detector's idle release, which at sf, -40 C (1.01 V) lies below the shifters' 50 ns level (1.07 V). The first PWM edge then wakes the senses, which hold the bridge again until VDDL passes their active release. A probe of this case on the schematic at sf, -40 C (a copy of the brown-out deck with VDDL at 0 for 100 us and back at 0.018 V/us while leg 0 switches, not kept) gave 2.9 mV of wrong drive, with 20 us at 0 V too. No row runs it.

On the way to this layout the crossings found one miss that the locked corners did not: at sf, -40 C, sags to 1.0 and 0.4 V left the low-side switch on with 5.0 V of drive while HOLD was high, because HOLD held LS5 while the NOR read LS5B (HOLD in the leg, above). With HOLD as a third input of the NOR, both are met.

### Earlier attempts

Before the senses, the first detector alone asserted HOLD at 0.36 to 0.81 V of falling VDDL, and 15 of the 50 points missed after the decode change. Three attempts stayed within that topology and are kept here for the record: sizes of the first detector (20 sets, the best still 0.43 V below the 50 ns level at the worst corner), a self-biased loop of 5 V NMOS with a triode NMOS as its resistor (it ran at 0.8 to 2.8 uA, set by its start-up device, or did not start), and the decode and shifter change, which lowered the 50 ns level by 0.05 to 0.18 V. The first two were design probes on the schematic that are not kept.
