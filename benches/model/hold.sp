* held vs against vpga at one level, driven by the pga at the range's gain
* level, gain_select and gain come before this body
.param tsample=1u delay=150n edge=3n period=2.5u

vsup vdd 0 {vdd}

vcm vcm 0 0.9
vbridgep bridgep 0 {0.9+(level-0.9)/gain/2}
vbridgen bridgen 0 {0.9-(level-0.9)/gain/2}
rbridgep bridgep inp 1k
rbridgen bridgen inn 1k
ibias vdd ibias 1u
vg8 g8 0 {gain_select*vdd}
xpga inp inn vcm vin g8 ibias bias_ok vdd 0 pga

* dac tap through one column gate, as in benches/hold.sp
* vdac holds the preset tap through sampling, then sits 5 mv above the level so that every comparison decides alike
vtap tap 0 pwl(0 0.9 {tsample+2*delay} 0.9 {tsample+2*delay+edge} {level+5m})
rtap tap line 7k
xcn vdac colt line 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcp vdac colb line vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcdac vdac 0 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
vcolb colb 0 pulse(0 {vdd} {tsample+period/2} {edge} {edge} {period/2-edge} {period})
vcolt colt 0 pulse({vdd} 0 {tsample+period/2} {edge} {edge} {period/2-edge} {period})

* phases
vph0 ph0 0 pwl(0 {vdd} {tsample+delay} {vdd} {tsample+delay+edge} 0)
vph1t ph1t 0 pwl(0 {vdd} {tsample} {vdd} {tsample+edge} 0)
vph1 ph1 ph1t pulse(0 {vdd} {tsample+period/2+delay} {edge} {edge} {period/2-edge} {period})
vph2t ph2t 0 pwl(0 {vdd} {tsample} {vdd} {tsample+edge} 0)
vph2 ph2 ph2t pulse(0 {vdd} {tsample+period/2} {edge} {edge} {period/2+delay-edge} {period})
vclk clkc 0 pulse(0 {vdd} {tsample+period/2+2*delay} {edge} {edge} {period/2-2*delay-edge} {period})

xdut vin vdac ph0 ph1 ph2 clkc cmp vdd 0 core

.save v(vin) v(xdut.vs)

* the pedestal is a few fc on 16 pf, so the deck keeps the hold bench's reltol of 1e-5
.options reltol=1e-5 acct

* vs just before clkc rises at the bit 9 and bit 0 comparisons
.meas tran vsampled find v(vin) at={tsample}
.meas tran vfirst find v(xdut.vs) at={tsample+period/2+2*delay-5n}
.meas tran vlast find v(xdut.vs) at={tsample+period/2+2*delay-5n+9*period}

* the drift at 1.34 v and ff_hot read 42 uv with a 1 ns step limit, 4 uv with 5 ns and -12 uv with 50 ns; 2 ns stays
* within 15 uv of the hold bench's 1 ns at two thirds of its cpu
.tran 1n {tsample+period/2+2*delay+9*period} 0 2n
.end
