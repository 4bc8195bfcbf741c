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

Unless noted, every figure is from `signoff run signoff/sustim.toml` on the extracted layouts of commit 067581b, run in this step (SIGNOFF PASS). The figures in brackets are from the last step, on the layout of commit 4c6f2c2 (`signoff sim -j 6 signoff/sustim.toml ...` there).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| efficiency, load 1, duty 0.2 | 92.91% (92.86%) | 93.79% (93.37%) | 91.86% (92.04%) | at least 80% |
| charge through load 1 at power-up | 2.5e-7 nC (1.9e-8) | 2.5e-6 nC (1.8e-6) | 1.3e-7 nC (3.8e-8) | at most 1 nC |
| VDDH current at the end of power-up | 0.006 uA (0.005) | 0.001 uA (0.001) | 0.071 uA (0.071) | at most 10 uA |
| largest switch gate drive after the power-up ramp | 2 uV (2) | 0.4 uV (29) | 3 uV (3) | at most 0.6 V (own row) |
| leakage into an electrode, both switches off | 0.10 nA (0.23) | 0.04 nA (0.03) | 8.30 nA (50.0) | at most 10 nA (stretch row, now met) |
| dead time, NMOS off to PMOS on | 10.4 ns (10.7) | 10.8 ns (10.8) | 10.1 ns (10.4) | 5 to 30 ns (own row) |
| dead time, PMOS off to NMOS on | 11.8 ns (11.0) | 10.5 ns (9.8) | 13.3 ns (12.3) | 5 to 30 ns (own row) |
| POL0 rising to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 11.8 ns (11.1) | 13.1 ns (13.0) | 10.6 ns (9.3) | at most 50 ns (own row) |
| POL0 falling to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 9.7 ns (9.2) | 10.9 ns (10.3) | 8.7 ns (8.2) | at most 50 ns (own row) |
| detector current, bridge active | 7.4 uA | 6.2 uA | 9.2 uA | at most 25 uA (own row) |
| detector release in idle | 1.07 V | 1.15 V | 0.99 V | 0.8 to 1.4 V (own row) |

The efficiency is the detector's bias while the bridge is active over a cycle of about 300 us, as in the last step, and moves by less than half a point with the longer low-side switch. The dead time is measured between the gate drive of one switch falling below 0.6 V and that of the other rising above it. 0.6 V is below the threshold of either switch at every corner, so the figure is the interval in which neither switch can conduct. The 1 um NMOS has 3.6 times the gate of the 0.5 um one on GN, and the fall dead time (PMOS off to NMOS on) grew by up to 1 ns at these corners; the drivers were not resized.

| figure | value | run |
|---|---|---|
| area of sustim_leg | 9747 um2 (13287 um2 before this step) | signoff run of 067581b (lvs) |
| area of sustim_detector | 4156 um2 (8264 um2) | the same |
| area of sustim_channel | 21898 um2 (49314 um2), against the stretch row's 5000 um2 | the same |
| area of sustim_stimulator | 36709 um2 (69487 um2) | the same |
| devices of the extracted channel | 155: 61 in each leg and 33 in the detector (143 before: 56 and 31) | netlists of the same run |
| shortest dead time | 6.43 ns at ff, -40 C (NMOS off to PMOS on), 5.73 ns before | own row deadtime_rise_temperature |
| longest dead time | 20.36 ns at ss, 125 C (PMOS off to NMOS on), 18.96 ns before | own row deadtime_fall_temperature and the ss_hot crossing |

The longest dead time, 20.4 ns at ss, 125 C and 4.5 V, is further above the 15 ns that the plan aims for at load 3 (design review R4), although inside the 5 to 30 ns of the own rows. The longer low-side gate slows GN's rise. Shortening it would take the fast cold corner, now 6.43 ns, towards 5 ns.

## Area

The area row is the bounding box of sustim_channel against 5000 um2 (2500 um2 per electrode), a stretch row. Three attempts were made in this step, each on the layout of the one before, and each was checked with drc and lvs on every cell (`signoff run signoff/sustim.toml --only drc,lvs`) and `make check-guard`. The rows after the third attempt are from the full signoff run of its commit, 98dd720 (SIGNOFF PASS, the leakage row still at 50.0 nA). The layout of 067581b adds the leakage change and a lower PMOS row on top of the third attempt.

| attempt | commit | change | sustim_leg | sustim_channel | sustim_stimulator |
|---|---|---|---|---|---|
| before | 90a9cc0 | one placer cursor for both rows, switches 20 um past the drivers, detector 20 um above the switches | 13287 um2 | 49314 um2 | 69487 um2 |
| 1 | dec85d6 | each row packed on its own with free columns, so the rows overlap in x; switches a 3 um ring gap past the drivers, with the 1.8 V devices and shifters held 20 um away | 10228 um2 | 38379 um2 | 53889 um2 |
| 2 | aa8a5c6 | switches at the channel's two ends, both legs' logic high with the stacks hanging below, the detector under the logic in the middle, HOLD and WAKE bridged across the gap | 9479 um2 | 29594 um2 | 44395 um2 |
| 3 | 98dd720 | supply bars on two layers of 7.5 um each, VDDH over the legs' PMOS rows; the detector's widest gates split in two so that it nearly fits under the logic | 9479 um2 | 21962 um2 | 36613 um2 |
| this step's layout | 067581b | the low-side switch of Leakage; GN's pull-up in two gates, so that the detector fits under the logic | 9747 um2 | 21898 um2 | 36709 um2 |

The first attempt did most for the detector, whose bias and timer gates of 8 to 20 um in its PMOS row now have the short NMOS under them: it went from 240 to 148 um wide. The rows of the leg shortened by a quarter. The second and third attempts are the floorplan: the channel's height is now the two switch stacks and the VSS bar, 84 um, and its width two legs and the 4 um gap, 261 um.

### Floor

The figures below add up what the channel needs before any of the whitespace of a row generator:
- the four switches in their double rings (own-type tap ring and a 2 um collector ring, design review R4 and T2): 14.4 x 32.5 um for the PMOS and 22.0 x 30.8 um for the eight-gate NMOS of Leakage, 2290 um2 together (1900 um2 with the 96 um NMOS; switch_stack drawn alone in Magic, this step);
- the electrode straps, 7.5 um wide for 15 mA (design review S4), beside each pair of switches: about 500 um2;
- the logic's devices without rings, channels or spacing: 474 um2 in each leg and 645 um2 in the detector, 1593 um2 (the bounding boxes of device_array for every device of the schematics, this step).

That is about 4400 um2 of the 5000 um2 before any guard ring of the six logic rows and the detector's, the 5 V rules' spacing between rings of different wells, the routing channels, the rails and the 20 um between the 1.8 V devices and the switches. In the layout of 067581b the logic rows hold their devices at about 10% of their area, so a denser placer could still gain, but not enough: the rings alone, at about 1.5 um around each of the ten logic rows, come to about 2000 um2 more. The row is out of reach with the double rings that design review R4 asks for, and stays listed as stretch:area in signoff/pending with 21898 um2. The `out_of_reach` key with these three records belongs on the row in the locked specification; signoff refuses a second row named area in signoff/sustim.toml, so the records stand here and in the pending row.

The expected figure of this step, under 10000 um2, was not reached. It would take a placer that packs devices in two dimensions within a row and shares rings between rows, which device_rows does not do.

## Leakage

The leakage row is the largest current into an electrode with both of its switches off, the electrode swept from 0 to VDDH, against 10 nA, a stretch row. The study below ran on the schematics, in copies of the project, with `signoff sim signoff/sustim.toml leakage efficiency switching --schematic` at the three corners and `signoff sim signoff/crossings.toml leakage --schematic` at the hot crossings, and with one-device probe decks of the kit's models for the split and the per-um table; the probes are not kept.

At ff_hot the 96 um NMOS at 0.5 um carried all of the 49.8 nA (schematic) with its electrode at VDDH: 40.0 nA from drain to source, 9.8 nA of impact ionisation into the body, 0.2 nA through the junction. At 0 V the off PMOS leaks 2.1 nA out of the electrode. The junction is negligible, and the channel and impact-ionisation parts both fall with the length.

Off leakage per um of width at 125 C, 5.5 V, and on-resistance times width at VGS = 5.5 V and 50 mV, from the kit's models:

| nfet_g5v0d10v5 L | ff, 125 C | tt, 125 C | sf, 125 C, 5.0 V | Ron x W, ff, 125 C | Ron x W, tt, 37 C |
|---|---|---|---|---|---|
| 0.5 um | 0.52 nA/um | 0.25 nA/um | 0.94 nA/um | 2.20 kOhm um | 1.78 kOhm um |
| 0.6 um | 0.33 nA/um | 0.17 nA/um | 0.50 nA/um | 2.44 kOhm um | 1.94 kOhm um |
| 0.8 um | 0.090 nA/um | 0.053 nA/um | 0.14 nA/um | 3.21 kOhm um | 2.46 kOhm um |
| 1.0 um | 0.048 nA/um | 0.031 nA/um | 0.072 nA/um | 3.92 kOhm um | 2.92 kOhm um |
| 2.0 um | 0.017 nA/um | 0.012 nA/um | 0.025 nA/um | 7.75 kOhm um | 5.56 kOhm um |

At the width that keeps the 96 um switch's on-resistance at ff, 125 C (design review T2), a single low-side NMOS leaks 50 nA at 0.5 um, 12.6 nA at 0.8 um, 8.3 nA at 1.0 um (171 um wide) and 5.8 nA at 2 um (338 um wide), at ff_hot; L = 1 um is the knee, past which the width grows faster than the leakage falls. The three attempts, on the leg's schematic:

| attempt | leakage tt / ss_cold / ff_hot | sf, 125 C | efficiency tt / ss_cold / ff_hot | E1 in the T2 gap, ff_hot | gate area per leg |
|---|---|---|---|---|---|
| before: 4 x 24 um, L = 0.5 | 0.23 / 0.03 / 49.8 nA | 90.1 nA | 93.2 / 93.4 / 92.1% | -454 mV | 48 um2 |
| a: 8 x 21.4 um, L = 1 | 0.10 / 0.04 / 8.0 nA | 12.1 nA | 92.8 / 94.5 / 92.2% | -435 mV | 171 um2 |
| a2: 15 x 22.55 um, L = 2 | 0.11 / 0.07 / 5.2 nA | 7.7 nA | 92.4 / 93.7 / 92.0% | -428 mV | 677 um2 |
| c: two 8 x 24 um at 0.5 um in series, the middle held at VDDL by a 0.42/2 PMOS | 0.22 / 0.04 / 32.6 nA | 64.9 nA | 92.8 / 93.2 / 92.2% | -444 mV | 193 um2 |

Holding the middle of the stack shuts it at VDDH (0.07 nA) but passes 32.6 nA from VDDL out of the electrode at 0 V; the same stack without the hold leaks 9.6 nA at ff, 125 C and 20.9 nA at sf, 125 C, more than attempt a at the same area. Attempt a keeps the on-resistance at ff, 125 C (22.9 Ohm) and lowers it by 6 to 13% at tt and ss_cold, and the dead times on the schematic moved by -0.07 to +1.0 ns. It is the layout's switch now. On the extracted layout of 067581b the row is met at the three corners, 8.30 nA at ff_hot, and at eight of the nine crossings; sf, 125 C gives 12.4 nA (Crossings). Only attempt a2, at four times the gate area of a, meets that crossing too.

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

At load 3 the current through Rs is tens of milliamperes, and Rs x Cel is 1 ns, so in each dead time the electrode that was carrying the current is pulled past its rail until a drain junction conducts (design review R4). benches/long/deadtime.sp runs phase 1 at duty 0.8 and then 44 periods of phase 2 at duty 0.2, which brings Vcdl back within 0.1 V of 0. It reads the forward current of each switch's electrode-side junction (BSIM4's ibd) and gives the charge per period, so it runs on the schematic, where the device names are known. The schematic gives the switches no diffusion geometry, and BSIM4 would then use a fixed junction at every temperature, so the bench first sets each unit's drain area and perimeter to the extracted layout's: 3.103 um2 and 21.69 um for each of the eight 21.4 um NMOS gates (3.48 um2 and 24.29 um for each 24 um gate of the 96 um switch), and 4.176 um2 and 29.148 um for each PMOS gate (the electrode-side totals of the extracted leg over its gates). On the rows of 12 gates they were 1.16 um2 and 8.29 um, and 1.45 um2 and 10.29 um. The bench first ran on the single-gate schematic with those old figures, and E1 then fell to -1.57 V at tt with no junction current at all: in transient probes of a 24 um NMOS at -0.8 V, the 8 um units' 1.16 um2 and 8.29 um gave no junction current at all, while the area or the perimeter of a 24 um gate alone (3.48 um2 or 24.29 um) gave 2.3 and 2.6 mA over four gates, both 4.4 mA, and the extracted figures written on the instance line of one gate 1.1 mA. Why the kit's model drops the junction was not traced, and the probes are not kept. The extracted netlists give each device its own area and perimeter and are not affected; the bench's constants must follow the unit width, and nothing checks that they do.

| figure | tt | ss_cold | ff_hot | ss, 125 C, 4.5 V |
|---|---|---|---|---|
| lowest electrode voltage, phase 2 | -834 mV (-900) | -925 mV (-982) | -729 mV (-801) | -685 mV (-761) |
| highest electrode voltage above VDDH, phase 2 | -1626 mV (-1606) | -1418 mV (-1391) | -1828 mV (-1815) | -1779 mV (-1773) |
| junction charge per period, phase 2 | 24.7 pC (19.3) | 14.2 pC (12.7) | 43.6 pC (37.4) | 43.7 pC (35.4) |
| lowest electrode voltage in the gap | -348 mV (-376) | -270 mV (-308) | -435 mV (-454) | -371 mV (-378) |
| junction charge in the gap | 0.01 pC (0.02) | 0 pC (0) | 139.8 pC (110.0) | 26.6 pC (16.1) |

The figures are for the 1 um low-side switch of eight 21.4 um gates (Leakage), with its electrode-side junction of 3.103 um2 and 21.69 um per gate from the extracted leg of commit 067581b, from the DEAD TIME part of benches/long/run.sh run in this step on the schematic of the working tree; in brackets the 96 um switch at 0.5 um of the step before. The longer switch keeps E1 18 to 38 mV nearer VSS in the gap, because its on-resistance in reverse is a little lower, and its larger junction takes about a quarter more charge at the hot corners. The junction charge per cycle was not summed again.

The figures of the 96 um switch were from the DEAD TIME part of benches/long/run.sh (`make characterise`), run on the single-gate schematic with the junction figures above, with the kit's combined models as signoff uses them. Nothing in the bridge goes above VDDH at load 3, because the floating electrode only swings by about Vcdl. The first phase-2 edges reach -0.76 to -0.98 V, below the -0.5 to -0.66 V of the review. On the rows of 12 gates, the charge per period was largest in the first periods of phase 2 (70 to 185 pC) and fell with Vcdl, the peak junction current at the first edges was 11 to 17 mA, and about 90% of the charge per cycle came from those dead-time spikes; these were not measured again. In the gap E1 sits at -0.45 V at ff_hot, close to the -0.41 V that the review found with the 96 um NMOS (design review T2), with 110 pC through the junctions against 78 pC on the rows of 12 gates. The step was compared once at ff_hot: at 10 ns the charge per period moved by 1.3% (37.83 against 37.36 pC) and the lowest voltage by 0.06 mV (`bash tests/test_deadtime.sh --step`, in this step; 1.7% and 0.013 mV on the rows of 12 gates). The charge that the off NMOS carries in reverse through its channel stays in the bridge and is not counted.

No row limits these figures. The injected charge is collected by the double rings that the guard-ring rule script checks around every switch, and the logic keeps 20 um or more from the switches.

## Crossings

The locked corners cover tt, ss_cold and ff_hot. signoff/crossings.toml includes the same limits file and adds the crossings that they leave out, as corners of its own, with the channel's own rows that hold at a corner's own point. They run outside CI, in `make characterise`, with `signoff sim signoff/crossings.toml efficiency switching powerup leakage detector brownout brownout_hold idle stimulator_powerup --corner NAME` on the extracted layouts. The table is from those runs on the layout of commit 067581b, one crossing at a time with `-j 3`, all nine crossings included, in this step. The stimulator's idle and power-up benches ran in the same calls. The detector's figures at every corner are under VDDL brown-out.

| crossing | efficiency | dead time rise / fall | load charge at power-up | VDDH current after power-up | switch drive after power-up | leakage | idle current | brown-out wrong drive | detector release |
|---|---|---|---|---|---|---|---|---|---|
| ss, 125 C, 4.5 V | 92.43% | 16.77 / 20.36 ns | 8.2e-7 nC | 0.010 uA | 2 uV | 2.96 nA | 0.017 uA | 2.9 mV | 1.00 V |
| ff, 125 C, 4.5 V | 92.06% | 13.12 / 15.85 ns | 1.2e-7 nC | 0.048 uA | 2 uV | 6.89 nA | 0.072 uA | 10.2 mV | 0.91 V |
| sf, -40 C, 5.0 V | 93.20% | 8.05 / 8.43 ns | 1.8e-6 nC | 0.087 uA | 4 uV | 0.08 nA | 0.001 uA | 22.8 mV | 1.01 V |
| sf, 125 C, 5.0 V | 92.28% | 12.26 / 16.62 ns | 2.0e-7 nC | 0.113 uA | 4 uV | 12.42 nA | 0.162 uA | 3.4 mV | 0.87 V |
| fs, -40 C, 5.0 V | 93.04% | 8.28 / 8.12 ns | 2.7e-6 nC | 0.001 uA | 1 uV | 0.08 nA | 0.001 uA | 41.2 mV | 1.26 V |
| fs, 125 C, 5.0 V | 92.17% | 13.31 / 15.70 ns | 3.0e-7 nC | 0.013 uA | 1 uV | 2.65 nA | 0.036 uA | 2.1 mV | 1.12 V |
| ff, -40 C, 5.5 V | 92.39% | 6.43 / 6.84 ns | 1.1e-6 nC | 0.010 uA | 2 uV | 0.34 nA | 0.002 uA | 7.5 mV | 1.12 V |
| ss, -40 C, 4.5 V, passives low | 93.79% | 10.83 / 10.53 ns | 2.5e-6 nC | 0.001 uA | 0.4 uV | 0.04 nA | 0.001 uA | 5.7 mV | 1.15 V |
| ff, 125 C, 5.5 V, passives high | 91.86% | 10.14 / 13.26 ns | 1.3e-7 nC | 0.071 uA | 3 uV | 8.30 nA | 0.128 uA | 3.4 mV | 0.99 V |

Every binding row and every own row is met at every crossing, except the stretch row leakage at sf, 125 C. The least efficiency is 91.86% (ff, 125 C, 5.5 V) against 80%. The dead times stay between 6.43 ns (ff, -40 C, 5.5 V) and 20.36 ns (ss, 125 C, 4.5 V). The stimulator's load charge at power-up is at most 5.6e-5 nC (ff, -40 C) and its supply current after power-up at most 0.137 uA (sf, 125 C), against 1 nC and 10 uA.

Each sf and fs corner was also run at both ends of the supply range (`--at vdd=4.5 --at vddl=1.62` and `--at vdd=5.5 --at vddl=1.98`, in build/crossings/supply). On the layout with the detector's first sizes (the bridge is the same) the efficiency stayed between 93.93 and 96.02%, and the dead times between 6.36 ns (fs, -40 C, 5.5 V) and 15.45 ns. These supply runs were not repeated for the bridge after the decode change. With the brown-out senses, the detector, brownout and brownout_hold benches were run at the same eight points (`signoff sim signoff/crossings.toml detector brownout brownout_hold --corner X --at vdd=V --at vddl=L`, on the layout of commit dc19d6c). Every row is met: the largest wrong drive is 33 mV (sf, 125 C, 4.5 V), the idle release lies between 0.83 V (sf, 125 C, 4.5 V) and 1.29 V (fs, -40 C, 5.5 V), the release with the bridge active is 1.29 V or less, and the active current lies between 4.8 and 12.1 uA. The senses trip 0.02 to 0.04 V lower at 4.5 V and as much higher at 5.5 V, as their bias follows VDDH; the shifters' 50 ns level was not searched at these points. On the layout before it the detector's release came to 1.29 V at fs, -40 C, 5.5 V, 0.11 V inside its own row and 0.33 V below the lowest VDDL, and to 0.83 V at sf, 125 C, 4.5 V, 0.03 V inside its row.

On the layout of commit 067581b the four sf and fs crossings ran again at both ends of the supply range in this step (`signoff sim signoff/crossings.toml efficiency switching leakage detector brownout brownout_hold --corner X --at vdd=V --at vddl=L`, eight runs). Every row is met except leakage at sf, 125 C, 11.5 nA at 4.5 V and 13.9 nA at 5.5 V. The efficiency lies between 92.25 and 93.68%, the dead times between 7.08 ns (sf, -40 C, 5.5 V) and 18.31 ns (sf, 125 C, 4.5 V), the largest wrong drive of the brown-out bench is 38 mV (fs, -40 C, 5.5 V), the idle release between 0.83 V (sf, 125 C, 4.5 V) and 1.29 V (fs, -40 C, 5.5 V), and the active current between 4.8 and 12.1 uA.

The leakage stretch row misses at one crossing, sf, 125 C: 12.4 nA at 5.0 V (90.2 nA with the 0.5 um low-side switch, and 121.8 nA on the layout of rows of 12 gates). In the kit's models sf makes the 5 V NMOS fast and shifts its threshold further than ff does, so the off low-side switch leaks about one and a half times as much as at ff_hot. No locked corner covers this. Only a 2 um switch would meet it (Leakage).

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
