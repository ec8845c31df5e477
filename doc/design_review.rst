Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the
specification and its locked limits. Each finding below was fixed in the plan, and no limit was
eased. Findings 14 to 26 were found on the first build, by simulating its netlists and by reading
them. Findings 27 to 33 were found on the build that met every locked transistor row at its three
corners (commit 9f0ffe3), by whole-channel conversions, Icarus runs and crossed-corner runs, and
findings 34 to 41 on the same build, against CI's time, the machine's memory and the accuracy of
the model's rows. The last column names the bench, row or test of this repository that covers the
finding; a finding whose bench is not built yet is marked as not covered yet.
Rows of signoff/coquina.toml that are not locked are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Standard-threshold DAC tap switches near mid-scale at ss_cold have no overdrive, so tap 512
       never reaches vdac and codes near mid-scale are off by about 100 LSB.
     - serious
     - lvt tap switches, transmission gates on the middle rows, at most 2 kOhm of switch path at
       ss_cold, DAC preset to code 512 during track
     - bench dac_path (row dac_switch_path); sweep_fine and sweep_coarse at ss_cold
   * - 2
     - Transmission gates of standard devices near 1.0 V at ss_cold reach about 210 kOhm, so 16 pF
       does not settle in the track time. The DAC column gates and the PGA's Kelvin switches share
       the dead band.
     - serious
     - every analog switch of nfet_01v8_lvt and pfet_01v8_lvt; the Ø0 switch long-channel or a
       T-switch for at most 0.1 nA of leakage at ff_hot
     - bench switch (rows switch_on_resistance, switch_leakage)
   * - 3
     - A 14 uA string gives about 20 kOhm at the middle tap at ss_cold, so vdac could carry only
       8 pF, while the comparator's kickback needs 11 to 22 pF against 16 pF on vs.
     - serious
     - 16 pF on vdac matched to vs, string of 25 kOhm (40 uA), unit of about 24 Ohm
     - bench dac_settle (row dac_settling); bench comparator (row comparator_kickback)
   * - 4
     - A strike on vs during a comparison leaves vs only through the half switches, and a fast
       comparator integrates the spike as input, so bit 9 can flip. The plan struck only C1.
     - serious
     - the strike bench also hits vs during the bit 9 and bit 0 comparisons; the comparator
       integrates for at least 50 ns
     - bench strike (row strike); bench comparator (row comparator_integration)
   * - 5
     - A strike on an SR latch node between decision and read flips the bit for any input.
     - serious
     - not covered by the sample-and-hold row; hardened registers are later work
     - not covered; a latch-strike case is listed in signoff/pending
   * - 6
     - First frame after reset: the reset value of the code goes out with valid, or the frame
       converts at the reset gain.
     - serious
     - synchronised reset release, g8 follows range during reset, valid only for a frame tracked
       six cycles at its g8
     - tests/rtl/sar_tb.sv (reset and first-frame cases); the sweeps read the first valid code
   * - 7
     - A range change mid-frame publishes a code converted at the old gain under the new range,
       and an unsynchronised range can go metastable.
     - serious
     - range synchroniser, g8 loaded only at cycle 0, code_range published with each code
     - tests/rtl/sar_tb.sv toggles range in each of the 16 cycles of a frame
   * - 8
     - Without ibias the op-amp is off and a plausible code goes out with valid.
     - serious
     - bias-present detector in the op-amp; the logic holds valid low while bias_ok is low
     - bench nobias (row no_bias_valid); tests/rtl/sar_tb.sv
   * - 9
     - The ±1.5 LSB budget left out quantisation of the inner levels, which alone reaches
       ±1.0 LSB after endpoint correction.
     - serious
     - end levels first, inner levels at code centres of the end line
     - tests/test_linearity.py (ideal quantiser, bowed transfer)
   * - 10
     - About 1,330 BSIM4 devices and 1,024 resistor subcircuits may take 1 to 2 minutes a
       conversion, and 225 conversions exceed CI's time on 2 cores.
     - serious
     - one conversion timed first (at most 45 s at tt, 60 s at any corner); model agreement inside
       the sweep benches; mismatch on the fine range only
     - CPU time of one conversion and of .ci/run, in the README and the open list (both over the plan)
   * - 11
     - A standard-threshold PMOS mirror load caps the PGA's input common mode at 0.98 to 1.07 V at
       ss_cold, against inputs up to 1.025 V.
     - minor
     - pfet_01v8_lvt mirror load
     - bench opamp_cm (row opamp_common_mode_gain)
   * - 12
     - Moving the gain-8 tap of an 18-unit leg by one unit gives gain 17 or 5, not the planned 9.
     - minor
     - the planted fault adds two units above the tap
     - the planted fault, listed in signoff/pending until built
   * - 13
     - The strike bench converts one level. With a comparator that integrates for 2 ns, a strike on
       vs flips bit 9, yet near code 512 the code moves by 1 and at ±0.875 of full scale bit 9 has
       400 mV of margin, so the row passes. Only a level a few codes from mid-scale shows the
       wrong decision as a move of about 20 LSB.
     - serious
     - the strike bench converts two levels, near codes 515 and 508, and strikes vs in the bit 9
       comparison at each, against each level's own unstruck frame at the same position
     - bench strike (levels a and b)
   * - 14
     - One conversion at tt took 286 s of CPU (20,013 Newton iterations at 10 ms, 4,636 time
       points, 1,129 of them rejected) and 434 s beside a running sign-off, so .ci/run took 93 to
       97 minutes on 8 cores and would not finish on 2.
     - serious
     - budget measured with eight conversions at once (150 s at tt, 200 s at any corner); bypass,
       the default truncation tolerance and fewer edges
     - CPU table in the README, from the sign-off run; conversion_cpu and ci_time in
       signoff/pending while over
   * - 15
     - At ff_hot the fine sweep lost whole codes (200 to 369 off) in second and third frames,
       because the comparator latched the wrong way with 193 mV and 299 mV of input.
     - serious
     - the comparator of finding 19
     - sweep_fine at ff_hot (row code_error_fine), whose two inner runs have the failing decks'
       structure; the failing decks themselves were not kept
   * - 16
     - The held value bows with level: about 0.7 LSB after endpoint correction at ff_hot against a
       share of 0.2.
     - serious
     - linearity budget by block; the hold bench is driven by the PGA itself, whose output
       impedance at the switch edges had put 0.57 LSB of bow at ff_hot that a 1 kOhm source did not
       show, and the op-amp output carries 4 pF. The bench also holds vdac on the preset tap through
       sampling, as the channel does, which showed 0.65 to 0.88 LSB of bow from the comparator pair's
       state at the sampling instant (clean-clone run of commit de78448); the pair's tail is now held at
       vdd while Ø0 samples
     - bench hold (row hold_pedestal_bow) at every corner; the sweeps
   * - 17
     - With the column gates open during each comparison, vdac read -1.7, +0.8 and +3.1 mV against
       taps 256, 512 and 768 at ff_hot.
     - serious
     - DAC share of 0.5 LSB measured by its own bench, taps near the column gates' cut-offs
       included
     - bench dac_error (row dac_error_bow) at every corner
   * - 18
     - The comparator bench gave no figure at any corner, so its rows were never measured.
     - serious
     - bench rebuilt with vdac held on 16 pF
     - bench comparator (rows comparator_*) at every corner
   * - 19
     - The StrongARM's 1 uA tail let the losing output stall near the tail node, so the SR latch
       could end in either state; decisions with 154 mV to 299 mV of input were lost.
     - serious
     - a decision held rail to rail until reset at every corner, level and tolerance
     - bench comparator (row comparator_held); one tt conversion at default tolerance, reltol =
       2e-3 and gear (doc/tolerance.md)
   * - 20
     - The strike bench compared a struck frame with an unstruck frame of another position in its
       run.
     - serious
     - struck and unstruck frames of the same level at the same position
     - bench strike (row strike) and its frame struck by nothing (row strike_quiet)
   * - 21
     - The vs strike landed 5 ns after clkc rose, while the clocked tail still held the pair off,
       so the strike row never tested the comparator's integration.
     - serious
     - strike instants and integration time taken from the pair's own conduction
     - bench strike (vs struck at conduction, 20 ns and 50 ns later); row comparator_integration
   * - 22
     - DAC settling met its limit with little margin (0.225 against 0.25 LSB at ss_cold).
     - minor
     - settling judged up to the opening of the column gates, at the corner's own supply
     - bench dac_settle (row dac_settling), bench dac_path
   * - 23
     - Measured on an idle machine, the CPU budget does not close under CI's own load.
     - serious
     - budget stated under eight conversions at once
     - the CPU table of finding 14
   * - 24
     - The range synchroniser has no reset, so g8 is unknown until the third rising edge in Icarus.
     - minor
     - rst_n resets the range synchroniser
     - logic_reset (listed in signoff/pending until the reset test is built)
   * - 25
     - With blanking, vdac is a held node with 64 column-gate drains that no strike hit, and its
       capacitance was not matched to that of vs.
     - minor
     - vdac struck as a project case; capacitances matched
     - bench strike (row strike_vdac); bench dac_error
   * - 26
     - The DAC error was seen only at taps where both devices of a column gate conduct.
     - minor
     - dac_error covers taps near 64, 128, 896 and 960
     - bench dac_error at ss_cold
   * - 27
     - A bias dropout shorter than one clock period (ibias off from 20.50 us to 21.90 us, inside
       cycle 5 of the first frame at tt) was never seen by the bias synchroniser, and code 872 went
       out with valid high against 900.
     - serious
     - bias_ok low at any instant of a frame marks the frame invalid, through a flag set
       asynchronously and cleared only at a frame start; a frame whose tracking began before the
       op-amp recovered is invalid too
     - not covered yet: the dropout frame of bench nobias and the logic bench
   * - 28
     - valid rises again for an already published code when the bias returns.
     - serious
     - the published code is withdrawn while bias is absent, so a code is presented with valid once
     - not covered yet: the logic bench
   * - 29
     - The range synchroniser has no reset, so g8 is unknown after the two reset edges, and the RTL
       bench checks only after three.
     - minor
     - rst_n resets the range synchroniser; the bench checks after exactly two edges
     - not covered yet: the Icarus reset test (row logic_reset)
   * - 30
     - At the crossings the DAC and the sampling switch leak: at fs_hot dac_tap_leakage 2.38 LSB,
       dac_error_bow 2.58 LSB and switch_leakage 510 pA, and the list of crossings left out ff at
       125 C and 1.71 V.
     - serious
     - off paths that stay off at 1.71 V and 125 C, with dac_settling and dac_switch_path kept at
       ss_cold
     - not covered yet: crossed_corners in signoff/pending
   * - 31
     - Re-running the linearity benches inside each sweep for the model's parameters would add
       about four CPU-hours to a sign-off.
     - serious
     - the model bench and each sweep take the model's parameters from short decks of the same
       blocks at their own corner
     - the model bench (about 280 s of CPU at ss_cold) and agree_lsb of the sweeps; their costs in
       the README's table
   * - 32
     - The specification names a StrongARM comparator, and the core uses a double-tail comparator.
     - decision
     - the double-tail comparator is accepted, because a StrongARM whose tail is current-limited
       to integrate for 50 ns cannot hold its outputs at the rails (finding 19)
     - bench comparator at every corner and crossing
   * - 33
     - A strike on the op-amp's compensation node just before sampling moves vpga by about
       4.8 mV and may leave more than 2 LSB at sampling (estimated).
     - minor
     - not covered by the sample-and-hold row; listed for the later radiation work
     - not covered: opamp_strike in signoff/pending
   * - 34
     - Power with the synthesised logic as kit cells in the whole-channel deck would cost about
       1,500 to 1,900 s of CPU on the sign-off's serial path.
     - serious
     - the logic's share comes from its own deck of the synthesised netlist; the analog share
       stays the whole-channel deck with the cosimulated logic
     - not covered yet: row power
   * - 35
     - The model's agreement with the transistors does not close with an operating point of the
       DAC, the comparator's offset at two levels and a pedestal deck at default tolerance.
     - serious
     - an agreement budget; the DAC at the comparison instant at the sweep's taps, the
       comparator's trip point at three levels, the pedestal at the hold bench's tolerances, the
       PGA from .dc, run beside the sweep's first run
     - rows model_agreement_* at the three corners; the README's table of the model's decks
   * - 36
     - Both configurations at once could hold 20 to 30 whole-channel runs, more than the
       machine's 24 GB, which has no swap.
     - serious
     - the project's queue starts a command bench's ngspice run only while fewer simulators than
       cores run, and the core's configuration takes two of signoff's slots; peak memory at most
       16 GB
     - the clean-clone CI's peak memory (scripts/bench_cost.py, README)
   * - 37
     - With the hold rows judged once, in signoff/core.toml, `make crossed` would lose the hold
       bench at every crossing.
     - serious
     - crossed/core.toml carries the crossings for the core's configuration, and `make crossed`
       runs hold through it
     - `make crossed`; the crossed-corner table's hold rows
   * - 38
     - The plan gave the sweep's end levels as 0.4375 V and 1.3625 V; the sweep converts at
       0.4625 V and 1.3375 V (taps 64 and 960).
     - minor
     - the plan's text fixed; the model's decks take the sweep's own levels and taps
     - rows model_agreement_*; the decks take the levels 0.4625, 0.9 and 1.3375 V and the
       sweep's taps 64 to 960
   * - 39
     - The model's noise sources left out the comparator's, so its SNDR would read about 0.5 dB
       high.
     - minor
     - the comparator's input-referred noise is a model parameter, estimated from its first stage
     - row model_sndr_fine; cmp_noise of the comparator's deck
   * - 40
     - The sign-off left cores idle at its end and ran the hold bench twice: the strike bench's
       chain was two thirds of the sign-off, and the core's configuration ran after the channel's.
     - serious
     - both configurations at once, hold judged once in the core's, every ngspice run of a
       command bench handed to a queue at once with the runs that others wait on first
     - the clean-clone CI's wall time and the README's table of bench costs
   * - 41
     - The channel's codes move with ngspice's tolerance by more than the model's agreement budget
       allowed: at reltol = 1e-4 two inner levels of the fine sweep at tt converted one code lower.
     - serious
     - the agreement budget gives numerics 0.6 LSB; a level where model and transistors differ by
       two codes is converted again at reltol = 1e-4 outside CI
     - doc/tolerance.md (the fine sweep at tt and ff_hot at both tolerances); rows
       model_agreement_*
   * - 42
     - A strike on vs between comparisons moved vs - vdac by 2.05 LSB at ff, 1.89 V, -40 C,
       because the comparator's tail followed vs and drew charge from the held vdac.
     - minor
     - 1 pF on vs
     - row strike_between

Checked and found to close in the plan: the power table, the SNDR noise table, the strike
arithmetic (1.30 mV, 1.49 LSB with low MIM capacitance), phase ordering and bit timing, PGA
settling and phase margin at 60 uW with 16 pF, sampling-switch charge injection, and an
nfet_01v8_lvt comparator pair at 0.40 V.
