Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the
specification and its locked limits. Each finding below was fixed in the plan, and no limit was
eased. The last column names the bench, row or test of this repository that covers the finding.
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
     - bench dac_settle (row dac_settling); bench comparator (row comparator_kickback, not measured yet: the bench is voided and open)
   * - 4
     - A strike on vs during a comparison leaves vs only through the half switches, and a fast
       comparator integrates the spike as input, so bit 9 can flip. The plan struck only C1.
     - serious
     - the strike bench also hits vs during the bit 9 and bit 0 comparisons; the comparator
       integrates for at least 50 ns
     - bench strike (row strike); bench comparator (row comparator_integration, not measured yet: the bench is voided and open)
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
     - the strike bench converts two levels, near codes 515 and 508, and strikes vs 5 ns after
       clkc rises in the bit 9 comparison at each, against each level's own unstruck code
     - bench strike (levels a and b)

Checked and found to close in the plan: the power table, the SNDR noise table, the strike
arithmetic (1.30 mV, 1.49 LSB with low MIM capacitance), phase ordering and bit timing, PGA
settling and phase margin at 60 uW with 16 pF, sampling-switch charge injection, and an
nfet_01v8_lvt comparator pair at 0.40 V.
