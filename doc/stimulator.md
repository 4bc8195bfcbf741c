# Stimulator

## Design

sustim_stimulator is the release 1 top. It contains one channel (two legs, E0 and E1, and the VDDL detector with its brown-out senses) and the residual-voltage comparator, whose inputs are joined to E0 and E1. The detector's HOLD output drives the hold NMOS of all six level shifters, the four of the legs and the two of the comparator, so with VDDL absent every switch is off and the comparator is disabled and in reset. The controller (stim_ctrl, below) is not part of the cell in release 1. It runs in the benches as a Verilog model through d_cosim and drives the six VDDL inputs.

| port | domain | function |
|---|---|---|
| EN0, POL0, EN1, POL1 | VDDL | leg inputs, see the leg table in doc/channel.md |
| CMP_EN, CMP_STROBE | VDDL | comparator enable and latch strobe |
| CMP_OUT | VDDL | 1 when E0 was above E1 at the strobe |
| E0, E1 | VDDH | electrodes |
| VDDH, VDDL, VSS | | supplies |

The channel has HOLD as a port for this. The schematic (cells/sustim_stimulator.spice) is the two instances XCHANNEL and XCOMPARATOR, so inner nets are probed as v(xdut.xchannel.x0.gp) or v(xdut.xcomparator.en5).

## Layout

The comparator sits below the channel, 6.1 um under the channel's VSS bar, with its input risers centred between the two electrode straps, which are now at the channel's two ends (Leg and channel note, Layout). The nearest comparator transistor lies 48.5 um from the nearest bridge switch, and the nearest 1.8 V transistor of the stimulator 42.6 um, against the 20 um that the architecture asks for. rules/spacing.py measures both on the GDS (rules spacing.1 and spacing.2) and `make check-guard` runs it. The layout script reads every port from the saved .mag files of the channel and the comparator, so a change in either cell is followed.

The connections between the two cells are drawn in the stimulator's own cell:
- E0 and E1 drop on metal4 from the middle of their straps, jog on metal3 4.5 um below the VSS bar and meet the comparator's INP and INN risers;
- VDDH runs on a 1 um metal4 column from the channel's VDDH bar, whose upper layer is metal4, down past the channel's left leg to the left end of the comparator's VDDH rail, and VSS on a second column from the VSS bar across the comparator to the right end of its VSS rail. Neither cell has any other metal4 there;
- HOLD and VDDL leave the channel on metal4 pads under its VSS bar. Each drops to a metal3 jog of its own above the input jogs (3.1 and 2.2 um under the bar), runs left to a metal4 riser left of the comparator, and goes down to the comparator's HOLD pin and VDDL rail.

The stimulator measures 36709 um2 (signoff run of commit 067581b, SIGNOFF PASS), against 69487 um2 before the compact floorplan (the eight-core .ci/run under Timing, on the layout of commit 4c6f2c2). drc, lvs and pex pass, and the extracted netlist has 235 transistors (155 of the channel and 80 of the comparator), counted in the netlists of the same run. It had 223 (143 and 80) before this step: the low-side switch is now eight gates, and GN's pull-up and the detector's HOLD pull-up and timer capacitor two gates each (Leg and channel note). It had 195 (115 and 80) before the brown-out senses, and 285 (187 and 98) before every group of parallel fingers was drawn as the fewest gates that the latch-up rules and matching allow (Comparator note, Layout).

## Idle current

In the idle state both legs are low (EN = 1, POL = 0, both electrodes held at VSS by their NMOS switches), the comparator is disabled and the strobe is low. benches/idle.sp takes the operating point and prints idle_ua, the current from VDDH, VDDL and the two high inputs together. The high inputs are counted because a VDDL driver supplies them.

| corner | idle_ua | of which VDDH | row idle |
|---|---|---|---|
| tt | 0.0022 (0.0020) | 0.0021 | at most 1 uA, met |
| ss_cold | 0.0006 (0.0005) | 0.0005 | met |
| ff_hot | 0.129 (0.119) | 0.126 | met |

The figures are from `signoff sim signoff/sustim.toml idle ...` on the extracted stimulator of commit 4c6f2c2 (idle_ua and vddh_ua of each corner's run.log), with the figures before the brown-out senses in brackets, from the last step's eight-core .ci/run. In idle the senses' bias is off, so the detector adds only leakage, 10 nA at ff_hot. The ff_hot figure is below the 0.2 uA that the idle table of the architecture expected, and VDDH carries almost all of it. Over the crossings (`signoff sim signoff/crossings.toml ... idle stimulator_powerup --corner X`, run in this step on this layout) the highest is 0.162 uA at sf, 125 C (0.146 uA before the senses, 0.171 uA on the layout of 285 transistors). tests/test_idle.sh checks the bench on a stand-in with a known resistor on each supply and input (14 cases, including each supply just inside and just past 1 uA, a flipped VDDL term and a bench that leaves the inputs out).

On the compact layout of commit 067581b the signoff run of this step gives 0.0022, 0.0006 and 0.128 uA at tt, ss_cold and ff_hot, and the crossings at most 0.162 uA (sf, 125 C), where the off low-side switches' leakage is the largest part (Leg and channel note, Crossings).

## Power-up

benches/stimulator_powerup.sp is the channel's power-up bench on the whole stimulator: VDDH ramps from 0 in 10 us with VDDL and every input at 0, and a load 1 tissue model sits across E0 and E1 (design review S3). The own rows stimulator_powerup_charge and stimulator_powerup_supply hold it to the channel's limits of 1 nC and 10 uA.

| corner | electrode_nc | supply_ua | largest switch gate drive |
|---|---|---|---|
| tt | 4.5e-5 | 0.0059 | 1.6 uV |
| ss_cold | 4.4e-5 | 0.0015 | 34.3 uV |
| ff_hot | 4.0e-5 | 0.084 | 2.9 uV |

The figures are from the same runs on the extracted stimulator of commit 4c6f2c2. With the brown-out senses and the detector's first HOLD pull-up of 1 um, the load charge at ss_cold grew from 4.4e-5 nC to 0.0091 nC (0.0027 nC at fs, -40 C), still a hundredth of the row. A probe of that run put nearly all of it in the first 10 us, with a peak of 165 uA through Rs at 4.0 us. At that moment VDDH was about 1.8 V, HOLD only 0.85 V and PRESENT 0.73 V, and both legs' high-side gates fell to about 0 V for some 100 ns, so both PMOS switches conducted weakly and the two electrodes rose together to 1.8 V with a small difference between them. The schematic did not show it (5e-5 nC), so the HOLD trunks' wiring, which now also reaches the third NOR inputs, slowed HOLD. A 4 um pull-up brought the charge back to 4.4e-5 nC at ss_cold and 7.2e-5 nC at fs, -40 C. Over the crossings, in the same runs, the highest supply current is 0.137 uA at sf, 125 C and the largest load charge 7.2e-5 nC at fs, -40 C.

On the compact layout of commit 067581b the signoff run of this step gives a load charge of 5.0e-5, 5.4e-5 and 4.4e-5 nC and a supply current of 0.0060, 0.0015 and 0.085 uA at tt, ss_cold and ff_hot (the rows' figures), and the crossings at most 5.6e-5 nC and 0.137 uA.

The opposite order was probed once, on the layout before the brown-out senses: VDDL at the corner's level first, then the same VDDH ramp, with both EN inputs at 0 (electrodes floating) or at VDDL (both legs low). At tt, ss_cold and ff_hot the load took at most 4.4e-5 nC and VDDH drew at most 0.137 uA at the end of the run. The probe was a copy of the bench run with signoff sim on the extracted stimulator, and it is not kept. With the senses, the detector bench's start-up run covers the same order on the detector alone (own row detector_start).

tests/test_powerup.sh runs the bench on the channel's power-up stand-in inside a stimulator stand-in whose comparator inputs would load E0 if they were driven, with cases past each limit, a comparator enabled by mistake, a missing channel and a garbled deck.

## Controller

stim_ctrl runs the stimulation cycle of one channel and the calibration of N2, the number of phase-2 PWM periods. It is a synchronous state machine on a 1 MHz clock, so one tick is 1 us and a PWM period is 5 ticks. Every output is a flip-flop loaded from the next state, because the outputs drive the bridge's decode and a decode glitch could turn a switch on. In release 1 it exists only as Verilog (rtl/stim_ctrl.v), compiled by Verilator through ngspice's vlnggen and run in the benches through d_cosim.

### Ports

| port | width | direction | function |
|---|---|---|---|
| CLK | 1 | in | 1 MHz clock, rising edge active |
| RESET | 1 | in | active high, asserts asynchronously |
| DUTY1 | 3 | in | phase-1 on time in ticks |
| DUTY2 | 3 | in | phase-2 on time in ticks, 1 for row vrest |
| REST | 16 | in | rest length in ticks |
| CMP_OUT | 1 | in | comparator result, 1 when E0 is above E1 |
| EN0, POL0 | 1 each | out | leg 0 (E0), as in the Leg table of sustim architecture |
| EN1, POL1 | 1 each | out | leg 1 (E1) |
| CMP_EN | 1 | out | comparator enable |
| CMP_STROBE | 1 | out | comparator latch strobe |
| N2 | 6 | out | phase-2 period count, for observation |

### Registers

| register | width | reset | loaded |
|---|---|---|---|
| DUTY1 | 3 | 1 | at the edge that starts phase 1, clamped to 1 to 4 |
| DUTY2 | 3 | 1 | at the edge that starts phase 1, clamped to 1 to 4 |
| REST | 16 | 0 | at the edge that starts phase 1 |
| N2 | 6 | 32 | at the edge that ends the update tick, and set to 32 when DUTY1 changes |
| step | 5 | 16 | halved at the edge that ends the update tick, down to 1, and set to 16 when DUTY1 changes |

A DUTY value of 0 is taken as 1 and values of 5 to 7 as 4.

Row vrest is met only with DUTY2 = 1 (phase-2 duty 0.2). With DUTY2 of 2 to 4 the N2 search dithers by one phase-2 period of that duty, and the loop fails row vrest at loads 1 and 2.

### Cycle

| step | ticks | EN0 POL0 | EN1 POL1 | CMP_EN CMP_STROBE |
|---|---|---|---|---|
| phase 1 | 200 (40 periods) | 1 1 for the first DUTY1 ticks of each period, then 1 0 | 1 0 | 0 0 |
| gap | 5 | 1 0 | 1 0 | 0 0 |
| phase 2 | 5 x N2 | 1 0 | 1 1 for the first DUTY2 ticks of each period, then 1 0 | 0 0 |
| measure | 3 | 0 0 | 1 0 | 1 0 |
| update | 1 | 0 0 | 1 0 | 1 1 |
| rest | REST, none when 0 | 1 0 | 1 0 | 0 0 |

The next cycle starts with phase 1. Phase 2 runs for the N2 held when it starts, and N2 changes only at the end of the update tick or at the start of a cycle, so it is constant through phase 2.

CMP_OUT is sampled at the edge that ends the update tick, 1 us after the strobe rose. When it is 1, N2 becomes min(N2 + step, 63), otherwise max(N2 - step, 1), and then step becomes max(step / 2, 1). A comparator that always answers 1 gives 48, 56, 60, 62, 63, 63 and one that always answers 0 gives 16, 8, 4, 2, 1, 1.

### Reset and duty change

RESET puts both legs low (EN = 1, POL = 0), clears CMP_EN and CMP_STROBE, and sets N2 to 32 and step to 16, without waiting for the clock. The first rising edge after RESET falls starts phase 1 of a new cycle and loads the registers.

When the clamped DUTY1 loaded at the start of a cycle differs from the previous cycle's, N2 is set to 32 and step to 16 for that cycle, so the search starts again. A change between 5 and 7, which all clamp to 4, is no change. DUTY2 and REST never restart the search.

### Instantiation in benches

A deck includes the wrapper and defines the d_cosim model itself:

```
.param vddl=1.8
.include $ROOT/rtl/stim_ctrl.spice
.model stim_ctrl_model d_cosim simulation="$ROOT/build/model/stim_ctrl.so"
XCONTROLLER EN0 POL0 EN1 POL1 CMP_EN CMP_STROBE CMP_OUT N2 stim_ctrl duty1=1 duty2=1 rest=20
```

signoff replaces $ROOT with the project root, and our tests do the same with sed. make builds build/model/stim_ctrl.so from rtl/stim_ctrl.v (make model builds it alone).

| wrapper node | kind | function |
|---|---|---|
| EN0, POL0, EN1, POL1, CMP_EN, CMP_STROBE | analog out | 0 or vddl through dac_bridge, with edges of edge |
| CMP_OUT | analog in | read against vddl / 2 through adc_bridge |
| N2 | analog out | the count in volts (32 V for N2 = 32) |

| parameter | default | function |
|---|---|---|
| duty1 | 1 | DUTY1, 1 to 4 ticks |
| duty2 | 1 | DUTY2, 1 to 4 ticks, 1 for row vrest |
| rest | 20 | REST in ticks, 0 to 65535 |
| start | 0.5u | time at which RESET falls |
| edge | 1n | rise and fall time of the output bridges, and of RESET |

Inside the wrapper the clock is a d_osc event source with rising edges at every whole microsecond, so it adds no analog time points. With the default start the first cycle begins at the edge at 1 us. The register inputs are DC sources through one adc_bridge.

Note the following when changing the wrapper or the module:
- d_cosim evaluates the model only after an input event, so RESET rises at time edge and the outputs reach their idle values within a few nanoseconds. Before that every output is 0, both legs float.
- Verilator lists the ports that fit in 8 bits before the 16-bit REST, so the wrapper's input vector is CLK, RESET, DUTY1, DUTY2, CMP_OUT, REST, which is not the module's port order. Each vector is MSB first. The comparison with Icarus (below) fails when this order is wrong.
- Internal node names must differ from the port names by more than case.

### Tests

bash tests/test_stim_ctrl.sh runs the Icarus testbench (rtl/stim_ctrl_tb.v), which judges each cycle from the output waveforms sampled once per tick: the length of every step, the pulse count, period and width of both phases, and N2 after each update. It has 26 cases, covering the cycle timing with rests of 0, 1, 20 and 1000 ticks, DUTY1 from 1 to 4, DUTY2 at 4, the clamps of both duties, comparators that always answer 1, always 0 and alternate, both limits held for four cycles, a reset in phase 2, the first edge after reset, a change of DUTY1 (and a rewrite and a DUTY2 change that must not restart), and outputs that move only at rising edges. Twelve copies of the RTL with one planted mistake each must fail in the testbench, and all do.

The same script then runs the model in ngspice against a scripted comparator (tests/cases/stim_ctrl_cosim.sp) and measures every cycle's N2 and step lengths with meas on the bridged outputs. The testbench prints the same lines in script mode (+script=1,0,... +cycles=N +duty1=D +duty2=D +rest=R), and every number must agree within 0.01 tick.

| run | answers | duty1, duty2, rest | N2 after each update (both) | result |
|---|---|---|---|---|
| upper limit | 1,1,1,1,1,1,0,0,1,0,1,0 | 1, 1, 20 | 48 56 60 62 63 63 62 61 62 61 62 61 | agree |
| lower limit | 0,0,0,0,0,0,1,1,0,1,1,0 | 3, 2, 37 | 16 8 4 2 1 1 2 3 2 3 4 3 | agree |
| no rest | 1,0,1,0 | 4, 4, 0 | 48 40 44 42 | agree |

Planted copies of the Icarus lines (one tick of phase 2, one tick of rest, one count of N2, a missing cycle), a missing model library, a garbled or short script, a truncated deck, and wrappers with DUTY1's bits reversed or with the inputs in the module's order all fail as they must. The suite gives 51 passed, 0 failed in 23 s, of which the three ngspice runs take 1.5, 1.2 and 0.5 s.

bash tests/test_loop.sh closes the loop through the wrapper and an ideal stimulator (tests/cases/stimulator_ideal.spice, 50 Ohm switches and a comparator latched on the strobe) at load 1, VDDH 5 V, VDDL 1.8 V, duty 1 and 2 of one tick, a 20 tick rest and a 100 ns time step, 12 cycles from reset (tests/cases/loop_standin.sp). tests/loop_hand.py computes the same circuit with exact exponentials per tick, leaving out Cel. V_rest is Vcdl 100 ns before the strobe rises.

| case | source | N2, cycles 8 to 12 | V_rest, cycles 8 to 12, mV | n2_final | vrest_mv |
|---|---|---|---|---|---|
| sign 1 | deck | 12 13 12 13 12 | -22.764 21.082 -22.742 21.084 -22.741 | 12 | 22.764 |
| sign 1 | hand | 12 13 12 13 12 | -22.778 21.076 -22.755 21.078 -22.755 | 12 | 22.778 |
| sign -1 | deck | 63 | -897.651 in every cycle | 63 | 897.652 |
| sign -1 | hand | 63 | -897.805 in every cycle | 63 | 897.805 |

The test requires the final N2 within one count of the hand calculation and abs(V_rest) of each of cycles 8 to 12 within 1 mV. The two differ by 0.015 mV, against about 44 mV that one phase-2 pulse moves V_rest, so a factor of 2 or a sign error cannot pass. With the comparator's sign flipped, N2 must end at 1 or 63 and abs(V_rest) exceed 300 mV in each of cycles 8 to 12. Planted copies just inside and just past each of these limits, missing and garbled logs, a missing model library, a missing hand script and a truncated deck are judged as they must be. The suite gives 20 passed, 0 failed in 17 s, with 5.5 s for each deck run.

## Calibration

benches/calibration.sp closes the loop on the extracted stimulator. The controller model runs through d_cosim on its digital 1 MHz clock, phase 1 has the duty of the parameter duty (0.2 by default, 0.8 for vrest_duty_high), phase 2 is held at 0.2 (duty2=1), the only phase-2 duty at which row vrest is met, the rest is 20 ticks, and 12 cycles run from reset. The load is the architecture's load 1, 2 or 3 (parameter load) with Cel = 10 pF on each electrode.

V_rest of each cycle is Vcdl, v(TISSUE) - v(E1), read 100 ns before that cycle's strobe rises, and N2 is read 0.5 us after the strobe falls. The bench prints each cycle's V_rest and N2, then vrest_mv (the largest abs(V_rest) over cycles 8 to 12), n2_final and its own run_seconds. No vectors are written. The stop time allows N2 = 63 in every cycle, but the run halts at each strobe (`stop when` and `resume`) and ends 1.5 us after the twelfth, so it never simulates a thirteenth cycle. A cycle that ends the run without reaching its strobe, a measure that fails, a strobe shorter than 0.5 us or longer than 1.5 us, and fewer than 12 cycles each end the run with an error.

### Settings

The bench runs with a 1 us tran step, 5 ns controller edges, reltol 2e-3 and xtrtol 7. Against a 100 ns step alone, and against 100 ns, 1 ns edges and reltol 1e-3 together, every cycle kept its N2 and V_rest moved by at most 1.44 mV, against the 2.7 mV allowed (a tenth of the margin):

| run, ss_cold, load 3 | V_rest, cycles 1 and 2, mV | largest move, cycles 1 to 12 | largest move, cycles 8 to 12 | vrest_mv |
|---|---|---|---|---|
| bench settings | -316.261, -46.118 | | | 15.927 |
| tstep 100 ns | -316.284, -46.188 | 1.444 mV | 1.444 mV | 17.371 |
| tstep 100 ns, edges 1 ns, reltol 1e-3 | -316.319, -46.687 | 0.701 mV | 0.679 mV | 15.583 |
| bench settings, duty 0.8 | 315.435, -114.002 | | | 16.031 |
| the same at tstep 100 ns | 315.280, -114.199 | 0.300 mV | 0.252 mV | 16.104 |
| the same at tstep 100 ns, edges 1 ns, reltol 1e-3 | 314.959, -114.304 | 0.476 mV | 0.407 mV | 16.393 |

These are the CALIBRATION STEP CHECK of benches/long/run.sh on the layout of 195 transistors, run in this step six at a time on cores 2 to 7 beside the two-core .ci/run under Timing, and compared cycle by cycle. On the layout of 285 transistors the largest move was 0.58 mV. The 100 ns step alone now moves the duty-0.2 figure most, 1.44 mV in cycles 8 to 12, which is still inside the tenth of the margin, so the bench keeps its 1 us step. On the layout of 285 transistors, on one cycle at tt and load 1 (73 active periods) the three settings cut the Newton iterations from 55665 to 29893 and the time points from 13479 to 6302. Looser settings were tried and not kept: reltol 3e-3 (24872 iterations), chgtol 1e-13 (23605 iterations, but V_rest of cycle 1 moved by 3.2 mV), trtol 14 (no gain beside reltol 2e-3), KLU (no gain), gear integration (slower), and xmu 0.4, which removes the trapezoidal ringing of E0 after each falling edge but not the cost.

On the compact layout of 235 transistors (commit 067581b, Leg and channel note, Area) the same check ran again in this step, six at a time with nice, and every cycle again kept its N2 (16, 8, 12, 14, 15, 16 and then 15 and 16 in turn at duty 0.2; 48, 40, 44, 42, 41 and then 42 and 41 in turn at duty 0.8):

| run, ss_cold, load 3 | V_rest, cycles 1 and 2, mV | largest move, cycles 1 to 12 | largest move, cycles 8 to 12 | vrest_mv |
|---|---|---|---|---|
| bench settings | -322.875, -53.449 | | | 17.062 |
| tstep 100 ns | -322.923, -53.351 | 0.209 mV | 0.101 mV | 17.043 |
| tstep 100 ns, edges 1 ns, reltol 1e-3 | -320.956, -52.177 | 1.919 mV | 1.147 mV | 15.926 |
| bench settings, duty 0.8 | 290.968, -135.045 | | | 12.568 |
| the same at tstep 100 ns | 291.020, -135.209 | 0.400 mV | 0.400 mV | 12.448 |
| the same at tstep 100 ns, edges 1 ns, reltol 1e-3 | 292.624, -132.805 | 2.240 mV | 2.142 mV | 14.659 |

The largest move, 2.24 mV, is now the combined settings at duty 0.8, inside the 2.7 mV allowed but closer to it than on any earlier layout, so the bench keeps its settings and the margin is named here.

### Results

From the spec check of the eight-core .ci/run under Timing (With the brown-out senses), on the extracted stimulator of 223 transistors, from each item's run.log (its 12 cycle lines and its figures).

| corner | load | phase-1 duty | V_rest, cycles 8 to 12, mV | N2 in cycles 7 to 12 | n2_final | vrest_mv | run_seconds |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.2 | -36.0 8.0 -36.0 8.0 -36.0 | 12, 13 | 12 | 36.0 | 182 |
| tt | 2 | 0.2 | 52.3 5.5 -44.7 -0.2 52.3 | 11 to 13 | 12 | 52.3 | 172 |
| tt | 3 | 0.2 | -24.9 -2.2 28.1 4.6 -25.0 | 15 to 17 | 16 | 28.1 | 189 |
| ss_cold | 1 | 0.2 | -33.6 6.1 -33.6 6.1 -33.6 | 12, 13 | 12 | 33.6 | 163 |
| ss_cold | 2 | 0.2 | 46.4 4.3 -40.8 -0.8 46.4 | 11 to 13 | 12 | 46.4 | 176 |
| ss_cold | 3 | 0.2 | 15.8 -7.1 15.7 -7.1 15.8 | 15, 16 | 16 | 15.8 | 181 |
| ff_hot | 1 | 0.2 | -38.0 10.4 -38.0 10.4 -38.0 | 12, 13 | 12 | 38.0 | 181 |
| ff_hot | 2 | 0.2 | 57.4 5.7 -49.7 -0.6 57.4 | 11 to 13 | 12 | 57.4 | 179 |
| ff_hot | 3 | 0.2 | -8.8 14.9 -10.2 14.7 -10.2 | 16, 17 | 16 | 14.9 | 188 |
| tt | 3 | 0.8 | 8.5 -16.5 8.5 -16.5 8.5 | 43, 44 | 44 | 16.5 | 273 |
| ss_cold | 3 | 0.8 | -14.8 9.0 -14.8 9.0 -14.8 | 42, 43 | 42 | 14.8 | 272 |
| ff_hot | 3 | 0.8 | -6.8 19.8 -6.7 19.8 -6.7 | 44, 45 | 44 | 19.8 | 270 |

Every item of vrest and vrest_duty_high is met, at most 57.4 mV against 75 mV, in line with the 46, 48 and 37 mV of the behavioural model. Against the layout of 195 transistors before the brown-out senses, the figures moved by at most 0.6 mV at loads 1 and 2 (46.4 against 47.0 mV at ss_cold, load 2) and at load 3 and duty 0.2, and every N2 pattern stayed the same. At load 3 and duty 0.8 they moved by up to 2.9 mV (16.5 against 19.4 mV at tt), where one count of N2 moves V_rest by about 25 mV. At load 2 the loop settles into a three-count dither (11, 12, 13), because a residual within a millivolt of zero (-0.8 to -0.2 mV in cycle 11) is decided by the comparator's own offset rather than by its sign. One pulse there moves V_rest by about 50 mV, so the worst cycle lies one pulse from the balance.

A probe of the middle of the duty range on the layout of 285 transistors, `signoff sim signoff/crossings.toml calibration --corner ff_hot --at load=1,2 --at duty=0.6`, gave 31.1 mV at load 1 and 46.5 mV at load 2, with N2 ending at 26 in both.

Under the flipped-sign fault (tests/faults/calibration_sign.patch) the faults check of the same .ci/run ran the one item of the own row vrest_fault_point, tt and load 1. N2 ran 48, 56, 60, 62 and then 63 from cycle 5, vrest_mv was 883.4 mV (887.8 mV before the brown-out senses), and the run took 298 s on the check's two jobs. The check caught the fault by spec:vrest_fault_point, which is the item of vrest at tt and load 1: the spec check ran that item once for both rows (one folder tt_load_1 among the twelve of its calibration runs), and the 40 offset samples at tt likewise once for offset and offset_fault_point (120 folders).

### Tests

bash tests/test_calibration.sh runs the bench on the ideal stimulator (tests/cases/stimulator_ideal.spice) with the controller model. Its judge requires 12 cycle lines and both figures, each cycle's signed V_rest within 1 mV and its N2 equal, and n2_final and vrest_mv alike.
- Against the exact exponentials of tests/loop_hand.py at load 1, at the 100 ns step of the loop test, because the stand-in's switches change state between time points: N2 and every cycle agree, from -593.71 mV against -593.82 mV in cycle 1 to residuals of both signs (-22.79 and 21.07 mV against -22.78 and 21.08 mV) in cycles 8 to 12.
- With the stand-in comparator's sign flipped, as under the fault: N2 63 and vrest_mv 897.6 mV, over 450 mV as required.
- With a source across Cdl that sets each cycle's V_rest (tests/calibration_forced.py, which also gives each cycle's N2 from the sign): 30 mV and -30 mV in every cycle, 76 mV at cycle 11, at cycle 8 and at cycle 12, -76 mV at cycle 11 (all report 76 mV), 90 mV at cycle 7 (reported as 10 mV, since cycle 7 is not judged), and -70 and 60 mV in cycles 9 and 10 in both orders (70 mV). The source steps 40 mV away from zero 50 ns before each strobe, so a read at the strobe edge is caught.
- Copies of the bench with a read at the strobe edge, with Vcdl's sign swapped and with cycles 7 to 11 judged all fail, as do expectations moved by 1.1 mV or with a sign flipped. One moved by 0.9 mV passes.
- A missing model, a missing stand-in, a garbled deck, a controller whose strobe never rises and a run of 11 cycles all fail.

The suite gives 22 passed, 0 failed in 54 s.

## Timing

The four figures of the architecture's Time budget were taken on one machine in one session, on 2026-12-24: eight cores (AMD EPYC, one thread each). The slow machine is the one that made 0fdf24f, on which the whole .ci/run took 45.9 min. The figures on the netlist with the brown-out senses, from a later session, are in the last subsection.

### One run

One calibration run at ss_cold, load 3 (12 cycles, 682 active periods), alone on core 7 with the rest of the machine idle, one after the other (`taskset -c 7 signoff sim -j 1 signoff/crossings.toml calibration --corner ss_cold --at load=3`):

| layout | commit | transistors | run_seconds | seconds per active period | N2, cycles 1 to 12 |
|---|---|---|---|---|---|
| rows of unit fingers | 307ad04 | 285 | 192.05 | 0.282 | 16 8 12 14 15 16 15 16 15 16 15 16 |
| fewer gate stripes | 3867822 | 195 | 124.05 | 0.182 | the same |

The layout with fewer gate stripes runs the same run 35% faster, for 32% fewer transistors; the review expected about 20%. Run side by side on cores 6 and 7 just before, the two took 212.74 and 143.56 s, a ratio of 0.675 against 0.646. V_rest moved by about 1 mV between the layouts (14.865 against 15.927 mV).

The old layout's 192.05 s is this machine's speed figure. The slow machine took 412.7 s for the same run on the same layout, so this machine is 2.149 times as fast, and the whole runs below are scaled by that ratio. An earlier session on another machine of the same kind took 122.2 s for the old layout's run, so machines of one kind differ by more than 1.5 times, and a CI time means little without the speed figure of its session.

On the layout of 285 transistors, benches/long/cycles.sp timed the longest form, 12 cycles with the controller's decision held at 1 as under the flipped-sign fault: N2 takes the values 32, 48, 56, 60, 62 and then 63, which is 1191 active periods and about 6.2 ms of simulated time. At the 100 ns step and default reltol it took 24.4 to 31.0 min on one core at ss_cold and load 3 (1.23 to 1.56 s per active period) with trtol kept at 7, and 54.2 min with the trtol of 1 that ngspice sets whenever XSPICE devices are present. Every deck with the controller therefore sets `xtrtol=7`.

### Fault runs in CI

All three faults of the specification run in every .ci/run, in signoff's faults check, each with `-j 2` (its run.log.cmd), and no fault needs `--release` or `patience`. The flipped-sign fault runs only the own row vrest_fault_point, which is the item of vrest at tt and load 1: N2 reaches 63 in cycle 5, and the one run took 263 s in the eight-core run and 257 s in the two-core run. The mismatch fault runs only offset_fault_point, the row offset's 40 samples at tt. The guard-ring fault runs `make layouts` and `make check-guard`. The faults check took 280 s and 306 s. In the spec check the shared items ran once: one calibration folder tt_load_1 among twelve, and 40 offset samples at tt among 120.

### Whole CI runs

| run | commit | machine | make test | signoff run | spec check | faults check | scaled to the slow machine |
|---|---|---|---|---|---|---|---|
| .ci/run, eight cores | 3867822 | this one | 848 s (14.1 min) | 764 s | 484 s | 280 s | 1822 s (30.4 min) |
| .ci/run held to two cores (`taskset -c 0,1`) | 3867822 | this one | 1879 s (31.3 min) | 1710 s | 1404 s | 306 s | 4038 s (67.3 min) |
| .ci/run, eight cores | 0fdf24f | the slow one | 2754 s (45.9 min) | 2585 s | 2037 s | 546 s | |
| .ci/run held to two cores | e8893dd | the slow one | 4855 s (80.9 min) | 4626 s | 3799 s | 827 s | |

Both runs of this session were made on clean clones with an empty HOME (`CI=true HOME=$(mktemp -d) bash .ci/run`), and both passed, ending SIGNOFF OPEN with 833 own tests passed and the faults check catching all three faults. The eight-core run had the machine to itself. In the two-core run cores 0 and 1 were its own, while cores 2 to 7 ran the long forms of this step (niced) for its whole length, which may have slowed it through the shared cache and memory.

The eight-core run scales to 30.4 min, within the 45 min of the Time budget. The two-core run scales to 67.3 min, over the 60 minutes of CI, and signoff/pending lists it as budget:ci_two_cores. Scaled by the side-by-side pair of speed runs instead (412.7 / 212.74), it comes to 60.8 min, still over. Of the two-core run, scaled:
- the spec check, 3017 s, of which the twelve calibration runs are about 2005 s (1866 s of run_seconds on two cores, 126 to 207 s each) and the 120 offset samples about 460 s;
- the faults check, 658 s, most of it the flipped-sign run;
- the build, the own tests and check-guard, 363 s, and drc, lvs and pex, about 95 s.

The next lever is the comparator: 44 of its 80 extracted devices are unit fingers and dummies of the input pair and the two mirrors, kept for the tap ring's reach (LU.3) and for matching. At the slope of the two speed runs above (0.182 against 0.282 s per active period for 195 against 285 transistors), merging down to the review's count of 174 devices (every multi-unit device as one) would take 11 to 13% off a calibration run. Applied to the calibration and fault runs, that brings the scaled two-core run to about 62 min, so it alone does not bring it under 60 min. After that comes the calibration bench's cost per active period at the same netlist.

### With the brown-out senses

The four figures were taken again on 2026-12-24 and 25, in the session of the brown-out detector, on an eight-core machine of the same kind (AMD EPYC). The two-core run was made on commit 122cd37, whose detector had 29 devices, a bias of one 0.42/20 um PMOS and a 1 um HOLD pull-up, against 31 devices, two PMOS in series and 4 um in the netlist of commit 4c6f2c2 that the other three figures used (22515c3 differs from it in the notes only). Its spec check met every row.

| figure | run | result |
|---|---|---|
| speed, the layout of 285 transistors (307ad04), alone on core 7 | `taskset -c 7 signoff sim -j 1 signoff/crossings.toml calibration --corner ss_cold --at load=3` in a worktree of 307ad04 | 206.53 s (192.05 s in the last step's session), so this machine is 412.7 / 206.53 = 1.998 times as fast as the slow one |
| the same run on 4c6f2c2 (223 transistors) | the same command, just after, the machine otherwise idle | 164.04 s, 0.241 s per active period over the same 682 (N2 16 8 12 14 15 16 15 16 15 16 15 16), V_rest 15.8 mV against 14.9 mV |
| .ci/run, eight cores, clean clone, empty HOME | 22515c3 | make test 1011 s, signoff run 910 s (spec 596 s, faults 314 s), scaled 2020 s (33.7 min) |
| .ci/run held to two cores (`taskset -c 0,1`), clean clone, empty HOME | 122cd37 | make test 2362 s, signoff run 2174 s (spec 1774 s, faults 399 s), scaled 4720 s (78.7 min) |

In the session of the last step the layout of 195 transistors took 124.05 s against 192.05 s for the old one, a ratio of 0.646. Here the layout of 223 transistors takes 164.04 s against 206.53 s, 0.794, so the brown-out senses cost about 23% per active period for 14% more transistors. The detector's timer and senses run through every phase, and the stimulator's timesteps follow their edges as well as the bridge's.

During the two-core run, cores 2 to 7 ran the crossings, the shifter searches, the brown-out step check and the own tests of this step, niced, for most of its length. Of its scaled 78.7 min:
- the spec check, 3545 s, of which the twelve calibration runs about 2318 s (2320 s of run_seconds on two cores, 157 to 272 s each);
- the faults check, 797 s;
- the build, the own tests and check-guard, 376 s.

The two-core run stays over the 60 minutes of CI and signoff/pending lists it as budget:ci_two_cores. The eight-core run scales to 33.7 min, within the 45 min of the Time budget. The next levers are those above, the comparator's 44 unit fingers and dummies and the calibration bench's cost per active period, and now also the detector's 31 devices, of which the bias, senses and timer are active through every calibration cycle. A calibration bench that held the detector in idle would not test the stimulator as it runs, so that lever is not taken.

Both .ci/run of this session passed on clean clones with an empty HOME and ended SIGNOFF PASS, since no row but the stretch rows and budget:ci_two_cores is open, with 864 own tests passed and the faults check catching all three faults: calibration_sign by spec:vrest_fault_point (883.4 mV), input_pair_mismatch by spec:offset_fault_point (72.1 mV) and guard_ring_removed by make check-guard (one miss in the leg, two in the channel). The eight-core run had the machine to itself.
