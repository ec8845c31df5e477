* coquina power over the second frame at 25 ks/s

.include ../cells/opamp.spice
.include ../cells/pga_net.spice
.include ../cells/core.spice
.include ../cells/dac.spice
.include ../cells/phase.spice
.include ../cells/pga.spice
.include ../cells/coquina.spice
.include harness.spice

* 2 kohm bridge at balance, 30 mv: 1 kohm from each output
vbridgep bridgep 0 0.915
vbridgen bridgen 0 0.885
rbridgep bridgep inp 1k
rbridgen bridgen inn 1k

.param range_select=1
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

.save v(valid) i(vdd) i(vcm) i(vrefp) i(vrefn)
.options klu
.tran 5n 88.5u 0 100n

* second frame, from one publish to the next; ibias is drawn from vdd
.meas tran supply_a avg i(vdd) from=47.75u to=87.75u
.meas tran vcm_a avg i(vcm) from=47.75u to=87.75u
.meas tran vrefp_a avg i(vrefp) from=47.75u to=87.75u
.meas tran vrefn_a avg i(vrefn) from=47.75u to=87.75u
.meas tran vdd_uw param='-vdd*supply_a*1e6'
.meas tran refs_uw param='(abs(1.4*vrefp_a)+abs(0.4*vrefn_a)+abs(0.9*vcm_a))*1e6'
.meas tran analog_uw param='vdd_uw+refs_uw'
.end
