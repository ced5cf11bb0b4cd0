Design review
=============

Arrolay draws matched SKY130 5 V devices from Magic Tcl procs, and the
strip-detector channel (a CSA with a CR-RC shaper, an output buffer, a
self-biased reference and a serial control register) is assembled from them.
A layout checker proves the matching rules from each signed-off GDS, and the
``signoff`` command runs DRC, LVS, extraction and the specification rows.

Each row below is a fault found in this design or its flow, with the fix
that the design now carries and the test or run that covers it. Where that
test is not built yet, the last column names the row of ``signoff/pending``
that stands in its place. A serious finding, left in, would keep the channel
or its flow from working as specified. A minor one costs time or clarity
but no function.

Channel and flow
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 36 30

   * - Label
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input pair's n-well on AVDD ruins PSRR
     - serious
     - The pair, the feedback PMOS and its pole-zero copy share one n-well on
       VWELL, which is AVDD filtered by two sections of subthreshold PMOS
       onto MiM by at least 80 dB at 100 kHz at every corner (R29). The
       tail is cascoded, IN is shielded by AVSS, and the injection plate is
       tied to AVSS while TPEN is 0.
     - The channel netlist puts the pair, the feedback PMOS, its replica
       and the pole-zero copies on VWELL. The psrr row is not built yet
       (``channel:spec:psrr*``).
   * - R2
     - AVDD current exceeds 300 uA at ff, low R, 85 C
     - serious
     - The nominal current is about 165 uA, taken from the worst simulated
       corner ratio of the chosen reference, with about 60 uA in each pair
       device. ENC is checked at ss, high R, -20 C, where the currents drop
       to 0.6 times nominal.
     - The reference spread of ``make -j2 characterise`` at 0760c73
       (``sizing/data/reference.txt``): the beta multiplier spans 0.586 to
       1.861 of its tt 27 C current, which gives a nominal of 145.1 uA, and
       a threshold-referenced source spans 0.860 to 1.186, which gives
       227.6 uA. The sizing takes the threshold-referenced source and gives
       every branch at all nine points from its ratios, 268.9 uA at most
       (``make sizing``, ``doc/sizing.md``). The unit test
       "avdd_current_max just below the branches and the least tail stops
       the command line" holds the budget to the limit. The supply bench
       meets the row on the schematic, and the layout's figure is pending
       (``channel:spec:avdd_current``).
   * - R3
     - The self-biased reference does not start at ss, cold
     - serious
     - A start-up circuit turns off once the reference runs, and its current
       is counted. The startup bench ramps AVDD from zero and is an own
       sign-off row.
     - The unit test "channel reference at ss, -20 C, carries at least 0.8
       of its operating point 50 us after a 10 us supply ramp" ramps AVDD
       and DVDD from 0 with ``uic`` and reads 1.000. The startup
       bench is not built yet (``channel:spec:startup*``).
   * - R4
     - The gain window ignores the loss from the CSA's finite loop gain
     - serious
     - The CSA is a telescopic cascode with an open-loop gain of 3000 or
       more, and the remaining loss is carried in the gain budget.
     - The sizing's A0 of 4819 to 6940 from the device tables and its gain
       budget with the loop loss (``doc/sizing.md``). The unit test "gain
       through the designed shaper at tt 27 C within 5 % of the sizing"
       compares the predicted gain with a charge step through the sized
       shaper, and "open-loop gain of the CSA at tt 27 C within 30 % of
       the sizing's A0" reads 4547 on the kit devices against 6000 (R56). The
       unit test "channel gain at PEAK 01, tt 27 C, within 10 % of the
       sizing" holds the netlist's gain to the sizing's 12.79 uV/e- at
       tt 27 C, and the gain row is met on the schematic at all nine points
       (``channel:spec:gain`` waits for the layout).
   * - R5
     - Unbalanced ratios and odd finger counts can never pass the checker
     - serious
     - Each matched member is built from units of two fingers that share a
       drain. A proc stops with a one-line error on any ratio, count or
       pattern that cannot balance.
     - In part by the tclsh unit tests, whose cases "abba with 3 units
       refused", "cross with 3 units refused", "mirror 1 4 4 in two rows
       refused", "mirror 1 1 in one row refused" and "mirror 1 3 4 in one
       row refused" keep refused unbalanced calls. The tests "fingers of
       each output" and "equal current directions in each output" count the
       fingers of mirror 1 4 4 on the netlist of ``signoff extract``.
       ``make check-layout`` runs the layout checker on every swept
       primitive, whose centroid and orientation rules pass on each.
   * - R6
     - The co-simulation cannot fail
     - serious
     - Receivers, switch drivers and the aggressor are transistor level on
       the bond-wired DVDD and DVSS, and each adc_bridge reads its pin against
       the bounced DVSS. The report gives the aggressor on and off.
     - Not built yet (``study:cosim``).
   * - R7
     - The wells rule rejects a correct channel
     - serious
     - The facts file records the body net and well region of every gate, the
       region and net of every tap and every deep n-well. The match file
       names the clean well net.
     - The checker tests "NMOS pair in a deep n-well" (a correct deep
       n-well, which passes), "p-well tap on the wrong net" and "PMOS in an
       n-well on AVDD" (which fail wells), and the wells rule of ``make
       check-layout`` on every swept cell.
   * - R8
     - A facts file cut off part way passes
     - serious
     - Magic writes the facts under a temporary name and renames the file
       when it is complete. The file ends with a count of each section, and
       the checker rejects it without one.
     - The checker tests "facts without end line" (a cut-off file),
       "end counts disagree", "field missing" and "missing facts", each of
       which must end in an ERROR line and exit 2, and the ``make
       test-facts`` cases in which the facts script fails and leaves no
       facts file.
   * - R9
     - The finger spacing fault can only break the build
     - serious
     - The fault's patch edits the rules table or the placement in a copy,
       never a parameter that the proc refuses, so the copy builds and DRC
       must fail.
     - The fault ``pair_finger_spacing`` in ``signoff/primitives.toml``.
       Its patch lowers the contact-to-gate spacing of the rules table from
       110 nm to 40 nm, below licon.11, so every pair and mirror still
       builds and the drc check of ``signoff run signoff/primitives.toml``
       must fail.
   * - R10
     - CI would run past 60 minutes on 2 cores
     - serious
     - One mc run prints both the baseline and the gain, linearity uses 5
       levels in one deck, and parasitics stay "c". The mc500, spread and
       crossings studies run outside CI.
     - ``doc/runs.md``, which records the whole ``.ci/run`` timed with
       ``taskset -c 0,1`` and the commit it ran on.
   * - R11
     - Work items span days instead of hours
     - serious
     - The work is split into thirteen items of about three hours each.
     - Each timed run in ``doc/runs.md`` names the commit whose one passing
       check closed its item.
   * - R12
     - The feedback PMOS resistance moves 50 times over corners
     - serious
     - The feedback gate is biased by a replica of the feedback transistor,
       so the resistance tracks over process and temperature.
     - The feedback table of ``make -j2 characterise`` at 0760c73
       (``sizing/data/feedback.txt``): with a fixed gate the resistance of
       a 1/10 um device falls 25 times from tt 27 C to ff 85 C, and with
       the replica it stays within 0.90 to 1.12 of tt 27 C. The unit test
       "replica-biased resistance within 0.8 to 1.25 of tt 27 C at every
       point" holds the table to it. The ENC row at ff, 85 C after
       extraction is not built yet (``channel:spec:enc*``).
   * - R13
     - The feedback cannot carry leakage of one sign, and no bench applies
       leakage
     - serious
     - The strips are n-in-p, so leakage flows out of IN and the CSA output
       is the source of the feedback PMOS. The channel is specified for 0 to
       1 nA, and the rows leak_gain, leak_peaking and leak_baseline apply
       1 nA at every corner.
     - The leak_gain and leak_baseline rows are met on the schematic at
       all nine points. leak_peaking misses only at ff, by less than the
       extraction ratio (``channel:spec:leak_peaking*``).
   * - R14
     - OUT has no rated load and every bench leaves it open
     - serious
     - OUT is rated for 5 pF in parallel with 1 Mohm to AVSS, every bench
       connects that load, and about 10 uA is budgeted for the buffer.
     - The charge and supply benches load OUT with 5 pF and 1 Mohm, and
       the gain, peaking and MASK rows run with it.
   * - R15
     - Three PEAK codes and MASK are never simulated, and the codes have no
       times
     - serious
     - Codes 00 to 11 give 0.5, 1.0, 1.5 and 2.0 us with the CR and RC time
       constants scaled together, each within 0.7 to 1.3 times nominal. Own
       rows cover the other codes and the MASK baseline and feedthrough.
     - The rows peaking_00, peaking_10, peaking_11, mask_baseline and
       mask_feedthrough run at all nine points on the schematic. The MASK
       rows are met, the peaking rows miss only at ff, by less than the
       extraction ratio (``channel:spec:peaking*``).
   * - R16
     - The wells rule passes only a deep n-well shorted to its own p-well
     - serious
     - The match file names two different nets for each deep n-well. The
       ring's n-taps must be on the first and the p-well taps on the second.
     - The checker tests "deep n-well ring and p-well on one net" (declared
       so in the match file) and "deep n-well shorted in the layout only",
       which must fail wells.
   * - R17
     - The leak_baseline row can never pass
     - serious
     - A baseline holder senses OUT and sinks the DC current of the pole-zero
       copies at the CR node, with a loop at least 100 times slower than the
       longest peaking time.
     - The sizing's holder gives 400 us at PEAK 11, ff -20 C, its fastest
       loop, and takes the 22 nA of the 22 pole-zero copies
       (``doc/sizing.md``). The leak_baseline row is met on the schematic
       at all nine points (``channel:spec:leak_baseline`` waits for the
       layout).
   * - R18
     - The PSRR budget gives the whole row to the CSA
     - serious
     - The design target is 38 dB, split into shares for the CSA output, the
       shaper amplifier, the CR node and the buffer. The shaper's input stage
       sits on a filtered node.
     - The sizing's shares at OUT sum to 40.2 dB at tt 27 C and 40.1 dB at
       the least point, with 0.05 fF allowed from AVDD to IN
       (``doc/sizing.md``). The unit test "psrr_min just above the least
       PSRR stops the sizing" holds the sum to the limit. The comparison of
       each stage's share with an AC run belongs to the psrr bench
       (``channel:spec:psrr*``).
   * - R19
     - The shaper's DC gain multiplies its own offset
     - serious
     - The baseline holder sets OUT at unity gain, and the holder, the buffer
       and the reference are designed for a baseline sigma of 7 mV.
     - The hand figure of 6.42 mV from the fitted pair constants
       (``doc/sizing.md``), held by the unit tests "baseline_sigma_design
       below the smallest reachable sigma stops the sizing" and
       "baseline_sigma_max just below the baseline sigma stops the sizing".
       The row is not built yet (``channel:spec:baseline_sigma*`` and
       ``study:mc500``).
   * - R20
     - ENC with leakage is understated, and ``.noise`` would hide it
     - serious
     - ENC against leakage counts the shot noise of both the strip and the
       feedback PMOS, and is taken from the spread study with explicit 2qI
       trnoise sources.
     - The hand figure with both shot terms, 174.1 e- at tt 27 C with
       1 nA (``doc/sizing.md``). The spread study is not built yet
       (``study:spread``, at 0 and 1 nA).
   * - R27
     - Sign-off bookkeeping turns CI red or hides a comparison
     - serious
     - The LEF's rebuilt entry waits for the views. While the channel has no
       layout, its drc, lvs, pex and lef rows leave the pending list, and
       the rows ``layout:channel`` and ``views:lef`` name what is missing.
       The layout's item puts the four rows back.
     - The rebuilt item of ``signoff run signoff/channel.toml`` compares
       ``design/channel_params.spice`` with the copy that ``make test``
       builds, and failed on a copy of the project whose committed file had
       one line changed (``pz_copies`` 22 to 24, ``signoff run --only
       rebuilt`` at 02813a3). The LEF's entry waits for the views
       (``views:lef``), and the layout's rows wait for ``layout:channel``.
   * - R28
     - The peaking window cannot hold on both the schematic and the
       extracted netlist
     - serious
     - The shaper capacitors are sized on the extracted MiM unit (R24). A
       schematic peaking item that misses only by the extraction ratio stays
       pending with that reason, and a sizing test holds the schematic
       peaking to the sizing's schematic figure.
     - The sizing puts the capacitors on the extracted MiM unit and gives
       each code's peaking on both views, 0.969 us extracted and 0.910 us
       on the schematic for PEAK 01 at tt 27 C (``doc/sizing.md``). The unit
       tests "PEAK code 0 peaking at tt 27 C within 3 % of the sizing's
       schematic figure" and its three siblings hold the schematic figure
       against a transient, and the channel tests hold the netlist's
       charge bench to the same figures within 3 %. On the schematic the
       peaking rows miss only at ff, by less than the extraction ratio
       (``channel:spec:peaking*``).
   * - R29
     - The PSRR shares could not close
     - serious
     - The VWELL filter has two sections and gives 80 dB at 100 kHz at
       every corner, ff with low R and C at 85 C included. AVDD to IN is
       held to 0.05 fF.
     - The unit tests "VWELL filter at tt 27 C within 3 dB of the sizing"
       and "VWELL filter at ff 85 C within 3 dB of the sizing", on kit
       devices, read 90.7 and 86.5 dB against the sizing's 90.7 and
       86.4 dB. The psrr row is not built yet (``channel:spec:psrr*``).
   * - R30
     - A per-stage PSRR check from magnitudes cannot find a share on the
       wrong stage
     - serious
     - Each stage's own share is its complex AVDD gain less its complex
       transfer times the upstream node's AVDD gain, from an AC run in the
       same deck.
     - Not built yet (``channel:spec:psrr*``, with a doubled share on each
       stage in turn).
   * - R31
     - MASK opens the baseline holder's loop
     - serious
     - The holder senses the shaper output ahead of the MASK switch. The own
       row mask_recovery requires OUT within 10 mV of the unmasked baseline
       10 us after a 50 us mask.
     - The mask_recovery row is met on the schematic at all nine points
       (``channel:spec:mask_recovery`` waits for the layout).

Primitives and layout checker
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 36 30

   * - Label
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R21
     - A deep n-well pair without a ring has no tap on its p-well
     - serious
     - The isolated p-well of a deep n-well pair is always tapped on B by
       the p-tap strips at both row ends, whatever the ring parameter says,
       and the latch-up reach of those strips is checked before painting.
       Before the fix the ring parameter ``none`` drew an n-tap ring on B,
       so the fingers sat on a floating p-well.
     - The unit tests "one body net in" each deep n-well cell of the sweep,
       on the netlist of ``signoff extract``, and the drc and lvs items of
       those cells in ``signoff run signoff/primitives.toml``.
   * - R22
     - A small n-tap ring breaks the HV n-well spacing
     - serious
     - The n-well under an n-tap ring leaves a hole that must be at least
       2.0 um wide (nwell.8), so ``arrolay::ring`` refuses an n-tap box
       under 2.66 um on a side.
     - The unit tests "ntap ring box under the n-well hole spacing" and "ntap
       ring box at the n-well hole spacing". A 2.66 um ring passed Magic's
       DRC in a one-off ``signoff run --only drc``, and a 2 um ring failed
       nwell.8, before the limit was added.

   * - R23
     - A p-tap ring inside a deep n-well sits too close to its n-tap ring
     - serious
     - The deep n-well is drawn so that a p-tap on its inner box keeps
       0.76 um from the n-tap ring (diff/tap.20), and n-diffusion keeps
       0.34 um from the n-well (diff/tap.9). Before the fix the gap was
       0.67 um, enough for the body strips of a deep n-well pair, which sit
       0.4 um inside the box, but not for a p-well tap ring on the box.
     - The drc items of the ``dnwell_*`` cells in ``signoff run
       signoff/primitives.toml``, which failed diff/tap.20 before the fix,
       and the unit test "well box clean in Magic DRC".

   * - R24
     - Extraction reads a MiM group about 6 % above its plate capacitance
     - serious
     - Magic's extraction adds the metal4 over metal3 capacitance under each
       unit, although the MiM plate lies between them, and the netlist that
       ``signoff`` simulates carries it. The Cf group of
       ``caparray_w10_l10_r3_c3_Cf4_Cinj1_d1`` reads 876.7 fF against
       824.2 fF from 2.0 fF/um2 on (W+0.15)(L+0.15). The channel's gain and
       peaking budgets must therefore be sized on the extracted group, and
       the common bottom plate, with about 70 fF to the substrate in that
       cell, must sit on the node that can carry it.
     - The unit test "cap Cf of caparray_w10_l10_r3_c3_Cf4_Cinj1_d1 within
       15 % of the hand figure", which prints both figures. The sizing
       reads the extracted unit from ``sizing/data/mim_extracted.txt``
       (``make characterise-extraction``), whose rerun of that array the
       MiM extraction tests compare with the committed rows. The charge
       bench meets the gain row on the schematic, and the layout's figure
       is pending (``channel:spec:gain``).
   * - R25
     - LVS does not compare resistor bodies or their substrate terminal
     - serious
     - ``signoff`` merges series and parallel resistors, compares only the
       merged totals, and reduces each body to two terminals. The project's
       own check, ``make check-resistors``, compares each extracted
       res_xhigh_po body's width and length with the schematic within 1 %,
       and a unit test checks that every body's substrate terminal is on
       SUB. The arrays also draw the body 0.16 um shorter than ``-l``,
       because Magic adds 0.16 um when it extracts.
     - ``make check-resistors`` on every swept array, the unit tests of
       ``scripts/resbody.tcl`` on the cases under ``tests/cases/`` (a body
       just past 1 % each way in width and length, unequal errors in both
       orders, a count that differs, missing and garbled netlists), and the
       unit test "every body of" each swept array "on SUB".
   * - R26
     - The B port of an NMOS group outside a deep n-well is the substrate
     - serious
     - Its body ring or body strips are p-taps in the substrate, so B is the
       die's substrate node and must be AVSS wherever the channel places the
       group. The match file names B as the group's ground, and the wells
       rule requires every substrate tap and every NMOS body in the
       substrate on that net. Bodies that must differ from AVSS need a
       deep n-well.
     - The wells rule of ``make check-layout`` on the swept NMOS cells, and
       the checker tests "substrate tap on the wrong net" and "NMOS body in
       the substrate off the ground net". The channel's use of it is not
       built yet (``channel:lvs``).

   * - R32
     - A finger too wide for its body ring fails latch-up
     - serious
     - A body ring is the only tap of the fingers inside it, and on a long
       row it reaches the middle of each finger only from above and below.
       ``arrolay::pair`` and ``arrolay::mirror`` now measure the farthest
       diffusion from the ring's contacts and refuse a finger past 14.5 um
       with a one-line error that names the widest legal width. Before the
       fix ``pair -type p -w 60.575 -l 7.315 -units 34 -dummies 3 -ring
       ntap`` failed LU.3 in 139 places and ``pair -type n -w 28.735 -l
       16.475 -units 50 -ring ptap`` failed LU.2 in 201 places.
     - The unit tests under "latch-up reach inside a body ring": both calls
       refused, the widest legal widths (24.71 and 25.37 um) accepted and
       5 nm more refused, the same for a two-row mirror and a deep n-well
       group. The nearest legal calls, ``pair_p_w24p71_l7p315_u34_abba_d3_ntap``
       and ``pair_n_w25p37_l16p475_u50_abba_d1_ptap``, are swept and pass
       drc in ``signoff run signoff/primitives.toml``.
   * - R33
     - A MiM array without a dummy ring fails the dummies rule
     - serious
     - The free core places of such an array are drawn as dummies, while the
       match file said ``dummies caps none``. The array now writes
       ``dummies caps core``, under which the checker judges every unit
       that no member owns for size, pitch, plates and point symmetry.
     - The swept ``caparray_w29p575_l11p045_r9_c3_Cb20_d0`` in ``make
       check-layout``, and the checker cases under "checker core dummies of
       a MiM array without a ring", each a core dummy one step off in size
       or pitch, or with its top off the bottom plate.
   * - R34
     - A unit of another size inside a group passes
     - serious
     - Only the end dummies were compared with the end members, so a
       resistor body 5 nm or 1000 nm shorter in the middle of a string, or
       a gate finger lengthened on both sides, passed every rule. The new
       units rule requires every member unit to have the size that most
       member units share.
     - The checker cases under "checker units one step off the members'
       size": a gate finger 5 nm longer at one end and on both sides, 5 nm
       narrower, a resistor body 5 nm and 1000 nm shorter, first and last
       in the row, and MiM units first and last and in a tie, and the
       units rule of ``make check-layout`` on every swept cell.
   * - R35
     - Two pieces of geometry under one label read as one net
     - serious
     - The facts named each piece by its label, so two n-wells or two
       source diffusions that nothing joins passed the wells and match
       rules, and Magic's netlist merges them too, so LVS can't see it. The
       facts script now fails such a cell with one line naming the net and
       both pieces. The p-taps and p-wells of one region (the substrate, or
       the p-well of one deep n-well) count as one piece.
     - The ``make test-facts`` cases "n-wells apart on one net", "n-wells
       meeting at a corner on one net", "source diffusions apart on one
       net", "NMOS source apart from the p-taps of its net" and "p-taps of
       two regions on one net", which must fail, and the joined wells and
       substrate taps, which must pass.
   * - R36
     - Two calls can give one cell name
     - serious
     - ``arrolay::tag`` wrote six significant digits, so ``-w 1000.005``
       and ``-w 1000`` named one cell, and one build overwrote the other.
       Lengths are now written exactly in um.
     - The unit tests under "cell names", with that pair and names that
       keep every digit of 0.425 and 19.995 um.
   * - R37
     - The primitives were signed off without the spacing fault
     - minor
     - The fault ``pair_finger_spacing`` is planted on the primitives (R9).
     - The faults check of ``signoff run signoff/primitives.toml``.
   * - R38
     - The documents lay in two folders, and the results named runs older
       than the rules in force
     - minor
     - ``doc/`` is the one document folder. The README's results name the
       run that backs every rule now in force, and each figure appears once,
       in the README.
     - ``doc/runs.md`` and the README's results.
   * - R39
     - The checker and the facts script were too long to review
     - minor
     - The checker is split by what its parts do (reading, geometry, shared
       rules, transistor rules, passive rules, core dummies), and the facts
       script describes a cell in one proc per record kind.
     - The checker's output on every case under ``tests/cases/`` and every
       swept cell, line for line the same before and after the split, and
       the facts of every swept cell, byte for byte the same. The unit tests
       and ``make test-facts`` passed unchanged on the split code.
   * - R40
     - The facts time of a large cell was not known
     - minor
     - The largest swept cell's facts run is timed, so that the channel's
       check can be planned.
     - ``doc/runs.md``.
   * - R41
     - MiM dummies that share no line with a member unit are never judged
     - serious
     - The dummies rule judged only units on a member's row or column, so a
       ring corner or a core dummy off every member line could be of
       another size, off the pitch or on a stray net. Every MiM unit that no
       member owns is now judged for size, plates and its centre on the grid
       of member centres, and an array declared without dummies may hold no
       unit of the members' size anywhere off its lines.
     - The checker cases under "checker MiM dummies off every member line",
       each one step off in size or pitch or with a plate on a stray net,
       and a unit of the members' size off the lines of an array declared
       without dummies, which must fail.
   * - R42
     - A centre dummy tied to a member's top passes
     - serious
     - It keeps the member point-symmetric, and the match file held no unit
       count. MiM member lines now carry ``units N``, written by the array,
       and the dummies rule compares each member's units with it.
     - The checker cases under "checker MiM unit counts", one more and one
       less than drawn for each of two members, and the centre core dummy
       with its top on Cb.
   * - R43
     - One piece of geometry under two labels reads as one of them
     - serious
     - A short between two named nets was read under one name, and the
       other vanished from the facts. The facts script now reads every
       label of the cell and fails a piece that carries two or more names,
       with the p-taps and p-wells of one region as one piece.
     - The ``make test-facts`` cases "two labels on one piece", two and
       three names on one metal1 strip, names on li1 and metal1 joined by
       an mcon, two substrate p-taps under two names, and the least names
       in both orders, which must fail, and same-name labels, which pass.

Device characterisation
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 36 30

   * - Label
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R44
     - The kit's pfet thermal noise lies below the long-channel figure
     - serious
     - At L 4 um in moderate inversion the white density gives an excess
       factor of 0.528 against 4kT n gamma / gm, and in weak inversion the
       drain noise is about 0.31 of 4kT gm where shot noise gives n/2. The
       kit is not changed, so the sizing must carry this margin in the ENC
       budget and say which figure it uses.
     - The listed miss "pfet excess noise factor at L 4 um, 0.75 uA lies
       within 0.7 to 1.4", and the direct ``.noise`` run of the same point
       that the table matches.
   * - R45
     - The plan's 1/f corner of the 400/1 um input device is 27 kHz, and
       the kit gives 60 kHz
     - minor
     - The sizing reads the 1/f coefficient and slope from the tables, not
       a corner frequency. gm, white noise, slope and Cgg agree with the
       plan.
     - The listed miss "pfet 400/1 um at 100 uA: 1/f corner 27 kHz within
       20 %", beside its four passing figures.
   * - R46
     - The kit has no current-factor mismatch, and ``m=`` shares one draw
     - minor
     - The fitted A_beta is the threshold draw seen through the mobility
       (correlation -0.99 or closer, no area law), so the baseline sigma
       uses A_VT alone. A device with m = 4 shows twice the sigma of its
       drawn area, so matched devices are built from separate fingers.
     - ``sizing/data/pelgrom.txt`` and the mismatch tests of the finger
       and m = 4 decks.
   * - R47
     - At a 1.2 V input level the feedback gate for 1 Gohm lies below AVSS
     - serious
     - The gate sits at -44 mV for the fixed gate and the replica alike. At
       1.5 V it would sit at +0.32 V with the same corner ratios, so the
       sizing chooses the CSA input level with this in view.
     - The sizing holds IN and VREF at 1.5 V (``input_level`` in
       ``sizing/targets.txt``). The feedback gate at 1.5 V is not simulated
       yet (``channel:spec:leak*``).
   * - R48
     - An ngspice error line never failed a characterisation run
     - minor
     - The deck runner matched ``error`` with ``\b``, which Tcl reads as a
       backspace. It now ends the word with ``\M``. The table writer also
       refuses NaN and Inf, which the reader would refuse.
     - The unit tests "ngspice error line fails the run", "deck with an ngspice
       Error line refused" and "table row with inf refused when written".
   * - R49
     - The two-current extraction reads a threshold shift 2.5 % low at
       L 0.5 um
     - minor
     - The gate-voltage shift at L 0.5 um is about 0.976 of the planted
       shift, so the 0.5 um2 rows read low and the fitted constants about
       0.4 % low. The fit is kept, because it lies within its uncertainty.
     - The listed misses "pfet delvto 10 mV reads -10.0 mV within 1 % at
       W 1 L 0.5" and "nfet delvto 10 mV reads 10.0 mV within 1 % at W 1
       L 0.5".

Channel sizing
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 36 30

   * - Label
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R50
     - A filter sized as a pure RC ladder reads 15 to 19 dB better than the
       kit devices
     - serious
     - The subthreshold PMOS carries about 5 to 7 fF from input to output,
       and at the filter's own level with its body on its source its
       resistance differs from the feedback table's. ``sizing/filter.tcl``
       measures both per section, and the sizing adds the bypass to each
       section. A second replica fed through the first section would
       saturate it, so each section has its own replica on its input and
       the second runs at a tenth of the current.
     - The unit tests "VWELL filter at tt 27 C within 3 dB of the sizing"
       and "VWELL filter at ff 85 C within 3 dB of the sizing", listed as
       misses at e9d3944 (79.3 and 75.4 dB against 94.9 and 94.2 dB), and
       the filter section tests against ``sizing/data/filter.txt``.
   * - R51
     - A damaged device table stopped the sizing as an unmet ENC
     - minor
     - The pair search skipped every candidate whose lookup failed, so a
       missing table read as no pair fitting the current. It now skips only
       densities outside the table.
     - The unit tests "sizing without pfet_g5v0d10v5.txt fails naming it
       and writes nothing" and its cut-off and garbled siblings.
   * - R52
     - The sizing never checked the baseline sigma against its limit
     - minor
     - The offset choice stops when the designed sigma exceeds
       ``baseline_sigma_max``.
     - The unit test "baseline_sigma_max just below the baseline sigma
       stops the sizing".
   * - R53
     - The CR network loads the CSA output
     - serious
     - Without a buffer, the CSA's output resistance of 3.7 Mohm meets Ri of
       445 kohm and the gain reads 2 % low in a check deck. The channel
       netlist must buffer the CSA output or carry the loss in the gain
       budget.
     - The netlist drives Cd from a PMOS source follower of 5 uA, which
       the sizing carries as a branch of its own. The gain row is met on
       the schematic, and the channel test holds the gain within 10 % of
       the sizing.
   * - R54
     - The shaper turns the CSA's rising step into a falling pulse
     - serious
     - The integrator inverts, and OUT must be positive-going from the
       baseline. The channel netlist needs a second inversion, whose noise
       and PSRR share the sizing does not carry yet.
     - The buffer inverts with a gain of -1 set by MiM units, and the
       charge bench measures a positive pulse at every point. Its noise
       and PSRR shares wait for the noise and psrr benches
       (``channel:spec:enc*``, ``channel:spec:psrr*``).
   * - R55
     - The n-well leakage on VWELL must pass through picoampere filter
       sections
     - serious
     - The second section saturates near 3 pA, so a well that leaks more
       pulls VWELL down at 85 C. The schematic holds no well diode, so the
       layout's extraction must show the leakage, or the filter must carry
       it in a bypass that keeps its attenuation.
     - The netlist biases both VWELL sections at nanoamperes (R70). The
       leakage table and the MiM for 80 dB are not built yet
       (``layout:channel`` and ``channel:spec:psrr*``).
   * - R56
     - The sizing's A0 assumes 1 V across every device of the stack
     - minor
     - With IN at 1.5 V and 0.4 V on each load resistor, the four devices
       of each side share about 2.2 V, so their gds is higher than the
       tables' at 1 V. A check deck at the levels the stack allows reads
       4547 against the sizing's 6000, still above 3000, and the loss in
       the gain budget grows from 0.46 % to 0.61 %.
     - The unit test "open-loop gain of the CSA at tt 27 C within 30 % of
       the sizing's A0".
   * - R57
     - The kit gives the subthreshold feedback PMOS 0.71 of 4kT gds at
       VDS = 0
     - minor
     - The kit's pfet uses its holistic channel-noise setting, which gives
       1.17e-29 A^2/Hz at 1 Gohm against 1.66e-29 for 4kT/Rf and 1.80e-29
       for 2q(If + Ir). The sizing keeps 4kT/Rf, so its feedback term is
       about 20 % above what ``.noise`` will show, and the gap is not
       taken as margin.
     - The listed misses "feedback PMOS noise at 10 and 100 kHz within 25 %
       of 4kT/Rf at 300.15 K" and "feedback PMOS noise at 10 and 100 kHz
       within 25 % of 2q(If + Ir) of its own forward current".

Channel netlist
---------------

The figures of the failing cases below come from ngspice runs of the
netlist in the work tree while it was written, before commit 3285051, and
those decks are not kept. The last column names what covers each finding
now.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 36 30

   * - Label
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R67
     - The kit picks its model bin from the instance width, not the finger
       width
     - serious
     - A pair device of W 1280 um with 128 fingers has no model at all,
       and 22 pole-zero copies as one device of 22 fingers fall in another
       bin than the single feedback PMOS, so the pole-zero would not track.
       Every pair finger and every copy is its own instance, and the mirror
       unit is 24 um wide so that every mirror shares its bin.
     - The unit tests "channel PEAK code 0 peaking at tt 27 C within 3 % of
       the sizing's schematic figure" and its three siblings, and the
       sign-off rows at all nine points.
   * - R68
     - Newton lands on false operating points of the channel
     - serious
     - From bare starting values the operating point found a second state
       of the CSA loop with IN near 2.3 V, and states in which the
       res_xhigh_po voltage coefficient turns a resistance negative at
       hundreds of volts. The pair cascode gate no longer comes from the
       common source, the Miller zero resistors are gone, both benches
       start from the level of every channel net and every resistor's
       inner node in ``benches/levels.spice``, and the channel's runs use
       a gmin of 1e-15 S. Levels of the channel nets alone were not enough:
       with them, a run at tt -20 C, PEAK 00 still put the baseline tap at
       -947 V, under the pending peaking row. Each bench now refuses a
       state with IN, VWELL or OUT far from its level.
     - Every run of the sign-off rows converges at all nine points, and
       the unit test "supply bench at 2.5 V fails on its false operating
       point" shows the refusal. Before the change, sign-off runs at
       tt 27 C gave OUT at 2.6 V (PEAK 00) and a load resistor's node at
       286 kV (PEAK 10). Newton still needs gmin stepping in about half of
       the runs, so a Monte Carlo sample can still land on a false state,
       which the refusal then reports.
   * - R69
     - The amplifiers and the CSA add about 0.1 us to every PEAK code
     - serious
     - With equal segments PEAK 00 read 0.61 us at tt 27 C, and a delay
       that does not scale with the code cannot fit all four windows over
       the RC corners. The CSA drives Cd through a follower, the shaper
       amplifier's first stage runs at 10 uA, and the first segment of Ri
       and Rfb is 0.72 of the others.
     - The unit tests "channel PEAK code 0 peaking at tt 27 C within 3 % of
       the sizing's schematic figure" and its three siblings.
   * - R70
     - VWELL collapses on picoampere filter sections even on the schematic
     - serious
     - The roughly 300 junctions on VWELL draw 6.4 pA at tt 27 C, which
       pulled VWELL to 2.3 V. Both VWELL sections are biased at 8 and 2 nA.
       Their MiM is still the sizing's, so the attenuation waits for the
       VWELL item.
     - The own row vwell_drop, 16.4 mV at worst on the schematic (ff
       85 C), which carries no junction areas yet. The psrr row is not
       built yet (``channel:spec:psrr*``).
   * - R71
     - The buffer's input plate drifts to AVDD while masked
     - serious
     - With the input switch open, junction leakage took the plate to
       3.3 V, and OUT stepped by 1.7 V when MASK fell. A switch holds the
       plate at the holder's 1.55 V while MASK is 1.
     - The mask_recovery row, 1.6 mV at worst on the schematic.
   * - R72
     - A pseudo-resistor tap moves tens of millivolts on femtoamperes
     - minor
     - The holder's level sat 27 mV above its tap, fed by one switch's
       junction. Only gate-only nodes (the shaper's reference and the
       baseline level) are filtered by pseudo-resistors, and the holder's
       level is the bare divider tap.
     - The operating point of the supply bench at all nine points (the
       mask_baseline row is met).
   * - R73
     - A fully-on nfet_g5v0d10v5 gives NaN noise at L 0.5 um
     - serious
     - At VDS = 0 a W 1 um, L 0.5 um device reads NaN in ``.noise`` from a
       VGS of 2.5 V, and even an L of 1 um does at some corners, while a
       VGS of 1.55 V reads positive at all nine points. The injection tie
       has its gate at 1.55 V. The control buffers' NMOS are fully on, but
       they reach OUT only through switch gates.
     - Not built yet: the noise bench (``channel:spec:enc*``) must show a
       finite ENC with these buffers in place.
   * - R74
     - PEAK 00 spreads wider than its window over the points
     - serious
     - On the schematic PEAK 00 reads 0.330 us at ff -20 C and 0.616 us at
       ss -20 C, a ratio of 1.87 against the window's 0.65 over 0.35, or
       1.86, because the amplifiers' delay grows at ss while it does not
       scale with the RC corner. The other codes keep a ratio of 1.79. The
       layout item must narrow this spread, for example with faster
       amplifiers at ss, before it re-centres the codes on the extracted
       netlist.
     - Not built yet (``channel:spec:peaking*``).
   * - R75
     - The netlist fails PSRR, and OUT settles minutes after power-up
     - serious
     - Not fixed yet. AVDD ripple reaches VREF, which the CSA amplifies, and
       the two taps charge their MiM through off-state currents.
     - Not built yet (``channel:spec:psrr*`` and
       ``channel:spec:startup*``).

When a pending row is met and leaves ``signoff/pending``, you should replace
its name in this table with the test or run that now covers the finding.
