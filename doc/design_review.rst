Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the
specification and its locked limits. Each finding below was fixed in the plan, and no limit was
eased. Findings 14 to 26 were found on the first build, by simulating its netlists and by reading
them. The last column names the bench, row or test of this repository that covers the finding.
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

Checked and found to close in the plan: the power table, the SNDR noise table, the strike
arithmetic (1.30 mV, 1.49 LSB with low MIM capacitance), phase ordering and bit timing, PGA
settling and phase margin at 60 uW with 16 pF, sampling-switch charge injection, and an
nfet_01v8_lvt comparator pair at 0.40 V.
