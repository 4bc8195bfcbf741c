# Comparator

## Design

sustim_comparator gives the sign of V_rest at the end of a stimulation cycle. It compares E0 (INP) with E1 (INN) while E1 is held at VSS and E0 is released, so both inputs sit within a few hundred millivolts of VSS. It is a preamplifier followed by a clocked latch, on 5 V devices apart from its 1.8 V input inverters and output buffer.

| port | domain | function |
|---|---|---|
| INP, INN | VDDH | inputs, joined to E0 and E1 in the stimulator |
| CMP_EN | VDDL | 1 turns the bias and the preamplifier on |
| CMP_STROBE | VDDL | rising edge fires the latch, 0 holds it in reset |
| CMP_OUT | VDDL | 1 when INP was above INN at the strobe, 0 in reset |
| HOLD | VDDH | from the VDDL detector, holds the comparator disabled and in reset |
| VDDH, VDDL, VSS | | supplies |

In the measure step CMP_EN rises, CMP_STROBE rises 3 us later and stays high through the update tick, and CMP_OUT is read at the end of that tick. The latch decides within a few nanoseconds of the strobe and holds its result with no static current until CMP_STROBE falls.

The signal path is as follows:
- two 1.8-to-5 V level shifters, the same cross-coupled circuit as the legs', for CMP_EN and CMP_STROBE, each with a 0.42 um NMOS that pulls its output low while HOLD is high (design review S3);
- a bias chain that runs only while enabled. A long PMOS (0.42/20 um) with its gate on the inverted enable feeds a diode NMOS (2/4 um), which is mirrored into the diode of the PMOS tail mirror. While disabled one NMOS grounds the NMOS mirror's gate and one PMOS lifts the tail mirror's gate to VDDH;
- the preamplifier, a PMOS pair with an NMOS mirror load and a PMOS tail mirror of 1:2, so the tail carries twice the bias current, 8.5 uA of the 17.0 uA that the comparator draws at tt while enabled. Its output OUT1 and the mirror's diode node DIODE sit at the same voltage when the inputs are equal;
- a StrongARM latch on PMOS inputs, driven by OUT1 and DIODE, with its tail clocked by the strobe and NMOS resets on its four inner nodes;
- a 5 V inverter on VDDL, whose PMOS sits in an n-well of its own on VDDL, followed by a 1.8 V inverter. An equal inverter loads the latch's other output.

| part | devices | W/L, um | notes |
|---|---|---|---|
| input pair | XMINA, XMINB | 12 fingers of 16.665/2 each | 400 um2 per side, common centroid, n-well at VDDH |
| mirror load | XMLOADA, XMLOADB | 4 fingers of 2.5/10 each | 100 um2 per side, gm about a quarter of the pair's; unit fingers, see Layout |
| tail mirror | XMTAILREF, XMTAIL | 2 and 4 fingers of 4/4 | 1:2, one pair of fingers for each step of the ratio |
| latch inputs | XMLINP, XMLINN | 2/1 | |
| latch tail | XMLTAIL | 0.42/2 | slow on purpose, see below |

The input pair's n-well is tied to VDDH, not to the tail. The body effect then keeps the pair in saturation with its gates at VSS. The preamplifier's gain is 100 at tt (table below), so the latch's own offset and kickback are divided by about 100 when referred to the inputs.

The latch is small and slow on purpose. OUT1 is a high-impedance node, and the rising latch tail kicks it through the latch's input devices while DIODE, which is held by a diode, barely moves. With 10/2 um latch inputs and a 4/0.5 um tail the trip point moved by -6.4 mV. With that fast a tail the decision also depended on the simulator's step, and at +5 mV a 0.2 ns step and a 2 ns step gave opposite answers. With 2/1 um inputs and a 0.42/2 um tail the trip point came out within 1.1 mV of zero at the three corners, and the same at steps of 0.5, 2 and 10 ns. These were design probes on the schematic with plain ngspice, ideal inputs and the first tail mirror of 1:1, and are not kept.

Each input device is 12 fingers, and the schematic writes it with m=12. The kit scales a device's mismatch with its mult parameter and not with m, so a run of the schematic draws one mismatch for all 12 fingers, about 3.5 times too much. The extracted netlist has one device for each finger, so the offset figures below come from the extracted netlist only.

## Offset

benches/offset.sp measures the threshold in the circuit. E0 is driven through the load 2 network (10 kOhm and 10 nF, with 10 pF of Cel) and E1 through 50 Ohm with its Cel, so kickback into the electrodes is part of the figure (design review R3). The trial difference is the Cdl voltage, held by an .ic during the operating point only. Each trial runs the measure step, and a binary search over plus and minus 1 V in 12 steps brackets the threshold to 0.49 mV. A search that never turns prints its limit, +1000 or -1000 mV (design review R7).

| corner | mean | 3 sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| tt | +1.57 | 3.00 | -1.43 | +4.58 |
| ss_cold | +1.14 | 3.07 | -1.94 | +4.21 |
| ff_hot | +2.22 | 2.89 | -0.67 | +5.11 |

These are the 40 fixed-seed samples of each corner in the spec check of the eight-core .ci/run in the Stimulator note (Timing), on the extracted layout with 12 input fingers a side, in mV. With 16 fingers a side they were -1.53 to +4.51, -2.18 to +4.21 and -0.95 to +5.00 mV. The own row offset_fault_point is the tt item of this row, run once for both. The limit is plus and minus 10 mV on mean minus and plus 3 sigma. The budget of the architecture's Comparator section was 3.4 mV at 3 sigma.

The long form ran 300 samples at each corner with the same bench on the same layout (`signoff sim signoff/crossings.toml offset --corner X --samples 300`, in make characterise, run in this step on the layout with 12 input fingers a side). Its 3 sigma is within 2.3% of the 40-sample figures, well inside the 11% standard error of a sigma from 40 samples, and its mean within 0.13 mV, inside the 0.16 mV standard error of a mean from 40 samples.

| corner | mean, 300 samples | 3 sigma, 300 samples | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| tt | +1.44 | 3.02 | -1.58 | +4.46 |
| ss_cold | +1.03 | 3.00 | -1.98 | +4.03 |
| ff_hot | +2.10 | 2.94 | -0.84 | +5.04 |

At the crossings, 40 samples each (`--samples 40`, also in make characterise, run in this step on the layout with 12 input fingers a side), the row was met everywhere. Its lowest end was -1.60 mV at sf, -40 C and its highest +4.83 mV at fs, 125 C, with 3 sigma from 2.91 to 3.00 mV. The runs with the passives at the opposite extreme gave the locked corners' figures exactly, because the extraction holds no resistance and the comparator has no resistor. With 16 fingers a side the ends were -2.21 and +4.83 mV.

| crossing | mean - 3 sigma | mean + 3 sigma |
|---|---|---|
| ss, 125 C, 4.5 V | -1.56 | +4.41 |
| ff, 125 C, 4.5 V | -1.28 | +4.63 |
| sf, -40 C | -1.60 | +4.29 |
| sf, 125 C | -1.21 | +4.68 |
| fs, -40 C | -1.34 | +4.49 |
| fs, 125 C | -1.17 | +4.83 |

The bench runs at a 10 ns tran step. At tt without mismatch it gave +1.221 mV at 10 ns and +1.709 mV at 1 ns, one search step apart, in 3.4 s against 24 s (`signoff sim signoff/crossings.toml offset --corner tt --samples 0`, with and without `--at tstep=1n`, run in this step six at a time on cores 2 to 7). With 16 fingers a side both steps gave +1.709 mV.

The search assumes that the decision changes once, and at the 10 ns step that does not hold at tt and ss_cold. The fine sweep of benches/long/comparator.sp repeats the offset bench's search on its load 2, sequence and step, and then tries 51 differences 0.02 mV apart, from 0.5 mV below the search's figure to 0.5 mV above it. It counts the changes of decision (`signoff sim signoff/crossings.toml comparator --corner X` for 10 ns and the same with `--at tstep=1n` for 1 ns, both in make characterise). Its search gave the offset bench's own figure at tt at both steps, the only corner at which the offset bench was run without mismatch in this step. The table is from those runs on the layout with 12 input fingers a side; "where" was read from the 51 levels at the end of each run.log.

| corner | figure, 10 ns | changes, 10 ns | where, 10 ns | figure, 1 ns | changes, 1 ns | where, 1 ns |
|---|---|---|---|---|---|---|
| tt | +1.221 | 3 | 1.241 to 1.261, 0 from 1.481 to 1.621 | +1.709 | 1 | 1.489 to 1.509 |
| ss_cold | +1.221 | 3 | 1.001 to 1.021, 0 at 1.141 | +1.221 | 1 | 1.061 to 1.081 |
| ff_hot | +2.197 | 1 | 2.097 to 2.117 | +2.197 | 1 | 2.197 to 2.217 |

These are in mV, without mismatch. "Where" gives the two points between which the decision turned from 0 to 1, and the point that said 0 among points that said 1.

We list this as a miss of the offset bench at its 10 ns step. At tt the decision turns at about 1.25 mV, turns back to 0 from 1.48 to 1.62 mV and turns to 1 again, while at 1 ns it turns once at about 1.50 mV, so the 10 ns figure is one search step (0.49 mV) below the 1 ns figure. At ss_cold the band is one point at 1.141 mV, and the figure is the same at both steps. At the crossings the 10 ns sweep counted 3 changes at ss, 125 C (0 from 1.449 to 1.509 mV), 7 at fs, -40 C (bands of 0 and 1 from 1.26 to 1.64 mV) and 5 at fs, 125 C (from 1.55 to 1.85 mV), and 1 at the other three. With 16 fingers a side it counted 3 at ss_cold only. A count of 1 does not rule out a band narrower than the sweep's step. The bands lie within 0.4 mV of the change, so the search's error stays within about one search step, small against the 4.9 mV or more that the row's figures leave to its limit, and the latch and the offset bench are left as they are (design review U3).

The fine sweep took 20 to 24 s at 10 ns and 181 to 191 s at 1 ns in these runs, with six runs sharing cores 2 to 7. tests/test_comparator_long.sh runs it on a stand-in that decides once, which must give 1, and on one with a band of 0 above its threshold, which must give 3.

The mean is +1.0 to +2.0 mV, while the same bench on the schematic without mismatch gave -0.73 mV at each corner in the design probes. The difference comes with the extracted wiring, and it has not been traced to one capacitance.

Each run of the bench is one mismatch sample and takes about 4 s in signoff run, with the corners' runs sharing this machine's eight cores. The row's 120 runs and the same again under the planted fault took signoff run from 45 s to about 240 s (make test in the working tree with the first tail mirror of 1:1). Since then the fault runs only the 40 samples at tt of the own row offset_fault_point.

## Faults

The planted fault input_pair_mismatch makes XMINB's fingers a quarter as wide as XMINA's (4.165 um against 16.665 um), in the schematic and in the layout script. A finger four times as tall as the pair's, 66.7 um, would be too tall for its tap ring to reach (LU.3), so the fault narrows the INN side rather than widening the INP side. signoff's faults check runs it against the own row offset_fault_point, the row offset's figure and limit at tt with its 40 samples, and catches it there: mean minus and plus 3 sigma were +64.1 and +72.1 mV (faults check of the eight-core .ci/run in the Stimulator note, Timing). The 80 samples of ss_cold and ff_hot are no longer run under the fault (design review V2).

## Layout

The cell is 228 um by 54 um, 12228 um2 (12691 um2 with 16 input fingers a side). The logic is drawn by sustim::device_rows, 1.8 V devices at the left and 5 V devices to their right. The 5 V-to-1.8 V inverters' PMOS open the 5 V row in a ring of their own on VDDL, so the VDDL rail runs on over them and the VDDH rail starts after them.

The analog part sits to the right of the logic, 4 um past its rings:
- the input pair is one cc_pair row, A B B A over pairs of fingers with a dummy at each end, beside the tail mirror in one n tap ring;
- the load mirror is one mirror row below the channel, in a p tap ring;
- each of the two rings has a collector ring of the opposite type outside it (p+ at VSS above, n-well at VDDH below), because rules/guard_ring.py asks for one around any 5 V device wider than 20 um, and the pair, the tail mirror and the load are 433, 32 and 25 um wide with their dummies;
- OUT1, DIODE and BIASP leave the channel on metal2 jogs and rise on metal3 to their buses.

Each group of parallel fingers is drawn as few gates as the latch-up rules and matching allow (design review V3). The input fingers are as tall as the n tap ring's reach allows with a multiple of 4 a side: 8 fingers of 25 um broke LU.3, so each side is 12 of 16.665 um, 199.98 um against 200 um. The tail mirror keeps one pair of 4 um fingers for each step of its 1:2 ratio, so both branches stay unit devices on one centre line. The load mirror keeps four 2.5 um fingers a side, because the mirror primitive centres a branch only on two pairs of fingers (A B B A) and one pair a side would put the two branches side by side. The shifters' input NMOS are single 10 um gates. The extracted comparator has 80 devices, against 98 before (the extracted netlists of the eight-core .ci/run in the Stimulator note, Timing).

INP and INN are labelled on metal3 at the top edge, the logic ports on metal3 at the left edge and the rails on metal2. The cell meets DRC, LVS (45 devices, 9 ports) and extraction in signoff run.

## Current

| corner | enabled, before the strobe (uA) | preamplifier gain | disabled (nA) | decision changes over plus and minus 1 V |
|---|---|---|---|---|
| tt | 17.0 | 99.7 | 0.38 | 1 |
| ss_cold | 15.4 | 104.3 | 0.26 | 1 |
| ff_hot | 19.4 | 91.4 | 15.1 | 1 |
| ss, 125 C, 4.5 V | 9.9 | 95.3 | 2.8 | 1 |
| ff, 125 C, 4.5 V | 12.4 | 92.0 | 10.7 | 1 |
| sf, -40 C | 20.9 | 108.3 | 0.30 | 1 |
| sf, 125 C | 13.5 | 97.6 | 26.2 | 1 |
| fs, -40 C | 23.6 | 101.3 | 0.30 | 1 |
| fs, 125 C | 14.6 | 88.4 | 1.8 | 1 |

These come from benches/long/comparator.sp on the extracted layout with ideal inputs, `signoff sim signoff/crossings.toml comparator --corner X`, which make characterise runs, here on the layout with 12 input fingers a side and single-gate shifter inputs. The enabled current is taken from VDDH 10 ns before the strobe, and half of it is the tail's (5.0 to 11.3 uA, measured with 16 input fingers a side and not again), and the disabled current from VDDH and VDDL together with CMP_EN and CMP_STROBE low. The binary search of the offset bench assumes exactly one change of decision over its range, from 0 below the threshold to 1 above it, and the sweep found that at every corner. Its points include every trial of the search's first three halvings. They are too far apart to see a change near the threshold, which the fine sweep under Offset counts.

The disabled current is over the 10 nA that the architecture's idle table gives the comparator at ff_hot (15.1 nA), at ff, 125 C, 4.5 V (10.7 nA) and at sf, 125 C (26.2 nA); with the shifter inputs as two 5 um fingers it was 19.7, 13.7 and 32.5 nA. The two shifters' input NMOS, 10 um each, stand off VDDH while disabled. On the schematic at ff_hot, making them ten times narrower took the disabled VDDH current from 18.0 to 7.5 nA (a design probe with plain ngspice, not kept). They are the legs' size, which the own shifter rows hold at -40 C, 5.5 V and 1.62 V, and were not made narrower without such a row for the comparator. The idle row itself allows 1 uA for the whole stimulator.
