strike on vs between two comparisons, while c1 and c2 are isolated from it
.param level=0.9 tap=0.9 charge=0
.param tsample=1u period=2.5u edge=5n
.param tstrike={tsample+period/2+period-150n}
.include ../cells/pga.spice
.include ../cells/opamp.spice
.include ../cells/pga_net.spice
.include ../cells/core.spice
.include ../cells/phase.spice

vsup vdd 0 {vdd}

* pga at gain 1 from the 1 kohm bridge arms, whose gain is about 0.99
vcm vcm 0 0.9
vbridgep bridgep 0 {0.9+(level-0.9)/0.99/2}
vbridgen bridgen 0 {0.9-(level-0.9)/0.99/2}
rbridgep bridgep inp 1k
rbridgen bridgen inn 1k
ibias vdd ibias 1u
xpga inp inn vcm vin 0 ibias bias_ok vdd 0 pga

* trk and cmpreq as the logic drives them, with the 5 ns edges of its bridges
vtrk trk 0 pwl(0 {vdd} {tsample} {vdd} {tsample+edge} 0)
vreq cmpreq 0 pulse(0 {vdd} {tsample+period/2} {edge} {edge} {period/2-edge} {period})
xphase trk cmpreq ph0 ph1 ph2 clkc vdd 0 phase

* a tap near the top of the string, about 2 kohm through one column gate onto 16 pf
* vdac holds the preset tap through sampling, then sits 1 mv above the held vs of an unstruck run, so the pair
* is near balance at every comparison and decides the same way each time
vtap tap 0 pwl(0 0.9 {tsample+300n} 0.9 {tsample+300n+edge} {tap})
rtap tap line 2k
vcolt colt 0 pulse({vdd} 0 {tsample+period/2} {edge} {edge} {period/2-edge} {period})
vcolb colb 0 pulse(0 {vdd} {tsample+period/2} {edge} {edge} {period/2-edge} {period})
xcn vdac colt line 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xcp vdac colb line vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xcdac vdac 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=16

xdut vin vdac ph0 ph1 ph2 clkc cmp vdd 0 core

* double exponential of 10 ps rise and 200 ps fall, 150 ns before the second request
* the pwl corners make ngspice step onto the pulse, and area is the trapezoid sum over them, so the charge is exact
.param tr=10p tf=200p
.func shape(t) {exp(-t/tf)-exp(-t/tr)}
.param area={(5p*(shape(0)+shape(5p)) + 5p*(shape(5p)+shape(10p)) + 10p*(shape(10p)+shape(20p))
+ + 10p*(shape(20p)+shape(30p)) + 20p*(shape(30p)+shape(50p)) + 30p*(shape(50p)+shape(80p))
+ + 40p*(shape(80p)+shape(120p)) + 60p*(shape(120p)+shape(180p)) + 80p*(shape(180p)+shape(260p))
+ + 100p*(shape(260p)+shape(360p)) + 140p*(shape(360p)+shape(500p)) + 200p*(shape(500p)+shape(700p))
+ + 300p*(shape(700p)+shape(1n)) + 400p*(shape(1n)+shape(1.4n)) + 600p*shape(1.4n))/2}
.param scale={charge/area}
istrike 0 xdut.vs pwl(0 0 {tstrike} 0 {tstrike+5p} {scale*shape(5p)} {tstrike+10p} {scale*shape(10p)}
+ {tstrike+20p} {scale*shape(20p)} {tstrike+30p} {scale*shape(30p)} {tstrike+50p} {scale*shape(50p)}
+ {tstrike+80p} {scale*shape(80p)} {tstrike+120p} {scale*shape(120p)} {tstrike+180p} {scale*shape(180p)}
+ {tstrike+260p} {scale*shape(260p)} {tstrike+360p} {scale*shape(360p)} {tstrike+500p} {scale*shape(500p)}
+ {tstrike+700p} {scale*shape(700p)} {tstrike+1n} {scale*shape(1n)} {tstrike+1.4n} {scale*shape(1.4n)}
+ {tstrike+2n} 0)

.save v(vdd) v(clkc) v(xdut.vs) v(vdac)

* the shift is a fraction of a millivolt left on 16 pf, so the bench runs at the hold bench's tolerance
.options reltol=1e-5

.control
let lsb = 1/1024
let strike_charge = 20.74e-15
let comparisons = 4

* vs - vdac just before clkc rises, for every run, kept in the const plot
setplot const
let held = vector(36)
let failed = 0
let run = 0
foreach lev 0.9 1.34 1.385

  * held vs at the first comparison, from a run with the tap 2 mv above the level
  let vtrial = $lev + 2e-3
  alterparam level = $lev
  alterparam tap = $&vtrial
  alterparam charge = 0
  reset
  tran 1n 3u
  meas tran supply find v(vdd) at=100n
  let vmid = supply/2
  let tclk = -1
  meas tran tclk when v(clkc)=$&vmid rise=1
  if tclk < 0
    let failed = failed + 1
  end
  let tread = tclk - 5n
  meas tran vfirst find v(xdut.vs) at=$&tread
  let vnear = vfirst + 1e-3
  alterparam tap = $&vnear

  foreach sign 0 1 -1
    let q = $sign*strike_charge
    alterparam charge = $&q
    reset
    tran 1n 11.5u
    meas tran supply find v(vdd) at=100n
    let vmid = supply/2
    let diff = v(xdut.vs) - v(vdac)
    let cmp_index = 0
    while cmp_index < comparisons
      let tclk = -1
      let number = cmp_index + 1
      meas tran tclk when v(clkc)=$&vmid rise=$&number
      if tclk < 0
        let failed = failed + 1
      end
      let tread = tclk - 5n
      let vdiff = -1
      meas tran vdiff find diff at=$&tread
      let held[4*run + cmp_index] = vdiff
      let cmp_index = cmp_index + 1
    end
    let run = run + 1
  end
end

* each struck run against the unstruck run of its level, at the comparisons after the strike
let shift = 0
let level_index = 0
while level_index < 3
  let struck = 1
  while struck < 3
    let cmp_index = 1
    while cmp_index < comparisons
      let change = (held[12*level_index + 4*struck + cmp_index] - held[12*level_index + cmp_index])/lsb
      echo level $&level_index run $&struck comparison $&cmp_index shift_lsb_here $&change
      if abs(change) > shift
        let shift = abs(change)
      end
      let cmp_index = cmp_index + 1
    end
    let struck = struck + 1
  end
  let level_index = level_index + 1
end

* a missing measure must not pass as a small shift
if failed > 0
  let shift = 1e6
end
let shift_lsb = shift
print shift_lsb
.endc
.end
