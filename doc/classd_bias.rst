==========================================
classd_bias Class-D CS gate-bias generator
==========================================

1. Design
=========

``classd_bias`` biases the common-source gate of a cascode PA driver at a
quiescent level VQ near 0.70 V and lifts it by B while the RF envelope at
RFIN is above a threshold, after the Class-D bias circuit of "Integrated
Bias Circuits of RF CMOS Cascode Power Amplifier for Linearity Enhancement"
(Koo, Na and Hong, sections II.A to II.C). The threshold is a comparison of
currents, the injection a switched mirror current into RL, and the return a
switched pull-down to a regulated rail, so no level of the block rests on a
device threshold.

The schematic is written by ``make`` from ``classd_bias.spice.j2`` into
``build/schematic/classd_bias.spice``. The injection devices (RL, M3, M2, MBP
and MS) take their sizes from the committed file of the sizing generator
(``doc/sizing.rst``); the others are set in ``coabias/blocks/classd_bias.py``.
Only kit devices are used: nfet_01v8_lvt, pfet_01v8_lvt, res_high_po and MOS
capacitors built from them. There is no layout yet (milestone 3), so every
figure below is from the schematic.

.. figure:: figures/classd_twotone.png

   OUT and VQ under two 0.20 V tones 5 MHz apart, with X and the drives GS
   and G3, at tt, 27 C, 1.5 V, from the run ``build/venv/bin/python -m
   studies.classd_waveforms`` (``build/studies/classd_waveforms``,
   generator ``studies/classd_waveforms.py``).

2. Ports
========

The block has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Use
   * - VDD
     - supply
     - 1.35 V to 1.95 V
     - the only supply
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - RFIN
     - input
     - 0 V DC, tones up to 0.8 V of peak envelope
     - RF input of the detector, through CC
   * - OUT
     - output
     - 0.62 V to 1.00 V
     - CS gate bias, into 20 pF and the CS gate
   * - VQ
     - output
     - 0.62 V to 0.78 V
     - the regulated rail; a test pin, left open or loaded by at most
       20 pF, the bound at which the rail's loop margin is held (row
       pm_rail)

3. Sub-blocks
=============

The table lists the sub-blocks in the order the signal passes them, with
the nodes that the benches probe.

.. list-table::
   :header-rows: 1

   * - Sub-block
     - Devices
     - Function
   * - REF
     - MA, MB, R1, RP, MR, R2, the mirror PA, PB, PR, core amplifier,
       unit loop XPRS, RS and its amplifier, start-up XSU1 to XSU8
     - MA and MB in weak inversion give R1 a PTAT voltage; PR copies the
       core current into R2 above the diode MR, so VR is flat in
       temperature and sheet; the unit loop holds the tap of RS at VR,
       so VQ0 = VR x 22/21 and every mirror current is a unit of pg
       (section 4)
   * - VQBUF
     - amplifier, MQ, source units, CQ behind RQ
     - holds VQ at VQ0 (filtered to vq0f) and sinks the injection and the
       charge of each fall
   * - DET
     - M1, M1R, cascodes MC and MCR, CC, RG, CG
     - M1 (five fingers of M1R) is biased from M1R through RG and takes
       RFIN through CC; its rectified current I1 leaves through MC
   * - CMP
     - ITH, Ih, C1, the E gate, NOR and NAND, drivers
     - ITH = 1.5 I1q meets I1 at X; E = NOR(X, su) goes high above the
       threshold; G3 falls at once and rises late, GS falls late and rises
       at once; Ih = 0.1 I1q leaves ITH while E is high. The plan's C1 is
       left out: X's own capacitance already keeps the carrier off the
       comparison, and with C1 X could not recover within the envelope
       nulls at 10 MHz spacing
   * - DRV
     - M2, MS, M3, RL
     - M2 at VBP sources I2 through MS while GS is low; M3, body on OUT,
       ties OUT to VQ while G3 is high
   * - VBP
     - MBP, MSR, IBP sink, TOP branch and RLR, replica amplifier
     - MBP's drain runs through a replica of MS into the IBP sink, and the
       amplifier sets VBP so that this node equals VQ plus IBP times RLR,
       the top of OUT

A unit of the reference is two pfet fingers of 10 x 2 um on pg and carries
12.2 uA at tt. No bench gives ngspice a node set: the dc, release and rail
benches find the running state from the operating point, and the powerup
bench starts from 0 V everywhere (section 4.5).

su is high until the reference runs. It keeps E low, so a block whose
reference has not started never injects, and it arms the kick of the
start-up (section 4.5).

4. Reference
============

4.1 Topology
------------

REF follows architecture section 3.3 in its parts and departs from it in
the core, as section 4.2 shows. MA (40 x 2 um) and MB (sixteen times
its width) are each diode-connected and run in weak inversion at one current.
MA stands on the pedestal RP, MB on R1 above the same pedestal, so R1
carries the difference of their gate voltages, a PTAT voltage, and the
core current is that voltage over R1. The pfets PA, PB and PR share the
gate pc; each is degenerated from VDD by two long bars (RDA, RDB, RDR),
so that a supply step that pc follows late moves the core current by
tens of percent and not by decades. The core amplifier (CA, CB, source
degenerated by RCA and RCB, loads CPA and CPB) holds the drains of MA and
MB at one voltage through pc; its tail is mirrored from a long always-on
pfet, not from the loop. PR copies the core current into R2 above the
diode MR, so VR is the VGS of MR plus R2 / R1 times the PTAT voltage:
flat in temperature, and the poly sheet enters only through the
logarithm of MR's current.

The unit loop drives one unit of pg (XPRS) into RS, 22 bars of 4.3 um with
the tap one bar below the top, and its amplifier (RA, RB, loads RPD and
RPO) holds the tap at VR, so VQ0 = VR x 22/21 and one unit is VQ0 / RS.
Every mirror current of the block is a count of units of pg. The
amplifier's tail is a degenerated copy of the core current (XRTB), so it
slews pg as soon as the core runs. pg's capacitor sits behind RZ, whose
zero keeps the unit loop's phase; the VQ0 filter (RF and 24 capacitor
units) hangs on VQ0 outside both loops and feeds the rail's amplifier as
vq0f.

4.2 Feasibility with real mirrors
---------------------------------

The run ``build/venv/bin/python -m studies.ref_feasibility``
(``build/studies/ref_feasibility/report.txt``, generator
``studies/ref_feasibility.py``) runs the reference core and unit loop
alone, with real pfet mirrors, at 1.35 V and 1.95 V, at the five process
corners crossed with res and cap low, nominal and high, at -40 C, 27 C and
125 C (90 points), and 40 mismatch samples at tt, 1.5 V, 27 C. It runs
three cores: the mirror core of case DR24 (gates of MA and MB tied, PB a
diode on MB's drain, no amplifier, no pedestal), the plan's core (gates
of MA and MB tied, drains held by the amplifier on pc) and the core as
built. Each variant is an edit of the built netlist, and the study stops
when an edit finds nothing to change. The loop margin is that of the
core loop cut at pc, at the 60 points at -40 C and 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget (architecture section 4.1)
     - Mirror core (DR24)
     - Plan's core
     - As built
   * - VQ0 over 90 points
     - +/- 45 mV with the supply
     - 0.657 V to 0.777 V (+/- 59.9 mV)
     - 0.650 V to 0.735 V (+/- 42.6 mV)
     - 0.647 V to 0.736 V (+/- 44.9 mV)
   * - supply step, 1.35 V to 1.95 V
     - +/- 5 mV
     - +19.9 mV to +23.1 mV
     - -0.2 mV to +0.1 mV
     - +2.5 mV to +5.8 mV
   * - sigma over 40 samples
     - 5 mV (15 mV of 3 sigma)
     - 4.12 mV
     - 2.83 mV
     - 4.17 mV
   * - core loop phase margin
     - at least 45 degrees (row pm_ref)
     - no amplifier
     - -23.0 to -6.3 degrees
     - 65.6 to 83.0 degrees
   * - reference supply current
     - none
     - 27.0 uA to 44.2 uA
     - 30.7 uA to 53.0 uA
     - 30.5 uA to 53.2 uA

The mirror core repeats case DR24: MB's drain follows VDD and VQ0 rises
by about 20 mV over the supply span. The plan's core meets the budget in
level, supply and mismatch, but its loop is unstable at every point: with
MB's gate on MA's drain, the loop through the amplifier and pc has two
high-impedance nodes, ref_a and pc, each with a pole near the other. The
run before this one, with 16 units on pc and 10 x 10 um core loads, gave
-6.7 to 1.4 degrees; neither run came near 45 degrees.
The built core makes MB a diode too, which turns ref_b into a low
impedance and leaves pc the one dominant node; it pays for it with a
supply step of 2.5 mV to 5.8 mV (the output impedance of PA and PB across
the degeneration), whose top end is 0.8 mV over the 5 mV budget of VQ0,
and with a sigma of 4.17 mV. The block's own supply_step row holds with
58 mV of margin (section 4.4). The widest spreads at one point of the others
are 60.2 mV over the process corners, 21.3 mV over the poly sheet and
10.1 mV over temperature. The sizes of the study are those of section 5.

4.3 Loop margins
----------------

The loop benches cut the loop at one net of the cell that sign-off hands
them (``coabias/sim/loop.py``): the core loop at pc, the unit loop at pg,
and the rail loop at the gate of MQ. Each cut runs twice, a voltage and a
current injection, and the loop gain is combined from both (double injection
after Middlebrook); the margin is read at the unity crossing. The rail loop runs at
rest, sinking 0.75 mA and with the injection on (X forced to 0.3 V), each
with 0 pF and with 20 pF on the VQ pin, the bound of the port table;
the bench stops when OUT is not in the state that the case names. The
tests check the measurement on a two-pole loop of known margin (within 2
degrees), on a loop just under 45 degrees, which fails the row, and on a
missing and a garbled AC output, which fail.

The table gives the least margin of each loop over the five corners at
both supply and temperature ends, from the sign-off run of section 6.

.. list-table::
   :header-rows: 1

   * - Loop
     - Cases
     - Least margin
     - At
     - Crossover there
   * - core (pm_ref)
     - 20
     - 65.6 degrees
     - fs, 1.95 V, -40 C
     - 40 kHz
   * - unit (pm_ref)
     - 20
     - 74.4 degrees
     - ss, 1.95 V, -40 C
     - 1.09 MHz
   * - rail at rest, 0 pF and 20 pF (pm_rail)
     - 40
     - 70.3 degrees
     - fs, 1.95 V, 125 C, 20 pF
     - 30 MHz
   * - rail sinking 0.75 mA (pm_rail)
     - 40
     - 57.6 degrees
     - fs, 1.95 V, 125 C, 20 pF
     - 59 MHz
   * - rail injecting (pm_rail)
     - 40
     - 62.2 degrees
     - fs, 1.95 V, 125 C, 20 pF
     - 57 MHz

At 125 C with res low, where the review of the former schematic found 38
to 42 degrees, the core loop keeps 77.0 to 82.9 degrees and the unit loop
84.5 to 85.8 degrees (ff and sf). The VQ0 filter is outside both loops.
More capacitance on the VQ pin lowers the rail's margin, so the port
table bounds it at 20 pF; the rail's own 300 pF of CQ sits inside the
block.

4.4 Supply step
---------------

The supply bench settles the block at 1.35 V, steps VDD to 1.95 V in 1 us
and back 20 us later; supply_step is OUT from 10 us after each edge, and
supply_peak the highest OUT throughout. In the sign-off run of section 6,
OUT stayed at 0.661 V to 0.711 V (40 values, worst at sf, 125 C) and
peaked at 0.729 V (fs, -40 C) against 1.00 V. The tests check the reading
just past each limit and on a garbled input.

4.5 Start-up
------------

The reference has a zero-current state in both loops. su is pulled low
only through XSU1, whose gate is VQ0, in series with XSU8, whose gate
carries a copy of the core current, so su stays high until both loops
run. While su is high and the core carries no current, kick is high and
XSU3 pulls pc down; a copy of the core current (XSU6 into the diode XSU7)
takes kick low as soon as the core conducts, before its slow nodes have
moved. A core that stops while VQ0 is still up arms the kick again (case
DR31, test ``test_reference_restarts_after_its_core_is_stopped``). With
both loops running, XSU3 is off and su is low. The powerup rows start
from 0 V on every node, with no node set, after ramps of 1 us and
100 us; the fault no_startup (XSU3 left out) leaves OUT at 0 V.

4.6 Mismatch and the pessimism of m
-----------------------------------

The kit draws one mismatch value per instance with the sigma of a single
finger, so a group written with m on a kit device carries about sqrt(m)
more mismatch on the schematic than the same group drawn finger by
finger. In REF, each mirror pfet, MA, MB, MR and each load of the core
amplifier is one instance of the summed width, which the kit scales
correctly; the rows that still carry the pessimism of m are the core
amplifier's tail (m = 4), the VQBUF input pair (m = 8), its loads
(m = 4) and MQ (m = 4), and through VQBUF's offset the vq_mismatch
figures of section 6. The schematic for LVS keeps the m groups.

5. Sizes
========

The table gives the sizes of the schematic. A finger count is given as m on
the kit device; every finger of a row is the same device.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
   * - MA, MB
     - nfet_01v8_lvt
     - one device of 40 x 2 um; one of 640 x 2 um (N = 16)
   * - MR
     - nfet_01v8_lvt
     - one device of 80 x 10 um
   * - PA, PB, PR
     - pfet_01v8_lvt
     - one device of 40 x 10 um each
   * - R1, R2
     - res_high_po 0.69 um
     - bars of 20 um: R1 5, R2 14 in series
   * - RP, RDA, RDB, RDR
     - res_high_po 0.69 um
     - 2 bars of 83.4 um in series each
   * - core amplifier CA, CB; RCA, RCB; CPA, CPB; tail
     - nfet; res_high_po 0.69 um; pfet; nfet
     - 40 x 6 um each; one bar of 104.5 um each; 20 x 20 um each; 4
       fingers of 2 x 2 um from a 0.42 x 20 um pfet
   * - pc capacitor
     - pfet MOS capacitor
     - 24 units of 10 x 10 um
   * - RS
     - res_high_po 0.69 um
     - 22 bars of 4.3 um, tap one bar below the top
   * - unit amplifier RA, RB; RPD, RPO
     - nfet; pfet
     - 40 x 6 um each; 10 x 10 um each
   * - pg capacitor behind RZ; RF
     - pfet MOS capacitor; res_high_po 0.69 um
     - 24 units of 10 x 10 um behind one bar of 80.1 um; RF one bar of
       80.1 um
   * - pfet units
     - pfet_01v8_lvt
     - fingers of 10 x 2 um, two to a unit (DET copies 5 x 2 um)
   * - MQ
     - nfet_01v8_lvt
     - 4 fingers of 5 x 0.35 um
   * - VQBUF pair, loads, tail
     - nfet, pfet, nfet
     - 8 fingers of 5 x 0.5 um; 4 of 5 x 0.7 um; 16 of 6 x 2 um
   * - VQBUF source into the rail
     - pfet_01v8_lvt
     - 9 units of pg (18 fingers of 10 x 2 um)
   * - CQ, RQ
     - nfet MOS capacitor, res_high_po 5.73 um
     - 354 units of 10 x 10 um (about 300 pF); 16 bars of 1 um in parallel
       (about 9 ohm)
   * - VQ0 filter capacitor
     - nfet MOS capacitor
     - 24 units of 10 x 10 um (about 20 pF)
   * - M1, M1R
     - nfet_01v8_lvt
     - 5 fingers and 1 finger of 2.86 x 1 um
   * - MC, MCR, MCB
     - nfet_01v8_lvt
     - 5 x 0.35 um per finger; MCB 1 x 2 um
   * - CC
     - pfet MOS capacitor, gate on M1
     - 4 fingers of 10 x 6 um (about 2 pF)
   * - ITH, Ih
     - pfet_01v8_lvt
     - 14 and 1 fingers of 5 x 2 um
   * - M2, MBP, MS
     - pfet_01v8_lvt
     - 320, 21 and 80 fingers of 5 x 1 um (generated)
   * - MSR
     - pfet_01v8_lvt
     - 5 fingers of 5 x 1 um
   * - M3
     - nfet_01v8_lvt
     - 20 fingers of 10 x 0.35 um (generated)
   * - RL, RLR
     - res_high_po 1.41 um
     - 4 bars of 4.54 um in parallel (340 ohm, generated); RLR 4 in series
   * - VBP capacitor
     - nfet MOS capacitor
     - 24 units of 10 x 10 um

6. Quiescent figures
====================

The figures below and in sections 4, 7 and 11 are those of one ``signoff
run signoff/classd_bias.toml`` on 2026-12-22 with every bench of
milestones 2b to 2e (``build/signoff/classd_bias``, run by ``make test``),
which ended in SIGNOFF OPEN: every binding and own row is met on the
schematic as ``ROW/schematic``, the three faults are caught, and the rows
themselves stay pending until the layout exists. The margin is the
distance from the worst value to the nearer limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, all points
     - Worst at
     - Margin
   * - vq
     - 0.62 V to 0.78 V
     - 0.657 V to 0.711 V (45 points)
     - sf, 1.95 V, 27 C
     - 37 mV
   * - iq
     - at most 500 uA
     - 314 uA to 423 uA (45 points)
     - sf, 1.95 V, -40 C
     - 77 uA
   * - vq_mismatch
     - 0.62 V to 0.78 V
     - 0.663 V to 0.707 V (160 samples)
     - tt, 1.95 V, 125 C, sample 33
     - 43 mV
   * - vq_powerup (own)
     - 0.62 V to 0.78 V
     - 0.661 V to 0.713 V (1 us and 100 us ramps, 40 values)
     - sf, 1.95 V, 125 C
     - 41 mV
   * - powerup_peak (own)
     - at most 1.00 V
     - 0.664 V to 0.794 V
     - fs, 1.95 V, -40 C
     - 206 mV
   * - zrail (own)
     - at most 25 ohm
     - 4.7 ohm to 19.0 ohm (40 values, at rest and sinking 0.75 mA)
     - ss, 1.35 V, 125 C
     - 6.0 ohm
   * - vq_release (own)
     - 0.62 V to 0.78 V
     - 0.666 V to 0.701 V (from 1.0 V and from 0 V)
     - ff, 125 C
     - 46 mV
   * - pm_ref (own)
     - at least 45 degrees
     - 65.6 to 85.8 degrees (40 values, core and unit loops)
     - fs, 1.95 V, -40 C, core
     - 20.6 degrees
   * - pm_rail (own)
     - at least 45 degrees
     - 57.6 to 79.3 degrees (120 values)
     - fs, 1.95 V, 125 C, sinking, 20 pF
     - 12.6 degrees
   * - supply_step (own)
     - 0.62 V to 0.78 V
     - 0.661 V to 0.711 V (40 values)
     - sf, 125 C
     - 41 mV
   * - supply_peak (own)
     - at most 1.00 V
     - 0.687 V to 0.729 V (10 values)
     - fs, -40 C
     - 271 mV
   * - vq_rhigh (own, crossing)
     - 0.62 V to 0.78 V
     - 0.638 V to 0.651 V (ff and sf, res high, 125 C)
     - sf, 1.95 V
     - 18 mV
   * - vq_powerup_rhigh (own, crossing)
     - 0.62 V to 0.78 V
     - 0.638 V to 0.651 V (8 values)
     - sf, 1.95 V
     - 18 mV
   * - zrail_rhigh (own, crossing)
     - at most 25 ohm
     - 5.2 ohm to 20.9 ohm (16 values)
     - sf, 1.35 V, 125 C
     - 4.1 ohm

The table gives vq, iq, zrail and powerup_peak at each corner over its
supply and temperature points, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - vq, V
     - iq, uA
     - zrail, ohm
     - powerup_peak, V
   * - tt
     - 0.673 to 0.693
     - 349 to 371
     - 5.0 to 17.6
     - 0.680 to 0.754
   * - ss
     - 0.686 to 0.707
     - 314 to 336
     - 5.4 to 19.0
     - 0.690 to 0.765
   * - ff
     - 0.662 to 0.681
     - 403 to 422
     - 4.7 to 16.0
     - 0.671 to 0.741
   * - sf
     - 0.657 to 0.677
     - 394 to 423
     - 4.9 to 16.7
     - 0.664 to 0.723
   * - fs
     - 0.691 to 0.711
     - 322 to 349
     - 5.1 to 18.2
     - 0.694 to 0.794

The mismatch of VQ has a sigma of 7.0 mV to 7.4 mV over the four points
of vq_mismatch in the same run (40 samples each), against the 5 mV that
the plan budgets for VQ0. The reference alone gives 4.17 mV (section 4.2);
the rest is VQBUF's offset, whose input pair, loads and MQ are m groups
and carry the pessimism of section 4.6, so these figures are an upper
bound on the schematic. The row holds with 43 mV of margin.

7. Transient figures
====================

The table gives the rows of the envelope path from the same run. b_swing,
vout_max and ripple run at both spacings, fall and rail_return at the fall
bench, and the edge rows at the ramp bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, all points
     - Worst at
     - Margin
   * - b_swing
     - 0.15 V to 0.30 V
     - 0.207 V to 0.289 V (40 points)
     - fs, 1.35 V, 125 C, 10 MHz (high); sf, 1.35 V, -40 C (low)
     - 11 mV
   * - vout_max
     - at most 1.00 V
     - 0.874 V to 0.992 V (40 points)
     - fs, 1.35 V, 125 C, 10 MHz
     - 8 mV
   * - ripple
     - at most 20 mV
     - 1.15 mV to 1.27 mV (40 points)
     - ff, 1.35 V, -40 C, 5 MHz
     - 18.7 mV
   * - fall
     - at most 15 ns
     - 0.68 ns to 6.84 ns (20 points)
     - fs, 1.35 V, -40 C
     - 8.16 ns
   * - fall_mismatch (own)
     - at most 15 ns
     - 4.91 ns to 7.71 ns (10 samples each at fs and ss, -40 C, 1.35 V)
     - fs, sample 7
     - 7.29 ns
   * - rail_return (own)
     - at most 5 %
     - 0.08 % to 2.41 % (20 points)
     - fs, 1.95 V, 125 C
     - 2.59 %
   * - edges, edges_corners (own)
     - exactly 2
     - 2 at every point (7 points)
     - none
     - none
   * - r_ratio (stretch)
     - 0.2 to 0.5
     - 0.35 to 0.70 (40 points, 23 outside)
     - fs, 1.35 V, -40 C, 5 MHz
     - missed by up to 0.20

b_v holds a short spike: when MS opens at the end of each injection, the
coupling of its 400 um gate lifts OUT by 20 mV to 45 mV for about 1 ns before
M3 takes it down (visible in both figures). The flat top of OUT sits 0.20 V
to 0.21 V above VQ at tt, as designed, so the spike sets the upper half of
the b_swing column and the top of vout_max. The low end of b_swing is sf,
where res low lowers RL more than the mirror raises I2.

With the unit current VQ0 / RS, B follows VQ0, so B and VQ are largest at
one point: vout_max reaches 0.992 V at fs, 1.35 V, 125 C, 10 MHz, 8 mV
under its limit, and b_swing 0.289 V there. The repair of the top of the
output (architecture section 4.3) is the next milestone.

The output is a one-sided train of pulses at the spacing, high for about
70 % of each envelope period, so its second harmonic is strong and of the
opposite sign to the reference paper's: r_ratio lies between 0.35 and 0.70,
and 17 of the 40 points (7 of 20 at 5 MHz, 10 of 20 at 10 MHz) fall inside
the stretch window. At tt with 0.20 V tones 5 MHz apart, the amplitude of
OUT at the spacing is 0.104 V against the 0.200 V of eq. (6) (case DR7,
reported by the sizing generator). Section 11 gives what this shape does to
the driver.

.. figure:: figures/classd_fall.png

   The fall after one 0.40 V tone stops at 130 ns, tt, 27 C, 1.5 V, from
   the same run of ``studies.classd_waveforms`` (2026-12-22): 1.61 ns
   from 90 % to 10 %, with the rail 0.96 % of the step away from its quiet
   level 3 ns after the 10 % crossing.

The three planted faults are caught in the same run as the table gives.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - no_startup
     - the start-up device XSU3 left out
     - vq_powerup: OUT down to 0 V, 37 of 40 values outside
   * - m3_one_finger
     - M3 drawn as one 10 um finger
     - fall: 15.79 ns at fs, 1.35 V, -40 C, 4 of 20 values outside
   * - pullup_1to1
     - M2 at the width of M3, MBP unchanged
     - b_swing: at most 0.075 V, 40 of 40 values outside

8. Quiescent current
====================

The table splits the supply current by branch, each at its own worst point
of the 45, from the run ``build/venv/bin/python -m studies.classd_quiescent``
on 2026-12-22 (``build/studies/classd_quiescent``). A branch is the sum of
the pfets that draw the supply current: source on VDD, or on a node that
only a chain of resistors ties to VDD (the degenerated mirrors of REF).
The total is the worst iq of the same run.

.. list-table::
   :header-rows: 1

   * - Branch
     - Plan
     - Schematic
     - Worst at
   * - reference core, PA, PB and PR
     - 50 uA with MR and the amplifiers
     - 7.3 uA
     - sf, 1.95 V, 125 C
   * - core amplifier
     - (above)
     - 8.2 uA
     - ff, 1.95 V, -40 C
   * - unit amplifier
     - (above)
     - 5.0 uA
     - ff, 1.95 V, 125 C
   * - start-up
     - 1 uA
     - 4.2 uA
     - ff, 1.95 V, 125 C
   * - RS and the VQ0 tap
     - 10 uA
     - 14.4 uA
     - sf, 1.95 V, -40 C
   * - nfet bias diode
     - none
     - 14.5 uA
     - sf, 1.95 V, -40 C
   * - VQBUF amplifier
     - 100 uA with the sink
     - 100.6 uA
     - sf, 1.95 V, 125 C
   * - VQBUF source into the rail
     - (above)
     - 129.7 uA
     - sf, 1.95 V, -40 C
   * - detector replica and cascode bias
     - none
     - 16.8 uA
     - sf, 1.95 V, -40 C
   * - detector M1 through ITH
     - 100 uA
     - 42.4 uA
     - sf, 1.95 V, -40 C
   * - MBP and its drain replica
     - 70 uA
     - 88.6 uA
     - sf, 1.95 V, -40 C
   * - inverters and gates
     - 5 uA
     - 22.6 uA
     - fs, 1.95 V, 125 C (res high)
   * - M2 with MS open
     - 10 uA
     - 7.1 uA
     - fs, 1.95 V, 125 C (res high)
   * - total
     - 346 uA (about 400 uA at res low)
     - 422.9 uA
     - sf, 1.95 V, -40 C

The new reference takes 24.7 uA in its core, amplifiers and start-up at
their separate worst points, against 87.6 uA for the loop, divider and
amplifier of milestone 2d. The rail's source went from 5 to 9 units of pg
in this milestone and takes 129.7 uA against 73.0 uA, which takes most of
that saving. The rail takes more than the plan: an amplifier fast enough for
the zrail row and an idle sink current that keeps MQ's transconductance.
The detector runs at half the plan's current, which the iq row needed.
The mirror currents rise with res low (ff and sf), which sets the worst
total. The unit test ``test_iq_is_the_sum_of_the_supply_branches`` checks
at tt that these branches add up to iq within 0.5 %.

The crossing runs of section 12 give iq at every crossing point, up to
460 uA (fs, 1.95 V, 125 C, res low).

9. Loops
========

Section 4.3 gives the loop-gain margins of REF and of the rail. The rail's
step response is run by ``studies.classd_quiescent`` (run of section 8):
0.75 mA is stepped into VQ for 400 ns. The table gives the settled step,
the peak above it right after the step, the dip at release, and the time
to stay within 5 % of the peak deviation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled step
     - Peak above it
     - Dip at release
     - Within 5 %
   * - tt, 1.5 V, 27 C
     - 5.49 mV
     - 2.23 mV
     - 1.05 mV
     - 7.1 ns
   * - ss, 1.35 V, 125 C
     - 8.34 mV
     - 1.57 mV
     - 0.52 mV
     - 9.3 ns
   * - ff, 1.95 V, -40 C
     - 4.08 mV
     - 2.11 mV
     - 1.23 mV
     - 5.3 ns
   * - sf, 1.35 V, -40 C
     - 4.82 mV
     - 1.34 mV
     - 0.41 mV
     - 5.9 ns
   * - fs, 1.95 V, 125 C
     - 6.37 mV
     - 3.32 mV
     - 1.89 mV
     - 8.7 ns

The peak is the damping resistor RQ taking the edge before the loop does,
not ringing: the rail settles without a second swing. RQ is 16 bars in
parallel, about 9 ohm: with 10 bars (14 ohm) the rail was 5.8 % of the step
away from its quiet level 3 ns after the fastest fall (fs, 1.95 V, 125 C),
and with 22 bars zrail rose to 23.2 ohm. The VBP loop was run the same way
with 2 uA stepped into rep; VBP moved by 3.2 mV to 6.0 mV with 0.4 % to
8.8 % of overshoot over the five locked corners.

The detector's rectification is run by the same study with X held at
1.0 V and one 1.85 GHz tone on RFIN. The table gives I1q and the average
current of M1 as a multiple of it for each tone amplitude. ITH turns the
injection on at 1.5 I1q and off at 1.4 I1q.

.. list-table::
   :header-rows: 1

   * - Corner
     - I1q
     - 0.05 V
     - 0.10 V
     - 0.20 V
     - 0.40 V
   * - tt, 1.5 V, 27 C
     - 32.5 uA
     - 1.05
     - 1.16
     - 1.49
     - 2.16
   * - ss, 1.35 V, 125 C
     - 27.3 uA
     - 1.04
     - 1.14
     - 1.46
     - 2.21
   * - ff, 1.95 V, -40 C
     - 39.2 uA
     - 1.05
     - 1.18
     - 1.49
     - 2.05
   * - sf, 1.35 V, -40 C
     - 42.1 uA
     - 1.05
     - 1.18
     - 1.49
     - 2.04
   * - fs, 1.95 V, 125 C
     - 26.2 uA
     - 1.04
     - 1.14
     - 1.46
     - 2.23

Two tones of 0.05 V each peak at 0.10 V, where I1 reaches at most 1.18 I1q,
under the 1.5 I1q that turns the injection on; two tones of 0.20 V peak at
0.40 V, where I1 reaches at least 2.04 I1q.

10. Benches
===========

Each bench is a deck written from a template into ``build/benches``; the
sign-off tool supplies the models, the supply and the block. Every bench
holds OUT with 20 pF and the CS gate of the bench driver of
``doc/sizing.rst``, with its RF input at 0 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - dc
     - operating point, RFIN at 0 V
     - vq_v (OUT), iq_ua (all current from VDD)
   * - powerup
     - VDD from 0 V in 1 us and in 100 us, every node at 0 V, 20 us of
       hold
     - vq_v (OUT averaged over the last 1 us), peak_v (highest OUT), each
       once for each ramp
   * - release
     - OUT held at 1.0 V and at 0 V for the operating point, then released
       for 5 us
     - vq_v (OUT averaged over the last 0.5 us), once for each level
   * - rail
     - 1 A of AC current into VQ, 1 MHz to 100 MHz, at rest and with
       0.75 mA sunk
     - zrail_ohm, the largest magnitude from 1 MHz to 30 MHz with the
       value at 30 MHz interpolated, once for each load
   * - twotone
     - two tones of tone_v around 1.85 GHz, spacing_hz apart, from 30 ns;
       read over one envelope period from half a period later, 30 ps steps
     - b_v (largest OUT minus OUT before the tones), vmax_v, ripple_mv
       (peak to peak); a post script gives r_ratio, amp_df_v and amp_2df_v
       by FFT of the same period
   * - fall
     - one tone of twice tone_v from 30 ns for 185 carrier periods, then
       500 ns without drive, 40 ps steps
     - t90_10_ns from the high level to the quiet level, rail_pct (VQ
       3 ns after the 10 % crossing, as a share of the step)
   * - ramp
     - one carrier whose amplitude rises from 0 V to 0.3 V in 500 ns and
       falls back in 500 ns, 30 ps steps
     - a post script gives edges, the crossings of VQ + B / 2, counted
       with a 5 mV dead band against carrier ripple, and ramp_b_v
   * - imd3
     - two tones of tone_v around 1.85 GHz, spacing_hz apart, from 30 ns,
       into RFIN and into two bench drivers, one biased by OUT and one by
       an ideal source set to OUT at the operating point of the same run;
       RFOUT of both, and OUT, written over two envelope periods from one
       period after the tones start, 25 ps steps
     - vq_fixed_v; a post script gives the lower and upper third-order
       sidebands of each copy in dBc against the nearer tone, by FFT, and
       improve_db (worse sideband of the fixed copy minus the worse of the
       copy on OUT)
   * - supply
     - VDD settled at 1.35 V, stepped to 1.95 V in 1 us and back 20 us
       later
     - settled_v (OUT from 10 us after each edge, four values), peak_v
       (highest OUT throughout)
   * - loop_ref, loop_rail (commands)
     - the netlist that sign-off hands the command, cut at pc and pg, or at
       the gate of MQ; double injection, 100 Hz to 10 GHz
     - pm_deg of each case (section 4.3); the command writes cases.txt
       with the margin, crossover and DC loop gain of each
   * - dc_rhigh, powerup_rhigh, rail_rhigh (commands)
     - the dc, powerup and rail decks with the crossing's res and cap
       corner written around the netlist that sign-off hands the command
     - the figures of the deck they wrap

``tests/test_classd_benches.py`` runs the benches on stand-ins of known
behaviour: a parallel tank whose peak and band edge are known by hand, an
RC that settles to 0.45 VDD, an RC step whose fall is 2.2 RC (also ten times
the limit, case DR8), and a sum of two cosines whose peaks and ratio are
known, and for imd3 a stand-in whose OUT is 0.70 V or 0.70 V plus eq. (1),
whose IMD3 must equal that of the driver alone under the same bias within
0.2 dB. ``tests/test_post.py`` checks the three post scripts on synthetic
waveforms, including chatter, ripple inside the dead band, windows that are
not whole envelope periods and, for imd3, a memoryless cubic whose IM3 is
known by hand (within 0.5 dB) and sidebands made unequal in both orders.

11. IMD3 of the driver
======================

The stretch row imd3_gain compares the bench driver biased by OUT with a
copy on a fixed source at the VQ of the same run (the imd3 bench). The
table gives, for each corner over its four supply and temperature points,
the worse sideband of each copy and improve_db, from the run of section 6.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fixed copy
     - Copy on OUT
     - improve_db
     - Sideband difference on OUT
   * - tt
     - -23.2 dBc to -15.9 dBc
     - -20.3 dBc to -14.6 dBc
     - -6.40 dB to 0.21 dB
     - up to 0.69 dB
   * - ss
     - -28.1 dBc to -17.3 dBc
     - -21.3 dBc to -15.0 dBc
     - -10.87 dB to -0.12 dB
     - up to 0.55 dB
   * - ff
     - -20.5 dBc to -14.7 dBc
     - -19.4 dBc to -14.4 dBc
     - -3.50 dB to 0.60 dB
     - up to 0.98 dB
   * - sf
     - -20.4 dBc to -14.6 dBc
     - -19.4 dBc to -14.4 dBc
     - -3.01 dB to 0.59 dB
     - up to 0.87 dB
   * - fs
     - -29.7 dBc to -17.7 dBc
     - -21.3 dBc to -15.0 dBc
     - -12.63 dB to -0.40 dB
     - up to 0.65 dB

The row asks for at least 1.0 dB and is missed at all 20 points. The
injection helps a little only at 1.35 V and 125 C (up to 0.60 dB at ff)
and costs most at 1.95 V, where the fixed copy is already linear
(-29.7 dBc at fs, -40 C). The two sidebands of the fixed copy agree within
0.1 dB; on OUT they part by up to 0.98 dB, the lower one worse at 17 of
the 20 points.

The injection study of the sizing report (section 6) reads OUT of the same
bench at tt, sf and fs and applies its parts to the driver alone, from the
run ``build/studies/imd3_injection`` on the schematic of milestone 2d,
with the former reference; it was not run again with the reference of
section 4. The table gives the parts of OUT over
two envelope periods and the IMD3 that each part alone gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean above VQ
     - At the spacing, delay
     - r, signed
     - Fixed bias
     - Parts at the spacing and twice it
     - The same with the mean
   * - tt, 27 C, 1.5 V
     - 0.145 V
     - 0.104 V, 17.1 ns
     - -0.58
     - -16.4 dBc
     - -22.8 dBc
     - -15.1 dBc
   * - sf, -40 C, 1.35 V
     - 0.146 V
     - 0.100 V, 15.0 ns
     - -0.62
     - -13.7 dBc
     - -18.4 dBc
     - -13.5 dBc
   * - fs, 125 C, 1.95 V
     - 0.139 V
     - 0.108 V, 19.5 ns
     - -0.51
     - -24.3 dBc
     - -40.3 dBc
     - -19.7 dBc

The parts at the spacing and at twice it improve the driver by 4.7 dB to
16.0 dB, as eq. (1) predicts, but the mean of the one-sided injection moves
the driver's bias up by about 0.14 V, where its IMD3 is worse (at tt,
-16.4 dBc at 0.70 V and -13.6 dBc at 0.80 V with no injection), and that
takes the gain back. The negative r comes from the same shape: OUT is high
for about 70 % of each envelope period and drops only near the nulls, where
eq. (1) with a positive r would be flat.

The threshold sets how long OUT stays high, so four ITH sizes were run in
the same study. The table gives improve_db for each.

.. list-table::
   :header-rows: 1

   * - ITH
     - tt
     - sf
     - fs
   * - 13 half fingers (1.4 I1q, milestone 2c)
     - -1.43 dB
     - -0.10 dB
     - -6.14 dB
   * - 14 half fingers (1.5 I1q, as built)
     - -0.97 dB
     - 0.23 dB
     - -4.96 dB
   * - 16 half fingers (1.7 I1q)
     - -0.03 dB
     - 0.95 dB
     - -3.19 dB
   * - 19 half fingers (2.0 I1q)
     - 0.63 dB
     - 1.39 dB
     - -5.20 dB

No size reaches 1.0 dB at all three corners. ITH was raised from 13 to 14
half fingers in milestone 2d, which left the outcome of every row and of
every crossing of that milestone's runs as it was. A run of the
crossing study with 16 half fingers lost both edges of the ramp bench at
three of the four points with res low at 125 C (ss at both supplies, fs at
1.95 V), because its 0.3 V carrier no longer reached the threshold, and
raised b_v to 0.302 V at fs, 1.35 V, 125 C with res low, so the threshold
was not raised further. Within this architecture the injection
is one-sided above VQ by construction, so the mean shift stays; imd3_gain
is printed with its best figure and gates nothing.

12. Crossing runs
=================

The locked corners pair ss and fs with res and cap high, and ff and sf with
res and cap low. The crossing study runs the benches at the points that the
specification's ranges allow and the corners leave out, on the schematic,
outside CI.

.. code-block:: text

   build/venv/bin/python -m studies.classd_crossings

Each point runs dc, powerup, rail and ramp, the twotone bench at 0.05 V,
0.20 V and 0.40 V tones 5 MHz apart, and the fall bench, each once, and
the supply bench at the points at 1.35 V. The slow and cold points (ss
and fs at -40 C) and the fast and hot point at low supply (ff and sf at
125 C, 1.35 V) keep their corner's res and cap, so for the rows run at
both supply and temperature ends they repeat points of the sign-off run;
they are listed for the rows run at the corner's own point. The table
gives every point from the run of 2026-12-22 with the reference of
section 4 (``build/studies/classd_crossings/report.txt``). b_v is at
0.20 V tones, vmax at 0.40 V, ripple at 0.05 V; vq_powerup is the lower
and peak the higher of the two ramps, zrail the higher of the two loads,
and supply_step the range of OUT after both edges.

.. csv-table::
   :header: "Point", "vq, V", "iq, uA", "b_v, V", "vmax, V", "ripple, mV", "fall, ns", "rail, %", "vq_powerup, V", "peak, V", "edges", "zrail, ohm", "supply_step, V"

   "ss, 1.35 V, -40 C, res high", 0.707, 330, 0.222, "0.927", 1.21, 5.84, 0.12, 0.707, 0.739, 2, 12.7, "0.696 to 0.707"
   "ss, 1.95 V, -40 C, res high", 0.696, 336, 0.222, "0.918", 1.15, 0.80, 1.34, 0.696, 0.765, 2, 12.2, "-"
   "fs, 1.35 V, -40 C, res high", 0.711, 327, 0.252, "0.961", 1.21, 6.84, 0.14, 0.711, 0.739, 2, 12.4, "0.701 to 0.711"
   "fs, 1.95 V, -40 C, res high", 0.701, 334, 0.240, "0.949", 1.15, 0.76, 1.79, 0.701, 0.794, 2, 11.9, "-"
   "ff, 1.35 V, 125 C, res low", 0.675, 406, 0.258, "0.930", 1.25, 2.72, 0.17, 0.670, 0.677, 2, 16.0, "0.666 to 0.674"
   "sf, 1.35 V, 125 C, res low", 0.671, 394, 0.230, "0.899", 1.22, 2.67, 0.12, 0.663, 0.670, 2, 16.6, "0.661 to 0.670"
   "ss, 1.35 V, -40 C, res low", 0.726, 445, 0.228, "0.952", 1.23, 6.40, 0.19, 0.726, 0.748, 2, 10.3, "0.716 to 0.726"
   "ss, 1.35 V, 125 C, res low", 0.722, 425, 0.266, "0.986", 1.20, 4.48, 0.44, 0.711, 0.721, 2, 15.5, "0.712 to 0.721"
   "ss, 1.95 V, -40 C, res low", 0.716, 452, 0.226, "0.941", 1.16, 0.77, 1.03, 0.716, 0.769, 2, 9.7, "-"
   "ss, 1.95 V, 125 C, res low", 0.712, 431, 0.252, "0.960", 1.16, 1.24, 1.40, 0.712, 0.719, 2, 14.5, "-"
   "fs, 1.35 V, -40 C, res low", 0.730, 440, 0.259, "0.987", 1.23, 7.36, 0.19, 0.730, 0.745, 2, 10.0, "0.721 to 0.730"
   "fs, 1.35 V, 125 C, res low", 0.725, 445, 0.293, "1.017 (miss)", 1.22, 4.87, 0.60, 0.716, 0.730, 2, 15.1, "0.717 to 0.724"
   "fs, 1.95 V, -40 C, res low", 0.721, 450, 0.247, "0.966", 1.17, 0.72, 1.36, 0.721, 0.786, 2, 9.4, "-"
   "fs, 1.95 V, 125 C, res low", 0.717, 460, 0.280, "0.991", 1.17, 1.19, 1.90, 0.717, 0.726, 2, 14.1, "-"
   "ff, 1.35 V, -40 C, res high", 0.662, 306, 0.218, "0.883", 1.24, 2.29, 0.50, 0.662, 0.696, 2, 13.0, "0.651 to 0.662"
   "ff, 1.35 V, 125 C, res high", 0.651, 302, 0.250, "0.899", 1.24, 2.56, 0.37, 0.647, 0.654, 2, 19.9, "0.642 to 0.651"
   "ff, 1.95 V, -40 C, res high", 0.651, 313, 0.212, "0.870", 1.19, 0.72, 1.54, 0.651, 0.748, 2, 12.5, "-"
   "ff, 1.95 V, 125 C, res high", 0.643, 314, 0.237, "0.877", 1.20, 1.16, 2.06, 0.643, 0.668, 2, 18.9, "-"
   "sf, 1.35 V, -40 C, res high", 0.658, 308, 0.201, "0.859", 1.23, 2.24, 0.39, 0.658, 0.694, 2, 13.5, "0.647 to 0.658"
   "sf, 1.35 V, 125 C, res high", 0.648, 290, 0.223, "0.868", 1.21, 2.56, 0.24, 0.642, 0.648, 2, 20.9, "0.638 to 0.647"
   "sf, 1.95 V, -40 C, res high", 0.647, 314, 0.204, "0.849", 1.18, 0.76, 1.20, 0.647, 0.719, 2, 12.8, "-"
   "sf, 1.95 V, 125 C, res high", 0.638, 295, 0.214, "0.849", 1.18, 1.22, 1.43, 0.638, 0.655, 2, 19.6, "-"

The block keeps working at every point: it starts, injects, falls and
holds its rail. With the reference of section 4, VQ spans 0.638 V to
0.730 V over the crossings, against 0.607 V to 0.763 V with the former
reference; the eight vq and vq_powerup cases with res high at ff and sf,
125 C, now pass (at least 0.638 V), and the same cases are own rows of
the sign-off run (vq_rhigh, vq_powerup_rhigh, with zrail_rhigh),
written by command benches that wrap the netlist that sign-off hands
them in the crossing's res and cap corner. Command benches were chosen
over [[corner]] entries: two more corners beside the five would run every
bench at both crossings, about 40 % more points in a sign-off run that
already takes most of CI's time on 2 cores, where the commands run only
the three benches that the crossing stresses (case DR26).

One row misses: vout_max reaches 1.017 V at fs, 1.35 V, 125 C with res
low, over the 1.00 V limit, and six of the seven former vout_max misses
now pass at 5 MHz (0.952 V to 0.991 V). B follows the unit current into
RL, so the top of OUT is largest where VQ is; the repair is the next
milestone (architecture section 4.3). The case stays in
``tests/test_crossings.py`` and is listed in ``tests/misses`` with its
figure.

Rows that pass at a crossing with little left: b_v reaches 0.293 V at fs,
1.35 V, 125 C with res low (7 mV under 0.30 V), zrail 20.9 ohm at sf,
1.35 V, 125 C with res high, and iq 460 uA at fs, 1.95 V, 125 C with res
low. Extraction will spend these margins, so the same runs are repeated
on the extracted netlist with milestone 3.

13. Open items
==============

The layout and with it drc, lvs, pex and the out_vdd_short fault come with
milestone 3. The stretch rows are measured and missed: r_ratio at 23 of 40
points (section 7), imd3_gain at all 20 (section 11). The crossings miss
vout_max at one point, fs, 1.35 V, 125 C with res low (section 12), and
vout_max keeps 8 mV of margin at the locked corners; both belong to the
repair of the top of the output. The offset of VQBUF runs from -23.2 mV to
+6.0 mV over the reviewer's points against the +/- 5 mV line of the budget
(design review DR29); the rows hold, and the same amplifier is moved by
the repair of the top of the output. VQ0's supply step reaches 5.8 mV in
the feasibility study, 0.8 mV over its budget line (section 4.2), while
the block's supply_step row holds. The lowest OUT that the review found
lay at 50 C, inside the temperature range and between the rows' points
(DR32). The VQBUF tail runs under its saturation voltage at the cold
corners (design review DR20). zrail keeps 6.0 ohm and rail_return 2.59 %
of margin on the schematic, which extraction will spend.
