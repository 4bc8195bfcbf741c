# Leg and channel

## Design

A leg drives one electrode through a 120 um PMOS to VDDH and a 96 um NMOS to VSS, both pfet_g5v0d10v5 and nfet_g5v0d10v5 at L = 0.5 um. The NMOS was 48 um in the first layout. It was doubled because at load 3 and phase-1 duty 0.8 the off-time current enters E1 from VSS through its NMOS, and the drop across that switch sets how far E1 goes below VSS (design review T2). The channel is two legs that share VDDH, VDDL and VSS, with the electrodes E0 and E1.

| port | domain | function |
|---|---|---|
| EN | VDDL | 0 turns both switches of the leg off, so the electrode floats |
| POL | VDDL | with EN at 1, 1 connects the electrode to VDDH and 0 to VSS |
| E | VDDH | electrode |
| VDDH, VDDL, VSS | | supplies |

The signal path of a leg is as follows:
- decode at VDDL on 1.8 V devices, all at L = 0.5 um to keep their leakage at ff, 125 C negligible;
- two cross-coupled 1.8-to-5 V level shifters, one for each switch;
- the interlock, two skewed inverters that sense the switch gates (GN and GP). A NAND lets GP fall only once GN is below the NMOS threshold, and a NOR lets GN rise only once GP is near VDDH;
- two inverters after each gate, tapered towards the switch.

The skewed inverters use long weak devices (PMOS L = 12 um, NMOS L = 14 um) that charge the NAND and NOR inputs, so they set the dead time. The NMOS is longer because the fall dead time came out shortest at ff, -40 C.

The NMOS switch's driver was scaled with the switch. Its output stage is 9 um of NMOS and 20 um of PMOS, and the inverter before it 2 um and 6 um. The pull-down is 1.8 times the first layout's rather than 2 times, which keeps the first layout's ratio of gate load to pull-down width (about 12). At 2 times GN fell faster and the shortest dead time (NMOS off to PMOS on, ff, -40 C) came out at 5.20 ns, against 5.33 ns at 1.8 times and 5.41 ns at 1.6 times (`signoff sim signoff/sustim.toml switching` on the layout before its collector rings were widened).

## Layout

The layout scripts read the device list from the schematic, so a change of size or order in cells/sustim_leg.spice is followed by the layout. The devices of each voltage are placed in two rows in the order of the file. PMOS sit above a routing channel with their gates facing down and NMOS below it with their gates facing up. Each row is in one guard ring of its own type (an n+ ring in n-well for PMOS, a p+ ring for NMOS). Every pin drops to the channel on its own metal2 column, and the nets run on metal3 tracks.

The switches are placed 20 um to the right of the logic (design review R4). Each switch sits in a double ring, its own-type tap ring inside and an opposite-type collector ring outside at the other rail. The collector rings and their metal2 straps to the rails are 2 um wide, for 2 mA of injected current at our rule of 1 mA per um (design review T2). Both switches are rows of 12 gates (10 um gates for the PMOS, 8 um for the NMOS), so both rows are about 10 um long. The NMOS had two fingers of 4 um for each 8 um unit in the first layout. One finger per unit keeps the number of devices in the extracted netlist as it was. The electrode strap between the two drain buses is on metal2 and metal3 together.

The switches carry 8 mA, so switch_array draws their source buses on metal2 over the rings (doc/library.md), and each source bus runs on to its rail on metal2 and metal3.

The straps that carry the bridge current (the electrode, the switch sources and the VDDH and VSS bars of the channel) are sized for 15 mA at our own rule of 1 mA per um of width, and their vias at 0.2 mA per cut. The 15 mA is the average over a 400 us cycle at load 3, 5.5 V and duty 0.8, from the behavioural model in doc/calc/strap_current.py (design review S4).

Leg 1 is the mirror image of leg 0, so the two switch columns meet in the middle of the channel and share the VDDH and VSS bars.

## Results

Unless noted, every figure is from `signoff run signoff/sustim.toml` on the extracted layouts, as committed with this note.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| efficiency, load 1, duty 0.2 | 95.08% | 95.27% | 94.36% | at least 80% |
| dead time, NMOS off to PMOS on | 10.0 ns | 9.2 ns | 9.5 ns | 5 to 30 ns (own row) |
| dead time, PMOS off to NMOS on | 9.8 ns | 8.8 ns | 10.9 ns | 5 to 30 ns (own row) |
| POL0 rising to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 11.4 ns | 11.8 ns | 10.6 ns | at most 50 ns (own row) |
| POL0 falling to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 9.9 ns | 11.2 ns | 8.9 ns | at most 50 ns (own row) |

The dead time is measured between the gate drive of one switch falling below 0.6 V and that of the other rising above it. 0.6 V is below the threshold of either switch at every corner, so the figure is the interval in which neither switch can conduct.

| figure | value | run |
|---|---|---|
| area of sustim_leg | 8243 um2 | signoff run (lvs) |
| area of sustim_channel | 25863 um2, against the stretch row's 5000 um2 | signoff run (lvs) |
| efficiency at ss, 125 C, 4.5 V | 93.99% | `signoff sim signoff/sustim.toml efficiency --corner ss_cold --at temp=125` |
| shortest dead time | 5.33 ns at ff, -40 C (NMOS off to PMOS on) | own row deadtime_rise_temperature in signoff run |
| longest dead time | 17.16 ns at ss, 125 C (PMOS off to NMOS on) | own row deadtime_fall_temperature |
| simulation time per PWM period, extracted channel | 0.27 to 0.28 s | the deck that signoff run wrote for efficiency at tt, run twice alone with `ngspice -b` pinned to one core |

The time per PWM period is above the 0.25 s that the calibration bench's CI budget first assumed, and close to the 0.28 to 0.29 s that the architecture's Time budget now uses. The transient takes about 250 accepted points for each PWM period with 160 devices in the extracted channel.

The longest dead time, 17.2 ns at ss, 125 C and 4.5 V, is above the 15 ns that the plan aims for at load 3 (design review R4), although inside the 5 to 30 ns of the own rows. Shortening it further would take the fast cold corner below 5 ns.

## Before and after the low-side switch was doubled

The before figures are from `signoff run signoff/sustim.toml` on a clone of commit d414e87 with the renewed lock, the after figures from the same command on this layout. The 10 ns rows rerun the efficiency decks that signoff run wrote, with the tran step cut from 100 ns to 10 ns, alone with `ngspice -b`. The times per period come from the tt deck, run twice each, back to back, pinned to one core.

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

N2 = 12 leaves +7.6 to +12.8 mV in Cdl after phase 2 at the three corners (+13 to +23 mV with the 48 um NMOS, which left -29 mV for 13). The energy integral runs until Vcdl has settled in the rest, so the remainder is dissipated in Rs and counted.

The efficiency measure was compared with a hand calculation on a stand-in channel of 50 Ohm ideal switches (tests/test_efficiency.sh): 93.28% against 93.14%. The hand calculation steps the Rs + 2 Ron and Cdl loop with exact exponentials and charges one Cel to VDDH at each pulse. The tran step of 100 ns was compared once with 10 ns on the schematic at tt: 94.112% against 94.125%, a difference of 0.013 points against a tenth of the margin, 1.4 points (`bash tests/test_efficiency.sh --step`, run outside CI).

## Level shifters

The worst case for a cross-coupled shifter is VDDH high with VDDL low and cold, which no locked corner covers (design review S2). On the schematic at ss and sf, -40 C and VDDH = 5.5 V, the shifters still flip down to VDDL = 0.9 V (80 to 240 ns there), and take 0.5 ns at 1.62 V. These runs were made with one-off probe decks that are not kept. The own rows shifter_high_vddh_low_vddl_rise and _fall hold the extracted channel at this point at every corner's process.
