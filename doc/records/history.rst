Design records
==============

These are the measured tables and run logs of diomix, in the order in which the design was built. Each section opens with the run that made it and the state of the design it came from, and says whether each block was a schematic or an extracted layout. The failures that led to each change are in the design notes.

Limiter with the four-finger third stage
----------------------------------------

``signoff sim signoff/diomix.toml lolim`` at each locked corner, limiter and core as schematics, on the limiter before the wire estimates and the power-down header, with a third stage of 6 um NMOS and 16 um PMOS in four fingers.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate swing (Vpp)
     - Gate max (V)
     - Rise / fall (ps)
     - Duty (%)
     - Limiter (mA)
   * - tt_027C_1v80
     - 0.478
     - 1.64
     - 54.6 / 47.0
     - 50.00
     - 2.35
   * - ss_n40C_1v62
     - 0.451
     - 1.53
     - 86.9 / 63.4
     - 50.11
     - 1.83
   * - ss_085C_1v62
     - 0.447
     - 1.66
     - 77.5 / 72.0
     - 49.99
     - 2.15
   * - ss_085C_1v62_rclow
     - 0.409
     - 1.70
     - 68.7 / 62.4
     - 50.00
     - 2.00
   * - ff_n40C_1v98
     - 0.504
     - 1.57
     - 38.8 / 31.6
     - 50.00
     - 2.56

The 80 ps edge applies at ss_085C_1v62 and the 2.5 mA at tt, so the limiter keeps 6 % of current margin at tt. The rising edge is 87 ps at ss_n40C_1v62, which no limit covers, and the chain still converts there (11.0 dB with the earlier five-finger stage). The gate swing follows the supply through the fixed capacitive divider, so it spans 0.41 to 0.51 Vpp over the corners.

Limiter sizes for the wire estimates
------------------------------------

Sizes of the limiter before and after the resize for the 5 fF wire estimates on every node and the 1000 um power-down header (schematic limiter). The MIM figures are from the lolim bench at tt with the core extracted.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
     - Reason
   * - xcip, xcin
     - 10 by 10 um
     - 14 by 14 um
     - more of the LO reaches the first gate, which ss_n40C_1v62 needs
   * - First and second stages
     - 3/8 um each, in 1.5 and 4 um fingers
     - 8/11.2 um each, in 4 and 5.6 um fingers
     - gain at ss_n40C_1v62 with the wire estimates (see below)
   * - Third stage
     - 6/16 um in 1.5 and 4 um fingers
     - 4/11.2 um in 4 and 5.6 um fingers
     - the fingers of the first two stages, and a single n finger that sets the gate crossing (see the chain gain below)
   * - Cross-coupled pair
     - 1.5/4 um
     - unchanged
     - a longer channel (0.3 um) drew 23 uA more at tt and slowed the fall at ss_085C_1v62
   * - Output stage
     - 10.5/36 um
     - 9/32 um
     - the smaller divider load below
   * - xco, xsh
     - 7 by 7 um, 10 by 10 um
     - 5.9 by 5.9 um, 7 by 7 um
     - 0.2 mA less at tt (2.58 mA with the old MIMs, lolim bench at tt), with 0.486 instead of 0.463 Vpp of swing there

The smaller shunt lets the gate swing move more with the MIM corner, as the low-capacitance corners of the next table show.

Limiter with the wire estimates and the header
----------------------------------------------

``signoff sim signoff/diomix.toml lolim --corner NAME`` as one call over the six corners with ``-j 2``, on the resized limiter as a schematic with its wire estimates and header, core extracted. The edge is the slowest of the rising and falling 10-90 % edges of glp and gln over ten LO periods, and the duty cycle is taken over the same ten periods. The old figures are from the lolim deck as it was before (one edge of glp, one period) on the four-finger limiter. The crossing is the gate level where glp = gln against the middle of the swing, and the lead is how much earlier the rising gate passes its own mid-swing level than the falling gate passes its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise / fall glp (ps)
     - Rise / fall gln (ps)
     - Edge now, old (ps)
     - Duty (%)
     - Swing (Vpp)
     - Gate max (V)
     - Crossing (mV), lead (ps)
     - Limiter now, old (mA)
   * - tt_027C_1v80
     - 54.6 / 45.4
     - 54.8 / 45.4
     - 54.8, 54.6
     - 50.01
     - 0.478
     - 1.67
     - +31, 6.3
     - 2.30, 2.35
   * - ss_n40C_1v62
     - 79.7 / 57.9
     - 79.7 / 57.8
     - 79.7, 86.9
     - 50.01
     - 0.475
     - 1.55
     - -22, -6.3
     - 1.74, 1.83
   * - ss_085C_1v62
     - 76.3 / 68.9
     - 76.3 / 68.9
     - 76.3, 77.5
     - 50.01
     - 0.458
     - 1.70
     - +23, 6.9
     - 2.04, 2.15
   * - ss_085C_1v62_rclow
     - 67.6 / 60.5
     - 67.6 / 60.5
     - 67.6, 68.7
     - 50.01
     - 0.398
     - 1.71
     - +20, 6.2
     - 1.93, 2.00
   * - ff_n40C_1v98
     - 39.3 / 31.2
     - 39.4 / 31.2
     - 39.4, 38.8
     - 50.00
     - 0.493
     - 1.57
     - +57, 8.2
     - 2.63, 2.56
   * - ff_085C_1v62_rclow
     - 54.6 / 46.7
     - 54.7 / 46.7
     - 54.7, not run
     - 50.00
     - 0.391
     - 1.65
     - +22, 5.5
     - 2.13, not run

Every lolim row of ``signoff/diomix.toml`` is met: 76.3 ps at ss_085C_1v62 against 80 ps, 79.7 ps at worst (ss_n40C_1v62) against 100 ps, 50.00 to 50.01 % against 48 to 52 %, 2.30 mA at tt against 2.5 mA, and 1.71 V against 1.98 V. No run fell back to a transient operating point. The gate swing is 0.391 Vpp at ff_085C_1v62_rclow and 0.398 Vpp at ss_085C_1v62_rclow, under the 0.4 Vpp of the block budget, which no row holds. The edge at ss_085C_1v62 has 3.7 ps of margin left, against 10.7 ps before the third stage was changed.

The chain with the same limiter, ``signoff sim signoff/diomix.toml chain --corner NAME`` as one call over the six corners with ``-j 2`` (limiter schematic, core extracted). The old limiter is the four-finger limiter, and the first resize is the new limiter with two n fingers in the third stage:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, old limiter (dB)
     - Gain, first resize (dB)
     - Gain now (dB)
     - Least xp - sp now (V)
     - Limiter in the chain (mA)
     - Power (mW)
   * - tt_027C_1v80
     - 12.96
     - 12.77
     - 13.00
     - 0.307
     - 2.30
     - 9.75
   * - ss_n40C_1v62
     - 12.75
     - 12.84
     - 12.86
     - 0.215
     - 1.74
     - 6.05
   * - ss_085C_1v62
     - 12.33
     - 12.11
     - 12.45
     - 0.302
     - 2.04
     - 7.97
   * - ss_085C_1v62_rclow
     - 10.32
     - 9.82
     - 10.39
     - 0.266
     - 1.93
     - 10.28
   * - ff_n40C_1v98
     - 12.51
     - 12.28
     - 12.52
     - 0.315
     - 2.64
     - 11.62
   * - ff_085C_1v62_rclow
     - 9.87
     - 9.50
     - 9.87
     - 0.299
     - 2.13
     - 10.13

The gain is now at least the old limiter's at every corner. The margins are small at ff_085C_1v62_rclow (9.874 dB against 9.87 dB, within the rounding of the old figure) and ff_n40C_1v98 (12.524 dB against 12.51 dB), and the least xp - sp at ss_n40C_1v62 fell from 0.253 V with the first resize to 0.215 V, because the gates now cross lower there.

Limiter power-down and mismatch
-------------------------------

A development deck that drives pd high with the LO running and is otherwise the lolim bench, on the resized limiter with its header (schematic limiter, core extracted), before the bias block had its own power-down. At tt_027C_1v80 the limiter draws 0.037 uA from vddlo (0.037 uA again with the kept third stage), averaged over the last ten LO periods of a 40 ns transient, and vsw floats at 0.69 V or less. The bias block still holds vblo at 1.40 V in this run, so glp and gln sit at vblo rather than at vss. The rest of the circuit draws 3.1 mA from vdd in the same run. At ff_085C_1v62_rclow the same deck gives 4.8 uA from vddlo (4.5 uA with the kept third stage), almost all of it the leakage of the 1000 um header, a quarter of the 20 uA that the power-down budget allows the whole circuit. Only these two corners were run.

``signoff sim benches/mismatch.toml lolim --corner tt_027C_1v80 --samples 20 -j 2`` (limiter schematic, extracted core) gives a duty cycle of 49.89 to 50.30 % over the 20 samples, with a standard deviation of 0.110 %, and every sample meets its row. The first resize, with two n fingers in the third stage, gave 49.88 to 50.21 % and 0.087 %. The mismatch record (see Mismatch record) gives 49.73 to 50.37 % and 0.178 % for the old limiter, which the deck then measured over one period instead of ten. The mismatch record at ss_085C_1v62_rclow was not rerun.

Limiter output and third stage trials
-------------------------------------

Single chain runs at ss_085C_1v62_rclow (``signoff sim signoff/diomix.toml chain``, core extracted, schematic limiter), each on a copy of the first resize of the limiter with one change:

.. list-table::
   :header-rows: 1

   * - Change
     - Chain gain (dB)
     - Edge at ss_085C_1v62 (ps)
   * - none
     - 9.82
     - 69.3
   * - header of 8000 um
     - 9.87
     - not run
   * - output PMOS 24 um (p over n 2.7)
     - 10.12
     - 82.5
   * - output stage 7.5/28 um (p over n 3.7)
     - 9.77
     - 76.4

The lolim bench on a copy of each limiter (development configuration) gives at ss_085C_1v62_rclow a lead of 38.8 ps and a crossing 123 mV above mid-swing for the first resize, against 10.6 ps and 34 mV for the old limiter. The old limiter gives 10.32 dB at ss_085C_1v62_rclow in the same chain deck (rerun on the commit before the resize), and the new limiter with the old 7 by 7 um and 10 by 10 um MIMs reads 9.53 dB there. Against the old limiter the first resize lost 0.50 dB at ss_085C_1v62_rclow, 0.37 dB at ff_085C_1v62_rclow and 0.19 to 0.23 dB at tt_027C_1v80, ss_085C_1v62 and ff_n40C_1v98, and gained 0.09 dB at ss_n40C_1v62.

Third stage trials, each a copy of the first resize with one change (development configuration, ``lolim`` and ``chain`` benches, core extracted, schematic limiter). The lead is at ss_085C_1v62 except where noted, and a dash is a corner that was not run:

.. list-table::
   :header-rows: 1

   * - Third stage n / p (um)
     - Lead (ps)
     - Edge at ss_085C_1v62 (ps)
     - Limiter at tt (mA)
     - Gain tt, ss_n40C, ss_085C, ss_085C_rclow, ff_n40C, ff_085C_rclow (dB)
   * - 8 / 11.2 (first resize)
     - 39.7
     - 69.3
     - 2.38
     - 12.77, 12.84, 12.11, 9.82, 12.28, 9.50
   * - 8 / 16.8
     - 15.4
     - 73.2
     - 2.46
     - 12.99, 12.84, 12.43, 10.38, 12.50, 9.94
   * - 8 / 22.4
     - -2.0
     - 73.8
     - 2.54
     - -, -, -, -, 12.58, -
   * - 4 / 16.8
     - -19.0, and -44.7 at ss_n40C_1v62
     - 74.9
     - 2.39
     - 13.06, 12.70, -, 10.45, 12.62, 9.94
   * - 4 / 11.2, output PMOS 36 um
     - 12.2
     - 73.8
     - 2.36
     - -, -, -, 10.34, -, 9.82
   * - 4 / 11.2 (kept)
     - 6.9
     - 76.3
     - 2.30
     - 13.00, 12.86, 12.45, 10.39, 12.52, 9.87

The 8/16.8 um stage misses the old gain at ff_n40C_1v98 by 0.015 dB and leaves 1.7 % of the current budget. The 8/22.4 um stage is over the 2.5 mA at tt. The 4/16.8 um stage makes the gates cross 163 mV below mid-swing at ss_n40C_1v62, where the least xp - sp in the chain falls to 0.147 V and the gain to 12.70 dB. The kept stage brings the lead to between -6.3 and 8.2 ps over the six corners and the crossing to within 57 mV of mid-swing, with 0.08 mA less at tt. Its rising edge moves from 68.6 to 76.3 ps at ss_085C_1v62 and from 78.7 to 79.7 ps at ss_n40C_1v62.

Core isolation samples
----------------------

Core isolation runs of the release with the drawn core, before the bias mirror change. ``benches/coreiso.sp`` (core_lo_if_isolation) runs the core alone with its sinks and CG gate fed from copies of the bias replicas at the tt current of 40 uA, a 0.45 Vpp LO pulse a gate about 1.4 V with 60 ps edges behind 50 ohm, and the product's rfin, load and CMFB cells around the core. At tt it was also run on the schematic core with an operating point that prints the sinks' drain currents (``--schematic``, same seeds, CG at 0.15 um). The sink current differs by 0.8 to 21 uA between the sides over the 20 samples. In the 17 samples with more than 4 uA of difference, the LO across the IF is 67 to 71 ohm times that difference, which is (4/pi) |Z_IF| with |Z_IF| near 54 ohm, and the worst sample (51.4 dB) is the one with the largest difference. On the drawn core, with the CG at 0.165 um, ``signoff run signoff/core.toml`` reads 52.95 dB in the worst of the 20 samples at tt_027C_1v80 (sample 6, best 81.52 dB), the row's one corner.

Drawn core
----------

Every finger of the drawn core is 5 um wide, as in the schematic. ``signoff run signoff/core.toml`` on the drawn core with the CG at 0.165 um gives zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match of the eight devices and nine ports, 1058.3 um2 (31.0 by 34.1 um with the ring) and 179.8 fF of wiring capacitance. The coupling figures were read from the layout as first drawn, with the CG at 0.15 um, when the area and the wiring capacitance were 1057.8 um2 and 180.2 fF. The extracted coupling from each quad gate to each IF bus is 0.90 to 0.93 fF. The largest asymmetries are gln to xp, 1.27 fF against 0.87 fF to xn, because the xp bus runs nearer the gln wire, and sp to vss, 20.6 fF against 19.4 fF for sn. With the first ifn bus 0.6 um farther from the quad centre than ifp, glp coupled 0.933 fF to ifp against 0.907 fF to ifn.

The extracted core against the schematic, chain bench (``signoff sim signoff/diomix.toml chain``, with and without ``--schematic``), CG at L = 0.15 um and Rdiff at 490 ohm a half, every other block a schematic:

.. list-table::
   :header-rows: 1

   * - Netlist
     - cg_db at tt_027C_1v80
     - cg_db at ss_085C_1v62_rclow
   * - Schematic with wire estimates
     - 12.76
     - 10.83
   * - Extracted core
     - 12.72
     - 10.71

At the other three locked corners the extracted core reads 12.49, 12.49 and 11.82 dB against 12.51, 12.57 and 11.83 dB on the schematic (ss_n40C_1v62, ss_085C_1v62, ff_n40C_1v98), so extraction costs 0.01 to 0.12 dB there. The extracted figures are from ``signoff run signoff/diomix.toml`` and the schematic ones from the same run before the core had its layout key. At ff_085C_1v62_rclow it cost 0.22 dB (8.83 to 8.61 dB).

Changes to the planned interface
--------------------------------

The interface of the release with the drawn core against the planned one. The chain figure is ``signoff sim signoff/diomix.toml chain`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - diomix has a separate ``vddlo`` pin for the limiter
     - The limiter draws up to 2.5 mA of switching current. A pin of its own keeps it off the RF supply, and the chain bench reads the limiter current from it.
   * - rfin has a ``vss`` port
     - The bottom-plate parasitic estimates need a ground node inside the cell.
   * - ``diomix_rf_open`` below ``diomix_rf``
     - The CMFB loop-gain bench breaks the loop at vctl. ``diomix_rf`` is the same circuit with vctl joined, so the benches and the product netlist share one description.
   * - The CG sinks (xmsp, xmsn) sit in core, whose ports are now ``sp sn vbs vgcg glp gln ifp ifn vss``; bias keeps the 1/40 replica that makes vbs
     - LO at the IF comes mostly from the DC current imbalance between the two sides, and the sinks set it. In core they are drawn common-centroid beside the CG pair, and the core's own isolation row sees their mismatch. The move changed no figure on the schematic (chain at tt_027C_1v80 11.30 dB before and after, ``signoff sim signoff/diomix.toml chain``).
   * - The Rdiff resistors in load have their body terminal on vdd
     - The load cell has no ground pin. The resistors are to be drawn over the n-well of the load PMOS, which sits at vdd.

Operating point at the crossing
-------------------------------

``make opcheck`` runs ``benches/opcheck.sp`` with ``signoff sim --schematic`` at ss_n40C_1v62 and ss_085C_1v62_rclow, on the schematic of the release with the drawn core, the CG at 0.165 um and the sinks in core, before the bias mirror change. The quad gates are held at vblo +- 0.225 V for the frozen phase and both at vblo for the crossing. The table gives Vds - Vdsat in volts on the p side (the n side is its mirror with no RF signal).

.. list-table::
   :header-rows: 1

   * - Device
     - ss_n40C_1v62 frozen
     - ss_n40C_1v62 crossing
     - ss_085C_1v62_rclow frozen
     - ss_085C_1v62_rclow crossing
   * - CG sink (xcore.xmsp)
     - 0.070
     - 0.064
     - 0.075
     - 0.068
   * - CG device (xcore.xm1)
     - 0.261
     - 0.117
     - 0.170
     - 0.074
   * - Switch, on (xcore.xm3)
     - 0.263
     - 0.439
     - 0.034
     - 0.188
   * - Load PMOS (xload.xmp)
     - 0.473
     - 0.474
     - 0.276
     - 0.277

Other levels: vblo is 1.278 V at ss_n40C_1v62 and 1.505 V at ss_085C_1v62_rclow, sp at the crossing is 0.173 V and 0.298 V, and xp - sp at the crossing is 0.203 V and 0.248 V. The CG current is 0.86 mA and 2.00 mA per side. Every device is in saturation at both states, and the sinks meet the 50 mV of the bias plan. The CG at the crossing at ss_085C_1v62_rclow is 26 mV short of the 100 mV that the stack budget aims at. The on switch is close to triode at the frozen phase at ss_085C_1v62_rclow, which the plan allows because it only lifts xp toward the IF level.

Crossing runs
-------------

``make crossings`` on the release with the drawn core (core extracted with the CG at 0.165 um and Rdiff at 490 ohm a half, every other block a schematic), before the limiter resize, the bias mirror change and the power-down. The operating-point rows are ``opcheck`` on the schematic, because it needs device parameters. The target calls ``signoff sim benches/crossings.toml BENCH --corner NAME -j 1 --out build/signoff/crossings/NAME/BENCH`` for each bench and corner, two calls at a time, with ``--at tramp=1e-7`` and ``--at tramp=1e-4`` for the start-up bench and ``--schematic`` for the operating-point bench. Every locked row is judged at the corner that the call names, and the swing, edge and 100 mV headroom rows are stretch rows. The four crossings of process, temperature, supply and passives that the locked corners leave out:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ff_085C_1v62_rclow
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_n40C_1v62_rclow
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_n40C_1v98_rchigh
     - ff
     - -40 C
     - 1.98 V
     - high
   * - ff_085C_1v98
     - ff
     - 85 C
     - 1.98 V
     - typical

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit or budget
     - ff_085C_1v62_rclow
     - ss_n40C_1v62_rclow
     - ff_n40C_1v98_rchigh
     - ff_085C_1v98
   * - Conversion gain (dB)
     - >= 8
     - 9.87
     - 12.22
     - 12.83
     - 11.87
   * - IF flatness, 10 to 150 MHz (dB)
     - <= 3
     - 0.44
     - 0.64
     - 0.96
     - 0.64
   * - S11, frozen phase (dB)
     - <= -8
     - -11.71
     - -11.45
     - -11.21
     - -11.88
   * - S11, both gates at vblo (dB)
     -
     - -11.90
     - -11.38
     - -11.21
     - -12.10
   * - CMFB phase margin (deg)
     - >= 45
     - 74.7
     - 68.2
     - 66.5
     - 67.0
   * - Start-up, 100 ns and 100 us ramps (%)
     - 95 to 105
     - 100.000, 100.000
     - 99.999, 100.000
     - 100.000, 100.000
     - 100.000, 100.000
   * - Supply power (mW)
     - <= 24 at tt
     - 10.12
     - 7.38
     - 9.81
     - 13.27
   * - IF common-mode error, chain (mV)
     - <= 20
     - 3.00
     - 5.52
     - 0.11
     - 1.22
   * - CG Vds - Vdsat at the LO crossing (V)
     - >= 0.1 aimed
     - 0.125
     - 0.124
     - 0.155
     - 0.156
   * - Sink Vds - Vdsat at the LO crossing (V)
     - >= 0.05
     - 0.064
     - 0.068
     - 0.070
     - 0.089
   * - Load PMOS Vds - Vdsat at the LO crossing (V)
     -
     - 0.305
     - 0.424
     - 0.829
     - 0.687
   * - Least xp - sp in the chain (V)
     -
     - 0.303
     - 0.193
     - 0.312
     - 0.340
   * - Gate swing (Vpp)
     - 0.4 to 0.5
     - 0.395
     - 0.403
     - 0.539
     - 0.501
   * - Gate maximum (V)
     - <= 1.98
     - 1.638
     - 1.588
     - 1.498
     - 1.720
   * - Rise / fall at the quad gates (ps)
     - <= 80 at ss_085C_1v62
     - 54.0 / 47.8
     - 87.1 / 60.5
     - 44.2 / 36.5
     - 44.4 / 41.4
   * - Duty cycle (%)
     - 50 +- 2
     - 50.00
     - 50.03
     - 50.00
     - 50.00
   * - Limiter current (mA)
     - <= 2.5 at tt
     - 2.12
     - 1.61
     - 2.75
     - 2.99

The figures outside their block budget, which gate nothing:

- The rising edge is 87.1 ps at ss_n40C_1v62_rclow, as at the locked ss_n40C_1v62 (86.9 ps). The 80 ps budget applies at ss_085C_1v62 only, and the chain converts with 12.2 dB there.
- The gate swing is 0.395 Vpp at ff_085C_1v62_rclow, 5 mV under the 0.4 Vpp budget, because the swing follows the 1.62 V supply through the capacitive divider.
- The gate swing is 0.539 Vpp at ff_n40C_1v98_rchigh and 0.501 Vpp at ff_085C_1v98, above the 0.4 to 0.5 Vpp budget. The limiter output stage swings rail to rail, and the MIM divider (xco over xsh) sets the share of it that reaches the gates. That share rises with the MIM corner, since the switch gate capacitance in the divider does not follow it. At ff and 1.98 V it is 0.256, 0.259 and 0.278 of the supply with capacitors low, typical and high. The gate stays at 1.73 V or lower, and the least xp - sp in the chain is 0.312 V at ff_n40C_1v98_rchigh.
- The 100 ns supply ramp at ff_n40C_1v98_rchigh leaves the IF common mode 323 mV high when the start-up bench reads it, 5 us after the ramp (371 mV with the CG at 0.15 um on the schematic). The reference itself is at 100.000 %, so the row is met. A development deck that runs on to 40 us shows the common mode within 0.25 mV by 10 us. Right after the ramp vctl sits near 0.2 V, the PMOS loads pull the IF pins toward the supply, and vctl then rises at about 0.1 V/us, which is the DDA output current of about 1.3 uA charging the 12.8 pF compensation capacitor. At this corner vctl must climb to 0.63 V, higher than at any locked corner, while the DDA tails are low because the high resistors lower the constant-gm current. No row covers settling time. If one is wanted, a larger output unit in cmfb would slew faster, but that also moves the dominant pole, so it was not changed here.

Run time of one bench at one corner, one ngspice thread, schematic core, with nothing else running:

.. list-table::
   :header-rows: 1

   * - Bench
     - Time (s)
   * - chain
     - 20 to 23
   * - ifbw
     - 20 to 23
   * - lolim
     - 8 to 9
   * - s11
     - 6 to 7
   * - startup, each ramp
     - 1.6 to 1.8
   * - cmfb
     - 0.8 to 0.9
   * - opcheck
     - 0.7 to 0.9

The whole ``make crossings`` took 127 s at two calls at a time with the schematic core, and about 9 minutes with the extracted core while ``make mismatch`` ran beside it.

Gain at ff_085C_1v62_rclow
--------------------------

The locked corners after Rdiff was raised from 400 to 490 ohm a half, ``signoff run signoff/diomix.toml -j 2`` on the schematic with the CG at 0.15 um (release before the core was drawn):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain before (dB)
     - Gain after (dB)
     - IF flatness after (dB)
   * - tt_027C_1v80
     - 11.30
     - 12.76
     - 0.80
   * - ss_n40C_1v62
     - 10.98
     - 12.51
     - 1.08
   * - ss_085C_1v62
     - 11.15
     - 12.57
     - 1.01
   * - ss_085C_1v62_rclow
     - 9.51
     - 10.83
     - 0.52
   * - ff_n40C_1v98
     - 10.41
     - 11.83
     - 0.52

S11 and the CMFB phase margin did not move (worst -10.61 dB at ss_n40C_1v62 and 58.8 deg at ff_n40C_1v98), the worst isolation of the 20 samples at tt is 53.64 dB, and start-up stays within 99.998 to 100.000 %.

The chain with 20 mismatch samples on the schematic at both high-current corners for three CG lengths (``signoff sim benches/mismatch.toml chain --schematic --corner NAME --samples 20``, the same seeds for each length):

.. list-table::
   :header-rows: 1

   * - CG length (um)
     - ff_085C_1v62_rclow nominal (dB)
     - ff_085C_1v62_rclow worst sample (dB)
     - ss_085C_1v62_rclow worst sample (dB)
     - ss_085C_1v62_rclow gain sigma (dB)
   * - 0.15
     - 8.82
     - 8.38
     - 10.28
     - 0.23
   * - 0.165
     - 10.10
     - 9.61
     - 9.79
     - 0.28
   * - 0.18
     - 10.06
     - 9.51
     - 9.31
     - 0.31

``signoff run signoff/diomix.toml`` on the extracted core for the three CG lengths, other blocks schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - CG at 0.15 um (dB)
     - CG at 0.18 um (dB)
     - CG at 0.165 um (dB)
   * - tt_027C_1v80
     - 12.72
     - 12.89
     - 12.96
   * - ss_n40C_1v62
     - 12.49
     - 12.58
     - 12.75
   * - ss_085C_1v62
     - 12.49
     - 12.07
     - 12.33
   * - ss_085C_1v62_rclow
     - 10.71
     - 9.92
     - 10.32
   * - ff_n40C_1v98
     - 11.82
     - 13.24
     - 12.51
   * - ff_085C_1v62_rclow
     - 8.61
     - 9.82
     - 9.87

With the CG at 0.18 um, ``make mismatch`` on the extracted core read 8.07 dB in the worst of 20 samples at ss_085C_1v62_rclow, with a gain sigma of 0.49 dB, and ``make opcheck`` put the CG there 60 mV above Vdsat at the crossing instead of 83 mV.

Mismatch record
---------------

``make mismatch MISMATCH_JOBS=6`` on the release with the drawn core (core extracted with the CG at 0.165 um and Rdiff at 490 ohm a half, other blocks schematic), before the bias mirror change and the limiter resize. The target calls ``signoff sim benches/mismatch.toml BENCH --corner NAME --samples 20 --out build/signoff/mismatch/NAME/BENCH`` for the chain and limiter benches at tt_027C_1v80 and ss_085C_1v62_rclow. Each figure has one row that judges every sample and a stretch row with ``statistic = "sigma"`` (n - 1). vcm_err_mv is a magnitude, so its sigma describes the size of the error rather than a signed spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Without mismatch
     - Sigma
     - Least
     - Greatest
     - Worst sample
     - Limit or budget
   * - cg_db (dB)
     - tt_027C_1v80
     - 12.96
     - 0.242
     - 12.43
     - 13.42
     - 12.43 (sample 7)
     - >= 8
   * - cg_db (dB)
     - ss_085C_1v62_rclow
     - 10.32
     - 0.453
     - 8.62
     - 10.67
     - 8.62 (sample 11)
     - >= 8
   * - vcm_err_mv (mV)
     - tt_027C_1v80
     - 1.52
     - 2.96
     - 0.10
     - 9.00
     - 9.00 (sample 7)
     - <= 20
   * - vcm_err_mv (mV)
     - ss_085C_1v62_rclow
     - 4.31
     - 2.94
     - 0.02
     - 9.80
     - 9.80 (sample 5)
     - <= 20
   * - duty_pct (%)
     - tt_027C_1v80
     - 50.00
     - 0.178
     - 49.73
     - 50.37
     - 50.37 (sample 14)
     - 50 +- 2
   * - duty_pct (%)
     - ss_085C_1v62_rclow
     - 50.00
     - 0.224
     - 49.69
     - 50.61
     - 50.61 (sample 18)
     - 50 +- 2

Every sample meets its row. Sample k runs with ``.option seed=k`` (k = 1 to 20) in both benches and at both corners, so the chain and the limiter see the same device draws (on the schematic record the limiter current of each sample agreed between the two benches within 1.5 uA against a 10 to 12 uA spread). Sample 11 at ss_085C_1v62_rclow draws 1.8 mW more than the nominal run. The same seeds on the schematic core gave 9.79 dB at worst and a sigma of 0.28 dB there.

One chain run on the extracted core takes 74 s of one thread at tt_027C_1v80 with the machine otherwise idle, against 22 to 26 s with the schematic core, and one lolim run about 9 s. The whole ``make mismatch`` took 940 s at six samples at a time, while ``make crossings`` ran beside it for its first 9 minutes.

Bias devices run apart
----------------------

A development deck (``build/dev``, schematic, through ``signoff sim --schematic``) with both quad gates at vblo ran an operating point with each bias device at +1 and -1 sigma of its own draw in turn (``alter @m...[delvto]`` or ``alter @r...[resistance]``). Half the difference is the device's share of the core sink current and of the CG's Vds - Vdsat at the crossing. The kit gives nfet_01v8 a delvto sigma of 3.356 mV um / sqrt(W L) and pfet_01v8 5.856 mV um / sqrt(W L), times the kit's finger-size factors, and each res_high_po a body sheet sigma of 2.06 % / sqrt(W L) and a head sigma of 6.3 % / sqrt(W). "Before" is the bias of the release with the drawn core, and "after" the first new sizes with the reference pair at 8/2 um. The 40-sample columns are ``--samples 40`` (seeds 1 to 40) of the same deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core current, root sum of shares (%)
     - Core current, 40 samples (%)
     - Crossing margin, root sum of shares (mV)
     - Crossing margin, 40 samples (mV)
   * - tt_027C_1v80, before
     - 10.75
     - 9.59
     - 21.6
     - 22.6
   * - tt_027C_1v80, after
     - 3.04
     - 2.63
     - 9.1
     - 9.3
   * - ss_085C_1v62_rclow, before
     - 9.13
     - 8.06
     - 27.1
     - 23.0
   * - ss_085C_1v62_rclow, after
     - 2.48
     - 2.14
     - 9.1
     - 8.3

With the finger-size factors the kit gives 20.4 mV for xmswr (1/0.15 um) and 10.2 mV for xmcgr (2/0.165 um), against the 8.7 and 5.8 mV of the design review (R16). At ss_085C_1v62_rclow xmswr still moved the margin by 4.4 mV only, because the vblo mirror (xmpl) sits in triode there. Shares at ss_085C_1v62_rclow (magnitude, one sigma of one device):

.. list-table::
   :header-rows: 1

   * - Device
     - Sigma before
     - Current before (%)
     - Margin before (mV)
     - Sigma after
     - Current after (%)
     - Margin after (mV)
   * - xmna
     - 4.31 mV
     - 5.33
     - 14.9
     - 0.86 mV
     - 1.20
     - 3.8
   * - xmnb1 to xmnb4, each
     - 4.31 mV
     - 1.36
     - 3.8
     - 0.86 mV
     - 0.30
     - 1.0
   * - xrs.body
     - 0.39 %
     - 0.66
     - 1.9
     - 0.20 %
     - 0.37
     - 1.2
   * - xrs.head
     - 5.31 %
     - 0.42
     - 1.2
     - 3.75 %
     - 0.19
     - 0.6
   * - xmpa
     - 1.85 mV
     - 3.47
     - 9.8
     - 0.46 mV
     - 0.93
     - 3.0
   * - xmpb
     - 1.85 mV
     - 5.49
     - 15.4
     - 0.46 mV
     - 1.46
     - 4.6
   * - xmps1, xmps2, each
     - 1.85 mV
     - 0.87
     - 0.4
     - 0.29 mV
     - 0.14
     - 0.1
   * - xmsd
     - 2.80 mV
     - 1.77
     - 0.9
     - 1.68 mV
     - 1.05
     - 0.5
   * - xmpg1, xmpg2, each
     - 1.85 mV
     - 0.17
     - 3.7
     - 0.33 mV
     - 0.03
     - 0.7
   * - xmcgr
     - 10.25 mV
     - 0.35
     - 8.0
     - 6.34 mV
     - 0.22
     - 5.2
   * - xrsp.body
     - 0.32 %
     - 0.04
     - 0.9
     - 0.48 %
     - 0.06
     - 1.4
   * - xrsp.head
     - 5.31 %
     - 0.02
     - 0.5
     - 5.31 %
     - 0.05
     - 1.1
   * - xmpl1, xmpl2, each
     - 1.85 mV
     - 0.01
     - 1.2
     - 0.33 mV
     - 0.00
     - 0.2
   * - xmswr
     - 20.41 mV
     - 0.02
     - 4.4
     - 6.89 mV
     - 0.01
     - 1.1
   * - xrx.body
     - 0.23 %
     - 0.00
     - 0.3
     - 0.31 %
     - 0.00
     - 0.3
   * - xrx.head
     - 5.31 %
     - 0.00
     - 0.1
     - 5.31 %
     - 0.00
     - 0.2
   * - Root sum of squares
     -
     - 9.13
     - 27.1
     -
     - 2.48
     - 9.1

At tt_027C_1v80 the root sums fell from 10.75 % to 3.04 % of current and from 21.6 to 9.1 mV of margin. The largest terms left at tt are xmpb (1.73 %), xmsd (1.50 %), xmna (1.46 %) and xmpa (1.04 %).

Bias mirror sizes
-----------------

The bias devices before and after the mirror change, with the reference pair at 8/2 um (schematic figures from the operating point and ``signoff sim signoff/diomix.toml startup`` at the six corners). The kept design later moved the reference pair to 16/1 um (see Reference pair trials).

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
     - Reason
   * - xmna, xmnb1 to xmnb4
     - 2/0.5 um
     - 8/2 um
     - largest current terms; W/L kept, so K and the constant-gm law stay
   * - xrs
     - w = 1.41, l = 20 um
     - w = 2.82, l = 37.1 um
     - quieter head; retuned for the tt current
   * - xmpa, xmpb, xmpn
     - 20/0.5 um, nf = 4
     - 80/2 um, nf = 16
     - second largest terms; every PMOS mirror keeps one finger size, so the ratios hold
   * - xmps1, xmps2
     - 20/0.5 um, nf = 4
     - 200/2 um, nf = 40
     - 100 uA for the larger sink replica
   * - xmsd
     - 4/0.5 um, 40 uA, 1/40 of a sink
     - 10/0.5 um in two fingers, 100 uA, 1/16 of a sink
     - the sinks' own finger and L, 2.5 times the area at the same density
   * - xmpg1, xmpg2, xmpl1, xmpl2
     - 20/0.5 um, nf = 4
     - 160/2 um, nf = 32
     - 80 uA for each replica
   * - xmcgr, xrsp
     - 2/0.165 um at 40 uA, l = 30 um
     - 4/0.165 um at 80 uA, l = 13.1 um
     - the CG's density; sp held
   * - xmswr, xrx
     - 1/0.15 um at 40 uA, l = 55 um
     - 4/0.15 um at 80 uA, l = 31.2 um
     - 0.6 um2 instead of 0.15; vblo 13 to 45 mV higher

The mirror outputs and the reference draw 301 uA at tt_027C_1v80 (before 161 uA), inside the 0.3 mA of the bias budget, and 429 uA at ss_085C_1v62_rclow. The PMOS gates on vp now add up to about 2400 um2, some 20 pF, which is a dominant pole of the reference and slows nothing that a bench sees. The start-up bench meets its row at every corner with both ramps (iref_pct 99.996 to 100.000 %, ``signoff sim signoff/diomix.toml startup`` at the six corners).

Bias levels with the 8/2 um pair
--------------------------------

``signoff sim`` of ``benches/opcheck.sp`` at each corner of ``signoff/diomix.toml`` (schematic), before / after the mirror change with the 8/2 um pair. The margins are Vds - Vdsat at the LO crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - CG current (mA)
     - vblo (V)
     - vgcg (V)
     - CG margin (mV)
     - Sink margin (mV)
   * - tt_027C_1v80
     - 1.370 / 1.363
     - 1.404 / 1.432
     - 1.122 / 1.114
     - 146 / 175
     - 75 / 71
   * - ss_n40C_1v62
     - 0.861 / 0.872
     - 1.278 / 1.297
     - 1.064 / 1.060
     - 118 / 136
     - 64 / 60
   * - ss_085C_1v62
     - 1.276 / 1.295
     - 1.446 / 1.476
     - 1.147 / 1.149
     - 131 / 153
     - 65 / 66
   * - ss_085C_1v62_rclow
     - 2.000 / 2.088
     - 1.505 / 1.518
     - 1.246 / 1.259
     - 74 / 71
     - 68 / 70
   * - ff_n40C_1v98
     - 1.404 / 1.383
     - 1.316 / 1.323
     - 1.080 / 1.070
     - 160 / 174
     - 76 / 70
   * - ff_085C_1v62_rclow
     - 1.825 / 2.004
     - 1.445 / 1.490
     - 1.148 / 1.175
     - 125 / 131
     - 64 / 72

The current at tt_027C_1v80 is within 0.5 % of its old level. The CG margins are where they were or higher, except at ss_085C_1v62_rclow, 2.4 mV lower. The sink margin gives up to 6 mV and stays 60 mV or more above Vdsat. The current at the two low-resistor corners at 1.62 V rose relative to tt, by 4 % at ss_085C_1v62_rclow and 10 % at ff_085C_1v62_rclow. The first sizing, tuned at tt_027C_1v80 alone before rsp and rx were retuned, left the CG 59 mV above Vdsat at ss_085C_1v62_rclow with a current 3.5 % up against tt. A first attempt with the reference pair at 6/1.5 um and the sink replica at 8/0.5 um (80 uA) kept the corner currents within 3 % and 7 %.

Mismatch record with the 8/2 um pair
------------------------------------

``signoff sim benches/mismatch.toml chain --corner NAME --samples 20 -j 2`` (core extracted, other blocks schematic, seeds 1 to 20) on the bias with the 8/2 um pair, before the limiter resize and the power-down. ``chain.supply_ma`` is the vdd pin current (every block but the limiter). Over 40 sampled operating points its correlation with the sink current is 0.994 at tt_027C_1v80 and 0.996 at ss_085C_1v62_rclow, and its relative spread is 0.94 and 0.95 of the sink current's, because the IF loads' 0.18 mA does not move with mismatch. The Before column gives tt_027C_1v80 / ss_085C_1v62_rclow from the mismatch record of the release with the drawn core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Aim
     - tt_027C_1v80
     - ss_085C_1v62_rclow
     - ss_085C_1v62_rclow, first attempt
     - Before
   * - vdd pin current, sigma over mean (%)
     - 
     - 3.22
     - 2.72
     - 3.21
     - 
   * - Core current, sigma over mean (%), from the vdd pin
     - <= 3
     - 3.4
     - 2.9
     - 3.4
     - about 6 (schematic operating points)
   * - Least xp - sp (V)
     - >= 0.05
     - 0.323
     - 0.253
     - 0.253
     - 
   * - Worst gain (dB)
     - >= 9 at ss_085C_1v62_rclow
     - 12.77
     - 9.77
     - 9.84
     - 12.43 / 8.62
   * - Gain sigma (dB)
     - 
     - 0.088
     - 0.152
     - 0.161
     - 0.242 / 0.453
   * - Gain without mismatch (dB)
     - 
     - 12.92
     - 10.13
     - 10.17
     - 12.96 / 10.32
   * - Worst IF common-mode error (mV)
     - <= 20 (row)
     - 11.92
     - 14.84
     - 14.69
     - 9.00 / 9.80

100 sampled operating points at ss_085C_1v62_rclow (development deck, seeds 1 to 100) spread the vdd pin current by 2.55 % with the extracted core and by 2.15 % with the schematic core, and vgcg by 12.6 against 10.6 mV. The worst IF common-mode error rose from 9.8 to 14.8 mV and still meets its 20 mV row. The run-apart sums and the schematic samples put the tt spread at 3.0 and 2.6 %. Over the 40 sampled operating points at ss_085C_1v62_rclow the least CG Vds - Vdsat at the crossing was -9.7 mV before (one sample with the CG in triode) and 47 mV after, with a sigma of 8.3 mV against 23.0 mV, while chain.xp_sp_min_v is 0.27 V nominal there.

The nominal chain at the six corners, ``signoff sim signoff/diomix.toml chain --corner NAME`` (core extracted, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain before (dB)
     - Gain after (dB)
     - Supply power after (mW)
     - Least xp - sp after (V)
   * - tt_027C_1v80
     - 12.96
     - 12.92
     - 10.09
     - 0.340
   * - ss_n40C_1v62
     - 12.75
     - 12.84
     - 6.39
     - 0.203
   * - ss_085C_1v62
     - 12.33
     - 12.28
     - 8.44
     - 0.328
   * - ss_085C_1v62_rclow
     - 10.32
     - 10.13
     - 11.01
     - 0.273
   * - ff_n40C_1v98
     - 12.51
     - 12.46
     - 11.69
     - 0.331
   * - ff_085C_1v62_rclow
     - 9.87
     - 9.35
     - 11.05
     - 0.313

The gain moves by 0.19 dB or less except at ff_085C_1v62_rclow, and the supply power at tt_027C_1v80 stays far inside 24 mW. The limiter (``lolim``), CMFB (``cmfb``, least margin 59.2 deg at ff_n40C_1v98) and start-up benches were run at the six corners and meet their rows. The power-down devices and the wake-up of vp with its larger gate load were not run on this bias.

Reference pair trials
---------------------

Trials of the reference pair on the long-mirror bias, before the limiter resize and the power-down were merged. Operating points (``benches/opcheck.sp`` through ``signoff sim --schematic``, schematic), rs retuned for 1.370 mA at tt_027C_1v80 in each case:

.. list-table::
   :header-rows: 1

   * - Reference pair
     - rs l (um)
     - CG current, ss_n40C_1v62 (mA)
     - CG current, ss_085C_1v62_rclow (mA)
     - CG current, ff_085C_1v62_rclow (mA)
   * - 2/0.5 um (before the mirror change)
     - 20
     - 0.861
     - 2.000
     - 1.825
   * - 8/2 um
     - 37.1
     - 0.872
     - 2.088
     - 2.004
   * - 4/1 um
     - 39.1
     - 0.887
     - 2.042
     - 1.934
   * - 16/1 um
     - 25.8
     - 0.962
     - 1.858
     - 1.812

The current spreads 0.70 to 1.36 times its value at tt_027C_1v80 with the 16/1 um pair, against 0.64 to 1.53 with the 8/2 um pair, and the chain at ss_n40C_1v62 reads 13.28 dB against 12.84 dB. A 32/0.5 um pair gave 1.57 to 1.58 mA at tt for rs from 44 to 57 um. The pair keeps its 16 um2 a unit, and the unit has a kit threshold sigma of 0.87 mV (0.86 mV for the 8/2 um unit), runs 76 mV above threshold at tt_027C_1v80, and an offset of xmna moves the core current by 1.6 to 2.2 %/mV (one xmnb unit by a quarter of that) at tt_027C_1v80, ss_n40C_1v62 and both rclow corners (development deck, schematic). 40 sampled operating points of the kept design (schematic, seeds 1 to 40) spread the sink current by 2.46 % at tt_027C_1v80 and 2.01 % at ss_085C_1v62_rclow, against 2.63 and 2.14 % with the 8/2 um pair, and the least CG margin at the crossing at ss_085C_1v62_rclow is 73.8 mV against 47.1 mV (sigma 6.8 against 8.3 mV). The start-up device carries under 0.01 nA at every corner.

The replicas retuned for gain, chain at three corners after each step (``signoff sim signoff/diomix.toml chain --corner NAME``, core extracted, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Design
     - tt_027C_1v80 (dB)
     - ss_085C_1v62_rclow (dB)
     - ff_085C_1v62_rclow (dB)
   * - Before the mirror change
     - 12.96
     - 10.32
     - 9.87
   * - 8/2 um pair, rsp 13.1, rx 31.2
     - 12.92
     - 10.13
     - 9.35
   * - 16/1 um pair, rsp 13.1, rx 31.2
     - 12.93
     - 10.55
     - 9.81
   * - 16/1 um pair, rsp 15, rx 31.2
     - 12.92
     - 10.33
     - 9.68
   * - 16/1 um pair, rsp 13.1, rx 33
     - 12.85
     - 10.51
     - 9.68
   * - 16/1 um pair, rsp 13.1, rx 29.4 (kept)
     - 12.97
     - 10.59
     - 9.94

A longer rsp lifts the sink margin by 30 mV and takes the same from the CG. The CG margin at ss_085C_1v62_rclow falls by about 0.8 mV for each mV of vblo. With rsp at l = 12 um the sinks read 34 mV at ss_085C_1v62_rclow (``opcheck``).

Bias levels of the kept design
------------------------------

``benches/opcheck.sp`` through ``signoff sim --schematic`` at each corner of ``signoff/diomix.toml``, on the kept bias (16/1 um pair, rs 25.8 um, rsp 13.1 um, rx 29.4 um), schematic. Margins are Vds - Vdsat at the LO crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - CG current (mA)
     - vblo (V)
     - vgcg (V)
     - CG margin (mV)
     - Sink margin (mV)
     - Bias current (uA)
   * - tt_027C_1v80
     - 1.370
     - 1.402
     - 1.116
     - 149
     - 70
     - 302
   * - ss_n40C_1v62
     - 0.961
     - 1.317
     - 1.085
     - 129
     - 72
     - 214
   * - ss_085C_1v62
     - 1.323
     - 1.462
     - 1.157
     - 134
     - 68
     - 284
   * - ss_085C_1v62_rclow
     - 1.858
     - 1.489
     - 1.210
     - 94
     - 52
     - 396
   * - ff_n40C_1v98
     - 1.403
     - 1.301
     - 1.075
     - 153
     - 70
     - 319
   * - ff_085C_1v62_rclow
     - 1.811
     - 1.437
     - 1.135
     - 130
     - 54
     - 398

The CG margin is 94 mV or more at every corner (71 mV with the 8/2 um pair). The sinks keep 52 and 54 mV at the two rclow corners (70 and 72 mV with the 8/2 um pair). The bias block draws 302 uA at tt_027C_1v80 (301 uA with the 8/2 um pair), 2 uA over the 0.3 mA of the bias budget.

The nominal chain at the six corners on the kept bias (``signoff sim signoff/diomix.toml chain --corner NAME``, core extracted, other blocks schematic), before the limiter resize and the power-down were merged:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before the mirror change (dB)
     - 8/2 um pair (dB)
     - Kept design (dB)
     - Supply power (mW)
     - Least xp - sp (V)
   * - tt_027C_1v80
     - 12.96
     - 12.92
     - 12.97
     - 10.11
     - 0.315
   * - ss_n40C_1v62
     - 12.75
     - 12.84
     - 13.28
     - 6.71
     - 0.196
   * - ss_085C_1v62
     - 12.33
     - 12.28
     - 12.38
     - 8.54
     - 0.311
   * - ss_085C_1v62_rclow
     - 10.32
     - 10.13
     - 10.59
     - 10.21
     - 0.289
   * - ff_n40C_1v98
     - 12.51
     - 12.46
     - 12.52
     - 11.78
     - 0.311
   * - ff_085C_1v62_rclow
     - 9.87
     - 9.35
     - 9.94
     - 10.36
     - 0.307

Every corner is at or above its gain before the mirror change, by 0.007 dB at tt_027C_1v80 (12.967 dB), 0.013 dB at ff_n40C_1v98 and 0.045 to 0.53 dB elsewhere. Every locked row that the chain judges is met, and no run log holds "Transient op".

Mismatch record of the kept design
----------------------------------

``signoff sim benches/mismatch.toml chain --corner NAME --samples 20`` on the kept bias, before the limiter resize and the power-down were merged (core extracted, other blocks schematic, seeds 1 to 20, ``-j 3`` at ss_085C_1v62_rclow and ``-j 2`` at tt_027C_1v80). The core current is the vdd pin spread over 0.95:

.. list-table::
   :header-rows: 1

   * - Figure
     - Aim
     - tt_027C_1v80
     - ss_085C_1v62_rclow
     - 8/2 um pair
   * - vdd pin current, sigma over mean (%)
     - 
     - 3.05
     - 2.58
     - 3.22 / 2.72
   * - Core current, sigma over mean (%), from the vdd pin
     - <= 3
     - 3.2
     - 2.7
     - 3.4 / 2.9
   * - Least xp - sp (V)
     - >= 0.05
     - 0.297
     - 0.269
     - 0.323 / 0.253
   * - Worst gain (dB)
     - >= 9 at ss_085C_1v62_rclow
     - 12.79
     - 10.42
     - 12.77 / 9.77
   * - Gain sigma (dB)
     - 
     - 0.097
     - 0.073
     - 0.088 / 0.152
   * - Worst IF common-mode error (mV)
     - <= 20 (row)
     - 11.91
     - 14.14
     - 11.92 / 14.84

At tt_027C_1v80 the stretch row on the vdd pin reads 3.05 % against its 3 %. The worst sample at ss_085C_1v62_rclow gains 0.65 dB, and the gain spreads half as much there. The limiter (``lolim``), CMFB (``cmfb``, least phase margin 59.1 deg at ff_n40C_1v98) and start-up (``startup``, iref_pct 99.999 to 100.002 % with both ramps) benches were run at the six corners on the kept bias, and the start-up and CMFB rows are met. The limiter reads a duty of 49.999 to 50.119 %, a gate swing of 0.395 to 0.493 Vpp and its slowest rise, 86.8 ps, at ss_n40C_1v62, within 0.6 ps and 11 mV of Limiter with the wire estimates and the header. The model, the other benches and the power-down devices were not run on this bias.

The model's terms
-----------------

``diomix/model.py`` holds the equations and ``diomix/modelbench.py`` the model bench, the command bench ``model`` of ``signoff/diomix.toml``. At each corner the bench runs its own decks through the header and netlist that signoff hands it, and then runs the chain deck at the same corner for the comparison.

- The limiter in place, with the LO running and the RF port terminated (40 ns, the last 20 LO periods), gives the gate offsets from vblo at 128 phases of one LO period. From them come the gate swing, the crossing level, the slope of the differential gate voltage at the crossings and the duty.
- At each of the 128 phases, diomix_rf is held with its gates at that phase's offsets and run in .ac three times: from the 100 ohm source at 2.41 GHz, and from a differential test current at the IF at 2.41 GHz and at 10 MHz. The first two give each side's Norton current over v(rfp) - v(rfn), the port-referred transconductance g(phase), which carries the rfin divider and the loss at xp. The third gives the IF admittance at each phase.
- gm is twice g at its largest, the on phase. The switching factor is k_sw = |c_-1|/((2/pi) g_on), with c_-1 the fundamental of g over the period, so a hard-switched quad gives 1 and the crossing, the finite slope and the duty are all inside it. R_L and C_IF come from the IF admittance averaged over the phases, because the IF node holds its voltage over an LO period and sees the mean conductance. The model's gain is CG = (2/pi) gm R_L k_sw over the IF pole at 10 MHz.
- .noise runs with the quad at the on phase give each device's noise at the sidebands of the first, third, fifth and seventh LO harmonic. Referred to each side's Norton current by the IF impedance at the same frequency, the source, transconductor, switch and bias noise fold to the IF with the squared Fourier coefficients of g/g_on. The load and CMFB noise is taken from the same on phase at 10 MHz. A .noise run with both gates at the crossing level gives the switches' noise there. Its thermal part sets gamma for the switch term of the resistive-load formula, and its 1/f part is weighted by the mean pair transconductance 2I/(pi A), in which A is the sine-equivalent LO amplitude at the gates (the crossing slope over 2 pi f_LO). The bench fails if the load's res_high_po resistors make no noise, and these runs use the sparse solver, not KLU. NF_DSB is the whole output noise over the source's noise in the two sidebands at f_LO - f_IF and f_LO + f_IF.
- A DC sweep of the core with its bias, the quad on and the IF pins held at their operating point, driven by a floating differential source of 50 ohm a side, gives the quad current against the EMF. A 7th-order fit over +-0.2 V gives a1 and a3, and IIP3 = 10 log(A^2/(8 x 100 ohm)/1 mW) with A^2 = (4/3)|a1/a3|. The intercept is then moved by the ratio of the drive at sp in DC to that at 2.41 GHz.
- A second DC sweep holds the quad at the on phase with the load, the CMFB and the 10 kohm IF loads, and draws a differential current at xp and xn about the tail current. A 7th-order fit over +-0.3 mA gives the IF side's b1 and b3 (V/A and V/A^3). The two stages are cascaded as in-phase IM3 terms, 1/A^2 = 1/A_1^2 + a_1^2/A_2^2, with A_1^2 = (4/3)|a1/a3| in EMF, A_2^2 = (4/3)|b1/b3| in differential current and a_1 = (2/pi) k_sw |a1|, the current at the IF per volt of EMF. The cascade is moved to 2.41 GHz by the same input-network ratio. The design notes give the reasons for the span and for the (2/pi) k_sw (IF-side fit over too wide a span).
- A sink and a switch of the core's sizes, alone at the mixer's operating point and at the crossing, give the tail current, the sinks' gm/Id and the switch's gm at the crossing. The LO feedthrough at one sigma is (4/pi) I sigma(dI/I) |Z_IF(f_LO)| over the 0.6 V peak LO, with sigma(dI/I) from the kit's Vt matching constant of nfet_01v8 (sw_mm_vth0, 3.356 mV um, with the kit's finger-size factors) for the sinks' drawn area. The quad's Vt mismatch acts at f_LO only through a duty error of the gate drive, and that term is included but is at least 50 dB below the sinks' term at every corner (worked out by hand from the bench's duty, slope and tail current). The kit has no mismatch of overlap capacitance, so the capacitive part of the feedthrough is not modelled. Over the 20 iso samples at tt_027C_1v80 the RMS feedthrough is -60.58 dB, against -60.69 dB from the model (long records, isolation samples).

The switch term was derived again, because the reference notes' formula is partly garbled. A pair with transconductances g1 and g2 and a stiff tail gives a differential output current noise of 16kT gamma g1 g2/(g1 + g2), that is 8kT gamma G with G its differential transconductance. Averaged over a period of a sine LO of peak differential amplitude A, G has a mean of 2I/(pi A), with I the pair's tail current. Each pair therefore adds 8kT R_L (2 gamma R_L I/(pi A)) to the differential output, twice the term in "Gilbert-cell double balanced mixer (course notes)", section "Noise in current commutating mixers", where I is not defined. We use the derived form.

``signoff run signoff/diomix.toml`` on the release with the drawn core (core extracted, other blocks schematic), before the IF side entered the intercept and before the bias mirror change. cg_chain is the chain deck's gain in the same bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - cg_model (dB)
     - cg_chain (dB)
     - Error (dB)
     - gm (mS)
     - R_L (ohm)
     - IF pole (MHz)
     - k_sw
     - NF_DSB (dB)
     - IIP3 (dBm)
     - LO feedthrough, one sigma (dB)
   * - tt_027C_1v80
     - 13.28
     - 12.96
     - 0.32
     - 17.63
     - 417
     - 307
     - 0.986
     - 9.80
     - 1.81
     - -60.7
   * - ss_n40C_1v62
     - 13.00
     - 12.75
     - 0.25
     - 15.10
     - 475
     - 274
     - 0.979
     - 10.03
     - -2.13
     - -61.7
   * - ss_085C_1v62
     - 12.66
     - 12.33
     - 0.33
     - 15.00
     - 467
     - 272
     - 0.965
     - 10.48
     - 1.28
     - -62.2
   * - ss_085C_1v62_rclow
     - 10.72
     - 10.32
     - 0.39
     - 17.56
     - 328
     - 378
     - 0.937
     - 11.13
     - 4.17
     - -60.4
   * - ff_n40C_1v98
     - 13.00
     - 12.51
     - 0.49
     - 19.87
     - 355
     - 353
     - 0.994
     - 9.59
     - 1.95
     - -59.0
   * - ff_085C_1v62_rclow
     - 10.32
     - 9.87
     - 0.45
     - 17.82
     - 303
     - 407
     - 0.954
     - 10.67
     - 2.99
     - -60.4

Every row on the model is met at every corner: iip3 >= -8 dBm (worst -2.13 dBm at ss_n40C_1v62), nf_dsb <= 14 dB (worst 11.13 dB at ss_085C_1v62_rclow, which also meets the 12 dB stretch row) and model_gain_error <= 1 dB (worst 0.49 dB at ff_n40C_1v98). The model reads high at every corner, by 0.25 to 0.49 dB. The run took 569 s at -j 5 with another job on three cores, and one model bench takes about 100 s of one thread, 65 s of it the chain deck.

The shares of the output noise at tt_027C_1v80 are 38.6 % transconductor (CG pair and sinks), 34.2 % load (PMOS and Rdiff), 11.2 % source, 7.5 % switch thermal term, 5.6 % switch 1/f, 2.9 % switches at the on phase and under 0.001 % bias and CMFB. At ss_085C_1v62_rclow, the corner of the highest noise figure, the two switch terms grow to 14.3 and 14.8 %, since the tail current is 2.0 mA there and the gate swing 0.40 Vpp, against 1.37 mA and 0.47 Vpp at tt.

Model IIP3 with the IF side
---------------------------

Model bench runs on the bias with the 8/2 um pair, before the limiter resize and the power-down were merged (core extracted, other blocks schematic). The IF-side deck builds the quad from the core's schematic lines, which at DC stand for the drawn devices, holds its gates at vblo +- half the gate swing from the limiter run, and draws the tail current from xp and from xn through two current sources. A floating current source between xp and xn sweeps the difference over +-0.3 mA, and the deck writes v(ifp) - v(ifn) against it. The bias, load and CMFB cells and the 10 kohm IF loads are those of the product and the benches. The bench prints iip3_cg_dbm, iip3_if_dbm, the cascade iip3_dbm and the signs cg_cubic_sign and if_cubic_sign (-1 for a compressive stage).

``signoff sim signoff/diomix.toml model --corner NAME`` on the bias with the 8/2 um pair (core extracted, other blocks schematic), against the two-tone records made on the bias before it:

.. list-table::
   :header-rows: 1

   * - Corner
     - CG alone (dBm)
     - IF side, at the RF port (dBm)
     - Cascade, iip3_dbm (dBm)
     - Two-tone record (dBm)
     - Model above the record (dB)
   * - tt_027C_1v80
     - 1.72
     - 11.92
     - 1.33
     - -1.18
     - 2.51
   * - ss_n40C_1v62
     - -2.06
     - 19.88
     - -2.09
     - -3.98
     - 1.89

The IF side lowers the model by 0.39 dB at tt_027C_1v80 and by 0.03 dB at ss_n40C_1v62, where its intercept is 22 dB above the CG's, and the model still reads 1.9 to 2.5 dB above the transistors there.

The same command at the six corners, two corners at a time:

.. list-table::
   :header-rows: 1

   * - Corner
     - CG alone (dBm)
     - IF side, at the RF port (dBm)
     - Cascade, iip3_dbm (dBm)
     - IF transresistance (ohm)
     - Cubic signs, CG / IF side
   * - tt_027C_1v80
     - 1.72
     - 11.92
     - 1.33
     - 442
     - -1 / -1
   * - ss_n40C_1v62
     - -2.06
     - 19.88
     - -2.09
     - 491
     - -1 / +1
   * - ss_085C_1v62
     - 1.37
     - 3.09
     - -0.87
     - 497
     - -1 / -1
   * - ss_085C_1v62_rclow
     - 4.32
     - -1.90
     - -2.83
     - 343
     - -1 / -1
   * - ff_n40C_1v98
     - 1.80
     - 24.79
     - 1.78
     - 377
     - -1 / -1
   * - ff_085C_1v62_rclow
     - 3.37
     - -4.36
     - -5.03
     - 313
     - -1 / -1

At these corners nf_dsb reads at worst 11.25 dB at ss_085C_1v62_rclow and model_gain_error at worst 0.50 dB at ff_085C_1v62_rclow. At ff_085C_1v62_rclow the IF fit agrees within 0.03 dB over orders 5 to 11 and spans of +-0.2 to +-0.4 mA (development deck). At the 85 C, 1.62 V corners the load PMOS sit 0.27 to 0.36 V above Vdsat, against 0.56 V at tt_027C_1v80, and the on switch is within 33 mV of triode or in it at the frozen phase (``opcheck``, schematic).

``signoff sim benches/records.toml twotone --corner ff_085C_1v62_rclow --at pin_dbm=-35,-30 -j 2`` on the same design (core extracted, outside ``make records``, so the record files are unchanged) reads a lower intercept of -4.41 dBm at -35 dBm and -4.39 dBm at -30 dBm. The model's -5.03 dBm lies 0.63 dB under it, where the CG alone (+3.37 dBm) would read 7.8 dB high, and the run is 0.4 dB under ss_n40C_1v62.

Long records
------------

``make records`` on the release with the drawn core, before the limiter resize, the bias mirror change and the power-down (core extracted, capacitance only, with the CG at 0.165 um and Rdiff at 490 ohm a half, every other block a schematic). Each target makes one ``signoff sim`` call on ``benches/records.toml`` into its own folder under ``build/signoff/records/``, two runs at a time (``RECORD_JOBS``), and ``python3 -m diomix.records`` writes the figures to the record CSV files, whose first line names the command, the configuration, the bench, the corners and whether the core was extracted. The decks keep the chain bench's 100 ohm differential RF source, the LO from 50 ohm a side, 10 kohm and 1 pF on each IF pin, the 5 ps step and 150 ns of settling, and each window holds whole periods of every tone. ``make plots`` draws the datasheet plots from these files at 640 by 400 pixels, each under 20 kB, and the noise plot from ``make noise-record`` (one model bench at tt_027C_1v80).

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Corners
     - Runs
     - Time (s)
   * - ``make record-twotone``
     - twotone
     - tt_027C_1v80, ss_n40C_1v62
     - 6
     - 487
   * - ``make record-gain-if``
     - gain_if
     - tt_027C_1v80
     - 9
     - 536
   * - ``make record-gain-lo``
     - gain_lo
     - tt_027C_1v80
     - 7
     - 322
   * - ``make record-isolation``
     - iso, 20 mismatch samples
     - tt_027C_1v80
     - 20
     - 210
   * - ``make record-s11``
     - s11_wide
     - the six corners of ``signoff/diomix.toml``
     - 6
     - 95

The times are wall-clock from one ``make records`` (1662 s in all), two runs at a time, with other simulations sharing the machine. An earlier pass of each target gave the same CSV files to the last digit. No run failed and no record misses a limit.

Two-tone test
~~~~~~~~~~~~~

Two RF tones at 2.410 and 2.412 GHz with equal levels meet the 2.4 GHz LO. The fundamentals land at 10 and 12 MHz and the third-order products at 8 MHz (2 f1 - f2) and 14 MHz (2 f2 - f1). The window is the last 500 ns of a 650 ns run. The input level is the available power of each tone from the 100 ohm source (``pin_dbm``, set with ``--at``), and the output levels are in dB of 1 V peak across ifp and ifn. For each product the intercept is P_in + (P_fund - P_IM3)/2, taken with the fundamental beside it, and the lower of the two is reported. The extrapolated intercept is the crossing of a 1:1 line and a 3:1 line, each fitted to the three levels for its offset only, which equals the mean of the single-level intercepts. The corners come from the make variable ``TWOTONE_CORNERS``. ss_n40C_1v62 is the model's worst iip3 corner (-2.13 dBm in ``signoff run signoff/diomix.toml``).

A schematic run of the same bench at tt_027C_1v80 from -40 to -20 dBm (``--schematic``) gave an IM3 slope of 3.00 between -40 and -35 dBm, and the single-level intercept stayed within 0.1 dB up to -30 dBm but fell by 0.75 dB at -20 dBm. On the extracted core at -35 dBm the products lie at -96.7 dBV (tt) and -90.5 dBV (ss_n40C_1v62), while IF bins that carry no product (4 and 18 MHz) read -139 to -148 dBV, about 49 dB under the products.

.. list-table::
   :header-rows: 1

   * - Corner
     - P_in (dBm)
     - Fundamental, 10 / 12 MHz (dBV)
     - IM3, 8 / 14 MHz (dBV)
     - IIP3, lower (dBm)
   * - tt_027C_1v80
     - -35
     - -28.80 / -28.81
     - -96.70 / -96.76
     - -1.05
   * - tt_027C_1v80
     - -30
     - -23.83 / -23.83
     - -81.57 / -81.64
     - -1.13
   * - tt_027C_1v80
     - -25
     - -18.90 / -18.90
     - -66.15 / -66.24
     - -1.37
   * - ss_n40C_1v62
     - -35
     - -28.43 / -28.43
     - -90.52 / -90.51
     - -3.96
   * - ss_n40C_1v62
     - -30
     - -23.47 / -23.47
     - -75.53 / -75.51
     - -3.98
   * - ss_n40C_1v62
     - -25
     - -18.58 / -18.59
     - -60.62 / -60.60
     - -4.00

.. list-table::
   :header-rows: 1

   * - Corner
     - Fundamental slope
     - IM3 slope, 8 / 14 MHz
     - Extrapolated IIP3, 8 / 14 MHz (dBm)
     - OIP3 (dBV)
   * - tt_027C_1v80
     - 0.990
     - 3.055 / 3.052
     - -1.18 / -1.15
     - 4.97
   * - ss_n40C_1v62
     - 0.985
     - 2.990 / 2.992
     - -3.97 / -3.98
     - 2.52

The lower intercept is -1.18 dBm at tt_027C_1v80 and -3.98 dBm at ss_n40C_1v62. The hand estimate in the linearity budget of the diomix architecture (section Budgets) was -3.6 to +7 dBm, and ss_n40C_1v62 falls 0.4 dB below its low end. At tt the single-level intercept drifts down by 0.3 dB from -35 to -25 dBm and the IM3 slope is 3.05. The model's iip3_dbm then read 1.81 dBm at tt_027C_1v80 and -2.13 dBm at ss_n40C_1v62 in ``signoff run signoff/diomix.toml``, 3.0 and 1.9 dB above this record.

Conversion gain against IF
~~~~~~~~~~~~~~~~~~~~~~~~~~

The RF tone is stepped so that the IF runs from 1 to 200 MHz with the LO fixed at 2.4 GHz, at -30 dBm and tt_027C_1v80. The window is one IF period or 100 ns, whichever is longer, so the 1, 2 and 5 MHz runs last 1150, 650 and 350 ns and the others 250 ns.

.. list-table::
   :header-rows: 1

   * - IF (MHz)
     - RF (GHz)
     - Gain (dB)
     - Against 10 MHz (dB)
   * - 1
     - 2.401
     - 12.961
     - +0.004
   * - 2
     - 2.402
     - 12.961
     - +0.004
   * - 5
     - 2.405
     - 12.960
     - +0.003
   * - 10
     - 2.410
     - 12.957
     - 0
   * - 20
     - 2.420
     - 12.945
     - -0.012
   * - 50
     - 2.450
     - 12.861
     - -0.096
   * - 100
     - 2.500
     - 12.576
     - -0.381
   * - 150
     - 2.550
     - 12.139
     - -0.818
   * - 200
     - 2.600
     - 11.591
     - -1.366

The 10 MHz figure is the chain bench's 12.96 dB. Below 20 MHz the gain is flat to within 0.02 dB. A single pole at 329 MHz fits both the 150 and the 200 MHz figures, inside the 270 to 400 MHz that the IF bandwidth budget of the same section gives.

Conversion gain against LO amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LO source is stepped from 0.3 to 0.9 V peak differential at lop-lon (half of it a side, 50 ohm a side), with the RF at 2.41 GHz and the IF at 10 MHz, at tt_027C_1v80.

.. list-table::
   :header-rows: 1

   * - LO (V peak differential)
     - 0.3
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 0.9
   * - Gain (dB)
     - 12.973
     - 12.966
     - 12.960
     - 12.957
     - 12.956
     - 12.956
     - 12.957

The gain moves by 0.017 dB over the whole range. Nothing below 0.3 V was run, so this record does not show where the limiter stops restoring the swing.

Input S11 from 0.5 to 3 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/records/s11_wide.sp`` is the s11 bench with its two .ac sweeps widened to 0.5 to 3 GHz in 25 MHz steps, which hold every point of the s11 bench's 50 MHz grid. It prints the worst S11 in 0.8 to 2.5 GHz and over the whole sweep, and writes both curves. ``doc/records/s11.csv`` holds the frozen-phase curve of each corner, and ``doc/records/s11_worst.csv`` the figures below.

The S11 record files have since been made again with every block extracted, so the table below is older than them and holds the figures of the release with the drawn core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frozen phase, 0.8 to 2.5 GHz (dB)
     - Frozen phase, 0.5 to 3 GHz (dB)
     - Crossing, 0.8 to 2.5 GHz (dB)
     - Crossing, 0.5 to 3 GHz (dB)
   * - tt_027C_1v80
     - -11.74
     - -10.51
     - -11.70
     - -10.71
   * - ss_n40C_1v62
     - -10.67
     - -9.72
     - -10.46
     - -9.52
   * - ss_085C_1v62
     - -10.87
     - -9.94
     - -10.76
     - -9.82
   * - ss_085C_1v62_rclow
     - -11.43
     - -9.46
     - -11.46
     - -9.79
   * - ff_n40C_1v98
     - -11.64
     - -9.30
     - -11.81
     - -9.49
   * - ff_085C_1v62_rclow
     - -11.71
     - -9.40
     - -11.90
     - -9.70

In the band the figures are those of the s11 row (worst -10.67 dB at ss_n40C_1v62). Every corner stays below -8 dB over the whole 0.5 to 3 GHz, and below -10 dB in the band only. Outside the band S11 rises toward both ends. The corners with capacitors low are worst at 0.5 GHz (-9.30 dB at ff_n40C_1v98), where the reactance of the rfin series capacitors grows, and the corners with resistors and capacitors high are worst at 3 GHz (-9.72 dB at ss_n40C_1v62).

Isolation samples
~~~~~~~~~~~~~~~~~

The iso bench runs 20 fixed-seed mismatch samples at tt_027C_1v80 (sample k with ``.option seed=k``), the lo_if_isolation row's own setting. ``doc/records/isolation.csv`` holds iso_db for each sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Least (sample 12)
     - 54.12 dB
   * - Median
     - 65.22 dB
   * - Greatest (sample 9)
     - 87.45 dB
   * - Samples under 60 dB
     - 6 (1, 5, 8, 10, 12, 14)
   * - Limit
     - >= 35 dB

Every sample meets the 35 dB limit by 19 dB or more. The least sample is the one that ``signoff run signoff/diomix.toml`` reports for the row (54.12 dB), as both use the same seeds. The RMS of the 20 samples' feedthrough (the LO across the IF over the LO at lop-lon) is -60.58 dB, against the model's -60.69 dB at one sigma at the same corner from the sinks' mismatch alone, and the least sample lies 2.1 sigma out.

Power-down states
-----------------

The state of each block with pd high in the power-down release, before the limiter's header was merged. The inverter at the top of bias makes ``pdb``, and each block takes ``pd`` and ``pdb`` from the ports it already had.

.. list-table::
   :header-rows: 1

   * - Block
     - State with pd high
     - Devices
   * - bias
     - vp pulled to vdd and vn to vss, so every PMOS mirror is off. The start-up node su is held low and the start-up pull-up xmsu1 is off. vbs, vgcg, vblo and vbn are pulled to vss, which discharges xcg and xcl.
     - xpdvp, xpdvn, xpdsu, xpdbs, xpdcg, xpdlo, xpdbn; the gate of xmsu1 moved from vss to pd
   * - cmfb
     - tails off through vbn, vctl pulled to vdd, so the load PMOS are off. The precharge timer is reset.
     - xpdct, xtmn, xtmp
   * - core, load
     - off through vbs, vgcg, vblo and vctl
     - none
   * - lolim
     - not yet switched, so the self-biased inverters draw their crowbar current from vddlo
     - none in this release

The IF pins are not held. With the benches' 10 kohm loads they fall to vss.

Wake-up precharge
-----------------

The precharge of the power-down release, with the figures of the development wake deck (which also writes vctl, vpre and pre) on the extracted core, other blocks schematic. When pd falls, the reference starts in 22 to 36 ns, and vctl must come down from vdd to its operating level (0.23 to 0.57 V over the corners) through the 12.8 pF of xcc, while the DDA's output unit carries about 2.5 uA at most. For a fixed time after pd falls, xprc joins vctl to vpre, the gate and drain of xpru, one load PMOS finger (w = 15 um, l = 0.5 um) as a diode fed by xprs, eight units of the DDA tail device on vbn (about 160 uA at tt), which sets vpre close to the level at which a load side carries the core current and the 90 uA of its 10 kohm load. The timer is a 400 kohm res_high_po (xrt) into a 2 pF MIM (xct), and pre stays high for 0.35 to 0.64 us after pd falls. vctl reaches vpre within 5 mV after 0.15 to 0.33 us. The units of xprs are copies of xmnn (w = 4 um, l = 1 um), and they must follow it if xmnn is resized. The phase margin is unchanged to within 0.01 deg at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - vpre (V)
     - Settled vctl (V)
     - pre high (us)
   * - tt_027C_1v80
     - 0.458
     - 0.449
     - 0.48
   * - ss_n40C_1v62
     - 0.257
     - 0.242
     - 0.58
   * - ss_085C_1v62
     - 0.344
     - 0.332
     - 0.64
   * - ss_085C_1v62_rclow
     - 0.254
     - 0.228
     - 0.38
   * - ff_n40C_1v98
     - 0.569
     - 0.567
     - 0.35
   * - ff_085C_1v62_rclow
     - 0.307
     - 0.292
     - 0.39

vpre is above the settled level at every corner, by 2 to 26 mV, so the DDA finishes by pulling vctl down.

Power-down benches and rows
---------------------------

The power-down benches and rows of the power-down release, before the limiter resize and the bias mirror were merged.

``benches/pdcur.sp`` holds pd at vdd with the LO (600 mV peak differential, 50 ohm a side) and the RF running and the IF pins loaded as in the chain bench. It averages the currents of vdd and vddlo over the last 10 ns (24 LO periods) of a 30 ns transient and prints them apart (pd_vdd_ua, pd_vddlo_ua) and together (pd_ua). The bench lists its figures in ``as_printed``, because a leakage in uA stands more than a thousand times under the 1 uA bar.

``benches/wake.sp`` holds vdd steady with the LO and RF ports terminated in 50 ohm and lowers pd in 2 ns at 1 us. It runs 40 us more and takes the settled values at the end. It prints the time from pd falling until the reference (v(ns) in bias) stays within 2 % of its settled value (wake_ref_us) and until the IF common mode stays within 20 mV of its settled value (wake_cm_us), the later of the two as wake_us, and both settled values. It prints an error line instead of the times in three cases: the last excursion lies in the second half of the run, the settled reference is more than 5 % from its level in the operating point with pd low, or the settled common mode is more than 20 mV from vcm. The transient uses Gear integration (see Trapezoidal ringing read as settling time in the design notes).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - pd_current_typical
     - pdcur.pd_ua
     - <= 1 uA
     - tt_027C_1v80
   * - pd_current
     - pdcur.pd_ua
     - <= 20 uA
     - every corner
   * - wake_time
     - wake.wake_us
     - <= 10 us
     - every corner
   * - wake_time_aim (stretch)
     - wake.wake_us
     - <= 2 us
     - every corner

Power-down figures
------------------

Each bench below was run at the six corners of ``signoff/diomix.toml`` with ``signoff sim signoff/diomix.toml BENCH --corner ALL -j 2`` (ALL the six names), the start-up bench once with ``--at tramp=1e-7`` and once with ``--at tramp=1e-4``. The core is extracted and every other block is a schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ss_085C_1v62
     - ss_085C_1v62_rclow
     - ff_n40C_1v98
     - ff_085C_1v62_rclow
   * - pd_vdd_ua (uA)
     - 0.00105
     - -0.00048
     - 0.00317
     - 0.00390
     - 0.00077
     - 0.154
   * - pd_vddlo_ua (uA)
     - 2350.6
     - 1821.0
     - 2144.8
     - 1988.9
     - 2557.7
     - 2109.8
   * - wake_ref_us (us)
     - 0.026
     - 0.036
     - 0.032
     - 0.026
     - 0.022
     - 0.025
   * - wake_cm_us (us)
     - 0.520
     - 0.766
     - 0.737
     - 0.501
     - 0.365
     - 0.462
   * - Settled v(ns) (V)
     - 0.0899
     - 0.0636
     - 0.0971
     - 0.1152
     - 0.0783
     - 0.1093
   * - Settled IF common mode (V)
     - 0.8987
     - 0.8960
     - 0.8976
     - 0.8959
     - 0.8995
     - 0.8965
   * - cmfb pm_deg (deg)
     - 68.83
     - 72.86
     - 76.60
     - 75.85
     - 59.24
     - 74.68
   * - startup iref_pct, 100 ns and 100 us (%)
     - 99.997, 100.000
     - 99.998, 100.000
     - 100.000, 100.000
     - 100.000, 100.000
     - 100.000, 100.000
     - 100.001, 100.000
   * - startup cm_err_mv, both ramps (mV)
     - 1.29
     - 3.99
     - 2.41
     - 4.10
     - 0.49
     - 3.51
   * - chain cg_db (dB)
     - 12.96
     - 12.75
     - 12.33
     - 10.32
     - 12.51
     - 9.87
   * - chain power_mw (mW)
     - 9.86
     - 6.20
     - 8.16
     - 10.39
     - 11.48
     - 10.11

The phase margins before the power-down work, from the same bench on a copy of that design, were 68.83, 72.85, 76.60, 75.84, 59.24 and 74.69 deg in the same order. The chain gains equal those of the datasheet table to 0.01 dB. At the crossings of ``benches/crossings.toml`` the wake bench gives 0.517 us at ss_n40C_1v62_rclow, 0.621 us at ff_n40C_1v98_rchigh and 0.535 us at ff_085C_1v98 (``signoff sim benches/crossings.toml wake --corner NAME``). At ff_n40C_1v98_rchigh the start-up bench now leaves the IF common mode 0.23 mV from vcm after the 100 ns ramp, where it was 323 mV before. The model bench at tt_027C_1v80 still gives a model gain of 13.28 dB against 12.96 dB from the chain (0.32 dB error), 9.80 dB of noise figure and 1.81 dBm of IIP3, and the core isolation bench without mismatch (``signoff sim signoff/core.toml coreiso --corner tt_027C_1v80 --samples 0``) gives 93.74 dB before and after.

The vdd part of the power-down current is 0.15 uA at most (ff_085C_1v62_rclow). pd_ua, and with it both power-down rows, fails at every corner until the limiter's supply is switched, because the limiter draws 1.8 to 2.6 mA from vddlo with pd high. The wake-up rows are met at every corner, under the 2 us aim as well.

Sign-off of the merged power-down release
-----------------------------------------

One ``.ci/run`` in a clean clone of the release that merged the power-down, the limiter resize and the bias mirror, with an empty HOME, which ran ``signoff run`` on both configurations (core extracted, every other block a schematic). Both ended in SIGNOFF PASS. The run took 2451 s of wall time on 8 cores, while ``make mismatch`` and ``make record-twotone`` ran beside it on the same cores. Its spec group took 1537 s and its faults 669 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ss_085C_1v62
     - ss_085C_1v62_rclow
     - ff_n40C_1v98
     - ff_085C_1v62_rclow
   * - Chain gain (dB)
     - 13.01
     - 13.40
     - 12.51
     - 10.66
     - 12.53
     - 9.95
   * - Chain gain of the release before (dB)
     - 12.96
     - 12.75
     - 12.33
     - 10.32
     - 12.51
     - 9.87
   * - S11, worst from 0.8 to 2.5 GHz (dB)
     - -11.73
     - -11.19
     - -11.03
     - -11.36
     - -11.62
     - -11.71
   * - IF flatness (dB)
     - 0.83
     - 1.08
     - 1.01
     - 0.57
     - 0.58
     - 0.44
   * - CMFB phase margin (deg)
     - 68.7
     - 72.0
     - 76.6
     - 75.5
     - 59.1
     - 75.0
   * - Model IIP3, cascade (dBm)
     - 1.54
     - -1.33
     - -0.22
     - -1.45
     - 1.92
     - -3.21
   * - Model IIP3, CG alone / IF side (dBm)
     - 1.80 / 13.90
     - -1.29 / 18.36
     - 1.60 / 4.42
     - 3.74 / 0.11
     - 1.94 / 25.14
     - 2.91 / -2.00
   * - NF_DSB, estimate (dB)
     - 9.74
     - 9.78
     - 10.33
     - 10.89
     - 9.61
     - 10.69
   * - Model gain error (dB)
     - 0.33
     - 0.24
     - 0.39
     - 0.33
     - 0.49
     - 0.42
   * - Slowest gate edge (ps)
     - 54.9
     - 79.7
     - 76.3
     - 67.5
     - 39.3
     - 54.5
   * - Gate peak (V)
     - 1.65
     - 1.58
     - 1.70
     - 1.69
     - 1.55
     - 1.63
   * - Supply current with pd high (uA)
     - 0.039
     - 0.0004
     - 0.115
     - 0.123
     - 0.013
     - 4.40
   * - Wake-up time (us)
     - 0.48
     - 0.63
     - 0.69
     - 0.44
     - 0.38
     - 0.43

The limiter draws 2.30 mA at tt_027C_1v80 and its duty cycle is 50.00 to 50.01 % at every corner. The supply power at tt_027C_1v80 is 10.00 mW. Start-up reads 99.999 to 100.001 % at both ramps. The worst isolation of the 20 samples is 54.07 dB (iso) and 52.35 dB on the core alone (coreiso), against 54.12 and 52.95 dB before. The samples are drawn afresh when devices are added to a cell, so the sample that is worst has changed. The worst CMFB phase margin is 0.1 deg under the 59.2 deg of the release before, at ff_n40C_1v98. The chain gain is at or above the release before at every corner.

Planted faults in the same run:

- rdiff_half, now judged on conversion_gain at every corner: 7.80, 8.03, 7.51, 5.77, 7.31 and 5.48 dB in the corner order of the table. It is caught at five corners. At ss_n40C_1v62 the slip reads 8.03 dB and would pass there alone, because the gain at that corner rose by 0.65 dB with the new bias and limiter.
- cmfb_polarity: -2.94 dB at tt_027C_1v80 on conversion_gain_typical (-26.19 dB before).
- precharge_pdb: wake-up times of 8.12, 13.80, 9.50, 6.25, 6.93 and 5.61 us, caught at ss_n40C_1v62 by wake_time.

Mismatch record of the merged design
------------------------------------

The mismatch record of the merged power-down release, core extracted and other blocks schematic.

``make mismatch`` ran the chain at tt_027C_1v80 with 20 samples (extracted core). The gain spans 12.81 to 13.14 dB (sigma 0.10 dB), the IF common-mode error is 9.5 mV at worst, the least xp - sp is 0.297 V, and the vdd pin current spreads by 3.03 % (sigma over mean), so the core current aim of 3 % is missed by about 0.2 points at tt, as in Mismatch record of the kept design. The chain at ss_085C_1v62_rclow ran with 20 samples by the same command that the target uses (``signoff sim benches/mismatch.toml chain --corner ss_085C_1v62_rclow --samples 20``, with more jobs after CI had finished). The gain spans 10.49 to 10.81 dB (sigma 0.074 dB), so the worst sample is 1.49 dB above the 9 dB aim (8.62 dB in the release before). The IF common-mode error is 11.7 mV at worst, the least xp - sp is 0.269 V, and the vdd pin current spreads by 2.57 %, which meets the 3 % aim there.

The limiter part of ``make mismatch`` at tt_027C_1v80 was stopped after 12 of its 20 samples to free the cores. The 20-sample duty record of the resized limiter (49.89 to 50.30 %, sigma 0.11 %) comes from ``signoff sim benches/mismatch.toml lolim --corner tt_027C_1v80 --samples 20`` on the limiter with the bias of the release before. The limiter at ss_085C_1v62_rclow was not sampled.

Two-tone test of the merged design
----------------------------------

``make record-twotone`` on the merged power-down release (core extracted, other blocks schematic, tones of -35, -30 and -25 dBm) gives -1.18 dBm at tt_027C_1v80 and -2.91 dBm at ss_n40C_1v62, against -1.18 and -3.98 dBm before. The cascaded model of the same release reads 1.54 and -1.33 dBm, 2.72 and 1.58 dB optimistic, and the IF side, 12 to 20 dB above the CG there, moves the cascade by 0.04 to 0.26 dB. The model's worst corner is ff_085C_1v62_rclow at -3.21 dBm, 4.8 dB inside the -8 dBm limit.

Drawn periphery's areas and the figures that moved
--------------------------------------------------

signoff's lvs and pex figures in the clean-clone run of ``.ci/run`` on the release with every block drawn: bias 10908.5 um2 and 1510.2 fF, lolim 5193.7 um2 and 659.1 fF, cmfb 15104.2 um2 and 924.8 fF, load 559.6 um2 and 130.9 fF, rfin 14127.6 um2 and 1203.3 fF, with the core at 1058.3 um2 and 179.8 fF, 46951.9 um2 in all. The MIMs' own plate overlap is 174.6, 224.2, 652.7 and 1003.8 fF of the bias, lolim, cmfb and rfin figures. Figures that moved, extracted against schematic:

- Whole circuit, every block extracted (``signoff run signoff/diomix.toml``) against the core alone extracted in the release before: chain gain 13.01 / 13.41 / 12.52 / 10.74 / 12.52 / 10.10 dB against 13.01 / 13.40 / 12.51 / 10.66 / 12.53 / 9.95 dB at tt_027C_1v80 / ss_n40C_1v62 / ss_085C_1v62 / ss_085C_1v62_rclow / ff_n40C_1v98 / ff_085C_1v62_rclow; worst S11 -12.47 against -11.03 dB; worst IF flatness 1.06 against 1.08 dB; worst CMFB margin 61.0 against 59.1 deg; supply power 10.08 against 10.00 mW; worst wake-up 0.75 against 0.69 us; worst pd current 4.28 against 4.40 uA; slowest limiter edge 78.70 against 76.3 ps at ss_085C_1v62 and 83.40 against 79.7 ps at ss_n40C_1v62; limiter current 2.34 against 2.30 mA; model IIP3 1.48 against 1.54 dBm at tt and -3.12 against -3.21 dBm at worst; NF_DSB 10.72 against 10.89 dB at worst; gate swing 0.400 to 0.503 against 0.389 to 0.489 Vpp.
- bias (``signoff run signoff/bias.toml`` against ``signoff sim ... biasop --schematic``): the operating-point figures agree within 0.1 uA, 0.3 mV and 0.3 mV of CG margin at every corner, for example 396.84 against 396.91 uA at ss_085C_1v62_rclow.
- lolim (``signoff run signoff/lolim.toml`` against ``--schematic`` with no wire estimates): slowest edge 78.20 against 72.67 ps at ss_085C_1v62 and 82.92 against 78.06 ps at ss_n40C_1v62, current 2.333 against 2.123 mA at tt, gate swing about 5 % larger. The drawn signal nets carry about 44 fF a side, plate terms apart, against the 30 fF of the removed estimates.
- cmfb (``signoff run signoff/cmfb.toml`` against ``--schematic``): phase margin within 0.2 deg at every corner (59.47 against 59.27 deg at ff_n40C_1v98); worst common-mode error over 20 samples 13.49 against 10.72 mV, where the extraction draws a mismatch for each finger. The timer resistor in eight 55 um segments extracts at 445.5 kohm against 438.7 kohm at tt.
- load (``signoff run signoff/load.toml`` against ``--schematic``): IF flatness within 0.004 dB at every corner (1.048 against 1.050 dB at ss_n40C_1v62).
- rfin (``signoff run signoff/rfin.toml`` against ``--schematic`` with no bottom-plate estimate): S11 -12.53 against -12.67 dB at ff_n40C_1v98 and -12.94 against -13.75 dB at ss_085C_1v62.

The block-alone comparisons are the runs on each block's own configuration before the merge. The whole-circuit figures are the clean-clone run.
