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
``build/schematic/classd_bias.spice``. The injection devices (RL, M3, M2, MBP,
MS and MSR) take their sizes from the committed file of the sizing generator
(``doc/sizing.rst``); the others are set in ``coabias/blocks/classd_bias.py``.
Only kit devices are used: nfet_01v8_lvt, pfet_01v8_lvt, res_high_po, MOS
capacitors built from the two transistors, and the MIM capacitor CC
(section 15.4), the block's one capacitor that is not a MOS capacitor. There is no layout
yet (milestone 3), so every figure below is from the schematic.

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
       so VQ0 = VR x 35/33 and every mirror current is a unit of pg
       (section 4)
   * - VQBUF
     - folded amplifier QA, QB, QSA, QSB, QNA, QNB; MQ, source units, CQ
       behind RQ
     - holds VQ at VQ0 (filtered to vq0f) and sinks the injection and the
       charge of each fall (section 4.7)
   * - DET
     - M1, M1R, cascodes MC and MCR, CC, RG, CG
     - M1 (five fingers of M1R) is biased from M1R through RG and takes
       RFIN through CC, a MIM capacitor; its rectified current I1 leaves
       through MC
   * - CMP
     - ITH, Ih, C1, the E gate, NOR and NAND, drivers
     - ITH = 1.5 I1q meets I1 at X; E = NOR(X, su_d) goes high above the
       threshold and is buffered to EB; G3 = NOR(EB, g3_s) falls at once
       and rises once GS has risen, GS = NAND(EB, gs_s) rises at once and
       falls once G3 has fallen, g3_s and gs_s being GS and G3 each
       inverted through three inverters (section 15.3); Ih = 0.1 I1q
       leaves ITH while E is high. The plan's C1 is
       left out: X's own capacitance already keeps the carrier off the
       comparison, and with C1 X could not recover within the envelope
       nulls at 10 MHz spacing
   * - DRV
     - M2, MS, M3, M3D, RL
     - MS ties M2's source to VDD while GS is low, and M2 at VBP drives I2
       into OUT; M3, body on VQ, ties OUT to VQ while G3 is high; M3D
       takes back the charge of G3's edge (section 15.2)
   * - VBP
     - MBP, MSR, IBP sink, TOP branch and RLR, replica amplifier, XCBP
     - MBP's source sits on MSR, MS scaled by MBP to M2, and its drain on
       the IBP sink; the amplifier sets VBP so that this drain equals VQ
       plus IBP times RLR, the top of OUT; XCBP and XCBI hold VBP to
       MBP's source, so M2's source-to-gate voltage stays put above the
       loop's bandwidth (section 13)

A unit of the reference is two pfet fingers of 10 x 2 um on pg and carries
12.2 uA at tt. No bench gives ngspice a node set: the dc, release and rail
benches find the running state from the operating point, and the powerup
bench starts from 0 V everywhere (section 4.5).

su is high until the reference runs. It arms the kick of the start-up
and holds the tail bias of the core amplifier on (section 4.5). E takes
su_d, not su. su_d rises through XSDP some time after su and falls some
10 us after it, so E is free to follow X for a while in every power-up.
In a power-up from 0 V nothing is injected then, because VBP and pg rise
with VDD and keep M2 and the rail's source XPSRC off; after a short
power-off they do not (section 16).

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

The unit loop drives one unit of pg (XPRS) into RS, 35 bars of 2.34 um with
the tap two bars below the top, and its amplifier (RA, RB, loads RPD and
RPO) holds the tap at VR, so VQ0 = VR x 35/33 and one unit is VQ0 / RS.
The tap sat one bar below the top of 22 bars of 4.3 um until VQBUF lost its
offset; the finer bars raise VQ by 8.6 mV at tt to centre it in its window
(section 6.2), and their length was chosen to keep the unit current at
its former value.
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
     - 0.665 V to 0.787 V (+/- 60.7 mV)
     - 0.658 V to 0.744 V (+/- 43.1 mV)
     - 0.655 V to 0.745 V (+/- 45.4 mV)
   * - supply step, 1.35 V to 1.95 V
     - +/- 5 mV
     - +20.1 mV to +23.4 mV
     - -0.2 mV to +0.1 mV
     - +2.5 mV to +5.9 mV
   * - sigma over 40 samples
     - 5 mV (15 mV of 3 sigma)
     - 3.95 mV
     - 3.18 mV
     - 4.17 mV
   * - core loop phase margin
     - at least 45 degrees (row pm_ref)
     - no amplifier
     - -27.2 to -14.6 degrees
     - 59.2 to 80.4 degrees
   * - reference supply current
     - none
     - 26.9 uA to 44.2 uA
     - 30.6 uA to 53.1 uA
     - 30.4 uA to 53.2 uA

The mirror core repeats case DR24: MB's drain follows VDD and VQ0 rises
by about 20 mV over the supply span. The plan's core meets the budget in
level, supply and mismatch, but its loop is unstable at every point: with
MB's gate on MA's drain, the loop through the amplifier and pc has two
high-impedance nodes, ref_a and pc, each with a pole near the other. The
run before this one, with 16 units on pc and 10 x 10 um core loads, gave
-6.7 to 1.4 degrees; neither run came near 45 degrees.
The built core makes MB a diode too, which turns ref_b into a low
impedance and leaves pc the one dominant node; it pays for it with a
supply step of 2.5 mV to 5.9 mV (the output impedance of PA and PB across
the degeneration), whose top end is 0.9 mV over the 5 mV budget of VQ0,
and with a sigma of 4.17 mV. The block's own supply_step row holds with
50 mV of margin (section 4.4). The widest spreads at one point of the others
are 61.0 mV over the process corners, 21.5 mV over the poly sheet and
10.2 mV over temperature. The tap of RS at 35/33 raised VQ0 by 1.3 % to
centre VQ (section 6.2), and the spread over the 90 points grew with it
to +/- 45.4 mV, 0.4 mV past the budget line of VQ0; the block's rows hold
at every point with the margins of section 6. The core amplifier's pair
grew from 40 x 6 um to 80 x 12 um in the same repair, for the sigma of VQ
at its lowest and highest points (section 6.2), and the core loop's least
margin fell from 65.6 to 59.2 degrees. The run is of 2026-12-23, after both
changes; the sizes of the study are those of section 5.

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
VBP loop is cut the same way at VBP (section 13.1). The tests check the measurement on a two-pole loop of known margin (within 2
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
     - 59.5 degrees
     - fs, 1.95 V, -40 C
     - 39 kHz
   * - unit (pm_ref)
     - 20
     - 74.2 degrees
     - ss, 1.95 V, -40 C
     - 0.91 MHz
   * - rail at rest, 0 pF and 20 pF (pm_rail)
     - 40
     - 59.7 degrees
     - fs, 1.95 V, 125 C, 20 pF
     - 27 MHz
   * - rail sinking 0.75 mA (pm_rail)
     - 40
     - 49.9 degrees
     - ff, 1.95 V, 125 C, 20 pF
     - 50 MHz
   * - rail injecting (pm_rail)
     - 40
     - 53.8 degrees
     - ff, 1.95 V, 125 C, 20 pF
     - 50 MHz

At 125 C with res low, where the review of the former schematic found 38
to 42 degrees, the core loop keeps 72.5 to 80.4 degrees and the unit loop
82.3 to 83.0 degrees (ff and sf). The VQ0 filter is outside both loops.
More capacitance on the VQ pin lowers the rail's margin, so the port
table bounds it at 20 pF; the rail's own 340 pF of CQ sits inside the
block.

4.4 Supply step
---------------

The block shares VDD with the PA, whose supply can step. Two benches settle
the block at 1.35 V, step VDD to 1.95 V in 1 us or in 10 ns (the parameter
edge_s) and back 20 us later, and write OUT, VQ and VDD at every time
point: ``supply`` at rest, and ``supply_inject`` with X held at 0.3 V
from the start by a bench source on the inner net, so that the injection
runs through both edges as under a long burst above the threshold. The
post script reads the highest OUT over the whole run (peak_v), the lowest
and highest OUT from the first edge to the end at rest (vq_v, vq_low_v,
vq_high_v) and the rail over the same span (rail_v). It refuses a run
whose VDD does not step, whose waveform does not cover the run, and a run
whose OUT stands more than 0.1 V above VQ before the step at rest, or
less with X held, so a force that misses X fails rather than passing at
rest. The powerup_inject bench is the powerup bench with X held the same
way and a hold of 40 us; it prints no figure when OUT does not end the
hold 0.1 V above VQ.

On the schematic before this repair the step lifted VQ by up to 45 mV for
several microseconds (case SR3). The tail bias of the core amplifier,
XCTB, had VDD as its source-to-gate voltage, so a step moved the tail
current about 2.6 times at once (1.4 uA to 3.7 uA at ss, 125 C, in
operating points of the candidates, which the project does not keep). The amplifier's pfet mirror follows a tail step
only after the pole of its 20 x 20 um diode, so for some 0.6 us its output
current is out of balance, and the charge lands on pc, which falls
behind VDD (pc's lag). The core current rises by
lag / (n VT + I RD), VR by that share of I R2 + n VT, and the excursion
decays with the core loop. XCTB's gate is now carried with VDD by XCTF (24
units of pfet_01v8_lvt in inversion) and returns to VSS through RTF (32
bars of res_high_po 0.35 um, 80 um long) over about 50 us, ten times the
core loop's time constant, so the loop follows the tail's change. XCTS
holds the gate at VSS while su is high, so the tail still runs at once
in a power-up. The candidate named in the review, 48 units on pc in place
of 24, halves the lag but slows the core loop, whose tail must slew the
larger capacitor: in the same candidate runs OUT stood at 0.58 V (48
units) and 0.03 V (72 units) 20 us after a 1 us ramp at ss, 1.35 V,
125 C, so vq_powerup failed, and the change was not kept.

A fast edge lifts the injection by a second path. MS's gate sits at VSS
while injecting, so its drop falls as VDD rises and M2's source rises by
more than VDD, while XCBP used to hold VBP to VDD alone. XCBP now holds
VBP to bp_s, MBP's source, which MSR keeps at M2's source (section 13.1).
What is left of a 10 ns edge is M2's own output conductance over the
0.6 V step of its source-to-drain voltage, which the VBP loop removes in
about 0.3 us.

The tests check the hand figure once, on the schematic with the former
tail, at fs, res low, 1.35 V, 125 C and a 1 us edge: the excursion must
lie between half the figure from pc's lag and the whole of it, and its
decay toward the level at 1.95 V within 0.4 to 1.0 of 1 / (2 pi f_c) of
the core loop (``tests/test_supply_step.py``). The post script is checked
on written waveforms just past each limit, on peaks and extremes in both
orders, on a one-sample peak, on a state before the step that does not
match the bench, and on missing or garbled files (``tests/test_supply.py``),
and both benches and the crossing command on a stand-in whose VQ follows
VDD with a 2 us time constant.

The run ``build/venv/bin/python -m studies.classd_supply_step`` on
2026-12-23 (``build/studies/classd_supply_step/report.txt``) sweeps both
benches at every corner and crossing at -40 C, 0 C, 30 C, 60 C, 90 C and
125 C with both edges, power-up with the injection on at both supply
ends and -40 C, 30 C and 125 C, and 40 mismatch samples at the extremes.
No point misses. The table gives the extremes and their samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of the sweep
     - At
     - 40 samples
   * - lowest OUT at rest
     - 0.6533 V
     - sf, res high, 1.35 V, 30 C, 10 ns
     - mean - 3 sigma 0.6367 V (sigma 5.44 mV)
   * - highest OUT at rest
     - 0.7464 V
     - fs, res low, 1.35 V, 125 C, 10 ns
     - mean + 3 sigma 0.7612 V (sigma 5.02 mV)
   * - highest OUT, injection on
     - 0.9682 V
     - fs, res low, 1.35 V, 125 C, 10 ns
     - mean + 3 sigma 0.9930 V (sigma 8.53 mV)
   * - highest OUT in power-up, injection on
     - 0.9470 V
     - fs, res low, 1.95 V, 125 C, 1 us ramp
     - mean + 3 sigma 0.9717 V (sigma 8.44 mV)

The same run gives the repair against the schematic before it at those
points. The former design has XCTB's gate on VSS, XCBP to VDD and E
gated by su itself; "tail filter only" keeps the rest of the former
design.

.. list-table::
   :header-rows: 1

   * - Variant
     - OUT injecting, 10 ns edge
     - OUT at rest, 10 ns edge
     - lowest OUT at rest
     - power-up injecting
   * - former
     - 0.9952 V
     - 0.7861 V
     - 0.6245 V
     - 0.9746 V
   * - former, 48 units on pc
     - 0.9895 V
     - 0.7674 V
     - 0.6390 V
     - 0.9441 V
   * - tail filter only
     - 0.9895 V
     - 0.7463 V
     - 0.6533 V
     - 0.9710 V
   * - present
     - 0.9682 V
     - 0.7464 V
     - 0.6533 V
     - 0.9470 V

The supply benches run at a largest time step of 20 ns and the power-up
benches at 50 ns, against 5 ns and 10 ns before; the same run puts the
extremes within 0.1 mV of the finer steps (section 6 of its report), and
a run takes about a third of the time. Power-up with the injection on peaks
where the reference settles after su lets go; E now follows su_d, which
falls some 10 us after su (section 4.5), so the injection waits for the
reference.

Own rows hold the steps at the points the sweep found: supply_step and
supply_peak at rest and supply_peak_inject at every locked corner, at
1.35 V, both temperature ends and both edges; supply_step_rlow and
supply_peak_inject_rlow with res and cap low at ss and fs;
supply_step_rhigh with res and cap high at ff and sf, also at 30 C;
powerup_peak_inject at every corner and powerup_peak_inject_rlow at ss
and fs with res and cap low, at both supply and temperature ends; and
supply_inject_3sigma, powerup_inject_3sigma, supply_step_3sigma_high and
supply_step_3sigma_low with 40 samples at the four extremes of the table
above. Section 6 gives their figures in the sign-off run.

4.5 Start-up
------------

The reference has a zero-current state in both loops. su is pulled low
only through XSU1, whose gate is VQ0, in series with XSU8, whose gate
carries a copy of the core current, so su stays high until both loops
run. While su is high and the core carries no current, kick is high and
XSU3 pulls pc down; a copy of the core current (XSU6 into the diode XSU7)
takes kick low as soon as the core conducts, before its slow nodes have
moved. A core that stops while VQ0 is still up arms the kick again (case
DR31, test ``test_reference_restarts_after_a_longer_stop``; the
5 us stop of the first test no longer takes OUT out of its window with the
larger CQ, and that test is a listed miss). With
both loops running, XSU3 is off and su is low. The powerup rows start
from 0 V on every node, with no node set, after ramps of 1 us and
100 us; the fault no_startup (XSU3 left out) leaves OUT at 0 V.

While su is high, XCTS holds the gate of the core amplifier's tail bias
at VSS, so the filter of section 4.4 does not delay the tail. su_d, the
signal that keeps E low, rises some time after su through XSDP, a long
pfet whose leakage at the fast hot corners stays far under what RSD
draws, so E is free for a while in every power-up (section 3); su_d
falls through RSD (27 bars of res_high_po 0.35 um, 80 um long) onto
XCSD (8 units of nfet MOS capacitor) some 10 us after su. After su lets
go the reference overshoots: VQ0 reached 0.944 V at fs, res high,
1.95 V, -40 C in the review's run (design review DR45, DR46), and with
the injection on OUT followed it. OUT at rest still overshoots the vq
window there during power-up (0.8475 V, the listed miss
``test_out_stays_in_the_vq_window_once_it_is_up``), which powerup_peak
bounds at 1.00 V; no row holds OUT at rest under 0.78 V while the block
powers up.

4.6 Mismatch and the pessimism of m
-----------------------------------

The kit's models divide each device's mismatch by sqrt(l w mult), where
mult is a parameter of the kit's subcircuit that m on the instance does
not set, so a group written with m on a kit device draws one value with
the sigma of a single finger and carries about sqrt(m) more mismatch on
the schematic than the same group drawn finger by finger. In REF, each mirror pfet, MA,
MB, MR and each load of the core amplifier is one instance of the summed
width, which the kit scales correctly, and so is every device of VQBUF's
amplifier except its tail. The m groups left on the path of VQ are the
core amplifier's tail (m = 4), the VQBUF tail (m = 12), the unit into RS
and the rail's source units, whose mismatch the loops hold off VQ to first
order. Section 6.2 gives the share of sigma that the groups carry. The
devices that set B, whose fingers are too narrow for a summed instance
inside the kit's bins (M2, MBP, MS, MSR, the IBP sink, the TOP branch and
the nfet bias XPNG and XNG), carry their finger count in mult as well as
in m, which scales the kit's mismatch to the group, so the three-sigma
rows of B and OUT's top (section 15.5) are not pessimistic by sqrt(m).
The schematic for LVS keeps the m groups.

4.7 Rail amplifier
------------------

VQBUF's amplifier is a folded current mirror. The input pair QA (gate VQ)
and QB (gate vq0f) shares the tail XQT, six units of the nfet mirror ng.
Each drain sits under a fixed source of 3.5 units of pg (QSA, QSB, 70 x
2 um each, the unit pfets' own length), so three units pass each input
device and half a unit folds. Side A folds into the diode QNA, side B into
the output q_g, and QNB copies side A's folded current onto q_g. QNA and
QNB are 2.38 x 1 um, the density of MQ when MQ carries its idle 12 units, so
q_n sits at q_g when VQ equals vq0f and every pair of the amplifier sees
one drain voltage at every corner and supply. The loop passes QA, the
diode QNA and QNB to MQ; the fixed sources carry no signal, so their
gates stay on pg and their matching is that of 70 x 2 um devices.

The former amplifier, a five-transistor OTA with its output at MQ's gate
and its diode at VDD - VSG, ran from -23.2 mV to +6.0 mV (case DR29). In
the runs that chose the topology, which the project does not keep, a
symmetrical OTA with pfet mirrors on both sides removed the systematic
part, but its pfet mirrors carried the loop and dominated the sigma of
the offset: a pfet mirror long enough to match put a pole at its diode
that took pm_rail under 45 degrees, and degenerating it took zrail over
25 ohm. The folded amplifier keeps only nfets in the loop.

The table gives the offset VQ - vq0f (the dc bench's vqbuf_offset_mv) at
each corner and crossing over both supply ends and -40 C to 125 C in 10 C
steps, from the run ``build/venv/bin/python -m studies.classd_vq_spread``
on 2026-12-23 (``build/studies/classd_vq_spread/report.txt``, section
6.1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Res and cap
     - Offset, mV
   * - tt
     - nominal
     - -0.25 to +0.08
   * - ss
     - high (locked)
     - -0.28 to +0.04
   * - ss
     - low (crossing)
     - -0.45 to -0.17
   * - ff
     - low (locked)
     - -0.24 to +0.13
   * - ff
     - high (crossing)
     - -0.12 to +0.30
   * - sf
     - low (locked)
     - -0.44 to -0.14
   * - sf
     - high (crossing)
     - -0.31 to +0.02
   * - fs
     - high (locked)
     - -0.10 to +0.35
   * - fs
     - low (crossing)
     - -0.26 to +0.13

The offset runs from -0.45 mV (ss, res low, 1.35 V, -30 C) to +0.35 mV
(fs, res high, 1.95 V, 125 C), against the +/- 5 mV line of the budget
(architecture section 4.1). Over 40 mismatch samples its sigma is 2.05 mV
to 2.13 mV at the three points of section 6.2. The own rows vqbuf_offset,
vqbuf_offset_rhigh and vqbuf_offset_rlow hold it at every corner and
crossing (section 6). While the rail sinks 0.75 mA, VQ sits 2.9 mV to
6.1 mV above vq0f over the corners and crossings at both supply and
temperature ends: that is the rail's DC impedance, which zrail holds, and
not an offset of the amplifier (design review DR33).

The amplifier takes 7 units (102.0 uA at its worst point, section 8). Its
first sizes had sources of 4 units, which put mean + 3 sigma of the supply
current at 503.8 uA at its worst crossing (design review DR34). Over the
corners and crossings at the supply and temperature ends the tail keeps
0.098 V to 0.188 V of drain voltage, at least 2.8 mV above its saturation
voltage (ss, res low, 1.35 V, -40 C), from the run of section 6.1 (case
DR20).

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
     - 80 x 12 um each; one bar of 104.5 um each; 20 x 20 um each; 4
       fingers of 2 x 2 um from a 0.42 x 20 um pfet
   * - pc capacitor
     - pfet MOS capacitor
     - 24 units of 10 x 10 um
   * - tail filter XCTF, RTF; XCTS
     - pfet MOS capacitor; res_high_po 0.35 um; nfet_01v8_lvt
     - 24 units of 10 x 10 um; 32 bars of 80 um in series; 0.42 x 4 um
   * - RS
     - res_high_po 0.69 um
     - 35 bars of 2.34 um, tap two bars below the top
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
     - one device of 20 x 0.35 um
   * - VQBUF pair QA, QB; sources QSA, QSB; mirror QNA, QNB; tail
     - nfet, pfet, nfet, nfet
     - 30 x 0.6 um each; 70 x 2 um each (3.5 units of pg); 2.38 x 1 um
       each; 12 fingers of 6 x 2 um
   * - VQBUF source into the rail
     - pfet_01v8_lvt
     - 9 units of pg (18 fingers of 10 x 2 um)
   * - CQ, RQ
     - nfet MOS capacitor, res_high_po 5.73 um
     - 400 units of 10 x 10 um (about 340 pF); 14 bars of 1 um in parallel
       (about 10 ohm)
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
     - MIM capacitor cap_mim_m3_1, bottom plate on RFIN
     - 32 x 32 um (2.0 pF at tt, 1.8 pF to 2.3 pF over the cap corners)
   * - ITH, Ih
     - pfet_01v8_lvt
     - 14 and 1 fingers of 5 x 2 um
   * - M2, MBP
     - pfet_01v8_lvt
     - 320 and 23 fingers of 5 x 1 um (generated)
   * - MS, MSR
     - pfet_01v8_lvt
     - 32 fingers of 2.5 x 0.5 um; 2 fingers of 2.88 x 0.5 um (generated)
   * - M3, M3D
     - nfet_01v8_lvt
     - 20 fingers of 10 x 0.35 um (generated); M3D 16 fingers of the same
   * - logic
     - nfet_01v8_lvt, pfet_01v8_lvt at L = 0.35 um
     - EB buffer and the two sense chains of 3 inverters, nfet 1 um and
       pfet 2 um and 1 um; G3's input inverter 2 and 2 um and driver 15
       and 10 um; M3D's inverter 4 and 1 um; GS's driver 2 fingers of 10
       and 20 um
   * - RL, RLR
     - res_high_po 1.41 um
     - 4 bars of 4.54 um in parallel (340 ohm, generated); RLR 3 in series
   * - VBP amplifier XBA, XBB; RVA, RVB; XBPD, XBPO; tail
     - nfet; res_high_po 0.69 um; pfet_01v8_lvt; nfet
     - 2 x 6 um each; 2 bars of 80 um in series each; 4 x 2 um each; 2
       fingers of 2 x 2 um (a third of a unit)
   * - VBP capacitors XCBP, XCBI
     - pfet_01v8_lvt in accumulation (gate on bp_s, the rest on VBP) and
       in inversion (gate on VBP, the rest on bp_s)
     - 96 units of 10 x 10 um each (about 44 pF to 70 pF together, from
       the unit table of section 13.1)
   * - su_d: INVSU; XSDP; RSD; XCSD
     - logic inverter; pfet_01v8_lvt; res_high_po 0.35 um; nfet MOS
       capacitor
     - 1 and 2 um at L = 0.35 um; 0.42 x 4 um; 27 bars of 80 um in
       series; 8 units of 10 x 10 um

6. Quiescent figures
====================

The figures below and in sections 4, 7, 11 and 13 are those of one
``signoff run signoff/classd_bias.toml`` on 2026-12-23 with every bench of
milestones 2b to 2e, made by ``make test`` in a clean clone of the repair
of section 4.4 (``build/signoff/classd_bias``). It ended in SIGNOFF OPEN:
every binding and own row is met on the schematic as ``ROW/schematic``,
the four planted faults are caught, and the rows themselves stay pending
until the layout exists. Rows that the repair moved by under 1 mV (or
1 % of their margin) keep the figures of the run before it, on the
schematic of ef74ab7, and so do the IMD3 tables of section 11 and the
crossing runs of section 12, which were not run again; in the sign-off
run imd3_gain reads -6.76 dB to +0.53 dB and r_ratio 0.346 to 0.709. The margin is the distance from the worst value to
the nearer limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, all points
     - Worst at
     - Margin
   * - vq
     - 0.62 V to 0.78 V
     - 0.673 V to 0.725 V (45 points)
     - sf, 1.35 V, 27 C
     - 53 mV
   * - iq
     - at most 500 uA
     - 314 uA to 425 uA (45 points)
     - sf, 1.95 V, -40 C
     - 75 uA
   * - vq_mismatch
     - 0.62 V to 0.78 V
     - 0.688 V to 0.713 V (160 samples)
     - tt, 1.95 V, 125 C, sample 36
     - 67 mV
   * - vq_powerup (own)
     - 0.62 V to 0.78 V
     - 0.675 V to 0.726 V (1 us and 100 us ramps, 40 values)
     - fs, 1.95 V, 125 C
     - 54 mV
   * - powerup_peak (own)
     - at most 1.00 V
     - 0.675 V to 0.848 V
     - fs, 1.95 V, -40 C
     - 152 mV
   * - powerup_peak_inject (own)
     - at most 1.00 V
     - 0.856 V to 0.932 V (1 us and 100 us ramps, 40 values)
     - fs, 1.95 V, 125 C
     - 68 mV
   * - powerup_peak_inject_rlow (own, crossing)
     - at most 1.00 V
     - 0.919 V to 0.947 V (16 values)
     - fs, res low, 1.95 V, 125 C
     - 53 mV
   * - powerup_inject_3sigma (own)
     - mean + 3 sigma at most 1.00 V
     - 0.9717 V (40 samples, 1 us ramp)
     - fs, res low, 1.95 V, 125 C
     - 28.3 mV
   * - zrail (own)
     - at most 25 ohm
     - 4.9 ohm to 21.7 ohm (40 values, at rest and sinking 0.75 mA)
     - ss, 1.35 V, 125 C
     - 3.3 ohm
   * - vq_release (own)
     - 0.62 V to 0.78 V
     - 0.692 V to 0.725 V (from 1.0 V and from 0 V)
     - fs, 125 C
     - 55 mV
   * - pm_ref (own)
     - at least 45 degrees
     - 59.5 to 83.0 degrees (40 values, core and unit loops)
     - fs, 1.95 V, -40 C, core
     - 14.5 degrees
   * - pm_rail (own)
     - at least 45 degrees
     - 49.9 to 67.9 degrees (120 values)
     - ff, 1.95 V, 125 C, sinking, 20 pF
     - 4.9 degrees
   * - supply_step (own)
     - 0.62 V to 0.78 V
     - 0.678 V to 0.725 V (20 points, 1 us and 10 ns edges)
     - fs, 1.35 V, -40 C, 10 ns
     - 55 mV
   * - supply_peak (own)
     - at most 1.00 V
     - 0.685 V to 0.725 V (20 points)
     - fs, 1.35 V, -40 C, 10 ns
     - 275 mV
   * - supply_peak_inject (own)
     - at most 1.00 V
     - 0.871 V to 0.941 V (20 points)
     - fs, 1.35 V, -40 C, 10 ns
     - 59 mV
   * - supply_step_rlow (own, crossing)
     - 0.62 V to 0.78 V
     - 0.727 V to 0.746 V (8 points)
     - fs, res low, 1.35 V, 125 C, 10 ns
     - 34 mV
   * - supply_step_rhigh (own, crossing)
     - 0.62 V to 0.78 V
     - 0.653 V to 0.677 V (12 points)
     - sf, res high, 1.35 V, 30 C, 10 ns
     - 33 mV
   * - supply_peak_inject_rlow (own, crossing)
     - at most 1.00 V
     - 0.932 V to 0.968 V (8 points)
     - fs, res low, 1.35 V, 125 C, 10 ns
     - 32 mV
   * - supply_inject_3sigma (own)
     - mean + 3 sigma at most 1.00 V
     - 0.9930 V (40 samples)
     - fs, res low, 1.35 V, 125 C, 10 ns
     - 7.0 mV
   * - supply_step_3sigma_high (own)
     - mean + 3 sigma at most 0.78 V
     - 0.7612 V (40 samples)
     - fs, res low, 1.35 V, 125 C, 10 ns
     - 18.8 mV
   * - supply_step_3sigma_low (own)
     - mean - 3 sigma at least 0.62 V
     - 0.6367 V (40 samples)
     - sf, res high, 1.35 V, 30 C, 10 ns
     - 16.7 mV
   * - vqbuf_offset (own)
     - -5 mV to +5 mV
     - -0.44 mV to +0.35 mV (45 points)
     - sf, 1.35 V, -40 C
     - 4.56 mV
   * - vq_rhigh (own, crossing)
     - 0.62 V to 0.78 V
     - 0.654 V to 0.674 V (ff and sf, res high, -40 C, 30 C, 125 C)
     - sf, 1.35 V, 30 C
     - 34 mV
   * - vq_rlow (own, crossing)
     - 0.62 V to 0.78 V
     - 0.728 V to 0.746 V (ss and fs, res low)
     - fs, 1.95 V, 125 C
     - 34 mV
   * - vq_powerup_rhigh (own, crossing)
     - 0.62 V to 0.78 V
     - 0.655 V to 0.674 V (24 values)
     - sf, 1.35 V, 30 C
     - 35 mV
   * - vqbuf_offset_rhigh (own, crossing)
     - -5 mV to +5 mV
     - -0.31 mV to +0.31 mV (12 values)
     - sf, 1.35 V, -40 C
     - 4.69 mV
   * - vqbuf_offset_rlow (own, crossing)
     - -5 mV to +5 mV
     - -0.45 mV to +0.13 mV (8 values)
     - ss, 1.35 V, -40 C
     - 4.55 mV
   * - zrail_rhigh (own, crossing)
     - at most 25 ohm
     - 5.8 ohm to 22.9 ohm (16 values)
     - sf, 1.35 V, 125 C
     - 2.1 ohm
   * - vq_mismatch_low (own)
     - 0.62 V to 0.78 V
     - 0.641 V to 0.663 V (40 samples)
     - sf, res high, 1.35 V, 30 C, sample 40
     - 21 mV
   * - vq_3sigma_low (own)
     - mean - 3 sigma at least 0.62 V
     - 0.6383 V
     - sf, res high, 1.35 V, 30 C
     - 18.3 mV
   * - vq_mismatch_high (own)
     - 0.62 V to 0.78 V
     - 0.732 V to 0.755 V (40 samples)
     - fs, res low, 1.95 V, 125 C, sample 31
     - 25 mV
   * - vq_3sigma_high (own)
     - mean + 3 sigma at most 0.78 V
     - 0.7614 V
     - fs, res low, 1.95 V, 125 C
     - 18.6 mV
   * - iq_3sigma (own)
     - mean + 3 sigma at most 500 uA
     - 492.4 uA (40 samples)
     - fs, res low, 1.95 V, 125 C
     - 7.6 uA
   * - zrail_3sigma (own)
     - mean + 3 sigma at most 25 ohm
     - 24.66 ohm (40 samples, at rest)
     - sf, res high, 1.35 V, 125 C
     - 0.34 ohm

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
     - 0.692 to 0.703
     - 349 to 375
     - 5.4 to 20.1
     - 0.697 to 0.799
   * - ss
     - 0.704 to 0.714
     - 314 to 342
     - 5.9 to 21.7
     - 0.706 to 0.805
   * - ff
     - 0.682 to 0.695
     - 401 to 422
     - 4.9 to 18.2
     - 0.688 to 0.789
   * - sf
     - 0.673 to 0.685
     - 391 to 425
     - 5.1 to 18.5
     - 0.676 to 0.759
   * - fs
     - 0.713 to 0.725
     - 324 to 357
     - 5.7 to 21.2
     - 0.717 to 0.847

The mismatch of VQ has a sigma of 4.36 mV to 5.27 mV over the four points
of vq_mismatch in the same run (40 samples each), against 7.0 mV to 7.4 mV
with the former rail amplifier. The reference gives about 3.9 mV of it
(section 6.2) and VQBUF's offset about 2.1 mV. The row holds with 67 mV
of margin. Sections 6.1 and 6.2 give the points where VQ is lowest and
highest, and the mismatch rows there.

6.1 Temperature sweep
---------------------

The run ``build/venv/bin/python -m studies.classd_vq_spread`` on
2026-12-23 after the repair of section 4.4
(``build/studies/classd_vq_spread/report.txt``) sweeps the dc
bench from -40 C to 125 C in 10 C steps at every corner and crossing and
at both supply ends (324 points). The table gives the lowest and highest
VQ of each corner with the temperature where it falls.

.. list-table::
   :header-rows: 1

   * - Corner, res and cap
     - VDD
     - Lowest VQ
     - Highest VQ
   * - tt, nominal
     - 1.35 V / 1.95 V
     - 0.6920 V / 0.6952 V at 30 C
     - 0.6999 V / 0.7032 V at 125 C
   * - ss, high
     - 1.35 V / 1.95 V
     - 0.7037 V / 0.7068 V at 30 C
     - 0.7109 V / 0.7141 V at -40 C
   * - ss, low
     - 1.35 V / 1.95 V
     - 0.7221 V / 0.7254 V at 20 C
     - 0.7320 V / 0.7353 V at 125 C
   * - ff, low
     - 1.35 V / 1.95 V
     - 0.6822 V / 0.6856 V at 20 C
     - 0.6911 V / 0.6951 V at 125 C
   * - ff, high
     - 1.35 V / 1.95 V
     - 0.6638 V / 0.6668 V at 30 C
     - 0.6716 V at -40 C / 0.6743 V at 125 C
   * - sf, low
     - 1.35 V / 1.95 V
     - 0.6726 V / 0.6762 V at 20 C
     - 0.6815 V / 0.6852 V at 125 C
   * - sf, high
     - 1.35 V / 1.95 V
     - 0.6544 V / 0.6576 V at 30 C
     - 0.6620 V / 0.6654 V at -40 C
   * - fs, high
     - 1.35 V / 1.95 V
     - 0.7128 V at 30 C / 0.7163 V at 20 C
     - 0.7202 V at -40 C / 0.7254 V at 125 C
   * - fs, low
     - 1.35 V / 1.95 V
     - 0.7313 V / 0.7350 V at 20 C
     - 0.7414 V / 0.7457 V at 125 C

VQ is lowest at 0.6544 V (sf, res high, 1.35 V, 30 C), an interior
temperature, and highest at 0.7457 V (fs, res low, 1.95 V, 125 C). Every
corner has its minimum at 20 C or 30 C, where the falling VGS of MR and
the rising PTAT part of VR cancel in slope, so the crossing rows vq_rhigh, vq_powerup_rhigh and
vqbuf_offset_rhigh run at 30 C as well as at the ends. The row vq_rlow
holds the crossings with res low, where VQ is highest.

6.2 Mismatch and centre
-----------------------

The same run draws 40 mismatch samples (seeds 1 to 40, those of
sign-off) at the lowest and highest points of section 6.1 and at tt. The
own rows vq_mismatch_low and vq_mismatch_high hold every sample of the
first two points in the window, and vq_3sigma_low and vq_3sigma_high hold
mean - 3 sigma and mean + 3 sigma there.

.. list-table::
   :header-rows: 1

   * - Point
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Sigma of the offset
   * - sf, res high, 1.35 V, 30 C
     - 0.6541 V
     - 5.24 mV
     - 0.6383 V
     - 0.6698 V
     - 1.96 mV
   * - fs, res low, 1.95 V, 125 C
     - 0.7454 V
     - 5.34 mV
     - 0.7294 V
     - 0.7614 V
     - 1.87 mV
   * - tt, 1.5 V, 27 C
     - 0.6927 V
     - 5.26 mV
     - 0.6769 V
     - 0.7084 V
     - 1.93 mV

Mean - 3 sigma at the lowest point sits 18.3 mV above 0.62 V and mean + 3
sigma at the highest point 18.6 mV under 0.78 V, short of the 20 mV
target at both ends over these 40 seeds (section 16 gives why the draw
moved, and the test is a listed miss); before the repair of section 4.4
the same seeds left 21.2 mV and 20.2 mV. The same run puts VQ 8.1 mV to 9.2 mV lower at
the three points with the former tap of RS (section 4.1), which would
leave the low end 13.1 mV inside. The sweep spans 91.3 mV and 3 sigma at the two ends adds
27.3 mV, which leaves 1.4 mV of the 120 mV between the two targets. The
next tap of RS would move VQ0 by about 3 %, so the tap cannot trim that
slack further.

Of sigma, the reference gave 3.9 mV to 4.2 mV at the two ends before that repair, and
VQBUF's offset 1.9 mV. The 40-sample figures are those of the rows; at tt,
200 samples of the same design give 4.15 mV, so the 40 seeds of sign-off
sit on the high side. The same 200 samples with every kit device of m = K
repeated as K instances give 4.06 mV: the m groups left on the path of VQ
(section 4.6) carry 2 % of sigma.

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
     - 0.177 V to 0.190 V (40 points)
     - ff, 1.35 V, -40 C, 10 MHz (low); ss, 1.95 V, -40 C, 5 MHz (high)
     - 27 mV
   * - vout_max
     - at most 1.00 V
     - 0.858 V to 0.915 V (40 points)
     - fs, 1.95 V, 125 C, 5 MHz
     - 84.5 mV
   * - ripple
     - at most 20 mV
     - 1.15 mV to 1.25 mV (40 points)
     - ff, 1.35 V, -40 C, 5 MHz
     - 18.7 mV
   * - fall
     - at most 15 ns
     - 0.81 ns to 7.54 ns (20 points)
     - fs, 1.35 V, -40 C
     - 7.46 ns
   * - fall_mismatch (own)
     - at most 15 ns
     - 5.75 ns to 8.08 ns (10 samples each at fs and ss, -40 C, 1.35 V)
     - fs, sample 1
     - 6.92 ns
   * - rail_return (own)
     - at most 5 %
     - 0.24 % to 2.93 % (20 points)
     - fs, 1.95 V, -40 C
     - 2.07 %
   * - kick (own)
     - at most 10 mV
     - 1.04 mV to 4.11 mV (80 points)
     - ss, 1.95 V, -40 C, 0.20 V, 5 MHz
     - 5.89 mV
   * - edge_gap, edge_gap_on (own)
     - at least 150 ps
     - 504 ps to 1294 ps; 481 ps to 1233 ps (80 points each)
     - ff, 1.95 V, -40 C, 0.20 V
     - 354 ps; 331 ps
   * - edges, edges_corners (own)
     - exactly 2
     - 2 at every point (7 points)
     - none
     - none
   * - r_ratio (stretch)
     - 0.2 to 0.5
     - 0.40 to 0.74 (40 points, 30 outside)
     - fs, 1.35 V, -40 C, 5 MHz
     - missed by up to 0.24

The crossing rows of the same injection, and its three-sigma rows, are
given below from the same run (section 15.5).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Worst at
   * - vout_max_rlow (own)
     - at most 1.00 V
     - 0.920 V to 0.941 V (16 points)
     - fs, res low, 1.95 V, 125 C, 5 MHz
   * - b_swing_rlow (own)
     - 0.15 V to 0.30 V
     - 0.190 V to 0.195 V (16 points)
     - fs, res low, 1.35 V, -40 C, 10 MHz
   * - b_swing_rhigh (own)
     - 0.15 V to 0.30 V
     - 0.171 V to 0.176 V (24 points at ff and sf)
     - sf, res high, 1.35 V, 30 C, 10 MHz
   * - kick_rlow, kick_rhigh (own)
     - at most 10 mV
     - 0.79 mV to 4.18 mV; 1.09 mV to 3.72 mV (32 points each)
     - ss, res low, 1.95 V, 125 C, 0.40 V, 5 MHz
   * - edge gaps at the crossings (own)
     - at least 150 ps
     - 484.9 ps at least (128 points)
     - ff, res high, 1.95 V, -40 C, 0.40 V, 5 MHz, at the start
   * - vout_max_3sigma (own)
     - at most 1.00 V
     - mean 0.941 V, mean + 3 sigma 0.966 V (40 samples)
     - fs, res low, 1.95 V, 125 C, 5 MHz
   * - b_swing_3sigma (own)
     - at least 0.15 V
     - mean 0.171 V, mean - 3 sigma 0.150 V (40 samples; 0.1504 V)
     - sf, res high, 1.35 V, 30 C, 10 MHz

The lowest B of the run is 0.1709 V at sf with res high, 1.35 V, 30 C,
10 MHz, where VQ is lowest, 0.4 mV under ff at the same point;
b_swing_3sigma is read there and keeps 0.4 mV of margin (section 16). B
over interior temperatures other than 30 C was not swept.

With the unit current VQ0 / RS, B is a share beta of VQ0, so B and VQ are
largest at one point. The sizing generator sets beta from both ends of the
window (section 15.1), MS sits in M2's source and M3D takes back the
charge of G3's edge (section 15.2), so the kick is under 3.7 mV and
b_v and vout_max read the flat top. The low end of b_swing is ff and sf
with res high, where VQ0 is lowest.

The output is a one-sided train of pulses at the spacing, high for about
70 % of each envelope period, so its second harmonic is strong and of the
opposite sign to the reference paper's: r_ratio lies between 0.35 and 0.71,
and 14 of the 40 points (4 of 20 at 5 MHz, 10 of 20 at 10 MHz) fall inside
the stretch window. At tt with 0.20 V tones 5 MHz apart, the amplitude of
OUT at the spacing is 0.087 V against the 0.200 V of eq. (6) (case DR7,
reported by the sizing generator). Section 11 gives what this shape does to
the driver.

.. figure:: figures/classd_fall.png

   The fall after one 0.40 V tone stops at 130 ns, tt, 27 C, 1.5 V, from
   the same run of ``studies.classd_waveforms`` (2026-12-23): 1.84 ns
   from 90 % to 10 %, with the rail 2.12 % of the step away from its quiet
   level 3 ns after the 10 % crossing.

Each planted fault is judged on one row, as the table gives. The figures
are from the clean-clone CI run of 2026-12-24 on 35cedf8, apart from that
of ripple_b_move_high, which is from the CI run of cda63cb, when that row
judged vbp_cap_to_vss.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - no_startup
     - the start-up device XSU3 left out
     - vq_powerup: OUT down to 0.011 V, 38 of 40 values outside
   * - m3_one_finger
     - M3 drawn as one 10 um finger
     - fall: 16.52 ns at fs, 1.35 V, -40 C, 4 of 20 values outside, 1.52 ns
       past the limit
   * - pullup_1to1
     - M2 at the width of M3, MBP unchanged
     - b_swing_rlow: at most 0.061 V, 16 of 16 values outside
   * - vbp_cap_to_vss
     - XCBP returned to VSS as an nfet MOS capacitor
     - supply_peak_inject: OUT up to 1.655 V at fs, 1.35 V, 125 C, 20 of
       20 values outside: VBP is held to VSS above the VBP loop's
       bandwidth, so a fast step of VDD reaches M2's source-to-gate
       voltage. ripple_b_move_high fails on it too (+38.7 mV at fs,
       1.35 V, 125 C)

8. Quiescent current
====================

The table splits the supply current by branch, each at its own worst point
of the 45, from the run ``build/venv/bin/python -m studies.classd_quiescent``
on 2026-12-23 (``build/studies/classd_quiescent``). A branch is the sum of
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
     - 14.3 uA
     - sf, 1.95 V, -40 C
   * - nfet bias diode
     - none
     - 14.4 uA
     - sf, 1.95 V, -40 C
   * - VQBUF amplifier
     - 100 uA with the sink
     - 102.0 uA
     - sf, 1.95 V, -40 C
   * - VQBUF source into the rail
     - (above)
     - 128.6 uA
     - sf, 1.95 V, -40 C
   * - detector replica and cascode bias
     - none
     - 16.7 uA
     - sf, 1.95 V, -40 C
   * - detector M1 through ITH
     - 100 uA
     - 42.1 uA
     - sf, 1.95 V, -40 C
   * - MBP on MSR and its drain replica
     - 70 uA
     - 90.1 uA
     - sf, 1.95 V, -40 C
   * - inverters and gates
     - 5 uA
     - 30.5 uA
     - fs, 1.95 V, 125 C (res high)
   * - MS open, leaking through M2
     - 10 uA
     - 8.3 uA
     - fs, 1.35 V, 125 C (res high)
   * - total
     - 346 uA (about 400 uA at res low)
     - 424.8 uA
     - sf, 1.95 V, -40 C

The new reference takes 24.7 uA in its core, amplifiers and start-up at
their separate worst points, against 87.6 uA for the loop, divider and
amplifier of milestone 2d. The rail's source went from 5 to 9 units of pg
in this milestone and takes 128.6 uA against 73.0 uA, which takes most of
that saving. The folded amplifier of section 4.7 takes 102.0 uA at its
worst point, its two sources of 3.5 units each. The rail takes more than
the plan: an amplifier fast enough for the zrail row and an idle sink
current that keeps MQ's transconductance.
The detector runs at half the plan's current, which the iq row needed.
The mirror currents rise with res low (ff and sf), which sets the worst
total. The logic leaks through its pfets at the fast hot corners, where
pfet_01v8_lvt at L = 0.35 um has a threshold near 0 V (case DR1): every
inverter whose output rests low draws about 1.3 uA per um of pfet there,
so the gates of section 15.3 have narrow pfets on their resting-low
outputs, and the logic takes 30.5 uA at fs, 1.95 V, 125 C against
22.6 uA before that repair. The unit test ``test_iq_is_the_sum_of_the_supply_branches`` checks
at tt that these branches add up to iq within 0.5 %.

The crossing runs of section 12 give iq at every crossing point, up to
468 uA (fs, 1.95 V, 125 C, res low).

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
     - 4.23 mV
     - 4.39 mV
     - 3.06 mV
     - 8.8 ns
   * - ss, 1.35 V, 125 C
     - 5.94 mV
     - 5.05 mV
     - 3.39 mV
     - 12.1 ns
   * - ff, 1.95 V, -40 C
     - 3.34 mV
     - 3.56 mV
     - 2.60 mV
     - 6.7 ns
   * - sf, 1.35 V, -40 C
     - 3.65 mV
     - 3.24 mV
     - 2.20 mV
     - 7.3 ns
   * - fs, 1.95 V, 125 C
     - 5.08 mV
     - 5.67 mV
     - 4.03 mV
     - 10.8 ns

The peak is the damping resistor RQ taking the edge before the loop does.
The folded amplifier has more DC gain than the former OTA, so the settled
step is smaller, and less bandwidth, so the peak is larger and the rail
takes 6.7 ns to 12.1 ns to settle within 5 %. RQ is 14 bars in parallel,
about 10 ohm, on 400 units of CQ, which the folded amplifier needs for
zrail at sf, res high, 1.35 V, 125 C, where it is highest.
The VBP loop was run the same way with 2 uA stepped into rep; VBP moved by
5.2 mV to 10.6 mV without overshoot over the five locked corners (section
13.1 gives its margin).

The same study ramps VDD from 0 V in 1 us with X held at VSS, so that the
injection is asked for from the start. VBP starts at VDD with M2 off, and
the VBP amplifier slews it down once su lets go. OUT first stands 0.15 V
above VQ at most 29.3 us after the ramp starts (ss, 1.35 V, -40 C, of 20
points, where su lets go at 10.3 us), and reaches at most
0.984 V on the way (fs, 1.95 V, 125 C). With VDD falling from 1.95 V to 0
V in 10 ns, the capacitors returned to VDD pull their nodes under VSS:
VBP to -0.737 V, pc to -0.698 V, pg to -0.493 V and pg_z to -0.925 V (sf,
-40 C), where junctions clamp them (design review DR38).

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
     - 32.4 uA
     - 1.05
     - 1.16
     - 1.49
     - 2.17
   * - ss, 1.35 V, 125 C
     - 27.4 uA
     - 1.04
     - 1.14
     - 1.46
     - 2.20
   * - ff, 1.95 V, -40 C
     - 39.0 uA
     - 1.05
     - 1.18
     - 1.49
     - 2.06
   * - sf, 1.35 V, -40 C
     - 41.8 uA
     - 1.05
     - 1.18
     - 1.49
     - 2.05
   * - fs, 1.95 V, 125 C
     - 26.3 uA
     - 1.04
     - 1.14
     - 1.46
     - 2.22

Two tones of 0.05 V each peak at 0.10 V, where I1 reaches at most 1.18 I1q,
under the 1.5 I1q that turns the injection on; two tones of 0.20 V peak at
0.40 V, where I1 reaches at least 2.05 I1q.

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
     - vq_v (OUT), iq_ua (all current from VDD), vqbuf_offset_mv (VQ
       minus vq0f, the filtered VQ0 that VQBUF follows)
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
       value at 30 MHz interpolated, once for each load; zrail_rest_ohm,
       the same at rest, once
   * - twotone
     - two tones of tone_v around 1.85 GHz, spacing_hz apart, from 30 ns;
       read over one envelope period from 0.75 of a period later, so that
       one end and one start of an injection lie inside it, 30 ps steps
     - b_v (largest OUT minus OUT before the tones), vmax_v, ripple_mv
       (peak to peak); a post script gives r_ratio, amp_df_v and amp_2df_v
       by FFT of the same period, and from GS and G3 kick_mv, edge_gap_ps
       and edge_gap_on_ps where an injection ends and starts in the window
       (section 15)
   * - fall
     - one tone of twice tone_v from 30 ns for 185 carrier periods, then
       500 ns without drive, steps of at most 100 ps (40 ps before the
       repair of section 4.4; at five points of the fall rows the two gave
       t90_10_ns within 0.04 ns and rail_pct within 0.02 %, in runs that the
       project does not keep, and the wider step takes about two thirds of
       the time)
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
   * - ripple
     - the twotone stimulus with a sine of 20 mV peak at spacing_hz on the
       block's VDD, at ripple_deg against the envelope, riding inside
       1.35 V to 1.95 V; the tones start one ripple period after 10 ns
     - b_v (largest OUT minus OUT's mean over the ripple period before the
       tones), vmax_v, over the window of the twotone bench; a post script
       checks the sine on VDD and gives vdd_ripple_mv, vdd_ripple_deg,
       vdd_low_v and vdd_high_v
   * - ripple_move
     - the ripple deck, then the same drive on the same supply centre
       without the ripple
     - the ripple deck's figures and b_move_mv (b_v with the ripple minus
       b_v without it)
   * - loop_ref, loop_rail, loop_vbp (commands)
     - the netlist that sign-off hands the command, cut at pc and pg, at
       the gate of MQ, or at VBP; double injection, 100 Hz to 10 GHz
     - pm_deg of each case (sections 4.3 and 13.1), and for loop_vbp
       drain_gap_mv (MBP's drain minus M2's, OUT, with the injection on); the
       command writes cases.txt with the margin, crossover and DC loop
       gain of each
   * - dc_rhigh, dc_rlow, powerup_rhigh, rail_rhigh, ripple_rhigh,
       ripple_rlow, twotone_rhigh, twotone_rlow (commands)
     - the dc, powerup, rail, ripple and twotone decks with the crossing's res and
       cap corner written around the netlist that sign-off hands the
       command, mismatch samples included
     - the figures of the deck they wrap, with the post script's of the
       ripple or twotone deck

``tests/test_classd_benches.py`` runs the benches on stand-ins of known
behaviour: a parallel tank whose peak and band edge are known by hand, an
RC that settles to 0.45 VDD, an RC step whose fall is 2.2 RC (also ten times
the limit, case DR8), and a sum of two cosines whose peaks and ratio are
known, and for imd3 a stand-in whose OUT is 0.70 V or 0.70 V plus eq. (1),
whose IMD3 must equal that of the driver alone under the same bias within
0.2 dB. ``tests/test_switching.py`` checks the kick and the two edge gaps
on synthetic gate edges and kicks of known size, and against a second
simulation (section 15.2). ``tests/test_post.py`` checks the three post scripts on synthetic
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
     - -20.3 dBc to -15.4 dBc
     - -18.8 dBc to -14.2 dBc
     - -3.94 dB to 0.20 dB
     - up to 0.33 dB
   * - ss
     - -23.2 dBc to -16.7 dBc
     - -19.8 dBc to -14.6 dBc
     - -6.60 dB to -0.12 dB
     - up to 0.27 dB
   * - ff
     - -18.7 dBc to -14.4 dBc
     - -18.0 dBc to -14.0 dBc
     - -2.13 dB to 0.56 dB
     - up to 0.47 dB
   * - sf
     - -18.9 dBc to -14.4 dBc
     - -18.3 dBc to -14.1 dBc
     - -1.96 dB to 0.50 dB
     - up to 0.53 dB
   * - fs
     - -23.1 dBc to -16.7 dBc
     - -19.3 dBc to -14.4 dBc
     - -6.90 dB to -0.24 dB
     - up to 0.24 dB

The row asks for at least 1.0 dB and is missed at all 20 points. The
injection helps a little only at 1.35 V and 125 C (up to 0.56 dB at ff)
and costs most at 1.95 V and -40 C, where the fixed copy is most linear
(-23.2 dBc at ss and fs). The fixed copy sits at the VQ of each run, which the
repair of VQBUF's offset raised, so its
sidebands moved against the former run as well (VQ at fs rose by 14 mV
to 22 mV, section 6). The two sidebands of the
fixed copy agree within 0.1 dB; on OUT they part by up to 0.53 dB, the
lower one worse at 17 of the 20 points.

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
gives every point from the run of 2026-12-23 with the reference of
section 4, the folded rail amplifier of section 4.7, VBP held to VDD
(section 13) and the repair of the top of the output (section 15)
(``build/studies/classd_crossings/report.txt``). b_v is at
0.20 V tones, vmax at 0.40 V, ripple at 0.05 V; vq_powerup is the lower
and peak the higher of the two ramps, zrail the higher of the two loads,
and supply_step the range of OUT after both edges.

.. csv-table::
   :header: "Point", "vq, V", "iq, uA", "b_v, V", "vmax, V", "ripple, mV", "fall, ns", "rail, %", "vq_powerup, V", "peak, V", "edges", "zrail, ohm", "supply_step, V"

   "ss, 1.35 V, -40 C, res high", 0.711, 336, 0.186, "0.899", 1.19, 6.29, 0.45, 0.711, 0.758, 2, 14.0, "0.704 to 0.716"
   "ss, 1.95 V, -40 C, res high", 0.714, 342, 0.190, "0.904", 1.15, 0.98, 2.73, 0.714, 0.805, 2, 13.6, "-"
   "fs, 1.35 V, -40 C, res high", 0.720, 332, 0.187, "0.908", 1.20, 7.54, 0.24, 0.720, 0.766, 2, 13.7, "0.715 to 0.723"
   "fs, 1.95 V, -40 C, res high", 0.723, 339, 0.190, "0.913", 1.16, 0.93, 2.93, 0.723, 0.847, 2, 13.4, "-"
   "ff, 1.35 V, 125 C, res low", 0.691, 408, 0.179, "0.871", 1.25, 3.03, 1.18, 0.688, 0.694, 2, 18.1, "0.684 to 0.698"
   "sf, 1.35 V, 125 C, res low", 0.681, 391, 0.179, "0.862", 1.21, 3.15, 1.16, 0.675, 0.681, 2, 18.5, "0.673 to 0.688"
   "ss, 1.35 V, -40 C, res low", 0.729, 452, 0.190, "0.921", 1.21, 7.10, 0.23, 0.729, 0.764, 2, 10.7, "0.723 to 0.733"
   "ss, 1.35 V, 125 C, res low", 0.732, 424, 0.192, "0.925", 1.19, 4.97, 0.85, 0.720, 0.731, 2, 17.6, "0.723 to 0.738"
   "ss, 1.95 V, -40 C, res low", 0.732, 459, 0.194, "0.926", 1.16, 0.92, 2.19, 0.732, 0.805, 2, 10.4, "-"
   "ss, 1.95 V, 125 C, res low", 0.735, 431, 0.193, "0.931", 1.16, 1.44, 1.97, 0.735, 0.757, 2, 17.3, "-"
   "fs, 1.35 V, -40 C, res low", 0.738, 446, 0.191, "0.930", 1.22, 7.97, 0.08, 0.738, 0.768, 2, 10.4, "0.734 to 0.741"
   "fs, 1.35 V, 125 C, res low", 0.741, 453, 0.190, "0.934", 1.21, 5.18, 0.72, 0.731, 0.746, 2, 17.1, "0.733 to 0.748"
   "fs, 1.95 V, -40 C, res low", 0.741, 456, 0.194, "0.936", 1.18, 0.86, 2.33, 0.741, 0.834, 2, 10.1, "-"
   "fs, 1.95 V, 125 C, res low", 0.746, 468, 0.192, "0.941", 1.18, 1.40, 2.08, 0.746, 0.775, 2, 16.8, "-"
   "ff, 1.35 V, -40 C, res high", 0.672, 307, 0.174, "0.847", 1.23, 2.55, 1.60, 0.672, 0.724, 2, 14.7, "0.667 to 0.674"
   "ff, 1.35 V, 125 C, res high", 0.670, 305, 0.174, "0.845", 1.24, 2.94, 1.43, 0.670, 0.675, 2, 22.5, "0.660 to 0.679"
   "ff, 1.95 V, -40 C, res high", 0.674, 314, 0.177, "0.851", 1.20, 0.90, 2.95, 0.674, 0.801, 2, 14.3, "-"
   "ff, 1.95 V, 125 C, res high", 0.674, 317, 0.175, "0.851", 1.21, 1.42, 2.05, 0.674, 0.734, 2, 22.0, "-"
   "sf, 1.35 V, -40 C, res high", 0.662, 310, 0.174, "0.838", 1.21, 2.75, 1.61, 0.662, 0.709, 2, 15.0, "0.655 to 0.667"
   "sf, 1.35 V, 125 C, res high", 0.661, 289, 0.173, "0.836", 1.20, 2.93, 1.34, 0.659, 0.660, 2, 22.9, "0.650 to 0.669"
   "sf, 1.95 V, -40 C, res high", 0.665, 316, 0.176, "0.842", 1.18, 0.97, 2.73, 0.665, 0.759, 2, 14.5, "-"
   "sf, 1.95 V, 125 C, res high", 0.664, 294, 0.175, "0.840", 1.18, 1.47, 1.88, 0.664, 0.711, 2, 22.3, "-"

The block keeps working at every point: it starts, injects, falls and
holds its rail, and no binding row misses. VQ spans 0.661 V to 0.746 V over the crossings, against
0.638 V to 0.730 V with the former rail amplifier and 0.607 V to 0.763 V
with the former reference. The crossings with res high at ff and sf are
own rows of the sign-off run at -40 C, 30 C and 125 C (vq_rhigh,
vq_powerup_rhigh, vqbuf_offset_rhigh, with zrail_rhigh), and those with
res low at ss and fs at both ends (vq_rlow, vqbuf_offset_rlow), all
written by command benches that wrap the netlist that sign-off hands
them in the crossing's res and cap corner. Command benches were chosen
over [[corner]] entries: two more corners beside the five would run every
bench at both crossings, about 40 % more points in a sign-off run that
already takes most of CI's time on 2 cores, where the commands run only
the three benches that the crossing stresses (case DR26).

The top of the output, which missed at fs, 1.35 V, 125 C with res low
before the repair of section 15 (1.007 V), reaches 0.941 V at fs, 1.95 V,
125 C with res low. The two-tone rows at these crossings are own rows of
the sign-off run since that repair (section 15.5); vout_max_rlow holds
the top at all eight points with res low.

Rows that pass at a crossing with little left: zrail 22.9 ohm at sf,
1.35 V, 125 C with res high (24.45 ohm at mean + 3 sigma, row
zrail_3sigma), and iq 468 uA at fs, 1.95 V, 125 C with res low (490.0 uA
at mean + 3 sigma, row iq_3sigma). Extraction will spend these margins, so the same runs are repeated
on the extracted netlist with milestone 3.

13. Supply ripple
=================

The block shares its supply with the PA, whose current, and with it the
ripple on VDD, follows the RF envelope, so the ripple arrives at the tone
spacing and in step with the injection. B is a mirror current into RL,
and the mirror's gate VBP decides how far it follows VDD.

13.1 VBP held to MBP's source
-----------------------------

XCBP and XCBI hold VBP, the gate of M2 and MBP, to bp_s, MBP's source,
which MSR (MS scaled by MBP to M2, its gate at VSS) keeps at M2's source
while injecting. Above the VBP loop's crossover the capacitors keep M2's
source-to-gate voltage where the loop left it, so I2 follows neither
ripple on VDD nor a step of it, and the change of MS's drop with VDD is
held off as well, because MSR's drop changes alike. The capacitors were
48 units of the standard-Vt pfet_01v8 from VBP to VDD until the repair of
section 4.4; that device is outside the block's device set (case SR4),
and a fast supply step lifted OUT by up to 54 mV for some 0.3 us while M2's
source rose with MS's falling drop and VBP with VDD alone. Before that the
capacitor was 24 units of nfet to VSS, and 50 mV of ripple at 5 MHz then
moved b_v from 0.229 V to 0.316 V at tt. The planted fault vbp_cap_to_vss
returns both capacitors to VSS as one nfet capacitor (section 7).

The bias across the capacitors is MBP's source-to-gate voltage, which
runs from about 0.25 V at the fast hot corners to about 0.9 V at the cold
ones. The table gives one 10 x 10 um unit of each candidate at 1 MHz over
the locked corners and 0.2 V to 0.8 V of bias, from the run
``build/venv/bin/python -m studies.classd_supply_rejection`` on
2026-12-23 (``build/studies/classd_supply_rejection``).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Per unit
     - Least at
   * - pfet_01v8 in accumulation (the former XCBP, not a listed device)
     - 0.358 pF to 0.800 pF
     - fs, 1.95 V, 125 C, 0.2 V
   * - pfet_01v8_lvt in inversion (XCBI)
     - 0.193 pF to 0.729 pF
     - sf, 1.35 V, -40 C, 0.55 V
   * - pfet_01v8_lvt in accumulation (XCBP)
     - 0.212 pF to 0.638 pF
     - fs, 1.95 V, 125 C, 0.2 V
   * - MIM capacitor of metal 3 and 4
     - 0.180 pF to 0.234 pF
     - ff, 1.95 V, -40 C

Neither listed pfet keeps its value over the whole span: in accumulation
it is least at the small bias of the fast hot corners, in inversion at
the cold corners, where the bias sits near its threshold. XCBP is 96
units in accumulation (gate on bp_s, its well on VBP) and XCBI 96 units
in inversion (gate on VBP, its well on bp_s), so one is strong where the
other is weak. The MIM capacitor is kept for CC alone. The review of the
repair found that 82 units in accumulation alone, the size that matches
the former capacitance at its least, held B less well in short
injections (design review DR48): MSR holds bp_s through some 2.4 kohm,
so the charge that M2's gate takes when MS switches moves VBP until it
has passed through MSR. B at 3 sigma where it is least (ff, res high,
1.35 V, 30 C, 10 MHz, the row b_swing_3sigma) decides the size: over the
40 seeds of sign-off mean - 3 sigma there was 0.1497 V with 48 + 48
units, 0.1505 V with 64 + 64, and 0.1516 V with 96 + 96, in runs the
project does not keep apart from the last (section 7).

XCBP's n-well sits on VBP, so its junction to the substrate puts a
capacitance from VBP to VSS that no model carries (XCBI's well sits on
bp_s, which MSR holds). The same run adds 2 pF there, a round bound until
the layout gives its extracted value: at tt, injecting, B then follows
0.157 of VDD at 5 MHz and 0.218 at 10 MHz instead of 0.053 and 0.060.
With 20 mV of ripple that is about 2.1 mV to 3.2 mV more on B and on OUT's
top, inside the margins of the ripple rows below; the rows run again on
the extracted netlist.

The VBP loop is cut at VBP (the gates of M2 and MBP and XCBI) by the
loop bench of section 4.3, at rest and with the injection held on, each
with 0 pF and 20 pF on the VQ pin. The amplifier's tail is a third of a
unit, with each input degenerated by two bars of 80 um of res_high_po
0.69 um, so the tail slews VBP quickly after power-up while the
degeneration keeps the loop's crossover low; its loads are 4 x 2 um. The
loop bench also prints MBP's drain minus M2's drain while injecting,
which the replica branch (MSR, RLR and the amplifier) exists to hold at
zero: M2 loses 1.2 % of I2 for every 100 mV of drain voltage at tt
(sizing document, section 4), and the budget of the drain terms is 2 %
(architecture section 4.2), half of it given to this gap.

13.2 Ripple rows
----------------

The ripple bench is the twotone bench with a sine of 20 mV peak at the
tone spacing on the block's VDD only, the bench driver's supply clean. The
sine rides on the corner's supply, moved inward at the ends so that VDD
stays inside 1.35 V to 1.95 V, and at phase 0 its crest falls on the
envelope's peaks. The tones start one ripple period after the block has
settled, so the quiescent level of b_v is OUT's mean over a whole period.
Its post script finds the sine on VDD by FFT over the read window and
refuses a run whose ripple is more than 10 % off its amplitude or 10
degrees off its phase, or whose VDD leaves the supply range
(``coabias/post/ripple.py``).

The run ``build/venv/bin/python -m studies.classd_ripple_sweep`` on
2026-12-23 after the repair of section 4.4
(``build/studies/classd_ripple_sweep/report.txt``) puts the bench at every
corner and crossing at both supply and temperature ends, both spacings and
four phases. Over the locked corners B is least at sf and ff, 1.35 V, 125
C (0.1760 V and 0.1766 V) and largest at ss, 1.95 V, -40 C (0.1909 V), and
OUT's top at 0.40 V tones is highest at fs, 1.95 V, 125 C (0.9169 V). Over
the crossings B is least at sf and ff with res high, 1.35 V, 125 C (0.1712
V at both) and largest at ss with res low, 1.35 V, 125 C (0.1959 V), and
the top is highest at fs with res low, 1.95 V, 125 C (0.9420 V). The rows
run at these points, each at both spacings and four phases; the rows of
the least B moved from ff to sf with the repair of section 4.4. The least
top is 0.8581 V (sf, 1.35 V, -40 C), far under its limit, so no row holds
it. The two ripple_b_move rows read how far the ripple moves B against the
same run without it, at sf, 1.35 V, -40 C, where B follows VDD most
(section 13.3), and at fs, 1.35 V, 125 C, where XCBP is least in
accumulation (design review DR37). The table gives the rows from the
sign-off run of section 6, whose ripple figures equal the sweep's at the
same points.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Worst at
     - Margin
   * - pm_vbp (own)
     - at least 45 degrees
     - 83.8 to 88.6 degrees (42 values)
     - ff, 1.95 V, 125 C
     - 38.8 degrees
   * - drain_match (own)
     - -50 mV to +50 mV
     - -32.9 mV to -19.6 mV (20 points, injecting)
     - ss, 1.35 V, -40 C
     - 17.1 mV
   * - ripple_b_move_low (own)
     - -10 mV to +10 mV
     - -0.8 mV to +2.5 mV (8 values)
     - sf, 1.35 V, -40 C, 10 MHz, 180 degrees
     - 7.5 mV
   * - ripple_b_move_high (own)
     - -10 mV to +10 mV
     - -2.0 mV to +2.0 mV (8 values)
     - fs, 1.35 V, 125 C, 5 MHz, 180 degrees
     - 8.0 mV
   * - ripple_b_low (own)
     - 0.15 V to 0.30 V
     - 0.1766 V to 0.1820 V (8 values)
     - ff, 1.35 V, 125 C, 10 MHz
     - 26.6 mV
   * - ripple_b_high (own)
     - 0.15 V to 0.30 V
     - 0.1878 V to 0.1909 V (8 values)
     - ss, 1.95 V, -40 C, 5 MHz, 180 degrees
     - 109.1 mV
   * - ripple_top (own)
     - at most 1.00 V
     - 0.9134 V to 0.9169 V (8 values)
     - fs, 1.95 V, 125 C, 5 MHz, 270 degrees
     - 83.1 mV
   * - ripple_b_low_rhigh (own, crossing)
     - 0.15 V to 0.30 V
     - 0.1712 V to 0.1769 V (8 values)
     - ff, res high, 1.35 V, 125 C, 10 MHz
     - 21.2 mV
   * - ripple_b_high_rlow (own, crossing)
     - 0.15 V to 0.30 V
     - 0.1886 V to 0.1959 V (8 values)
     - ss, res low, 1.35 V, 125 C, 5 MHz, 180 degrees
     - 104.1 mV
   * - ripple_top_rlow (own, crossing)
     - at most 1.00 V
     - 0.9383 V to 0.9420 V (8 values)
     - fs, res low, 1.95 V, 125 C, 5 MHz, 180 degrees
     - 58.0 mV

Without ripple, the top at fs with res low, 1.35 V, 125 C reads 0.9355 V
at 5 MHz and 0.9328 V at 10 MHz in the sweep's run, against 1.0069 V and
1.0149 V before the repair of section 15.

13.3 Supply rejection
---------------------

The figure gives the response of VQ at rest, and of B with the injection
held on (X forced low), to VDD from 1 kHz to 2 GHz at tt, from the AC runs
of the same study; the bench driver's supply is clean. The dotted trace is
M2's source-to-gate voltage at rest.

.. figure:: figures/classd_supply_rejection.png

   Response to VDD at tt, 1.5 V, 27 C, from the run
   ``build/venv/bin/python -m studies.classd_supply_rejection``
   (``build/studies/classd_supply_rejection``, generator
   ``studies/classd_supply_rejection.py``). The grey lines mark the
   spacings of 5 MHz and 10 MHz.

The table gives the same responses at chosen frequencies, at tt and at
the worst locked corner.

.. list-table::
   :header-rows: 1

   * - Response to VDD
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - 5 MHz
     - 10 MHz
     - 1.85 GHz
   * - VQ at rest, tt
     - 0.0063
     - 0.0066
     - 0.0067
     - 0.0013
     - 0.0005
     - 0.0096
   * - B injecting, tt
     - 0.0019
     - 0.0094
     - 0.046
     - 0.053
     - 0.060
     - 0.022
   * - B injecting, worst corner
     - 0.0067 (sf)
     - 0.022 (sf)
     - 0.062 (sf)
     - 0.088 (sf)
     - 0.107 (sf)
     - 0.025 (ss)
   * - VDD - VBP at rest, tt
     - 0.080
     - 0.080
     - 0.052
     - 0.043
     - 0.040
     - 0.015

From 1 MHz to 10 MHz B follows VDD at 0.032 (ff) to 0.107 (sf) over the
corners, against 0.036 to 0.197 with XCBP on VDD. MS sits in M2's source
with its gate at VSS, so its drop, I2 times an on-resistance that falls as
VDD rises, is a share of M2's source-to-gate voltage; MSR's drop changes
alike and the capacitors carry VBP with it, so VDD - VBP now follows VDD
by a share (0.043 at tt, 5 MHz) where it used to stay put. What is left on
B is largest at sf, 1.35 V, -40 C. With 20 mV of ripple it moves B by up
to 2.5 mV (ripple_b_move_low, section 13.2). VQ follows VDD by under 0.01
from 1 kHz to 10 MHz at tt, against 0.090 near 100 kHz before the repair
of section 4.4, which filtered the core amplifier's tail against VDD; the
study does not split that change by cause.

The transient check of the same study puts the ripple bench at tt with
0.20 V tones: the worst of four phases moves b_v by 0.078 mV per mV of
ripple at 5 MHz and 0.088 at 10 MHz, against 0.053 and 0.060 from the AC
response of OUT with the injection on, 1.46 times it at 10 MHz, past the
40 % that ``tests/test_supply_rejection.py`` allows; that test is a listed
miss, and the cause of the gap is not established. ``tests/test_ripple.py`` checks
the post script on written waveforms: ripple just past each tolerance,
VDD just outside its range, a phase either side of zero, the phase read
from windows that start at other offsets, the worst phase picked in both
orders, and missing or garbled files, which fail.
``tests/test_classd_benches.py`` checks the reference deck of ripple_move
on a stand-in whose OUT follows half of VDD: 20 mV of ripple moves b_v by
10 mV.

14. Fault draw
==============

A seeded draw of ten one-device faults on the schematic (seed 20261223),
made before this version of VBP and screened by dc, twotone, fall and ramp
at tt, ss and ff and then by the whole ``--only spec`` run, caught 4 of
the 7 faults that change the circuit. The run ``build/venv/bin/python -m
studies.classd_fault_draw`` on 2026-12-23
(``build/studies/classd_fault_draw``, run again after the repair of
section 4.4) applies the survivors of both draws to the present schematic
and reads what each moves against the same schematic without the fault:
the dc bench at the locked corners and at the lowest and highest points of
VQ, the twotone bench at 0.20 V tones, power-up and the VBP loop injecting
at the locked corners, and 0.40 V tones at fs. The table gives the moves
on the present schematic. Each fault was also run through the whole
``signoff run signoff/classd_bias.toml --only spec`` on a copy of the
project whose generated schematic carried the fault, on the schematic
before the repair of section 15: XRLR1 and XENB survived it, and XR212 was
caught. The whole runs were not repeated on the present schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Fault
     - What it moves
     - Why no row holds it
   * - XRLR1 (one bar of the RL replica) at twice its length
     - MBP's drain against M2's by +35.7 mV to +41.8 mV; B by +1.6 mV to
       +2.1 mV and OUT's top at 0.40 V tones by +2.4 mV; VQ not at all
     - RLR sets MBP's drain level, and M2 loses only 1.2 % of I2 per
       100 mV of drain, so the doubled bar moves B by about 1 %. The own
       row drain_match holds the figure that RLR exists to set, to the
       50 mV that the budget allows; drain_match reads -32.9 mV to
       -19.6 mV without the fault, so the fault stays inside it.
   * - XR212 (one bar of R2) at twice its width
     - VQ by -7.8 mV to -11.9 mV, iq by -4.1 uA to -6.6 uA, b_v by
       -2.0 mV to -3.9 mV, OUT's top by -10.0 mV to -15.7 mV
     - caught by the whole run before the repair of section 15:
       zrail_3sigma read 25.15 ohm against 25 ohm (sf, res high, 1.35 V,
       125 C), because the lower VQ0 lowers every unit current and with
       it the rail amplifier's gain. zrail_3sigma now reads 24.45 ohm
       without the fault, 0.13 ohm less than then, so the catch is not
       certain on the present schematic. R2 sets VR, and with it VQ0 and its slope
       in temperature; the vq rows hold VQ at every corner, crossing and
       30 C, and the lowest VQ keeps 34 mV to the window. A row on VQ0
       itself would be the budget line of +/- 45 mV (architecture section
       4.1), which the reference already exceeds by 0.4 mV (section 4.2),
       so no such row is written.
   * - XENB (the nfet of su_d in the E gate) at half its width
     - no figure by more than 0.15 mV; the edge gaps by under 4 ps
     - the half-width nfet still holds E low against the series pfets
       while su is high, and VBP now starts at VDD, so M2 is off at
       power-up in any case; powerup_peak and vq_powerup hold the
       function, and the fault survives the whole run

A second draw (seed 20261224, twelve one-device faults screened by dc,
fall and twotone, then a whole ``--only spec`` run of the survivor of the
screen, on the schematic of ef74ab7) caught 9 of the 11 faults that
change the circuit; moving XRDR0's body to VDD changed nothing, because
the kit's resistor uses its body pin only for some 8 fF of capacitance.
The same study, run again on the present schematic on 2026-12-23
(``build/studies/classd_fault_draw``), gives what the two survivors move.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Fault
     - What it moves
     - Why no row holds it
   * - XEND (the pfet of su_d in the E gate) at twice its width
     - iq by up to +0.8 uA, b_v and OUT's top by -0.3 mV to +0.1 mV,
       the kick by -0.4 mV to 0, edge_gap by -0.8 ps to 0 and
       edge_gap_on by -2.5 ps to +3.5 ps
     - XEND is one of E's series pull-ups; its width sets no figure of
       the block, and the rows that hold E's timing (edge_gap_on and the
       kick) move by under 1 %. It survived the whole run.
   * - XRQ3 (a bar of RQ, CQ's damping resistor) with one more bar in
       parallel
     - edge_gap_on by -0.1 ps to +2.9 ps; pm_rail's least margin from
       49.85 to 48.43 degrees (ff, 1.95 V, 125 C, sinking, 0 pF to 20 pF);
       zrail at rest at sf, res high, 1.35 V, 125 C from a mean of
       22.958 ohm to 23.266 ohm over 40 samples, and mean + 3 sigma from
       24.661 ohm to 25.003 ohm
     - RQ sets the rail loop's damping zero, which pm_rail and
       zrail_3sigma hold. In the study's samples zrail_3sigma misses by
       3 mohm with the fault and holds without it, so the row catches it
       there by a hair; a whole run of the fault was not made. No row is
       added, because the rows that the part exists to set are there.

15. Top of the output
=====================

At the strongest drive OUT reaches VQ + B and whatever the switches put
on it at the end of each injection. Three changes hold that top under
1.00 V at every corner and crossing (architecture section 4.3, cases DR25
and DR26). B is a share beta of VQ0 set from both ends of the window, MS
sits in M2's source so that its gate charge stays off OUT, and M3D takes
back the charge of G3's edge. The two gate drives sense each other, and
CC is a MIM capacitor. The studies quoted in this section ran on the
schematic of ef74ab7, before the repair of section 4.4, and were not run
again; the sign-off rows of section 7 hold the same figures on the
present schematic.

15.1 beta
---------

The sizing generator sets beta = B / VQ0 = 0.2641, the greatest that
holds OUT's top at 0.98 V with VQ at the top of its budget, so the design
B is 0.1849 V at VQ0 = 0.70 V, 0.0152 V short of eq. (6) at tt (sizing
document, section 4). MBP is trimmed to the finger count whose B is
nearest that value without passing it. The table gives, at each locked
corner's own point, eq. (6), VQ0, B with X held low, the beta that
results, and b_v at 0.20 V tones 5 MHz apart, from the run
``build/venv/bin/python -m studies.classd_top`` on 2026-12-23
(``build/studies/classd_top``).

.. list-table::
   :header-rows: 1

   * - Corner
     - eq. (6), V
     - VQ0, V
     - B held, V
     - beta
     - b_v, V
   * - tt, 1.5 V, 27 C
     - 0.2001
     - 0.6931
     - 0.1782
     - 0.2571
     - 0.1802
   * - ss, 1.35 V, 125 C
     - 0.2009
     - 0.7108
     - 0.1855
     - 0.2609
     - 0.1863
   * - ff, 1.95 V, -40 C
     - 0.1873
     - 0.6925
     - 0.1761
     - 0.2542
     - 0.1799
   * - sf, 1.35 V, -40 C
     - 0.2172
     - 0.6797
     - 0.1740
     - 0.2561
     - 0.1774
   * - fs, 1.95 V, 125 C
     - 0.1522
     - 0.7249
     - 0.1884
     - 0.2598
     - 0.1874

Eq. (6) moves from 0.152 V to 0.217 V over the corners with the driver's
curvature, while B follows VQ0, so B falls 43 mV short of eq. (6) at sf
and passes it by 36 mV at fs. Over every corner and crossing at both
supply and temperature ends, beta runs from 0.2540 (ff, res low, 1.35 V,
-40 C) to 0.2611 (ss, res high, 1.95 V, 125 C), under the 0.2641 of the
design because the trim keeps B under its design value, and MS drops
24.4 mV to 91.3 mV with the injection held on (most at ss, res low,
1.35 V, 125 C), from the same run.

15.2 Kick of the switches
-------------------------

At the end of an injection MS opens and M3 turns on. The twotone bench
reads the kick as OUT's peak from 1 ns before to 5 ns after GS rises
through half its swing, less OUT's mean from 4 ns to 1 ns before it.
With MS in M2's drain, as before this repair, GS's edge reached OUT
through MS's 450 um gate: MS's source, M2's drain, followed GS up, so MS
stayed on and passed its gate charge into OUT. With MS in M2's source,
its source sits on VDD and the charge reaches OUT only through M2's
source node. G3's edge couples into OUT through M3's gate-to-body and
gate-to-drain capacitance until M3 conducts, because M3's body is on OUT
for the start of the fall. M3D, 16 fingers of M3 with drain, source and
body on OUT, is gated by g3_d, which falls as G3 rises, and takes that
charge back; it has its own inverter, so that it does not slow G3's
fall. The table compares three switches at 0.40 V tones 10 MHz apart,
from the same run: the present one, the present one without M3D, and
the former MS of 90 fingers of 5 x 1 um in M2's drain without M3D.

.. list-table::
   :header-rows: 1

   * - Point
     - present, kick
     - without M3D
     - former switch
   * - fs, res low, 1.35 V, 125 C
     - 2.97 mV
     - 4.13 mV
     - 58.93 mV
   * - fs, res low, 1.95 V, 125 C
     - 3.46 mV
     - 18.08 mV
     - 46.49 mV
   * - ff, res low, 1.95 V, -40 C
     - 3.27 mV
     - 16.66 mV
     - 5.70 mV
   * - ss, res high, 1.35 V, -40 C
     - 1.59 mV
     - 1.59 mV
     - 3.17 mV
   * - tt, 1.5 V, 27 C
     - 2.43 mV
     - 7.02 mV
     - 13.61 mV

Over every corner and crossing at both supply and temperature ends, at
0.20 V and 0.40 V tones and both spacings, the kick runs from 0.79 mV to
4.18 mV (most at ss, res low, 1.95 V, 125 C), from the same run. The own
rows kick, kick_rlow and kick_rhigh hold it at 10 mV, the share of
vout_max that architecture section 4.3 gives it, in the sign-off run
(section 7). The measure is checked against a second simulation in
``tests/test_switching.py``: a pfet switch of 28 fingers of 2.5 x 0.5 um
opens onto 20 pF, and the kick read from OUT equals the charge that
passed through the switch, integrated by ngspice, over 20 pF within
10 %.

15.3 Order of the gate edges
----------------------------

A review of the former schematic found G3 and GS crossing VDD / 2 within
6 ps of each other at ss, 1.35 V, 125 C, and G3 rising 84 ps before GS at
ff, 1.35 V, 125 C, so M3 turned on before MS was off: the delay ED of two
inverters after E was used up by GS driving MS's 3.4 pF gate (design
review DR39). A longer chain after E did not hold either, because X
crosses the threshold slowly under the carrier's ripple and E chatters
at the start of an injection; the chain then switched before the NOR and
the NAND (DR42). The drives now sense each other. GS, inverted through
three inverters into g3_s, enters G3's NOR, so G3 rises only after GS
has risen; G3, through three more into gs_s, enters GS's NAND, so GS
falls only after G3 has fallen. E is buffered to EB first. Section 3
gives the gates.

Each gap is read between the two gates passing half their swings. At
half its swing GS still gives MS VDD / 2 of source-to-gate voltage, so
each row asks for more than the part of GS's edge beyond it: GS reaches
VDD - 0.3 V at most 90 ps after half its swing when it rises, and leaves
it at most 103 ps before when it falls. The own rows edge_gap and
edge_gap_on, with their crossing rows, hold 150 ps. Over every corner and
crossing, the gap is 504 ps to 1301 ps at the end of an injection (least
at ff, res low, 1.95 V, -40 C) and 481 ps to 1234 ps at its start, from
the same run. M3 therefore turns on about 0.5 ns to 1.3 ns after MS
opens, while RL alone starts the fall; the fall row's 90 % to 10 % time
includes that start where OUT passes its 90 % point first (7.54 ns at
worst, section 7).

With MS in M2's source, M2's source node still carries charge when MS
opens and discharges it through M2 for about a nanosecond: 972 fC after
GS's mid-swing at fs, res low, 1.95 V, 125 C in the review's run, 512 fC
of it while M3 already conducted (DR43). The part that reaches OUT is
inside the kick, and the part that passes M3 into the rail is about
1.5 mV on CQ, inside rail_return.

15.4 CC
-------

CC was a pfet MOS capacitor with its n-well on RFIN. RFIN swings to
-0.8 V at the strongest drive, so the well's junction to the substrate,
which no MOS model carries, conducted (DR40). CC is now a MIM capacitor
(cap_mim_m3_1, 32 x 32 um, 2.0 pF at tt) with its bottom plate on RFIN:
it has no junction at all, its value does not move with det_g's bias,
and it can sit over other circuits in the layout. An nfet MOS capacitor
in its own p-well inside deep n-well was the other candidate, but with
det_g 0.4 V to 0.6 V above RFIN it sits in depletion: 4 units of
10 x 6 um gave 0.63 pF to 1.10 pF with the gate on RFIN and 0.81 pF to
1.61 pF with the gate on det_g at 1.85 GHz, over every process with its
res and cap corner at -40 C and 125 C, against 1.83 pF to 2.32 pF for the
MIM capacitor, from the run named below.

The table gives two 0.40 V tones from a 50 ohm source at the five
process corners with nominal res and cap, at both supply ends and, for
the present CC, both temperature ends, from the run
``build/venv/bin/python -m studies.classd_cc_well`` on 2026-12-23
(``build/studies/classd_cc_well``). The former CC carries the kit's
substrate-to-deep-n-well diode at the 300 um2 and 70 um of well estimated
for it, behind an estimated 100 ohm of well and contacts; the MIM
capacitor carries an estimated 35 fF from its bottom plate to the
substrate. The former CC was run at 125 C only, where its junction
conducts most; at -40 C ngspice's time step stalled on the diode.

.. list-table::
   :header-rows: 1

   * - CC
     - RFIN's least voltage
     - Average current from the source
     - Junction, average and peak
     - vmax_v
   * - present, 20 points
     - -0.785 V to -0.797 V
     - 0.02 uA to 0.21 uA
     - none
     - 0.8471 V to 0.9271 V
   * - former, 10 points at 125 C
     - -0.688 V to -0.694 V
     - -158.8 uA to -166.9 uA
     - 158.9 uA to 167.0 uA; 2.00 mA to 2.07 mA
     - 0.8469 V to 0.9269 V

The study keeps the case as a listed run. No row holds it, because the
present CC has no junction for a row to watch; the extracted netlist of
milestone 3 carries the plate's own capacitance.

15.5 Crossing rows and three sigma
----------------------------------

The rows vout_max, b_swing, kick and the two edge gaps run at the
crossings through the command benches twotone_rlow and twotone_rhigh,
which write the twotone deck with the crossing's res and cap corner
around the netlist that sign-off hands them: vout_max and b_swing with
res low at ss and fs, b_swing with res high at ff and sf (also at 30 C,
where VQ is lowest at sf), and the kick and the gaps with res low at ss and fs
and res high at ff and sf, each at both supply and temperature ends and
both spacings. vout_max_3sigma and b_swing_3sigma read 40 mismatch
samples at the highest top and the lowest B of those points. The
devices that set B (M2, MBP, MS, MSR, the IBP sink, the TOP branch and
the nfet bias) carry their finger count in the kit's mult as well as in
m, so the kit scales their mismatch to the whole group (section 4.6).
Section 7 gives the figures of the sign-off run.

16. Open items
==============

The layout and with it drc, lvs, pex and the out_vdd_short fault come with
milestone 3. The stretch rows are measured and missed: r_ratio at 26 of 40
points (section 7), imd3_gain at all 20 (section 11). VQ0's supply step
reaches 5.9 mV in the feasibility study, 0.9 mV over its budget line, and
its spread over process, sheet and temperature +/- 45.4 mV, 0.4 mV over
its line (section 4.2), while the block's rows hold. Over the 40 seeds of
sign-off the centre of VQ now falls 1.7 mV short of its 20 mV target at
the lowest point and 1.4 mV at the highest, the listed miss
``test_vq_centred_at_three_sigma`` (section 6.2): the repair of section
4.4 added devices in the middle of the netlist, so every later device
draws other values for each seed. At tt, 200 samples give 4.15 mV against
3.82 mV before, and 3.82 mV again with the added devices moved to the end
of the netlist, in a run that the project does not keep, so the circuit's
sigma did not change. zrail_3sigma keeps 0.34 ohm, iq_3sigma 7.6 uA,
supply_inject_3sigma 7.0 mV, pm_rail 4.9 degrees and b_swing_3sigma 0.4 mV
of margin on the schematic, which extraction will spend. b_swing_3sigma
now runs at sf with res high, 1.35 V, 30 C, 10 MHz, where B is least since
the repair of section 4.4; at its former point (ff, res high, 1.95 V, 125
C) it kept 5.6 mV before that repair, over seeds that drew other values. B
over interior temperatures other than 30 C was not swept. While the rail
sinks 0.75 mA, VQ sits up to 6.1 mV above vq0f (design review DR33).
XCBP's well junction to the substrate is not modelled; a 2 pF bound raises
B's response at tt from 0.053 to 0.157 at 5 MHz (section 13.1), so its
extracted value decides how much of the ripple rows' margin is left.
During power-up at rest OUT overshoots the vq window to 0.8475 V at fs,
res high, 1.95 V, -40 C once the reference lets go (design review DR46, a
listed miss, section 4.5); powerup_peak bounds it at 1.00 V, and no row
holds it under 0.78 V. A dip of VDD under its range with the injection on
takes OUT over 1.00 V on the return (1.179 V after a dip from 1.95 V to
0.9 V, design review DR47). A power-off of 10 us to 50 us that returns
in about 1 us, with the injection on or with the strongest tones
present, also takes OUT over 1.00 V once VDD is back in its range, at
typical conditions too and further than the dips of DR47: this case
fails. The listed miss ``test_out_stays_under_its_limit_after_a_short_power_off``
holds it at tt, 1.50 V, 27 C (a 10 us power-off, X held at VSS); no row
holds it. Short injections lose a little B to
the impedance of bp_s (design review DR48). The survivors of the fault draws
move figures inside rows that hold them no tighter than their budgets
(section 14). After MS opens, M2's source node discharges through M2,
partly while M3 already conducts (section 15.3); no row holds that charge
itself. A power-up from 0 V with RF drive present was not run (design
review section 10); the powerup_inject benches hold X low instead.