comparator decision time, integration time, held outputs, kickback and trip point bow of the core
.param level=0.9 q={0.25/1024}
.include ../cells/core.spice
.include ../cells/phase.spice

vsup vdd 0 {vdd}

* input through the pga output impedance
vsrc src 0 {level}
rsrc src vin 1k

* track to 2.5 us, then bit cycles of 2.5 us with cmpreq high for the second half
vtrk trk 0 pwl(0 {vdd} 2.5u {vdd} 2.505u 0)
vreq cmpreq 0 pulse(0 {vdd} 3.75u 5n 5n 1.245u 2.5u)
xphase trk cmpreq ph0 ph1 ph2 clkc vdd 0 phase

* the trial follows top1, less the search offset and the probe
* the column gate turns off when cmpreq rises, so vdac then holds its tap on 16 pf
bdac dsrc 0 v=v(xdut.top1)-v(offset)+v(probe)
rdac dsrc line 7k
vcolt colt 0 pulse({vdd} 0 3.75u 5n 5n 1.245u 2.5u)
vcolb colb 0 pulse(0 {vdd} 3.75u 5n 5n 1.245u 2.5u)
xcn vdac colt line 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcp vdac colb line vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xcdac vdac 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=16

xdut vin vdac ph0 ph1 ph2 clkc cmp vdd 0 core

* trip search, successive approximation over comparisons 1 to 10
* comparison 0 leaves the offset alone: vs first meets c1 and c2 together there, so its held value differs from
* that of the later comparisons, and a search that starts from it can end outside its own range
* after each comparison the offset moves by 8 lsb, 4 lsb and so on toward the trip point, while cmpreq is low and the column gate is on
vstrobe strobe 0 pulse(0 1 5.1u 5n 5n 195n 2.5u)
vstep step 0 pwl(0 0 7.5u 0 7.51u {8/1024} 10u {8/1024} 10.01u {4/1024} 12.5u {4/1024} 12.51u {2/1024} 15u {2/1024}
+ 15.01u {1/1024} 17.5u {1/1024} 17.51u {0.5/1024} 20u {0.5/1024} 20.01u {0.25/1024} 22.5u {0.25/1024}
+ 22.51u {0.125/1024} 25u {0.125/1024} 25.01u {0.0625/1024} 27.5u {0.0625/1024}
+ 27.51u {0.03125/1024} 30u {0.03125/1024} 30.01u 0)
bsearch 0 offset i=(v(cmp) > {vdd/2} ? -1 : 1)*v(step)*v(strobe)/200n
csearch offset 0 1

* decisions at 0.25 lsb either side of the trip point, comparisons 11 to 13
vprobe probe 0 pwl(0 0 30.1u 0 30.11u {q} 32.6u {q} 32.61u {-q} 35.1u {-q} 35.11u {q})

* a 0.25 lsb decision is lost in the default newton and truncation tolerances, so the bench runs at reltol = 1e-6
.options reltol=1e-6

.save v(vdd) v(clkc) v(cmp) v(vdac) v(xdut.vs) v(xdut.dip) v(xdut.dim) v(xdut.outp) v(xdut.outm)

.control
let lsb = 1/1024
let tdec_max = 0
let tint_min = 1
let held_max = 0
let kick_max = 0
let wrong = 0
let trips = vector(5)
let index = 0
foreach lev 0.4375 0.66875 0.9 1.13125 1.3625 0.4 1.4
  alterparam level = $lev
  reset
  let count = 11
  if index = 2 | index gt 4
    let count = 14
  end
  let tstop = 3.85e-6 + 2.5e-6*count
  tran 5n $&tstop

  meas tran supply find v(vdd) at=1u
  let vmid = 0.5*supply
  let vreg = 0.1*supply
  let vdone = 0.95*supply
  let diff = v(xdut.vs) - v(vdac)
  let swing = abs(v(xdut.outp) - v(xdut.outm))
  let first = v(xdut.dip) + v(xdut.dim)

  * pair conduction: dip + dim 20 mv below their value just before clkc rises
  * regeneration: outp and outm 10 % of vdd apart
  * decided: 10 ns after outp and outm are 95 % of vdd apart, which keeps the interpolated edge out of the window
  * kickback: change of vs - vdac from just before clkc rises to the start of regeneration, or change of vs left 50 ns after reset, whichever is larger
  * a search without both decisions voids the run through an undefined vector
  let dhigh = 1
  let dlow = -1
  let k = 0
  while k lt count
    let n = k + 1
    meas tran trise when v(clkc)=$&vmid rise=$&n
    meas tran tfall when v(clkc)=$&vmid fall=$&n
    let tpre = trise - 2e-9
    let tend = tfall - 2e-9
    meas tran dpre find diff at=$&tpre
    meas tran cbefore find v(cmp) at=$&tpre
    meas tran cend find v(cmp) at=$&tend
    meas tran swingmax max swing from=$&trise to=$&tend
    let input = dpre/lsb
    let high = cend gt vmid
    let decided = swingmax gt vdone

    * a comparison still unresolved at reset counts against held
    if decided
      meas tran spre find first at=$&tpre
      let scon = spre - 0.02
      meas tran tcon when first=$&scon fall=1 td=$&trise
      meas tran treg when swing=$&vreg rise=1 td=$&trise
      meas tran tdone when swing=$&vdone rise=1 td=$&trise
      let thold = tdone + 10e-9
      meas tran dreg find diff at=$&treg
      let tleft = tfall + 50e-9
      meas tran vspre find v(xdut.vs) at=$&tpre
      meas tran vsleft find v(xdut.vs) at=$&tleft
      meas tran pend find v(xdut.outp) at=$&tend
      if pend gt vmid
        meas tran wlow min v(xdut.outp) from=$&thold to=$&tend
        meas tran lhigh max v(xdut.outm) from=$&thold to=$&tend
      else
        meas tran wlow min v(xdut.outm) from=$&thold to=$&tend
        meas tran lhigh max v(xdut.outp) from=$&thold to=$&tend
      end
      let held = 100*max(supply - wlow, lhigh)/supply
      let tint = treg - tcon
      let kick = max(abs(dreg - dpre), abs(vsleft - vspre))/lsb
      echo level $lev comparison $&k input_lsb $&input high $&high tint_ns $&tint held_pct $&held kick_lsb $&kick
      if held gt held_max
        let held_max = held
      end
      if tint lt tint_min
        let tint_min = tint
      end
      if kick gt kick_max
        let kick_max = kick
      end
    else
      meas tran pend find v(xdut.outp) at=$&tend
      meas tran mend find v(xdut.outm) at=$&tend
      let held = 100*max(supply - max(pend, mend), min(pend, mend))/supply
      echo level $lev comparison $&k input_lsb $&input undecided held_pct $&held
      if held gt held_max
        let held_max = held
      end
    end

    * bracket of the trip point from the search
    if decided & k gt 0 & k lt 11
      if high
        if dhigh = 1 | dpre lt dhigh
          let dhigh = dpre
        end
      else
        if dlow = -1 | dpre gt dlow
          let dlow = dpre
        end
      end
    end
    if k = 10
      if dhigh = 1 | dlow = -1
        echo level $lev no trip point inside the search range
        let trip = trip_not_found
      end
      let trip = (dhigh + dlow)/2
      let width = (dhigh - dlow)/lsb
      let offset = trip/lsb
      echo level $lev trip_lsb $&offset bracket_lsb $&width
      if width lt 0
        let wrong = wrong + 1
      end
      * the last step is 1/32 lsb, so a wider bracket means the search lost the trip point
      if width gt 0.1
        echo level $lev search ended with a bracket of $&width lsb
        let trip = trip_not_found
      end
      if index lt 5
        let trips[index] = trip
      end
    end

    * decisions against the trip point, timed where cmp toggles
    if k gt 10
      let expect = dpre gt trip
      let margin = (dpre - trip)/lsb
      if decided & high = expect
        if (cbefore gt vmid) ne high
          if high
            meas tran tcmp when v(cmp)=$&vmid rise=1 td=$&trise
          else
            meas tran tcmp when v(cmp)=$&vmid fall=1 td=$&trise
          end
          let tdec = tcmp - trise
          echo level $lev comparison $&k margin_lsb $&margin tdec_ns $&tdec
          if tdec gt tdec_max
            let tdec_max = tdec
          end
        end
      else
        echo level $lev comparison $&k margin_lsb $&margin wrong
        let wrong = wrong + 1
      end
    end
    let k = k + 1
  end
  let index = index + 1
end

* trip point bow against the line through the end levels
let bow_max = 0
let j = 1
while j lt 4
  let line = trips[0] + (trips[4] - trips[0])*j/4
  let bow = abs(trips[j] - line)/lsb
  if bow gt bow_max
    let bow_max = bow
  end
  let j = j + 1
end

let t_dec_ns = tdec_max*1e9
let t_int_ns = tint_min*1e9
let held_pct = held_max
let wrong_decisions = wrong
let kick_lsb = kick_max
let offset_bow_lsb = bow_max
print t_dec_ns t_int_ns held_pct wrong_decisions kick_lsb offset_bow_lsb
.endc
.end
