# diomix

diomix is a double-balanced downconversion mixer IP for a 2.4 GHz low-IF receiver on SKY130 (sky130A, 1.8 V devices). A differential common-gate transconductor presents 50 ohm per side through its own 1/gm, with no coil, and feeds a Gilbert switching quad. A PMOS active load with a differential resistor turns the commutated current into the IF voltage, a differential-difference amplifier holds the IF common mode at the `vcm` pin, and an inverter-chain limiter squares the 600 mV peak differential sine LO. The circuit is a first cut at transistor level. Nothing is drawn yet.

```
            rfin          core                                  load
 rfp --||--+-- sp --[M1 CG]-- xp --[quad M3..M6]--+-- ifp --+--[PMOS]-- vdd
           |                                      |         |
      [sink, bias]        vgcg   glp gln          |      [Rdiff]     cmfb (DDA)
           |                       ^  ^           |         |      ifp, ifn, vcm -> vctl
 rfn --||--+-- sn --[M2 CG]-- xn --+--+-----------+-- ifn --+--[PMOS]-- vdd
                                   |  |
 lop, lon --[lolim: AC in, self-biased inverters, cross-coupled, AC out, bias at vblo]  (vddlo)
 bias: constant-gm reference (res_high_po) with start-up -> sinks at sp/sn, vgcg, vblo, vbn
```

## Results

Every figure below is from the schematic (junction areas and estimated wire loads, no extracted layout) and is the worst over the five locked corners. Each comes from `signoff sim signoff/diomix.toml BENCH --corner NAME`, one corner at a time, and the same figures are judged by `signoff run signoff/diomix.toml`.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| conversion_gain | >= 8 dB | 9.51 dB | ss_085C_1v62_rclow | chain |
| conversion_gain_typical | >= 8 dB | 11.30 dB | tt_027C_1v80 | chain |
| supply_power | <= 24 mW | 10.01 mW | tt_027C_1v80 | chain |
| if_bandwidth | <= 3 dB | 0.80 dB | ss_n40C_1v62 | ifbw |
| s11 | <= -8 dB | -10.61 dB | ss_n40C_1v62 | s11 |
| s11_stretch | <= -10 dB | -10.61 dB | ss_n40C_1v62 | s11 |
| lo_if_isolation | >= 35 dB | 52.51 dB (worst of 20 samples) | ff_n40C_1v98 | iso |
| cmfb_phase_margin | >= 45 deg | 58.8 deg | ff_n40C_1v98 | cmfb |
| core_lo_if_isolation | >= 35 dB | 49.82 dB (worst of 20 samples) | ss_n40C_1v62 | coreiso |
| bias_startup | 95 to 105 % | 99.9997 to 100.002 % | all, both ramps | startup |
| iip3, nf_dsb, nf_dsb_stretch, model_gain_error | | not built | | model |

The chain gain is 11.30, 10.98, 11.15, 9.51 and 10.41 dB at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow and ff_n40C_1v98. The limiter draws 2.45 mA at tt_027C_1v80, and its edges at the quad gates are 76.5 ps (rise) and 70.9 ps (fall) at ss_085C_1v62 with a 50.0 % duty cycle (lolim bench). The core_lo_if_isolation row belongs to `signoff/core.toml` and judges the core alone (bench coreiso). Its worst sample reads 51.44, 49.82, 52.44, 52.88 and 49.88 dB at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow and ff_n40C_1v98, 20 samples at each. Items that are not met or not built stand in `signoff/pending`. The design notes in `doc/design_notes.rst` hold the operating-point record and each design failure met, and `doc/design_review.rst` holds the review findings with their tests.

## Pins

| Pin | Direction | Level |
|---|---|---|
| rfp, rfn | in | AC-coupled inside, 100 ohm differential |
| lop, lon | in | AC-coupled inside, 600 mV peak differential sine at 2.4 GHz |
| ifp, ifn | out | common mode at vcm, loaded with 1 pF and 10 kohm each in the benches |
| vcm | in | 0.9 V |
| vdd | supply | 1.62 to 1.98 V |
| vddlo | supply | limiter supply, same level as vdd |
| vss | ground | 0 V |

## Commands

The main job runs the chain bench at the typical corner and prints its figures:

```
make main
```

The tests run pytest on the measurement package and `signoff run` on every configuration in `signoff/`:

```
make test
```

`make chain CORNER=ss_085C_1v62` runs one bench at one corner, `make coreiso` runs the core's isolation bench, and `make opcheck` prints the operating-point headroom at ss_n40C_1v62 and ss_085C_1v62_rclow (outside CI). `.ci/run` installs the packages and runs `make test` in a fresh clone.

The project needs `signoff`, the sign-off command of this machine, beside ngspice 45 and sky130A under `PDK_ROOT`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block (rfin, core, bias, load, cmfb, lolim) and `diomix.spice` with `diomix_rf` and `diomix` |
| `benches/` | ngspice decks, one a row, and the block decks for the limiter and the operating point |
| `diomix/` | measurement package that the benches' post scripts call |
| `tests/` | pytest cases on synthetic waveforms in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `diomix.toml` and `core.toml`, the locked `diomix.limits.toml` and `core.limits.toml`, and `pending` |
| `doc/` | design review and design notes |
