.subckt core_inv in out vdd vss wn=0.42 wp=0.84 len=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends core_inv

.subckt core_nand a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends core_nand

* the nmos drain junction and the pmos subthreshold current set the leakage onto vs at ff_hot, so the nmos stays narrow and the pmos is long
* the pmos turns its outer fingers to vs, so their p+ junction offsets the n+ one there
.subckt core_sample vin vs on onb vdd vss
xn vs on vin vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp vin onb vs vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends core_sample

* the nmos is narrowed because its channel charge, lost to vin at sampling, bends the held value at ff_hot
* both switch devices share their drain on vs between two fingers, which halves the junction that leaks onto it
* at ff_hot the n+ junctions drain about 220 pa from the held network, and xdm, held off, returns it, most of it
* under its gate edges: the same diffusion without a gate left three times the drift
* xdm has its drain on top and its source on vs, both on the held network, so magic counts each diffusion once
.subckt core_half top vs on onb vdd vss
xn vs on top vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xp vs onb top vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdm top vdd vs vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
.ends core_half

.subckt core vin vdac ph0 ph1 ph2 clkc cmp vdd vss

* phase buffers
* the long buffers slow the edges of ph0, so most of the sampling switch's channel charge drains back to vin
* before the switch cuts off, rather than onto the isolated vs, where its level dependence bowed the held value
xb0 ph0 ph0b vdd vss core_inv len=1
xb0n ph0b ph0n vdd vss core_inv len=1
xb1 ph1 ph1b vdd vss core_inv
xb1n ph1b ph1n vdd vss core_inv wn=0.84 wp=1.68
xb2 ph2 ph2b vdd vss core_inv
xb2n ph2b ph2n vdd vss core_inv wn=0.84 wp=1.68
xbc clkc clkb vdd vss core_inv
xbcn clkb clk vdd vss core_inv wn=0.84 wp=1.68

* switches
xs0 vin vs ph0n ph0b vdd vss core_sample
xs1 top1 vs ph1n ph1b vdd vss core_half
xs2 top2 vs ph2n ph2b vdd vss core_half

* 1 pf on vs, because a strike on vs alone, while c1 and c2 are isolated, lifted it by about 90 mv, and the
* pair's tail followed it and took gate charge from the held vdac as c2 reconnected
xcs vs vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* c1, eight 1 pf units
xc1a top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1b top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1c top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1d top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1e top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1f top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1g top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1h top1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* c2, eight 1 pf units
xc2a top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2b top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2c top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2d top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2e top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2f top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2g top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2h top2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* double-tail comparator
* the first stage conducts through its reset devices while clk is low, so its tail already sits at the operating point when clk rises and integration starts without a dead time
* lvt current per width at 0.4 v and ss_cold is highest for l of 1 um to 2 um, so the pair is made wide at l = 1 rather than short
xinp dip vs tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=32 ps=42
xinm dim vdac tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=32 ps=42
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail held at vdd while ph0 samples, so both pair devices are off at the sampling instant whatever vs is
xtu tail ph0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrm dim clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 8 ff a side, because the drawn dip and dim carry about 55 ff of wiring, and with it they set the integration time
xcip dip vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcim dim vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* tail bias, about 0.7 ua here and 0.5 ua in the tail at tt
xbref bias vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbdio bias bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch strobe after the integration window
* a latch released gradually by the fall of dip and dim passes through a weakly regenerative state that small inputs stall for microseconds, so its tail is switched on by a sharp edge instead
* a copy of the tail current discharges about 65 ff, so the window tracks the integration over corners
* its cap is 18 ff, because the drawn dly carries about 45 ff of wiring
xdr dly clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn dly bias dmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds dmid clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdc dly vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdi dly strobe vdd vss core_inv
* the strobe edge is slowed to a few ns on 100 ff, which keeps transient steps short while the latch regenerates
xdb strobe strobeb vdd vss core_inv len=1
xdsc strobeb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* latch, outputs held low by dip and dim until its tail turns on at the strobe
* the pull-up is strong against the narrow, 0.5 um long hold devices, so the latch regenerates to the rails with dip and dim still high
* at vs = 1.4 v dip and dim stay near 1 v to the end of the comparison, and at sf_hot (fast nmos, slow pmos) hold devices
* of minimum length kept the winning output below 95 % of vdd, while 1 um ones let the latch's own imbalance move the trip
* point by 3 lsb to 4 lsb
xlt top strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outp outm top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpm outm outp top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnp outp outm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnm outm outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhp outp dip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhm outm dim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 100 ff a side slows regeneration to a few ns, so transient steps follow it instead of jumping to either state
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcom outm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* one inverter a side keeps the latch's edges off outp and outm
xop outp setb vdd vss core_inv
xom outm resetb vdd vss core_inv

* sr latch
xsa setb cmpb cmp vdd vss core_nand
xsb resetb cmp cmpb vdd vss core_nand

.ends core
