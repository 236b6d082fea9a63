Design notes
============

We keep here each design failure met while building diomix, with its cause, the fix and the run that shows it. Every figure names its run and whether the block in question was a schematic or extracted from its layout (capacitance only). The measured tables and run logs behind the notes are in the design records, which each note names by section.

Bias
----

Bias reference stuck near zero current at ss_n40C_1v62
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first constant-gm reference settled at 2 uA instead of 13 uA at ss_n40C_1v62 (operating point of the core and bias alone, a development deck in ``build/dev``, schematic). Two faults added up:

- The PMOS mirror devices were 4/1 um. At ss and -40 C a pfet_01v8 of that size needs 1.45 V of gate drive for 20 uA, which leaves the K = 4 device in triode at a 1.62 V supply.
- The start-up device sat between vp and vn. Once on, it joined the PMOS and NMOS diodes into one stack across the supply, a stable state with both in weak inversion.

The PMOS devices became 20/0.5 um (1.19 V at the same corner), and the start-up device now pulls vp to vss, so it can only turn the PMOS side on. The reference starts at all five corners from both supply ramps (iref_pct 99.9997 to 100.002 %, ``signoff sim signoff/diomix.toml startup`` at each corner).

Start-up bench gave no figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up deck divided by a reference level taken from the operating point after the transient. The vector stayed in the operating-point plot, so the ratio was undefined and the row had no value at any corner. The level is now carried across in a control variable.

Core current spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the mismatch record of the release with the drawn core the worst of 20 samples at ss_085C_1v62_rclow read 8.62 dB (``make mismatch``, extracted core), and the gain fell as the supply power rose, because mismatch in bias moved the core current by about 6 % (one sigma in a sampled operating point, schematic). Reference devices at 4/1 um instead of 2/0.5 um left that spread at 5.7 % against 6.1 %, so the reference pair alone was not the cause.

We ran every bias device apart at its own one-sigma draw (development deck, schematic). The largest terms were xmpb, xmna and xmpa, with 5.49, 5.33 and 3.47 % of core current at ss_085C_1v62_rclow, and the root sum was 9.13 %. The design review's threshold sigmas for the replicas (R16) had left out the kit's finger-size factors, which raise xmswr from 8.7 to 20.4 mV. The mirrors and the reference pair were enlarged at the same W/L, which brought the root sum to 2.48 % there and 3.04 % at tt_027C_1v80. See Bias devices run apart and Bias mirror sizes in the design records.

Long mirrors move the current at 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first long-mirror sizing, tuned at tt_027C_1v80 alone, left the CG 59 mV above Vdsat at the crossing at ss_085C_1v62_rclow, 15 mV less than before (``make opcheck``, schematic), with the current 3.5 % up against tt. The short reference and mirror devices had held the current down at 1.62 V through velocity saturation and channel-length modulation, and the long devices no longer did. We lowered rsp, which holds sp within 7 mV of its old level at five corners (16 mV higher at ff_085C_1v62_rclow), and lengthened rx, which lifts vblo by 13 to 45 mV. The margin came back to 71 mV, with the sinks 60 mV or more above Vdsat. The chain at ff_085C_1v62_rclow then read 9.35 dB against 9.87 dB (extracted core), 1.35 dB inside conversion_gain, which the next note recovers. See Bias levels with the 8/2 um pair in the design records.

Chain gain lost at the low-resistor corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 8/2 um reference pair the chain fell from 10.32 to 10.13 dB at ss_085C_1v62_rclow and from 9.87 to 9.35 dB at ff_085C_1v62_rclow, and by 0.04 to 0.05 dB at the other corners (``signoff sim signoff/diomix.toml chain --corner NAME``, extracted core), with the CG current 4 and 10 % up against tt at the two low-resistor corners.

The cause is the inversion level of the pair. In strong inversion the constant-gm current goes as 1/(beta Rs^2), so low resistors raise it by twice their own deviation. The 2/0.5 um pair had held this down through its short-channel effects. A 4/1 um pair behaved like the 8/2 um pair, while a 16/1 um pair (W/L = 16, 1.2 uA a square, moderate inversion) lowered the current at both rclow corners. A 32/0.5 um pair did not follow rs at all, and we dropped it without finding the cause.

The kept bias has the 16/1 um pair with rs at 25.8 um, rsp at 13.1 um and rx at 29.4 um. The chain reads 12.97, 10.59 and 9.94 dB at tt_027C_1v80, ss_085C_1v62_rclow and ff_085C_1v62_rclow, at or above its gain before the mirror change at every corner, and the CG margin is 94 mV or more (``opcheck`` at each corner, schematic). The sinks are now the smallest margin of the stack, 52 and 54 mV at the rclow corners. See Reference pair trials and Bias levels of the kept design in the design records.

Core current aim missed at tt_027C_1v80
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 3 % aim on the core current spread is met at ss_085C_1v62_rclow and missed at tt_027C_1v80. On the kept bias the vdd pin current spreads by 3.05 %, about 3.2 % of the core current (``signoff sim benches/mismatch.toml chain --corner tt_027C_1v80 --samples 20``, extracted core), and by 3.03 % on the merged power-down release. The extracted chain reads a wider spread than schematic operating points on the same seeds (2.55 against 2.15 % at ss_085C_1v62_rclow over 100 samples, development deck), and vgcg, which no core device sets, spreads more as well. So the difference lies in the bias devices' draws, and we have not found its cause. The next terms at tt are xmpb, xmsd and xmpa, and each costs PMOS gate area on vp or bias current. The bias block draws 302 uA at tt, 2 uA over its 0.3 mA budget. See Mismatch record of the kept design in the design records.

An xp - sp aim that could not fail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch aim of 50 mV was put on chain.xp_sp_min_v, which is xp - sp, not the CG's Vds - Vdsat. It reads 0.27 V nominal at ss_085C_1v62_rclow, so it holds by a wide margin and says little. The figure that can reach zero is the CG's Vds - Vdsat at the crossing. Over 40 sampled operating points at ss_085C_1v62_rclow (development deck, schematic) its least value was -9.7 mV on the old bias, one sample with the CG in triode at the crossing, and it is 73.8 mV on the kept bias. See Reference pair trials in the design records.

LO limiter
----------

Limiter third stage and the kit's model bins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first limiter had five fingers (7.5 um NMOS) in its third stage, because runs with four fingers (6 um) stopped at ss_085C_1v62 with "u0 at current temperature is not positive" in ``nshort_model.16``. Those runs came from development decks in plain ngspice without the kit's init (``set ngbehavior=hsa``), which bins sky130 MOS by total width and puts a 6 um device in the 5 to 7 um bin, whose mobility is negative at ss and 85 C. With the init the bin follows the 1.5 um finger, and the four-finger stage (6 um NMOS, 16 um PMOS) runs at every corner (``signoff sim signoff/diomix.toml lolim --corner NAME``, schematic). It gives 77.5 and 72.0 ps edges at ss_085C_1v62 and 2.35 mA at tt, against 76.5 and 70.9 ps and 2.45 mA with five fingers, and leaves 6 % of the 2.5 mA budget instead of 2 %. Every development deck now runs through ``signoff sim``, which writes the kit's init into the run folder.

LO limiter gave no gate swing at ss_n40C_1v62
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the last two stages were enlarged for faster edges, the gate swing at ss_n40C_1v62 fell to zero (``build/dev`` probe of every limiter node, schematic). Two causes:

- The first stage (1/2 um) drove a second stage five times its size. At ss and -40 C its trip point leaves about 0.1 V of overdrive, and its gain at 2.4 GHz fell below one into that load (0.6 Vpp in, 0.44 Vpp out).
- The weak cross-coupled pair sat on the still small-signal second-stage outputs and held its state against the second stage, so cp stayed between 1.10 and 1.55 V.

The first two stages are now equal (3/8 um), the later stages taper by 2.5 and 1.7, every inverter is built of the same NMOS and PMOS fingers so that the trip points track, and the cross-coupled pair sits on the third-stage outputs, which swing rail to rail.

LO edges too slow at ss_085C_1v62
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first taper gave 95 ps rising edges at the quad gates at ss_085C_1v62 against the 80 ps limit. The retapered chain brought this to 81 ps with the rise slower than the fall, so the output stage PMOS was made 3.4 times the NMOS instead of 2.7. ``signoff sim signoff/diomix.toml lolim`` then read 77.5 ps at ss_085C_1v62 (schematic). See Limiter with the four-finger third stage in the design records.

Limiter stopped at ss_n40C_1v62 with the wire estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 5 fF of wire estimate on every node and the old sizes, the limiter stopped switching at ss_n40C_1v62 (development deck of the lolim bench, each stage on its own supply, no header). The edge measure found no second edge, and the swing was a few tens of mV. With 0.1 fF in place of each 5 fF it switched normally (87.8 and 63.6 ps).

A lone 3/8 um inverter self-biased at its trip point carries 3.6 uA at ss_n40C_1v62 against 91 uA at tt, because the thresholds (0.82 V n, 0.91 V p) add up to more than the 1.62 V supply. Both devices sit in weak inversion, and the first two stages amplified the LO by only 1.0 to 1.1 each with 5 fF on their outputs (bp swung 0.59 Vpp for 0.57 Vpp at ap behind the header). Doubling the first two stages in the old fingers was not enough. Two 4/5.6 um fingers have a lower n threshold (0.79 V), 20 % more gm for their capacitance at ss_n40C_1v62, and 1.71 mS of gm there for each mA drawn at tt against 1.63 mS for two 1.5/4 um fingers (``--schematic`` operating points at ss_n40C_1v62 and tt_027C_1v80). The first three stages now use them, the input MIMs are larger, and the limiter switches in every period. See Limiter sizes for the wire estimates in the design records.

Skipped periods that the lolim deck did not see
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lolim deck measured one rising and one falling edge of glp and one period of the duty cycle. A limiter with four 1.5/4 um fingers in each of its first two stages, behind the 1000 um header, printed 82.7 and 92.1 ps edges at ss_n40C_1v62 while the gate swing in some of the last twenty periods was 42 mV (development deck, waveforms read per period). The two sides took turns at switching, with a period of about 4 ns, near the time constant of the input bias network.

The deck now follows every edge of both gates through ten periods and sums the duty cycle over the same ten. A rise more than 1.5 periods after the previous one sets the edge to 1 s and the duty cycle to 0 %, so the rows fail, and a search that runs out of the window voids the run.

Header drop at ss_n40C_1v62
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same four-finger limiter switched in every period behind a near-ideal header (8000 um, 1.1 mV drop) and skipped periods behind the 1000 um header (6.8 mV drop) at ss_n40C_1v62 (development deck). In weak inversion the trip current follows the supply exponentially, so a few mV of drop took the last of the gain margin. The wider fingers fix this as well. A near variant of the present limiter (output stage 7.5/28 um, xco 5.8 by 5.8 um) still switched in every period with a header of 480 um.

Edges slowed by the header drop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the old sizes and the wire estimates the rising edge at ss_085C_1v62 was 77.9 ps on an ideal supply and 86.1, 82.1 and 79.5 ps behind headers of 200, 600 and 1600 um (45, 15 and 6 mV of drop, development deck). About six times the decoupling at 600 um (two 50 by 50 um MIMs instead of two 20 by 20 um) gained 1.3 ps only, so the DC drop sets the loss, at 4 to 6 % of edge time for each 1 % of average drop. The header is 1000 um (about 9 mV at ss_085C_1v62), and the output stage and divider were sized to leave 10.7 ps of the 80 ps. The single n finger of the third stage (below) takes 7 ps of that.

Limiter current over budget with the wire estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wire estimates alone raised the old limiter from 2.36 to 2.47 mA at tt (development deck, no header), and the wider first stages would have taken it to about 2.9 mA, of which 1.8 mA was the third and output stages charging the output stage gates and the divider. The divider got a smaller shunt and coupling capacitor and the output stage was made smaller, which left 2.38 mA. With one n finger less in the third stage the limiter draws 2.30 mA (``signoff sim signoff/diomix.toml lolim --corner tt_027C_1v80``, schematic limiter).

Gates crossing high cost chain gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first resize for the wire estimates (two 4 um n fingers in the third stage) lost 0.50 dB of chain gain at ss_085C_1v62_rclow and 0.37 dB at ff_085C_1v62_rclow (``signoff sim signoff/diomix.toml chain``, extracted core, schematic limiter). The header and the smaller divider were not the cause. The gates crossed near 1.55 to 1.60 V, above the 1.50 V of vblo, because the third stage's dp rose much slower than it fell and delayed the falling gate. With the gates crossing 123 mV above mid-swing both switches of a pair stay on longer and share the CG current, so less of it is commutated. A lower p over n ratio in the output stage (24 um PMOS) recovered gain but slowed the edge at ss_085C_1v62 past 80 ps (82.5 ps).

The lolim deck now prints the crossing (cross_mv, cross_v) and the lead (lead_ps), which no row holds. The third stage's NMOS was halved to one 4 um finger with two 5.6 um p fingers (4/11.2 um), which evens the crossing to within 57 mV of mid-swing and brings the gain to the old limiter's or above at every corner. A crossing far below the middle costs gain too, through the CG headroom (the 4/16.8 um trial at ss_n40C_1v62). See Limiter output and third stage trials in the design records.

Gate swing outside its budget at some corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate swing follows the supply through the fixed MIM divider, and the divider's share rises with the MIM corner, since the switch gate capacitance does not follow it. The swing is 0.391 to 0.398 Vpp at the low-capacitance 1.62 V corners, under the 0.4 Vpp of the block budget, and 0.539 Vpp at ff_n40C_1v98_rchigh and 0.501 Vpp at ff_085C_1v98, above the 0.5 Vpp (``signoff sim signoff/diomix.toml lolim`` and ``make crossings``, schematic limiter). No row holds the swing, the gate stays at 1.73 V or lower, and the least xp - sp in the chain is 0.312 V at ff_n40C_1v98_rchigh, so it was left as it is. With every block extracted the swing spans 0.400 to 0.503 Vpp (``signoff run signoff/diomix.toml``). The limiter before the resize had a rising edge of 87 ps at ss_n40C_1v62, which no limit then covered, and the resized limiter gives 79.7 ps there against the 100 ps of lolim_edges. See Crossing runs and Limiter with the wire estimates and the header in the design records.

Core and load
-------------

Conversion gain 4.8 dB at ss_085C_1v62_rclow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 20 um switches the chain gave 10.6 dB at tt but 4.8 dB at ss_085C_1v62_rclow (``signoff sim signoff/diomix.toml chain``, schematic). ``make opcheck`` showed the CG 9 mV from triode at the crossing there. At the highest current the switches needed 1.2 V of Vgs at half current, so vblo sat at 1.505 V, within 0.12 V of the supply, and the replica could not lift it further. The CG drain conductance rose to 2.5 mS against 1.5 mS of switch transconductance, and the current split lost about 2 dB besides the 3 dB of the low resistors.

The quad devices are now 40 um in eight fingers, which leaves the CG 83 mV above Vdsat at the crossing and gives 9.5 dB there. The larger gate load was balanced by a smaller limiter shunt (10 by 10 um instead of 11 by 11 um). The CG was still 17 mV short of the 100 mV that the stack budget aims at, because vblo cannot rise further at a 1.62 V supply. With the CG at 0.165 um it was 26 mV short, and the kept bias gives 94 mV there (``opcheck``, schematic). See Operating point at the crossing in the design records.

Conversion gain 7.6 dB at ff_085C_1v62_rclow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossing run gave 7.63 dB at ff_085C_1v62_rclow against the 8 dB limit (``make crossings``, chain bench, schematic), and the ifbw bench 7.61 dB. The operating point was sound (CG 128 mV and sinks 52 mV above Vdsat at the crossing). Frozen-phase development decks against ss_085C_1v62_rclow (9.51 dB then), which differs only in process, located the loss:

- R_L per side is 299 against 304 ohm, so the load costs only 0.15 dB.
- The quad delivers 8.25 against 8.99 mA of differential current per volt of source EMF (0.75 dB less). The CG at L = 0.15 um has an output conductance of 2.54 mS at ff against 1.37 mS at ss, and a gm + gmb of 18.1 against 20.9 mS at nearly the same current (1.82 and 2.00 mA).
- The lower gm raises R_in from 45 to 51 ohm, which lifts the port voltage to which the gain is referred by about 0.5 dB.
- The chain falls 2.3 dB short of (2/pi) G R_L there, against 1.8 dB at ss_085C_1v62_rclow and 1.0 dB at tt, so another 0.5 dB goes in the commutation with the gate swing at 0.405 Vpp.

The loss lies in the CG's output conductance and gm. The core sizes were held for the layout, so Rdiff went from 400 to 490 ohm a half (res_high_po, w = 5.73 um, l = 7.35 um instead of 5.77 um), which takes R_L at tt from 366 to 440 ohm, inside the 300 to 450 ohm budget, and the gain to 8.83 dB. That left 0.61 dB of margin on the extracted core (8.61 dB, ``signoff run signoff/diomix.toml``), so we lengthened the CG pair and its replica in bias.

At 0.18 um the extracted gain rose to 9.82 dB, but the longer channel raised Vdsat, and the CG at ss_085C_1v62_rclow sat 60 mV above Vdsat at the crossing instead of 83 mV. ``make mismatch`` then read 8.07 dB in the worst sample there, because the higher-current samples take the CG toward triode. Sampled chain runs at both high-current corners for 0.15, 0.165 and 0.18 um (``signoff sim benches/mismatch.toml chain --schematic --corner NAME --samples 20``) gave the best worst sample at 0.165 um, which was kept. The CG then sat 74 mV above Vdsat at the crossing at ss_085C_1v62_rclow (``make opcheck``, schematic), and ff_085C_1v62_rclow is now a corner of ``signoff/diomix.toml``. See Gain at ff_085C_1v62_rclow in the design records.

Drawing the core
~~~~~~~~~~~~~~~~

``signoff run signoff/core.toml`` on the first drawing of ``layout/core.py`` failed in five ways:

- Centred contact arrays landed off the 5 nm grid (KLayout rule x.1b). Array origins are now rounded to 5 nm.
- Poly contacts at the sink gate bars and the CG dummy pads sat too close to the p-tap (Magic's licon.9 with psdm.5a, 0.235 um). The channel between the sink rows was widened by 100 nm and the tap below the quad moved up by 100 nm.
- LVS refused the wire-estimate capacitors on xp and xn as ideal elements. They were removed from the core schematic, since extraction now gives those loads.
- With every quad finger through both columns the strips of the two columns line up, so xp and xn could not both run along the channel. They now cross at the centre strip.
- The first ifn bus sat 0.6 um farther from the quad centre than ifp, and glp coupled 0.933 fF to ifp against 0.907 fF to ifn. The buses are now mirrored.

The same run now gives zero DRC errors and an LVS match. See Drawn core in the design records.

IF common mode slow after a fast supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 100 ns supply ramp at ff_n40C_1v98_rchigh left the IF common mode 323 mV high when the start-up bench read it, 5 us after the ramp (``make crossings``, extracted core). The row was met because it judges the reference. Right after the ramp vctl sits near 0.2 V and must climb to 0.63 V, higher than at any locked corner, at about 0.1 V/us, which is the DDA output current of about 1.3 uA into the 12.8 pF compensation capacitor, while the high resistors lower the DDA tails. The precharge timer of the power-down release also runs after a supply ramp, and the start-up bench at that crossing then leaves the common mode 0.23 mV from vcm (power-down release, extracted core). See Power-down figures in the design records.

Model
-----

Model gain 0.8 dB above the chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model took R_L from the IF admittance at the on phase alone and read 13.78 dB at tt against 12.96 dB in the chain (``signoff run signoff/diomix.toml``, extracted core). Near the crossing both switches of a pair conduct, and the IF impedance falls from 441 to 280 ohm a side for a few picoseconds twice a period. R_L now comes from the admittance averaged over the phases (417 ohm at tt), which gives 13.28 dB. The phases went from 32 to 128 at the same time, because 32 put only two samples in each dip. See The model's terms in the design records.

Switch noise taken as thermal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first noise estimate set gamma from the whole noise of the switches at the crossing at 10 MHz and read gamma = 14.3 and NF_DSB = 11.75 dB at tt. At 10 MHz the switches' noise is mostly 1/f, and a slow noise voltage moves the crossings and reaches the output through the mean pair transconductance 2I/(pi A), not through the crossing's g, so weighting it as thermal overstated it about tenfold. ngspice gives each device's 1/f part apart, so the 1/f part now has its own term, and the thermal part gives gamma = 1.54 at tt. The switch term of the reference course notes is partly garbled and was derived again (see The model's terms in the design records).

IIP3 fit that had not settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 7th-order fit of the CG's DC sweep over +-0.4 V read 0.13 dBm at ss_n40C_1v62, where narrower spans and higher orders agree on 0.52 dBm (model bench, extracted core). The fit now spans +-0.2 V, where orders 7 and 9 agree within 0.01 dB.

IF-side fit over too wide a span
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first IF-side deck swept the differential current over what the CG delivers over its own +-0.2 V sweep, +-1.9 mA at tt_027C_1v80. The IF voltage then ran to +-0.6 V, where the loads and the on switches leave saturation, and the fitted cubic changed sign between orders 5, 7 and 9 (development deck at tt_027C_1v80 and ss_n40C_1v62, extracted core). The transfer is straight to about +-0.6 mA, and over +-0.2 to +-0.4 mA orders 7, 9 and 11 agree within 0.05 dB at tt and 0.3 dB at ss_n40C_1v62, so the bench sweeps +-0.3 mA. Two -25 dBm tones, the top of the two-tone record, put about 0.5 mA at the IF. The IF side sees the downconverted current, so its gain a_1 is (2/pi) k_sw |a1|. With |a1| alone its intercept would read about 4 dB lower. At ss_n40C_1v62 the IF side expands while the CG compresses, so the in-phase cascade errs low there, which is the safe side. See Model IIP3 with the IF side in the design records.

Model IIP3 above the two-tone runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the DC sweep's source tied to a fixed common mode the model read 3.97 dBm at tt against -1.18 dBm in the two-tone record (``make record-twotone``, extracted core). The real source reaches the inputs through rfin only, so their common mode is free at the tones' difference frequency, where the pair's second-order products land. A floating source lowered the model by 2.2 dB, to 1.81 dBm at tt and -2.13 dBm at ss_n40C_1v62.

The rest of the gap, 3.0 dB at tt and 1.9 dB at ss_n40C_1v62 (-3.98 dBm in the two-tone record), is not in any quasi-static sweep. At tt the same sweep at 32 frozen phases weighted by the fundamental of the switching gave 1.46 dBm, and the IF load alone has an intercept of about 14 dBm referred to the input (development decks). The cascade with the IF side moves the model by 0.26 dB at most at tt and ss_n40C_1v62. On the merged power-down release the model reads 1.54 and -1.33 dBm there against -1.18 and -2.91 dBm from the two-tone record, still 2.72 and 1.58 dB high, so the 1 dB aim is missed at both. The remaining products come from the switching at RF, which a DC polynomial cannot hold. At the 85 C, 1.62 V corners the IF side sets the intercept, and at ff_085C_1v62_rclow the model lies 0.63 dB under a two-tone run on an earlier bias, within the aim. The iip3 row judges the model, which meets -8 dBm, and the datasheet says that it is optimistic. On the release with the drawn core the transistor runs met -8 dBm with 4.0 dB to spare at the model's worst corner then (ss_n40C_1v62). See Two-tone test of the merged design in the design records.

R17 asked whether the gap is the static chain or the commutation. A two-tone run with the quad held at a frozen phase (``make record-twotone-frozen``, every block but the limiter extracted) gives 1.66 dBm at tt_027C_1v80 and -1.37 dBm at ss_n40C_1v62, against 1.48 and -1.42 dBm from the model's frozen-phase cascade, so the model holds the static chain within 0.2 dB. The model now takes its cubic term from nine DC sweeps across the commutation weighted by the LO's time at each gate state, which moves it only to 1.39 and -1.42 dBm (``signoff sim signoff/diomix.toml model`` at both corners). The two-tone record on the drawn blocks reads -1.28 and -2.85 dBm (``make record-twotone``), so the model is still 2.67 and 1.43 dB high and the 1 dB aim is missed. The missing products are dynamic, made while the switches commutate at RF with xp and the IF nodes moving, which no DC sweep at a held IF voltage can show.

Model deck rows lost in its log
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice writes its notes (gmin stepping) to standard error and the echoed rows to standard output. Read from one stream, a note split an echoed row in two and that phase went missing. The bench now reads standard output alone and fails if any phase is missing. Its check that the devices' noise adds up to the total also passed on any values, because numpy's allclose has an absolute tolerance of 1e-8 by default, far above a noise density in V^2/Hz. The tolerance is now relative only, and a test case holds it.

Model bench on the drawn load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench stopped with "the load's res_high_po resistors make no noise" on the drawn load, because Magic renames the two halves of Rdiff and the drawn dummy resistors, shorted on both heads, make none. The bench now takes every res_high_po body in the load and asks for at least two that make noise. Run: ``signoff sim`` of the model at tt_027C_1v80 on a scratch configuration with the load drawn.

Power-down and wake-up
----------------------

Start-up pull-up on in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the gate of the start-up pull-up xmsu1 left at vss, the pull-up fed its current straight into the power-down pull-down of su, and the vdd current with pd high rose from 1.05 nA to 1.11 uA at tt_027C_1v80 (``signoff sim signoff/diomix.toml pdcur --corner tt_027C_1v80`` on a development copy, extracted core), above the 1 uA budget on its own. The gate is now on pd, so the pull-up is off in power-down and on again as soon as pd falls, and every wake-up re-arms the start-up.

Power-down current of the running limiter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first power-down release the limiter had no switch, and its self-biased inverters drew 1.8 to 2.6 mA from vddlo with pd high, so pd_ua and both power-down rows failed at every corner (``signoff sim signoff/diomix.toml pdcur --corner ALL``, extracted core). The limiter is now fed through one PMOS header (xhd, 1000 um, gate on pd) that both sides share, so they share its drop. Two 32 by 32 um MIMs hold the switched rail through the edge currents. On the merged release the supply current with pd high is 0.039 uA at tt and 4.40 uA at worst, at ff_085C_1v62_rclow, almost all of it the header's leakage (``signoff run signoff/diomix.toml``, core extracted). See Limiter power-down and mismatch and Sign-off of the merged power-down release in the design records.

Wake-up without the precharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the power-down pulls alone, vctl comes down from vdd at the DDA's slew rate, and the wake bench read 8.41, 15.83, 9.97, 6.13, 7.25 and 5.66 us at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ss_085C_1v62_rclow, ff_n40C_1v98 and ff_085C_1v62_rclow (``signoff sim signoff/diomix.toml wake`` on a copy with the precharge disabled by the planted slip, extracted core). ss_n40C_1v62 missed the 10 us limit and every corner missed the 2 us aim. A timer now joins vctl to a replica level vpre for 0.35 to 0.64 us after pd falls, made in cmfb from vbn so that the port lists of bias and cmfb stay as they are. A class-AB DDA output was the other way, and the precharge was chosen because it leaves the DDA and its loop as they were. The wake-up rows are met at every corner and under the 2 us aim. See Wake-up precharge and Power-down figures in the design records.

The planted slip ``tests/faults/precharge_pdb.patch`` feeds pdb instead of pd to the nor gate that makes pre, so pre is high only in power-down, where xprs has no current. On a patched copy wake_time fails at ss_n40C_1v62 (15.83 us, ``signoff sim signoff/diomix.toml wake --corner ss_n40C_1v62,tt_027C_1v80``, extracted core, and 13.80 us in the merged sign-off). The slip does not move the power-down current.

Precharge level 31 mV high
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first replica had seven tail units (140 uA at tt) and left vpre at 0.480 V against a settled vctl of 0.449 V at tt_027C_1v80 (development wake deck, extracted core). The IF common mode then stood at 0.25 V when the precharge ended, and the DDA took another 0.2 us to slew the rest. Eight units bring vpre to 0.458 V. One unit moves vpre by about 22 mV at tt, so a ninth would leave it about 13 mV under the settled level, and we kept eight.

Trapezoidal ringing read as settling time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 10 ns step the trapezoidal rule made v(ns) alternate between 0.0767 and 0.0797 V from one step to the next at ff_n40C_1v98, and the wake bench read 0.27 us for the reference instead of 0.022 us. The reference is steady at 0.0783 V with Gear integration, so the wake bench now uses ``option method=gear``.

Negative vdd current at ss_n40C_1v62
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pd_vdd_ua read -0.48 nA at ss_n40C_1v62 (``signoff sim signoff/diomix.toml pdcur``, extracted core). The vdd current carries about 3.9 uA peak at 2.4 GHz, and its mean over a 10 ns window moved between -3.3 and +1.4 nA along a 100 ns run, so the figure is good to a few nA only. Most of the ripple comes with the running limiter. With vddlo at 0 V it falls to 0.05 uA peak and the vdd current reads 0.08 nA at ss_n40C_1v62 and 1.8 nA at tt_027C_1v80 (development copy of the pdcur bench, 100 ns run, last 10 ns). A sum that stays negative would fail a lone maximum, so pd_ua was read again on the merged release with the limiter switched, 0.0004 uA at ss_n40C_1v62 (``signoff run signoff/diomix.toml``, core extracted).

Drawn periphery
---------------

Unless another command is named, the run is ``signoff run signoff/NAME.toml --only drc,lvs,pex -j 2`` on the block named, and the areas and figures that moved are in Drawn periphery's areas and the figures that moved in the design records.

Row-end dummies counted by LVS (bias)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bias drawing put the row-end dummy fingers on the shared gate bar, and LVS found 17 nfet against 15 and 10 pfet against 9. signoff drops a dummy only when its gate, source and drain share one net. Each dummy now has its own contacted pad, joined in li to its outer strip.

Implants and plates too close (bias, lolim, cmfb)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- res_high_po bodies 0.38 um apart in bias left their NPC and PSDM too close (npc.2, psdm.1). One NPC, PSDM and RPM box now covers the whole resistor row.
- In lolim each resistor's p+ implant stood 265 nm from the implant of the vss rail tap, where 380 nm is needed (psdm.1). The resistors and the ring moved down by 300 nm.
- MIM bottom plates 0.6 um apart failed capm.2b (1.2 um), and met3 feeds within 1.34 um of a capm failed capm.11. Plates are now 1.6 um apart, and feeds end 1.8 um from the capm and reach the top plate on met4.
- A PMOS dummy pad in bias had its poly contact 0.2 um from p+ diffusion, where licon.9 with psdm.5a wants 0.235 um. The pad moved up by 50 nm.

Shared helpers that failed DRC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- ``fingers()`` put the gate bar of a 0.165 um device off the 5 nm grid (x.1b, xmcgr in bias). The bar is now centred on the grid.
- ``via()`` left 65 nm of met3 around via3 (via3.5), and a stack from met2 to met4 left a met3 pad under the met3 area rule (m3.6). ``via()`` now encloses via3 by 90 nm, and ``via_to_met4()`` widens the pad to 500 nm for the stacks that reach a MIM top plate (lolim, cmfb, rfin).

Shorts in the CMFB drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

- LVS found one PMOS missing and x merged with y. The mirror's diode drain nearest the axis sat 80 nm from the pair's y drain, and its drop to the x track ran through the y via. The two diode drains nearest the axis now reach their track through the gate bar only.
- pex refused the cell with vdd and vctl shorted, because vctl left at the right edge on met2 across the met2 line joining the two n-tap rails. vctl now leaves at the top on its met3 riser.
- LVS split the timer node tm in two, because its met2 track ended at the 2 pF strap. The track now runs from the resistor end to the tm riser.

Latch-up reach (load, lolim)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's LU.3 flagged p-diffusion more than 15 um from an n-tap at the lower ends of the load's 15 um fingers, with only a rail above them, and at the ends of the limiter header's single row of 20 um fingers. Taps beside the load's dummy resistors and n-taps up both ends of the header row now cover them. Run: ``--only drc`` on each block.

A typed resistor length fails LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planned bias fault was a resistor drawn at a typed length, which LVS was expected to pass. With rs drawn at 28.5 um LVS fails ("xrs is res_high_po W=2.82 L=25.8 in the schematic and W=2.82 L=28.5 in the layout"), because signoff holds resistor sizes to 1 %. It holds a bent resistor to 1 % as well unless the schematic carries ``b``, and a U-shaped rs with 13 um legs extracted at 29.82 um and failed. The slip that LVS passes is a body split in series through a shared middle head, since LVS sums series lengths while the extra head moves the value. That split is the planted fault ``bias_rs_split``, caught by bias_current at ss_n40C_1v62 (202.92 uA against 207.7 uA, ``signoff sim signoff/bias.toml biasop`` on the patched copy).

Run time of per-finger extractions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts each finger as a device of its own. With the bias drawn (312 devices against 34) the chain at tt_027C_1v80 took 8 min 27 s against 2 min 50 s for the same netlist with its parallel fingers merged, for 13.0147 and 13.0148 dB (``signoff sim`` of the chain on two scratch configurations with the bias drawn). With the limiter's header as 250 fingers of 4 um, the chain at ff_085C_1v62_rclow took 456 s against 187 s on the schematic limiter, and ``signoff run signoff/lolim.toml`` 1341 s. Two fixes were taken:

- ``make extracted`` writes each periphery block's extraction with its parallel fingers merged (``python3 -m diomix.netlist``), and ``signoff/diomix.toml`` simulates these netlists, which signoff matches against the schematics with all of Magic's capacitance in them. The blocks' own configurations sign off Magic's netlists as they are.
- The header is 50 fingers of 20 um (w=1000 nf=50), which moves no figure on the schematic (72.67 against 72.72 ps of slowest edge at ss_085C_1v62, ``signoff sim signoff/lolim.toml lolim --schematic``), and ``signoff run signoff/lolim.toml`` fell to 524 s.

Wiring goals out of reach (load, rfin)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- ``load.wiring_fF`` reads 130.9 fF against the goal of 100 fF (173 fF on the first drawing, before Rdiff was packed under the sources and the dummy resistors were narrowed). 61 fF of it is the n-well to the substrate under the PMOS sources and Rdiff, whose bodies sit on vdd, and the IF pins carry 24.9 fF each against their 0.3 pF budget. The well and the contact fringe of the twenty 15 um fingers put the floor of this schematic near 110 fF.
- ``rfin.wiring_fF`` reads 1203 fF against 120 fF. Magic extracts, beside each MIM device, the met4-to-met3 overlap of its own plates (502 fF for each 77 um MIM, about 0.085 fF/um2), and each bottom plate carries 88 fF to the substrate on the pin side. The straps and plate edges give 23 fF, and sp and sn carry 11.7 fF each.
- The same plate overlap is simulated on every MIM of the extracted blocks, about 4 % more capacitance than the device. It moves the rfin coupling from 12.0 to 12.5 pF and the CMFB compensation by the same share.

Both goals stand in ``signoff/pending``.

Planted faults
--------------

Rdiff at half its value caught by a small margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/rdiff_half.patch`` types both halves of Rdiff at twice their width (w = 11.46 instead of 5.73 um, l = 7.35 um kept). It was planned when it gave about 6.0 dB, before Rdiff was raised to 490 ohm a half and the CG lengthened. With those changes it gave 7.58 dB at tt_027C_1v80 on the schematic (a development copy of the cells) and 7.75 dB on the extracted core (``signoff sim signoff/diomix.toml chain --corner tt_027C_1v80`` on a patched copy), only 0.25 dB under conversion_gain_typical. One model bench on the patched copy reads cg_model_db = 7.94 dB against 13.28 dB, a move of -5.34 dB, so the model follows the slip within 0.18 dB, with R_L falling from 417 to 225 ohm. The fault is now judged on conversion_gain at every corner. In the merged sign-off it read 8.03 dB at ss_n40C_1v62, where the new bias and limiter had raised the gain by 0.65 dB, and is caught at the other five corners. A further gain increase would let the slip pass, and the fault check would then fail the sign-off rather than pass it silently.

Faults on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~

With cmfb and load extracted in ``signoff/diomix.toml``, a patch on their schematics alone no longer changed what was simulated. The three patches now make the same slip in the layout script as in the schematic, so that LVS still matches, and their build is ``make layout extracted``. On the drawn CMFB the swapped sense latches the IF common mode near the supply rather than near 0 V, and the chain at tt_027C_1v80 reads -26.26 dB with the common mode 900 mV above vcm (``signoff sim`` of the chain on a patched copy with cmfb and load drawn). On the merged release with only the core drawn cmfb_polarity had read -2.94 dB (-26.19 dB before), which conversion_gain_typical still caught.

Quadrature variant
------------------

Divider outputs too weak for the phase gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first lodiv was sized on its own bench with 20 fF on each output. Joined to lophase, whose NAND inputs take about 67 fF each, the last converter stage (2/4 um) left ip and qp between 0.05 and 1.29 V, the NANDs never switched and the IQ chain gave -35.5 dB at tt_027C_1v80 (``signoff sim signoff/diomix_iq.toml chain``). The second and last stages now taper up (3/4.2 and 5/10 um), and the lodiv bench drives the real phase gates.

Divider current over its budget after the taper
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 4/5.6 and 8/16 um converter stages the divider drew 3.58 mA at tt_027C_1v80 against 3.0 mA, and 3.32 mA with 3/4.2 and 6/12 um (lophase bench, divider supply). The latch tails went from 24 to 18 units of vbn (0.46 to 0.34 mA a latch) and the last stage to 5/10 um, which gives 2.98 mA on the lophase bench and 2.999 mA on the lodiv bench. The CML swing falls to 0.36 V at 600 mV and 0.31 V at 300 mV peak differential, still over 0.3 V at tt.

Phase overlap set by the divider's own edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase gates were sized on ideal 25 ps inputs, with 5.4 ps of overlap at tt. On the divider's outputs the overlap read 12.0 ps and the pulses 27.9 % wide, over the 26.5 % limit. The top NMOS of each NAND sets the start of the next pulse against the end of the last: 6 um gave a 6.2 ps gap, 9 um 9.1 ps and 8.5 um 4.65 ps of overlap with 26.16 % pulses (``signoff sim signoff/diomix_iq.toml lophase --corner tt_027C_1v80`` after each change, together with the divider changes above). The overlap moves by several ps for each um and with the divider's tail current, so it must be checked again at every corner.

Phase gates too slow at ss_085C_1v62 in the first sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first lophase used 6/11 um NANDs, a 12/32 um driver and the limiter's 5.9 and 7 um MIMs. At ss_085C_1v62 its pulses never reached their level (0.28 Vpp, 17.4 % wide, a 31.6 ps gap), because the 44 um driver input sat behind a stack of two 6 um NMOS. The coupling and shunt are now 4.75 and 4.8 um, the driver 11/28 um and the NAND wider (``signoff sim`` of the block bench ``benches/iq/lophase_alone.sp`` at ss_085C_1v62). With both stack NMOS at 12 um the overlap followed the corner (5.3 ps at tt, 0.95 ps at ss_085C_1v62), so the bottom NMOS is now 20 um and the lead PMOS 2 um.

vblq pulled down when the gates start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the LO starts, the four drivers' mean output moves from their quiescent level to a quarter of vddlo, and the coupling MIMs carry that step onto the gates and through their 10 kohm resistors into vblq. vblq falls from 1.290 V to 1.221 V in 5 ns and recovers with a time constant of tens of ns (1.276 V at 60 ns at tt_027C_1v80, lophase bench). The lophase bench runs 60 ns, where vblq is still 12 mV inside its 20 mV row, and the chain's 150 ns settle covers it.

vblq not following the gate swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first vblq leg took its offset from the constant-gm reference alone, a threshold step plus I R, so it read 93.0 mV at ff_n40C_1v98 and 132.7 mV at ff_085C_1v62_rclow, where V_sw/4 follows vddlo to about 124 and 101 mV. A sink of about (vdd - Vgs)/118 kohm on the replica, with the replica resistor trimmed to 42.2 um, gives the offset a supply slope, with the worst error 15 mV at ss_n40C_1v62 (``opcheck`` with the gates driven from sources, every corner). The sink reads vdd, so it follows V_sw only while vddlo equals vdd, and the MIM corner still moves V_sw.

The divider does not free-run with no LO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan expected the CML loop to oscillate with no LO (R19). At tt_027C_1v80 the first-cut lodiv holds a static state instead (``benches/iq/lodiv_free.sp``, 30 to 50 ns, ip between 1.54 and 1.82 V, 1.69 mA), presumably because the regeneration pairs are as strong as the data pairs. The start-up and wake-up benches still hold vddlo at 0 V, and the free-running frequency the datasheet should give does not exist at tt.

A listed parent hides its child's layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bias_iq instantiates bias. With both in the library list, signoff ran bias as a schematic under bias_iq. ``signoff/diomix_iq.toml`` lists the leaf blocks only, so bias runs as its merged extraction and bias_iq is read from ``cells/bias_iq.spice`` through ``cells/diomix_iq.spice``. The IQ operating-point bench therefore probes only the vblq leg that bias_iq adds, since the extracted bias has renumbered devices.

An overlap measure that missed a gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first overlap figure of the gate-driven development chain paired each g90 rise with the next g0 fall, so a 3 ps gap read 413.7 ps. It now pairs each rise with the nearest fall (``tests/test_iqdev.py``, a case with a gap).

Records older than the design
-----------------------------

- The crossing runs were made again on the drawn blocks (``make crossings``, ``doc/records/crossings.csv``). Every row that holds at every corner is met at the four crossings, and the one-corner budgets are printed there and not judged. The gate swing reads 0.402 to 0.568 Vpp against 0.4 to 0.5 Vpp, over at ff_085C_1v98 and ff_n40C_1v98_rchigh, as a stretch row.
- The two-tone record was made again on the drawn blocks, beside the new frozen-phase record. The CG headroom over 20 mismatch samples was made on the present schematics (``doc/records/mismatch_opcheck.csv``).
- The long records other than the two-tone test and S11 (gain against IF and LO amplitude, isolation samples), the noise shares of ``make noise-record`` and the gain and duty parts of the mismatch record are those of earlier releases, as the design records say. The S11 record files were made with every block extracted, so the S11 table in the design records (Input S11 from 0.5 to 3 GHz) is older than those files.
- The limiter's 20-sample duty record comes from the resized limiter with the bias before the mirror change, and the limiter was never sampled at ss_085C_1v62_rclow.
