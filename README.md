# Coquina

Coquina is the bridge-sensor readout channel of a radiation-tolerant instrumentation chip on SKY130. It
converts the differential voltage of a 2 kOhm Wheatstone bridge to a 10-bit code at 25 kS/s, over two
pin-selected ranges: ±0.5 V (range low, gain 1) and ±62.5 mV (range high, gain 8). A difference-amplifier
PGA turns the bridge voltage into a single-ended voltage between 0.4 V and 1.4 V, a dual-capacitor
sample-and-hold stores it on two 8 pF halves, and a successive-approximation loop compares it with the
taps of a 1024-unit resistor string through a double-tail comparator and an SR latch. C2 and then C1 are reconnected to the
comparator node just before each comparison, so that the charge of a single-event strike on one isolated
half is shared over 16 pF (Soft-Error-Tolerant SAR ADC Using Dual-Capacitor Sample-and-Hold Control,
section 3.1). The comparator node vs carries a 1 pF unit of its own. While both halves are isolated, a 20.74 fC
strike on vs then lifts it by about 17 mV (20.74 fC over about 1.2 pF) instead of about 90 mV, at which the
comparator's tail followed vs and drew gate charge from the held vdac as C2 reconnected (doc/failures.md).

```
 bridge   inp  +-----------+ vpga +----------------- core ------------------+
 1 kOhm --------+ pga_net   +------+ Ø0 -+- vs -+- Ø2 - C2 (8 x 1 pF)        |
 each side inn  | + opamp   |      |     |      +- Ø1 - C1 (8 x 1 pF)        |
 ---------------+ gain 1, 8 |      |     +---------------- (+) comparator --+-- cmp --+
 vcm 0.9 V -----+           |      |                       (-) + SR latch   |         |
                +-----^-----+      +---------------------------^------------+         |
                      | g8                           vdac 16 pF|                      |
                      |          vrefp 1.4 V ----+-------------+---+                  |
                      |          vrefn 0.4 V ----+ dac, 32 x 32    |                  |
                      |                          +-------^---------+                  |
                      |   +-------+ ph0 ph1 ph2 clkc      | row[31:0] col[31:0]       |
                      |   | phase +----------> core       |                           |
                      |   +---^---+                       |                           |
                 +----+-------+---------------------------+---------------------------+-+
 clk, rst_n, --> | sar logic (SystemVerilog, Verilator through ngspice d_cosim)           +--> code[9:0],
 range           +--------------------------------------------------------------------------+    code_range, valid
```

## Results

<!-- results: begin -->
Figures from the sign-off run of .ci/run on a clean clone of commit 64ce91b (tt, ss_cold, ff_hot and five mismatch samples at tt; signoff/coquina.toml, and signoff/core.toml at the same time for the drawn core's hold rows). Every bench whose circuit contains the core simulates the core's extracted netlist, and every other block from its schematic, which is why sign-off's status reads 'on the schematic'. 'Worst' is the worst value over the corners or samples that the row names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Whole channel at typical, ±62.5 mV range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 0 LSB | tt | met on the schematic |
| Whole channel at typical, ±0.5 V range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 1 LSB | tt | met on the schematic |
| Transistors with the extracted core, ±62.5 mV range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 1 LSB | ss_cold | met on the schematic |
| Transistors with the extracted core, ±0.5 V range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 1 LSB | tt | met on the schematic |
| Fixed-seed mismatch at typical, ±62.5 mV range (DAC, comparator and gain-8 network together): worst code error of the 8-level sweep in every sample | at most 1.5 LSB | 1 LSB | tt sample 3 | met on the schematic |
| Offset before any trim, ±62.5 mV range (reported, does not bind) | no limit | -4.5 LSB | tt | measured on the schematic (stretch) |
| Offset before any trim, ±0.5 V range (reported, does not bind) | no limit | -5 LSB | tt | measured on the schematic (stretch) |
| Transistors with the extracted core: largest code move from a 20.74 fC strike at four instants of hold, against the unstruck code | at most 2 LSB | 2 LSB | ss_cold | met on the schematic |
| Schematic: PGA THD at 1221.47 Hz, 1.0 Vpp output, gain 1, loaded by the S/H | at most -66 dBc | -83.182 dBc | ff_hot | met on the schematic |
| Schematic: PGA THD at 1221.47 Hz, 1.0 Vpp output, gain 8, loaded by the S/H | at most -66 dBc | -74.74 dBc | ff_hot | met on the schematic |
| Schematic: PGA THD at gain 1, stretch goal | at most -72 dBc | -83.182 dBc | ff_hot | met on the schematic (stretch) |
| Schematic: PGA loop phase margin at gain 1, loaded by the 16 pF S/H | at least 60 deg | 65.77 deg | ff_hot | met on the schematic |
| Typical corner: channel power at 25 kS/s, references, VCM and bias current included | at most 300 uW | none |  | not measured |
| Model with slow-corner parameters: SNDR on the ±62.5 mV range, 32,768-point FFT at 1221.47 Hz | at least 52 dB | 57.358 dB | ss_cold | met on the schematic |
| Model with slow-corner parameters: SNDR on the ±0.5 V range, stretch goal | at least 58 dB | 58.547 dB | ss_cold | met on the schematic (stretch) |
| Model against transistors, ±62.5 mV range: largest code difference on the 8-level sweep, model parameters from block benches at the same corner | at most 1 LSB | 1 LSB | ss_cold | met on the schematic |
| Model against transistors, ±0.5 V range: largest code difference on the 8-level sweep, model parameters from block benches at the same corner | at most 1 LSB | 1 LSB | tt | met on the schematic |
| SAR logic: failed checks of the self-checking bench around the model | at most 0 | none |  | not measured |
| SAR logic: outputs unknown after reset in the Icarus reset test | at most 0 | none |  | not measured |
| SAR logic after the stock OpenROAD flow: worst setup or hold slack at the slow and fast corners | at least 0 ns | none |  | not measured |
| SAR logic after the stock OpenROAD flow: routing, DRC and antenna violations | at most 0 | none |  | not measured |
| Whole channel with ibias = 0: highest level of valid around the first publish | at most 0.2 V | 0 V | tt | met on the schematic |
| Core switches, signal from 0.4 V to 1.4 V: worst on-resistance | at most 2 kOhm | 1.5933 kOhm | ss_cold | met |
| Sampling switch off, 0.1 V across it: worst leakage | at most 100 pA | 6.3411 pA | ff_hot | met |
| Comparator with SR latch, 0.25 LSB input, vs from 0.4 V to 1.4 V: worst decision time | at most 500 ns | 305.8 ns | ss_cold | met on the schematic |
| Comparator: least integration time before regeneration, over levels | at least 50 ns | 102.91 ns | ff_hot | met on the schematic |
| Comparator: wrong decisions at 0.25 LSB either side of its trip point, over levels | at most 0 | 0 | tt | met on the schematic |
| Comparator kickback left between vs and vdac with their real loads | at most 0.2 LSB | 0.12027 LSB | ff_hot | met on the schematic |
| Comparator: worst distance of a decided output from its rail until reset, over levels | at most 10 % | 4.799 % | ff_hot | met on the schematic |
| Comparator trip point at five levels from 0.4375 V to 1.3625 V: bow after endpoint correction | at most 0.3 LSB | 0.058663 LSB | ff_hot | met on the schematic |
| Phase generator: least of the delays between ordered edges | at least 50 ns | 86.028 ns | ff_hot | met on the schematic |
| Phase generator: greatest of the delays between ordered edges | at most 300 ns | 237.91 ns | ss_cold | met on the schematic |
| DAC tap switch and column gate in series: worst over every row | at most 2 kOhm | 1.4732 kOhm | ss_cold | met on the schematic |
| DAC: vdac against its ideal tap with no load, from tap-switch leakage | at most 0.2 LSB | 0.14164 LSB | ff_hot | met on the schematic |
| DAC bit 8 step on the middle rows: error as the column gates open, 1.25 us after the clock edge | at most 0.25 LSB | 0.14039 LSB | ss_cold | met on the schematic |
| DAC: vdac held with the column gates open, against its ideal tap at the sweep's taps and near the cut-offs, worst after endpoint correction | at most 0.5 LSB | 0.46965 LSB | ss_cold | met on the schematic |
| Op-amp open-loop gain, input common mode from 0.7 V to 1.1 V: least value | at least 63 dB | 64.893 dB | ff_hot | met on the schematic |
| PGA at gain 8 reconnected to a held charge at the other extreme: error after 12 us | at most 0.25 LSB | 0 LSB | ss_cold | met on the schematic |
| Whole channel: largest code move from a 20.74 fC strike on vdac in the bit 9 comparison, column gates open | at most 2 LSB | 1 LSB | tt | met on the schematic |
| Strike bench: code move of a frame struck by nothing, against the unstruck frame at the same position | at most 0 LSB | 0 LSB | tt | met on the schematic |
| Core with the PGA and phase generator: change of vs - vdac at the later comparisons from a 20.74 fC strike on vs between two comparisons, C1 and C2 isolated, pair near balance | at most 2 LSB | 1.4562 LSB | ff_hot | met on the schematic |
| Drawn core alone, nine levels from 0.4375 V to 1.3625 V: held vs at each comparison against vin at sampling, worst error after endpoint correction | at most 0.2 LSB | 0.0537 LSB | ff_hot | met |
| Drawn core alone, nine levels: worst change of the held vs from the bit 9 to the bit 0 comparison | at most 0.25 LSB | 0.067072 LSB | ff_hot | met |
<!-- results: end -->

The open items, with their figures and reasons, are listed in signoff/pending, which CI prints.

## Use

Two commands do all the set-up and work, from a clone on a machine of this project's kind:

| Command | What it does |
|---|---|
| `make convert` | builds the logic's cosimulation library and runs one conversion of the whole channel at the typical corner (fine range, 20 mV in), and prints the code |
| `bash .ci/run` | installs the Python packages, builds everything, runs the tests (`make test`) and `signoff run` on every configuration in signoff/ |

`python3 benches/convert.py --range coarse --input-mv -300 --corner ss_cold` converts another level at
another corner. The project needs these tools, which this machine kind provides: ngspice 45 with d_cosim and
KLU, Verilator 5, Icarus Verilog, GNU make and g++, Magic and Netgen (used by signoff for the drawn core),
Python 3.11 with the packages of requirements.txt (klayout among them, which draws the core), the SKY130 PDK
under $PDK_ROOT, and `signoff`, the sign-off command. Only a sign-off whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the open list.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | bridge outputs; code rises with inp - inn |
| range | in | 0 for ±0.5 V, 1 for ±62.5 mV; sampled at the start of each frame |
| clk | in | 400 kHz, 16 cycles a conversion |
| rst_n | in | asynchronous reset, active low; hold it for at least two rising edges of clk |
| vcm | in | 0.9 V common mode |
| vrefp, vrefn | in | 1.4 V and 0.4 V string references |
| ibias | in | 1 uA into the pin |
| code[9:0] | out | code of the previous frame, published at cycle 0 |
| code_range | out | the range that code was converted at |
| valid | out | high for a code from a frame that tracked six cycles at its own gain with the bias present |
| vdd, vss | supply | 1.71 V to 1.89 V |

## Verification

Every row of signoff/coquina.limits.toml, and the project's own rows of signoff/coquina.toml, is judged by
`signoff run signoff/coquina.toml` at tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, high res and cap) and
ff_hot (1.89 V, 125 C, low res and cap), unless the row names its corners. The drawn core has its own
configuration, signoff/core.toml, described under Layout, which judges the hold bench's two rows on the
extracted core; signoff/coquina.toml would simulate the same extracted core again, so it does not run hold.

| Bench | Kind | Measures |
|---|---|---|
| sweep_fine, sweep_coarse | command | 8-level DC sweep of the whole channel: the end levels at ±0.875 of full scale, then six levels at code centres of the line through the end codes; code error after endpoint correction, offset; at the three corners, not in the mismatch samples, the model's codes for the same levels with parameters from the block decks at the same corner, run beside the end conversions, and the largest code difference (agree_lsb) |
| model | command | the block decks at ss_cold for both ranges, then the model's SNDR from a 32,768-point FFT of a -0.5 dBFS sine at 1221.47 Hz (1601 cycles) on each range |
| strike | command | 20.74 fC strikes (a pwl source on a double exponential of 5 ps rise and 100 ps fall, so that ngspice steps onto it) near codes 515 and 508, each frame against an unstruck frame of its level at the same position in its run: C1 after sampling, C2 mid-conversion, vs as the comparator's pair starts to conduct in the bit 9 comparison and 20 ns and 50 ns later, vs 20 ns into the bit 0 comparison, vdac in the bit 9 comparison, and a frame struck by nothing |
| nobias | deck | the whole channel with ibias at 0: valid stays low |
| strike_between | deck | the core with the PGA at gain 1 and the phase generator, trk and cmpreq driven as the logic drives them, vdac held on 16 pF behind a column gate and restored through 2 kOhm between comparisons from a tap 1 mV above the held vs: a 20.74 fC strike on vs 150 ns before the second request, while C1 and C2 are isolated, at 0.9 V, 1.34 V and 1.385 V and of both signs, against the same run unstruck; the largest change of vs - vdac just before clkc rises in the later comparisons |
| power | deck | supply and reference power over the second frame |
| pga_thd, pga_loop, opamp_cm, pga_settle | deck | PGA distortion at both gains with the core tracking, loop phase margin by Middlebrook's injection, op-amp gain over input common mode, settling onto a held charge |
| switch, phase | deck | switch on-resistance and leakage, phase delays |
| comparator | deck | trip point by a successive-approximation search at seven levels from 0.4 V to 1.4 V with vdac held on 16 pF (from the second comparison, because vs first meets C1 and C2 together in the first), then decisions at 0.25 LSB either side: decision and integration time, held outputs, wrong decisions, kickback, trip-point bow after endpoint correction |
| hold (signoff/core.toml) | deck | the core driven by the PGA at gain 1, at nine levels, with vdac on the preset tap through sampling and 5 mV above the level from the first comparison: held vs at each comparison against vin at sampling, bow after endpoint correction and drift over a conversion |
| dac_path, dac_settle, dac_error | deck | tap-to-vdac path resistance of every row, tap leakage, settling of the bit 8 step up to the opening of the column gates, vdac against its ideal tap with the column gates open (bow after endpoint correction) |

The hold, dac_error and comparator benches hold the three shares of the sweep's linearity budget (0.2, 0.5
and 0.3 LSB). The hold and comparator benches run at tighter tolerances than the channel (reltol = 1e-5 and 1e-6), because a
pedestal of a few fC on 16 pF is below the resolution of ngspice's default tolerance. dac_error runs at the
default tolerance (open list).

A whole-channel run resets the channel once and converts up to three frames, each a single conversion of
its own DC level. The bridge steps to the next level as the previous frame publishes its code, which is the
start of the next frame's six track cycles. The logic runs in ngspice through d_cosim, and its outputs reach
the analog blocks through bridges with 5 ns edges that drive inverters inside each block. Noise is absent
from these transients. Channel runs use ngspice's default tolerances with KLU, trapezoidal integration and
no device bypass. One tt conversion repeated at reltol = 2e-3 and with gear integration gave codes within 1 of
the default run (doc/tolerance.md). `scripts/tolerance.py` converts a sweep's eight levels again at reltol =
1e-4 from the decks of its run folder. At tt two inner levels of the fine sweep converted one code lower
there, and at ff_hot all eight codes were the same (doc/tolerance.md).

Each block's bench was also run once, outside CI, at nine corners that cross process, supply,
temperature and the resistor and capacitor corner (`make crossed`). crossed/corners.toml holds the
crossings, crossed/coquina.toml adds them to the channel's configuration and crossed/core.toml to the core's,
through which the hold bench runs. doc/crossed_corners.md has the table; the rows missed there are on the
open list.

The measurement code (endpoint fit and level placement, THD, SNDR, strike moves, reading ngspice's output, the block decks' fits), the model's equations and
the logic's reset, first-frame, range-change and bias cases are tested by `make test`.

## Model

model/coquina.sv is a real-number model of the channel in SystemVerilog. It instantiates rtl/sar.sv
unchanged and puts an equation in place of each analog block, with parameters from short ngspice decks of
the same block at one corner (coquina/blocks/, decks in benches/model/). `make model` builds it in Icarus
Verilog with model/bench.sv, which feeds it DC levels, one a frame, or a coherent sine, and coquina/model.py
runs it. x is the bridge's differential input and i the comparison's index, 0 for bit 9 to 9 for bit 0.

| Block | Equation | Parameters | Deck |
|---|---|---|---|
| PGA | vpga = p0 + p1 x + p2 x² + p3 x³ + n, within the rails | cubic fit over full scale; n, the rms at vpga from .noise over 1 Hz to 1 GHz, because the sample-and-hold samples the whole band | pga.sp: .dc and .noise of the PGA at the range's gain, from the 2 kOhm bridge, loaded by the tracking extracted core |
| sample-and-hold | vs = vpga + h(vpga) + d(vpga) i / 9 + n, sampled 150 ns after trk falls | h and d quadratic in vpga - 0.9 V through 0.4625, 0.9 and 1.3375 V (the sweep's end levels and mid-scale): pedestal at the bit 9 comparison, drift to the bit 0 comparison; n = (kT / 17 pF)^1/2, C1, C2 and the unit on vs | hold.sp: the extracted core driven by the PGA at the range's gain, reltol = 1e-5, one run a level |
| DAC | vdac = tap[trial] | every tap from an operating point of the string, plus vdac's error at the comparison instant with the column gates open at the sweep's taps (64, 192, ..., 960), interpolated between them | dac.sp: string, switches and column gates with 16 pF and the comparator's input device, reltol = 1e-4 |
| comparator | 1 when vs - vdac + n > t(vs) | t quadratic in vs - 0.9 V, trip points from a search at the same three levels; n from the first stage, σ² = 4kTγ / (gm T_int) + 2kT / (C A²) with A = gm T_int / C | comparator.sp: the extracted core with the phase generator, vdac held on 16 pF, reltol = 1e-6, one run a level |

The noise figures from .noise and from the comparator's formula are estimates, not transient noise. The
sine runs with every noise source on and a fixed seed. The sweeps convert their levels with the model
noiseless, as the transistor runs are. At the end levels the transistors' value may lie anywhere inside its
code, so the model's analog error against the transistors has to stay under 1 LSB there. That is shared as
0.6 LSB for the channel's own numerical spread at default tolerance (doc/tolerance.md), 0.15 for the DAC, 0.1
each for the pedestal and the trip point, and 0.05 for the PGA. A level where the two differ by two codes is
converted again at reltol = 1e-4 outside CI (scripts/tolerance.py), and the result goes into doc/failures.md.

The model bench of the clean-clone run of .ci/run on commit 64ce91b took these parameters at ss_cold, with the
extracted core (1 LSB is 0.977 mV at the sample-and-hold). The noise figures are estimates.

| Parameter | ±0.5 V range | ±62.5 mV range |
|---|---|---|
| PGA gain p1 from the bridge | 0.9909 | 7.687 |
| PGA offset p0 - 0.9 V | -0.065 mV | -0.284 mV |
| PGA cubic term p3 | -1.06e-4 V⁻² | -0.187 V⁻² |
| PGA noise at vpga, rms | 157 uV (0.16 LSB) | 248 uV (0.25 LSB) |
| pedestal at 0.9 V, its slope and curvature | -1.73 mV, 0.79 mV/V, -0.14 mV/V² | -1.73 mV, 0.78 mV/V, -0.14 mV/V² |
| drift over a conversion at 0.9 V | 18 uV | 17 uV |
| kT/C noise, rms | 14 uV | 14 uV |
| comparator trip point at 0.9 V, its slope and curvature | 0.60 mV, 0.19 mV/V, 0.16 mV/V² | same |
| comparator noise, rms | 97 uV (0.10 LSB) | same |
| DAC taps 64 and 960 | 0.46229 V and 1.33815 V | same |

The planted fault tests/faults/gain_nine.patch draws the PGA's inverting leg with two extra units above the
gain-8 tap. The model bench then measures a fine-range gain of about 8.6 from the bridge, the -0.5 dBFS sine
clips, and model_sndr_fine must fail.

## Simulation cost

A whole-channel conversion is costly, because every Newton iteration evaluates the DAC's 1,310 transistors
and the channel's matrix has 9,748 equations with the extracted core. The table compares the first build
with this one. CPU figures after are the processes' own CPU time of the three-frame inner runs of
sweep_fine and sweep_coarse at tt and ss_cold, run together outside sign-off (`signoff sim`, circuit of commit de78448) with eight
ngspice runs sharing 8 cores, divided by three frames. Iterations and time points come from the ngspice logs
of the clean-clone sign-off run of commit de78448 (the same circuit). Figures before are those of the first
build (commit f62460d) as recorded in the design review (finding 14). ngspice's own 'Total elapsed time' is
wall time, not CPU time, and is not used here.

| Figure | Before | After |
|---|---|---|
| CPU of one conversion at tt, eight runs at once (s) | 434 | 209 to 216 |
| CPU of one conversion at ss_cold, eight runs at once (s) | 471 | 206 to 218 |
| Newton iterations of one conversion at tt | 20,013 | 21,700 to 22,000 |
| time points of one conversion at tt, rejected ones included | 4,636 (1,129 rejected) | 5,250 to 5,320 (about 1,430 rejected) |
| DAC transistors | 1,508 | 1,310 |

The plan allows 150 s at tt and 200 s at any corner, so both stay on the open list. In one tt conversion
with waveforms saved (a single frame outside sign-off, with the strobe delay at 80 fF instead of 55 fF), 24%
of the accepted time points fell within 12 ns of a rising clock edge, where the logic moves the DAC's row
and column lines and the comparator resets, and 16% within 12 ns of a falling edge, where every column gate
opens. Device bypass, and ngspice's usual trtol of 7 in place of the 1 that it sets for circuits with XSPICE
devices, each cut the cost, and each moved the held value by 0.3 mV to 2 mV, so neither is used
(doc/failures.md).

## CI time and memory

.ci/run builds and tests, then runs both configurations at once: `signoff run -j 24 signoff/coquina.toml`
and `signoff run -j 2 signoff/core.toml`, each into its own log, which CI prints when that configuration
ends. The hold bench runs only in the core's configuration. Each command bench (sweep_fine, sweep_coarse,
strike) hands all of its ngspice runs at once to the project's queue (coquina/ngspice.py), which starts a run
only while fewer simulators than cores run on the machine, signoff's own deck runs and the model's Icarus
runs (vvp) included. Runs that
others wait on start first: a sweep's two end levels, which place its six inner levels, the model's block
decks, which a sweep starts beside its end levels, and the strike bench's unstruck references, whose edges
place the strikes. The rest start in order of arrival. The 24 slots
of the channel's configuration hold its 14 command-bench runs and the decks beside them. The decks are not
queued, so they start first and the queued runs fill the cores as they end. Every process of the sign-off
runs with glibc's transparent huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1): on one whole-channel
conversion, both copies at once beside a clean-clone sign-off run of commit c87a11b, the same 22,218 Newton
iterations took 348 s of CPU against 377 s, and in the sign-off the block decks took 15 % to 25 % less CPU.

A whole-channel run holds about 0.73 GB. The queue starts at most one whole-channel run a core, and the
channel's whole-channel decks (nobias at three corners and power) add four, so at most 12 whole-channel runs
hold memory at once (about 9 GB) beside block decks of 0.3 GB or less. .ci/run fails when the machine's
memory in use passes 16 GB.

scripts/usage_log.py reads the CPU time, resident memory and working folder of every simulator once a second
while the sign-off runs, and scripts/bench_cost.py sums them by bench. A process's last second is not
counted.

<!-- cost: begin -->
Generated by scripts/bench_cost.py from build/usage.log of the clean-clone run of .ci/run on commit 64ce91b (empty HOME, 8 cores, nothing else running). Times are seconds from the start of the sign-off. A sweep's runs include the model's block decks that it starts beside its end levels (four to seven runs at each corner), and the model bench's include its two Icarus runs.

| Bench | Runs | CPU (s) | Longest run folder, first start to last end (s) | Started at (s) | Ended at (s) | Peak memory (GB) |
|---|---|---|---|---|---|---|
| core cells | 1 | 0 | 0 | 1 | 1 | 0.05 |
| core drc | 1 | 0 | 0 | 1 | 1 | 0.05 |
| coquina nobias | 3 | 374 | 175 | 2 | 177 | 2.09 |
| coquina pga_loop | 3 | 2 | 1 | 2 | 3 | 0.30 |
| coquina pga_thd | 3 | 19 | 10 | 2 | 12 | 0.44 |
| coquina power | 1 | 235 | 311 | 2 | 313 | 0.70 |
| core hold | 3 | 514 | 271 | 2 | 412 | 0.17 |
| coquina comparator | 3 | 536 | 280 | 4 | 284 | 0.30 |
| coquina switch | 1 | 0 | 0 | 4 | 4 | 0.02 |
| coquina phase | 3 | 45 | 21 | 13 | 55 | 0.20 |
| coquina dac_path | 2 | 148 | 113 | 35 | 149 | 1.30 |
| coquina dac_settle | 1 | 53 | 70 | 136 | 205 | 0.65 |
| coquina dac_error | 3 | 240 | 125 | 150 | 283 | 1.81 |
| coquina opamp_cm | 1 | 0 | 0 | 178 | 178 | 0.02 |
| coquina pga_settle | 1 | 2 | 2 | 179 | 181 | 0.08 |
| coquina strike_between | 3 | 356 | 142 | 182 | 371 | 0.33 |
| coquina strike | 24 | 8,504 | 1,884 | 275 | 2,212 | 5.58 |
| coquina sweep_fine | 49 | 9,233 | 2,370 | 342 | 3,276 | 4.18 |
| coquina sweep_coarse | 33 | 3,919 | 2,285 | 603 | 3,007 | 3.30 |
| coquina model | 14 | 278 | 162 | 878 | 1,040 | 0.60 |
| coquina fault miller_quarter | 4 | 2 | 1 | 3,279 | 3,280 | 0.30 |
| coquina fault gain_nine | 14 | 280 | 86 | 3,280 | 3,366 | 1.28 |

That run took 3,407 s of wall time in all (3,368 s of sign-off), with 24,541 s of ngspice CPU and 24,741 s of every simulator's, so its wall time is below the CPU divided by 7.6 plus 300 s (3,529 s). At most 11 simulators ran at once, and the machine's memory in use peaked at 6.22 GB. The sweeps' and the strike's longest run folder includes the time that their runs waited in the queue. strike_between took 356 s of CPU at its three corners. The clean-clone run of commit d9f5e38 before it took 3,463 s (24,665 s of ngspice CPU), and the one of commit a08da06, before the model, 6,003 s of sign-off with 44,599 s of ngspice CPU on an earlier machine, where every bench that both runs share took 1.8 to 2.5 times its CPU of the run of commit d9f5e38 (strike 17,166 s against 9,320 s, comparator 1,323 s against 541 s).
<!-- cost: end -->

## Comparator

The specification names a StrongARM comparator. The core uses a double-tail comparator instead, because a
StrongARM whose tail is current-limited, as 50 ns of integration requires, cannot also hold both outputs at
the rails (design review, finding 19). Its first stage integrates vs - vdac on its own drains (dip, dim)
from the moment clkc rises. A copy of the first stage's tail current discharges about 60 fF (a small MIM
and the drawn node's own wiring), and when that node falls, a strobe with an edge of a few ns switches on the latch's own tail. The latch then regenerates from
the integrated difference and holds its outputs at the rails until reset. Its outputs carry 100 fF each and
its strobe is slowed on purpose, so that the simulator's time steps follow the regeneration; with sharper
edges ngspice resolved the latch either way at the channel's tolerances.

The first stage conducts while it is reset, so that integration starts without a dead time when clkc rises.
While Ø0 samples, a pmos holds its tail at vdd instead, so both input devices are off at the sampling instant
whatever vs is. With the tail conducting there, the device on vs was on or off as vs stood above or below the
preset vdac of 0.9 V, and its gate charge bent the held value by about 1.5 mV between the two halves of the
range (0.65 to 0.88 LSB of bow, extracted core, clean-clone run of commit de78448). The tail is released when Ø0 opens, more than 1 us before the first comparison;
at ss_cold the first comparison integrates for as long as the later ones (comparator bench, 204 to 224 ns
against 197 to 219 ns in the second, extracted core, commit afd3d57) (doc/failures.md).

## Layout

layout/core.py draws the core with klayout.db (`make layout` writes build/layout/core.gds; the GDS is never
committed). C1 and C2 are a 4 x 4 common-centroid array of 1 pF MIM units inside a ring of dummies, and the
comparator's input pair is interdigitated in a common-centroid order with equal drain areas. The 1 pF unit on vs lies
under the nmos group, so that its drop to the vs track crosses only the vin and vdac tracks. Every port is
labelled on metal 3 in the top cell.

![drawn core](doc/core_layout.png)

`signoff run signoff/core.toml` judges the drawn core: DRC in KLayout and Magic, LVS against cells/core.spice,
a capacitance-only extraction, and the hold bench on the extracted core at the three corners. The planted
layout fault (one C1 unit wired to C2, tests/faults/c1_unit_on_c2.patch) must fail LVS. signoff/coquina.toml
names the core's layout, so every bench of the channel that contains the core simulates its extracted
netlist, and the core's schematic carries no estimated wire loads. The switch bench is the exception: it
simulates the sampling and half switches from the schematic.

The drawing follows the schematic's reasons. The sampling switch's gate tracks run between shields, because
their coupling to neighbouring tracks changed Ø0's opening edge and bowed the held value at ff_hot. Each
half switch's off balance pmos has its drain on top1 or top2 and its source on vs, so that the extraction
counts each diffusion once; with drain and source on one net, Magic counted the node's diffusion twice. The
comparator's tail track lies between ph0b and vdd, which are still while the comparator works. Beside strobeb
and top, it carried the latch's edges onto vs through the pair and raised the kickback.

| Check of the drawn core | Result (extracted layout, clean-clone run of .ci/run on commit 64ce91b) |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS | 81 devices and 9 ports match |
| extraction, capacitance only | 1,286 fF of wiring, area 39,359 um2 |
| hold bow after endpoint correction (limit 0.2 LSB) | 0.044, 0.036 and 0.054 LSB at tt, ss_cold and ff_hot, met |
| planted fault, one C1 unit on C2 | caught by LVS |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: opamp, pga_net, core, dac (written by scripts/gen_dac.py), phase, and the levels pga and coquina |
| rtl/ | the SAR logic and its d_cosim wrapper |
| model/ | the real-number model of the channel and its bench |
| benches/ | ngspice decks, the whole-channel command benches, the model bench and the model's block decks (model/) |
| coquina/ | measurement code: endpoint fit and level placement, THD, SNDR, strike moves, ngspice runs, the model's runs and its block decks (blocks/) |
| layout/ | the klayout.db script that draws the core, and its plot |
| scripts/ | the DAC generator, the README's results and cost tables, the usage log of a sign-off, the crossed-corner runs and their table, the tolerance reruns of a sweep |
| tests/ | pytest cases, the RTL bench, inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the open list |
| crossed/ | the crossed corners and the configurations that add them to the channel's and the core's, run outside CI by `make crossed` |
| doc/ | the design review, the design failures, the tolerance check, the crossed-corner table and the plot of the drawn core |
