* coquina without its bias current: valid must stay low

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

.param range_select=1 bias_current=0
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

.save v(valid) v(xdut.bias_ok)
.options klu
.tran 5n 49u 0 100n

* the first frame is published at 47.75 us
.meas tran valid_v max v(valid) from=40u to=49u
.meas tran bias_ok_v max v(xdut.bias_ok) from=10u to=49u
.end
