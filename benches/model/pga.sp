* supplies
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias vdd ibias 1u
vg8 g8 0 {gain_select*vdd}

* 2 kohm bridge: outputs at 0.9 V +- x/2, 1 kohm from each
vx x 0 dc 0 ac 1
ebridgep bridgep vcm x 0 0.5
ebridgen bridgen vcm x 0 -0.5
rbridgep bridgep inp 1k
rbridgen bridgen inn 1k

xpga inp inn vcm vpga g8 ibias bias_ok vdd 0 pga

* core tracking: its sampling switch and both halves closed onto c1 and c2, comparator in reset
vdac vdac 0 0.9
xcore vpga vdac vdd vdd vdd 0 cmp vdd 0 core

* klu breaks .noise, so this deck keeps the default solver
* the summary argument of .noise keeps each device's share, from which the poly resistors' is checked
.dc vx {-1.1*full_scale} {1.1*full_scale} {full_scale/20}
.noise v(vpga) vx dec 20 1 1g 1

.control
run

* print keeps ten digits where echo keeps six
setplot dc1
let inputs = v(x)
let outputs = v(vpga)
let points = length(inputs)
print points
let i = 0
while i < points
  let x$&i = inputs[$&i]
  let vpga$&i = outputs[$&i]
  print x$&i vpga$&i
  let i = i + 1
end
let bias_ok_v = v(bias_ok)[floor(points / 2)]
print bias_ok_v

* rms at vpga from 1 Hz to 1 GHz, bridge arms included
setplot noise2
let noise_v = onoise_total
let bridge_noise_v = sqrt(onoise_total_rbridgep^2 + onoise_total_rbridgen^2)
let poly = 0
let k = 1
while k <= 18
  let poly = poly + onoise_total_r.xpga.xnet.xrm{$&k}.rbody^2 + onoise_total_r.xpga.xnet.xrp{$&k}.rbody^2
  let k = k + 1
end
let poly_noise_v = sqrt(poly)
print noise_v bridge_noise_v poly_noise_v
.endc
