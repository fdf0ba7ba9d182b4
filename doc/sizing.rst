=========================
classd_bias sizing report
=========================

1. Design
=========

The sizes of ``classd_bias`` are computed by the sizing generator, not
written by hand. It reads the transfer curve of the bench cascode driver,
takes G1 to G3 of eq. (4) of "Integrated Bias Circuits of RF CMOS Cascode
Power Amplifier for Linearity Enhancement" (Koo, Na and Hong, section II.C)
by numerical differentiation, sets the design amplitude from eq. (6) held
inside the window that both ends of the output allow, and then sizes RL,
M3, M2, MBP, MS and MSR with ngspice runs on the kit models. The
command is given below.

.. code-block:: text

   make sizes
   # build/venv/bin/python -m coabias.sizing.generator --run build/sizing
   # build/venv/bin/python -m coabias.sizing.plot

It writes ``coabias/blocks/classd_bias_sizes.toml``, which is committed and
read by the schematic and layout of later milestones, the run folders under
``build/sizing`` with ``report.txt``, and the figure of section 3. ``make``
does not rewrite the sizes file; the unit test
``test_fresh_run_gives_the_committed_sizes`` runs the generator again and
compares every value. Every figure below is from the run ``build/sizing`` of
that command, whose report is quoted.

The corners are read from the locked limits of ``classd_bias``, the window
of b_v and the fall limit from its rows b_swing and fall, and the top of
the output from its row vout_max.

2. Bench cascode driver
=======================

The driver is a bench element from ``driver.sp.j2``, instantiated by every
bench that needs a PA gate on OUT. It is never part of a signed-off block.
Its subcircuit ``cascode_driver`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - BIAS
     - input
     - DC bias of the CS gate, later OUT of classd_bias; carries the CS gate
       current
   * - RF
     - input
     - tone voltage, added in series to BIAS at the CS gate
   * - RFOUT
     - output
     - RF output across the load resistor
   * - SUPPLY
     - input
     - supply of the tank and gate of the CG device

``cascode_core`` holds the two transistors alone (ports GATE, DRAIN,
SUPPLY) and is shared by the transfer bench. The element values and the
reason for each are given below.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - CS
     - nfet_01v8_lvt, 10 fingers of 5 um, L = 0.35 um
     - 0.62 mA at a 0.70 V bias, tt; its gate adds 0.09 pF to OUT, small
       against the 20 pF load
   * - CG
     - nfet_01v8, 10 fingers of 5 um, L = 0.15 um, gate at the supply
     - holds the CS drain at 0.65 V (tt, 0.70 V bias), so the CS stays
       saturated until the drain swing reaches the knee
   * - load
     - 1 kOhm behind 20 pF, tank of 28.7 nH and 0.258 pF
     - the load line clips the drain current near 2.0 mA, so the curve at a
       0.70 V bias compresses above 0.8 V; G2 < 0 and G3 > 0 hold from
       0.852 V to past the top of the nominal swing, as in the paper's
       driver (section II.C, above 0.86 V)
   * - tank
     - Q = 3 at 1.85 GHz
     - shorts the harmonics of the carrier; its inductor feeds the drain and
       holds it near the supply at the tone spacing
   * - coupling
     - ideal series source from RF
     - the gate sees v(BIAS) plus the tones, and OUT still carries the
       current of the CS gate
   * - supply
     - the bench's supply, 1.35 V to 1.95 V
     - the driver moves with the same supply corner as the block

The transfer bench (``bench_transfer.sp.j2``) replaces the tank by its DC
equivalent: the drain is fed through the load resistor from a source set, in
the same run, to the supply plus the load times the quiescent current, so
the line passes through the quiescent point at the supply as the RF load
line does.

3. Transfer curve and coefficients
==================================

The CS gate is swept from 0.30 V to 1.30 V in 2 mV steps under the load line
with reltol 1e-6 and abstol 1e-14. At each point, G1 to G3 come from a
least-squares polynomial of order 5 over the 31 samples within 30 mV of it,
Gn being the n-th polynomial coefficient scaled by the window. The fit
averages the solver's scatter: with the relative scatter of 1e-6 that the
tolerance allows added to a cubic, the coefficients stay within 1.2 % over
twenty seeds, where a three-point difference of the third derivative would
magnify the same scatter by the cube of the step. Order 5 keeps the fourth
and fifth powers of the curve out of G3, and the window of 60 mV is short
against the knee; halving it or widening it to 100 mV moved G2 and G3 at
1.0 V and 1.1 V by under 1 %, and at the knee near 0.9 V by up to 8 %.

.. figure:: figures/sizing_coefficients.png

   G1 to G3 against the CS gate voltage at tt, 27 C, 1.5 V, from the run
   ``build/sizing`` (generator ``coabias/sizing/plot.py``). The shaded band is
   the nominal swing of 0.30 V to 1.10 V, and the dotted line the evaluation
   point.

4. Amplitude, eq. (6)
=====================

Eq. (6) is evaluated at the top of the gate swing under the nominal drive,
the bias plus twice the peak of one tone, 0.70 V + 2 x 0.20 V = 1.10 V. That
is where the envelope peak drives the CS into compression and where the
injection has to compensate it. The first point above the bias where G2 < 0
and G3 > 0 was not used, because G3 passes through zero there and eq. (6)
diverges; on a 2 mV grid its value would depend on the grid. A point where
G2 is not negative or G3 not positive is refused and no value is given. The
table gives the run's coefficients at 1.10 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - G1, A/V
     - G2, A/V2
     - G3, A/V3
     - eq. (6), V
   * - tt, 27 C, 1.5 V
     - 2.222e-4
     - -5.679e-4
     - 1.516e-3
     - 0.2001
   * - ss, 125 C, 1.35 V
     - 2.937e-4
     - -7.196e-4
     - 1.913e-3
     - 0.2009
   * - ff, -40 C, 1.95 V
     - 2.044e-4
     - -5.648e-4
     - 1.611e-3
     - 0.1873
   * - sf, -40 C, 1.35 V
     - 1.449e-4
     - -3.580e-4
     - 8.803e-4
     - 0.2172
   * - fs, 125 C, 1.95 V
     - 4.556e-4
     - -1.391e-3
     - 4.884e-3
     - 0.1522

The tt value, 0.2001 V, lies inside the specification's window of 0.15 V
to 0.30 V, so it was not clipped. A value outside the window is clipped to
its edge and reported as clipped.

With the unit current VQ0 / RS, B is a fixed share beta of VQ0, so B is
largest where VQ is (architecture, section 4.3). The generator sets beta
from both ends of the window. OUT's top, (1 + beta x 1.02) VQ with the 2 %
of the mirror's drain terms, must stay at or under 0.98 V (vout_max less
10 mV for extraction and 10 mV for the kick of the switch) with VQ at the
top of its budget, 0.70 V + 72 mV. B, beta x 0.98 x VQ, must stay at or
over the 0.15 V of b_swing with VQ at the bottom, 0.70 V - 72 mV. The table
gives the run's window and design value.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - greatest beta, from the top of the output
     - (0.98 / 0.772 - 1) / 1.02 = 0.2641
   * - least beta, from the floor of B
     - 0.15 / (0.628 x 0.98) = 0.2437
   * - eq. (6) at tt
     - 0.2001 V, beta 0.2859
   * - design beta and b_v
     - 0.2641, held at the greatest; b_v = 0.1849 V at VQ0 = 0.70 V
   * - shortfall against eq. (6)
     - 0.0152 V

A VQ budget that leaves no beta for both ends (82.3 mV or more around
0.70 V) stops the generator with a message that names both bounds. Every
millivolt taken off the VQ budget is worth about 1.3 mV of B at the top
end. RL still follows eq. (6)'s value and the sink budget, 340 ohm, so the
lower B sinks 531 uA instead of 589 uA and the fall search keeps its
sizes. Eq. (6) gives the amplitude of a two-sided injection at the spacing,
while b_v is the peak of a one-sided injection above VQ (case DR7). Once
the sizes are set, the generator draws the block with them and runs its
two-tone bench at tt with two 0.20 V tones 5 MHz apart. The run of ``make
sizes`` on 2026-12-23 after the repair of the supply step
(``build/sizing``) gave b_v = 0.181 V, an amplitude of OUT at the spacing
of 0.087 V and r = 0.59, so the amplitude falls 0.113 V short of eq. (6);
the report and the sizes file quote all three.
Section 6 shows that the driver itself wants less than eq. (6) gives.

5. Injection devices
====================

The sizes file holds the values below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Sized by
   * - RL
     - 4 bars of res_high_po, 1.41 x 4.54 um, in parallel, 340 ohm
     - b_v over the continuous sink of the VQ rail, 0.6 mA (architecture,
       section 3.3), rounded up to 10 ohm
   * - M3
     - nfet_01v8_lvt, 200 um in 20 fingers of 10 um, L = 0.35 um
     - the smallest width of 160 um to 480 um in 40 um steps whose fall
       holds 15 ns at the worse of fs and ss, -40 C, 1.35 V (case SR2)
   * - M2
     - pfet_01v8_lvt, 1600 um in 320 fingers of 5 um, L = 1 um
     - 8 W3
   * - MBP
     - pfet_01v8_lvt, 115 um in 23 fingers of 5 um, L = 1 um
     - IBP = 38.2 uA at the density of M2, then trimmed to whole fingers so
       that the settled B at tt is nearest b_v without passing it, because
       the top end of beta binds; 38.2 uA is three units of the block's
       reference as its nfet sink carries them at tt (dc bench of
       ``doc/classd_bias.rst``)
   * - MS
     - pfet_01v8_lvt, 80 um in 32 fingers of 2.5 um, L = 0.5 um
     - drop under 0.1 V at every process with res low and high, -40 C
       and 125 C, 1.35 V, then leakage into OUT under its 10 uA budget
       (cases DR15 and DR44)
   * - MSR
     - pfet_01v8_lvt, 5.76 um in 2 fingers of 2.88 um, L = 0.5 um
     - MS scaled by MBP to M2 within 0.5 %

The fall bench (``sizing_fall.sp.j2``) holds OUT above the rail with an ideal
injection current until 60 ns, then stops it while the gate of M3 steps to
the supply in 0.5 ns. RL is the kit's res_high_po, so it follows the res
corner and rises with temperature; M3 has its body on OUT. For the search,
the rail is an ideal 0.78 V behind 25 ohm, with 20 pF and 1 pF of wiring, at
res and cap high (case SR2). The table gives the run's 90 % to 10 % times.

.. list-table::
   :header-rows: 1

   * - M3
     - Rail
     - fs, -40 C, 1.35 V
     - ss, -40 C, 1.35 V
   * - 160 um, 5 um fingers
     - 0.78 V, 1 pF
     - 15.54 ns
     - 14.56 ns
   * - 200 um, 5 um fingers
     - 0.78 V, 1 pF
     - 14.97 ns
     - 13.89 ns
   * - 200 um, 10 um fingers
     - 0.78 V, 1 pF
     - 14.52 ns
     - 13.36 ns
   * - one finger of 10 um
     - 0.70 V, no wiring
     - 16.12 ns
     - 15.70 ns
   * - 200 um, 10 um fingers
     - 0.70 V, no wiring
     - 7.03 ns
     - 6.26 ns

The width is searched with 5 um fingers, the widest unit finger that divides
it and still falls at least 0.5 ns slower than the limit when alone at both
corners is then taken (case DR16), and the width is held again with that
finger. The one-finger runs use the rail at 0.70 V, the block's own level,
where a lone finger is strongest, so the fault m3_one_finger still fails
there. The last row shows the same M3 at 0.70 V: the gate drive of M3 is
0.57 V with the rail at 0.78 V and 0.65 V at 0.70 V, close to the threshold,
so the fall halves over those 80 mV. The margin of the design at the SR2
point is 0.48 ns; at the rail's own level it is 8.0 ns.

MS switches M2's source to VDD, with its gate at VSS when closed, so its
gate charge, which reaches OUT through M2 when it opens, falls with the
square of L at a given drop. Below L = 0.5 um the leakage of pfet_01v8_lvt
rises steeply (case DR1), so L = 0.5 um is the shortest kept. MS
is sized at 1.35 V over every process with res low and high at -40 C and
125 C, with the current of one RL bar at each, as I2 follows the
reference resistor; the mobility of the hot corners matters as much as
the current of sf at -40 C (case DR44). 80 um drops at most 89.6 mV, at
604 uA at sf, res low, 125 C. Open, with M2 at its VBP from MBP on MSR
and OUT held at 0.70 V, M2 passes 8.46 uA into OUT at fs, 125 C, 1.95 V.

The injection branch bench (``sizing_branch.sp.j2``) runs MS, M2 and RL
into an ideal rail at 0.70 V, with MBP on MSR and its drain held at the
top of OUT, and IBP taken in proportion to the current of one RL bar at a
fixed voltage, as IREF follows RS. VBP is swept and the point where MBP
carries IBP is read from the data. The table gives the settled B, the
current of M2 and the drop of MS.

.. list-table::
   :header-rows: 1

   * - Corner
     - B, V
     - I2, uA
     - MS drop, mV
   * - tt, 27 C, 1.5 V
     - 0.1806
     - 531.1
     - 57.0
   * - ss, 125 C, 1.35 V
     - 0.1806
     - 447.9
     - 74.1
   * - ff, -40 C, 1.95 V
     - 0.1807
     - 630.9
     - 38.9
   * - sf, -40 C, 1.35 V
     - 0.1806
     - 635.5
     - 89.8
   * - fs, 125 C, 1.95 V
     - 0.1807
     - 444.6
     - 37.9

B holds because MSR gives MBP the source voltage of M2 and the replica
gives it M2's drain voltage at the top of OUT. Where OUT sits above the
replica level, M2 loses 1.20 % of its current for every 100 mV (tt, rail raised by 50 mV against the
replica), which is the slope term of the B budget (architecture, section
4.2). The detector threshold check of the architecture's section 6 (the
nominal drive crossing ITH at the weakest corner) is not part of this
generator yet; it comes with the detector in milestone 2b.

6. Amplitude against the driver's IMD3
======================================

Eq. (6) rests on a third-order expansion of the drain current at one point.
The injection study checks it against the IMD3 of the bench driver itself.
The driver alone takes two 0.20 V tones 5 MHz apart on its CS gate, biased
at the generator's 0.70 V, with eq. (1) of the reference paper (section
II.B) added by an ideal source in step with the envelope, so both terms
peak with it. IMD3 is the worse of the two third-order sidebands of RFOUT in
dBc, each against the nearer tone, from an FFT over 400 ns (two envelope
periods and 740 carrier periods) that starts one envelope period after the
tones. B is swept from 0 V to 0.40 V in 10 mV steps, at r = 0.33 and at the
r that the block's own OUT shows at the same corner, with both signs. The
command is given below; it is a study outside CI, and every figure of this
section is from its run ``build/studies/imd3_injection``.

.. code-block:: text

   build/venv/bin/python -m studies.imd3_injection

The corners are tt and the two corners of the largest and smallest eq. (6)
amplitude in section 4. The table gives the least IMD3 of each sweep and
the IMD3 at the amplitude of eq. (6).

.. list-table::
   :header-rows: 1

   * - Corner
     - IMD3, B = 0
     - eq. (6), r = 0.33
     - least IMD3, r = 0.33
     - IMD3 at eq. (6)
     - least IMD3, r = 0.58, 0.62, 0.51
   * - tt, 27 C, 1.5 V
     - -16.4 dBc
     - 0.200 V
     - -30.6 dBc at 0.11 V
     - -17.5 dBc
     - -31.0 dBc at 0.09 V
   * - sf, -40 C, 1.35 V
     - -13.7 dBc
     - 0.217 V
     - -33.3 dBc at 0.15 V
     - -20.6 dBc
     - -33.0 dBc at 0.13 V
   * - fs, 125 C, 1.95 V
     - -24.3 dBc
     - 0.152 V
     - -38.9 dBc at 0.04 V
     - -15.9 dBc
     - -39.0 dBc at 0.03 V

Eq. (6) asks for 1.4 to 3.8 times the amplitude of least IMD3. At tt and
sf it still improves the driver by 1.1 dB and 7.0 dB, but at fs it makes
IMD3 8.5 dB worse than no injection. The likely cause is the expansion point. Eq.
(6) is taken at the top of the swing (1.10 V), while two 0.20 V tones move
the gate from 0.30 V to 1.10 V, and the driver's IMD3 is set by the whole
swing. With no injection, IMD3 at tt falls from -16.4 dBc at a 0.70 V bias
to -40.1 dBc at 0.60 V, a cancellation between the curve's expansion near
threshold and its compression near the knee that one point cannot see. The
local G2 and G3 also leave out the fifth and higher orders, which a swing
of this size brings in. The same sweep with r of the opposite sign, the
sign of the block's own OUT (classd_bias datasheet, section 11), lowers
IMD3 further (down to -37.8 dBc at tt with B = 0.25 V), so the two-term
model of eq. (1) with a positive r is not the best shape for this driver
either.

The IMD3 readings depend little on the time step away from the null: at
tt with no injection, 12.5 ps steps gave -16.30 dBc against -16.38 dBc at
the study's 25 ps. At the null (B = 0.11 V) they gave -32.4 dBc against
-30.6 dBc, so the depth of a null is known to about 2 dB and its amplitude
to the 10 mV step.

.. figure:: figures/imd3_injection.png

   Worse IMD3 of the driver against B at r = 0.33 and at plus and minus the
   block's measured r (0.575 at tt, 0.617 at sf, 0.508 at fs), with eq. (6)
   at r = 0.33 and the block's own point (its amplitude at the spacing and
   the IMD3 of the driver on OUT), from the run
   ``build/studies/imd3_injection`` (generator ``studies/imd3_injection.py``).

7. Against the plan
===================

RL is the plan's 340 ohm. The other sizes differ from the starting points of
the architecture's section 3.5, for the reasons given.

.. list-table::
   :header-rows: 1

   * - Device
     - Plan
     - Generator
     - Reason
   * - M3
     - 480 um, nf >= 48
     - 200 um, 20 fingers of 10 um
     - The plan's table came from the study bench, whose discharge through
       RL starts from an initial condition 1 ns before the gate edge of M3
       and whose RL is an ideal resistor. In that bench 200 um at 377 ohm
       gave 15.43 ns; the generator's bench, which stops the injection at
       the gate edge as the block does, gives 14.72 ns. The plan kept
       1.4 ns for wiring, extraction and mismatch; the generator holds the
       limit itself under the SR2 conditions (rail at the top of the vq
       window, 1 pF, 25 ohm), which are the allowance.
   * - unit finger of M3
     - 5 um
     - 10 um
     - one 10 um finger already falls in 15.78 ns at ss, 0.78 ns past the
       limit, so the fault holds with the wider finger
   * - M2
     - 3.84 mm
     - 1.6 mm
     - 8 W3
   * - MBP
     - about 230 um
     - 115 um
     - follows W2 at IBP = 38.2 uA
   * - MS
     - about 450 um at L = 1 um, in M2's drain
     - 70 um at L = 0.5 um, in M2's source
     - the kick of its gate charge into OUT (classd_bias datasheet,
       section 15.2); with its source on VDD its gate drive is the whole
       supply

8. Tests
========

``tests/test_sizing.py`` holds the tests below.

.. list-table::
   :header-rows: 1

   * - Test
     - Compared with
   * - paper example
     - G2 = -6.3, G3 = 15.6, r = 0.33 give 0.216 V within 5 mV
   * - known cubic
     - G1 to G3 of a cubic sampled as the bench samples, within 1 %, and
       within 5 % with the solver's scatter added
   * - second simulation
     - at 0.70 V, tt: G1 against ngspice's gm of the CS device, and G2 and
       G3 against the second and third harmonics of the drain current for a
       15 mV tone at 100 kHz, each within 10 %, with their signs
   * - window of b_v
     - 0.149 V and 0.301 V are clipped and reported as clipped
   * - beta
     - the window of the architecture's budget (0.2437 to 0.2641) by
       hand; a budget of 82.2 mV leaves a beta and 82.4 mV fails with a
       message; eq. (6) above, below and inside the window gives the
       greatest, the least and its own beta; the report gives the
       shortfall or the excess
   * - MBP trim and MSR
     - the trim keeps B on the asked side of b_v and picks the nearest of
       two counts in both orders; MSR follows MBP / M2 within 0.5 % and
       fails under the kit's least width
   * - measured amplitude
     - the report quotes the measured amplitude at the spacing and its
       shortfall against eq. (6)
   * - fall search
     - 15.01 ns at either corner makes the search take the next width;
       15.00 ns holds
   * - bad inputs
     - an empty curve, a non-numeric line, a short line, a sweep that does
       not increase, fewer points than one window, a point at the sweep's
       end, G2 >= 0 or G3 <= 0, an unknown corner, missing limits and a
       branch sweep without a crossing all fail with a message
   * - committed sizes
     - a fresh run of the generator gives every value of the sizes file
