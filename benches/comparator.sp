comparator decision time, integration time and kickback of the core
.param vdd=1.8
.param level=0.9 vref=0.9 q={0.25/1024} rampon=0
.include ../cells/core.spice

vsup vdd 0 {vdd}

* input through the pga output impedance
vsrc src 0 {level}
rsrc src vin 1k

* dac middle tap at ss_cold with its 16 pf load
vdsrc dsrc 0 pulse({vref+q} {vref-q} 3.15u 5n 5n 2.495u 5u)
vramp dramp dsrc pwl(0 {-5*rampon/1024} 4.2u {-5*rampon/1024} 59.2u {0.5*rampon/1024})
rdac dramp vdac 7k
xcdac vdac 0 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3

* frame: track to 3.1 us, then five bit cycles of 2.5 us
vph0 ph0 0 pwl(0 {vdd} 3.2u {vdd} 3.205u 0)
vph1 ph1 0 pulse({vdd} 0 3.1u 5n 5n 1.245u 2.5u)
vph2 ph2 0 pulse({vdd} 0 3.1u 5n 5n 1.145u 2.5u)
vclk clkc 0 pulse(0 {vdd} 4.45u 5n 5n 1.045u 2.5u)

xdut vin vdac ph0 ph1 ph2 clkc cmp vdd 0 core

.save v(vdd) v(vin) v(vdac) v(cmp) v(clkc) v(xdut.vs) v(xdut.xa) v(xdut.xb) i(vsup)

.option method=gear

.control
set num_threads=1
let lsb = 1/1024
let tdec_max = 0
let tint_min = 1
let kick_max = 0
let wrong = 0
let offset_max = 0
foreach lev 0.4 0.9 1.4

  * held value of vs before the second comparison
  alterparam level = $lev
  alterparam vref = $lev
  reset
  tran 2n 6.94u
  meas tran vfirst find v(xdut.vs) at=4.44u
  meas tran vheld find v(xdut.vs) at=6.94u
  let shift = (vfirst - vheld)/lsb
  set held = "$&vheld"
  echo level $lev first comparison shift $&shift

  * trip point from a slow ramp on vdac, 0.25 lsb a comparison
  alterparam vref = $held
  alterparam q = 0
  alterparam rampon = 1
  reset
  tran 2n 59.2u
  meas tran vs_sup find v(vdd) at=1u
  let vmid = 0.5*vs_sup
  meas tran ttrip when v(cmp)=$&vmid fall=1
  let ktrip = floor((ttrip - 4.4525e-6)/2.5e-6)
  let ramp = -5 + 5.5*(ktrip*2.5e-6 + 0.2525e-6)/55e-6 - 0.125
  let vtrip = $held + ramp*lsb
  set trip = "$&vtrip"
  let offset = -ramp
  echo level $lev offset_lsb $&offset
  if abs(offset) > offset_max
    let offset_max = abs(offset)
  end

  * decisions at 0.25 lsb either side of the trip point
  alterparam vref = $trip
  alterparam q = 2.44140625e-4
  alterparam rampon = 0
  reset
  tran 2n 15.5u
  meas tran vs_sup find v(vdd) at=1u
  let vhi = 0.9*vs_sup
  let vlo = 0.1*vs_sup
  let vmid = 0.5*vs_sup
  let diff = v(xdut.vs) - v(vdac)
  let swing = abs(v(xdut.xa) - v(xdut.xb))

  * first decision only sets the latch, so it is not timed
  let k = 1
  while k < 5
    let tclk = 4.4525e-6 + 2.5e-6*k
    let tpre = tclk - 2e-9
    let tend = tclk + 1.2e-6
    if k % 2 = 1
      meas tran tcmp when v(cmp)=$&vlo fall=1 td=$&tclk
    else
      meas tran tcmp when v(cmp)=$&vhi rise=1 td=$&tclk
    end
    meas tran tsw when swing=$&vmid rise=1 td=$&tclk
    meas tran dpre find diff at=$&tpre
    meas tran dsw find diff at=$&tsw
    meas tran cend find v(cmp) at=$&tend
    let tdec = tcmp - tclk
    let tint = tsw - tclk
    let kick = abs(dsw - dpre)/lsb
    if k % 2 = 1
      if cend > vlo
        let wrong = wrong + 1
      end
    else
      if cend < vhi
        let wrong = wrong + 1
      end
    end
    let din = dpre/lsb
    echo level $lev cycle $&k input_lsb $&din tdec $&tdec tint $&tint kick $&kick
    if tdec > tdec_max
      let tdec_max = tdec
    end
    if tint < tint_min
      let tint_min = tint
    end
    if kick > kick_max
      let kick_max = kick
    end
    let k = k + 1
  end
end
let t_dec_ns = tdec_max*1e9

* a wrong or missing decision must not pass as a fast one
if wrong > 0
  let t_dec_ns = 1e6
end
let t_int_ns = tint_min*1e9
let kick_lsb = kick_max
let wrong_decisions = wrong
let offset_lsb = offset_max
print t_dec_ns t_int_ns kick_lsb offset_lsb wrong_decisions
.endc
.end
