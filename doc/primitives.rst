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

All transistor primitives share one row layout. Fingers stand vertically in a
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

5. Structural check
===================

``python -m coabias.checks.structure CELL.gds ...`` reads the GDS that Magic
writes and checks the cell of the file's name. ``make check-layout`` runs it
on every GDS under build/gds, and ``make test`` calls it. The rules are given
below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Holds when
   * - ring
     - every gate (poly over diffusion) lies in the hole of a closed tap
       ring of its body type, a p-tap ring for an nfet (nsdm) and an n-tap
       ring for a pfet
   * - dummy
     - in each row (gates whose channels overlap in y), the leftmost and
       rightmost fingers have gate, source and drain on the net of the
       innermost ring around them, traced through licon, li, mcon and the
       metals
   * - dnwell
     - the n-well covers the deep n-well edge on both sides, and every gate
       inside the deep n-well has a closed n-tap ring around it

Each violation is printed with its place in um. The command exits with 1 on
any violation and with 2 when a cell cannot be checked: a missing file, an
unreadable GDS, a missing cell, or no shapes on diff, poly, licon or li.

Two planted faults are ``[[fault]]`` entries of ``signoff/primitives.toml``,
each a patch on the generator. ``no_guard_ring`` paints the body ring of the
multi-finger MOS and of the DNW nfet in li only, with no tap under it.
``no_dummy`` leaves out the right-hand dummy of every row while the schematic
keeps it. Both are caught by the structural check in ``signoff run``. Each
patch was also applied once to a copy and run through ``signoff run
signoff/primitives.toml --only drc,lvs``, with the results below.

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

6. Comparison with the kit generator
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

7. Sign-off figures
===================

The figures below are those of ``signoff run signoff/primitives.toml``
(report in ``build/signoff/primitives/report.json``), in which DRC, LVS and
extraction pass for every cell listed.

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
