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
| conversion_gain | >= 8 dB | 10.83 dB | ss_085C_1v62_rclow | chain |
| conversion_gain_typical | >= 8 dB | 12.76 dB | tt_027C_1v80 | chain |
| supply_power | <= 24 mW | 10.01 mW | tt_027C_1v80 | chain |
| if_bandwidth | <= 3 dB | 1.08 dB | ss_n40C_1v62 | ifbw |
| s11 | <= -8 dB | -10.61 dB | ss_n40C_1v62 | s11 |
| s11_stretch | <= -10 dB | -10.61 dB | ss_n40C_1v62 | s11 |
| lo_if_isolation | >= 35 dB | 53.64 dB (worst of 20 samples) | tt_027C_1v80 | iso |
| cmfb_phase_margin | >= 45 deg | 58.8 deg | ff_n40C_1v98 | cmfb |
| bias_startup | 95 to 105 % | 99.998 to 100.000 % | all, both ramps | startup |
| iip3, nf_dsb, nf_dsb_stretch, model_gain_error | | not built | | model |

The chain gain is 12.76, 12.51, 12.57, 10.83 and 11.83 dB at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow and ff_n40C_1v98. The limiter draws 2.45 mA at tt_027C_1v80, and its edges at the quad gates are 76.5 ps (rise) and 70.9 ps (fall) at ss_085C_1v62 with a 50.0 % duty cycle (lolim bench). At the four crossings that the locked corners leave out, every binding row is met, with the least gain 8.83 dB at ff_085C_1v62_rclow. Over 20 mismatch samples the gain spreads by about 0.22 dB (sigma) at tt_027C_1v80 and ss_085C_1v62_rclow, and the limiter duty cycle stays within 49.25 to 50.79 %. Items that are not met or not built stand in `signoff/pending`. The design notes in `doc/design_notes.rst` hold the operating-point, crossing and mismatch records and each design failure met, and `doc/design_review.rst` holds the review findings with their tests.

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

`make chain CORNER=ss_085C_1v62` runs one bench at one corner, `make coreiso` runs the core's isolation bench, and `make opcheck` prints the operating-point headroom at ss_n40C_1v62 and ss_085C_1v62_rclow. Two records are made by hand, outside CI: `make crossings` runs each block's short benches at the four crossings of `benches/crossings.toml` (about 2 minutes), and `make mismatch` runs the chain and limiter benches with 20 mismatch samples at tt_027C_1v80 and ss_085C_1v62_rclow from `benches/mismatch.toml` (about 11 minutes). `.ci/run` installs the packages and runs `make test` in a fresh clone.

The project needs `signoff`, the sign-off command of this machine, beside ngspice 45 and sky130A under `PDK_ROOT`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block (rfin, core, bias, load, cmfb, lolim) and `diomix.spice` with `diomix_rf` and `diomix` |
| `benches/` | ngspice decks, one a row, the block decks for the limiter and the operating point, and the hand-run configurations `extra.toml`, `crossings.toml` and `mismatch.toml` |
| `diomix/` | measurement package that the benches' post scripts call, and the mismatch spread that `make mismatch` prints |
| `tests/` | pytest cases on synthetic waveforms in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `diomix.toml` and `core.toml`, the locked `diomix.limits.toml` and `core.limits.toml`, and `pending` |
| `doc/` | design review and design notes |
