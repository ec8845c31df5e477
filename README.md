# Coquina

Coquina is the bridge-sensor readout channel of a radiation-tolerant instrumentation chip on SKY130. It
converts the differential voltage of a 2 kOhm Wheatstone bridge to a 10-bit code at 25 kS/s, over two
pin-selected ranges: ±0.5 V (range low, gain 1) and ±62.5 mV (range high, gain 8). A difference-amplifier
PGA turns the bridge voltage into a single-ended voltage between 0.4 V and 1.4 V, a dual-capacitor
sample-and-hold stores it on two 8 pF halves, and a successive-approximation loop compares it with the
taps of a 1024-unit resistor string through a StrongARM comparator. C2 and then C1 are reconnected to the
comparator node just before each comparison, so that the charge of a single-event strike on one isolated
half is shared over 16 pF (Soft-Error-Tolerant SAR ADC Using Dual-Capacitor Sample-and-Hold Control,
section 3.1).

```
 bridge   inp  +-----------+ vpga +----------------- core ------------------+
 1 kOhm --------+ pga_net   +------+ Ø0 -+- vs -+- Ø2 - C2 (8 x 1 pF)        |
 each side inn  | + opamp   |      |     |      +- Ø1 - C1 (8 x 1 pF)        |
 ---------------+ gain 1, 8 |      |     +---------------- (+) StrongARM ---+-- cmp --+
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
No sign-off run has been recorded here yet.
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
