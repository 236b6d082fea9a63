diomix datasheet
================

diomix is a double-balanced downconversion mixer for a 2.4 GHz low-IF receiver on SKY130 (sky130A, 1.8 V devices only). It converts a 2.41 GHz RF tone with a 2.4 GHz LO to a 10 MHz IF with at least 8 dB of conversion gain over every corner, from a 1.62 to 1.98 V supply and over -40 to 85 C.

Design
------

The RF input is a differential common-gate pair with no coil. Each CG device runs at about 1.4 mA at tt, and its 1/(gm + gmb) is the 50 ohm input of its side, so the 100 ohm differential source is matched from 0.8 to 2.5 GHz. A constant-gm bias keeps gm tied to the bias resistor, so the match and the gain, a ratio of two res_high_po values, hold over process and temperature. Current sinks below the CG pair set the DC current, and 12 pF series MIM capacitors couple the pins to the CG sources. The CG drains feed a Gilbert quad, which commutates the RF current at the LO rate. A PMOS active load with a differential res_high_po resistor (Rdiff, 490 ohm a half) turns the commutated current into the IF voltage. Rdiff carries no DC and alone sets the differential gain. A differential-difference amplifier senses the IF common mode without loading the IF pins and drives the PMOS gates to hold it at the ``vcm`` pin.

The LO limiter squares the 2.4 GHz sine in a chain of self-biased inverters with a weak cross-coupled pair between the sides. Its inputs and outputs are AC-coupled. The quad gates swing 0.39 to 0.49 Vpp around ``vblo`` over the corners. A shared PMOS header on ``vddlo`` turns the limiter off in power-down. The bias block sets vblo with a replica switch at the crossing current density over a resistor, so that it tracks the threshold and body effect of the quad. The small swing about this level keeps the CG in saturation at the LO crossing, where both switches of a pair carry half the current and their common source falls to its lowest level. The limiter has its own supply pin (``vddlo``) so that its switching current stays off the RF supply.

The transconductor (sinks and CG pair) and the quad form the drawn core. It is laid out in common-centroid form and simulated as Magic's extraction (capacitance only) in every chain, S11 and isolation run. The bias, load, CMFB, limiter and input coupling blocks are transistor schematics with junction areas and estimated wire loads.

.. figure:: core_layout.png
   :width: 60%

   The drawn core (31.0 by 34.1 um, 1058.3 um2 with its guard ring). Rendered by ``layout/render.py`` from the GDS that ``layout/core.py`` draws.

Pins
----

The pins are those of the ``diomix`` subcircuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Level
   * - rfp, rfn
     - Input
     - RF input, differential, AC-coupled inside
     - No DC path. 50 ohm per side, 100 ohm differential.
   * - lop, lon
     - Input
     - LO input, differential, AC-coupled inside
     - No DC path. 2.4 GHz sine, 0.6 V peak differential.
   * - ifp, ifn
     - Output
     - IF output, differential
     - Common mode at vcm. Drives 10 kohm and 1 pF per side.
   * - vcm
     - Input
     - IF common-mode reference
     - 0.9 V. High impedance (DDA gates).
   * - pd
     - Input
     - Power-down, high active
     - CMOS level, 0 or vdd. Static input with no pull device, so it must be driven.
   * - vdd
     - Supply
     - Bias, core, load and CMFB
     - 1.62 to 1.98 V
   * - vddlo
     - Supply
     - LO limiter
     - Same level as vdd
   * - vss
     - Ground
     - Ground and substrate
     - 0 V

Power-down
----------

A high level on ``pd`` turns every block off, so that a duty-cycled receiver can idle the mixer between packets. pd is a static CMOS input with no pull device of its own. An inverter in the bias block makes its complement, and each block takes what it needs of the two.

.. list-table::
   :header-rows: 1

   * - Block
     - State with pd high
   * - bias
     - Reference off (vp at vdd, vn at vss), start-up held off and re-armed when pd falls, vbs, vgcg, vblo and vbn at vss with their decoupling discharged
   * - core, load
     - Off through their gate levels, with no device of their own added
   * - cmfb
     - Tails off through vbn, vctl pulled to vdd so that the load PMOS are off, precharge timer reset
   * - lolim
     - A shared PMOS header on vddlo (driven by pd) cuts the inverters' supply, so the self-biased stages draw no crowbar current, with or without an LO

The LO and RF may keep running in power-down. The IF pins are not held, and with a resistive load to ground they fall to vss. pd must be low whenever the mixer is in use, and every testbench of the results table drives it low.

When pd falls the reference starts within tens of nanoseconds. The IF common mode then needs vctl to come down from vdd to its operating level. A timer in the CMFB block joins vctl to a replica level for 0.35 to 0.64 us after pd falls, so that the DDA only has to correct a few millivolts, and the same timer runs after a supply ramp. The replica is one diode-connected finger of the load PMOS carrying a copy of the bias current.

Power-down figures of one ``signoff run signoff/diomix.toml`` (core extracted, other blocks schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_027C_1v80
     - Worst corner
   * - Supply current with pd high, vdd and vddlo together, LO and RF running (pdcur)
     - <= 1 uA at tt, <= 20 uA at every corner
     - 0.039 uA
     - 4.40 uA at ff_085C_1v62_rclow, almost all of it the limiter header's leakage
   * - Wake-up time, pd falling to the reference within 2 % and the IF common mode within 20 mV of their settled values (wake)
     - <= 10 us at every corner (2 us aimed)
     - 0.48 us
     - 0.69 us at ss_085C_1v62

The wake-up is set by the IF common mode. The reference itself settles within about 0.5 us.

Operating conditions
--------------------

The supply and temperature ranges are tested limits, covered by the corners below. The signal levels, source and load impedances and the vcm level are the conditions of the testbenches, not tested limits. The results table holds for these conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Kind
   * - Supply, vdd and vddlo
     - 1.62 to 1.98 V (1.80 V typical)
     - Tested limit
   * - Temperature
     - -40 to 85 C (27 C typical)
     - Tested limit
   * - RF source
     - 100 ohm differential, -30 dBm available, 2.41 GHz (with a second tone at 2.55 GHz for the IF bandwidth)
     - Testbench condition
   * - LO source
     - 2.4 GHz sine, 0.6 V peak differential, 50 ohm per side
     - Testbench condition
   * - IF load
     - 10 kohm in parallel with 1 pF per side, to ground
     - Testbench condition
   * - vcm
     - 0.9 V
     - Testbench condition

Every row is judged at the corners below, or at tt_027C_1v80 alone where the specification holds it there. ff_085C_1v62_rclow is a crossing of the specification's ranges that the locked corners leave out. It is held as a corner because the gain is lowest there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Supply (V)
     - Resistors and capacitors
   * - tt_027C_1v80
     - tt
     - 27
     - 1.80
     - typical
   * - ss_n40C_1v62
     - ss
     - -40
     - 1.62
     - high
   * - ss_085C_1v62
     - ss
     - 85
     - 1.62
     - high
   * - ss_085C_1v62_rclow
     - ss
     - 85
     - 1.62
     - low
   * - ff_n40C_1v98
     - ff
     - -40
     - 1.98
     - low
   * - ff_085C_1v62_rclow
     - ff
     - 85
     - 1.62
     - low

Results
-------

Every row of the specification is listed below with its worst figure over the corners and its figure at tt_027C_1v80. A stretch row is printed and gates nothing. Figures from the whole circuit are simulated with the core extracted and every other block as a schematic, although signoff labels them "schematic" in its own tables. The isolation rows take the worst of 20 fixed-seed mismatch samples. The model rows (IIP3, noise figure and the model's gain error) come from the Python model, whose parameters are taken from block simulations at the same corner on the extracted core (see Model below).

.. include:: datasheet_table.rst

Other figures of the same diomix run, chain testbench at tt_027C_1v80: the LO limiter draws 2.30 mA of the 10.00 mW, and the IF common mode sits 1.4 mV from vcm. The rows marked as project rows are the project's own, beyond the specification: the limiter's budgets, the power-down current and the wake-up time.

Model
-----

The Python model (``diomix/model.py``) turns block simulations at each corner into the datasheet's conversion gain, noise figure, IIP3 and LO feedthrough. Its command bench, ``model`` (``diomix/modelbench.py``), runs the blocks with the extracted core and then the chain at the same corner.

- Conversion gain: CG = (2/pi) gm R_L k_sw over the IF pole. gm is port-referred (each side's current into the quad over v(rfp) - v(rfn) at 2.41 GHz with the quad at its on phase), so the input divider and the loss at the CG drains are inside it. k_sw is the fundamental of the transconductance at 128 frozen phases of the limiter's own gate waveform over that of a hard switch, and R_L and C_IF come from the IF admittance averaged over the same phases. The model reads 0.25 to 0.49 dB above the chain's gain on the extracted core (model_gain_error, ``signoff run signoff/diomix.toml``).
- Noise: the resistive-load formula. The source, transconductor and bias noise fold from the sidebands of the first four odd LO harmonics, the load and CMFB noise adds at the IF, and the switches add the term 8kT R_L (2 gamma R_L I/(pi A)) a pair, with gamma from a .noise run at the LO crossing, plus their 1/f noise weighted by the mean pair transconductance 2I/(pi A). NF_DSB refers the whole output noise to the source's noise in its two sidebands.
- IIP3: the cubic of a 7th-order fit to the transconductor's DC sweep (quad current against the EMF of a floating 100 ohm differential source), referred to the source's available power and moved to 2.41 GHz by the input divider, cascaded with the IF side. The IF side is a DC sweep of the quad and load at the on phase driven with +-0.3 mA of differential current, and the two intercepts add as in-phase IM3 terms, 1/A_IP3^2 = 1/A_1^2 + a_1^2/A_2^2, with a_1 = (2/pi) k_sw gm the gain from the RF port into the IF side.
- LO feedthrough: the sinks' current mismatch commutated into the IF impedance at f_LO, from the kit's Vt matching constant for the sinks' drawn area, plus the quad's offsets acting through the LO duty error. It is printed at one sigma, -60.7 dB at tt_027C_1v80 (model, ``signoff run signoff/diomix.toml``), and no row judges it. The 20 iso samples of the long records (``make record-isolation``, extracted core) have an RMS feedthrough of -60.58 dB.

The noise figure is an estimate. ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the noise of the switching mixer cannot be simulated directly. The estimate is built from .noise runs at frozen LO phases, in which the quad is held in one DC state, and it is referred to the source's two sidebands (DSB). Every noise figure given for diomix is such an estimate.

The model's IIP3 is still optimistic where the CG sets it. The two-tone transistor runs of the long records (``make record-twotone``, extracted core) give -1.18 dBm at tt_027C_1v80 and -2.91 dBm at ss_n40C_1v62, where the cascaded model gives 1.54 and -1.33 dBm (``signoff run signoff/diomix.toml``), 2.72 and 1.58 dB high. The IF side moves the cascade there by 0.26 dB at most. The rest of the third-order products come from the switching at RF, which a DC polynomial cannot hold. At the hot corners with a 1.62 V supply the IF side sets the intercept, and the model's worst corner is ff_085C_1v62_rclow at -3.21 dBm, where a two-tone run on an earlier bias gave -4.41 dBm. Use the two-tone figure for system planning. Both meet the -8 dBm limit.

Plots
-----

.. figure:: plot_gain_if.png

   Conversion gain against the IF frequency. Made by ``doc/plots.py``.

.. figure:: plot_gain_lo.png

   Conversion gain against the LO amplitude. Made by ``doc/plots.py``.

.. figure:: plot_s11.png

   Input S11 against frequency at the corners, quad at a frozen LO phase. Made by ``doc/plots.py``.

.. figure:: plot_noise.png

   Noise contributions from .noise at frozen LO phases. Made by ``doc/plots.py``.

.. figure:: plot_twotone.png

   Two-tone test with its third-order extrapolation. Made by ``doc/plots.py``.

.. figure:: plot_isolation.png

   LO-to-IF isolation of the mismatch samples. Made by ``doc/plots.py``.

Limits and what is not covered
------------------------------

The mismatch figures below come from the mismatch record and the crossing figures from the crossing runs, both in the design notes. Neither is part of the sign-off run.

- The gain spreads over mismatch most at ss_085C_1v62_rclow. Over 20 fixed-seed samples on the extracted core (``make mismatch``) its standard deviation is 0.074 dB and the worst sample reads 10.49 dB (0.10 dB and 12.81 dB at tt_027C_1v80). The bias mirror moves the core current by about 2.7 % at one sigma there and about 3.2 % at tt_027C_1v80. No row judges gain over mismatch.
- At the LO crossing at ss_085C_1v62_rclow the CG is 94 mV above Vdsat (``make opcheck``, schematic), short of the 100 mV that the stack budget aims at, because vblo is within 0.13 V of the 1.62 V supply there.
- The slowest LO edge at the quad gates is 79.7 ps at ss_n40C_1v62 and 76.3 ps at ss_085C_1v62, where the 80 ps budget applies.
- The quad gate swing follows the supply through a fixed capacitive divider. It spans 0.389 to 0.489 Vpp over the six corners (the model's gate runs in ``signoff run signoff/diomix.toml``), so it is under the 0.4 Vpp budget at ss_085C_1v62_rclow and ff_085C_1v62_rclow. No row covers it, and the gain is met at both. The crossings were not rerun with the resized limiter.
- After a 100 ns supply ramp the precharge timer runs as after a wake-up, so the IF common mode is within 0.23 mV of vcm 5 us after the ramp at ff_n40C_1v98 with res and cap high (323 mV before the precharge).
- Input S11 is taken from an .ac run with the quad held at a frozen LO phase (and again at the LO crossing), not with the LO running.
- The noise figure is an estimate from .noise at frozen LO phases, and the model's IIP3 reads 1.6 to 2.7 dB above the two-tone transistor runs at tt_027C_1v80 and ss_n40C_1v62.
- Only the core is drawn. The other blocks are schematics with estimated wire loads, and the core's extraction holds capacitance only, with no wire resistance or inductance.
- The LO-to-IF isolation rows are held at tt_027C_1v80 only, over 20 samples, and the supply power at tt_027C_1v80 only.
- The IP holds no logic and has no gain step. The power-down path is static CMOS with an RC timer.
