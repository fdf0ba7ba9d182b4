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

5. Quiescent figures
====================

The figures below and in sections 6 and 10 are those of one ``signoff run
signoff/classd_bias.toml`` on 2026-12-21 with every bench of milestones 2b
to 2d (``build/signoff/classd_bias``), which ended in SIGNOFF OPEN: every
binding and own row is met on the schematic as ``ROW/schematic``, the three
faults are caught, and the rows themselves stay pending until the layout
exists. The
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
     - 0.677 V to 0.781 V
     - ff, 1.35 V, 125 C, 1 us ramp
     - 219 mV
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
     - 337 to 379
     - 4.3 to 20.4
     - 0.682 to 0.761
   * - ss
     - 0.684 to 0.715
     - 302 to 343
     - 4.7 to 22.2
     - 0.689 to 0.755
   * - ff
     - 0.671 to 0.692
     - 397 to 434
     - 4.0 to 18.2
     - 0.677 to 0.781
   * - sf
     - 0.674 to 0.692
     - 391 to 436
     - 4.1 to 18.5
     - 0.682 to 0.775
   * - fs
     - 0.681 to 0.716
     - 319 to 342
     - 4.6 to 22.0
     - 0.682 to 0.745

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
     - 0.210 V to 0.270 V (40 points)
     - fs, 1.35 V, 125 C, 10 MHz (high); sf, 1.35 V, -40 C (low)
     - 30 mV
   * - vout_max
     - at most 1.00 V
     - 0.891 V to 0.972 V (40 points)
     - fs, 1.35 V, -40 C, 10 MHz
     - 28 mV
   * - ripple
     - at most 20 mV
     - 1.15 mV to 1.28 mV (40 points)
     - sf, 1.35 V, -40 C, 5 MHz
     - 18.7 mV
   * - fall
     - at most 15 ns
     - 0.69 ns to 7.06 ns (20 points)
     - fs, 1.35 V, -40 C
     - 7.94 ns
   * - fall_mismatch (own)
     - at most 15 ns
     - 5.50 ns to 8.86 ns (10 samples each at fs and ss, -40 C, 1.35 V)
     - fs, sample 5
     - 6.14 ns
   * - rail_return (own)
     - at most 5 %
     - 0.01 % to 4.11 % (20 points)
     - fs, 1.95 V, 125 C
     - 0.89 %
   * - edges, edges_corners (own)
     - exactly 2
     - 2 at every point (7 points)
     - none
     - none
   * - r_ratio (stretch)
     - 0.2 to 0.5
     - 0.35 to 0.71 (40 points, 25 outside)
     - fs, 1.35 V, -40 C, 5 MHz
     - missed by up to 0.21

b_v holds a short spike: when MS opens at the end of each injection, the
coupling of its 400 um gate lifts OUT by 20 mV to 45 mV for about 1 ns before
M3 takes it down (visible in both figures). The flat top of OUT sits 0.20 V
to 0.21 V above VQ at tt, as designed, so the spike sets the upper half of
the b_swing column and the top of vout_max. The low end of b_swing is sf,
where res low lowers RL more than the mirror raises I2.

The output is a one-sided train of pulses at the spacing, high for about
70 % of each envelope period, so its second harmonic is strong and of the
opposite sign to the reference paper's: r_ratio lies between 0.35 and 0.71,
and 15 of the 40 points (5 of 20 at 5 MHz, 10 of 20 at 10 MHz) fall inside
the stretch window. At tt with 0.20 V tones 5 MHz apart, the amplitude of
OUT at the spacing is 0.104 V against the 0.200 V of eq. (6) (case DR7,
reported by the sizing generator). Section 10 gives what this shape does to
the driver.

.. figure:: figures/classd_fall.png

   The fall after one 0.40 V tone stops at 130 ns, tt, 27 C, 1.5 V, from
   the same run of ``studies.classd_waveforms``: 1.66 ns from 90 % to
   10 %, with the rail 1.8 % of the step away from its quiet level 3 ns
   after the 10 % crossing.

The three planted faults are caught in the same run as the table gives.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - no_startup
     - the start-up device XSU3 left out
     - vq_powerup: OUT at most 0.021 V, 40 of 40 values outside
   * - m3_one_finger
     - M3 drawn as one 10 um finger
     - fall: 15.82 ns at fs, 1.35 V, -40 C, 2 of 20 values outside
   * - pullup_1to1
     - M2 at the width of M3, MBP unchanged
     - b_swing: at most 0.070 V, 40 of 40 values outside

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
     - 22.5 uA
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
under the 1.5 I1q that turns the injection on; two tones of 0.20 V peak at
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

10. IMD3 of the driver
======================

The stretch row imd3_gain compares the bench driver biased by OUT with a
copy on a fixed source at the VQ of the same run (the imd3 bench). The
table gives, for each corner over its four supply and temperature points,
the worse sideband of each copy and improve_db, from the run of section 5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fixed copy
     - Copy on OUT
     - improve_db
     - Sideband difference on OUT
   * - tt
     - -22.7 dBc to -15.4 dBc
     - -20.3 dBc to -14.5 dBc
     - -4.72 dB to 0.01 dB
     - up to 0.55 dB
   * - ss
     - -25.1 dBc to -16.6 dBc
     - -21.5 dBc to -14.8 dBc
     - -7.78 dB to -0.51 dB
     - up to 0.41 dB
   * - ff
     - -20.1 dBc to -14.2 dBc
     - -19.1 dBc to -14.2 dBc
     - -2.27 dB to 0.58 dB
     - up to 0.85 dB
   * - sf
     - -19.5 dBc to -13.9 dBc
     - -18.9 dBc to -14.2 dBc
     - -1.77 dB to 0.66 dB
     - up to 0.80 dB
   * - fs
     - -27.1 dBc to -17.4 dBc
     - -22.1 dBc to -14.9 dBc
     - -10.06 dB to -1.32 dB
     - up to 0.40 dB

The row asks for at least 1.0 dB and is missed at all 20 points. The
injection helps a little only at 1.35 V (up to 0.66 dB at sf, 125 C) and
costs most at 1.95 V, where the fixed copy is already linear (-27.1 dBc at
fs, -40 C). The two sidebands of the fixed copy agree within 0.1 dB; on
OUT they part by up to 0.85 dB, the lower one worse at 17 of the 20
points.

The injection study of the sizing report (section 6) reads OUT of the same
bench at tt, sf and fs and applies its parts to the driver alone, from the
run ``build/studies/imd3_injection``. The table gives the parts of OUT over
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
half fingers in this milestone, which leaves the outcome of every row of
sections 5 and 6 and of every crossing of section 11 as it was. A run of the
crossing study with 16 half fingers lost both edges of the ramp bench at
three of the four points with res low at 125 C (ss at both supplies, fs at
1.95 V), because its 0.3 V carrier no longer reached the threshold, and
raised b_v to 0.302 V at fs, 1.35 V, 125 C with res low, so the threshold
was not raised further. Within this architecture the injection
is one-sided above VQ by construction, so the mean shift stays; imd3_gain
is printed with its best figure and gates nothing.

11. Crossing runs
=================

The locked corners pair ss and fs with res and cap high, and ff and sf with
res and cap low. The crossing study runs the benches at the points that the
specification's ranges allow and the corners leave out, on the schematic,
outside CI.

.. code-block:: text

   build/venv/bin/python -m studies.classd_crossings

Each point runs dc, powerup, rail and ramp, the twotone bench at 0.05 V,
0.20 V and 0.40 V tones 5 MHz apart, and the fall bench, each once. The
slow and cold points (ss and fs at -40 C) and the fast and hot point at low
supply (ff and sf at 125 C, 1.35 V) keep their corner's res and cap, so for
the rows run at both supply and temperature ends they repeat points of the
sign-off run; they are listed for the rows run at the corner's own point.
The table gives every point from the run ``build/studies/classd_crossings``
(``report.txt``). b_v is at 0.20 V tones, vmax at 0.40 V, ripple at
0.05 V; peak is the higher powerup_peak of the two ramps and zrail the
higher of the two loads. vq_powerup equals vq within 0.1 mV at every point.

.. csv-table::
   :header: "Point", "vq, V", "iq, uA", "b_v, V", "vmax, V", "ripple, mV", "fall, ns", "rail, %", "peak, V", "edges", "zrail, ohm"

   "ss, 1.35 V, -40 C, res high", 0.715, 335, 0.221, 0.935, 1.21, 6.18, 0.03, 0.716, 2, 14.2
   "ss, 1.95 V, -40 C, res high", 0.707, 343, 0.222, 0.928, 1.16, 0.83, 2.44, 0.716, 2, 13.9
   "fs, 1.35 V, -40 C, res high", 0.716, 330, 0.249, 0.962, 1.22, 7.06, 0.01, 0.723, 2, 14.2
   "fs, 1.95 V, -40 C, res high", 0.709, 342, 0.238, 0.954, 1.16, 0.79, 3.31, 0.728, 2, 14.0
   "ff, 1.35 V, 125 C, res low", 0.676, 397, 0.252, 0.924, 1.26, 2.69, 0.49, 0.781, 2, 18.2
   "sf, 1.35 V, 125 C, res low", 0.680, 391, 0.228, 0.906, 1.23, 2.70, 0.52, 0.774, 2, 18.5
   "ss, 1.35 V, -40 C, res low", 0.762, 477, 0.242, 1.003 (miss), 1.26, 8.69, 0.21, 0.783, 2, 10.6
   "ss, 1.35 V, 125 C, res low", 0.763, 444, 0.280, 1.041 (miss), 1.22, 5.55, 0.21, 0.886, 2, 16.6
   "ss, 1.95 V, -40 C, res low", 0.755, 485, 0.236, 0.992, 1.19, 0.79, 1.50, 0.763, 2, 10.1
   "ss, 1.95 V, 125 C, res low", 0.757, 450, 0.267, 1.018 (miss), 1.18, 1.25, 2.43, 0.793, 2, 15.8
   "fs, 1.35 V, -40 C, res low", 0.762, 468, 0.272, 1.032 (miss), 1.26, 9.48, 0.20, 0.781, 2, 10.5
   "fs, 1.35 V, 125 C, res low", 0.754, 456, 0.299, 1.051 (miss), 1.23, 5.70, 0.35, 0.880, 2, 16.4
   "fs, 1.95 V, -40 C, res low", 0.756, 481, 0.259, 1.013 (miss), 1.20, 0.74, 2.00, 0.769, 2, 10.0
   "fs, 1.95 V, 125 C, res low", 0.751, 472, 0.287, 1.033 (miss), 1.19, 1.21, 3.10, 0.770, 2, 15.7
   "ff, 1.35 V, -40 C, res high", 0.650, 297, 0.207, 0.861, 1.23, 2.08, 1.48, 0.653, 2, 15.8
   "ff, 1.35 V, 125 C, res high", 0.613 (miss), 276, 0.221, 0.832, 1.21, 2.31, 1.72, 0.638, 2, 24.8
   "ff, 1.95 V, -40 C, res high", 0.642, 309, 0.203, 0.850, 1.18, 0.76, 3.43, 0.654, 2, 15.4
   "ff, 1.95 V, 125 C, res high", 0.607 (miss), 289, 0.210, 0.825, 1.18, 1.21, 3.62, 0.624, 2, 24.3
   "sf, 1.35 V, -40 C, res high", 0.648, 301, 0.194, 0.842, 1.22, 2.08, 1.23, 0.649, 2, 15.7
   "sf, 1.35 V, 125 C, res high", 0.615 (miss), 266, 0.199, 0.812, 1.19, 2.36, 1.37, 0.653, 2, 24.99
   "sf, 1.95 V, -40 C, res high", 0.640, 308, 0.198, 0.833, 1.17, 0.79, 2.68, 0.649, 2, 15.3
   "sf, 1.95 V, 125 C, res high", 0.608 (miss), 272, 0.195, 0.810, 1.16, 1.26, 2.81, 0.618, 2, 24.3

The block keeps working at every point: it starts, injects, falls and
holds its rail. It misses two rows. With res high and a fast nfet at
125 C, vq (and with it vq_powerup) falls to 0.607 V to 0.615 V, under the
0.62 V limit. With res low and a slow nfet, vout_max reaches 1.003 V to
1.051 V at seven of the eight points, over the 1.00 V limit. Both come from
the reference. VQ0 is 6/7 of the gate voltage of MR, and the current of MR
is that voltage over the RS chain, so the poly's 14 % spread moves the
current by as much and VGS of MR by about half its overdrive times that:
VQ spans 0.607 V to 0.763 V over the crossings against 0.671 V to 0.716 V
over the locked corners. B is a mirror of the same current into RL of the
same poly, so it does not cancel the rise of VQ, and VQ near 0.76 V plus B
passes 1.00 V. A mend needs a reference whose level does not follow the
poly's sheet value, such as a ratio of resistors against a junction
voltage, which changes the topology of REF and takes a design review; it
is not made in this milestone. The 15 cases (vq, vq_powerup and vout_max at
their points) are kept in ``tests/test_crossings.py`` and listed in
``tests/misses`` with their figures.

Three rows pass at a crossing with little left: zrail reaches 24.99 ohm at
sf, 1.35 V, 125 C with res high; b_v reaches 0.299 V at fs, 1.35 V, 125 C
with res low; and iq reaches 485 uA at ss, 1.95 V, -40 C with res low.
Extraction will spend these margins, so the same runs are repeated on the
extracted netlist with milestone 3.

12. Open items
==============

The layout and with it drc, lvs, pex and the out_vdd_short fault come with
milestone 3. The stretch rows are measured and missed: r_ratio at 25 of 40
points (section 6), imd3_gain at all 20 (section 10). The crossings miss
vq and vout_max with the poly against the transistors (section 11). The
VQBUF tail runs under its saturation voltage at the cold corners (design
review DR20), and rail_return and zrail keep 0.89 % and 2.8 ohm of margin on
the schematic, which extraction will spend.
