Design review
=============

The plan was reviewed once, before any design work, by reviewers who had only the specification and the plan. Each finding below has a failing case that can be shown by hand, the fix that the plan now carries, and the test or run that covers it. A test that is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the LO crossing both switches carry I/2 and xp falls to vblo - Vgs(I/2). With vblo fixed at 1.0 to 1.1 V, xp drops below sp at ss_n40C_1v62 and the CG leaves saturation twice a period, which modulates R_in at 4.8 GHz and costs up to 4 dB.
     - Binding rows at risk (conversion_gain, s11, model_gain_error)
     - vblo comes from a replica of the stack (a switch at the crossing density over a resistor that sets sp + Vdsat(CG) + 0.1 V), the gate swing is 0.4 to 0.5 Vpp, and the gate stays under 1.98 V.
     - The chain bench prints xp_sp_min_v and sp_min_v at every corner. The s11 bench also runs with both gates at vblo (s11_cross_max_db). ``make opcheck`` prints Vds - Vdsat at the crossing at ss_n40C_1v62 and ss_085C_1v62_rclow, and ``make crossings`` at the four crossing corners. With the CG at 0.165 um the CG is 117 mV and 74 mV above Vdsat at the crossing at those two locked corners (schematic), so ss_085C_1v62_rclow is 26 mV short of the 100 mV aim, because vblo sits within 0.12 V of the supply there. The CG length was chosen for the best worst mismatch sample at both high-current corners, and the chain gives 10.32 dB at ss_085C_1v62_rclow on the extracted core (design notes, Conversion gain 7.6 dB at ff_085C_1v62_rclow).
   * - R2
     - The constant-gm current is 0.56 times the typical current at ss_n40C_1v62 but up to 1.7 times at 85 C with low resistors. Sinks and loads sized at the low-current corner leave saturation at the high-current one, and a triode sink shunts the RF input.
     - Binding rows at risk (conversion_gain, s11)
     - A fifth corner, ss_085C_1v62_rclow. Sinks and PMOS loads are sized at 1.7 times the typical current.
     - Every row runs at ss_085C_1v62_rclow in CI. ``make opcheck`` prints the sink and load Vds - Vdsat.
   * - R3
     - The port-to-sp divider and C_xp lose 0.5 to 1.4 dB at 2.41 GHz. A model whose gm comes from a DC sweep at sp reads high by about as much, against a 1 dB limit.
     - Binding row at risk (model_gain_error)
     - The model's transconductance is port-referred, from an .ac of diomix_rf at a frozen phase at 2.41 GHz. The DC sweep serves only the IIP3 polynomial.
     - The model bench (``model`` in ``signoff/diomix.toml``) takes gm from the ratio of each side's Norton current to v(rfp) - v(rfn) at 2.41 GHz at 128 frozen phases, and ``tests/test_model.py`` holds the synthetic network (8 pF into 20 mS with 0.6 pF, 0.919 at 2.41 GHz). The bench reads 0.39 to 0.47 dB of divider loss and 0.43 to 0.96 dB at xp over the corners, and model_gain_error is 0.25 to 0.49 dB in ``signoff run signoff/diomix.toml`` (design records, The model's terms).
   * - R4
     - 40 ps LO edges at ss_085C need 4.9 to 8.6 mA in the limiter and bring the total near 24 mW.
     - Binding row at risk (supply_power)
     - Edges of at most 80 ps at ss_085C with a 0.4 to 0.5 Vpp gate swing, so the commutation stays under 30 ps. The limiter stays within 2.5 mA at tt.
     - The chain bench prints limiter_ma at every corner. The lolim block bench (``make lolim``) prints edge_ps and duty_pct. No row uses it, so ``signoff run`` leaves it out, and it was run once at each corner with ``signoff sim``.
   * - R5
     - The model's own rows keep 5 to 10 dB of margin, so a slip planted in the model's inputs is never caught by a model row.
     - Blocks the planted-fault check
     - The slip is Rdiff typed at half its value. It moves the model's gain by about -5.6 dB and fails conversion_gain_typical on one chain run at tt.
     - The fault entry rdiff_half in ``signoff/diomix.toml``, caught by conversion_gain_typical in ``signoff run signoff/diomix.toml`` (7.75 dB at tt_027C_1v80, extracted core). One model bench on the patched copy at tt_027C_1v80 reads cg_model_db = 7.94 dB against 13.28 dB, a move of -5.34 dB (design notes, Rdiff at half its value caught by a small margin).
   * - R6
     - An 8 pF rfin becomes 7.1 pF at cap low, and S11 at 0.8 GHz is -9 dB at ff_n40C_1v98, 1 dB inside the limit.
     - Costs margin (s11, s11_stretch)
     - rfin is 12 pF (10.6 pF at cap low) with the bottom plate on the pin side and its parasitic estimated in the schematic.
     - The s11 bench prints s11_max_db at every corner, ff_n40C_1v98 included. The crossing runs (``make crossings``) give -11.41 dB at ss_n40C_1v62_rclow and -11.11 dB at ff_n40C_1v98_rchigh.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and rerun (R7), then reviewed once more for faults between the specification, the architecture and the locked limits (R8 to R10).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Plain ngspice without the kit's init (``set ngbehavior=hsa``) bins sky130 MOS by total width. The chain at tt read 10.90 dB that way against 11.30 dB under ``signoff sim``, and a limiter third stage of 6 um in four fingers stopped at ss and 85 C with a negative mobility, which the design notes and a comment gave as the reason for five fingers.
     - Wrong design decisions and notes
     - Development decks run through ``signoff sim``, which writes the kit's init into the run folder. The third stage is back to four fingers, and its note and comment give the true account.
     - ``signoff sim signoff/diomix.toml lolim`` at the five locked corners with the four-finger stage: 77.5 ps rise, 72.0 ps fall and 49.99 % duty at ss_085C_1v62, and 2.35 mA at tt (design notes, Limiter third stage and the kit's model bins). The model bench runs decks of its own under the init that signoff points it at, and each of their logs shows the hsa compatibility mode.
   * - R8
     - With the DDA's sense swapped, the operating point latches at four corners and the cmfb bench gives no figure, so cmfb_phase_margin errors instead of failing. At ff_n40C_1v98 the loop settles on its balanced point and the bench read 238.7 deg, which meets 45 deg.
     - Blocks the planted-fault check
     - The fault is judged on conversion_gain_typical, where the swapped loop gives -25.75 dB at tt (IF common mode at 0 V). The cmfb bench wraps the loop phase at the crossing into (-360, 0] deg before taking the margin.
     - The fault entry cmfb_polarity in ``signoff/diomix.toml``, caught by conversion_gain_typical in ``signoff run signoff/diomix.toml``. The cmfb bench at every corner: 68.8, 72.9, 76.6, 75.8, 59.2 and 74.7 deg at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow, ff_n40C_1v98 and ff_085C_1v62_rclow (extracted core), and -121.3 deg at ff_n40C_1v98 with the fault applied (schematic). With the CMFB drawn the patch makes the same slip in the layout script, and the IF common mode latches near the supply instead: -26.00 dB at tt_027C_1v80 (every block extracted).
   * - R9
     - Each half of Rdiff keeps about 84 ohm in its heads, so Rdiff typed at half its length gives 7.30 dB at tt, only 0.7 dB under the limit, and a later gain increase lets the slip pass.
     - The model-moving fault can go uncaught
     - The slip is typed as exactly half the value, with w doubled on both halves.
     - The fault entry rdiff_half in ``signoff/diomix.toml`` doubles w on both halves. Since Rdiff was raised to 490 ohm a half and the CG lengthened, ``signoff run signoff/diomix.toml`` reads 7.75 dB at tt_027C_1v80 on the extracted core with the slip, so it fails conversion_gain_typical, but by 0.25 dB only. The model bench on the patched copy reads cg_model_db = 7.94 dB, 5.34 dB under the design's.
   * - R10
     - LO at the IF comes mostly from the sinks' current mismatch, about (4/pi)(I1 - I2)|Z_IF|. With the sinks in bias, a core bench fed by equal bench sinks sees only capacitive asymmetry, and the core's own isolation row could not fail.
     - The locked core row would test nothing
     - The sinks are in core. The coreiso bench runs the core with its own sinks, fed from bench replicas at the tt current density, with the product's rfin, load and CMFB cells around it and the LO at the quad gates.
     - core_lo_if_isolation in ``signoff/core.toml``, 20 samples at tt on the extracted core: 52.95 dB at worst (``signoff run signoff/core.toml``). On the schematic at tt the LO across the IF is 67 to 71 ohm (about 4/pi times 54 ohm) times the sinks' current difference in every sample with more than 4 uA of it, and the worst of 20 samples at each of the five locked corners reads 49.8 dB (``signoff sim signoff/core.toml coreiso``, CG at 0.15 um). The model's sink term, (4/pi) I sigma(dI/I) |Z_IF(f_LO)| with the kit's Vt matching constant, gives a feedthrough of -60.7 dB at one sigma at tt on the extracted core (design records, The model's terms).

Review of the signed-off release
--------------------------------

The signed-off release was read as netlists, layout and waveforms and rerun (R11, R12), and the plan for power-down, the bias mirror and the periphery was reviewed for faults between the specification, the architecture and the circuits as built (R13 to R16).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Rdiff typed at half its value gave 7.75 dB at tt_027C_1v80, 0.25 dB under conversion_gain_typical, the only row that its fault entry named. A gain increase of that size at tt would let the slip pass.
     - The model-moving fault can go uncaught
     - The entry is judged on conversion_gain, which a fault reruns at every corner.
     - The fault entry rdiff_half in ``signoff/diomix.toml`` with fails = "spec:conversion_gain". ``signoff run signoff/diomix.toml`` on the merged power-down release (extracted core) reads 7.80, 8.03, 7.51, 5.77, 7.31 and 5.48 dB with the slip at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow, ff_n40C_1v98 and ff_085C_1v62_rclow, so it is caught at five corners, by up to 2.52 dB.
   * - R12
     - The model took its cubic from the CG's DC sweep alone and read 3.0 dB (tt_027C_1v80) and 1.9 dB (ss_n40C_1v62) above the two-tone transistor runs, so the iip3 row could pass where the transistors fail.
     - The iip3 row judged too leniently
     - The model cascades an IF-side polynomial, from a DC sweep of the quad and load at the on phase driven in differential current (+-0.3 mA), with the CG's, as in-phase IM3 terms.
     - The model bench prints iip3_cg_dbm, iip3_if_dbm and the cascade iip3_dbm, and ``tests/test_model.py`` holds known cascades. The cascade reads 1.54 and -1.33 dBm at tt_027C_1v80 and ss_n40C_1v62 against -1.18 and -2.91 dBm from ``make record-twotone`` on the same design, still 2.72 and 1.58 dB optimistic, so the 1 dB aim is missed. The IF side moves the cascade by 0.26 dB at most there. At the hot 1.62 V corners it sets the intercept, and the model's worst corner is now ff_085C_1v62_rclow at -3.21 dBm (design records, Sign-off of the merged power-down release).
   * - R13
     - In power-down vctl sits at vdd, and when pd falls the DDA's 1.3 uA output slews the 12.8 pF compensation at about 0.1 V/us, so the wake-up takes 6 us at tt and 11 to 14 us at the cold corners.
     - The wake-up budget fails at the cold corners
     - A timer in cmfb joins vctl to a replica level (one diode-connected finger of the load PMOS on a copy of the bias current) for 0.35 to 0.64 us after pd falls. The DDA and its loop are unchanged.
     - wake_time and wake_time_aim in ``signoff/diomix.toml`` (wake bench, every corner), the planted slip precharge_pdb judged on wake_time, and the start-up bench's cm_err_mv. ``signoff run signoff/diomix.toml`` reads wake-up times of 0.38 to 0.69 us over the six corners (core extracted, other blocks schematics), and the start-up bench at the crossing ff_n40C_1v98_rchigh now leaves the IF common mode 0.23 mV from vcm after the 100 ns ramp, against 323 mV before (``signoff sim benches/crossings.toml startup``).
   * - R14
     - The drawn blocks' own locked rows keep wide margins against the blocks' wiring, and iref_pct is a ratio to the block's own operating point, so most wrong drawings that LVS accepts would pass.
     - Checks that cannot fail
     - Each drawn block's configuration also carries project rows that its drawing can move.
     - The per-block rows in ``signoff run`` of each block's configuration, with that block extracted. ``signoff/bias.toml``: bias_current (the block's whole supply current, which follows the reference one for one), bias_vblo and bias_vgcg within the schematic's span over the five corners widened by 3 %, and bias_cg_margin (CG Vds - Vdsat at the crossing) at least 0.05 V; they read 214.07 uA, 1.302 V, 1.075 V and 0.094 V at their worst. The planted fault bias_rs_split draws rs in two halves through a middle head, which LVS passes, and bias_current catches it at ss_n40C_1v62 (202.92 uA against 207.7 uA). ``signoff/lolim.toml``: the limiter rows of R15 on the drawn limiter. ``signoff/cmfb.toml``: cmfb_cm_error, at most 20 mV over 20 mismatch samples at tt (13.49 mV at worst). ``signoff/load.toml`` and ``signoff/rfin.toml``: the wiring goals, unmet at 130.9 fF (against 100 fF) and 1203.3 fF (against 120 fF) and listed in ``signoff/pending`` with their reasons. The premise that a bent resistor passes LVS within 2 w a bend does not hold here: signoff holds resistor sizes to 1 % unless the schematic gives ``b``, so a typed or bent length fails LVS and the slip that passes is a series split (design notes, a typed resistor length fails LVS).
   * - R15
     - The schematic limiter drew 2.36 mA against 2.5 mA with 77.5 ps edges against 80 ps at ss_085C_1v62, with no wire load on its nodes and no power-down header, and the chain gain cannot see either budget.
     - Two budgets missed silently
     - 5 fF on every limiter node, a shared 1000 um PMOS header on vddlo driven by pd, and a resize of the chain. The budgets are project rows on the lolim bench.
     - lolim_edges_slow, lolim_edges, lolim_duty, lolim_current and lolim_gate_max in ``signoff/diomix.toml`` and, on the drawn limiter with the other blocks as schematics, in ``signoff/lolim.toml``. On the drawn limiter ``signoff run signoff/lolim.toml`` reads 78.19 ps at ss_085C_1v62, 82.91 ps at worst (ss_n40C_1v62), duty 49.993 % at its farthest from 50 %, 2.33 mA at tt and a gate peak of 1.71 V, and ``signoff run signoff/diomix.toml`` with every block extracted reads 78.70 ps, 83.40 ps, 2.34 mA and 1.70 V. The drawn wiring is about 44 fF a side against the 30 fF of the estimates, and the edge at ss_085C_1v62 keeps 1.3 ps of margin. With the schematic's 5 fF estimates the figures were 76.3 ps at ss_085C_1v62, 79.7 ps at worst and 2.30 mA at tt. The first resize met every budget but lost up to 0.5 dB of chain gain, because the gates crossed 123 mV above mid-swing. The third stage's NMOS was halved to even the crossing (design notes, Gates crossing high cost chain gain).
   * - R16
     - At ss_085C_1v62_rclow the worst of 20 mismatch samples read 8.62 dB. The review put the cause in the switch and CG replicas, with 8.7 and 5.8 mV of threshold offset at one sigma.
     - The mismatch aim at risk
     - Every bias device that sets the core current, vbs, vgcg or vblo was run apart with a one-sigma threshold shift. The reference devices were the largest terms (xmna 5.3 %, xmpb 5.5 %, xmpa 3.5 % of core current), and with the kit's finger-size factors the replicas carry 20.4 mV (xmswr) and 10.2 mV (xmcgr), not 8.7 and 5.8 mV. The reference pair, the PMOS mirrors and the three replicas were enlarged.
     - ``make mismatch`` (20 samples at tt_027C_1v80 and ss_085C_1v62_rclow), recorded in the design records (Mismatch record). The reference pair is 16/1 um, because an 8/2 um pair made the current rise at the low-resistor corners and cost 0.5 dB at ff_085C_1v62_rclow. At ss_085C_1v62_rclow the worst of 20 samples reads 10.42 dB (aim 9 dB) and the least CG margin at the crossing over 40 sampled operating points is 73.8 mV (schematic), against 47.1 mV before. The core current sigma is about 3.2 % at tt_027C_1v80 and 2.7 % at ss_085C_1v62_rclow, so the 3 % aim is missed at tt by about 0.2 points. The aim on chain.xp_sp_min_v (50 mV) could not fail, because that figure is xp - sp (0.27 V nominal at ss_085C_1v62_rclow), not the CG's Vds - Vdsat. On the merged design ``make mismatch`` gives a worst sample of 10.49 dB at ss_085C_1v62_rclow and 12.81 dB at tt_027C_1v80, with the vdd pin current spreading by 2.57 % and 3.03 % (design records, Mismatch record of the merged design).

Review of the power-down release and the quadrature plan
--------------------------------------------------------

The power-down release was read as netlists and rerun, and the quadrature plan was worked by hand (R17 to R22). The quadrature rows are the project's own, in ``signoff/diomix_iq.toml``, and every figure below for diomix_iq is from ``signoff run signoff/diomix_iq.toml`` on the IQ blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The model's IIP3 read 2.7 dB above the two-tone record at tt_027C_1v80 after the IF-side cascade.
     - The iip3 row judged too leniently
     - A two-tone run with the quad held at a frozen phase tells the static chain from the commutation, and the model takes its cubic term from DC sweeps at nine gate states across the commutation, weighted by the LO's time at each.
     - ``make record-twotone-frozen`` (``doc/records/twotone_frozen_fit.csv``) gives 1.66 and -1.37 dBm at tt_027C_1v80 and ss_n40C_1v62, within 0.2 dB of the model's frozen-phase cascade (1.48 and -1.42 dBm), so the model holds the static chain. The commutation-weighted model reads 1.39 and -1.42 dBm (``signoff sim signoff/diomix.toml model``, every block extracted) against -1.28 and -2.85 dBm from ``make record-twotone`` on the drawn blocks, so it is still 2.67 and 1.43 dB high and the 1 dB aim is missed. The missing products are dynamic, and no DC sweep shows them (design notes, Model IIP3 above the two-tone runs).
   * - R18
     - With g0 = I and not Q, divider skew and duty change the I and Q pulse widths while their centres stay a quarter period apart, so they set the I/Q gain, not the phase.
     - Image rejection fails while every block meets its budget
     - Gain error budgeted from the pulse widths, phase error from the edges; rows on the divider's skew and duty and on the summed widths.
     - lodiv_skew, lodiv_duty, lophase_width_balance and iq_gain_error at every corner, image_rejection over 20 samples at tt_027C_1v80. At tt_027C_1v80 the skew is 0.011 ps, the duty 50.0 %, the width balance 0.025 ps and the gain error 0.0001 dB. The worst of 20 mismatch samples has 0.51 dB of gain error and 1.99 deg of phase error, 29.36 dB of image rejection, which stands pending until the blocks are sized against their mismatch budgets.
   * - R19
     - With no LO the CML divider was expected to free-run, holding the time step of the start-up and wake-up benches at a few ps for up to 105 us.
     - bias_startup and wake_time would time out
     - The IQ start-up and wake-up benches hold vddlo at 0 V and say so; the lodiv bench shows the divider starting after a 100 ns vddlo ramp with pd falling at 20 ns.
     - ``benches/iq/startup.sp`` and ``benches/iq/wake.sp`` at every corner (reference at 100.0 % and wake-up within 0.44 to 0.87 us), and lodiv_divides at 600 and 300 mV. The first-cut divider does not free-run at tt_027C_1v80 (``benches/iq/lodiv_free.sp``), so there is no free-running frequency to give yet. The recorded run with the divider free-running is not made.
   * - R20
     - No row that can fail watched the CG headroom at the four commutations, and the single mixer's mismatch record judged the raw xp - sp, which cannot fail.
     - The CG can leave saturation while every row passes
     - cg_margin on the IQ operating point with two adjacent gates at vblo, lophase_overlap and vblq_level; the single mixer's mismatch record takes the CG Vds - Vdsat at the crossing from its operating-point bench.
     - cg_margin reads 0.097 V at worst (ss_085C_1v62_rclow) over the six corners. ``make mismatch MISMATCH_BENCHES=opcheck`` (``doc/records/mismatch_opcheck.csv``) reads 0.0736 V in the worst of 20 samples at ss_085C_1v62_rclow and 0.132 V at tt_027C_1v80 (schematic). lophase_overlap reads 4.65 ps at tt_027C_1v80 and a 1.71 ps gap at ff_085C_1v62_rclow, and vblq_level 12.4 and 21.7 mV there; both stand pending with the IQ corners.
   * - R21
     - The LO path's first current budgets could not hold with the fan-out counted.
     - lodiv_current or lodiv_divides fails
     - lodiv within 3.0 mA with the fan-out counted, lophase edges at 70 ps (ss_085C_1v62) and 80 ps (every corner) within 4.0 mA, power aimed at 20 mW.
     - lodiv_current 2.999 mA and lophase_current 2.85 mA at tt_027C_1v80, supply_power 16.89 mW on the IQ chain. The divider needed 18 tail units instead of 24 to stay within 3.0 mA once its converters were tapered for the 67 fF phase-gate inputs (design notes, Divider current over its budget after the taper).
   * - R22
     - About 48 chain-length runs of the IQ configuration at 2 to 4 times the single chain would overrun the CI budget, and the sideband fault sat on the longest bench.
     - The 50 minute ceiling at risk
     - One IQ chain timed at tt and ss_085C_1v62 before the benches multiply, within 6 CPU minutes; the sideband fault judged on iq_phase_error_typical, one run; make signoff runs three configurations at a time.
     - The IQ chain takes 155 to 206 s of CPU over the six corners (182 s at tt_027C_1v80 and 160 s at ss_085C_1v62 in the sign-off run, 201 and 171 s when timed alone first), and the balance bench 48 s, under a third of it. ``signoff run signoff/diomix_iq.toml -j 7`` took 22.6 minutes alone. The fault iq_swap is caught by iq_phase_error_typical (179.996 deg at tt_027C_1v80). ``.ci/run`` in a clean clone took 56.7 minutes on 8 cores, with diomix on 4 cores (48.0 minutes) and diomix_iq on 3 (55.1 minutes) beside the six block configurations on 2, so the 50 minute ceiling is missed by 6.7 minutes. The block configurations were done 25 minutes in, and one core stood idle from then on, which is where the time can be won back.
