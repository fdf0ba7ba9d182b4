=========================
coabias layout primitives
=========================

1. Design
=========

Every device of the bias blocks is drawn from a small set of primitives. Each
primitive is a Python function that paints kit layers into a ``Cell``, which
writes Magic Tcl; Magic streams the GDS that sign-off reads. No kit device
generator is called and no kit cell is copied. Rule values come from the
table in ``coabias/layout/rules.py``, each under the kit's rule name.

All transistor primitives, the MOS capacitor included, share one row layout. Fingers stand vertically in a
horizontal row, source and drain columns carry licon, li, mcon and metal 1,
the gates are strapped in poly and li above the row, sources are collected by
a metal 1 bar below it and drains by a bar above it. One dummy finger stands
at each end of the row on its own diffusion island, with gate, source and
drain tied by li to the body ring. A closed tap ring with li and metal 1
encloses the row, and the body port is labelled on its metal.

The cells below are signed off in ``signoff/primitives.toml``. Every port is
labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Ports
   * - ``mos_nfet_w2p00_l0p35_nf8``
     - multi-finger MOS, nfet_01v8_lvt, w = 2 um, L = 0.35 um, nf = 8
     - D G S B
   * - ``mos_pfet_w2p00_l0p35_nf8``
     - multi-finger MOS, pfet_01v8_lvt, same size
     - D G S B
   * - ``pair_nfet_8to1_w2p00_l0p35``
     - ratioed pair, nfet_01v8_lvt, 8:1
     - DA DB GA GB S B
   * - ``pair_pfet_8to1_w2p00_l0p35``
     - ratioed pair, pfet_01v8_lvt, 8:1
     - DA DB GA GB S B
   * - ``dnw_nfet_w2p00_l0p35_nf8``
     - DNW-isolated nfet, body on its own port
     - D G S B NW
   * - ``dnw_nfet_w2p00_l0p35_nf8_bd``
     - DNW-isolated nfet, body tied to the drain as M3 uses it
     - D G S NW
   * - ``res_hpo_rl570``
     - poly-resistor array, 2 bars of 1.41 x 3.6 um in parallel (RL)
     - P N B
   * - ``res_hpo_vqdiv``
     - poly-resistor divider, 1 bar over 7 bars of 0.69 x 20 um (VQ0 divider)
     - P M N B
   * - ``mcap_nfet_5p``
     - MOS-capacitor array, 7 x 4 units of 5 x 5 um
     - A B
   * - ``mcap_nfet_100p``
     - MOS-capacitor array, 14 x 10 units of 10 x 10 um (CQ)
     - A B

2. Multi-finger MOS
===================

``multi_finger(device, w, l, nf)`` draws nf fingers of one unit width w and
length L, alternating source and drain, with a source column at both ends of
the row. The nfet sits in a p-tap ring; the pfet sits in an n-tap ring inside
an n-well that encloses the ring by 0.18 um (difftap.10).

The inputs below are refused with a message before anything is written.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - device
     - nfet_01v8_lvt, pfet_01v8_lvt
   * - w
     - at least 0.42 um (difftap.2), on the 5 nm grid
   * - L
     - at least 0.35 um, the project's minimum, on the 5 nm grid
   * - nf
     - a whole number of at least 1

3. Ratioed pair
===============

``ratioed_pair(device, w, l, ratio)`` draws ratio fingers of device A and one
finger of device B in one row, B at the centre: for 8:1 four A fingers, B,
then four A fingers, and for 3:1 one A finger, B, then two. The fingers share
one source net. Since a column between two fingers belongs to both, a
diffusion break is placed wherever the next finger's drain differs from the
last column, so at 8:1 the row is ``S A DA A S A DA A S B DB`` followed by
``S A DA A S A DA A S`` on a second island.

GA is strapped above the row across the B finger. GB leaves below the row in
li, under the metal 1 source bar, to its own pad. DA is collected on metal 2
through via1, and DB rises in metal 1 beneath it to its pad.

The pairs carry two own rows that hold the 8:1 current ratio with matched
drains and 20 uA in B. The limits of 7.84 to 8.16 follow from the 2 % mirror
budget of classd_bias. In ``signoff run signoff/primitives.toml`` both rows
read 8.000 at all five corners. The extracted netlist carries no stress or
well-proximity terms, so these rows prove the wiring of the fingers, not
their matching.

4. DNW-isolated nfet
====================

``dnw_nfet(w, l, nf, body_to_drain)`` draws the multi-finger nfet with its
p-tap ring, then a deep n-well under it and a closed n-well ring over the deep
n-well edge, 1.03 um inside and 0.4 um outside (nwell.5a), 0.3 um clear of
the p-tap ring. An n-tap ring with li and metal 1 runs along the centre of the
n-well ring and carries the port NW, which goes to VDD in use. With
``body_to_drain`` the drain bar is strapped in metal 1 into the p-tap ring, so
the isolated p-well, the dummies and the drain are one net, and no B port is
drawn.

In the netlist that Magic extracts, the isolated p-well is the body net of
the transistors (B, or D in the ``_bd`` cell). The deep n-well, the n-well
ring and its taps form the net NW. No device is extracted for the p-well to
deep n-well junction: it appears only as a wiring capacitance between the two
nets (9.7 fF in ``dnw_nfet_w2p00_l0p35_nf8``), and NW has a further 15.8 fF to
the substrate. The well diode's leakage and conduction are therefore not
simulated, which is safe while the p-well stays below NW, as it does for M3
with NW at VDD. In the LVS comparison NW carries no device in either netlist
and netgen matches it as a port only.

5. Poly-resistor array
======================

``poly_resistor(value, width, length, mode)`` and ``poly_divider(top, bottom,
width, length)`` draw res_high_po bars of one width from the kit's set (0.35,
0.69, 1.41, 2.85 and 5.73 um) standing side by side, each with a 2.16 um xpc
head at both ends, and one dummy bar at each end of the row whose heads are
tied by li to a closed p-tap ring. Every net is a metal 2 track above or
below the row, reached from its heads by metal 1 and via1, so tracks of a
chain that skips a bar never cross. Ports are labelled on their tracks and B
on the ring.

One bar's value is taken from the kit model's terms at nominal: 325 ohm per
square over the drawn length plus 0.407 um, and a head term of 345.8 ohm um
over the width plus 0.156 um. A resistor takes the whole number of bars, in
series or in parallel, nearest its value, and a value that rounds to no bar
is refused. A divider chains its two resistors through M, with the top
resistor's bars at the centre of the bottom one's (for 1 over 7: three
bottom bars, the top bar, four bottom bars).

The 570 ohm cell is two bars of 1.41 x 3.6 um in parallel, 572 ohm by the
hand calculation. The divider cell is one 10.0 kOhm bar of 0.69 x 20 um over
seven, a ratio of 7/8, which takes VQ0 to 0.70 V from a replica VGS of 0.80 V.
Magic extracts each bar as ``sky130_fd_pr__res_high_po_<width>`` with l equal
to the drawn body length plus 0.16 um, and the schematics are written to
match.

6. MOS-capacitor array
======================

``mos_capacitor(device, w, l, columns, rows)`` draws columns x rows unit
capacitors of width w and length L, gate against source, drain and body. Each
row is one diffusion with a dummy finger at both ends, and a row of dummies
lies above and below the units, so every unit sees the same neighbours. The
gates of a row are strapped in poly and li under a metal 1 bar, and metal 2
spines join the bars of all rows to the port A. The source and drain columns
of each row run down to a metal 1 bar over a tap strip under the row, which
keeps every diffusion within the 15 um of LU.2, and the bars run out to the
tap ring, the port B. The dummies' gates are tied to B below their row.

One unit's value by hand is the oxide capacitance, 3.9 e0 over the kit's
4.148 nm, times its area, plus the overlap of 0.239 fF per um of width on
both edges. In inversion at 0.70 V the simulated value is about 85 % of that.

7. Structural check
====================

``python -m coabias.checks.structure --schematics DIR CELL.gds ...`` reads
the GDS that Magic writes and checks the cell of the file's name against its
netlist ``DIR/CELL.spice``. ``make check-layout`` runs it on every GDS under
build/gds with the schematics of build/schematic, and ``make test`` calls it.
The rules are given below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Holds when
   * - ring
     - every gate (poly over diffusion) lies in the hole of a closed tap
       ring of its body type, a p-tap ring for an nfet (nsdm) and an n-tap
       ring for a pfet; every resistor body (poly under 66/13) lies in a
       closed p-tap ring, or an n-tap ring inside an n-well
   * - dummy
     - in each row (devices of one kind and direction that overlap across
       it, running along x or along y), the first and last fingers have
       gate, source and drain, and the first and last bars have both heads,
       on the net of the innermost ring around them, traced through licon,
       li, mcon and the metals
   * - edge
     - where one ring holds several rows, every device of its first and
       last rows is such a dummy
   * - dnwell
     - the n-well covers the deep n-well edge on both sides, and every
       device inside the deep n-well has a closed n-tap ring around it
   * - lvtn
     - every gate under LVTN (125/44) lies wholly inside it, enclosed by at
       least 0.18 um on every side (lvtn.4b); a gate without LVTN appears
       only where the schematic has a transistor of that type that is not
       low-Vt, and a gate under LVTN only where it has a low-Vt one

Magic grows LVTN by 0.18 um around every low-Vt gate when it writes the GDS,
so its own rules carry no enclosure of LVTN over a gate, and the kit's
KLayout deck checks only the width and spacing of LVTN. Neither deck checks
lvtn.4b, and the structural check stands in for that rule. Magic reads the
GDS back with the whole gate under LVTN as low-Vt, so a gate painted partly
standard-Vt also passes LVS.

Each violation is printed with its place in um. The command exits with 1 on
any violation and with 2 when a cell cannot be checked: a missing file, an
unreadable GDS, a missing cell, a missing schematic or one without the
cell's subcircuit, no shapes on poly, licon or li, no device at all, or a
crash of the check itself.

Three planted faults are ``[[fault]]`` entries of ``signoff/primitives.toml``,
each a patch on the generator. ``no_guard_ring`` paints the body ring of the
multi-finger MOS and of the DNW nfet in li only, with no tap under it.
``no_dummy`` leaves out the right-hand dummy of every row while the schematic
keeps it. ``lvtn_strip`` paints the gate of the right-hand dummy of
``pair_pfet_8to1_w2p00_l0p35`` low-Vt only up to 0.1 um short of its right
edge, so that LVTN reaches 0.08 um past the gate there. All three are caught
by the structural check in ``signoff run``. Each patch was also applied once
to a copy and run through ``signoff run signoff/primitives.toml --only
drc,lvs``, with the results below.

.. list-table::
   :header-rows: 1

   * - Fault
     - drc
     - lvs
   * - no_guard_ring
     - caught: Magic's LU.2 and LU.2.1 (no tap within 15 um), nwell.4 and
       LU.3 on the pfet
     - caught: the body net of the devices is no longer the B port
   * - no_dummy
     - not caught
     - not caught: netgen drops the shorted dummy on both sides
   * - lvtn_strip
     - not caught: neither deck checks lvtn.4b
     - not caught: the gate is read back as low-Vt

8. Comparison with the kit generator
====================================

The study ``build/venv/bin/python -m studies.kit_nfet_compare`` draws the same
nfet_01v8_lvt (w = 2 um, L = 0.35 um, nf = 8, guard ring) with Magic's sky130
device generator in ``build/studies/kit_nfet_compare``, extracts both layouts
with the same Magic commands, and measures each extracted netlist in ngspice
at tt, 27 C, with VGS = VDS = 0.7 V and a 1 MHz AC drive on the drain. The
kit's layout stays in build/ and is used nowhere else. The table gives that
run's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - own cell
     - kit generator
   * - area, um2
     - 52.98 (9.46 x 5.60 um)
     - 26.65 (6.68 x 3.99 um)
   * - gate-drain capacitance, fF
     - 5.17
     - 4.51
   * - drain-bulk capacitance, fF
     - 4.30
     - 4.04

The kit's cell leaves its nine source and drain columns and its eight gates
unconnected, so its figures exclude the wiring that joins the fingers, and
the study joins them only in the netlist. It has no dummies, and Magic's full
rules give it 48 metal 1 minimum-area markers when it stands alone. The own
cell's extra area is the two dummy islands, the source and drain bars and
the 0.4 um clearance inside its ring.

9. Sign-off figures
===================

The figures below are those of one ``signoff run signoff/primitives.toml``
(report in ``build/signoff/primitives/report.json``), which ended in SIGNOFF
PASS: DRC, LVS and extraction pass for every cell, the own rows hold at the
five locked corners, and all three planted faults are caught.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Extracted wiring, fF
   * - ``mos_nfet_w2p00_l0p35_nf8``
     - 52.98
     - 6.92
   * - ``mos_pfet_w2p00_l0p35_nf8``
     - 54.65
     - 15.50
   * - ``pair_nfet_8to1_w2p00_l0p35``
     - 68.54
     - 8.61
   * - ``pair_pfet_8to1_w2p00_l0p35``
     - 70.43
     - 19.38
   * - ``dnw_nfet_w2p00_l0p35_nf8``
     - 111.62
     - 32.69
   * - ``dnw_nfet_w2p00_l0p35_nf8_bd``
     - 111.62
     - 32.11
   * - ``res_hpo_rl570``
     - 149.77
     - 2.93
   * - ``res_hpo_vqdiv``
     - 584.09
     - 10.34
   * - ``mcap_nfet_5p``
     - 2174.3
     - 87.59
   * - ``mcap_nfet_100p``
     - 24391
     - 846.22

The own rows are measured by the bench ``passives`` on the extracted
netlists, each at its working point: RL with 0.2 V across it above a 0.70 V
rail, the divider from 0.8 V, and the capacitors with their gate plate at
0.70 V at 1 MHz. Their limits and the reason for each are written beside the
rows in ``signoff/primitives.toml``. The table gives the same run's values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - rl_resistance, ohm
     - 428 to 713
     - 571.9
     - 676.7
     - 482.4
     - 478.7
     - 681.9
   * - vq_divider_ratio
     - 0.8654 to 0.8846
     - 0.875
     - 0.875
     - 0.875
     - 0.875
     - 0.875
   * - cap_5p, pF
     - 4.0 to 6.0
     - 5.081
     - 4.975
     - 5.172
     - 5.179
     - 4.965
   * - cap_100p, pF
     - 80 to 120
     - 101.65
     - 99.73
     - 103.27
     - 103.44
     - 99.51
   * - ratio_nfet_pair
     - 7.84 to 8.16
     - 8.000
     - 8.000
     - 8.000
     - 8.000
     - 8.000
   * - ratio_pfet_pair
     - 7.84 to 8.16
     - 8.000
     - 8.000
     - 8.000
     - 8.000
     - 8.000

Each kind of figure is compared once with a hand calculation in
``tests/test_passives.py``, which runs the same bench on the schematics at
tt: RL within 2 % of two bars by sheet resistance and heads, the divider
within 0.2 % of 7/8, and both capacitors within 25 % of the oxide and edge
value. The extracted netlists carry no mismatch, so the divider and the
pairs read their ideal ratios; their matching is left to the block's
mismatch rows.
