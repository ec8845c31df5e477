# Conversion against simulator tolerance

One conversion of the whole channel at tt (fine range, 20 mV in, single frame from reset) was run three
times on the schematic, after `make`, with `python3 benches/convert.py` and the options below. The code must
agree within 1 between the runs, because a comparator that does not hold its decision resolves differently
as the time steps change (design review, finding 19).

| Run | Command | Code, commit 1f99292 | CPU (s) | Code, commit afd3d57 | CPU (s) |
|---|---|---|---|---|---|
| default (trapezoidal, reltol = 1e-3) | `python3 benches/convert.py` | 668 | 231 | 665 | 200 |
| reltol = 2e-3 | `python3 benches/convert.py --reltol 2e-3` | 668 | 176 | 666 | 163 |
| gear | `python3 benches/convert.py --gear` | 668 | 331 | 665 | 281 |

The runs of commit 1f99292 were taken beside about eight other ngspice runs, those of commit afd3d57 (the
comparator's tail held at vdd while Ø0 samples) beside about four. The ideal code for this input is 675.8.
The difference is the channel's gain and offset error, which the sweeps remove by their endpoint fit.
