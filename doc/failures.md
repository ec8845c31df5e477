# Design failures

Each failure met while building Coquina, with its cause and fix. Every figure comes from a schematic simulation: a design run of the block's own bench while it was built, or, where a row says so, the sign-off run of .ci/run on a clean clone of commit dbbcd91.

## Logic and cosimulation

| Failure | Cause | Fix |
|---|---|---|
| The wrapper for d_cosim did not compile with one 79-bit output vector. | ngspice's Verilator shim reads each port through `int` bit masks, so a port of more than 32 bits becomes a wide Verilator type that it cannot address. | The outputs are split into one 15-bit and four 16-bit vectors, and the build checks their order against the netlist (scripts/check_cosim_ports.py). |
| The first frame after reset converted at gain 1 with range high, and code_range reported gain 1. | rst_n was released before the first clock edge, so g8 took its last value in reset from a range synchroniser that had not yet filled. | The bench holds rst_n low over two rising edges. rst_n must be held for at least two clock cycles, as the datasheet states. |

## PGA

| Failure | Cause | Fix |
|---|---|---|
| ngspice stopped at ss_cold with "Pclm is not positive". | The bias detector's pull-up was one pfet_01v8 of w = 0.42 um and l = 20 um, outside the model's fitted range. | Two devices of l = 10 um in series. |
| bias_ok read low with the bias present. | The first pull-up (w = 0.42 um, l = 8 um) gave 1.1 uA, more than the 1 uA copy of the bias. | A weaker stacked pull-up (0.40 to 0.72 uA over corners) against a 2 uA copy. |
| Phase margin at gain 1 was 48 degrees at tt. | The gain-1 tap's 55 kOhm against about 0.25 pF of op-amp input capacitance adds a pole near the unity-gain frequency. | Nulling resistor of about 18 kOhm and Cc of about 4.3 pF, which place a left-half-plane zero near the output pole. |
| Mirror currents and the unity-gain frequency read 15 % off in hand runs. | Hand runs lacked `set ngbehavior=hsa`, which changes how the kit's nf is read. | Hand runs use the same start-up file as sign-off. |
| The THD reader refused the waveform files as non-uniform. | ngspice writes 9 digits by default, too few for a 1 ppm check of the time step. | The deck sets numdgt=12. |
| The THD post found no waveform file. | signoff starts a post script in the project root, not in the run folder. | The configuration passes $SIGNOFF_DIR/thd_g1.txt and $SIGNOFF_DIR/thd_g8.txt. |

## Core and phase

| Failure | Cause | Fix |
|---|---|---|
| ngspice found no model for small lvt PMOS switches. | pfet_01v8_lvt has no model bin below l = 0.35 um. | Every lvt PMOS has l of 0.35 um or more. |
| The comparator's reset kick drove the isolated vs above vdd, and vs lost 7 LSB a cycle at 1.4 V. | Ø1 and Ø2 opened together with the comparator's reset, so the reset charge landed on vs alone and forward-biased its junctions. | Ø1 and Ø2 open one phase delay after clkc falls, so the reset charge returns to C1 and C2. |
| The bit 9 decision was offset by about 0.4 LSB against later bits. | The comparator's tail node floated during reset, so the gate charge on vs depended on how long the reset had lasted. | The tail is precharged to vdd during reset. |
| The comparator integrated for only 23 to 37 ns at tt, and the pair was too weak at 0.4 V at ss_cold. | A narrow pair (w = 40, l = 0.5 um) on a long-channel tail. | A wide l = 1 um pair on a clocked 1 uA tail mirror: 111 ns or more at ff_hot. |
| The sampling switch leaked 105 pA at ff_hot. | NMOS drain junction leakage and PMOS subthreshold current near 1.4 V compete. | A narrow NMOS and a 0.5 um PMOS. |
| Whole-channel codes were off by up to 7 LSB at tt on the fine sweep. | The comparator's pair draws up to 11 mV of gate charge from both inputs while it evaluates. vdac recovers through the string while vs cannot, so a slow decision sees up to 10 LSB of false input. | The logic opens every column gate while a comparison is requested, so vdac holds on its 16 pF as vs does and the gate charge moves both inputs alike. The gates' own charge then shifts vdac by about -1.2 to -1.9 mV, mostly as a gain error. |
| With the column gates blanked, a comparison with 10 LSB of input still ended in the wrong state. | The SR latch's NAND gates loaded xa and xb directly, and their switching edge coupled back into the StrongARM outputs and drove its regeneration the wrong way. | Two inverters between each StrongARM output and the latch. |
| The StrongARM did not hold its decision: the losing output stalled near the tail node (about 0.6 V), the winning one fell 110 to 120 ns later, and decisions with 154 mV to 299 mV of input were lost or read the wrong way in whole-channel runs. | Its clocked 1 uA tail limits the current through the latch too, so the latch never regenerates to the rails. A current-limited tail cannot both integrate for 50 ns and hold its outputs. | A double-tail comparator: a first stage integrates on its own drains (dip, dim), and a latch with its own clocked pfet tail regenerates rail to rail and holds until reset. The rows above on the StrongARM's tail and its two output inverters describe the replaced first cut. |
| The first double-tail try left 35 to 100 ns after clk before its pair conducted. | A clocked tail switch let the floating tail rise about 0.4 V during reset. | No tail switch: the pair conducts through its reset pfets while clk is low, so integration starts as clk rises. |
| Integration at vs = 0.4 V at ss_cold took three to five times as long as at ff_hot. | The lvt pair's own subthreshold current, not the tail, sets the current there. | A weaker tail (about 0.5 uA at tt), close to the pair's own current at that corner. |
| Integration at vs = 1.4 V took two to three times as long as at 0.9 V. | With a weak latch pull-up, dip and dim fell below the tail voltage, so the pair went into triode and dragged its large tail node. | A strong latch pull-up against narrow reset devices of the latch, so the latch releases while dip and dim are still near 1.4 V. |
| Comparator decisions at 0.25 LSB came out wrong in the comparator bench, and the hold bench's pedestal bow read 0.49 to 0.67 LSB. | ngspice's default tolerance (reltol = 1e-3) lets a node held on 16 pF move by a fraction of a millivolt between solutions, about as much as the effect measured. | The comparator bench runs at reltol = 1e-6 with a 5 ns step, and the hold bench at reltol = 1e-4, where 1e-4 and 1e-5 agreed within 0.03 mV. |
| The comparator bench's trip search missed the trip point at 1.3625 V and 1.4 V at ff_hot. | The column gate's turn-off moves vdac by 5 to 6 LSB at the ends of the range, outside a ±4 LSB search. | A ±16 LSB search over ten comparisons. |
| The held value bowed by 0.32 LSB after endpoint correction at ff_hot (hold bench). | The half switches' charge lost to vin at sampling and the Ø0 charge left on vs bend opposite ways between 0.9 V and 1.13 V. | The half switches' nmos narrowed from 10 um to 7.5 um: 0.25 LSB, and the slower Ø0 edges below. |
| In whole-channel runs the double-tail comparator read inputs of 3 to 13 LSB the wrong way, and stalled for a microsecond at mid-rail with 1 LSB, while its bench found no wrong decision. | Its latch was released gradually as dip and dim fell, which leaves it weakly regenerative for tens of ns; at the channel's default tolerances ngspice took steps of 20 to 40 ns there and resolved it either way. The bench ran at reltol = 1e-6 and left unresolved comparisons out of its figures. | The latch's tail is switched on by a sharp strobe, timed by a copy of the tail current on 80 fF, and 100 fF on each latch output slows its regeneration to a few ns, so the steps follow it. The bench counts an unresolved comparison against held. |
| A strong tail switched on together with the latch strobe read a 157 LSB input the wrong way in the channel, and gave 21 LSB of kickback and 0.7 LSB of offset bow in the comparator bench. | It pulled dip and dim to ground within 2 ns of the strobe, which erased the difference that the latch was to resolve and kicked both inputs through the pair's gate capacitance. | No strong tail: the latch holds its outputs against the hold devices with its own clocked tail. |
| The held network lost about 220 pA at ff_hot, so the held value fell 0.34 mV over nine bit cycles. | n+ junctions to the substrate leak about 100 times more a square micron than p+ junctions to the well at 125 C. | An off pfet_01v8_lvt of 34 um on top1 and on top2, which is bare p+ diffusion, and the outer fingers of the Ø0 pmos on vs: -7 to +7 pA over 0.4 V to 1.4 V. |
| The hold bench showed 0.1 to 0.15 mV of drift at reltol = 1e-4 that did not come from the switches. | Each comparator firing left 10 to 20 uV on vs at that tolerance. | The hold bench runs at reltol = 1e-5, where a firing leaves 4 to 8 uV. |
| The held value bowed 0.26 LSB at ff_hot. | Ø0's level-dependent channel charge landed on the isolated vs. | Ø0's buffers have l = 1 um, so its edges are slow and most of that charge drains back to vin: 0.11 LSB. |
| On the extracted core the hold bow was 0.244 to 0.249 LSB at ff_hot against 0.133 at tt (design runs of signoff/core.toml, 1 kOhm hold bench). | Wiring coupled the sampling switch's slow gate tracks to their neighbours (ph0b to ph0n 16.5 fF, ph0n to ph1b 12 fF, ph0b to outp 10.5 fF) and bent the edge that opens the switch; with only those capacitors removed from the extracted netlist the bow fell to 0.162. | The channel's track order puts a shield or a quiet net beside each Ø0 gate track: 0.078 to 0.165 LSB on the same bench. |
| Magic extracted each off balance pmos with about 35 um2 and 248 um of p+ instead of 23 um2 and 158 um. | A device whose drain and source are on one net gets the node's whole diffusion counted again. | The balance pmos has its drain on top1 or top2 and its source on vs, both on the held network; the extracted areas now equal the schematic's. |
| With the balance pmos replaced by a bare p+ strip of the same area and edge, hold_drift was 0.416 LSB at ff_hot against 0.25 (0.132 with the pmos, schematic hold bench). | Most of the current that returns the n+ junction leakage flows under the balance device's gate edges, not through its junction. | The gated device was kept and drawn with its source on vs: drift 0.134 LSB at ff_hot on the schematic. |
| On the extracted core the comparator took 520 ns to decide at vs = 0.4 V at ss_cold against 500, and one run read a held output of exactly 0 (design runs of `signoff sim ... comparator`). | About 50 fF of wiring on dip and dim and 35 fF on dly came on top of their 32 fF and 55 fF of MIM, and at 0.4 V the starved tail makes dip and dim the limit. | MIMs of 2 x 2 um on dip and dim and 3 x 3 um on dly, and dly between shields: 298 ns at ss_cold in the clean-clone sign-off run of commit de78448. |
| At the crossed corner sf_hot (sf, 1.71 V, 125 C) every comparison at vs = 1.36 V and 1.4 V was undecided (crossed-corner runs, extracted core). | At 1.4 V dip and dim fall only to about 1.0 V during the comparison, so the hold nmos stay on, and at sf (fast nmos, slow pmos) minimum-length hold devices kept the winning latch output below 95 % of vdd. Hold devices of 1 um decided, but moved the trip point by 3 to 4 LSB, because the latch's own imbalance then outweighed them. | Hold devices of 0.5 um: every comparator row met at the three corners and at all eight crossings on the extracted core. |
| At the crossed corner fs_hot the sampling switch leaked 510 pA against 100 (doc/crossed_corners.md). | 505 pA of it was channel leakage of its 20 um by 0.5 um lvt pmos with vin at 1.4 V, for the reason of the DAC's fs_hot leakage below. | Not mended. A pmos of about 40 um by 1.0 um is estimated at about 85 pA; it quadruples the gate area, so the hold bow must be run again with it. |
| The coarse sweep at ff_hot converted its end levels 1 to 2 LSB inside the line of its inner levels (code_error_coarse 2 LSB, clean-clone run of commit e2f6b3a), while the hold, dac_error and comparator benches summed to about 0.4 LSB. | In single conversions with waveforms saved (ff_hot, gain 1), the held value stood +0.12, +1.05 and +0.84 mV above vpga at 0.47, 0.90 and 1.33 V, a bow of about 0.6 LSB. The hold bench fed vin through 1 kOhm from an ideal source, but at the half switches' opening edge the PGA's closed-loop output impedance is far higher, so more of their channel charge went onto C1 and C2. The hold bench driven by the PGA itself gave the channel's figures and a bow of 0.57 LSB. | The hold bench is driven by the PGA at gain 1 from the bridge arms, and the op-amp's output carries about 4 pF of MIM, which takes the switches' charge at their edge: 0.083 to 0.108 LSB of bow over the three corners on the schematic (`signoff sim ... hold`, commit 3ae1c7f), and phase margin at least 66.8 degrees. |
| With the PGA's output held by 4 pF, the coarse sweep at ff_hot still missed by 2 LSB (`signoff sim ... sweep_coarse`, commit 3ae1c7f), and in single conversions the held value at the last comparisons stood -1.54, +1.14 and +1.15 mV from vpga at 0.47, 0.90 and 1.33 V. | The comparator's first stage conducts while it is reset, and vdac carries the preset tap (code 512) through sampling, so the input device on vs is on or off at the sampling instant depending on whether vs is above or below 0.9 V. Its gate charge is part of the charge held on vs, and at the last comparisons, with vdac within a few LSB of vs, the device is half on at every level. The hold bench had kept vdac 5 mV above vs throughout and could not see this. With vdac on the preset tap through sampling it showed a bow of 0.73, 0.65 and 0.87 LSB at tt, ss_cold and ff_hot (`signoff sim ... hold`, commit a70573f, extracted core). | The hold bench holds vdac on the preset tap through sampling. Narrower pairs were tried first and not kept: on the schematic at ff_hot, 15 um at l = 1 um gave 0.356 LSB, 15 um at l = 0.5 um 0.218 and 6 um at l = 1 um 0.205 (0.213 at tt). Drawn and extracted, the 6 um pair passed DRC and LVS but bowed 0.218 to 0.238 LSB, and at ss_cold the comparator bench found no trip point at one level. Kept: a minimum pmos (xtu) holds the first stage's tail at vdd while Ø0 is on, so both input devices are off at the sampling instant at every level; the tail is released when Ø0 opens, more than 1 us before the first comparison. Hold bench, extracted core (`signoff sim ... hold`): 0.110, 0.154 and 0.083 LSB at tt, ss_cold and ff_hot on commit afd3d57, 0.113, 0.155 and 0.057 LSB on commit 2d831bc, whose drawing moved the tail track. In the clean-clone sign-off run of commit c003c1a the fine sweep's mismatch samples gave 1, 1, 1, 1 and 0 LSB. |
| With the tail held high while Ø0 samples, the comparator bench at ff_hot bracketed one level's trip point only within 3.7 LSB and read an offset bow of 0.50 LSB (`signoff sim ... comparator`, extracted core of commit afd3d57 with the bench of the commit before it). | The bench's search started from its first comparison, whose trial follows top1 as sampled. vs first meets C1 and C2 together in that comparison, and the held value there differs from that of the later comparisons by a few LSB, level by level (-1.5 against +2.2 LSB at 0.669 V); the first decision then sent the search away from the trip point. | The search leaves the offset alone after comparison 0 and runs over comparisons 1 to 10, and the timed decisions follow at 11 to 13. Extracted core, commit afd3d57: offset bow 0.057 to 0.065 LSB, every bracket about 0.03 LSB. A bracket wider than 0.1 LSB now voids the run, because the wide one had still given a figure. |
| With the tail pull-up drawn, comparator_kickback rose from 0.119 to 0.168 LSB at ss_cold and missed at the crossings sf_cold (0.215) and ss_rc_low (0.234), with the same figure on the schematic before and after (0.084 LSB at ss_cold). Extracted core, `signoff sim ... comparator`, commit afd3d57 and its crossed runs. | The pull-up sat mid-row among the pmos devices, so the tail track ran across the channel between strobeb and top, whose coupling to it rose from 1.8 to 4.1 fF; the latch's edges reached vs through the pair. | The pull-up is drawn last in the pmos row, beside the pair, and the tail track lies between ph0b and vdd (commit 2d831bc): 0.116, 0.132 and 0.110 LSB at tt, ss_cold and ff_hot, and 0.184 and 0.146 LSB at the crossings sf_cold and ss_rc_low, extracted core. |
| A 20.74 fC strike on vs between two comparisons, with C1 and C2 isolated, moved vs - vdac at the next comparison by 2.05 LSB at ff_cold_high (ff, 1.89 V, -40 C) and 2.02 LSB at ff_cold, against 2, and by 1.98 LSB at ff_hot (strike_between, extracted core, commit 934b70b). The strike bench had struck vs only during comparisons. | vs alone is about 0.22 pF, so the strike lifted it by about 90 mV. The comparator's first stage conducts in reset, so its tail followed vs and the input device on vdac gave up gate charge to the string. The column gates open before C2 reconnects, so as vs fell back that device took the charge from the held vdac, about 0.6 LSB at the next comparison. | One 1 pF MIM unit on vs, drawn under the nmos group: 1.47 LSB at both crossings and 1.28, 1.14 and 1.46 LSB at tt, ss_cold and ff_hot (commit 221e0de). |

## Whole-channel simulation

| Failure | Cause | Fix |
|---|---|---|
| One conversion had not finished after 20 minutes of CPU. | The tran line's 5 ns step also capped the largest time step, and the default sparse solver was slow on the string. | `.options klu` and a step limit of 100 ns: about 300 s of CPU a conversion at tt, still six times the plan's 45 s. |
| At ff_hot the third frame of each three-frame run converted 200 to 369 codes off (fine range); the first two frames were within 5 codes. | The StrongARM latched the wrong way with 193 mV and 299 mV of input (design review, finding 19); the frame position was not the cause. | The comparator of the core and phase section above. |
| A C2 strike (negative) mid-conversion at ff_hot moved the code by 253 LSB, and a vs strike in the bit 9 comparison at ss_cold by 15 LSB. | The struck frame was compared with an unstruck frame at another position in its run, the vs strike landed before the first cut's pair conducted, and the first cut's comparator lost decisions by itself (findings 19 to 21). | Each struck frame is compared with an unstruck frame of its level at the same position, vs is struck from the pair's own conduction, and the comparator was replaced. |
| The comparator bench gave no figure at any corner under sign-off. | Its timed decisions look for cmp edges after each clkc edge, and with vdac fed through 7 kOhm the decisions at 0.25 LSB did not come out as the bench expects, so the measures tcmp and cend found nothing and signoff voided the run. | The bench holds vdac on 16 pF behind a column gate, as the channel does, and finds each level's trip point by a search before it times decisions at 0.25 LSB either side. |
| Restoring trtol to 7 in channel runs (`set xtrtol=7`) halved the CPU of a conversion but moved the held value by 2 mV and let the comparator resolve the wrong way. | With XSPICE devices present ngspice lowers trtol to 1; at 7 the steps across the sampling edges and the comparator's regeneration grew to tens of ns. | Channel runs keep ngspice's trtol of 1 for XSPICE circuits. |
| `.options bypass=1` in channel runs moved the held value by 0.3 mV. | Bypassed devices keep their old charge. | No bypass in channel runs. |
| With `method=gear` a 20 mV fine-range input converted to 960 instead of about 667. | Not found. Trapezoidal integration gives the expected code, and loose tolerances (reltol = 3e-3) moved it by 12 codes. | Channel runs keep trapezoidal integration and the default tolerances. |
| The strike bench placed its vs strikes about 200 ns before the bit 9 and bit 0 comparisons began (clean-clone run of commit e2f6b3a). | They were timed from a 20 mV fall of the comparator's dip node, which that node reached 6 ns after the falling clock edge. | Conduction is timed by the core's own clock, which releases the pair's drains. |
| A positive strike on C2 mid-conversion at tt moved the code by 18 LSB, and a negative vs strike at ss_cold by 6 LSB, both in the third frame of a run (clean-clone run of commit e2f6b3a). With the vs strikes timed from the core's clock (strike bench of commit 9216468 outside sign-off), a vs strike moved the code by 21 LSB at tt and 18 LSB at ss_cold, and a vdac strike by 4 LSB at tt. Each moved code sat where the held value would be after about 14 times the strike's charge. | The strike was an ngspice exp source of 100 ps, which sets no time step of its own. Inside a step of nanoseconds it was sampled at a few points, so the trapezoidal rule counted its charge as nothing or as many times its value, depending on where the steps fell. A 16 pF test node moved by 0 mV with the channel's step limit and by the expected 1.2 mV with a 1 ns limit. | The strike is a pwl source with 16 corners on the same double exponential, scaled so that its trapezoids hold exactly 20.74 fC, and ngspice steps onto every corner. Strike bench at tt on the schematic (`signoff sim`, commit 30e9e06): 1 LSB at most, vdac 0, quiet 0. Clean-clone sign-off run of commit de78448, extracted core: 2, 1 and 2 LSB at tt, ss_cold and ff_hot, vdac and quiet 0. |
| A strike run at tt and at ss_cold, outside sign-off, lost its first reference run. | Both reference runs start together in a fresh folder, and both tried to make the link to the logic library there. | A link that already exists is left as it is. |

## DAC

| Failure | Cause | Fix |
|---|---|---|
| The bit 8 step settled to 1.98 LSB in 1.2 us at ss_cold. | Wide tap switches and column gates hung about 44 pF of junction on vdac instead of 18 pF. | Tap switches graded by row to the least width that keeps 1.4 kOhm of path at ss_cold, two fingers with the shared drain on the line, 40 um column gates: 0.225 LSB. |
| A DAC transient of one conversion took 370 s of CPU. | The default sparse solver spent about 9 ms an iteration factoring the string, and a 10 ns step in the tran line also capped the time step. | `.options klu` in every whole-channel and DAC transient, and no small step cap. |
| The tap leakage figure was biased by 0.06 LSB. | The bench estimated the unloaded vdac from the mean of +1 uA and -1 uA test currents, which the switch's nonlinearity skews. | A point with no test current. |
| With the column gates open during each comparison, vdac bowed 0.88 LSB at ss_cold after endpoint correction (dac_error bench). | The 40 um column gates' channel charge lands on vdac as they open, because its 16 pF is the lower impedance; the pfet's charge bows it at ss_cold and the nfet's at ff_hot. | Column gates of nfet 12 um and pfet 20 um, and one switch polarity a row (nfet on rows 0 to 14, pfet on rows 15 to 31): 0.35, 0.47 and 0.27 LSB at tt, ss_cold and ff_hot. |
| Half-size dummy column gates drove the ss_cold DAC transient to "timestep too small", and no dummy size cancelled the charge at every corner. | The share of channel charge that lands on vdac moved from about 0.5 to 0.85 over the corners. | No dummies; narrower gates instead. |
| The DAC settling figure read 0.31 LSB at tt when judged at the column gate's threshold crossing. | The time step spanned the gate's own edge, so part of its channel charge was counted as settling error. | Settling is judged where the column input starts to fall, one inverter delay before the gates open. |
| `.options bypass=1` moved the settling figure from 0.031 to 0.119 LSB on the first-cut DAC. | Devices whose terminals moved less than the tolerance keep their old charge. | No bypass in any deck of the DAC or the channel. |
| vdac carried 17.2 pF against 16.15 pF on vs. | 64 column gates of 40 um hung 371 um2 of junction on vdac. | Narrower gates (148 um2) and MIM units of 22.0 um: 16.14 pF at tt. |
| At the crossed corner fs_hot (fs, 1.71 V, 125 C), dac_tap_leakage was 2.38 LSB and dac_error_bow 2.58 LSB, a smooth bow along the string (doc/crossed_corners.md). | The off lvt pfet tap switches leak through their channels when a tap or line is near 1.4 V: at 1.71 V the gate stands only 0.31 V above it, and the kit's fs corner shifts pfet_01v8_lvt's threshold by +0.155 V against +0.09 V at ff. An 8 um by 0.35 um device leaked 16.4 nA at 1.4 V (5.6 nA at ff, 1.71 V, 125 C; 62 pA at ff_hot), and about 13 nA a column line flowed from the top rows into the selected row. | Not mended. Long pfets in every pfet row met the leakage (0.112 LSB) but raised dac_settling at ss_cold to 0.41 LSB, and rows of 0.5 um that kept settling broke dac_switch_path (2.53 kOhm at ss_cold); four sizings were run at fs_hot and ss_cold and reverted. Open: a lower vrefp, or column lines split so that the top rows never drive the middle rows' pfets. |

## Sign-off run

| Failure | Cause | Fix |
|---|---|---|
| The model, the logic's bench and flow, the power total and the datasheet, built on this channel in one piece, never landed: three submissions of that work were cut off at CI's 7,200 s, and its last clean-clone run here passed only after 7,545 s (those commits are not in this repository). | Together with the channel's benches they held about 54,000 s of ngspice CPU. The channel's own sign-off (commit 9f0ffe3, 36,305 s of CPU) also left cores idle: the strike bench started only after the first eight sweep runs, waited for its unstruck references and ran its struck runs in two waves, a chain of two thirds of the sign-off; the hold bench ran on the same extracted core in both configurations, and the core's configuration ran after the channel's. | Every ngspice run of a command bench is handed to a machine-wide queue at once (coquina/ngspice.py), which starts it while fewer simulators than cores run, runs that others wait on first; both configurations run at once; hold is judged in the core's configuration alone; the rest of the specification lands in parts, each within its CPU budget (README, CI time and memory). |
| A clean-clone run of .ci/run on commit c87a11b was heading for about 7,800 s, above CI's 7,200 s; it was stopped at 3,529 s. | On this machine a whole-channel Newton iteration cost 15.6 ms with eight runs at once (11.1 ms with about five), against 9.6 ms alone in the design review's measurement; three quarters of it is device evaluation over about 0.7 GB of memory. | The sign-off runs with glibc's transparent huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1): the same runs took 15 % to 25 % less CPU with the same iterations, and the run of commit a08da06 passed in 6,058 s. |
| The tolerance reruns of the fine sweep stopped at ff_hot with "Pclm is not positive". | scripts/tolerance.py ran ngspice without signoff's start-up file, so the kit's behaviour mode, one thread and the skipped model check were missing. | The script sets SPICE_USERINIT_DIR to the sign-off folder's start-up file and one thread. |

## Model

| Failure | Cause | Fix |
|---|---|---|
| The model read no parameter file in Icarus: every name fell through to the wrong branch. | Icarus Verilog 13 compares a string in a case statement with a width of zero (%cmp/u operand width mismatch). | A chain of if and else with string equality. |
| The comparator's trip search ended outside its range at ff_hot. | Its first step of 4 LSB left the first trial about 10 LSB from the trip point. | First step of 8 LSB, nine comparisons down to 1/16 LSB. |
| The comparator deck's operating point was singular, and ngspice fell back to a transient one. | The search node was a capacitor driven by a current source with no DC path. | 1 TOhm from the search node to ground, which moved the trip point by 0.0007 LSB. |
| The hold deck cost as much a level as the hold bench. | A step of 1 ns in the tran line also capped the time step. | A 2 ns cap: pedestal within 0.0002 LSB and drift within 0.015 LSB of the 1 ns runs at ss_cold and ff_hot. |
| vdac at the comparison instant moved by up to 0.46 mV (tap 832) between step limits of 20 ns and 100 ns in the DAC deck. | The column gates' channel charge is below the resolution of the default reltol. | reltol = 1e-4, within 20 uV of 1e-5 at tt and 12 uV at ff_hot. |

