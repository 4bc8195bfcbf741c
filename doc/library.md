# Layout library reference

lib/sustim is a Tcl package for Magic. It paints with Magic's own sky130A layers and calls none of the kit's device generators. Load it with the folder on auto_path:

    lappend auto_path /path/to/sustim/lib
    package require sustim

Every procedure takes options as `-name value` pairs, checks all of them before it paints anything, and paints relative to the origin of the edit cell. Lengths are in um and currents in mA.

## Rules for values

- Every length and coordinate must lie on the 5 nm grid. A value off the grid is refused, and the message gives the nearest grid point. A difference of up to 0.001 nm counts as floating-point noise and is accepted, so sums of grid values pass.
- A size below its rule (a gate width, a length, a ring or strap width) is refused before it meets the grid. A value such as 0.4176 um is never rounded up onto a 0.42 um minimum.
- A current must be positive. Cuts and buses are sized from it, so a zero current is refused like a zero width. A current is kept to the nearest nA, and a message quotes it as given.
- A call with several required options missing names all of them in one message.
- Every message begins with the procedure's name and the option (for example `switch_array: -w of 0.4176 um is below the minimum of 0.42 um for nfet_01v8`), and the error code is `SUSTIM` followed by the options named.

Cuts are sized at 0.2 mA each or less (licon, mcon, via1, via2 and via3), and wide metal at our own rule of 1 mA per um of width (design review R6 and S4).

Magic extracts no 5 V devices from a cell that `drc(full)` has already checked in the same session. A test that extracts and checks DRC must therefore extract first, or extract in another cell.

## switch_array

Draws a row of MOS gates with shared source and drain diffusion. Strips of diffusion alternate source and drain from the left, each with its own column of contacts and a metal1 strap. The gates are joined by a poly bar and a metal1 gate strap above the diffusion (or below it with `-gatepin bottom`).

| option | unit | default | meaning |
|---|---|---|---|
| -type | | required | nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_01v8 or pfet_01v8 |
| -w | um | required | width of one gate, at least 0.42 |
| -l | um | required | gate length, at least 0.5 for the 5 V devices and 0.15 for the 1.8 V devices |
| -fingers | | 1 | gates per unit |
| -m | | 1 | units, placed in the same row, so the row has fingers x m gates (10000 at most) |
| -x, -y | um | required | lower left corner of the diffusion |
| -current | mA | 0.2 | the largest average current through the array, which sizes its cuts and buses |
| -gatepin | | top | top or bottom, the side of the gate strap |

Each inner strip serves two gates, so the worst strip carries two gates' share of the current. A current that needs more contact rows per strip than the width holds is refused on -current.

Up to 0.5 mA the source bus is metal1 below the diffusion and the drain bus is metal2 across its middle. Above 0.5 mA the source bus is metal2, fed through via1 from a metal1 collector under the source strips, and the drain bus grows from the diffusion towards the gate. Both buses are then sized at 1 mA per um and may reach past the core. Because they are on metal2, a tap ring drawn around the core runs under them, and the ring stays within the kit's latch-up reach of every diffusion (LU.2 and LU.3, 15 um from a tap contact) at any current that the cut rule allows.

The core is refused on -w (or on -current, where the collector makes it tall) when it would be taller than 27 um, because the middle of the diffusion would then be more than 13.5 um from both the top and the bottom side of a ring. A ring of -width up to 2 um around the core reaches every diffusion within that distance. An array that is too wide for this takes more fingers of a smaller -w.

| key | contents |
|---|---|
| bbox | box of every shape, buses included |
| core | box of every shape below metal2, which is what a tap ring's -box must enclose |
| diff | the diffusion |
| gate | the metal1 gate strap |
| source | the source bus, on source_layer |
| source_layer | metal1 up to 0.5 mA, metal2 above |
| drain | the metal2 drain bus |
| nwell | the n-well of a PMOS, empty for an NMOS |
| pitch | gate pitch, um |
| cuts | counts of licon, mcon, via1 (drain strips and collector) and polycont, and under strip the licon, mcon and via1 of one drain strip |

Boxes are lists {x1 y1 x2 y2} in um. A 5 V NMOS switch in its own tap ring:

```tcl
set switch [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 12 -x 0 -y 0 -current 8]
sustim::guard_ring -type p -voltage hv -box [dict get $switch core]
```

## guard_ring

Draws a closed tap ring around a box: p+ tap for NMOS, or n+ tap in n-well for PMOS. Every side has tap, li and metal1 over its whole length, with licon and mcon at most 0.5 um apart.

| option | unit | default | meaning |
|---|---|---|---|
| -type | | required | p (p+ tap, at VSS) or n (n+ tap in n-well) |
| -voltage | | required | hv for 5 V devices (mvpsubdiff, mvnsubdiff), lv for 1.8 V devices |
| -box | um | required | the box that the ring encloses |
| -width | um | 0.5 | width of the tap, at least 0.29 |
| -well | | fill | -type n only. fill puts n-well under the whole inside, for PMOS. ring puts n-well under the ring only, for a collector ring around an NMOS ring |

The inner edge of the tap keeps a clearance from -box, so that a device or an inner ring can touch -box.

| ring | clearance, um |
|---|---|
| p, hv | 0.43 |
| p, lv | 0.28 |
| n, -well fill | 0.28 |
| n, hv, -well ring | 0.76 |
| n, lv, -well ring | 0.52 |

| key | contents |
|---|---|
| bbox | box of every shape, n-well included |
| inner | inner edge of the tap |
| metal | outer edge of the tap and its metal |
| sides | left, right, bottom and top, the box of each side |
| nwell | the n-well of an n ring, empty for a p ring |
| cuts | counts of licon and mcon |

A bridge switch has a double ring, its own-type tap ring inside and an opposite-type collector ring outside (design review R4). The outer ring takes the inner ring's bbox:

```tcl
set switch [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 12 -x 0 -y 0 -current 8]
set ring [sustim::guard_ring -type p -voltage hv -box [dict get $switch core]]
sustim::guard_ring -type n -voltage hv -well ring -box [dict get $ring bbox]
```

## via_stack

Fills a box with the largest arrays of cuts from one layer up to another, and paints every layer between.

| option | unit | default | meaning |
|---|---|---|---|
| -from | | required | poly, psubdiff, nsubdiff, mvpsubdiff, mvnsubdiff, locali, metal1, metal2 or metal3 |
| -to | | required | locali, metal1, metal2, metal3 or metal4, above -from |
| -box | um | required | the box, at least the minimum width and area of every metal in the stack |
| -current | mA | 0.2 | sizes every level at 0.2 mA a cut; a box that holds too few is refused |

It returns a dictionary of cut counts by level (licon, mcon, via1, via2, via3). A stack from an n tap (nsubdiff or mvnsubdiff) also paints its n-well, 0.18 um (1.8 V) or 0.33 um (5 V) past the box and at least 0.84 um wide. A tap box must have at least 0.07011 um2 (nsd.10b, psd.10b). A stack from source or drain diffusion (ndiff, pdiff, mvndiff or mvpdiff) is refused, because that diffusion needs its gates and a tap within 15 um. switch_array draws those contacts.

```tcl
sustim::via_stack -from metal1 -to metal3 -box {0 0 4 4} -current 15
```

## strap

Paints a straight wire between two points, extended by half its width past each end.

| option | unit | default | meaning |
|---|---|---|---|
| -layer | | required | metal1, metal2 or metal3 |
| -from, -to | um | required | end points {x y}, sharing x or y |
| -width | um | required | at least the layer's minimum width (0.14, 0.14, 0.3) |
| -current | mA | none | where given, the width must carry it at 1 mA per um |

It returns the box painted. A 15 mA supply strap:

```tcl
sustim::strap -layer metal2 -from {0 0} -to {40 0} -width 15 -current 15
```

## label

Puts a label on metal, and makes it a port where -port is given.

| option | unit | default | meaning |
|---|---|---|---|
| -layer | | required | locali or metal1 to metal5 |
| -box | um | required | the label's box, over that layer |
| -name | | required | one word |
| -port | | none | port index from 1 |

It returns nothing, and fails if the port was not made (another label under -box).

## device_rows

Draws the devices of one subcircuit of a schematic as a logic block, the way the leg and the VDDL detector are drawn. The devices of each voltage (1.8 V first, then 5 V) are placed in the order of the file in two rows, PMOS above a routing channel with their gates facing down and NMOS below it with their gates facing up. Each row is in one guard ring of its own type, and a row whose devices sit on two bodies (a 5 V PMOS on VDDL among those on VDDH) gets a ring for each, 5 um apart. The devices of each body must follow one another in the file. A device line may give only W, L, m and fingers after its model. Any other word is refused with its line number, because the layout would not follow it (the kit's nf, for example, would be drawn as one gate of the whole width). W is the width of all fingers together and is divided as a real number, so W=3 with fingers=2 gives two gates of 1.5 um (design review W1). A split whose gates fall off the 5 nm grid is refused, and so is a fingers that is not a whole number. Every gate, drain and non-rail source drops to the channel on its own metal2 column, and each net runs on a metal3 track, assigned left-edge first. The two rows are packed on their own, in the order of the file: each device takes the leftmost place past its row's end (the row gap, or 5 um for a new body) where its gate column falls on its gate strap, its drain column on its drain bus right of the gate column, and a non-rail source's riser just past its right edge, each 0.7 um or more from every column already taken in either row. The rows therefore overlap in x, and short devices of one row sit under the long gates of the other. Until this was done one cursor ran through both rows, and a long device's riser at its right end pushed every later device of the other row past it; the detector was then 240 um wide, and is 148 um now.

A single gate shorter than 0.33 um has a gate strap too short for its gate column and its drain column side by side. The strap then runs on to the left in metal1 and the gate column drops there, so a 0.25 um gate is drawn as one finger.

| option | unit | default | meaning |
|---|---|---|---|
| -schematic | | required | a SPICE file whose X lines in the subcircuit are kit MOS with W and L (m and fingers optional) |
| -subcircuit | | required | the subcircuit's name |
| -rails | | required | the supply nets; a source on a rail is strapped to its ring, so it must be the device's body too |
| -skip | | none | devices left out, for example the switches that a script draws itself |
| -exits | | none | net and side pairs (left or right); a left exit ends at x = -2 um |
| -reach | um | 0 | how far the right exits run past the last block |
| -currents | mA | none | device and current pairs, for the cuts of that device's strips (0.2 mA otherwise) |

The channel's lower edge is at y = 0 and the first block starts at x = 0. A net with one pin and no exit stops the layout, and so does an exit that reaches no pin. It returns a dictionary with the rings by voltage and polarity (hvn, hvp, lvn, lvp, each as guard_ring returns it, and a ring of a second body named after it, as hvp_VDDL; the plain name goes to the body of the most devices), the track y of each net (tracks), the placed devices (placed), the devices as read (devices), the right end of the last block (right) and the channel's lower and upper edges (channel). A 5 V inverter:

```tcl
set handle [open inverter.spice w]
puts $handle ".subckt inverter A Y VDDH VSS
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends inverter"
close $handle
sustim::device_rows -schematic inverter.spice -subcircuit inverter -rails {VDDH VSS} -exits {A left Y right} -reach 1
```

## cc_pair

Draws a common-centroid pair of 5 V devices A and B for a differential input. Every unit is one gate finger, and two fingers of one device share a drain strip (S g D g S), so the devices are placed in pairs of fingers. Neighbouring pairs share their source strips. With `-pattern row` the pairs run A B B A A B B A in one diffusion row. With `-pattern cross` there are two rows, A B B A in the first and B A A B in the second, which places the devices on the diagonals of a cross. Either way the centroids of A and B coincide.

| option | unit | default | meaning |
|---|---|---|---|
| -type | | required | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| -w | um | required | finger width, one value for both devices or a list {wA wB}, each at least 0.42 |
| -l | um | required | gate length, at least 0.5 |
| -units | | required | fingers per device, a multiple of 4 for both patterns |
| -pattern | | row | row or cross |
| -dummies | | 1 | dummy fingers at each end of each row, 0 allowed (100 at most) |
| -x, -y | um | required | lower left corner of the first row's diffusion |
| -current | mA | 0.2 | current of each device, which sizes the cuts and the source bus |

A multiple of 4 gives each device two pairs for every four pairs of a row, or one pair in each row of a cross. Every strip carries two fingers' share of one device's current, and a current that needs more contact rows than the narrower width holds is refused on -current.

Beyond the diffusion each gate net has a level of poly contacts under a li bar, with the dummies' level closest. A finger runs up to the level of its gate. The dummies' contacts are strapped on metal1 to the source strips beside them, so a dummy has its gate and both strips on S. Above the levels the nets run on metal2 buses from bottom to top: S, DA, DB, GA and GB. Each strip's metal1 strap rises to its bus and drops a via1 on it. The gate li bars reach their buses through a metal1 column at each end. Every bus covers the whole length of the array, so it can be reached from either end. In a cross the second row is the mirror image of the first about the buses, moved half a gate pitch to the right so that the two rows' straps interleave. Where they pass each other the straps narrow to keep 0.14 um apart (m1.2), and a strap narrower than a via1 gets a pad under each via1 that keeps the same space (design review W2). The second row's source vias sit in the upper half of the S bus.

Where -w gives two widths, every strip is 0.35 um instead of 0.29 um. The wide diffusion then steps back 0.075 um from a narrow gate (poly.4) and still extends 0.25 um past its own gate (poly.7), and a shared strip is contacted over its whole width. The narrow fingers are centred on the wide ones, so both devices share one centre line. The PMOS n-well encloses the diffusion by 0.33 um. The caller draws the tap ring round the core, and Magic's DRC judges the latch-up reach. A finger taller than about 25 um cannot meet LU.2 or LU.3 from a ring.

| key | contents |
|---|---|
| bbox | box of every shape |
| core | box of every shape below metal2, which is what a tap ring's -box must enclose |
| nwell | the n-well of a PMOS pair, empty for an NMOS pair |
| source, drain_a, drain_b, gate_a, gate_b | each bus as {layer box}, all on metal2 |
| centroid_a, centroid_b | {x y} of each device, the area-weighted centre of its drawn gates |
| fingers | one {device box} per gate, the device being a, b or dummy |
| pitch | gate pitch, um |
| cuts | counts of licon, mcon, via1 and polycont, and under strip the via1 per strap on its bus |

A PMOS input pair in its n tap ring:

```tcl
set pair [sustim::cc_pair -type pfet_g5v0d10v5 -w 12.5 -l 2 -units 16 -x 0 -y 0]
sustim::guard_ring -type n -voltage hv -box [dict get $pair core]
```

## mirror

Draws a current mirror of unit fingers with a common gate and a common source, and one drain per branch. A branch of ratio r has r x -units pairs of fingers, that is 2 r x -units fingers of -w by -l, and its current is r x -current. The pairs of all branches are placed in one row in a mirror-symmetric order, so every branch is centred on the middle of the row.

| option | unit | default | meaning |
|---|---|---|---|
| -type | | required | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| -w, -l | um | required | unit finger size, at least 0.42 by 0.5 |
| -ratio | | required | one whole number per branch, from 1 to 1000, two branches or more |
| -units | | 1 | pairs of fingers per ratio step, so the row has the sum of -ratio x -units pairs (5000 at most) |
| -diode | | 0 | the branch whose drain is tied to the gate, any branch of -ratio counted from 0, or {} for none |
| -dummies | | 1 | dummy fingers at each end, 0 allowed (100 at most) |
| -x, -y | um | required | lower left corner of the diffusion |
| -current | mA | 0.2 | current per ratio step |

The order is built for the left half of the row and mirrored. Each branch gives half of its pairs to the left half, and each position is taken by the branch furthest behind its share. A branch with an odd number of pairs takes the middle pair. Only one branch can do so, and a -ratio and -units that give two branches an odd number of pairs are refused. For example {1 1} with -units 2 gives A B B A, and {1 2} with -units 2 gives B A B B A B. A {1 1} mirror therefore needs an even -units.

The routing is that of cc_pair with one gate level. The buses run on metal2 from bottom to top in the order S, G, D0, D1 and so on. The diode is tied by a via1 from the gate's end columns to its drain bus. The result has the keys of cc_pair, with gate and drain_0, drain_1 and so on for the buses, and centroids, a list of {x y} in branch order, in place of centroid_a and centroid_b. A long-channel NMOS mirror in its p tap ring:

```tcl
set mirror [sustim::mirror -type nfet_g5v0d10v5 -w 2.5 -l 10 -ratio {1 1} -units 2 -x 0 -y 0]
sustim::guard_ring -type p -voltage hv -box [dict get $mirror core]
```

## Layout script helpers

| procedure | does |
|---|---|
| sustim::snap VALUE | returns VALUE in um on the 5 nm grid |
| sustim::paint_box LAYER BOX | snaps BOX to the grid, paints it and returns it |
| sustim::new_cell NAME | opens an empty cell NAME, dropping any copy on disk or in memory |
| sustim::write_cell NAME COMMAND GDS | runs COMMAND, saves NAME and writes GDS, and ends Magic with exit status 1 on any error |
| sustim::cell_ports PATH NAMES | reads a saved .mag and returns each port's layer and box in um, and its bbox; a missing name stops the script |
| sustim::ring_drop SIDE RAIL | joins a ring side to a metal2 rail on a strap up to 4 um wide |
| sustim::read_devices PATH SUBCIRCUIT | returns the devices of a subcircuit as device_rows reads them |
| sustim::free_column TAKEN LOW HIGH | returns the lowest x from LOW to HIGH that lies 0.7 um or more from every x of the sorted list TAKEN, or an empty string |
| sustim::box_distance A B | returns the shortest distance between two boxes, 0 where they touch or overlap |

paint_box snaps on purpose, for boxes that a layout script computes. The drawing procedures above never snap.
