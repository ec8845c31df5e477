# Coquina

Coquina is the bridge-sensor readout channel of a radiation-tolerant instrumentation chip on SKY130. It
converts the differential voltage of a 2 kOhm Wheatstone bridge to a 10-bit code at 25 kS/s, over two
pin-selected ranges: ±0.5 V (range low, gain 1) and ±62.5 mV (range high, gain 8). A difference-amplifier
PGA turns the bridge voltage into a single-ended voltage between 0.4 V and 1.4 V, a dual-capacitor
sample-and-hold stores it on two 8 pF halves, and a successive-approximation loop compares it with the
taps of a 1024-unit resistor string through a double-tail comparator and an SR latch. C2 and then C1 are reconnected to the
comparator node just before each comparison, so that the charge of a single-event strike on one isolated
half is shared over 16 pF (Soft-Error-Tolerant SAR ADC Using Dual-Capacitor Sample-and-Hold Control,
section 3.1).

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
Figures from the sign-off run of .ci/run on a clean clone of commit dbbcd91 (tt, ss_cold, ff_hot and five mismatch samples at tt). Its verdict was SIGNOFF FAIL only because converts_typ_fine, converts_typ_coarse and comparator_integration were not yet on the open list, which now holds them. Every figure comes from the schematic (no layout is extracted yet); 'worst' is the worst value over the corners or samples that the row names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Whole channel at typical, ±62.5 mV range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 2 LSB | tt | missed on the schematic |
| Whole channel at typical, ±0.5 V range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 2 LSB | tt | missed on the schematic |
| Transistors with the extracted core, ±62.5 mV range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 369 LSB | ff_hot | missed on the schematic |
| Transistors with the extracted core, ±0.5 V range: worst code error of the 8-level sweep after endpoint gain and offset correction | at most 1.5 LSB | 3 LSB | ss_cold | missed on the schematic |
| Fixed-seed mismatch at typical, ±62.5 mV range (DAC, comparator and gain-8 network together): worst code error of the 8-level sweep in every sample | at most 1.5 LSB | 2 LSB | tt sample 1 | missed on the schematic |
| Offset before any trim, ±62.5 mV range (reported, does not bind) | no limit | -1 LSB | tt | measured on the schematic (stretch) |
| Offset before any trim, ±0.5 V range (reported, does not bind) | no limit | 0.5 LSB | tt | measured on the schematic (stretch) |
| Transistors with the extracted core: largest code move from a 20.74 fC strike at four instants of hold, against the unstruck code | at most 2 LSB | 253 LSB | ff_hot | missed on the schematic |
| Schematic: PGA THD at 1221.47 Hz, 1.0 Vpp output, gain 1, loaded by the S/H | at most -66 dBc | -83.19 dBc | ff_hot | met on the schematic |
| Schematic: PGA THD at 1221.47 Hz, 1.0 Vpp output, gain 8, loaded by the S/H | at most -66 dBc | -74.746 dBc | ff_hot | met on the schematic |
| Schematic: PGA THD at gain 1, stretch goal | at most -72 dBc | -83.19 dBc | ff_hot | met on the schematic (stretch) |
| Schematic: PGA loop phase margin at gain 1, loaded by the 16 pF S/H | at least 60 deg | 71.289 deg | ff_hot | met on the schematic |
| Typical corner: channel power at 25 kS/s, references, VCM and bias current included | at most 300 uW | none |  | not measured |
| Model with slow-corner parameters: SNDR on the ±62.5 mV range, 32,768-point FFT at 1221.47 Hz | at least 52 dB | none |  | not measured |
| Model with slow-corner parameters: SNDR on the ±0.5 V range, stretch goal | at least 58 dB | none |  | not measured (stretch) |
| Model against transistors, ±62.5 mV range: largest code difference on the 8-level sweep, model parameters from block benches at the same corner | at most 1 LSB | none |  | not measured |
| Model against transistors, ±0.5 V range: largest code difference on the 8-level sweep, model parameters from block benches at the same corner | at most 1 LSB | none |  | not measured |
| SAR logic: failed checks of the self-checking bench around the model | at most 0 | none |  | not measured |
| SAR logic: outputs unknown after reset in the Icarus reset test | at most 0 | none |  | not measured |
| SAR logic after the stock OpenROAD flow: worst setup or hold slack at the slow and fast corners | at least 0 ns | none |  | not measured |
| SAR logic after the stock OpenROAD flow: routing, DRC and antenna violations | at most 0 | none |  | not measured |
| Whole channel with ibias = 0: highest level of valid around the first publish | at most 0.2 V | 0 V | tt | met on the schematic |
| Core switches, signal from 0.4 V to 1.4 V: worst on-resistance | at most 2 kOhm | 1.4875 kOhm | ss_cold | met |
| Sampling switch off, 0.1 V across it: worst leakage | at most 100 pA | 33.799 pA | ff_hot | met |
| Comparator with SR latch, 0.25 LSB input, vs from 0.4 V to 1.4 V: worst decision time | at most 500 ns | none |  | not measured |
| Comparator: least integration time before regeneration, over levels | at least 50 ns | none |  | not measured |
| Comparator: wrong decisions at 0.25 LSB either side of its trip point, over levels | at most 0 | none |  | not measured |
| Comparator kickback left between vs and vdac with their real loads | at most 0.2 LSB | none |  | not measured |
| Phase generator: least of the delays between ordered edges | at least 50 ns | 86.194 ns | ff_hot | met on the schematic |
| Phase generator: greatest of the delays between ordered edges | at most 300 ns | 235.9 ns | ss_cold | met on the schematic |
| DAC tap switch and column gate in series: worst over every row | at most 2 kOhm | 1.3522 kOhm | ss_cold | met on the schematic |
| DAC: vdac against its ideal tap with no load, from tap-switch leakage | at most 0.2 LSB | 0.17801 LSB | ff_hot | met on the schematic |
| DAC bit 8 step on the middle rows: error 1.2 us after the clock edge | at most 0.25 LSB | 0.22544 LSB | ss_cold | met on the schematic |
| Op-amp open-loop gain, input common mode from 0.7 V to 1.1 V: least value | at least 63 dB | 64.893 dB | ff_hot | met on the schematic |
| PGA at gain 8 reconnected to a held charge at the other extreme: error after 12 us | at most 0.25 LSB | 0.0051177 LSB | ss_cold | met on the schematic |
<!-- results: end -->

The open items, with their figures and reasons, are listed in signoff/pending, which CI prints.

## Use

Two commands do all the set-up and work, from a clone on a machine of this project's kind:

| Command | What it does |
|---|---|
| `make convert` | builds the logic's cosimulation library and runs one conversion of the whole channel at the typical corner (fine range, 20 mV in), and prints the code |
| `bash .ci/run` | installs the Python packages, builds everything, runs the tests (`make test`) and `signoff run` on every configuration in signoff/ |

`python3 benches/convert.py --range coarse --input-mv -300` converts another level. The project needs these
tools, which this machine kind provides: ngspice 45 with d_cosim and KLU, Verilator 5, Icarus Verilog,
GNU make and g++, Python 3.11 with the packages of requirements.txt, the SKY130 PDK under $PDK_ROOT, and
`signoff`, the sign-off command. Only a sign-off whose last line reads SIGNOFF PASS is signed off; SIGNOFF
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
ff_hot (1.89 V, 125 C, low res and cap), unless the row names its corners.

| Bench | Kind | Measures |
|---|---|---|
| sweep_fine, sweep_coarse | command | 8-level DC sweep of the whole channel: the end levels at ±0.875 of full scale, then six levels at code centres of the line through the end codes; code error after endpoint correction, offset |
| strike | command | 20.74 fC strikes (5 ps rise, 100 ps fall) at four instants of hold with both polarities near code 515, and on vs in the bit 9 comparison near code 508, each against its level's unstruck code |
| nobias | deck | the whole channel with ibias at 0: valid stays low |
| power | deck | supply and reference power over the second frame |
| pga_thd, pga_loop, opamp_cm, pga_settle | deck | PGA distortion at both gains with the core tracking, loop phase margin by Middlebrook's injection, op-amp gain over input common mode, settling onto a held charge |
| switch, comparator, phase | deck | switch on-resistance and leakage, comparator decision, integration and kickback, phase delays |
| dac_path, dac_settle | deck | tap-to-vdac path resistance of every row, tap leakage, settling of the bit 8 step |

A whole-channel run resets the channel once and converts up to three frames, each a single conversion of
its own DC level. The bridge steps to the next level as the previous frame publishes its code, which is the
start of the next frame's six track cycles. The logic runs in ngspice through d_cosim, and its outputs reach
the analog blocks through bridges with 5 ns edges that drive inverters inside each block. Noise is absent
from these transients.

The specification names a StrongARM comparator. The core uses a double-tail comparator instead, because a
StrongARM whose tail is current-limited, as 50 ns of integration requires, cannot also hold both outputs at
the rails (design review, finding 19). Its first stage integrates vs - vdac on its own drains from the
moment clkc rises. A copy of the first stage's tail current discharges 55 fF, and when that node falls, a
sharp strobe switches on the latch's own tail, so the latch regenerates from the integrated difference and
holds its outputs at the rails until reset.

Simulation is slow. See the table of simulation cost below.

The measurement code (endpoint fit and level placement, THD, strike moves, reading ngspice's output) and
the logic's reset, first-frame, range-change and bias cases are tested by `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: opamp, pga_net, core, dac (written by scripts/gen_dac.py), phase, and the levels pga and coquina |
| rtl/ | the SAR logic and its d_cosim wrapper |
| benches/ | ngspice decks and the whole-channel command benches |
| coquina/ | measurement code: endpoint fit and level placement, THD, strike moves, ngspice runs |
| tests/ | pytest cases, the RTL bench, and inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | the design review and the design failures |
