Design notes
============

We keep here each design failure met while building the circuit, with its cause and the fix, then the changes to the planned interface and the operating-point record. Every figure is from the schematic (junction areas and estimated wire loads, no extraction) and names the run that made it.

Bias reference stuck near zero current at ss_n40C_1v62
-------------------------------------------------------

The first cut of the constant-gm reference settled at 2 uA instead of 13 uA at ss_n40C_1v62 (operating point of the core and bias alone, a development deck in ``build/dev``). Two faults added up:

- The PMOS mirror devices were 4/1 um. At ss and -40 C a pfet_01v8 of that size needs 1.45 V of gate drive for 20 uA, which leaves the K = 4 device in triode at a 1.62 V supply.
- The start-up device sat between vp and vn. Once on, it joined the PMOS diode and the NMOS diode into one stack across the supply, which is a stable state with both in weak inversion.

The PMOS devices are now 20/0.5 um (1.19 V at the same corner), and the start-up device pulls vp to vss, so it can only turn the PMOS side on. The reference now starts at all five corners in the operating point, and the start-up bench starts it from both supply ramps (iref_pct 99.9997 to 100.002 %, ``signoff sim signoff/diomix.toml startup`` at each corner).

Start-up bench gave no figure
-----------------------------

The first start-up deck took its reference level from the operating point and divided by it after the transient. The vector stayed in the operating-point plot, so the ratio was undefined and the row had no value at any corner. The level is now carried across in a control variable.

Limiter third stage and the kit's model bins
--------------------------------------------

The first cut gave the limiter's third stage five fingers (7.5 um NMOS) because runs with four fingers (6 um) stopped at ss_085C_1v62 with "u0 at current temperature is not positive" in ``nshort_model.16``. That cause does not hold. The stopped runs came from development decks run with plain ngspice, without the kit's init (``set ngbehavior=hsa``). Plain ngspice bins sky130 MOS by total width, so a 6 um device lands in the 5 to 7 um bin, whose mobility is negative at ss and 85 C. With the kit's init the bin follows the finger width (1.5 um), and the four-finger stage runs at every corner.

We reran the four-finger stage (6 um NMOS, 16 um PMOS) with ``signoff sim signoff/diomix.toml lolim --corner NAME`` at the five corners. It gives 77.5 ps rising and 72.0 ps falling edges at ss_085C_1v62 with a 49.99 % duty cycle, against 76.5 and 70.9 ps with five fingers, and draws 2.35 mA at tt instead of 2.45 mA. The third stage is now back to four fingers, which leaves 6 % of the 2.5 mA limiter budget instead of 2 %. Every development deck now runs through ``signoff sim``, which writes the kit's init into the run folder.

LO limiter gave no gate swing at ss_n40C_1v62
---------------------------------------------

After the last two limiter stages were enlarged for faster edges, the gate swing at ss_n40C_1v62 fell to zero (``build/dev`` probe of every limiter node, schematic). Two causes:

- The first stage (1/2 um) drove a second stage five times its size. At ss and -40 C its trip point leaves about 0.1 V of overdrive, and its gain at 2.4 GHz fell below one into that load (0.6 Vpp in, 0.44 Vpp out).
- The weak cross-coupled pair sat on the second-stage outputs, which were still small-signal. It held its state against the second stage, and cp stayed between 1.10 and 1.55 V.

The first two stages are now equal (3/8 um), the later stages taper by 2.5 and 1.7, every inverter is built of 1.5 um NMOS and 4 um PMOS fingers so that the trip points track, and the cross-coupled pair sits on the third-stage outputs, which swing rail to rail.

LO edges too slow at ss_085C_1v62
---------------------------------

The first taper gave 95 ps rising edges at the quad gates at ss_085C_1v62 (limit 80 ps). The retapered chain above brought this to 81 ps, with the rise slower than the fall, so the output stage PMOS was made 3.4 times the NMOS instead of 2.7. Results of ``signoff sim signoff/diomix.toml lolim`` at each corner, schematic, with the four-finger third stage of the note above:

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

The 80 ps edge applies at ss_085C_1v62 and the 2.5 mA at tt. The limiter has 6 % of current margin at tt. The rising edge is 87 ps at ss_n40C_1v62, which no limit covers, and the chain still converts there (11.0 dB with the earlier five-finger stage). The gate swing follows the supply through the fixed capacitive divider, so it spans 0.41 to 0.51 Vpp over the corners.

Conversion gain 4.8 dB at ss_085C_1v62_rclow
--------------------------------------------

With 20 um switches the chain gave 10.6 dB at tt but 4.8 dB at ss_085C_1v62_rclow (``signoff sim signoff/diomix.toml chain``). The operating point at the crossing (``make opcheck``) showed the CG device 9 mV from triode there. At the highest current the switches needed 1.2 V of Vgs at half current, so vblo sat at 1.505 V, within 0.12 V of the supply, and the replica mirror could not lift it further. The CG drain conductance rose to 2.5 mS against 1.5 mS of switch transconductance, and the current split lost about 2 dB besides the 3 dB of the low resistors.

The quad devices are now 40 um (eight fingers). At the same vblo the crossing leaves the CG 83 mV above Vdsat at ss_085C_1v62_rclow, and the gain there is 9.5 dB. The larger gate load is balanced by a smaller shunt capacitor in the limiter (10 by 10 um instead of 11 by 11 um), so the limiter edges and current did not change. The margin at this corner is still 17 mV short of the 100 mV that the stack budget aims at, because vblo cannot rise further at a 1.62 V supply.

Core isolation bench
--------------------

``benches/coreiso.sp`` runs the core alone for core_lo_if_isolation. The sinks and the CG gate are fed from copies of the bias cell's replicas at the tt current of 40 uA, the LO is a 0.45 Vpp pulse a gate about 1.4 V with 60 ps edges behind 50 ohm, and the product's rfin, load and CMFB cells surround the core. We kept the real load and CMFB cells because they set the IF impedance at 2.4 GHz, and only the loop holds the IF common mode at 0.9 V over every corner and sample.

At tt the bench was also run with an operating point that prints the sinks' drain currents (``--schematic``, same seeds). The sink current differs by 0.8 to 21 uA between the sides over the 20 samples. In the 17 samples with more than 4 uA of difference, the LO across the IF is 67 to 71 ohm times that difference. This is (4/pi) |Z_IF| with |Z_IF| near 54 ohm, so the sinks set the figure as planned, and the worst sample (51.4 dB) is the one with the largest difference. A run without mismatch (``--samples 0``) gives no figure, because ifp and ifn are then equal to the printed digits and the post refuses a zero leak.

Interface changes
-----------------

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

Operating point at the crossing and at a frozen phase
-----------------------------------------------------

``make opcheck`` runs ``benches/opcheck.sp`` with ``signoff sim --schematic`` at ss_n40C_1v62 and ss_085C_1v62_rclow. The quad gates are held at vblo +- 0.225 V for the frozen phase and both at vblo for the crossing. The table gives Vds - Vdsat in volts on the p side (the n side is its mirror with no RF signal).

.. list-table::
   :header-rows: 1

   * - Device
     - ss_n40C_1v62 frozen
     - ss_n40C_1v62 crossing
     - ss_085C_1v62_rclow frozen
     - ss_085C_1v62_rclow crossing
   * - CG sink (xcore.xmsp, then in bias)
     - 0.062
     - 0.055
     - 0.076
     - 0.069
   * - CG device (xcore.xm1)
     - 0.268
     - 0.124
     - 0.179
     - 0.083
   * - Switch, on (xcore.xm3)
     - 0.263
     - 0.439
     - 0.034
     - 0.188
   * - Load PMOS (xload.xmp)
     - 0.474
     - 0.475
     - 0.276
     - 0.277

Other levels: vblo is 1.278 V at ss_n40C_1v62 and 1.505 V at ss_085C_1v62_rclow, sp at the crossing is 0.165 V and 0.299 V, and xp - sp at the crossing is 0.212 V and 0.247 V. The CG current is 0.86 mA and 2.00 mA per side. Every device is in saturation at both states. The sinks meet the 50 mV that the bias plan asks for. The on switch is close to triode at the frozen phase at ss_085C_1v62_rclow, which the plan allows because it only lifts xp toward the IF level.
