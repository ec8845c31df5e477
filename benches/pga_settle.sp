PGA settling at gain 8 after ph0 reconnects a held charge at the far end of the range
.param vdd=1.8
.include ../cells/pga.spice
.include ../cells/opamp.spice
.include ../cells/pga_net.spice
.include ../cells/core.spice

* full-scale differential input at gain 8 with the 1 kohm bridge arms
.param amp8=0.06527

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vdac vdac 0 0.9
ib vdd ibias 1u

* bridge steps from -full scale to +full scale while ph0 is open
vp sp 0 pwl(0 {0.9-amp8/2} 12u {0.9-amp8/2} 12.2u {0.9+amp8/2})
vn sn 0 pwl(0 {0.9+amp8/2} 12u {0.9+amp8/2} 12.2u {0.9-amp8/2})
rp sp inp 1k
rn sn inn 1k

* ph0 opens at 10 us with the core holding 0.4 V and closes at 30 us
vph0 ph0 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd})

xpga inp inn vcm out vdd ibias ok vdd 0 pga
xcore out vdac ph0 vdd vdd 0 cmp vdd 0 core

.options reltol=1e-4
.tran 10n 70u 0 20n
.save v(out)

.control
set num_threads=1
run
meas tran before_v find v(out) at=29.9u
meas tran low_v min v(out) from=30u to=42u
meas tran after_12us_v find v(out) at=42u
meas tran final_v find v(out) at=70u
let err_lsb = abs(after_12us_v - final_v) / 0.977e-3
print err_lsb
.endc
.end
