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

## The fine sweep at reltol = 1e-4

The fine sweep's eight levels were converted at tt and ff_hot by `signoff sim signoff/coquina.toml sweep_fine
--corner CORNER --samples 0` on the extracted core (circuit of commit 9fb3dd0), and then once more from the
same decks at reltol = 1e-4 by `python3 scripts/tolerance.py RUN_FOLDER`, which runs them with signoff's
start-up file. Each deck is one run of two or three frames.

| Input (mV) | tt, default | tt, reltol = 1e-4 | Input (mV) | ff_hot, default | ff_hot, reltol = 1e-4 |
|---|---|---|---|---|---|
| -54.6875 | 79 | 79 | -54.6875 | 81 | 81 |
| +54.6875 | 935 | 935 | +54.6875 | 931 | 931 |
| -39.0990 | 201 | 201 | -39.1176 | 202 | 202 |
| -23.3827 | 325 | 324 | -23.4191 | 324 | 324 |
| -7.7942 | 446 | 446 | -7.8493 | 445 | 445 |
| +7.7942 | 568 | 568 | +7.8493 | 567 | 567 |
| +23.3827 | 690 | 690 | +23.4191 | 688 | 688 |
| +39.0990 | 814 | 813 | +39.1176 | 810 | 810 |

At tt the two inner levels that carried the sweep's error of 1 LSB converted one code lower at the tighter
tolerance, which leaves every level on its line, and at ff_hot all eight codes were the same. Because the
inner levels sit at code centres of the end line, a code that moves has moved by more than 0.5 LSB, so the
model's agreement budget gives the channel's numerics 0.6 LSB at the end levels. The tighter runs took 1.9
times the Newton iterations and 2.2 to 2.3 times the time points and CPU (446 s against 219 s for the
two-frame run at tt, 608 s to 643 s against 271 s to 300 s for the three-frame runs, with up to eight other
runs on the machine).
