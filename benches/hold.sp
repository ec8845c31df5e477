hold pedestal of the core over level and over the ten bit cycles
.param vdd=1.8
.param level=0.9
.param tsample=1u delay=150n edge=3n period=2.5u
.include ../cells/pga.spice
.include ../cells/opamp.spice
.include ../cells/pga_net.spice
.include ../cells/core.spice

vsup vdd 0 {vdd}

* driven by the pga at gain 1 from the 1 kohm bridge arms, whose gain is about 0.99
* its output impedance at the switch edges sets how the half switches' charge divides, which an ideal source
* through 1 kohm got wrong by 0.5 lsb of bow at ff_hot
vcm vcm 0 0.9
vbridgep bridgep 0 {0.9+(level-0.9)/0.99/2}
vbridgen bridgen 0 {0.9-(level-0.9)/0.99/2}
rbridgep bridgep inp 1k
rbridgen bridgen inn 1k
ibias vdd ibias 1u
xpga inp inn vcm vin 0 ibias bias_ok vdd 0 pga

* dac tap, about 7 kohm onto 16 pf, through one column gate
* vdac holds the preset tap (code 512) through sampling as in the channel, because the state of the
* comparator's pair at that instant sets part of the charge held on vs
* it then sits 5 mv above the level from before the first comparison, so the comparator decides the same way
* every cycle and never stalls
vtap tap 0 pwl(0 0.9 {tsample+2*delay} 0.9 {tsample+2*delay+edge} {level+5m})
rtap tap line 7k
xcn vdac colt line 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcp vdac colb line vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcdac vdac 0 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3

* column gate open from each falling edge to the next rising edge
vcolb colb 0 pulse(0 {vdd} {tsample+period/2} {edge} {edge} {period/2-edge} {period})
vcolt colt 0 pulse({vdd} 0 {tsample+period/2} {edge} {edge} {period/2-edge} {period})

* phases: track, sampling at tsample, ten bit cycles from the next falling edge
* each of ph1 and ph2 is its track level in series with its bit-cycle pulses, which never overlap
vph0 ph0 0 pwl(0 {vdd} {tsample+delay} {vdd} {tsample+delay+edge} 0)
vph1t ph1t 0 pwl(0 {vdd} {tsample} {vdd} {tsample+edge} 0)
vph1 ph1 ph1t pulse(0 {vdd} {tsample+period/2+delay} {edge} {edge} {period/2-edge} {period})
vph2t ph2t 0 pwl(0 {vdd} {tsample} {vdd} {tsample+edge} 0)
vph2 ph2 ph2t pulse(0 {vdd} {tsample+period/2} {edge} {edge} {period/2+delay-edge} {period})
vclk clkc 0 pulse(0 {vdd} {tsample+period/2+2*delay} {edge} {edge} {period/2-2*delay-edge} {period})

xdut vin vdac ph0 ph1 ph2 clkc cmp vdd 0 core

.save v(vin) v(xdut.vs)

* the pedestal is a few fc on 16 pf, far below what the default reltol resolves. At ff_hot the default
* put the held value up to 0.6 mv away from a reltol=1e-4 run, while 1e-4 and 1e-5 agreed within 0.03 mv
* on the first comparison. Over the ten comparisons, though, 1e-4 let each firing of the comparator add
* 10 uv to 20 uv to vs with the switches held still (tt), and 1e-5 cut that to 4 uv to 8 uv, so the bench runs at 1e-5
.options reltol=1e-5

.control
set num_threads=1
let lsb = 1/1024
let tsample = 1u
let delay = 150n
let period = 2.5u

* errors of every level and comparison, kept in the const plot across runs
setplot const
let level_v = vector(9)
let error_v = vector(90)
let failed = 0
let index = 0
foreach lev 0.4375 0.553125 0.66875 0.784375 0.9 1.015625 1.13125 1.246875 1.3625
  alterparam level = $lev
  reset
  tran 1n 25.1u

  let vsampled = -1
  meas tran vsampled find v(vin) at=$&tsample
  if vsampled < 0
    let failed = failed + 1
  end
  let level_v[index] = vsampled

  * vs just before clkc rises, bit 9 first
  let bit = 0
  while bit < 10
    let tcompare = tsample + period/2 + 2*delay - 5n + bit*period
    let vheld = -1
    meas tran vheld find v(xdut.vs) at=$&tcompare
    if vheld < 0
      let failed = failed + 1
    end
    let error_v[10*index + bit] = vheld - vsampled
    let bit = bit + 1
  end

  let first_mv = error_v[10*index]*1e3
  let last_mv = error_v[10*index + 9]*1e3
  let drift_mv = last_mv - first_mv
  echo level $lev pedestal_mv $&first_mv last_mv $&last_mv drift_mv $&drift_mv
  let index = index + 1
end

* endpoint correction per comparison, against the line through the end levels
let bow = 0
let drift = 0
let index = 0
while index < 9
  let bit = 0
  while bit < 10
    let low = error_v[bit]
    let high = error_v[80 + bit]
    let slope = (high - low)/(level_v[8] - level_v[0])
    let residual = abs(error_v[10*index + bit] - low - slope*(level_v[index] - level_v[0]))/lsb
    if residual > bow
      let bow = residual
    end
    let bit = bit + 1
  end
  let change = abs(error_v[10*index + 9] - error_v[10*index])/lsb
  if change > drift
    let drift = change
  end
  let index = index + 1
end

* a missing measure must not pass as a small error
if failed > 0
  let bow = 1e6
  let drift = 1e6
end
let bow_lsb = bow
let drift_lsb = drift
print bow_lsb drift_lsb
.endc
.end
