# diomix

diomix is a double-balanced downconversion mixer IP for a 2.4 GHz low-IF receiver on SKY130 (sky130A, 1.8 V devices). A differential common-gate transconductor presents 50 ohm per side through its own 1/gm, with no coil, and feeds a Gilbert switching quad. A PMOS active load with a differential resistor turns the commutated current into the IF voltage, a differential-difference amplifier holds the IF common mode at the `vcm` pin, and an inverter-chain limiter squares the 600 mV peak differential sine LO. The core (the CG sinks, the CG pair and the quad) is drawn, extracted and simulated in every chain, S11 and isolation run. The other blocks are transistor schematics with junction areas and estimated wire loads.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the design, the pins, the operating conditions, every row's figures and the known limits.

The IP holds no logic, so nothing in it is clocked or stored. The power-down path is static CMOS (an inverter that makes pdb and, in the CMFB block, an RC timer with a NOR gate that precharges the CMFB output for a fixed time after pd falls), with no clock and no state beyond the timer's capacitor. The sign-off's logic clauses (a reset test in Icarus, the OpenROAD flow and a planted logic fault) therefore have nothing to judge.

```
            rfin          core (drawn)                          load
 rfp --||--+-- sp --[M1 CG]-- xp --[quad M3..M6]--+-- ifp --+--[PMOS]-- vdd
           |                                      |         |
      [sink, core]        vgcg   glp gln          |      [Rdiff]     cmfb (DDA)
           |                       ^  ^           |         |      ifp, ifn, vcm -> vctl
 rfn --||--+-- sn --[M2 CG]-- xn --+--+-----------+-- ifn --+--[PMOS]-- vdd
                                   |  |
 lop, lon --[lolim: AC in, self-biased inverters, cross-coupled, AC out, bias at vblo]  (vddlo)
 bias: constant-gm reference (res_high_po) with start-up -> vbs (core sinks), vgcg, vblo, vbn
 pd --[bias: inverter -> pdb]--> bias, cmfb and lolim off while pd is high
```

![Drawn core](doc/core_layout.png)

## Results

The figures below are those of the datasheet table, from one `signoff run signoff/diomix.toml` and one `signoff run signoff/core.toml` on the committed design. The worst figure is taken over the six corners of `signoff/diomix.toml` (the five locked corners and ff_085C_1v62_rclow, a crossing kept as a corner), or over the corners that a row names. The core is extracted (capacitance only) and every other block is a schematic, in the transistor benches and in the model's block runs alike. `make datasheet` rebuilds the table from the two run folders.

| Row | Limit | Worst figure | Corner | Typical (tt_027C_1v80) | Bench |
|---|---|---|---|---|---|
| conversion_gain | >= 8 dB | 9.95 dB | ff_085C_1v62_rclow | 13.01 dB | chain |
| conversion_gain_typical | >= 8 dB | 13.01 dB | tt_027C_1v80 | 13.01 dB | chain |
| if_bandwidth | <= 3 dB | 1.08 dB | ss_n40C_1v62 | 0.83 dB | ifbw |
| s11 | <= -8 dB | -11.03 dB | ss_085C_1v62 | -11.73 dB | s11 |
| lo_if_isolation | >= 35 dB | 54.07 dB (sample 12, worst of 20) | tt_027C_1v80 | 54.07 to 87.39 dB over 20 samples | iso |
| supply_power | <= 24 mW | 10.00 mW | tt_027C_1v80 | 10.00 mW | chain |
| cmfb_phase_margin | >= 45 deg | 59.1 deg | ff_n40C_1v98 | 68.7 deg | cmfb |
| bias_startup | 95 to 105 % | 99.999 % (tramp=1e-07) | ss_n40C_1v62 | 100.001, 100.000 % | startup |
| s11_stretch (stretch) | <= -10 dB | -11.03 dB | ss_085C_1v62 | -11.73 dB | s11 |
| core_lo_if_isolation | >= 35 dB | 52.35 dB (sample 11, worst of 20) | tt_027C_1v80 | 52.35 to 93.54 dB over 20 samples | coreiso |
| iip3 | >= -8 dBm | -3.21 dBm | ff_085C_1v62_rclow | 1.54 dBm | model |
| nf_dsb (estimate) | <= 14 dB | 10.89 dB | ss_085C_1v62_rclow | 9.74 dB | model |
| nf_dsb_stretch (stretch, estimate) | <= 12 dB | 10.89 dB | ss_085C_1v62_rclow | 9.74 dB | model |
| model_gain_error | <= 1 dB | 0.49 dB | ff_n40C_1v98 | 0.33 dB | model |
| lolim_edges_slow (project) | <= 80 ps at ss_085C_1v62 | 76.3 ps | ss_085C_1v62 | not held at tt | lolim |
| lolim_edges (project) | <= 100 ps | 79.7 ps | ss_n40C_1v62 | 54.9 ps | lolim |
| lolim_duty (project) | 48 to 52 % | 50.01 % | ss_n40C_1v62 | 50.01 % | lolim |
| lolim_current (project) | <= 2.5 mA at tt | 2.30 mA | tt_027C_1v80 | 2.30 mA | lolim |
| lolim_gate_max (project) | <= 1.98 V | 1.70 V | ss_085C_1v62 | 1.65 V | lolim |
| pd_current_typical (project) | <= 1 uA at tt | 0.039 uA | tt_027C_1v80 | 0.039 uA | pdcur |
| pd_current (project) | <= 20 uA | 4.40 uA | ff_085C_1v62_rclow | 0.039 uA | pdcur |
| wake_time (project) | <= 10 us | 0.69 us | ss_085C_1v62 | 0.48 us | wake |
| wake_time_aim (project, stretch) | <= 2 us | 0.69 us | ss_085C_1v62 | 0.48 us | wake |

The model rows (iip3, nf_dsb, nf_dsb_stretch and model_gain_error) come from the Python model in `diomix/model.py`, whose parameters the command bench `model` (`diomix/modelbench.py`) takes from block runs at the same corner, on the extracted core, before it runs the chain deck beside them. The noise figure is an estimate, not a simulated figure. ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the noise of the switching mixer is estimated from .noise runs with the quad held at frozen LO phases. The model's IIP3 cascades a DC polynomial of the transconductor with one of the quad and load, as the design notes' section on the model records. Rows marked (project) are the project's own, beyond the specification: the limiter's budgets on its schematic, the supply current with pd high and the wake-up time.

The chain gain is 13.01, 13.40, 12.51, 10.66, 12.53 and 9.95 dB at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow, ff_n40C_1v98 and ff_085C_1v62_rclow, at or above the figures of the release before power-down at every corner. The limiter carries 5 fF of wire estimate on every node and a shared PMOS header on vddlo, draws 2.30 mA at tt_027C_1v80 and gives 76.3 ps edges at ss_085C_1v62 with a 50.01 % duty cycle. With pd high the mixer draws 0.039 uA at tt_027C_1v80 and 4.40 uA at worst (ff_085C_1v62_rclow), and it wakes in 0.38 to 0.69 us over the six corners. The drawn core covers 1058.3 um2 and carries 179.8 fF of wiring capacitance, with zero DRC errors and an LVS match. The four planted faults are caught: the CMFB polarity swap fails conversion_gain_typical (-2.94 dB at tt_027C_1v80), Rdiff typed at half its value fails conversion_gain at five of the six corners (5.48 to 7.80 dB, and 8.03 dB at ss_n40C_1v62), the precharge gate on the wrong phase of pd fails wake_time (13.80 us at ss_n40C_1v62), and the quad cross-connection slip fails LVS. Over 20 mismatch samples (`make mismatch`, chain) the worst gain is 12.81 dB at tt_027C_1v80 and 10.49 dB at ss_085C_1v62_rclow (8.62 dB in the release before), with a gain sigma of 0.10 and 0.074 dB, after the bias mirror was enlarged. The vdd pin current spreads by 3.03 % and 2.57 %, so the core current aim of 3 % is missed at tt_027C_1v80 by a few tenths of a point. `signoff/pending` lists the locked rows and the layouts of the five periphery blocks (bias, lolim, cmfb, load and rfin), whose drawings and configurations are not built yet. Every other row is met and every other part is built. The design notes in `doc/design_notes.rst` hold the layout, operating-point, crossing, mismatch, model, power-down and long records and each design failure met, and `doc/design_review.rst` holds the review findings with their tests.

`signoff` labels every row of the models configuration "on the schematic", and its values.csv says "schematic" in the netlist column, although the runs simulate Magic's extraction of the core. The run folders show which: `build/signoff/diomix/netlists/core.spice` is the extraction, and the spec notes list rfin, bias, load, cmfb and lolim alone as simulated from their SPICE netlists.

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

## Commands

The main job runs the chain bench at the typical corner and prints its figures:

```
make main
```

The tests run pytest on the measurement package, build the layout and run `signoff run` on every configuration in `signoff/`:

```
make test
```

`make layout` draws the core into `build/gds/core.gds` and `make picture` renders `doc/core_layout.png` from it. `make datasheet` writes the datasheet's results table, `doc/datasheet_table.rst`, from the run folders that `make signoff` leaves in `build/signoff/diomix` and `build/signoff/core` (`DIOMIX_RUN` and `CORE_RUN` name others). `make chain CORNER=ss_085C_1v62` runs one bench at one corner (`make model CORNER=...` the model bench, `make pdcur` and `make wake` the power-down current and wake-up benches), `make coreiso` runs the core's isolation bench, and `make opcheck` prints the operating-point headroom at ss_n40C_1v62 and ss_085C_1v62_rclow. Two records are made by hand, outside CI: `make crossings` runs each block's short benches at the four crossings of `benches/crossings.toml` (about 9 minutes beside `make mismatch`), and `make mismatch` runs the chain and limiter benches with 20 mismatch samples at tt_027C_1v80 and ss_085C_1v62_rclow from `benches/mismatch.toml` (about 16 minutes with `MISMATCH_JOBS=6`). The long records are made by hand too: `make records` runs the two-tone test at tt_027C_1v80 and ss_n40C_1v62, the gain against IF and against LO amplitude at tt_027C_1v80, S11 from 0.5 to 3 GHz at every corner and 20 isolation samples from `benches/records.toml` (about 28 minutes at two runs at a time), `make noise-record` writes the model's noise shares at tt_027C_1v80, and `make plots` draws the datasheet plots from the CSV files in `doc/records/`. `.ci/run` installs the packages and runs `make test` in a fresh clone.

The project needs `signoff`, the sign-off command of this machine, beside ngspice 45 and sky130A under `PDK_ROOT`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block (rfin, core, bias, load, cmfb, lolim) and `diomix.spice` with `diomix_rf` and `diomix` |
| `benches/` | ngspice decks, one a row, the block decks for the limiter and the operating point, the long-record decks in `records/`, and the hand-run configurations `extra.toml`, `crossings.toml`, `mismatch.toml` and `records.toml` |
| `diomix/` | measurement package that the benches' post scripts call, the model (`model.py`) and its command bench (`modelbench.py`) |
| `layout/` | `core.py`, the klayout.db script that draws the core, and `render.py`, which renders its picture |
| `tests/` | pytest cases on synthetic waveforms in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `diomix.toml` and `core.toml`, the locked limits files (`diomix.limits.toml` and `core.limits.toml`, and those of the five periphery blocks, whose configurations come with their drawings), and `pending` |
| `doc/` | datasheet with `datasheet_table.py`, which writes its results table, `plots.py` with the plots it draws from `records/`, design review, design notes and the layout picture |
