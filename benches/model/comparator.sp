* trip point of the comparator at one level, and its first stage for the noise estimate
* level comes before this body, with the saves and measures of the input pair's devices
.param search_step={8/1024}

vsup vdd 0 {vdd}

* input through the pga output impedance
vsrc src 0 {level}
rsrc src vin 1k

* track to 2.5 us, then bit cycles of 2.5 us with cmpreq high for the second half
vtrk trk 0 pwl(0 {vdd} 2.5u {vdd} 2.505u 0)
vreq cmpreq 0 pulse(0 {vdd} 3.75u 5n 5n 1.245u 2.5u)
xphase trk cmpreq ph0 ph1 ph2 clkc vdd 0 phase

* the trial follows top1, less the search offset, as in benches/comparator.sp
bdac dsrc 0 v=v(xdut.top1)-v(offset)
rdac dsrc line 7k
vcolt colt 0 pulse({vdd} 0 3.75u 5n 5n 1.245u 2.5u)
vcolb colb 0 pulse(0 {vdd} 3.75u 5n 5n 1.245u 2.5u)
xcn vdac colt line 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcp vdac colb line vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcdac vdac 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=16

xdut vin vdac ph0 ph1 ph2 clkc cmp vdd 0 core

* trip search over comparisons 1 to 9, from 8 lsb down to 1/16 lsb, which spans 16 lsb either side of the start
* the first trial sits within 10 lsb of the trip point at ff_hot, where the column gate's charge moves vdac
* comparison 0 leaves the offset alone, because vs meets c1 and c2 together there
vstrobe strobe 0 pulse(0 1 5.1u 5n 5n 195n 2.5u)
vstep step 0 pwl(0 0 7.5u 0 7.51u {search_step} 10u {search_step} 10.01u {search_step/2} 12.5u {search_step/2}
+ 12.51u {search_step/4} 15u {search_step/4} 15.01u {search_step/8} 17.5u {search_step/8}
+ 17.51u {search_step/16} 20u {search_step/16} 20.01u {search_step/32} 22.5u {search_step/32}
+ 22.51u {search_step/64} 25u {search_step/64} 25.01u {search_step/128} 27.5u {search_step/128} 27.51u 0)
bsearch 0 offset i=(v(cmp) > {vdd/2} ? -1 : 1)*v(step)*v(strobe)/200n
csearch offset 0 1
* a dc path for the search node, whose operating point was singular and fell back to a transient one
roffset offset 0 1t

* a fraction of an lsb is lost in the default newton and truncation tolerances, so the deck keeps reltol = 1e-6
.options reltol=1e-6 acct

.save v(vdd) v(clkc) v(cmp) v(vdac) v(xdut.vs) v(xdut.dip) v(xdut.dim) v(xdut.outp) v(xdut.outm)

.control
let count = 10
let tstop = 2.6e-6 + 2.5e-6*count
* a 50 ns step limit moved the trip point by 0.001 lsb against the bench's 5 ns
tran 5n $&tstop 0 50n

meas tran supply find v(vdd) at=1u
let vmid = 0.5*supply
let vreg = 0.1*supply
let vdone = 0.95*supply
let diff = v(xdut.vs) - v(vdac)
let swing = abs(v(xdut.outp) - v(xdut.outm))
let first = v(xdut.dip) + v(xdut.dim)

* input, decision and settling of each comparison, read just before clkc rises and falls
let k = 1
while k lt count
  let n = k + 1
  unlet trise tfall dpre vspre cend swingmax
  meas tran trise when v(clkc)=$&vmid rise=$&n
  meas tran tfall when v(clkc)=$&vmid fall=$&n
  let tpre = trise - 2e-9
  let tend = tfall - 2e-9
  meas tran dpre find diff at=$&tpre
  meas tran vspre find v(xdut.vs) at=$&tpre
  meas tran cend find v(cmp) at=$&tend
  meas tran swingmax max swing from=$&trise to=$&tend
  let high = cend gt vmid
  let decided = swingmax gt vdone
  echo input_$&k = $&dpre
  echo vs_$&k = $&vspre
  echo high_$&k = $&high
  echo decided_$&k = $&decided
  let k = k + 1
end

* first stage of comparison 1: pair conduction, regeneration and the common-mode fall between them
unlet trise spre tcon treg fpre freg
meas tran trise when v(clkc)=$&vmid rise=2
let tpre = trise - 2e-9
meas tran fpre find first at=$&tpre
let scon = fpre - 0.02
meas tran tcon when first=$&scon fall=1 td=$&trise
meas tran treg when swing=$&vreg rise=1 td=$&trise
meas tran freg find first at=$&treg
let t_int = treg - tcon
let cm_fall = (fpre - freg)/2
print t_int cm_fall
.endc
.end
