PGA loop gain at gain 1 by Middlebrook injection, 16 pF and hold loads
.param vdd=1.8
.include ../cells/opamp.spice
.include ../cells/pga_net.spice
.include ../cells/core.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vbridge bridge 0 0.9
vdac vdac 0 0.9

* 16 pF load, injected between the op-amp output (a) and its load (b)
rp1 bridge inp1 1k
rn1 bridge inn1 1k
ib1 vdd ibias1 1u
xamp1 vip1 vim1 a1 ibias1 ok1 vdd 0 opamp
vinj1 b1 a1 dc 0 ac 1
iinj1 0 b1 dc 0 ac 0
xnet1 inp1 inn1 vcm b1 vip1 vim1 0 vdd 0 pga_net
xcl1 b1 0 sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4

* core tracking
rp2 bridge inp2 1k
rn2 bridge inn2 1k
ib2 vdd ibias2 1u
xamp2 vip2 vim2 a2 ibias2 ok2 vdd 0 opamp
vinj2 b2 a2 dc 0 ac 1
iinj2 0 b2 dc 0 ac 0
xnet2 inp2 inn2 vcm b2 vip2 vim2 0 vdd 0 pga_net
xcore b2 vdac vdd vdd vdd 0 cmp2 vdd 0 core

.control
set num_threads=1
save v(a1) v(b1) v(a2) v(b2) i(vinj1) i(vinj2)

* voltage injection, then current injection
ac dec 50 1k 100meg
alter @vinj1[acmag]=0
alter @vinj2[acmag]=0
alter @iinj1[acmag]=1
alter @iinj2[acmag]=1
ac dec 50 1k 100meg

* combine as T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv1 = -ac1.v(a1) / ac1.v(b1)
let tv2 = -ac1.v(a2) / ac1.v(b2)
let ti1 = i(vinj1) / (1 - i(vinj1))
let ti2 = i(vinj2) / (1 - i(vinj2))
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let g1 = db(t1)
let g2 = db(t2)
let p1 = 180 + cph(t1) * 180 / pi
let p2 = 180 + cph(t2) * 180 / pi
meas ac ugf_c16_hz when g1=0 fall=1
meas ac ugf_hold_hz when g2=0 fall=1
meas ac pm_c16_deg find p1 when g1=0 fall=1
meas ac pm_hold_deg find p2 when g2=0 fall=1
meas ac loop_1khz_db find g1 at=1k

let margins = vector(2)
let margins[0] = pm_c16_deg
let margins[1] = pm_hold_deg
let pm_deg = vecmin(margins)
let ugf_mhz = ugf_c16_hz / 1e6
print pm_deg ugf_mhz
.endc
.end
