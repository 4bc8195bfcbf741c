# sustim

sustim is an integrated, transistor-only, voltage-mode PWM neural stimulator on the SKY130 5 V devices, and the Magic Tcl library of parameterised layout primitives that it is drawn with. The stimulator follows the H-bridge of "A transistor-only power-efficient high-frequency voltage-mode stimulator for a multichannel system" (van Dongen and Serdijn, Section II). Every electrode has two switches to a shared 5 V supply, a PMOS to VDDH and an NMOS to VSS, and the stimulation intensity is set by the PWM duty cycle, so the average electrode voltage is duty x VDDH.

A channel drives two electrodes (E0 and E1) across the tissue. In the first phase E0 is switched between VDDH and VSS at 200 kHz while E1 is held at VSS, and in the second phase the roles swap. The controller counts the PWM periods of the second phase and moves that count after each cycle from the sign of the residual electrode voltage, so no charge is left in the double layer.

## Blocks

| cell | contents | state |
|---|---|---|
| sustim_leg | one electrode: decode at VDDL, two 1.8-to-5 V level shifters, interlock, tapered drivers and the two switches | laid out, see doc/channel.md |
| sustim_detector | VDDL detector, which holds every bridge switch off while VDDL is absent or too low for the level shifters | laid out, see doc/channel.md |
| sustim_channel | two legs sharing VDDH, VDDL and VSS, electrodes E0 and E1, and the detector | laid out |
| sustim_comparator | residual-voltage comparator: level shifters, a preamplifier on a common-centroid PMOS pair, a StrongARM latch and a 5 V-to-1.8 V output | laid out, see doc/comparator.md |
| sustim_stimulator | channel and comparator, the release 1 top, with the comparator 40 um from the bridge switches | laid out, see doc/stimulator.md |
| stim_ctrl | controller and N2 calibration, Verilog run through d_cosim | model only, closed around the extracted stimulator by benches/calibration.sp, see doc/stimulator.md |

The open items are listed in signoff/pending.

## Library

lib/sustim is loaded in Magic with `package require sustim`. It draws 5 V (and 1.8 V) MOS switch arrays with a multiplier M, common-centroid pairs and current mirrors with dummies, high-voltage guard rings, via stacks and straps sized for a current, and the logic blocks of a schematic in rows. It uses Magic's own sky130A layers and none of the kit's device generators or cells. doc/library.md is its reference, with every option, what each procedure returns and an example of each, which the library's tests run.

## Set-up and test

The project needs the sky130A PDK under PDK_ROOT, Magic, netgen, ngspice, KLayout and `signoff`, the project's sign-off tool, and Icarus Verilog, Verilator and g++ for the controller. Two commands do the rest on a fresh machine:

    make          # every layout, netlist and model, from source
    make test     # our own tests, then signoff run signoff/sustim.toml

Only a last line of SIGNOFF PASS from `signoff run` is signed off. `make check-guard` runs our guard-ring rule script on every built layout and the spacing script on the stimulator, and `make test` includes both. `make characterise` runs the long forms of the benches and the crossings outside CI, and `make pictures` renders each cell's GDS to a PNG in doc/pictures with KLayout.

| path | contents |
|---|---|
| lib/sustim/ | the Magic Tcl library |
| layout/ | one Magic Tcl script per cell |
| cells/ | hand-written SPICE schematics |
| rtl/ | stim_ctrl.v, its Icarus testbench and its d_cosim wrapper for the benches |
| benches/ | ngspice decks in their short form, and benches/long/ |
| rules/ | guard_ring.py and spacing.py, our KLayout rule scripts for guard rings and for the distance of the comparator and of every 1.8 V transistor from the bridge switches |
| signoff/ | sustim.toml, the copied limits file, pending, and crossings.toml for the corners outside CI |
| tests/ | our own tests, tests/cases/ (our inputs), tests/fixtures/ (inputs from elsewhere), tests/faults/ (planted faults) |
| doc/ | design notes, the design review table, and doc/pictures/ with the cell pictures and their generator render.py |
