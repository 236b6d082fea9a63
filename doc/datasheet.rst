diomix datasheet
================

diomix is a double-balanced downconversion mixer for a 2.4 GHz low-IF receiver on SKY130 (sky130A, 1.8 V devices only). It converts a 2.41 GHz RF tone with a 2.4 GHz LO to a 10 MHz IF with at least 8 dB of conversion gain over every corner, from a 1.62 to 1.98 V supply and over -40 to 85 C.

Design
------

The RF input is a differential common-gate pair with no coil. Each CG device runs at about 1.4 mA at tt, and its 1/(gm + gmb) is the 50 ohm input of its side, so the 100 ohm differential source is matched from 0.8 to 2.5 GHz. A constant-gm bias keeps gm tied to the bias resistor, so the match and the gain, a ratio of two res_high_po values, hold over process and temperature. Current sinks below the CG pair set the DC current, and 12 pF series MIM capacitors couple the pins to the CG sources. The CG drains feed a Gilbert quad, which commutates the RF current at the LO rate. A PMOS active load with a differential res_high_po resistor (Rdiff, 490 ohm a half) turns the commutated current into the IF voltage. Rdiff carries no DC and alone sets the differential gain. A differential-difference amplifier senses the IF common mode without loading the IF pins and drives the PMOS gates to hold it at the ``vcm`` pin.

The LO limiter squares the 2.4 GHz sine in a chain of self-biased inverters with a weak cross-coupled pair between the sides. Its inputs and outputs are AC-coupled. The quad gates swing 0.40 to 0.50 Vpp around ``vblo`` over the corners. A shared PMOS header on ``vddlo`` turns the limiter off in power-down. The bias block sets vblo with a replica switch at the crossing current density over a resistor, so that it tracks the threshold and body effect of the quad. The small swing about this level keeps the CG in saturation at the LO crossing, where both switches of a pair carry half the current and their common source falls to its lowest level. The limiter has its own supply pin (``vddlo``) so that its switching current stays off the RF supply.

Layout
------

Every block is drawn by its own klayout.db script in ``layout/``, with zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match against its schematic. Each is signed off alone in ``signoff/NAME.toml``, with its locked row and the project's rows that its drawing can move, and every row of the whole circuit runs with the six blocks extracted (capacitance only). The blocks are not yet placed together. The level above joins them in ``cells/diomix.spice`` with estimated wire loads between blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Matching as drawn
   * - core
     - 1058.3
     - 179.8
     - Sinks and CG pair interdigitated ABBA with end dummies, quad as a 2x2 common centroid with dummies, guard ring
   * - bias
     - 10908.5
     - 1510.2
     - Reference pair as a common centroid of five units with dummies, PMOS mirror outputs interdigitated with their reference in eight rows, each res_high_po straight with end dummies, decoupling MIMs beside their outputs
   * - lolim
     - 5193.7
     - 659.1
     - Two sides mirrored about the header's axis, input and output MIMs mirrored, shared header and decoupling on the axis
   * - cmfb
     - 15104.2
     - 924.8
     - Each input pair interdigitated ABBA with its reference device over matched tails, compensation as four 40 by 40 um MIM units beside vctl
   * - load
     - 559.6
     - 130.9
     - PMOS sources interdigitated ABBA with end dummies, the two halves of Rdiff side by side with dummies and their common node on the axis, on one n-well at vdd
   * - rfin
     - 14127.6
     - 1203.3
     - The two 12 pF MIMs mirrored, bottom plate on the pin side, top plates strapped to sp and sn
   * - Sum
     - 46951.9
     -
     -

Areas and wiring capacitance are signoff's figures (lvs and pex) from the clean-clone run of ``.ci/run``. Magic extracts, beside each MIM device, the met4-to-met3 overlap of its own plates (about 0.085 fF/um2, 4 % of the MIM), which counts in the wiring figure: 174.6 fF in bias, 224.2 fF in lolim, 652.7 fF in cmfb and 1003.8 fF in rfin. The rfin figure also holds its two bottom plates to the substrate on the pin side (88 fF each), and sp and sn carry 11.7 fF each. Every extracted run simulates that overlap too, so each MIM reads about 4 % high.

Magic's netlist gives every finger as a device of its own. The whole circuit's configuration simulates each periphery block with its parallel fingers merged back into multi-finger devices and every wiring capacitance kept (``make extracted``), which signoff matches against the schematic. Merged and per-finger netlists give the same chain gain to 0.0001 dB at tt_027C_1v80, in a third of the run time (design notes, run time of per-finger extractions). Each block's own configuration signs off Magic's netlist as it is.

.. figure:: layout_core.png
   :width: 50%

   The drawn core. Each picture of this section is rendered by ``layout/render.py`` from the GDS that ``layout/NAME.py`` draws.

.. figure:: layout_bias.png
   :width: 50%

   The bias block.

.. figure:: layout_lolim.png
   :width: 50%

   The LO limiter.

.. figure:: layout_cmfb.png
   :width: 50%

   The CMFB amplifier with its compensation array and precharge timer.

.. figure:: layout_load.png
   :width: 30%

   The load.

.. figure:: layout_rfin.png
   :width: 50%

   The input coupling.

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

Power-down figures of one ``signoff run signoff/diomix.toml`` (every block extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_027C_1v80
     - Worst corner
   * - Supply current with pd high, vdd and vddlo together, LO and RF running (pdcur)
     - <= 1 uA at tt, <= 20 uA at every corner
     - 0.032 uA
     - 4.28 uA at ff_085C_1v62_rclow, almost all of it the limiter header's leakage
   * - Wake-up time, pd falling to the reference within 2 % and the IF common mode within 20 mV of their settled values (wake)
     - <= 10 us at every corner (2 us aimed)
     - 0.52 us
     - 0.75 us at ss_085C_1v62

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

Every row of the specification is listed below with its worst figure over the corners and its figure at tt_027C_1v80. A stretch row is printed and gates nothing. Figures of the diomix run are simulated with every block extracted. Each drawn block's own run takes that block extracted and the other blocks as schematics, and the Source column says which. The isolation rows take the worst of 20 fixed-seed mismatch samples. The model rows (IIP3, noise figure and the model's gain error) come from the Python model, whose parameters are taken from block simulations at the same corner on the extracted blocks (see Model below).

.. include:: datasheet_table.rst

Other figures of the same diomix run, chain testbench at tt_027C_1v80: the LO limiter draws 2.34 mA of the 10.08 mW, and the IF common mode sits 1.4 mV from vcm. The rows marked as project rows are the project's own, beyond the specification: the limiter's budgets, the power-down current, the wake-up time and each drawn block's rows that its drawing can move. The two project goals on wiring capacitance are unmet and stand in ``signoff/pending`` (Layout above and the limits below).

Model
-----

The Python model (``diomix/model.py``) turns block simulations at each corner into the datasheet's conversion gain, noise figure, IIP3 and LO feedthrough. Its command bench, ``model`` (``diomix/modelbench.py``), runs the blocks extracted and then the chain at the same corner.

- Conversion gain: CG = (2/pi) gm R_L k_sw over the IF pole. gm is port-referred (each side's current into the quad over v(rfp) - v(rfn) at 2.41 GHz with the quad at its on phase), so the input divider and the loss at the CG drains are inside it. k_sw is the fundamental of the transconductance at 128 frozen phases of the limiter's own gate waveform over that of a hard switch, and R_L and C_IF come from the IF admittance averaged over the same phases. The model reads 0.23 to 0.48 dB above the chain's gain on the extracted blocks (model_gain_error, ``signoff run signoff/diomix.toml``).
- Noise: the resistive-load formula. The source, transconductor and bias noise fold from the sidebands of the first four odd LO harmonics, the load and CMFB noise adds at the IF, and the switches add the term 8kT R_L (2 gamma R_L I/(pi A)) a pair, with gamma from a .noise run at the LO crossing, plus their 1/f noise weighted by the mean pair transconductance 2I/(pi A). NF_DSB refers the whole output noise to the source's noise in its two sidebands.
- IIP3: the cubic of a 7th-order fit to the transconductor's DC sweep, taken at nine gate states across the commutation and weighted by the LO's time at each (the LO fundamental of the cubic and linear terms over a period) (quad current against the EMF of a floating 100 ohm differential source), referred to the source's available power and moved to 2.41 GHz by the input divider, cascaded with the IF side. The IF side is a DC sweep of the quad and load at the on phase driven with +-0.3 mA of differential current, and the two intercepts add as in-phase IM3 terms, 1/A_IP3^2 = 1/A_1^2 + a_1^2/A_2^2, with a_1 = (2/pi) k_sw gm the gain from the RF port into the IF side.
- LO feedthrough: the sinks' current mismatch commutated into the IF impedance at f_LO, from the kit's Vt matching constant for the sinks' drawn area, plus the quad's offsets acting through the LO duty error. It is printed at one sigma, -60.7 dB at tt_027C_1v80 (model, ``signoff run signoff/diomix.toml``, every block extracted), and no row judges it. The 20 iso samples of the long records (``make record-isolation``, core extracted, other blocks schematic, release before) have an RMS feedthrough of -60.58 dB.

The noise figure is an estimate. ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the noise of the switching mixer cannot be simulated directly. The estimate is built from .noise runs at frozen LO phases, in which the quad is held in one DC state, and it is referred to the source's two sidebands (DSB). Every noise figure given for diomix is such an estimate.

The model's IIP3 is still optimistic where the CG sets it. The two-tone records on the drawn blocks give the figures below. The frozen-phase run holds the quad at one phase with its gates at DC, so its products stay at RF and show the static chain alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, frozen phase
     - Model, across the commutation
     - Two-tone, frozen phase
     - Two-tone, LO running
   * - tt_027C_1v80
     - 1.48 dBm
     - 1.39 dBm
     - 1.66 dBm
     - -1.28 dBm
   * - ss_n40C_1v62
     - -1.42 dBm
     - -1.42 dBm
     - -1.37 dBm
     - -2.85 dBm

The model figures are from ``signoff sim signoff/diomix.toml model`` (iip3_frozen_dbm and iip3_dbm), the two-tone figures from ``make record-twotone-frozen`` and ``make record-twotone`` (``doc/records/twotone_frozen_fit.csv`` and ``doc/records/twotone_fit.csv``), every block extracted in each. The model holds the frozen chain within 0.2 dB, so the 2.7 and 1.4 dB by which it reads high with the LO running are products of the switching at RF, which no DC sweep at a held IF voltage shows. At the hot corners with a 1.62 V supply the IF side sets the intercept, and the model's worst corner is ff_085C_1v62_rclow, where a two-tone run on an earlier bias gave -4.41 dBm. Use the two-tone figure for system planning. Both meet the -8 dBm limit.

Plots
-----

.. figure:: plot_gain_if.png

   Conversion gain against the IF frequency. Made by ``doc/plots.py``.

.. figure:: plot_gain_lo.png

   Conversion gain against the LO amplitude. Made by ``doc/plots.py``.

.. figure:: plot_s11.png

   Input S11 against frequency at the corners, quad at a frozen LO phase, every block extracted. Made by ``doc/plots.py``.

The same record writes the input port as one-port Touchstone files with a 100 ohm differential reference, 0.5 to 3 GHz in 25 MHz steps, quad at a frozen LO phase and every block extracted (``make record-s11``, which runs ``signoff sim benches/records.toml s11_wide`` at the six corners): ``doc/records/diomix_s11_tt_027C_1v80.s1p``, and ``diomix_s11_ff_n40C_1v98.s1p`` and ``diomix_s11_ff_085C_1v62_rclow.s1p`` at the two corners with the worst in-band S11 (-12.47 and -12.55 dB). The files are written through scikit-rf and name their run in their comment lines. The port is not placed on a package or a board in them.

.. figure:: plot_noise.png

   Noise contributions from .noise at frozen LO phases. Made by ``doc/plots.py``.

.. figure:: plot_twotone.png

   Two-tone test with its third-order extrapolation. Made by ``doc/plots.py``.

.. figure:: plot_isolation.png

   LO-to-IF isolation of the mismatch samples. Made by ``doc/plots.py``.

Limits and what is not covered
------------------------------

The mismatch figures below come from Mismatch record of the merged design and the crossing figures from Crossing runs, both in the design records. Neither is part of the sign-off run.

- The gain spreads over mismatch most at ss_085C_1v62_rclow. Over 20 fixed-seed samples on the extracted core with the other blocks as schematics (``make mismatch``, release before, not rerun on the drawn blocks) its standard deviation is 0.074 dB and the worst sample reads 10.49 dB (0.10 dB and 12.81 dB at tt_027C_1v80). The bias mirror moves the core current by about 2.7 % at one sigma there and about 3.2 % at tt_027C_1v80. No row judges gain over mismatch.
- The CG stays above Vdsat at the LO crossing over mismatch. With both quad gates at vblo, its Vds - Vdsat is 73.6 mV in the worst of 20 fixed-seed samples at ss_085C_1v62_rclow and 131.9 mV at tt_027C_1v80 (``make mismatch MISMATCH_BENCHES=opcheck``, schematic, ``doc/records/mismatch_opcheck.csv``), against the 50 mV of the headroom rule.
- At the LO crossing at ss_085C_1v62_rclow the CG is 94 mV above Vdsat (bias_cg_margin in ``signoff run signoff/bias.toml``, bias extracted, core schematic), short of the 100 mV that the stack budget aims at, because vblo is within 0.13 V of the 1.62 V supply there.
- The slowest LO edge at the quad gates is 83.4 ps at ss_n40C_1v62 and 78.7 ps at ss_085C_1v62, where the 80 ps budget applies, with every block extracted (``signoff run signoff/diomix.toml``), 1.8 to 3.7 ps slower at each corner than the schematic limiter with its 5 fF wire estimates in the release before.
- The quad gate swing follows the supply through a fixed capacitive divider. It spans 0.400 to 0.503 Vpp over the six corners (the model's gate runs in ``signoff run signoff/diomix.toml``, every block extracted), so it sits at the 0.4 Vpp end of its budget at ff_085C_1v62_rclow and 3 mV over the 0.5 Vpp end at ff_n40C_1v98. No row covers it. The crossings were not rerun with the drawn blocks.
- After a 100 ns supply ramp the precharge timer runs as after a wake-up, so the IF common mode is within 0.23 mV of vcm 5 us after the ramp at ff_n40C_1v98 with res and cap high (323 mV before the precharge).
- Input S11 is taken from an .ac run with the quad held at a frozen LO phase (and again at the LO crossing), not with the LO running.
- The noise figure is an estimate from .noise at frozen LO phases, and the model's IIP3 reads 1.4 to 2.7 dB above the two-tone transistor runs at tt_027C_1v80 and ss_n40C_1v62.
- Every block is drawn, but the blocks are not placed together: the wiring between them is an estimate in ``cells/diomix.spice``. The extractions hold capacitance only, with no wire resistance or inductance, and each MIM reads about 4 % high from the plate overlap that Magic extracts beside it.
- The project's wiring goals of the load (130.9 fF against 100 fF) and of rfin (1203.3 fF against 120 fF) are unmet. The load's n-well to the substrate gives 61 fF, and the rfin MIMs' own plate overlap and bottom plates give 1180 fF. The IF pins carry 24.9 fF each, and sp and sn 11.7 fF each, against their budgets of 0.3 and 0.6 pF.
- The LO-to-IF isolation rows are held at tt_027C_1v80 only, over 20 samples, and the supply power at tt_027C_1v80 only.
- The IP holds no logic and has no gain step. The power-down path is static CMOS with an RC timer.
