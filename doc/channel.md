# Leg and channel

## Design

A leg drives one electrode through a 120 um PMOS to VDDH and a 48 um NMOS to VSS, both pfet_g5v0d10v5 and nfet_g5v0d10v5 at L = 0.5 um. The channel is two legs that share VDDH, VDDL and VSS, with the electrodes E0 and E1.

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

## Layout

The layout scripts read the device list from the schematic, so a change of size or order in cells/sustim_leg.spice is followed by the layout. The devices of each voltage are placed in two rows in the order of the file. PMOS sit above a routing channel with their gates facing down and NMOS below it with their gates facing up. Each row is in one guard ring of its own type (an n+ ring in n-well for PMOS, a p+ ring for NMOS). Every pin drops to the channel on its own metal2 column, and the nets run on metal3 tracks.

The switches are placed 20 um to the right of the logic (design review R4). Each switch sits in a double ring, its own-type tap ring inside and an opposite-type collector ring outside at the other rail. Each NMOS unit of 8 um is drawn as two fingers of 4 um, so both switches are about 10 um wide. The electrode strap between the two drain buses is on metal2 and metal3 together.

The straps that carry the bridge current (the electrode, the switch sources and the VDDH and VSS bars of the channel) are sized for 15 mA at our own rule of 1 mA per um of width, and their vias at 0.2 mA per cut. The 15 mA is the average over a 400 us cycle at load 3, 5.5 V and duty 0.8, from the behavioural model in doc/calc/strap_current.py (design review S4).

Leg 1 is the mirror image of leg 0, so the two switch columns meet in the middle of the channel and share the VDDH and VSS bars.

## Results

Unless noted, every figure is from `signoff run signoff/sustim.toml` on the extracted layouts, as committed with this note.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| efficiency, load 1, duty 0.2 | 94.02% | 95.27% | 93.60% | at least 80% |
| dead time, NMOS off to PMOS on | 10.2 ns | 9.2 ns | 9.8 ns | 5 to 30 ns (own row) |
| dead time, PMOS off to NMOS on | 9.8 ns | 8.8 ns | 10.9 ns | 5 to 30 ns (own row) |
| POL0 rising to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 11.3 ns | 12.0 ns | 10.6 ns | at most 50 ns (own row) |
| POL0 falling to E0, -40 C, VDDH 5.5 V, VDDL 1.62 V | 10.1 ns | 11.3 ns | 9.1 ns | at most 50 ns (own row) |

The dead time is measured between the gate drive of one switch falling below 0.6 V and that of the other rising above it. 0.6 V is below the threshold of either switch at every corner, so the figure is the interval in which neither switch can conduct.

| figure | value | run |
|---|---|---|
| area of sustim_leg | 7896 um2 | signoff run (lvs) |
| area of sustim_channel | 24946 um2, against the stretch row's 5000 um2 | signoff run (lvs) |
| efficiency at ss, 125 C, 4.5 V | 92.76% | `signoff sim signoff/sustim.toml efficiency --corner ss_cold --at temp=125` |
| shortest dead time | 5.6 ns at ff, -40 C | own row deadtime_fall_temperature in signoff run |
| longest dead time | 17.1 ns at ss, 125 C | the same row |
| simulation time per PWM period, extracted channel | 0.28 s | the deck that `signoff sim signoff/sustim.toml efficiency --corner tt` wrote, run alone with `ngspice -b` pinned to one core: 14.4 s of transient analysis for 52 PWM periods and the rest |

The time per PWM period is above the 0.25 s that the calibration bench's CI budget assumed (architecture, Time budget). Inside signoff run, with the three corners and the other benches sharing the cores, the bench printed 0.29 to 0.36 s (wall clock, models loaded). The transient takes about 250 accepted points for each PWM period with 152 devices in the extracted channel. On an earlier layout of the same circuit, ngspice's gear integration, a looser trtol and a tighter abstol did not shorten the run by more than 7%.

The longest dead time, 17.1 ns at ss, 125 C and 4.5 V, is above the 15 ns that the plan aims for at load 3 (design review R4), although inside the 5 to 30 ns of the own rows. Shortening it further would take the fast cold corner below 5 ns.

## Benches

| bench | prints | short form |
|---|---|---|
| efficiency | efficiency_pct, vcdl_after_phase2_mv, run_seconds, seconds_per_period | one cycle at load 1: 40 periods, a 5 us gap, N2 = 12 periods, then rest until abs(Vcdl) is below 1 mV |
| switching | deadtime_rise_ns, deadtime_fall_ns, delay_rise_ns, delay_fall_ns | one PWM period of E0 at load 1 |

N2 = 12 leaves +13 to +23 mV in Cdl after phase 2 at the three corners, against -29 mV for 13. The energy integral runs until Vcdl has settled in the rest, so the remainder is dissipated in Rs and counted.

The efficiency measure was compared with a hand calculation on a stand-in channel of 50 Ohm ideal switches (tests/test_efficiency.sh): 93.28% against 93.14%. The hand calculation steps the Rs + 2 Ron and Cdl loop with exact exponentials and charges one Cel to VDDH at each pulse. The tran step of 100 ns was compared once with 10 ns on the schematic at tt: 94.112% against 94.125%, a difference of 0.013 points against a tenth of the margin, 1.4 points (`bash tests/test_efficiency.sh --step`, run outside CI).

## Level shifters

The worst case for a cross-coupled shifter is VDDH high with VDDL low and cold, which no locked corner covers (design review S2). On the schematic at ss and sf, -40 C and VDDH = 5.5 V, the shifters still flip down to VDDL = 0.9 V (80 to 240 ns there), and take 0.5 ns at 1.62 V. These runs were made with one-off probe decks that are not kept. The own rows shifter_high_vddh_low_vddl_rise and _fall hold the extracted channel at this point at every corner's process.
