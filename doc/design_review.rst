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
     - The chain bench prints xp_sp_min_v and sp_min_v at every corner. The s11 bench also runs with both gates at vblo (s11_cross_max_db). ``make opcheck`` prints Vds - Vdsat at the crossing at ss_n40C_1v62 and ss_085C_1v62_rclow. On the schematic the CG is 124 mV and 83 mV above Vdsat at the crossing at those corners, so ss_085C_1v62_rclow is 17 mV short of the 100 mV aim (design notes, operating-point record).
   * - R2
     - The constant-gm current is 0.56 times the typical current at ss_n40C_1v62 but up to 1.7 times at 85 C with low resistors. Sinks and loads sized at the low-current corner leave saturation at the high-current one, and a triode sink shunts the RF input.
     - Binding rows at risk (conversion_gain, s11)
     - A fifth corner, ss_085C_1v62_rclow. Sinks and PMOS loads are sized at 1.7 times the typical current.
     - Every row runs at ss_085C_1v62_rclow in CI. ``make opcheck`` prints the sink and load Vds - Vdsat.
   * - R3
     - The port-to-sp divider and C_xp lose 0.5 to 1.4 dB at 2.41 GHz. A model whose gm comes from a DC sweep at sp reads high by about as much, against a 1 dB limit.
     - Binding row at risk (model_gain_error)
     - The model's transconductance is port-referred, from an .ac of diomix_rf at a frozen phase at 2.41 GHz. The DC sweep serves only the IIP3 polynomial.
     - Not built yet: the model bench and its pytest case on a synthetic input network belong to the model, which is listed in signoff/pending.
   * - R4
     - 40 ps LO edges at ss_085C need 4.9 to 8.6 mA in the limiter and bring the total near 24 mW.
     - Binding row at risk (supply_power)
     - Edges of at most 80 ps at ss_085C with a 0.4 to 0.5 Vpp gate swing, so the commutation stays under 30 ps. The limiter stays within 2.5 mA at tt.
     - The chain bench prints limiter_ma at every corner. The lolim block bench (``make lolim``) prints edge_ps and duty_pct. No row uses it, so ``signoff run`` leaves it out, and it was run once at each corner with ``signoff sim``.
   * - R5
     - The model's own rows keep 5 to 10 dB of margin, so a slip planted in the model's inputs is never caught by a model row.
     - Blocks the planted-fault check
     - The slip is Rdiff typed at half its value. It moves the model's gain by about -5.6 dB and fails conversion_gain_typical on one chain run at tt.
     - Not built yet: the fault entry comes with the model, and is listed in signoff/pending.
   * - R6
     - An 8 pF rfin becomes 7.1 pF at cap low, and S11 at 0.8 GHz is -9 dB at ff_n40C_1v98, 1 dB inside the limit.
     - Costs margin (s11, s11_stretch)
     - rfin is 12 pF (10.6 pF at cap low) with the bottom plate on the pin side and its parasitic estimated in the schematic.
     - The s11 bench prints s11_max_db at every corner, ff_n40C_1v98 included. The crossing runs (``make crossings``) give -11.41 dB at ss_n40C_1v62_rclow and -11.11 dB at ff_n40C_1v98_rchigh.

Review of the first cut
-----------------------

The first cut was reviewed once more for faults between the specification, the architecture and the locked limits. The findings that the benches cover so far are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - With the DDA's sense swapped, the operating point latches at four corners and the cmfb bench gives no figure, so cmfb_phase_margin errors instead of failing. At ff_n40C_1v98 the loop settles on its balanced point and the bench read 238.7 deg, which meets 45 deg.
     - Blocks the planted-fault check
     - The fault is judged on conversion_gain_typical, where the swapped loop gives -25.75 dB at tt (IF common mode at 0 V). The cmfb bench wraps the loop phase at the crossing into (-360, 0] deg before taking the margin.
     - The fault entry cmfb_polarity in ``signoff/diomix.toml``. The cmfb bench at every corner: 68.7, 72.8, 76.6, 75.9 and 58.9 deg at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow and ff_n40C_1v98, unchanged, and -121.3 deg at ff_n40C_1v98 with the fault applied.
   * - R10
     - LO at the IF comes mostly from the sinks' current mismatch, about (4/pi)(I1 - I2)|Z_IF|. With the sinks in bias, a core bench fed by equal bench sinks sees only capacitive asymmetry, and the core's own isolation row could not fail.
     - The locked core row would test nothing
     - The sinks are in core. The coreiso bench runs the core with its own sinks, fed from bench replicas at the tt current density, with the product's rfin, load and CMFB cells around it and the LO at the quad gates.
     - core_lo_if_isolation in ``signoff/core.toml``, 20 samples. On the schematic at tt the LO across the IF is 67 to 71 ohm (about 4/pi times 54 ohm) times the sinks' current difference in every sample with more than 4 uA of it, and the worst sample over the five corners reads 49.8 dB.
