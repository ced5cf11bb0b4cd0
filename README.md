# Arrolay

Arrolay is a Magic Tcl library of matched layout primitives for the SKY130 5 V devices (pfet_g5v0d10v5, nfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po) at 3.3 V. Each primitive is one proc that paints a flat cell and writes its SPICE subcircuit beside it. The library will carry a low-noise strip-detector channel (a PMOS-input CSA, a CR-RC shaper and a serial control register) that shares a die with clocked logic, so the matching and isolation rules of "Low-noise design of multichannel mixed-mode ASICs" (section 2.3.5) and the matching golden rules of "Noise and matching in CMOS (analog) circuits" are drawn by the procs.

## Setting up

You need Magic 8.3, netgen, ngspice 45, KLayout, tclsh 8.6 and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). You also need `signoff`, the sign-off command of this machine, which runs DRC, LVS, extraction and the specification rows. A cell is signed off only where the last line of `signoff run` reads `SIGNOFF PASS`.

| Command | What it does |
|---|---|
| `make` | draws every cell of the sweep in Magic and writes `build/mag/CELL.mag`, `build/gds/CELL.gds` and `build/spice/CELL.spice` |
| `make check-resistors` | extracts every swept resistor array and compares its bodies with the schematic |
| `make check-layout` | writes the layout facts of every swept cell and runs the layout checker on them |
| `make match` | copies the match files that the primitives wrote to `layout/` |
| `make test-facts` | checks the facts script on cells of known geometry |
| `make test` | runs the unit tests, the facts tests, the resistor body check, the layout checker, writes the sized parameter file under `build/sizing/`, then both sign-off runs (`signoff/primitives.toml` and `signoff/channel.toml`) and prints `signoff/pending` |
| `make -j2 characterise` | writes the device, passive, mismatch, reference, feedback, filter and extracted MiM tables under `sizing/data/` (outside CI, see `doc/characterisation.md`) |
| `make sizing` | sizes the channel from those tables and writes `design/channel_params.spice` (see `doc/sizing.md`) |
| `make clean` | removes `build/` |

`make test` fails unless the primitives end in `SIGNOFF PASS`. The channel has no layout yet, so its run ends in `SIGNOFF OPEN`, with every failure on the pending list. `.ci/run` installs the system packages it needs and calls `make test` with an empty home folder.

## Using the primitives

Load the package in Magic and call a proc with `-name value` pairs. Run Magic from the project's root, because every cell is written under `build/`.

```tcl
lappend auto_path lib
package require arrolay
arrolay::pair -type p -w 10 -l 4 -units 4 -pattern cross -dummies 2 -ring ntap
```

The cell name carries the parameters (`pair_p_w10_l4_u4_cross_d2_ntap` here), unless you give `-name`. Lengths are written exactly, with `p` for the point, so `-w 1000.005` gives `w1000p005` and never the name of `-w 1000`. Every parameter is checked before anything is painted. A bad value stops the call with one line that names the parameter, the value and the legal range, and no file is written:

```
arrolay: parameter -l value '0.49' is out of range, legal: 0.5 to 20 um on the 5 nm grid
```

Every rule number that the procs use stands once in the rules table of `lib/arrolay/arrolay.tcl`, with the name of the kit's rule beside it.

### Matched pair

`arrolay::pair` draws two matched devices from units of two fingers that share a drain, so each device has as many fingers with its source on the left as on the right. Pattern `abba` places the units in one row, and `cross` places them in two rows, ABBA over BAAB. Dummies of the unit's size and pitch end every row with their gates on S. No metal crosses a gate: the gate, drain and source buses run in metal2 above and below each row.

| Parameter | Values | Default |
|---|---|---|
| `-type` | `p` (pfet_g5v0d10v5) or `n` (nfet_g5v0d10v5) | `p` |
| `-w` | finger width, 0.42 to 1010 um | 1 |
| `-l` | gate length, 0.5 to 20 um | 0.5 |
| `-units` | units of two fingers per device, an even number from 2 to 64 | 2 |
| `-pattern` | `abba` or `cross` | `abba` |
| `-dummies` | dummy fingers at each row end, 1 to 4 | 1 |
| `-ring` | `ptap`, `ntap` or `none` | `ptap` |
| `-ringnet` | net of a ring that does not tap the body | `AVSS` for ptap, `AVDD` for ntap |
| `-dnwell` | 1 puts an NMOS pair in a deep n-well | 0 |
| `-dnwnet` | net of the deep n-well's n-tap ring | `DVDD` |
| `-name` | cell name | from the parameters |

A ring of the body's tap kind (n-tap for a PMOS pair, p-tap for an NMOS pair) is the body contact and carries B. Any other ring is a guard ring on its own net. Without a body ring, p-tap or n-tap strips at both row ends tap the body, and a row whose middle fingers would lie more than 14.5 um from them is refused (the kit's latch-up limit is 15 um). A deep n-well pair always taps its isolated p-well with these strips on B, and its ring, if any, is a p-tap guard ring outside the deep n-well.

A body ring is the only tap of the fingers inside it, so every diffusion must lie within 14.5 um of the ring's contacts. On a long row the middle of each finger is reached only from above and below, and a finger that is too wide for its row is refused with the widest legal one:

```
arrolay: parameter -w value '24.715' is out of range, legal: 0.42 to 24.71 um inside the ntap body ring around rows of 142 fingers, because every diffusion must lie within 15 um of a tap contact
```

Use more units of a narrower finger, or a guard ring with body strips, for such a device. The mirror follows the same rule.

| Port | Function |
|---|---|
| D1, D2 | drains of device 1 (A units) and device 2 (B units) |
| G1, G2 | gates |
| S | common source, also the dummies' gates and diffusions |
| B | body |
| deep n-well net | the deep n-well's n-tap ring (`-dnwnet`) |
| ring net | a guard ring that is not the body (`-ringnet`) |

Every port is labelled on metal. The subcircuit lists the ports in the order of this table and has one kit device per finger, so the kit's mismatch model sees every finger.

### Tap ring

`arrolay::ring` draws a closed p-tap or n-tap ring whose inner edge is a box, with contacts, local interconnect and metal1 all the way round.

| Parameter | Values | Default |
|---|---|---|
| `-kind` | `ptap` or `ntap` | `ptap` |
| `-box` | inner edge `x0 y0 x1 y1` in um. Each side at least 0.34 um, and 2.66 um for an n-tap ring so that the hole in its n-well meets the 2 um HV n-well spacing | `0 0 10 10` |
| `-width` | ring width, 0.41 to 10 um | 0.41 |
| `-net` | the ring's net and its only port | `AVSS` |
| `-name` | cell name | from the parameters |

### Ratioed mirror

`arrolay::mirror` draws a current mirror of one device type whose outputs share one gate G and one source S. Each output is built from units of two fingers that share a drain, so a ratio of 1 4 4 gives outputs of 2, 8 and 8 fingers. You tie D1 to G outside the cell when output 1 is the diode. Every gate is contacted above the row, where the G bus runs next to one drain bus per output. The source bus runs below the row.

In one row the units are placed symmetrically about the row's centre, so one output with an odd number of units takes the centre unit, and a ratio with two odd numbers (such as 1 1 or 1 3 4) is refused. In two rows the second row is the first reversed, so every output needs an even number of units. Both arrangements put the gate-area centroids of all outputs on one point. Dummies, rings, body strips and the latch-up reach follow the pair.

| Parameter | Values | Default |
|---|---|---|
| `-type` | `p` or `n` | `n` |
| `-w` | finger width, 0.42 to 1010 um | 1 |
| `-l` | gate length, 0.5 to 20 um | 1 |
| `-ratio` | units of two fingers for each output, 2 to 8 whole numbers from 1 to 64 | `2 2` |
| `-rows` | 1 or 2 | 1 |
| `-dummies` | dummy fingers at each row end, 1 to 4 | 1 |
| `-ring` | `ptap`, `ntap` or `none` | `ptap` |
| `-ringnet` | net of a ring that does not tap the body | `AVSS` for ptap, `AVDD` for ntap |
| `-name` | cell name | from the parameters, such as `mirror_n_w1_l1_r1x4x4_rows1_d1_ptap` |

| Port | Function |
|---|---|
| D1 to Dn | drain of each output, in the order of `-ratio` |
| G | common gate |
| S | common source, also the dummies' gates and diffusions |
| B | body |
| ring net | a guard ring that is not the body (`-ringnet`) |

### Deep n-well

`arrolay::dnwell` isolates an NMOS group from the substrate. It draws a deep n-well with its n-well ring and an n-tap ring on `-ringnet`, and inside it a p-tap ring on the isolated p-well's net, so the group's ground does not tap the substrate. With `-group` the proc paints an NMOS pair or mirror inside, and the group's own p-tap body ring (`-ring ptap`) is the p-well tap on B. With `-box` it draws an empty isolated well whose p-tap ring has its inner edge on the box, for devices that you place later.

| Parameter | Values | Default |
|---|---|---|
| `-group` | a pair or mirror call with `-type n` and `-ring ptap`, such as `{mirror -type n -ratio {1 2} -ring ptap}` | none |
| `-box` | inner edge `x0 y0 x1 y1` in um, when no group is given | none |
| `-ringnet` | net of the n-tap ring on the deep n-well | `DVDD` |
| `-wellnet` | net of the p-well's tap ring. It must differ from `-ringnet`, and it is B with a group | `DVSS` with a box |
| `-name` | cell name | `dnwell_` and the group's cell name, or `dnwell_box_` and the box |

The ports are the group's ports followed by the ring net, or the ring net and the p-well net for a box. A cell with a box holds no device, so `signoff run` can't judge it by LVS. Its DRC and extraction are checked by `tests/well_box.tcl` in Magic instead, and the swept cells use groups. `arrolay::pair -dnwell 1` draws the same deep n-well around a pair that taps its p-well with strips on B.

### MiM capacitor array

`arrolay::caparray` draws sky130_fd_pr__cap_mim_m3_1 units of one size in rows and columns, with a common bottom plate on metal3 and one top-plate port for each group of units. The groups are placed about the array's centre with point symmetry (a unit at row i and column j has a unit of the same group at R-1-i and C-1-j), so all their centroids coincide. A group with an odd count takes the centre unit, so it needs an odd number of rows and of columns, and only one group may be odd. Core places that no group takes become dummies, taken from the places farthest from the centre, and the centre itself when no group is odd. A ring of dummy units can surround the core. Without the ring, the core dummies are the array's only dummies, and the match file says so with `dummies caps core`. Every dummy has its top plate tied to the bottom plate. The match file also gives the unit count of each group, so a dummy whose top is tied to a group's plate is found even where the group stays point symmetric.

Each unit drops a metal4 stub into the gap below it and meets its group's metal5 bus. Metal4 spines to the left of the array join each group's buses, so no group crosses another on one layer. The bottom plate is one metal3 strip for each row, joined by a rail on the right.

| Parameter | Values | Default |
|---|---|---|
| `-w`, `-l` | unit size, 2 to 30 um on the 5 nm grid (the kit generator's range) | 2 |
| `-rows`, `-columns` | core array, 1 to 14 each | 1 |
| `-groups` | 1 to 4 pairs of a name and a unit count, such as `{Cf 4 Cinj 1}` | `{C 1}` |
| `-dummies` | rings of dummy units around the core, 0 or 1 | 1 |
| `-bottom` | net of the common bottom plate | `BOT` |
| `-name` | cell name | from the parameters, such as `caparray_w10_l10_r3_c3_Cf4_Cinj1_d1` |

| Port | Function |
|---|---|
| one per group, in the order of `-groups` | the group's top plate, labelled on metal5 |
| bottom net | the common bottom plate, labelled on metal3 |

Each unit is one kit instance in the subcircuit, with its top plate first. Note that Magic's extraction adds the metal4 over metal3 capacitance under every unit, although the MiM plate lies between them, so an extracted group of units of 10 um and more reads 4.4 to 6.6 % above its plate capacitance (design-review finding R24). Smaller units read up to 15.2 % above, as the extracted MiM unit table of `doc/characterisation.md` shows, because their wiring is a larger share.

### Resistor array

`arrolay::resarray` draws sky130_fd_pr__res_xhigh_po bodies of one width and length side by side in one row, joined into groups of series or parallel units. Groups are interleaved about the row's centre (the left half runs 1 to G and back, and the right half mirrors it, which is ABBA for two groups). Dummy units of the same size and pitch end the row, with both ends on SUB. The ends are joined by metal2 tracks above and below the row, and a p-tap ring on SUB surrounds the array.

The kit draws this resistor only at five widths. `-l` is the length that the model and the extraction see: Magic adds 0.16 um to the drawn body when it extracts, so the body is drawn 0.16 um shorter.

| Parameter | Values | Default |
|---|---|---|
| `-w` | unit width: 0.35, 0.69, 1.41, 2.85 or 5.73 um | 0.35 |
| `-l` | unit length, 0.51 to 50 um on the 5 nm grid | 2 |
| `-units` | units in each group, 1 to 32, even with two or more groups, at most 64 in the row | 2 |
| `-groups` | number of groups, 1 to 8 | 1 |
| `-connect` | `series` (a chain from left to right) or `parallel` | `series` |
| `-dummies` | dummy units at each row end, 1 to 4 | 1 |
| `-name` | cell name | from the parameters, such as `resarray_w1p41_l10_u4_g1_series_d1` |

| Port | Function |
|---|---|
| A1 B1 to An Bn | the two ends of each group, in group order |
| SUB | the substrate terminal of every body, both ends of every dummy, and the p-tap ring |

`signoff` does not compare resistor bodies in LVS, so `make check-resistors` extracts every swept array and runs `tclsh scripts/resbody.tcl SCHEMATIC EXTRACTED`. The check pairs the bodies sorted by width and length, prints each one and the worst width and length errors, and fails on any body more than 1 % off, on a count that differs, and on a missing or garbled netlist.

## Layout checker

The layout checker proves the matching rules from the signed-off layout, not from the parameters of the procs. `make check-layout` runs it on every swept cell in two steps. `scripts/facts.tcl` reads the cell's GDS in Magic and writes `build/facts/CELL.facts`, and `checker/check.tcl`, in plain tclsh, judges those facts against the cell's match file `layout/CELL.match`. The run fails on any violation.

```
tclsh checker/check.tcl build/facts/pair_p_w1_l0p5_u2_abba_d1_ptap.facts layout/pair_p_w1_l0p5_u2_abba_d1_ptap.match
```

### Match files

A match file names each matched group of a cell by the nets of its members, and the nets that its rings, wells and taps must carry. Every primitive writes its own to `build/match/`, and `make match` copies them to `layout/`, where they are committed. The sign-off run compares the committed files with the built ones, so a changed primitive fails until you copy them again.

| Line | Meaning |
|---|---|
| `cell CELL` | the cell, first and once |
| `group GROUP type T` | a matched group of type `p`, `n` (transistors), `mim` or `res` |
| `member GROUP M drain D gate G source S` | a transistor member, found by its gate net and its diffusion nets |
| `member GROUP M top T bottom B` | a MiM member, found by its plate nets |
| `member GROUP M top T bottom B units N` | a MiM member with its unit count N, a whole number from 1, which `arrolay::caparray` writes for every group |
| `member GROUP M ends A B` | a resistor member, the units on its path from A to B |
| `ring GROUP KIND NET` | a closed loop of `ptap` or `ntap` on NET around the group |
| `well GROUP NET` | the clean n-well net of a PMOS group |
| `ground NET` | the net of every substrate tap (AVSS when absent) |
| `dnwell RING PWELL` | a deep n-well's ring net and p-well net, which must differ |
| `dummies GROUP none` | a passive group drawn without dummies |
| `dummies GROUP core` | a MiM array without a dummy ring whose groups leave core places free, which are drawn as dummies |

An NMOS group outside a deep n-well taps its body through the substrate, so its match file names B as the ground net. Tie B of such a group to AVSS where you place it.

### Facts files

A facts file records what Magic sees in the GDS, with coordinates in nm. Magic writes it under a temporary name and renames it when it is complete. Its last line counts the records of each kind, and the checker refuses a file without it.

Each net in the file is one piece of connected geometry. Labels name the pieces, so two pieces that carry one label would read as one net, and Magic's netlist merges them too. The cell fails instead, with one line that names the net and the bounding box of each piece, and no facts file is written. Two n-wells whose n-taps are both labelled NW, with no layer joining the wells, give:

```
facts: facts_splitwell FAILED: net NW is on 2 unjoined pieces of geometry, within -600 -600 2700 1600 and 4400 -600 7700 1600
```

The p-taps and p-wells of the substrate count as one piece, as do those of the p-well of one deep n-well, because Magic's extraction holds each of these regions as one conductor. Substrate taps on AVSS need no metal between them.

A piece under labels of two or more names is a short between named nets, which Magic would read under one of the names. The cell fails with one line that names the nets and the bounding box of the piece, and no facts file is written. A li1 strip labelled LA that an mcon joins to a metal1 strip labelled LB gives:

```
facts: facts_labels_stack FAILED: nets LA and LB are on one piece of geometry, within 0 0 4000 340
```

Two substrate p-taps on different nets fail in the same way with no metal between them, because the substrate joins them. Each label lies on the pieces of its layer that its rectangle meets, edges included, and the cell also fails when a label meets no piece or two unjoined pieces, or when Magic names the piece otherwise. Labels of one name may appear any number of times on their piece. Labels on planes that the facts do not read, such as comment text, are ignored.

| Record | Contents |
|---|---|
| `gate` | rectangle, type, current axis, W, L, gate net, body net, well region, and the nets of the left and right diffusion |
| `tap` | rectangle of each tap tile, kind, contact, region (substrate, n-well, deep n-well p-well or deep n-well ring) and net |
| `dnwell` | rectangle, the net of its ring and the net of its p-well |
| `over` | each li1, metal or MiM shape that overlaps a gate, with the gate |
| `mim` | rectangle of each MiM unit, top and bottom plate nets |
| `res` | rectangle of each resistor body, axis, W, L, end nets and body net |
| `end` | the count of each record kind |

### Rules

| Rule | Holds when |
|---|---|
| centroid | the area-weighted centroids of all members of a group differ by less than 5 nm (one grid step) on both axes, and no unit belongs to two members |
| units | every member unit of a group (each gate finger, resistor body or MiM unit) has the W and L that most member units share. A failing line names each odd unit with its W and L and the members' W and L, or every size when no size holds a majority |
| dummies | every row of a group has, beyond its first and last member unit, a dummy of the member's W and L at the row's pitch, with its gate on the member's source net (a MiM dummy's top on its bottom, a resistor dummy's ends on the body net). A dummy finger or resistor body must also lie in line with its neighbour across the row. Every other MiM unit that no member owns, such as a ring corner, is a dummy of the members' W and L with its top on the members' bottom net, and its centre lies on the grid of member centres at the array's pitch. Under `dummies none`, no unit of the members' size lies beyond a line's end, nor, in a MiM array, anywhere off the group's lines. Under `dummies core`, a line needs no end dummy, but every MiM unit that no member owns is a core dummy of the members' W and L, on the array's pitch, with its top on the members' bottom net, and the core dummies lie in point-symmetric places about the array's centre. A MiM member with a unit count has exactly that many units |
| orientation | every gate or resistor body of a group runs along one axis, and each transistor member has as many fingers with the source on the left as on the right |
| ring | each ring line's taps form one closed loop around the group, contacted on all four sides |
| metal | no li1, metal or MiM shape overlaps a gate of the group |
| wells | PMOS members sit in an n-well on the group's clean net, substrate taps and the bodies of NMOS members in the substrate are on the ground net, and each deep n-well matches a dnwell line of its own and has its ring taps on the ring net and its p-well taps and NMOS bodies on the p-well net |
| match | every net that the match file names is in the layout |

The checker prints one line per rule and group, with the figures it judged (each member's centroid, the row pitch, the finger counts of each current direction). A failing rule's line begins with `FAIL`. It exits with 0 when every rule holds, 1 on a violation, and 2 with a line beginning `ERROR` when a file is missing, cut off, has a line it can't parse, places a tap or gate in a region that its kind or the deep n-wells rule out, or names a different cell.

The tests in `tests/checker.tcl` run the checker on the cases `tests/cases/layout_*`, one that passes and one just past each rule. `make test-facts` paints cells of known geometry and checks their facts field by field. Three faults in `signoff/primitives.toml` plant a bug in a copy of the library. Two expect `make check-layout` to catch it, and the third expects the drc check of the sign-off run to fail.

| Fault | Planted bug | Caught by |
|---|---|---|
| `no_guard_ring` | the guard ring of a group is not painted | `FAIL ring pair` |
| `finger_off_centroid` | in a one-row pair, the first unit of device 1 trades places with the first unit of device 2 | `FAIL centroid pair` |
| `pair_finger_spacing` | the contact-to-gate spacing of the rules table drops from 110 nm to 40 nm, so adjacent fingers sit 140 nm closer | drc (licon.11 on every pair and mirror) |

## The sweep

`layout/sweep.tcl` lists the swept cells once, as calls. `signoff/primitives.toml` names the same cells, and a unit test checks that the two lists agree.

| Primitive | Cells | Edges covered |
|---|---|---|
| pair | 18 | both device types, both patterns, L of 0.5 to 20 um, finger widths of 0.42 (the least the model bins allow) to 25.37 um, 2 to 50 units per device, 1 to 3 dummies, every ring kind, three deep n-well pairs, and two rows of 142 and 202 fingers at the widest finger their body ring allows |
| mirror | 7 | both device types, one and two rows, ratios from 1 2 to 4 8 4 and four outputs, L of 0.5 to 20 um, finger widths of 0.42 to 10 um, every ring kind |
| dnwell | 2 | a one-row mirror and a two-row pair inside the deep n-well |
| caparray | 6 | units of 2 to 30 um, one unit to a 9 x 3 core, four groups, with and without the dummy ring, core dummies without the ring, and Cf 4 with Cinj 1 |
| resarray | 8 | every width from 0.35 to 5.73 um but one, lengths of 0.51 to 50 um, series and parallel, one to four groups, a 64-unit row and a string like the shaper resistor |

## Results

Each sign-off run checks DRC, LVS and extraction for every swept cell. The `pair_offset` bench (`benches/pair_offset.sp`) forces 10 uA into each device of a diode-connected pair and prints the gate-voltage difference. Its rows take 30 fixed-seed mismatch samples at each corner and bound the sigma at 1.3 times the hand figure. The hand figure is sqrt(2) A_VT over the square root of one device's gate area, with A_VT of 12 mV um for the pfet and 8.2 mV um for the nfet.

| Row | Cell | Gate area per device | Hand figure | Limit | Simulated sigma, worst corner |
|---|---|---|---|---|---|
| pair_offset_p | pair_p_w10_l4_u4_cross_d2_ntap | 320 um2 | 0.949 mV | 1.233 mV | 1.050 mV (ss) |
| pair_offset_n | pair_n_w10_l4_u2_abba_d2_ptap | 160 um2 | 0.917 mV | 1.191 mV | 1.048 mV (ss) |

The hand figures come from `tests/bench.tcl`, which also checks that each limit is 1.3 times its hand figure. The simulated figures come from `signoff run signoff/primitives.toml` in the `.ci/run` of commit 5e3c2a6, listed in `doc/runs.md`, where the three corners ranged from 1.0472 to 1.0503 mV (p) and from 1.0386 to 1.0485 mV (n). Note that a pair extracted as one merged device would carry the mismatch of a single finger and fail its row.

The passive arrays are compared with their hand figures in the unit tests, on extracted netlists simulated in ngspice at tt. The figures below come from the same run.

| Cell | Figure | Hand figure | Simulated |
|---|---|---|---|
| caparray_w10_l10_r3_c3_Cf4_Cinj1_d1 | Cf to BOT | 824.2 fF (2.0 fF/um2 on (W+0.15)(L+0.15), 4 units) | 876.7 fF |
| resarray_w1p41_l10_u4_g1_series_d1 | A1 to B1 | 56.74 kohm (2 kohm per square, 4 units) | 59.28 kohm |

The resistor reads above 2 kohm per square because the model narrows the body by 56 nm and adds a head resistance at each end. At 0.35 um the body formula of the model gives about 29 % more than 2 kohm per square (an effective width of 0.271 um), so size narrow resistors on the model.

All 41 swept cells pass every rule of the layout checker now in force (centroid, units, dummies with the MiM unit counts and the core and off-line dummies, orientation, ring, metal, wells and match) in the same run, on facts that refuse a net in unjoined pieces and a piece under two names. The three faults are caught there too. The unit tests compare the checker's centroids of two pairs with a hand figure from the drawn pitch (L plus 0.39 um of diffusion between gates, the first gate 0.39 um in from the row's edge, and for two rows the second row's offset from the bus pitch).

| Cell | Members' fingers | Hand centroid (x, y) | Checker, both members |
|---|---|---|---|
| pair_p_w1_l0p5_u2_abba_d1_ptap | 1, 2, 7, 8 and 3 to 6, counted from the first dummy as 0 | 4645 nm, 500 nm | 4645.000 nm, 500.000 nm |
| pair_p_w1_l0p5_u2_cross_d1_ntap | 1, 2 of the first row with 3, 4 of the second, and the reverse | 2865 nm, 3295 nm | 2865.000 nm, 3295.000 nm |

## Device characterisation

The hand sizing of the channel reads its figures from the tables under `sizing/data/`, which `make -j2 characterise` writes with the ngspice scripts under `sizing/` at the nine corner points of the specification. `doc/characterisation.md` gives the figures that the sizing needs: gm/Id, white and 1/f noise of both 5 V devices, the MiM and res_xhigh_po corner ratios, the fitted Pelgrom constants, the spread of two self-biased references and the feedback resistance with a fixed and a replica-biased gate. The unit tests rerun one point of each script and compare it with the committed table.

## Channel sizing

`sizing/size.tcl` sizes the whole channel from the characterisation tables and the targets in `sizing/targets.txt`, and `make sizing` writes the result to `design/channel_params.spice`, the parameter file of the channel netlist. Commit that file with any change to the sizing, because `make test` writes the same file under `build/sizing/` and the rebuilt check of `signoff run signoff/channel.toml` fails when the two differ. `doc/sizing.md` gives the chosen values, the ENC budget per term, the current per branch, the gain, peaking and PSRR budgets and the baseline sigma.

| Figure at tt 27 C | Hand sizing | Worst point | Limit |
|---|---|---|---|
| ENC at 2 pF, 1 us | 85.2 e- | 97.4 e- (ss 85 C) | 160 e- |
| Gain | 12.79 uV/e- | 11.16 uV/e- (ss -20 C) | 10 uV/e- |
| Peaking, PEAK 01, extracted | 0.969 us | 0.713 us (ff 85 C) | 0.7 to 1.3 us |
| AVDD current | 225.9 uA | 267.7 uA (ff 27 C) | 300 uA |
| PSRR at 100 kHz | 40.2 dB | 40.1 dB (tt 85 C) | 35 dB |
| Baseline sigma | 6.42 mV | | 10 mV |

These figures come from `make sizing` at commit 3285051. The unit tests check them against ngspice at one point each (see `doc/sizing.md`).

The ENC and PSRR figures above are the hand sizing's only. The channel netlist fails the PSRR row at every point, because AVDD ripple reaches VREF and the CSA amplifies it. Its ENC lies well above the hand figure and close to the limit at 85 C.

## Channel

The channel is the transistor-level netlist `design/channel.spice`, one subcircuit `channel` that includes the sizing's parameter file. Every element is a kit device at the size that the primitives will draw. The input pair is 128 fingers a device, each its own instance, because the kit draws one mismatch sample per instance. The copies of the feedback PMOS are single instances too, because the kit picks its model bin from the instance width and a multi-finger device would not match a single one.

```
XCH in out tp avdd avss dvdd dvss peak1 peak0 tpen mask channel
```

| Port | Direction | Domain | Function |
|---|---|---|---|
| IN | input | analog | detector strip, 2 pF to AVSS. It collects electrons, with 0 to 1 nA of leakage out of IN, and sits at 1.5 V |
| OUT | output | analog | shaped pulse, positive-going from a baseline of 1.0 V. Rated load 5 pF in parallel with 1 Mohm to AVSS |
| TP | input | analog | test-pulse step, injected through Cinj while TPEN is 1. Cinj is one MiM unit, 93.85 fF on the schematic at tt 27 C (`doc/sizing.md`), and scales with the MiM corner ratio of `doc/characterisation.md`. A falling step injects electrons and gives the positive pulse at OUT, and a rising step gives a negative pulse |
| AVDD, AVSS | supply | analog | 3.3 V. AVSS also ties the substrate |
| DVDD, DVSS | supply | digital | 3.3 V, for the control buffers |
| PEAK1, PEAK0 | input | DVDD logic | peaking code: 00 0.5 us, 01 1.0 us, 10 1.5 us, 11 2.0 us |
| TPEN | input | DVDD logic | 1 connects TP to the injection capacitor, 0 ties its free plate to AVSS |
| MASK | input | DVDD logic | 1 disconnects the shaper from the buffer and holds OUT at the baseline |

PEAK1, PEAK0, TPEN and MASK are interim ports. Each drives its switches through its own buffer of two inverters on DVDD and DVSS. The control register will move these four inside the channel and put SCK, SDI, LOAD, RSTN and SDO in their place, so a bench that sets them now will set the register's latches then.

Note that after power-up, or any interruption of AVDD, OUT reaches its baseline only minutes later, because the taps of the shaper's reference and of the baseline level charge their MiM through leakage-level currents.

### Blocks

| Subcircuit | Contents |
|---|---|
| `channel_reference` | threshold-referenced current source of about 5 uA with its start-up pull-up, and the PMOS mirror gate that every branch copies |
| `channel_bias` | the tail cascode gate (AVDD-referenced), the NMOS and pair cascode gates (AVSS-referenced, from one resistor string), the divider taps at 1.55, 1.5 and 1.0 V, and the nanoampere and picoampere sinks of the replicas and the holder |
| `channel_filter` | two subthreshold PMOS sections with MiM, each gate from a replica on its input: VREF from the 1.5 V tap, VWELL from AVDD |
| `channel_tap` | a pseudo-resistor and MiM that filter a tap for gates only (the shaper's reference and the baseline level) |
| `channel_csa` | PMOS pair on VWELL with IN and VREF on its gates, telescopic cascode, cascoded tail and degenerated NMOS loads |
| `channel_feedback` | Cf and the subthreshold feedback PMOS, its gate from four replica copies |
| `channel_follower` | PMOS source follower that drives Cd, so that Cd's charging current does not load the CSA |
| `channel_polezero` | Cd (22 units) beside 22 copies of the feedback PMOS |
| `channel_shaper` | Ri into an active RC integrator. PEAK0 adds one segment to Ri and to Rfb, PEAK1 two, through PMOS switches on VWELL |
| `channel_holder` | slow OTA that compares the shaper output, ahead of the MASK switch, with 1.55 V and sinks the DC current of the pole-zero copies at the CR node |
| `channel_buffer` | the MASK switches and an inverting buffer of gain -1 with capacitive feedback, whose pseudo-resistor sets OUT's DC level at the 1.0 V baseline |
| `channel_injection` | Cinj, the TP switch and the tie of the free plate to AVSS |
| `channel_control` | buffer of one control input |

The integrator inverts, so the buffer inverts again to make OUT positive-going. Its capacitive coupling also keeps OUT's baseline independent of the shaper's DC level, which the holder keeps near 1.55 V. While MASK is 1, the buffer's input plate is held at the holder's level and its feedback capacitor is shorted, so OUT follows the baseline level.

The amplifiers and the CSA add about 0.1 us to every PEAK code, which a shaper of equal segments cannot absorb. The first segment of Ri and Rfb is therefore 0.72 of the others, and the netlist's peaking at tt 27 C lies within 3 % of the sizing's schematic figure for every code.

The tie of the injection plate has its gate at 1.55 V, not at DVDD, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise in `.noise`, and the tie reaches IN through Cinj.

### Benches

| Bench | Parameters | Figures |
|---|---|---|
| `benches/charge.sp` | `peak` (code 0 to 3, default 1), `ileak` (A out of IN), `mask` (1 holds MASK at 1), `charge` (times the 1400-electron test charge), `recovery` (1 holds MASK for 50 us and releases it) | `baseline_v`, `baseline_shift_v` (from an operating point without leakage and with MASK at 0), `gain_uv_per_e` and `peaking_us` (unmasked runs), `mask_baseline_shift_v` and `mask_feedthrough_pct` (with MASK), `mask_recovery_v` (OUT's distance from the unmasked baseline 10 us after MASK falls) |
| `benches/supply.sp` | `peak`, `mask` | `iavdd_ua`, `idvdd_ua`, `vwell_drop_v` (AVDD minus VWELL) |

The charge bench steps 22.43 mV down on a 10 fF capacitor into IN at 2 us, with 2 pF on IN and the rated load on OUT. It takes the peaking time from the step to the crest of OUT, where the slope crosses zero beside the greatest sample.

Both benches start Newton from the level of every channel net and every resistor's inner node in `benches/levels.spice`, because from bare starting values it can land on a false state (a second state of the CSA loop, or one where the resistors' voltage coefficient turns negative at hundreds of volts). Each bench also refuses such a state with an error line, when IN is more than 0.1 V from 1.5 V, VWELL more than 0.1 V below AVDD or OUT more than 0.2 V from 1.0 V, so that a run under a pending row can't report figures of a false state. `tclsh benches/levels.tcl` writes that file from the supply bench's operating point at tt 27 C, so run it again after you change a net of the netlist. The channel's runs set `gmin=1e-15` in the `[spice]` options of `signoff/channel.toml`, and the project's own decks of the channel do the same, because the default of 1e-12 S moves the feedback resistance by 13 % at tt 85 C (1.03 Gohm against 0.91 Gohm, in an operating point of the supply bench's circuit at commit 3285051 that is not kept as a check).

### Results

Every row below is held on the schematic at tt, ss with high R and C and ff with low R and C, each at -20, 27 and 85 C. The figures come from `signoff run signoff/channel.toml` in the `.ci/run` of commit 301e17c.

| Row | Limit | tt 27 C | Worst point | Status |
|---|---|---|---|---|
| gain | 10 uV/e- at least | 12.71 uV/e- | 11.13 uV/e- (ss 85 C) | met |
| peaking, PEAK 01 | 0.7 to 1.3 us | 0.916 us | 0.676 us (ff -20 C), 1.208 us at most | missed at ff, by less than the extraction ratio |
| peaking_00 | 0.35 to 0.65 us | 0.453 us | 0.330 us (ff -20 C), 0.616 us at most | missed at ff, by less than the extraction ratio |
| peaking_10 | 1.05 to 1.95 us | 1.361 us | 1.005 us (ff -20 C), 1.791 us at most | missed at ff, by less than the extraction ratio |
| peaking_11 | 1.4 to 2.6 us | 1.792 us | 1.322 us (ff -20 C), 2.360 us at most | missed at ff, by less than the extraction ratio |
| avdd_current | 300 uA at most | 224.4 uA | 266.8 uA (ff 85 C) | met |
| vwell_drop | 20 mV at most | 14.2 mV | 16.4 mV (ff 85 C) | met, without junction areas in the netlist yet |
| leak_gain, 1 nA | 10 uV/e- at least | 12.67 uV/e- | 11.02 uV/e- (ss 85 C) | met |
| leak_peaking, 1 nA | 0.7 to 1.3 us | 0.898 us | 0.663 us (ff -20 C), 1.188 us at most | missed at ff, by less than the extraction ratio |
| leak_baseline, 1 nA | 10 mV at most | 0.011 mV | 0.013 mV (ff 27 C) | met |
| mask_baseline | 10 mV at most | 0.021 mV | 0.087 mV (tt 85 C) | met |
| mask_feedthrough | 1 % at most | 0.117 % | 0.183 % (ss -20 C) | met |
| mask_recovery | 10 mV at most | 1.19 mV | 1.63 mV (ff 85 C) | met |

The peaking rows miss only at ff, by less than the ratio that Magic's extraction adds to the channel's MiM unit, 99.95 against 93.85 fF (R24). The shaper capacitors are sized on the extracted unit, so these rows stay pending until the layout is extracted (R28). Note that PEAK 00 spans 0.330 to 0.616 us over the points, a ratio of 1.87 against the window's 1.86, so the layout item must also narrow its spread, for example with faster amplifiers at ss.

The unit tests (`tests/channel.tcl`) hold the netlist to the sizing at tt 27 C: the gain within 10 %, the peaking of each code within 3 %, and each AVDD branch within 30 %, with the branches adding up to the supply bench's current within 2 %. A start-up transient at ss, -20 C, with AVDD ramped from 0 in 10 us and `uic`, holds the reference current 50 us after the ramp to at least 0.8 of its operating point (R3).

## Not built yet

The channel has no layout, noise, PSRR, Monte Carlo, linearity or start-up bench yet. The netlist misses both stretch rows. The INL up to 20 times the test charge misses at -20 C, where the MASK input switch of the buffer runs out of overdrive, and the gain sigma over mismatch misses at tt, ss and ff. `signoff/pending` lists every open sign-off item with its reason, and `doc/design_review.rst` maps each design-review finding to its test or pending row. `doc/runs.md` records the timed runs.

| Folder | Contents |
|---|---|
| `lib/arrolay/` | the primitive package |
| `layout/` | the sweep and the match files |
| `scripts/` | Magic build and facts scripts, the netlist reader and the resistor body check |
| `checker/` | the layout checker |
| `sizing/` | characterisation scripts, the sizing script, their library, the targets and the tables under `data/` |
| `design/` | the channel netlist and its parameter file, written by `make sizing` |
| `benches/` | sign-off decks and the generator of their starting levels |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | unit tests, `cases/` with the project's own inputs, `faults/` with the planted bugs |
| `doc/` | the design review table, the characterisation and sizing figures and the timed runs |
