=========================================
classd_bias Class-D CS gate-bias generator
=========================================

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
     - the regulated rail; a test and decoupling pin, to be left open or
       loaded only by capacitance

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
     - MR, RS, the RD divider, loop amplifier, start-up XSU1 to XSU3
     - MR (2.6 x 0.7 um) is a diode fed with four units of the pfet
       mirror pg; RS (seven 0.69 um bars, tap VQ0 at 6/7) is fed with one
       unit; an amplifier makes the tap of RS equal the same tap of a
       divider across MR, so one unit is 1/7 of MR's VGS over one bar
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
     - ITH = 1.4 I1q meets I1 at X; E = NOR(X, su) goes high above the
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
about 12.3 uA at tt. The reference amplifier's tail comes from a long pfet
of its own, not from pg, so the amplifier keeps its gain at any loop
current; with a loop-biased tail, ngspice's operating point found a second,
high-current solution at sf, -40 C, 1.95 V. The dc, release and rail benches
give ngspice the node set ``v(xdut.ref_a) = 0.85 V`` as a starting point,
and the powerup bench starts from 0 V everywhere.

su is high only while ref_a is low. It drives the start-up device XSU3,
which pulls pg down, and it keeps E low, so a block whose reference has not
started never injects.

4. Sizes
========

The table gives the sizes of the schematic. A finger count is given as m on
the kit device; every finger of a row is the same device.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
   * - MR
     - nfet_01v8_lvt
     - 2.6 x 0.7 um
   * - RS, RD, RF
     - res_high_po 0.69 um
     - bars of 19.2 um; RS and RD 1 over 6, RF 4 in series
   * - pfet units
     - pfet_01v8_lvt
     - fingers of 10 x 2 um, two to a unit (DET copies 5 x 2 um)
   * - MQ
     - nfet_01v8_lvt
     - 4 fingers of 5 x 0.35 um
   * - VQBUF pair, loads, tail
     - nfet, pfet, nfet
     - 8 fingers of 5 x 0.5 um; 4 of 5 x 1 um; 16 of 6 x 2 um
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
     - 13 and 1 fingers of 5 x 2 um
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

5. Quiescent figures
====================

The figures below and in section 6 are those of one ``signoff run
signoff/classd_bias.toml`` on 2026-12-21 with every bench of milestones 2b
and 2c (``build/signoff/classd_bias``), which ended in SIGNOFF OPEN: every
row is met on the schematic as ``ROW/schematic``, the three faults are
caught, and the rows themselves stay pending until the layout exists. The
margin is the distance from the worst value to the nearer limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, all points
     - Worst at
     - Margin
   * - vq
     - 0.62 V to 0.78 V
     - 0.671 V to 0.716 V (45 points)
     - ff, 1.95 V, 125 C
     - 51 mV
   * - iq
     - at most 500 uA
     - 302 uA to 436 uA (45 points)
     - sf, 1.95 V, -40 C
     - 64 uA
   * - vq_mismatch
     - 0.62 V to 0.78 V
     - 0.656 V to 0.731 V (160 samples)
     - tt, 1.95 V, 125 C
     - 36 mV
   * - vq_powerup (own)
     - 0.62 V to 0.78 V
     - 0.671 V to 0.716 V (1 us and 100 us ramps, 20 points)
     - ff, 1.95 V, 125 C
     - 51 mV
   * - powerup_peak (own)
     - at most 1.00 V
     - 0.677 V to 0.782 V
     - ff, 1.35 V, 125 C, 1 us ramp
     - 218 mV
   * - zrail (own)
     - at most 25 ohm
     - 4.0 ohm to 22.2 ohm (20 points, at rest and sinking 0.75 mA)
     - ss, 1.35 V, 125 C, at rest
     - 2.8 ohm
   * - vq_release (own)
     - 0.62 V to 0.78 V
     - 0.671 V to 0.709 V (from 1.0 V and from 0 V)
     - ff, 125 C
     - 51 mV

The table gives vq, vq_powerup and zrail at each corner over its supply and
temperature points, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - vq, V
     - iq, uA
     - zrail, ohm
     - powerup_peak, V
   * - tt
     - 0.674 to 0.701
     - 338 to 379
     - 4.3 to 20.4
     - 0.682 to 0.761
   * - ss
     - 0.684 to 0.715
     - 302 to 343
     - 4.7 to 22.2
     - 0.689 to 0.755
   * - ff
     - 0.671 to 0.692
     - 398 to 434
     - 4.0 to 18.2
     - 0.677 to 0.782
   * - sf
     - 0.674 to 0.692
     - 391 to 436
     - 4.1 to 18.5
     - 0.682 to 0.775
   * - fs
     - 0.681 to 0.716
     - 319 to 342
     - 4.6 to 22.0
     - 0.682 to 0.746

The mismatch of VQ has a sigma of 10.9 mV to 12.0 mV over the four points
of vq_mismatch in the same run, against the 5 mV of sigma (15 mV of 3 sigma) that the plan
budgets; most of it comes from MR. The row holds with 36 mV of margin,
because the corner spread of VQ is 45 mV wide, under the 74 mV that the plan
budgets.

6. Transient figures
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
     - 0.208 V to 0.270 V (40 points)
     - fs, 1.35 V, 125 C, 10 MHz (high); sf, 1.35 V, -40 C (low)
     - 30 mV
   * - vout_max
     - at most 1.00 V
     - 0.888 V to 0.970 V (40 points)
     - fs, 1.35 V, -40 C, 5 MHz
     - 30 mV
   * - ripple
     - at most 20 mV
     - 1.15 mV to 1.28 mV (40 points)
     - ff, 1.35 V, -40 C, 5 MHz
     - 18.7 mV
   * - fall
     - at most 15 ns
     - 0.69 ns to 7.05 ns (20 points)
     - fs, 1.35 V, -40 C
     - 7.95 ns
   * - fall_mismatch (own)
     - at most 15 ns
     - 5.49 ns to 8.85 ns (10 samples each at fs and ss, -40 C, 1.35 V)
     - fs, sample 5
     - 6.15 ns
   * - rail_return (own)
     - at most 5 %
     - 0.01 % to 4.12 % (20 points)
     - fs, 1.95 V, 125 C
     - 0.88 %
   * - edges, edges_corners (own)
     - exactly 2
     - 2 at every point (7 points)
     - none
     - none
   * - r_ratio (stretch)
     - 0.2 to 0.5
     - 0.51 to 0.78 (40 points, all outside)
     - fs, 1.35 V, -40 C, 5 MHz
     - missed by 0.01 to 0.28

b_v holds a short spike: when MS opens at the end of each injection, the
coupling of its 400 um gate lifts OUT by 20 mV to 45 mV for about 1 ns before
M3 takes it down (visible in both figures). The flat top of OUT sits 0.20 V
to 0.21 V above VQ at tt, as designed, so the spike sets the upper half of
the b_swing column and the top of vout_max. The low end of b_swing is sf,
where res low lowers RL more than the mirror raises I2.

The output is a one-sided train of pulses at the spacing, so its second
harmonic is strong: r_ratio lies between 0.51 and 0.78, above the stretch
window, against the 0.33 of the reference paper's injection. At tt with
0.20 V tones 5 MHz apart, the amplitude of OUT at the spacing is 0.090 V
against the 0.200 V of eq. (6) (case DR7, reported by the sizing generator).

.. figure:: figures/classd_fall.png

   The fall after one 0.40 V tone stops at 130 ns, tt, 27 C, 1.5 V, from
   the same run of ``studies.classd_waveforms``: 1.65 ns from 90 % to
   10 %, with the rail 1.9 % of the step away from its quiet level 3 ns
   after the 10 % crossing.

The three planted faults are caught in the same run as the table gives.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - no_startup
     - the start-up device XSU3 left out
     - vq_powerup: OUT at most 0.032 V, 40 of 40 values outside
   * - m3_one_finger
     - M3 drawn as one 10 um finger
     - fall: 15.80 ns at fs, 1.35 V, -40 C, 2 of 20 values outside
   * - pullup_1to1
     - M2 at the width of M3, MBP unchanged
     - b_swing: at most 0.071 V, 40 of 40 values outside

7. Quiescent current
====================

The table splits the supply current by branch, each at its own worst point
of the 45, from the run ``build/venv/bin/python -m studies.classd_quiescent``
(``build/studies/classd_quiescent``). A branch is the sum of the pfets whose
source is on VDD; the total is the worst iq of the same run.

.. list-table::
   :header-rows: 1

   * - Branch
     - Plan
     - Schematic
     - Worst at
   * - reference loop, MR and its divider
     - 50 uA
     - 72.4 uA
     - sf, 1.95 V, -40 C
   * - RS and the VQ0 tap
     - 10 uA
     - 14.5 uA
     - sf, 1.95 V, -40 C
   * - reference amplifier and start-up
     - 1 uA
     - 15.2 uA
     - fs, 1.95 V, -40 C
   * - nfet bias diode
     - none
     - 14.7 uA
     - sf, 1.95 V, -40 C
   * - VQBUF amplifier
     - 100 uA with the sink
     - 104.7 uA
     - sf, 1.95 V, 27 C
   * - VQBUF source into the rail
     - (above)
     - 73.0 uA
     - sf, 1.95 V, -40 C
   * - detector replica and cascode bias
     - none
     - 17.0 uA
     - sf, 1.95 V, -40 C
   * - detector M1 through ITH
     - 100 uA
     - 42.9 uA
     - sf, 1.95 V, -40 C
   * - MBP and its drain replica
     - 70 uA
     - 89.9 uA
     - sf, 1.95 V, -40 C
   * - inverters and gates
     - 5 uA
     - 23.8 uA
     - fs, 1.95 V, 125 C
   * - M2 with MS open
     - 10 uA
     - 7.1 uA
     - fs, 1.95 V, 125 C
   * - total
     - 346 uA (about 400 uA at res low)
     - 436.3 uA
     - sf, 1.95 V, -40 C

The rail takes more than the plan: an amplifier fast enough for the zrail
row and an idle sink current that keeps MQ's transconductance. The
detector runs at half the plan's current, which the iq row needed. The
mirror currents rise with res low (ff and sf), which sets the worst total.
The unit test ``test_iq_is_the_sum_of_the_supply_branches`` checks at tt
that these branches add up to iq within 0.5 %.

8. Loops
========

The rail's step response is run by ``studies.classd_quiescent``: 0.75 mA is
stepped into VQ for 400 ns. The table gives the settled step, the peak above it right
after the step, the dip at release, and the time to stay within 5 % of the
peak deviation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled step
     - Peak above it
     - Dip at release
     - Within 5 %
   * - tt, 1.5 V, 27 C
     - 4.61 mV
     - 3.55 mV
     - 2.05 mV
     - 6.7 ns
   * - ss, 1.35 V, 125 C
     - 7.30 mV
     - 3.37 mV
     - 1.62 mV
     - 9.9 ns
   * - ff, 1.95 V, -40 C
     - 3.46 mV
     - 3.15 mV
     - 2.03 mV
     - 5.0 ns
   * - sf, 1.35 V, -40 C
     - 4.03 mV
     - 2.40 mV
     - 1.23 mV
     - 5.6 ns
   * - fs, 1.95 V, 125 C
     - 5.45 mV
     - 5.28 mV
     - 3.35 mV
     - 8.6 ns

The peak is the damping resistor RQ taking the edge before the loop does,
not ringing: the rail settles without a second swing. RQ is 16 bars in
parallel, about 9 ohm: with 10 bars (14 ohm) the rail was 5.8 % of the step
away from its quiet level 3 ns after the fastest fall (fs, 1.95 V, 125 C),
and with 22 bars zrail rose to 23.2 ohm. The VBP loop was run the same way
with 2 uA stepped into rep; VBP moved by 3.1 mV to 6.2 mV with 0.0 % to
2.7 % of overshoot over the five locked corners.

The detector's rectification is run by the same study with X held at
1.0 V and one 1.85 GHz tone on RFIN. The table gives I1q and the average
current of M1 as a multiple of it for each tone amplitude. ITH turns the
injection on at 1.4 I1q and off at 1.3 I1q.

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
     - 26.4 uA
     - 1.04
     - 1.14
     - 1.47
     - 2.25
   * - ff, 1.95 V, -40 C
     - 39.4 uA
     - 1.05
     - 1.18
     - 1.49
     - 2.05
   * - sf, 1.35 V, -40 C
     - 42.7 uA
     - 1.05
     - 1.18
     - 1.48
     - 2.03
   * - fs, 1.95 V, 125 C
     - 24.9 uA
     - 1.04
     - 1.15
     - 1.49
     - 2.29

Two tones of 0.05 V each peak at 0.10 V, where I1 reaches at most 1.18 I1q,
under the 1.4 I1q that turns the injection on; two tones of 0.20 V peak at
0.40 V, where I1 reaches at least 2.03 I1q.

9. Benches
==========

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

``tests/test_classd_benches.py`` runs the benches on stand-ins of known
behaviour: a parallel tank whose peak and band edge are known by hand, an
RC that settles to 0.45 VDD, an RC step whose fall is 2.2 RC (also ten times
the limit, case DR8), and a sum of two cosines whose peaks and ratio are
known. ``tests/test_post.py`` checks the two post scripts on synthetic
waveforms, including chatter, ripple inside the dead band and windows that
are not whole envelope periods.

10. Open items
==============

The layout and with it drc, lvs, pex and the out_vdd_short fault come with
milestone 3, and the imd3 bench with milestone 2d. The stretch row r_ratio
is measured and missed at every point (section 6). The VQBUF tail runs under
its saturation voltage at the cold corners (design review DR20), and rail
and zrail keep 0.88 % and 2.8 ohm of margin on the schematic, which
extraction will spend.
