=================================
classd_bias design review record
=================================

1. Scope
========

The first plan of ``classd_bias`` failed its review on ordinary operation, on
limits and modes, and on its budgets. The table below keeps each finding with
the case that showed it, the change the plan now carries and the run that has
to hold it. No limit of the specification was changed by any finding. The
figures in the table are those of the review's own ngspice runs, quoted from
its record; none of them was run again here.

The sizing generator of milestone 2a (``doc/sizing.rst``) holds the sizing
part of DR4, DR9, DR15, DR16 and SR2 with its own runs, and the report part
of DR7. The schematic of milestones 2b and 2c meets the rows that the other findings
name, on the schematic only; the layout belongs to milestone 3, and every
row stands in signoff/pending under ``classd_bias:spec`` until it passes
after extraction. Section 5 holds the review of the schematic itself,
section 6 the review of plan version 4 and its new reference, section 7
the review of that reference as built, section 8 the review of the
folded rail amplifier that replaced VQBUF's OTA (both milestone 2e),
section 9 the review of VBP's capacitor moved to VDD, section 10 the
repair of the top of the output, and section 11 the repair of the supply
step with the injection on, of XCBP's device and of the fault draw's
survivors.

2. Findings
===========

The findings DR1 to DR8 come from the first round, DR9 to DR13 from the
second look at the revised plan, and DR14 to DR16 from the review of plan
version 2.2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (part of the plan)
   * - DR1
     - fs, 125 C, no drive: the wide L = 0.35 um pull-up leaked 0.4 mA to
       0.65 mA with its gate at VDD, so vq and iq both failed.
     - high
     - M2, MBP, ITH and MS use L = 1 um; M2 is a switched current source and
       its leakage has a line in the current budget.
     - vq and iq rows at fs and ff, 125 C, both supplies: met on the
       schematic (vq/schematic, iq/schematic); extracted in milestone 3
   * - DR2
     - tt, 27 C: M2 leakage lifted the rail, which biased M1 harder, which
       turned M2 on further; the block had two stable states and latched
       up to 1.9 V at fs, 125 C.
     - high
     - M1 takes its bias from its own replica, not from the rail; the rail
       is a buffered copy of VQ0 that sinks what returns.
     - own rows vq_powerup at all 20 points and vq_release from 1.0 V and
       0 V at tt, fs and ff at both temperature ends, met on the schematic
       (milestone 2b); extracted in milestone 3
   * - DR3
     - tt, fall bench: 20 pF shared onto a 100 pF diode-held rail left 17 %
       of the step, and the rail took 90 ns to 200 ns to recover, so the
       fall took 62 ns to 165 ns.
     - high
     - VQBUF holds the rail with under 25 ohm up to 30 MHz; CQ stays for its
       stability and the edge charge.
     - fall row at its 20 points and own row rail_return (the rail within
       5 % of the step 3 ns after the 10 % crossing, at most 4.12 %), met
       on the schematic (milestone 2c)
   * - DR4
     - fs, -40 C, 1.35 V: M3's gate idled below VDD and VQ sat at 0.762 V,
       leaving 0.47 V to 0.59 V of gate drive; the fall took 53 ns to over
       400 ns.
     - high
     - an inverter drives M3's gate to VDD; VQ0 comes from a scaled replica
       near the zero-TC density, at most 0.735 V; M3 is sized at that
       corner.
     - fall row at fs, -40 C, 1.35 V (7.05 ns on the schematic, milestone
       2c) and the generator's fall search at that point (milestone 2a);
       extracted in milestone 3
   * - DR5
     - tt, strongest drive: the pull-up sourced about 6 mA and the clamp
       could not hold OUT under 1.00 V (1.27 V, up to 1.88 V at ff).
     - high
     - the injection is a bounded mirror current into RL, so the top is
       VQ + I2MAX RL by construction.
     - vout_max row at its 40 points (at most 0.970 V) and b_swing at
       1.35 V (at least 0.208 V), met on the schematic (milestone 2c)
   * - DR6
     - -40 C, 1.35 V, nominal drive: the threshold rode on the pfet
       threshold, and no R1 put B inside the window at both sf and tt.
     - high
     - the threshold is a current comparison of I1 against ITH = 1.3 I1q
       from the same reference; B = I2MAX RL.
     - b_swing and ripple rows at sf and fs at both temperature ends, met
       on the schematic (milestone 2c), and the rectification of M1 at the
       locked corners in ``studies.classd_quiescent`` (0.10 V tones at most
       1.18 I1q, 0.40 V at least 2.03 I1q, against ITH at 1.4 I1q)
   * - DR7
     - tt, nominal drive: b_v was 0.258 V while the amplitude at the spacing
       was 0.112 V; eq. (6) gives a two-sided amplitude, the block injects
       on one side.
     - medium
     - the sizing generator sets b_v from eq. (6), clipped to the window,
       and reports eq. (6), b_v, the measured amplitude and the shortfall.
     - the generator's report (0.104 V measured at the spacing against
       0.200 V of eq. (6), with its unit test), the r_ratio stretch row,
       measured at 40 points (milestone 2c), and the imd3_gain stretch row
       with the injection study (milestone 2d)
   * - DR8
     - milestone 2 has no layout, so every row fails; a fault aimed at a
       failing item cannot be caught; a short fall window voids the run.
     - medium
     - milestones are not releases; each fault enters with the part it
       tests; the fall bench runs 500 ns after the drive stops.
     - the faults check (no_startup, m3_one_finger, pullup_1to1 caught on
       the schematic) and the unit test that the fall bench reads an RC
       fall of 150 ns, ten times the limit (milestone 2c); the layout faults in milestone 3
   * - DR9
     - fs, -40 C, 1.35 V, res high: M3 at 70 um with 0.612 V of drive was a
       current-limited sink and the fall took 18.2 ns with an ideal rail.
     - high
     - M3 is sized from the fall transient at fs and ss, -40 C, 1.35 V, res
       high, with wiring and the rail impedance (about 160 um).
     - fall row at those points (at most 7.05 ns on the schematic,
       milestone 2c) and the generator's fall search; extracted in
       milestone 3
   * - DR10
     - 1.35 V, 50 uA bias: a flipped voltage follower sat at 0.48 V to
       0.65 V in triode and could not sink 350 uA inside VDD.
     - high
     - VQBUF is an error amplifier driving an nfet sink MQ and a small
       source device, with CQ and a damping resistor.
     - vq row at the 45 points and own row zrail (under 25 ohm to 30 MHz,
       at rest and sinking 0.75 mA, 20 points), met on the schematic
       (milestone 2b); the fall row in milestone 2c
   * - DR11
     - MBP sized as W2 / 8 shrank together with M2 under the 1:1 fault, so
       B held and the fault went uncaught.
     - high
     - MBP is sized from IBP at its own density and W2 follows from the
       ratio; m3_one_finger draws a single unit finger.
     - pullup_1to1 caught by b_swing (at most 0.071 V) and m3_one_finger
       by fall (15.80 ns at fs, -40 C, 1.35 V), on the schematic (milestone
       2c)
   * - DR12
     - sf, -40 C, 1.35 V, 10 MHz: switching M2's gate onto VBP raised VBP by
       48 mV and cut B to 0.167 V; drain mismatch raised B to 0.264 V at fs,
       125 C.
     - medium
     - M2's gate stays at VBP and the switch MS sits in its drain path; M2
       and MBP see matched drains and the IBP sink is long or cascoded.
     - b_swing at sf, -40 C, 1.35 V, 10 MHz (0.209 V) and vout_max at fs,
       125 C, 1.95 V (0.941 V), met on the schematic (milestone 2c)
   * - DR13
     - tt and sf, 27 C, 1.35 V, slow envelope ramp: hysteresis added to ITH
       while the injection was on made the comparison oscillate near
       150 MHz.
     - medium
     - the hysteresis current is taken off ITH while the injection is on.
     - own rows edges (tt and sf, 27 C, 1.35 V) and edges_corners (the
       five locked corners), exactly two edges at every point on the
       schematic (milestone 2c)
   * - DR14
     - tt, 27 C, 1.5 V: at its zero-TC density a 4 um MR carries 120 uA,
       three times the 40 uA the current table gave it; at 40 uA the same
       MR sat between 0.617 V and 0.744 V, under 0.70 V at ff, sf and tt at
       125 C, where no divider reaches 0.70 V, and a 1:1 loop at 120 uA
       takes iq to 531 uA.
     - high
     - MR is narrow, about 1.3 um at L = 0.35 um for 40 uA, at the same
       density; the loop's second branch runs at IREF / 4; the current table
       carries the real branch currents, and vq_mismatch decides whether the
       narrow MR matches well enough.
     - iq and vq_mismatch, met on the schematic, and the branch table of
       the datasheet (milestone 2b); MR is 2.6 um at L = 0.7 um, the same
       W/L, for matching
   * - DR15
     - sf, -40 C, 1.35 V, OUT at 0.968 V, 590 uA through MS with its gate at
       VSS: 150 um dropped 0.168 V, and M2 at 3.84 mm, short of saturation,
       carried 399 uA at 0.09 V, so a switched run gave B = 0.171 V.
     - medium
     - MS about 450 um at L = 1 um; MBP's drain held at the top of OUT plus
       the drop of a replica of MS; the drop and M2's slope enter the B
       budget and the generator sets the design value with them.
     - the generator's MS sizing at that point with the current of res low
       (400 um, 96.7 mV, run ``build/sizing/switch``) and its branch runs
       with the replica (B of 0.198 V at the five corners, run
       ``build/sizing/branch``), milestone 2a; b_swing at sf, -40 C,
       1.35 V on the schematic, 0.208 V to 0.209 V (milestone 2c)
   * - DR16
     - one 10 um finger of M3 fell in 11.2 ns at tt and 12.4 ns at ff,
       uncaught, and in 15.0 ns to 15.9 ns at ss and fs, -40 C, 1.35 V,
       caught by under 1 ns; the plan also had res_high_po falling with
       temperature, where the kit has it rising.
     - medium
     - RL figures follow the kit; the fault's failing points are ss and fs,
       -40 C, 1.35 V, res high, which the fall row's combinations hold; the
       unit finger is chosen so that one finger fails with margin.
     - the generator's unit finger (widest finger whose lone fall is at
       least 0.5 ns past the limit at both corners, 10 um: 16.20 ns and
       15.78 ns, run ``build/sizing/fall``), milestone 2a; m3_one_finger
       caught by the fall row at fs, -40 C, 1.35 V (15.80 ns, milestone 2c)

3. Primitives
=============

Two of the fixes rest on the primitives. The long-channel pfets of DR1 and
the matched mirrors of DR12 are drawn with the multi-finger MOS and the
ratioed pair, whose DRC, LVS and extraction pass in ``signoff run
signoff/primitives.toml``, and whose 8:1 ratio is held by the own rows
``ratio_nfet_pair`` and ``ratio_pfet_pair`` at the five locked corners. M3 of
DR4 and DR9 is drawn with the DNW-isolated nfet, whose cell with the body tied
to the drain also passes there. RL, the VQ0 divider, CQ and the smaller
capacitors of DR3 and DR10 come from the poly-resistor and MOS-capacitor
arrays, whose own rows hold RL, the 7/8 divider ratio and both capacitors at
the same corners.

4. Cases from the second review of the plan
===========================================

Two more cases were raised by reading the plan and the specification. Both
concern parts of ``classd_bias`` that are not built yet, so each enters the
block's rules below and stands on the pending list until its run exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule the block must keep
     - State
   * - SR1
     - The reference loop has a zero-current state, and every bench starts
       from an operating point or settles from one, so a start-up circuit
       that is too weak, cuts off early or is missing would still pass
       every row.
     - A power-up bench ramps VDD from 0 V with every node discharged, once
       fast and once slow, at every corner and temperature end, and OUT
       must settle inside the vq limits. A planted fault disables the
       start-up circuit and must fail that bench.
     - own row vq_powerup with the fault no_startup, met and caught on
       the schematic (milestone 2b); pending row
       ``classd_bias:spec:vq_powerup`` until the layout exists
   * - SR2
     - M3 is sized with the rail at 0.738 V, while buffer offset and
       mismatch may lift it to 0.763 V or, inside vq_mismatch, to 0.78 V,
       which costs M3 much of its gate drive at fs, -40 C, 1.35 V.
     - M3 and RL are sized with the rail at 0.78 V, the upper vq limit. An
       own fall case at fs, -40 C, 1.35 V runs with mismatch samples.
     - the sizing generator sizes M3 and RL at that point (W3 200 um, RL
       340 ohm, 14.72 ns at fs, run ``build/sizing/fall``); the own row
       fall_mismatch, 10 samples each at fs and ss, -40 C, 1.35 V, holds
       5.49 ns to 8.85 ns on the schematic (milestone 2c)

The second case was run as one pull-down at one corner. The run
``build/studies/m3_vq_offset`` (``build/venv/bin/python -m studies.m3_vq_offset``) discharges
20 pF plus 1 pF of wiring from 0.2 V above the rail through M3 at L = 0.35 um
with its gate stepped to VDD, in parallel with RL, into an ideal rail behind
25 ohm, at fs, 1.35 V, -40 C, res and cap high. The table gives its 90 % to
10 % time.

.. list-table::
   :header-rows: 1

   * - W3
     - VQ 0.738 V
     - VQ 0.763 V
     - VQ 0.780 V
   * - 160 um, RL 667 ohm
     - 14.79 ns
     - 19.24 ns
     - 22.31 ns
   * - 200 um, RL 667 ohm
     - 13.26 ns
     - 17.65 ns
     - 20.85 ns
   * - 240 um, RL 667 ohm
     - 12.07 ns
     - 16.35 ns
     - 19.60 ns

At 0.78 V, with W3 = 160 um, RL of 450 ohm and 350 ohm (at res high) gave
17.92 ns and 15.00 ns in the same run. Widening M3 alone does not recover
the limit there, so the sizing of milestone 2 has to move RL and I2MAX as
well, or give M3 more gate drive.

The sizing generator of milestone 2a does so: RL is 340 ohm, I2MAX 589 uA,
and M3 200 um, whose fall at that point is 14.72 ns in its own bench
(``doc/sizing.rst``, section 5).

5. Review of the schematic (milestone 2b)
=========================================

The first schematic departed from the plan in its reference loop (an
amplifier with a tail of its own), a cascode on M1, the replica amplifier
that holds MBP's drain, the VQ pin, and a rail capacitor of 300 pF with a
larger VQBUF current. Those changes had one review before the transient
rows were built on them. The reviewer had only the requirements of the
issue, the plan and the schematic, and simulated each case on the kit
models. The table keeps the five faults reported, the change made, and the
run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The cascode on M1 had its gate on ref_a, which left M1's drain at
       0.10 V, 8 to 55 mV under its saturation voltage at every dc point;
       M1 carried 74 % to 84 % of its share, and in the reviewer's two-tone
       deck B was 2.1 mV to 2.4 mV at the nominal drive.
     - high
     - M1 and M1R sit under matching cascodes whose gate is an nfet diode
       at half a unit (det_c, 0.76 V to 0.84 V), so both drains are at
       0.17 V to 0.27 V; M1 and M1R moved to L = 1 um, where a 0.20 V tone
       raises I1 by 1.47 to 1.49 times at the locked corners
       (``studies.classd_quiescent``), and ITH to 1.4 I1q with 0.1 I1q of
       hysteresis, because 1.3 I1q left the idle current inside the
       hysteresis band for 10 of the 160 samples of vq_mismatch.
     - dc bench operating points, vq_mismatch/schematic (no sample
       triggers); b_swing in milestone 2c
   * - DR18
     - OUT rose to 0.92 V during a 1 us ramp (sf, 125 C) and to 1.24 V
       during a 100 us ramp (sf, -40 C) before the rail held; the VQBUF
       loads ran at a saturation voltage of 0.36 V and gave way under
       1.25 V of supply, and the powerup row read only the settled value.
     - medium
     - VQBUF loads four times wider, a faster reference amplifier (its
       tail pfet at L = 6 um), and an own row powerup_peak that holds the
       highest OUT during power-up under the 1.00 V of vout_max.
     - powerup_peak/schematic at the 20 points (highest 0.78 V to
       0.85 V after the fix)
   * - DR19
     - The VBP loop had 16 to 30 degrees of phase margin; a 2 uA step into
       rep overshot VBP by 64 % and rang at a 55 ns period (tt, 1.5 V).
     - medium
     - the replica amplifier's tail a quarter as wide and about 20 pF on
       VBP.
     - a step of 2 uA into rep at the five locked corners, run by
       ``studies.classd_quiescent`` (results in ``doc/classd_bias.rst``)
   * - DR20
     - The VQBUF tail sat at 0.07 V to 0.15 V against 0.14 V of saturation
       voltage at every corner and carried 62 % to 77 % of its share; VQ
       rose 10 mV to 18 mV while sinking 0.75 mA to 1 mA at 125 C, and zrail
       kept 9 % of margin.
     - medium
     - an input pair twice as wide and a tail of 6 um fingers; a
       pfet-input pair was tried and dropped, because its output could not
       reach the gate voltage MQ needs while sinking at 1.95 V, 125 C (zrail
       of 64 ohm to 95 ohm).
     - zrail/schematic (20.9 ohm at worst) and the rail step of
       ``studies.classd_quiescent``; the tail still runs at 0.09 V to
       0.19 V, so part of this finding stands (listed below)
   * - DR21
     - With the reference dead, X fell, E went high and MS closed; OUT
       settled at 1.74 V with 1.77 mA drawn (ff, 1.95 V, -40 C, start-up
       gate tied off).
     - low
     - E is the NOR of X and su, the reference-good node, so the
       injection stays off while the reference is down; the fault
       no_startup now leaves out only the start-up device XSU3.
     - no_startup caught at all 40 power-up values with OUT near 0 V

The tail of the VQBUF amplifier still sits under its saturation voltage at
the cold corners after the fix of DR20; the rail meets its row with 16 %
margin and its step settles within 5 % in 3.6 ns to 6.8 ns, and the point
is carried to milestone 2c, where the rail returns the charge of each fall.
The reviewer also noted the mismatch of VQ (sigma 10 mV to 13 mV, mostly
from MR) against the 15 mV of 3 sigma that the plan budgets; the row holds
with 0.659 V to 0.733 V over 160 samples, and the budget line is restated in
``doc/classd_bias.rst``.

6. Review of plan version 4 and of the new reference (milestone 2e)
===================================================================

The crossing runs of milestone 2d showed that a reference built on the VGS
of one device at a resistor-defined current follows the poly sheet (DR22).
Plan version 4 replaced it with the weak-inversion reference of architecture
section 3.3 and had one review (DR24 to DR28). DR23 is the shape of the
injection, which the stretch rows carry. The figures of DR22 to DR28 are
those of the plan's record. The project's own runs that now hold each case
are named in the last column; section 7 holds the review of the reference
as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - Crossings on the schematic of milestone 2d: with res high and a
       fast nfet at 125 C VQ was 0.607 V to 0.615 V, and with res low and
       a slow nfet OUT reached 1.003 V to 1.051 V at the strongest drive.
       VQ0 was a share of the VGS of MR at a current set by that VGS over
       a poly chain, so the sheet moved both.
     - high
     - the reference of architecture section 3.3: VR is the VGS of MR plus
       R2 / R1 times a PTAT voltage, so the sheet enters only through the
       logarithm of MR's current; every mirror current is VQ0 / RS.
     - own rows vq_rhigh, vq_powerup_rhigh and zrail_rhigh at ff and sf
       with res high (0.638 V at worst on the schematic); the eight vq and
       vq_powerup cases of tests/test_crossings.py pass; six of the seven
       vout_max cases pass at 5 MHz, one stays listed (the top of the
       output is the next repair)
   * - DR23
     - tt, 27 C, 1.5 V, two 0.20 V tones: OUT is high for about 70 % of
       each envelope period, so r is -0.58 and the mean sits 0.145 V above
       VQ; imd3_gain is -10.1 dB to +0.7 dB.
     - medium (stretch rows)
     - none in the binding design; the threshold relation is in
       architecture section 4.2.
     - stretch rows r_ratio and imd3_gain at every point of the sign-off
       run (missed, printed with their figures)
   * - DR24
     - The core with a real pfet mirror whose diode sits on MB's drain:
       VQ0 rose 18.9 mV to 21.7 mV from 1.35 V to 1.95 V, because MB's
       drain follows VDD.
     - high
     - MA and MB are both diodes whose drains an amplifier holds at one
       voltage through the pfet gates; long channels; the feasibility run
       repeated with real mirrors at both supply ends.
     - the feasibility study ``studies.ref_feasibility`` repeats the case
       (+19.9 mV to +23.1 mV with the mirror's diode on MB's drain) and
       gives +2.5 mV to +5.8 mV for the reference as built; own rows
       supply_step and supply_peak at every corner, -40 C and 125 C
   * - DR25
     - With B a fixed share of VQ0, B is largest where VQ is; at fs_rlow,
       1.95 V, 125 C a nominal part reached 0.996 V and a +3 sigma part
       1.021 V.
     - high
     - beta from both ends of the window and the kick of MS under 10 mV
       (architecture section 4.3).
     - beta from both ends of the window in the sizing generator (sizing
       document, section 4); own rows kick, edge_gap and edge_gap_on at
       the locked corners and vout_max_rlow, kick_rlow and kick_rhigh at
       the crossings (section 10)
   * - DR26
     - Four more corners would take the transient rows past the 60 minutes
       of CI once extracted.
     - high
     - each crossing case that stresses a row is an own row at its point.
     - the crossing rows run through command benches that write the
       crossing's res and cap corner around the netlist sign-off hands
       them, and only at their points (datasheet section 12); the
       two-tone rows at the crossings (vout_max_rlow, b_swing_rlow,
       b_swing_rhigh, kick and the edge gaps) run through the command
       benches twotone_rlow and twotone_rhigh (section 10)
   * - DR27
     - No fixed threshold puts r in 0.2 to 0.5 at every corner.
     - medium (stretch rows)
     - none in the binding design; milestone 2f.
     - stretch rows r_ratio and imd3_gain, printed
   * - DR28
     - 40 samples at tt: VQ0 sigma of 7.7 mV with 4/4 um mirror pfets
       against 4.6 mV with ideal mirrors.
     - medium
     - mirror pfets, MA, MB and MR sized for matching and drawn
       common-centroid.
     - the feasibility study (sigma 4.17 mV of VQ0 over 40 samples) and
       vq_mismatch on the block; the layout of milestone 3 draws them
       common-centroid

7. Review of the reference as built (milestone 2e)
==================================================

The reference of section 6 departs from the plan in its core: MA and MB
are each diode-connected, on a resistor pedestal, with a degenerated pfet
mirror, because the plan's core with MB's gate on MA's drain could not be
made stable (classd_bias datasheet, section 4.2). The schematic had one
review. The reviewer had only the requirements of the issue, the plan and
the schematic, ran operating points, power-ups, supply steps, loop gains
and mismatch on the kit models with their own decks, and reported the four
findings below. Attacks that did not break the block are listed after the
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - The offset of VQBUF (VQ against vq0f) runs from -23.2 mV (ff, res
       high, 1.95 V, 125 C) to +6.0 mV (ss, res low, 1.35 V, -40 C), against
       the +/- 5 mV line of the budget; OUT falls 7 mV to 11 mV from
       1.35 V to 1.95 V while VQ0 rises 2.5 mV to 6.0 mV. The short loads
       of the VQBUF amplifier see drain voltages up to about 1 V apart.
     - medium
     - fixed: VQBUF's amplifier is a folded current mirror whose pairs see
       one drain voltage (classd_bias datasheet, section 4.7); loads at
       L = 1 um on the former OTA had brought the low end only to
       -14.6 mV, at 47 degrees of pm_rail.
     - own rows vqbuf_offset, vqbuf_offset_rhigh and vqbuf_offset_rlow at
       every corner and crossing, both supply ends and -40 C, 30 C and
       125 C; the sign-off run and the temperature sweep of the
       datasheet's section 6.1 (-0.45 mV to +0.35 mV over 324 points)
   * - DR30
     - 40 samples at tt, 1.5 V, 27 C: OUT sigma 6.9 mV (3 sigma 20.7 mV
       against 15 mV); VQ0 alone 4.87 mV. The core amplifier's offset
       (sigma 1.27 mV) reaches VQ0 multiplied by 3.2; with an ideal
       amplifier VQ0's sigma was 2.6 mV.
     - medium
     - the core amplifier's loads from one 10/10 um finger to one 20/20 um
       device, and pc's capacitor from 16 to 24 units to keep the core
       loop's margin.
     - the feasibility study (VQ0 sigma 4.17 mV over 40 samples) and
       vq_mismatch on the block (datasheet section 6, sigma 7.0 mV to
       7.4 mV); the part of VQBUF carries the pessimism of m of the
       datasheet's section 4.6
   * - DR31
     - With pc held at VDD for 5 us and released (ss, res high, 1.35 V,
       125 C) the core stayed off and OUT was 0.434 V 500 us later: su
       watched VQ0 only, and VQ0 decayed slowly on the unit loop's
       capacitors, so the kick stayed disarmed.
     - medium
     - su is pulled low only through XSU1 (VQ0 up) in series with XSU8, a
       copy of the core current, so a stopped core arms the kick again.
     - unit test ``test_reference_restarts_after_a_longer_stop`` (pc held
       at VDD for 10 us, OUT back inside the vq window 20 us after the
       release); the 5 us stop of the review no longer takes OUT out of the
       window with the larger CQ of section 8 and stays a listed miss
   * - DR32
     - At 125 C the reference settles within 5 mV only 17 us to 20 us
       after a 1 us ramp, so vq_powerup reads up to 5.8 mV short (ss, res
       low); the lowest OUT found was at 50 C (0.6453 V, sf, res high,
       1.95 V), not at a temperature end.
     - low
     - none; the row reads inside its window at every point.
     - vq_powerup and vq_powerup_rhigh; the temperature sweep of the
       classd_bias datasheet's section 6.1 puts the lowest VQ at 30 C (sf,
       res high, 1.35 V), where vq_rhigh, vq_powerup_rhigh and the
       mismatch rows vq_mismatch_low and vq_3sigma_low now run

The attacks that did not break the reference were: vq at 75 points (0.6473 V
to 0.7403 V), iq (at most 460.8 uA, fs, res low, 1.95 V, 125 C), vq_powerup
and powerup_peak at 60 points with ramps of 1 us and 100 us and without a
node set, ramps of 10 ns to 1 ms, supply dips to 0 V to 1.0 V, the supply
step at 30 points, the loop margins (core loop at least 69.3 degrees, unit
loop 74.5 degrees, rail loop 57.9 degrees over 360 cases), zrail at 40
points (at most 21.1 ohm), ten node sets and nine initial states, all of
which returned to the one running point. The reviewer did not run the
twotone, fall and imd3 rows, the VBP loop, mismatch beyond five points,
cap corners apart from res corners, or an extracted netlist. These figures
are the reviewer's, on the schematic before the fixes of DR30 and DR31.

8. Review of the folded rail amplifier (milestone 2e)
=====================================================

The rail amplifier of section 7's DR29 was replaced by a folded current
mirror, and the tap of RS moved to centre VQ (classd_bias datasheet,
sections 4.1 and 4.7). The change had one review. The reviewer had only
the requirements of the repair, the plan of the change and the schematic,
ran operating points over 9 corners and crossings, 5 supplies and 13
temperatures, 200 mismatch samples at 8 temperatures, rail impedance,
324 loop-gain cases, power-up and release on the kit models with their own
decks, and reported the two findings below. The review's figures are on
the sizes it was given (sources of 4 units, core amplifier pair of 40 x
6 um); the fix column gives the sizes that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR33
     - With 0.75 mA sunk into VQ, VQ - vq0f reaches +7.28 mV (fs, 1.35 V,
       125 C) and is over 5 mV at 327 of 585 points. q_g rises 0.32 V
       above q_n, which leaves 0.43 V across XQSB and the amplifier's gain
       near 43.
     - low
     - none: the offset row holds the quiescent rail, and the shift while
       sinking is the rail's DC impedance, which zrail (sinking case),
       b_swing and vout_max hold. On the final sizes the shift reads
       +2.9 mV to +6.1 mV over the corners and crossings at both supply
       and temperature ends (run of the classd_bias datasheet's section
       6.1). A cascode at q_g would raise the gain; its
       headroom at 1.35 V was not studied.
     - zrail and zrail_rhigh while sinking 0.75 mA; b_swing and vout_max
   * - DR34
     - Supply current over 200 mismatch samples at ss, res low, 1.95 V,
       -40 C: mean 472.9 uA, sigma 10.3 uA, mean + 3 sigma 503.8 uA
       against 500 uA (highest sample 495.7 uA).
     - medium
     - the two sources of the amplifier from 4 to 3.5 units of pg each,
       with the tail kept at 6 units, so half a unit folds; the highest
       iq of the corners and crossings was 457.1 uA, and mean + 3 sigma
       there 480.5 uA; with the VBP amplifier's larger tail of DR35 they
       are 459.8 uA and 483.3 uA (run of the classd_bias datasheet's
       section 6.1).
     - own row iq_3sigma at the highest point of the supply current over
       the datasheet's temperature sweep

The attacks that did not break the change were: vq over the full grid
(0.6549 V to 0.7463 V), mean - 3 sigma and mean + 3 sigma over 200 samples
at 8 temperatures (22.7 mV and 21.3 mV inside the window), rail impedance
at 0 pF and 20 pF on VQ at 5 temperatures (at most 22.83 ohm at rest and
13.46 ohm sinking), rail impedance over 120 samples at its worst point
(mean + 3 sigma 24.49 ohm), the rail loop over 324 cases (at least 52.3
degrees), its margin against 1 pF to 40 pF on the pin and 0.05 mA to 1 mA
of sink, CQ split into five segments, the unit loop after the new tap (at
least 74.1 degrees), and power-up and release at the five corners. The
reviewer did not run the transient benches of the injection, phase margin
under mismatch or an extracted netlist. The thin margin of the rail
impedance under mismatch became the own row zrail_3sigma.

9. Review of VBP held against VDD (milestone 2e)
================================================

VBP, the gate of M2 and MBP, had its capacitor to VSS, so above the VBP
loop's bandwidth M2's source-to-gate voltage followed any ripple on VDD,
and B with it. XCBP now holds VBP to VDD: 48 units of pfet_01v8 in
accumulation, gate on VDD, source, drain and its own n-well on VBP; the
loads of the VBP amplifier went from L = 6 um to 2 um (classd_bias
datasheet, section 13). The change had one review. The reviewer had only
the requirements of the repair, the plan and the schematic, cut the VBP
loop over the nine corners and crossings at both supply ends and three
temperatures, ran 20 mV of ripple on VDD at both spacings and up to eight
phases, power-up, supply steps and collapse, and 40 mismatch samples on
the kit models with their own decks, and reported the four findings
below. The review's figures are on the sizes it was given (the VBP
amplifier's tail at 1/12 of a unit, no degeneration); the fix column gives
the sizes that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR35
     - With X held at VSS from a 1 us ramp of VDD, OUT first stands 0.15 V
       above VQ 62.5 us after the ramp at ss, 1.35 V, -40 C (31.1 us at
       tt, 1.5 V), 50 us after su lets go. VBP starts at VDD, with M2
       off, and the VBP amplifier slews it down 0.74 V onto about 50 pF
       with 0.75 uA of tail.
     - medium
     - the tail from 1/12 to 1/3 of a unit, with each input of the
       amplifier degenerated by two bars of 80 um of res_high_po 0.69 um,
       so the loop's crossover stays where it was; OUT is 0.15 V above
       VQ at most 27.8 us after the ramp (ss, 1.35 V, -40 C), and the
       least margin of the VBP loop rose from 62.2 to 65.4 degrees. A
       switch that tied VBP to MBP's drain while su is high gained 3 us
       to 6 us more and was left out, because IBP flows only in the last
       half microsecond before su lets go.
     - the ready run of ``studies.classd_quiescent`` (run of the
       datasheet's section 9), which also gives OUT at most 0.982 V on
       the way; no row, because the specification gives no time to the
       first injection
   * - DR36
     - vout_max at fs with res and cap low, 1.35 V, 125 C: 1.0134 V at
       10 MHz and 1.0052 V at 5 MHz without ripple, up to 1.0145 V with
       20 mV of it. The former netlist gives 1.0151 V and 1.0064 V at the
       same points, so the miss comes before the change.
     - medium
     - none in this change: the top of the output at the crossings is
       the next repair (architecture section 4.3)
     - own rows ripple_top_rlow and vout_max_rlow
   * - DR37
     - XCBP is not in accumulation where M2's source-to-gate voltage is
       small: 0.205 V to 0.29 V at fs and ff, 125 C, where 48 units give
       17.2 pF at fs, 125 C against 35 pF to 39 pF in full accumulation
       and about 18.5 pF for the former nfet capacitor.
     - low
     - none: the VBP loop's margin and the ripple rows hold at those
       corners with the capacitance as it is (pm_vbp at least 65.4
       degrees, ripple_top 0.989 V at fs, 1.35 V, 125 C). A MIM
       capacitor would hold its value at every bias but needs about four
       times the area (datasheet, section 13.1).
     - pm_vbp, ripple_top and ripple_b_high at fs, 125 C; the capacitor
       runs of ``studies.classd_supply_rejection`` (0.358 pF to 0.800 pF
       per unit over the locked corners and 0.2 V to 0.8 V)
   * - DR38
     - VDD falling from 1.95 V to 0 V in 10 ns takes VBP to -0.776 V
       (sf, -40 C), where the former netlist kept it at +0.28 V or more;
       XBB's drain junction, and in the layout XCBP's well, clamp it.
     - low
     - none: the capacitors of pc and pg_z, which the plan has always
       returned to VDD, go as low in the same run (-0.699 V and
       -0.925 V), and the collapse is outside the supply range. The
       layout must keep substrate taps around every well on these nodes.
     - the collapse run of ``studies.classd_quiescent`` (run of the
       datasheet's section 9)

The attacks that did not break the change were: the VBP loop over nine
corners and crossings, both supply ends and three temperatures (at least
62.2 degrees, crossover 0.73 MHz to 3.2 MHz), 20 mV of ripple at both
spacings and four to eight phases at the corners and crossings where B and
the top are largest and smallest (b_v and vmax_v moved by 1.5 mV or less;
the former netlist moved vmax_v from 0.9475 V to 1.0306 V at fs), a 1 ns
supply step with the injection held on (OUT at most 0.957 V, against
1.72 V on the former netlist), power-up without RF (0.709 V to 0.758 V),
1 pF from VBP to VSS for XCBP's well (vmax_v 0.9829 V to 0.9879 V at fs
with ripple), and 40 mismatch samples at fs, 1.35 V, 125 C (the VBP
amplifier's offset sigma 4.0 mV, against 2.8 mV before; B's sigma
14.3 mV in both). The reviewer did not run the fall, ramp and rail
benches, the 100 us power-up ramp, ripple at interior temperatures, or an
extracted netlist.

10. Repair of the top of the output (milestone 2e)
==================================================

The repair set B as beta = B / VQ0 from both ends of the window, moved MS
from M2's drain to its source, added M3D, buffered E and lengthened ED,
and redrew CC as a MIM capacitor (classd_bias datasheet, section 15). Two
cases came with the repair from a review of the schematic before it
(DR39, DR40). The change then had one review. The reviewer had only the
requirements of the repair, the plan and the schematic, ran the fall and
two-tone benches at the corners and crossings at both supply and
temperature ends with their own decks on the kit models, with a 60 mV
offset on the rail and current senses in series with M2 and M3, and
reported the four findings DR41 to DR44. The netlist given to the
reviewer had M3's body on VQ, six fingers of M3D gated by g3_b and MS at
70 um; the fix column gives what followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR39
     - Off-edge order on the former schematic: G3 and GS crossed VDD / 2
       within 6 ps of each other at ss, 1.35 V, 125 C, and G3 rose 84 ps
       before GS at ff, 1.35 V, 125 C (160 ps at fs, 1.95 V, 125 C), so
       M3 turned on before MS was off. The delay ED was used up by GS
       driving MS's 3.4 pF gate.
     - high
     - MS moved to M2's source at 80 um and L = 0.5 um, a tenth of the
       former gate; the drives sense each other (DR42).
     - own rows edge_gap at the locked corners and edge_gap_rlow and
       edge_gap_rhigh at the crossings, at least 150 ps, from the
       twotone bench
   * - DR40
     - CC was a pfet MOS capacitor with its n-well on RFIN. RFIN swings to
       -0.8 V at the strongest drive, so the well's junction to the
       substrate, which no MOS model carries, conducted: 178 uA on average
       and 3.5 mA at the peak at 125 C from a 50 ohm source with the kit's
       n-well diode at an estimated 300 um2.
     - high
     - CC is a MIM capacitor of 32 x 32 um, bottom plate on RFIN: no
       junction at all, and its value does not move with det_g's bias.
     - ``studies.classd_cc_well``, two 0.40 V tones from 50 ohm at every
       corner, both supply and temperature ends, with the former CC and
       its well diode beside the present one (datasheet section 15.4)
   * - DR41
     - M3's body on VQ took away the forward body bias that starts the
       fall: fs, res high, -40 C, 1.35 V, rail at 0.78 V and 1 pF on OUT,
       t90_10 14.71 ns against 13.75 ns with the body on OUT, 0.29 ns
       under the limit.
     - medium
     - M3's body back on OUT as the plan has it; M3D has its body on OUT
       as well and 16 fingers, so that it also takes back the charge of
       G3's edge through M3's gate-to-body capacitance.
     - rows fall and fall_mismatch; the generator's fall search, which
       holds M3 with its body on OUT at the same point
   * - DR42
     - At the start of an injection GS fell through VDD / 2 before G3 at
       12 of 36 points, by up to 182 ps at fs, res low, 1.95 V, 125 C,
       because M3D loaded g3_b; M3 still carried 95 uA when M2 reached
       100 uA.
     - low
     - M3D on its own inverter from g3_n; E buffered to EB; G3's
       pull-down 15 um. A longer delay chain after EB still failed at ff,
       1.35 V, -40 C, where E chattered as X crossed the threshold under
       the carrier (70.9 ps in a sign-off run of that netlist on
       2026-12-23, which was not committed), so the
       drives now sense each other: G3's NOR takes GS through three
       inverters and GS's NAND takes G3 through three (datasheet section
       15.3). This change of the logic's topology had no second review.
     - new figure edge_gap_on of the twotone bench and own rows
       edge_gap_on, edge_gap_on_rlow and edge_gap_on_rhigh, at least
       150 ps (481 ps at worst in the sign-off run)
   * - DR43
     - edge_gap passes while M2 still drives OUT: with MS in M2's source,
       m2s discharges through M2 after MS opens, 972 fC after GS's
       mid-swing at fs, res low, 1.95 V, 125 C, 512 fC of it while M3
       conducts.
     - medium
     - none in the circuit: the row holds the order of the gate drives,
       as the repair asks, and the datasheet (section 15.3) states the
       charge; the part that reaches OUT is inside the kick, and the
       part through M3 is 1.5 mV on CQ.
     - rows kick, kick_rlow, kick_rhigh and rail_return
   * - DR44
     - MS's drop over the flat top reached 103.2 mV at ss, res low,
       1.35 V, 125 C, 0.40 V tones, over the 100 mV of the plan; the
       generator held it only at sf, -40 C.
     - low
     - the generator holds the drop over every process with res low and
       high at -40 C and 125 C, 1.35 V: MS grew from 70 um to 80 um
       (89.6 mV at most in its bench, at sf, res low, 125 C).
     - the held-injection runs of ``studies.classd_top``, which give
       MS's drop in the block at every corner and crossing

The attacks that did not break the change were: vout_max at 0.40 V tones
over the 16 crossing points with res low at ss and fs and the 20 points of
the locked corners (0.940 V at most), the kick (2.4 mV at most), the gap
at the end of an injection (310 ps at least), b_swing over 72 points with
the crossings (0.168 V to 0.194 V), ripple (1.26 mV at most), the fall at
the 20 locked points (8.46 ns at most), MS's leakage into OUT (7.2 uA to
7.5 uA at fs, 1.95 V, 125 C), and the MIM CC from a 50 ohm source at
0.40 V tones. The reviewer did not run mismatch samples, because the
netlist sets finger counts with m and the kit's mismatch would then not
scale with the device. A power-up with 0.40 V tones present, run for
3 us after a 1 us ramp of VDD, ended before the reference had started
(0.06 V on VQ at fs, 1.95 V, 125 C); the reviewer did not count it, and
it was not run again here with a longer window, because the reference
takes longer than 3 us to start in the powerup bench as well (row
vq_powerup reads OUT 20 us after the ramp).


11. Repair of the supply step (milestone 2e)
============================================

A review of the schematic of ef74ab7 raised three cases: the reference
recovers slowly from a supply step with the injection on (SR3), XCBP was
a standard-Vt pfet outside the block's device set (SR4), and a fault
draw of seed 20261224 left two survivors. The table gives each case, the
change that followed and the rows that now cover it (classd_bias
datasheet, sections 4.4, 4.5, 13.1 and 14).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR3
     - VDD from 1.35 V to 1.95 V in 1 us with X held low at fs, res low,
       125 C: OUT 0.9946 V, and 1.0164 V at mean + 3 sigma over 40
       samples; VQ at rest 0.7856 V. pc lagged VDD and the core loop
       recovered slowly.
     - high
     - The tail bias of the core amplifier, whose current followed VDD
       at once, is filtered against VDD over about 50 us (XCTF, RTF,
       XCTS); XCBP and XCBI hold VBP to MBP's source; E is held off by
       su_d. The candidate of doubling the units on pc failed
       vq_powerup (datasheet section 4.4).
     - own rows supply_step, supply_peak and supply_peak_inject at the
       locked corners with 1 us and 10 ns edges, supply_step_rlow,
       supply_step_rhigh and supply_peak_inject_rlow at the crossings,
       powerup_peak_inject and powerup_peak_inject_rlow, and the four
       rows at 3 sigma at the extremes of the sweep
   * - SR4
     - XCBP, the VBP capacitor, was 48 units of pfet_01v8, outside the
       device set.
     - medium
     - 96 units of pfet_01v8_lvt in accumulation (XCBP) and 96 in
       inversion (XCBI), both on MBP's source (DR48).
     - pm_vbp, drain_match and the ripple rows; the unit test
       ``test_block_uses_its_device_set_only``
   * - Fault draw
     - Seed 20261224: XEND at twice its width survived the whole run;
       XRQ3 with one more parallel bar survived the screen. m or mult on
       a res_high_po bar is ignored by the kit's model.
     - low
     - none in the circuit: XEND moves the kick and the edge gaps by
       under 0.4 mV and 4 ps, and XRQ3 takes zrail at rest to 25.003 ohm
       at mean + 3 sigma in the draw study's own 40 samples, against
       24.661 ohm without it; the datasheet lists both with their
       figures. Every bar of the block stays on its own line.
     - zrail_3sigma and pm_rail for XRQ3; the unit test
       ``test_block_bars_carry_no_multiplier``

The change had one review. The reviewer had only the requirements of the
repair, the plan and the schematic (with 82 units of pfet_01v8_lvt in
accumulation as XCBP and E gated by su), ran supply steps, power-up,
supply dips, ripple, injection trains, the VBP loop and 40 mismatch
samples with their own decks on the kit models, and reported the four
findings DR45 to DR48. The fix column gives what followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR45
     - Power-up with X held low from the start, fs, res high, 125 C,
       1 us ramp to 1.95 V: OUT 0.9786 V, and mean + 3 sigma 1.0047 V
       over 40 samples (1.0033 V at 105 C with a 0.3 us ramp). su lets go
       while VQ0 still overshoots, and the injection follows it.
     - medium
     - E takes su_d in place of su: su_d rises some time after su and
       falls some 10 us after it (XSDP, RSD, XCSD). The powerup_inject bench
       holds 40 us, because the first injection now comes later.
       Mean + 3 sigma at the highest point of the sweep (fs, res low,
       1.95 V, 125 C) is 0.9717 V.
     - powerup_peak_inject, powerup_peak_inject_rlow and
       powerup_inject_3sigma
   * - DR46
     - Power-up at rest, fs, res high, -40 C, 1 us ramp to 1.95 V: OUT
       comes into the vq window and overshoots to 0.847 V for about
       3.6 us; 0.833 V on the schematic before the repair.
     - medium
     - none: the overshoot comes from the reference's start-up, which
       this repair does not change.
     - powerup_peak (1.00 V); the listed miss
       ``test_out_stays_in_the_vq_window_once_it_is_up``
   * - DR47
     - VDD dipping from 1.95 V to 0.9 V for 10 us and returning in 10 ns,
       X held low, fs, res low, 125 C: OUT 1.39 V after the return
       (1.25 V on the former schematic). The VBP loop saturates in the
       dip, and XCBP carries VBP up with bp_s on the return.
     - low
     - none: the dip leaves the supply range. With XCBI, 96 + 96 units
       and su_d the same dip gives 1.179 V, and 1.111 V, 1.074 V and
       0.943 V for dips to 1.0 V, 1.35 V to 0.9 V and 1.95 V to 0.6 V
       (the reviewer's decks, run again on the final schematic).
       A power-off of tens of microseconds with a 1 us return fails
       further than these dips, so the trend of these figures does not
       extend to a power-off.
     - none; named in the datasheet's open items. The listed miss
       ``test_out_stays_under_its_limit_after_a_short_power_off`` holds
       a 10 us power-off at tt
   * - DR48
     - XCBP of 82 units in accumulation gives 17.5 pF at fs, res low,
       125 C, against about 26 pF for the former; VBP kicks by +64 mV
       and -80 mV at each injection edge, and 30 ns injections every
       100 ns give b_v 0.1500 V at ff, res high, 1.35 V, 125 C (0.1626 V
       before).
     - low
     - XCBP 96 units in accumulation and XCBI 96 in inversion, sized
       for b_swing_3sigma where B is least (sf, res high, 1.35 V, 30 C,
       10 MHz, mean - 3 sigma 0.1504 V, 0.4 mV of margin); b_v at ff,
       res high, 1.95 V, 125 C, 10 MHz reads 0.1734 V in the sign-off
       run against 0.1692 V on the former schematic. The reviewer's
       30 ns train gives 0.1545 V with 48 + 48 units and 0.1585 V with
       96 + 96, so short injections still lose about 4 mV to bp_s.
     - b_swing_rhigh and b_swing_3sigma

The attacks that did not break the change were: supply steps at the
nine process and res points at both temperature ends, at 27 C, 60 C and
105 C, with edges from 30 ns to 10 us, half steps and a step down first
(0.9690 V at most with the injection on); ripple of 1.65 V +/- 0.3 V and
1.45 V +/- 0.1 V at 5 MHz and 10 MHz; the AC supply rejection (worst
peak -18.5 dB against -13.8 dB before); two-tone b_v and vmax_v (within
2 mV of the former schematic); and pm_vbp (94.6 degrees at least in the
reviewer's cut). The reviewer did not run the core loop's margin, the
kick, fall, release, ramp, IMD3, zrail and pm_rail rows, mismatch on
DR46 and DR47, or an extracted netlist.

The fixes of DR45 (su_d, a change of the enable's topology) and DR48
(XCBI beside XCBP) had no second review; the sign-off run of the
datasheet's section 6 and the study of its section 4.4 hold them.
