PGA distortion at 1221.47 Hz, 1.0 Vpp output, both gains, core tracking
.param vdd=1.8
.param f0=1221.47
.include ../cells/pga.spice
.include ../cells/opamp.spice
.include ../cells/pga_net.spice
.include ../cells/core.spice

* differential amplitudes give 1.0 Vpp at the nominal closed-loop gains with the 1 kohm
* bridge arms (0.9905 at gain 1, 7.66 at gain 8)
.param amp1=0.5048
.param amp8=0.06527

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vdac vdac 0 0.9

* gain 1
vp1 sp1 0 sin(0.9 {amp1/2} {f0})
vn1 sn1 0 sin(0.9 {-amp1/2} {f0})
rp1 sp1 inp1 1k
rn1 sn1 inn1 1k
ib1 vdd ibias1 1u
xpga1 inp1 inn1 vcm out1 0 ibias1 ok1 vdd 0 pga
xcore1 out1 vdac vdd vdd vdd 0 cmp1 vdd 0 core

* gain 8
vp8 sp8 0 sin(0.9 {amp8/2} {f0})
vn8 sn8 0 sin(0.9 {-amp8/2} {f0})
rp8 sp8 inp8 1k
rn8 sn8 inn8 1k
ib8 vdd ibias8 1u
xpga8 inp8 inn8 vcm out8 vdd ibias8 ok8 vdd 0 pga
xcore8 out8 vdac vdd vdd vdd 0 cmp8 vdd 0 core

* one period to settle, then exactly eight
.tran {1/(f0*512)} {9/f0} {1/f0} {1/(f0*512)}
.save v(out1) v(out8)

.control
set num_threads=1
* the reader checks that the steps are uniform to 1 ppm, which 9 digits miss
set numdgt=12
run
linearize v(out1)
wrdata thd_g1.txt v(out1)
setplot tran1
linearize v(out8)
wrdata thd_g8.txt v(out8)
setplot tran1
meas tran out_pp_g1_v pp v(out1)
meas tran out_pp_g8_v pp v(out8)
.endc
.end
