# diomix

diomix is a double-balanced downconversion mixer IP for a 2.4 GHz low-IF receiver on SKY130 (sky130A, 1.8 V devices). A differential common-gate transconductor presents 50 ohm per side through its own 1/gm, with no coil, and feeds a Gilbert switching quad. A PMOS active load with a differential resistor turns the commutated current into the IF voltage, a differential-difference amplifier holds the IF common mode at the `vcm` pin, and an inverter-chain limiter squares the 600 mV peak differential sine LO. Every block is drawn by a short klayout.db script, with zero DRC errors and an LVS match, and signed off alone. Every row of the whole circuit runs with all six blocks extracted (capacitance only).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the design, the pins, the operating conditions, the drawn blocks, every row's figures and the known limits.

The IP holds no logic, so nothing in it is clocked or stored. The power-down path is static CMOS (an inverter that makes pdb and, in the CMFB block, an RC timer with a NOR gate that precharges the CMFB output for a fixed time after pd falls), with no clock and no state beyond the timer's capacitor. The sign-off's logic clauses (a reset test in Icarus, the OpenROAD flow and a planted logic fault) therefore have nothing to judge.

```
            rfin (drawn)  core (drawn)                          load (drawn)
 rfp --||--+-- sp --[M1 CG]-- xp --[quad M3..M6]--+-- ifp --+--[PMOS]-- vdd
           |                                      |         |
      [sink, core]        vgcg   glp gln          |      [Rdiff]     cmfb (drawn, DDA)
           |                       ^  ^           |         |      ifp, ifn, vcm -> vctl
 rfn --||--+-- sn --[M2 CG]-- xn --+--+-----------+-- ifn --+--[PMOS]-- vdd
                                   |  |
 lop, lon --[lolim (drawn): AC in, self-biased inverters, cross-coupled, AC out, bias at vblo]  (vddlo)
 bias (drawn): constant-gm reference (res_high_po) with start-up -> vbs (core sinks), vgcg, vblo, vbn
 pd --[bias: inverter -> pdb]--> bias, cmfb and lolim off while pd is high
```

| Block | Area (um2) | Wiring (fF, signoff pex) | Picture |
|---|---|---|---|
| core | 1058.3 | 179.8 | [doc/layout_core.png](doc/layout_core.png) |
| bias | 10908.5 | 1510.2 | [doc/layout_bias.png](doc/layout_bias.png) |
| lolim | 5193.7 | 659.1 | [doc/layout_lolim.png](doc/layout_lolim.png) |
| cmfb | 15104.2 | 924.8 | [doc/layout_cmfb.png](doc/layout_cmfb.png) |
| load | 559.6 | 130.9 | [doc/layout_load.png](doc/layout_load.png) |
| rfin | 14127.6 | 1203.3 | [doc/layout_rfin.png](doc/layout_rfin.png) |
| sum of the six | 46951.9 | | |

The blocks are not yet placed together: the top level joins them in `cells/diomix.spice`, with its wire estimates between blocks, and a macro that places the drawn blocks comes later. The wiring figures include the met4-to-met3 overlap inside every MIM, which Magic extracts beside the device (174.6 fF in bias, 224.2 fF in lolim, 652.7 fF in cmfb and 1003.8 fF in rfin).

## Results

The figures below are those of the datasheet table, from one `signoff run` of each configuration in `signoff/` on the committed design, in the clean clone of `.ci/run` (56.7 minutes for both variants on 8 cores). The worst figure is taken over the six corners of `signoff/diomix.toml` (the five locked corners and ff_085C_1v62_rclow, a crossing kept as a corner), over the five locked corners of a block's own configuration, or over the corners that a row names. Every diomix row runs with all six blocks extracted, in the transistor benches and in the model's block runs alike. A block's own configuration takes that block extracted and the others as schematics. `make datasheet` rebuilds the table from the run folders.

| Row | Limit | Worst figure | Corner | Typical (tt_027C_1v80) | Bench | Run, netlists |
|---|---|---|---|---|---|---|
| conversion_gain | >= 8 dB | 10.10 dB | ff_085C_1v62_rclow | 13.01 dB | chain | diomix, every block extracted |
| conversion_gain_typical | >= 8 dB | 13.01 dB | tt_027C_1v80 | 13.01 dB | chain | diomix, every block extracted |
| if_bandwidth | <= 3 dB | 1.06 dB | ss_n40C_1v62 | 0.81 dB | ifbw | diomix, every block extracted |
| s11 | <= -8 dB | -12.47 dB | ff_n40C_1v98 | -13.53 dB | s11 | diomix, every block extracted |
| lo_if_isolation | >= 35 dB | 53.78 dB (sample 12, worst of 20) | tt_027C_1v80 | 53.78 to 83.85 dB over 20 samples | iso | diomix, every block extracted |
| supply_power | <= 24 mW | 10.08 mW | tt_027C_1v80 | 10.08 mW | chain | diomix, every block extracted |
| cmfb_phase_margin | >= 45 deg | 61.0 deg | ff_n40C_1v98 | 69.8 deg | cmfb | diomix, every block extracted |
| bias_startup | 95 to 105 % | 99.9999 % | ss_n40C_1v62 | 100.000 % at both ramps | startup | diomix, every block extracted |
| s11_stretch (stretch) | <= -10 dB | -12.47 dB | ff_n40C_1v98 | -13.53 dB | s11 | diomix, every block extracted |
| iip3 | >= -8 dBm | -3.08 dBm | ff_085C_1v62_rclow | 1.39 dBm | model | diomix, every block extracted |
| nf_dsb (estimate) | <= 14 dB | 10.72 dB | ss_085C_1v62_rclow | 9.62 dB | model | diomix, every block extracted |
| nf_dsb_stretch (stretch, estimate) | <= 12 dB | 10.72 dB | ss_085C_1v62_rclow | 9.62 dB | model | diomix, every block extracted |
| model_gain_error | <= 1 dB | 0.48 dB | ff_n40C_1v98 | 0.33 dB | model | diomix, every block extracted |
| lolim_edges_slow (project) | <= 80 ps at ss_085C_1v62 | 78.70 ps | ss_085C_1v62 | not held at tt | lolim | diomix, every block extracted |
| lolim_edges (project) | <= 100 ps | 83.40 ps | ss_n40C_1v62 | 56.80 ps | lolim | diomix, every block extracted |
| lolim_duty (project) | 48 to 52 % | 50.009 % | ss_n40C_1v62 | 50.002 % | lolim | diomix, every block extracted |
| lolim_current (project) | <= 2.5 mA at tt | 2.34 mA | tt_027C_1v80 | 2.34 mA | lolim | diomix, every block extracted |
| lolim_gate_max (project) | <= 1.98 V | 1.704 V | ss_085C_1v62 | 1.66 V | lolim | diomix, every block extracted |
| pd_current_typical (project) | <= 1 uA at tt | 0.032 uA | tt_027C_1v80 | 0.032 uA | pdcur | diomix, every block extracted |
| pd_current (project) | <= 20 uA | 4.28 uA | ff_085C_1v62_rclow | 0.032 uA | pdcur | diomix, every block extracted |
| wake_time (project) | <= 10 us | 0.75 us | ss_085C_1v62 | 0.52 us | wake | diomix, every block extracted |
| wake_time_aim (project, stretch) | <= 2 us | 0.75 us | ss_085C_1v62 | 0.52 us | wake | diomix, every block extracted |
| core_lo_if_isolation | >= 35 dB | 52.25 dB (sample 11, worst of 20) | tt_027C_1v80 | 52.25 to 93.92 dB over 20 samples | coreiso | core, core extracted |
| bias_startup | 95 to 105 % | 99.9999 % | ss_085C_1v62_rclow | 100.000 % at both ramps | startup | bias, bias extracted |
| bias_current (project) | 207.7 to 408.9 uA | 214.07 uA | ss_n40C_1v62 | 303.36 uA | biasop | bias, bias extracted |
| bias_vblo (project) | 1.262 to 1.535 V | 1.302 V | ff_n40C_1v98 | 1.402 V | biasop | bias, bias extracted |
| bias_vgcg (project) | 1.042 to 1.247 V | 1.075 V | ff_n40C_1v98 | 1.116 V | biasop | bias, bias extracted |
| bias_cg_margin (project) | >= 0.05 V | 0.094 V | ss_085C_1v62_rclow | 0.149 V | biasop | bias, bias extracted |
| conversion_gain | >= 8 dB | 10.87 dB | ss_085C_1v62_rclow | 13.08 dB | chain | lolim, lolim extracted |
| lolim_edges_slow (project) | <= 80 ps at ss_085C_1v62 | 78.19 ps | ss_085C_1v62 | not held at tt | lolim | lolim, lolim extracted |
| lolim_edges (project) | <= 100 ps | 82.91 ps | ss_n40C_1v62 | 56.07 ps | lolim | lolim, lolim extracted |
| lolim_duty (project) | 48 to 52 % | 49.993 % | ss_085C_1v62 | 49.995 % | lolim | lolim, lolim extracted |
| lolim_current (project) | <= 2.5 mA at tt | 2.33 mA | tt_027C_1v80 | 2.33 mA | lolim | lolim, lolim extracted |
| lolim_gate_max (project) | <= 1.98 V | 1.71 V | ss_085C_1v62 | 1.67 V | lolim | lolim, lolim extracted |
| cmfb_phase_margin | >= 45 deg | 59.5 deg | ff_n40C_1v98 | 68.9 deg | cmfb | cmfb, cmfb extracted |
| cmfb_cm_error (project) | <= 20 mV over 20 samples at tt | 13.49 mV (sample 19) | tt_027C_1v80 | 0.68 to 13.49 mV over 20 samples | cmfb | cmfb, cmfb extracted |
| if_bandwidth | <= 3 dB | 1.05 dB | ss_n40C_1v62 | 0.81 dB | ifbw | load, load extracted |
| load.wiring_fF (project goal) | <= 100 fF | 130.9 fF, unmet | layout | | pex | load, load extracted |
| s11 | <= -8 dB | -12.52 dB | ff_n40C_1v98 | -13.55 dB | s11 | rfin, rfin extracted |
| rfin.wiring_fF (project goal) | <= 120 fF | 1203.3 fF, unmet | layout | | pex | rfin, rfin extracted |

The model rows (iip3, nf_dsb, nf_dsb_stretch and model_gain_error) come from the Python model in `diomix/model.py`, whose parameters the command bench `model` (`diomix/modelbench.py`) takes from block runs at the same corner, on the six extracted blocks, before it runs the chain deck beside them. The noise figure is an estimate, not a simulated figure. ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the noise of the switching mixer is estimated from .noise runs with the quad held at frozen LO phases. The model's IIP3 cascades a DC polynomial of the transconductor with one of the quad and load, as the design records' section The model's terms gives. Rows marked (project) are the project's own, beyond the specification: the limiter's budgets, the supply current with pd high, the wake-up time, and each drawn block's rows that its drawing can move (design review, R14).

The chain gain is 13.01, 13.41, 12.52, 10.74, 12.52 and 10.10 dB at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow, ff_n40C_1v98 and ff_085C_1v62_rclow with every block extracted, against 13.01, 13.40, 12.51, 10.66, 12.53 and 9.95 dB in the release before, where only the core was extracted. The input match improved by 0.8 to 1.8 dB, mostly because Magic gives 88 fF on each bottom plate of rfin where the schematic carried a 0.24 pF estimate. The drawn limiter holds every budget, with its slowest edge at ss_085C_1v62 1.3 ps inside the 80 ps limit (78.70 ps). The four planted faults of `signoff/diomix.toml` and `signoff/core.toml` are caught on the drawn blocks: the CMFB polarity swap fails conversion_gain_typical (-26.00 dB at tt_027C_1v80), Rdiff typed at half its value fails conversion_gain at five of the six corners (5.60 dB at ff_085C_1v62_rclow, and 8.05 dB at ss_n40C_1v62), the precharge gate on the wrong phase of pd fails wake_time (14.42 us at ss_n40C_1v62), and the quad cross-connection slip fails LVS. The new layout fault of `signoff/bias.toml`, the bias resistor rs split in two through a middle head, passes LVS and fails bias_current (202.92 uA at ss_n40C_1v62). `signoff/pending` holds the wiring goals of the load and of rfin, with their figures and the reasons that they are out of reach, and every other item is met. On the drawn blocks the crossing runs meet every row that holds at every corner (gain 10.10 to 14.11 dB, S11 -12.55 dB and CMFB margin 65.0 deg at worst, `make crossings`), the two-tone record gives -1.28 and -2.85 dBm at tt_027C_1v80 and ss_n40C_1v62 beside 1.66 and -1.37 dBm with the quad frozen, and the CG keeps 73.6 mV over Vdsat at the crossing in the worst of 20 mismatch samples at ss_085C_1v62_rclow (schematic). The gain and duty parts of the mismatch record and the long records other than S11 and the two-tone test were not rerun on the drawn blocks. The design records in `doc/records/history.rst` hold the layout, operating-point, crossing, mismatch, model, power-down and long records, the design notes in `doc/design_notes.rst` hold each design failure met, and `doc/design_review.rst` holds the review findings with their tests.

`signoff/diomix.toml` simulates each periphery block as its merged extraction, `build/extracted/NAME.merged.spice`, which `make extracted` writes from Magic's netlist with its parallel fingers joined into multi-finger devices and every wiring capacitance kept. signoff matches these netlists against the schematics like its own extraction. Magic's netlist gives each finger as a device of its own, and a chain run with the drawn bias took 8 min 27 s that way against 2 min 50 s merged, for the same gain (13.0147 and 13.0148 dB at tt_027C_1v80). Each block's own configuration signs off Magic's netlist as it is.

## Pins

| Pin | Direction | Level |
|---|---|---|
| rfp, rfn | in | AC-coupled inside, 100 ohm differential |
| lop, lon | in | AC-coupled inside, 600 mV peak differential sine at 2.4 GHz |
| ifp, ifn | out | common mode at vcm, loaded with 1 pF and 10 kohm each in the benches |
| vcm | in | 0.9 V |
| pd | in | power-down, CMOS level: high turns every block off, low runs the mixer |
| vdd | supply | 1.62 to 1.98 V |
| vddlo | supply | limiter supply, same level as vdd |
| vss | ground | 0 V |

## Quadrature variant diomix_iq

diomix_iq is the quadrature pair for image rejection in the low-IF receiver. The single mixer's common-gate transconductor, input coupling and CMFB amplifier feed eight switches instead of four, driven by four 25 % phases that a CML divide-by-2 makes from a 4.8 GHz LO. Each side's current reaches exactly one of the four IF nodes at a time, so the I and Q channels share the transconductor and the 50 ohm match. The single mixer stays as it is, and both variants are in the project. This release is a first cut at the typical corner: every IQ block is made of transistors and does its job at tt_027C_1v80, while the slow corners, the mismatch budgets and the layout of the new blocks come next.

```
 rfp, rfn --[rfin]-- sp, sn --[core_iq: sinks, CG pair, 8 switches]--+-- ifp_i, ifn_i --[load_iq]--[cmfb]
                                     ^   ^    ^    ^                  +-- ifp_q, ifn_q --[load_iq]--[cmfb]
                                    g0  g90 g180 g270
                                     |   |    |    |
 lo2p, lo2n (4.8 GHz) --[lodiv: AC in, CML master-slave /2, CML to CMOS]-- ip in qp qn --[lophase: 4 NAND slices, drivers, AC out at vblq]
 bias_iq: bias and a second switch replica for vblq = vblo - V_sw/4
```

| Block | File | Contents |
|---|---|---|
| rfin, cmfb | `cells/rfin.spice`, `cells/cmfb.spice` | the single mixer's blocks, drawn, one cmfb a channel |
| bias_iq | `cells/bias_iq.spice` | an instance of bias and the vblq leg |
| core_iq | `cells/core_iq.spice` | the single core's sinks and CG pair, eight 40/0.15 um switches |
| load_iq | `cells/load_iq.spice` | half the load's PMOS width, Rdiff 1.31 times, one a channel |
| lodiv | `cells/lodiv.spice` | MIM input coupling, CML master-slave divide-by-2, four tapered CML-to-CMOS converters |
| lophase | `cells/lophase.spice` | four equal NAND and driver slices, MIM output coupling and shunt, gate bias to vblq |

| Pin | Direction | Level |
|---|---|---|
| rfp, rfn | in | as diomix |
| lo2p, lo2n | in | AC-coupled inside, 600 mV peak differential sine at 4.8 GHz, 50 ohm per side in the benches |
| ifp_i, ifn_i, ifp_q, ifn_q | out | common mode at vcm, loaded with 1 pF and 10 kohm each in the benches |
| vcm, pd, vdd, vss | | as diomix |
| vddlo | supply | divider and phase gates, same level as vdd |

The figures below are from `signoff run signoff/diomix_iq.toml` in the same clean-clone CI run, at tt_027C_1v80, with the IQ blocks as schematics and rfin, bias and cmfb as their merged extractions. Q leads I by 90 deg at the IF of an RF above the LO.

| Figure | Value at tt_027C_1v80 | Source |
|---|---|---|
| Conversion gain, I and Q (2.41 GHz RF, 10 MHz IF) | 12.40 dB and 12.40 dB | schematic, chain |
| I/Q gain error, phase error | 0.0001 dB, 0.005 deg | schematic, chain |
| Image rejection, worst of 20 mismatch samples | 29.36 dB (30 dB row, pending) | schematic, iqbal |
| Gain at 150 MHz against 10 MHz | 1.48 dB lower | schematic, ifbw |
| Input S11, worst of one phase on and a commutation | -13.52 dB | schematic, s11 |
| LO-to-IF isolation, worst of 20 samples, either pair, 2.4 or 4.8 GHz | 54.15 dB | schematic, iso |
| Supply power, LO path included | 16.89 mW | schematic, chain |
| Divider: periods at 600 and 300 mV, duty, I-to-Q skew, current | 120 and 120, 50.0 %, 0.011 ps, 3.00 mA | schematic, lodiv |
| Phase gates: pulse width, overlap at vblo, slowest edge, swing, current | 26.16 %, 4.65 ps, 48.6 ps, 0.460 Vpp, 2.85 mA | schematic, lophase |
| vblq against vblo - V_sw/4 | 12.4 mV | schematic, lophase |
| CG Vds - Vdsat at a commutation | 0.150 V | schematic, opcheck |
| CMFB phase margin, worse of the two loops | 75.8 deg | schematic, cmfb |
| Power-down current, wake-up time (vddlo at 0 V) | 0.0096 uA, 0.58 us | schematic, pdcur and wake |

`signoff run signoff/diomix_iq.toml` ends in SIGNOFF OPEN. Its pending rows in `signoff/pending` are the rows that the slow corners miss, because the divider's converters stop at ss_n40C_1v62 and ss_085C_1v62_rclow and the divider outputs do not drive the phase gates at the three ss corners, the image rejection of the worst mismatch sample, the model's rows (no IQ model yet) and the divider's planted loop slip, which cannot be judged while its row fails without it. The divider does not free-run with no LO at tt, against the plan's expectation, so the start-up and wake-up benches, which hold vddlo at 0 V, are not slowed by it.

## Commands

The main job runs the chain bench at the typical corner and prints its figures:

```
make main
```

The tests run pytest on the measurement package, build the layout and run `signoff run` on every configuration in `signoff/`:

```
make test
```

`make layout` draws every block into `build/gds/NAME.gds`, `make extracted` writes the merged extractions of the periphery, and `make picture` renders `doc/layout_NAME.png` from the GDS. `make datasheet` writes the datasheet's results table, `doc/datasheet_table.rst`, from the run folders that `make signoff` leaves in `build/signoff/NAME` (`SIGNOFF_RUNS` names another folder that holds them). `make chain CORNER=ss_085C_1v62` runs one bench at one corner (`make model CORNER=...` the model bench, `make pdcur` and `make wake` the power-down current and wake-up benches), `make coreiso` runs the core's isolation bench, and `make opcheck` prints the operating-point headroom at ss_n40C_1v62 and ss_085C_1v62_rclow. Two records are made by hand, outside CI: `make crossings` runs each block's short benches at the four crossings of `benches/crossings.toml` (about 9 minutes beside `make mismatch`), and `make mismatch` runs the chain, limiter and operating-point benches with 20 mismatch samples at tt_027C_1v80 and ss_085C_1v62_rclow from `benches/mismatch.toml` (about 16 minutes with `MISMATCH_JOBS=6`; `MISMATCH_BENCHES=opcheck` runs the CG headroom at the crossing alone) and writes `doc/records/mismatch_BENCHES.csv`. The crossing runs judge every row that holds at every corner and print the one-corner budgets (lolim_edges_slow, lolim_current, pd_current_typical) without judging them. The long records are made by hand too: `make records` runs the two-tone test at tt_027C_1v80 and ss_n40C_1v62, the same with the quad held at a frozen phase (`make record-twotone-frozen`), the gain against IF and against LO amplitude at tt_027C_1v80, S11 from 0.5 to 3 GHz at every corner and 20 isolation samples from `benches/records.toml` (about 28 minutes at two runs at a time), `make noise-record` writes the model's noise shares at tt_027C_1v80, and `make plots` draws the datasheet plots from the CSV files in `doc/records/`. The S11 record (`make record-s11`) also writes the input port as one-port Touchstone files, `doc/records/diomix_s11_CORNER.s1p` (100 ohm differential reference, 0.5 to 3 GHz), at tt_027C_1v80 and at the two corners with the worst in-band S11. `benches/iq/extra.toml` holds the quadrature blocks' own decks, run by hand with `signoff sim` (the phase gates on ideal inputs, the divider with no LO, the RF part on ideal gates, the load's capacitance and the RF part's power-down). `make signoff` runs three configurations at a time, diomix and diomix_iq first. `.ci/run` installs the packages and runs `make test` in a fresh clone.

The project needs `signoff`, the sign-off command of this machine, beside ngspice 45 and sky130A under `PDK_ROOT`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block (rfin, core, bias, load, cmfb, lolim; core_iq, bias_iq, load_iq, lodiv, lophase), `diomix.spice`, which includes the single mixer's blocks and holds `diomix_rf` and `diomix`, and `diomix_iq.spice`, which holds `diomix_iq_rf`, `diomix_iq_lo` and `diomix_iq` |
| `benches/` | ngspice decks, one a row, the quadrature variant's decks in `iq/`, the block decks for the limiter, the bias operating point and the whole operating point, the long-record decks in `records/`, and the hand-run configurations `extra.toml`, `crossings.toml`, `mismatch.toml` and `records.toml` |
| `diomix/` | measurement package that the benches' post scripts call, the model (`model.py`) and its command bench (`modelbench.py`), the long records' writer (`records.py`) and the finger merge of the extractions (`netlist.py`) |
| `layout/` | one klayout.db script a block (`core.py`, `bias.py`, `lolim.py`, `cmfb.py`, `load.py`, `rfin.py`), their shared drawing helpers (`draw.py`) and `render.py`, which renders the pictures |
| `tests/` | pytest cases on synthetic waveforms in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `diomix.toml` (the whole circuit, from the parts in `parts/` that the crossing runs share), `diomix_iq.toml` (the quadrature variant, held to the same locked limits) and one configuration a drawn block (`core.toml`, `bias.toml`, `lolim.toml`, `cmfb.toml`, `load.toml`, `rfin.toml`), each with its locked limits file `NAME.limits.toml`, and `pending` |
| `doc/` | datasheet with `datasheet_table.py`, which writes its results table, `plots.py` with the plots it draws from `records/`, design review, design notes, design records (`records/history.rst`) and the layout pictures |
