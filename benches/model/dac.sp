* supply
vdd vdd 0 {vdd}

* references with a buffer's output resistance
vrefp refp 0 1.4
rrefp refp vrefp 10
vrefn refn 0 0.4
rrefn refn vrefn 10

* code 512 (row 16, column 0) until each tap's turn, then the tap for 1.25 us as after a clock edge, then
* every column low as after the falling edge; each tap of the sweep sits in column 0 of an even row
* code 512 holds for 1.25 us between taps, half of dac_error's 2.5 us; at ss_cold 2.5 us moved vdac by 20 uV at most
.param settle=1.25u hold=0.3u first=0.2u preset=1.25u
.param width={settle + hold + 0.1u} period={width + preset}
vrow16 row16 0 pulse({vdd} 0 {first} 5n 5n {width} {period})
vcol0 col0 0 pulse({vdd} 0 {first + settle} 5n 5n {width - settle} {period})
vrow2 row2 0 pulse(0 {vdd} {first} 5n 5n {width} 1)
vrow6 row6 0 pulse(0 {vdd} {first + period} 5n 5n {width} 1)
vrow10 row10 0 pulse(0 {vdd} {first + 2 * period} 5n 5n {width} 1)
vrow14 row14 0 pulse(0 {vdd} {first + 3 * period} 5n 5n {width} 1)
vrow18 row18 0 pulse(0 {vdd} {first + 4 * period} 5n 5n {width} 1)
vrow22 row22 0 pulse(0 {vdd} {first + 5 * period} 5n 5n {width} 1)
vrow26 row26 0 pulse(0 {vdd} {first + 6 * period} 5n 5n {width} 1)
vrow30 row30 0 pulse(0 {vdd} {first + 7 * period} 5n 5n {width} 1)

* every other row and column stays low
xdac vrefp vrefn 0 0 row2 0 0 0 row6 0 0 0 row10 0 0 0 row14 0 row16 0 row18 0 0 0 row22 0 0 0 row26 0 0 0 row30 0
+ col0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdac vdd 0 dac

* comparator input device, held in reset with its drain and source at vdd
xload vdd vdac vdd 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=32 ps=42

* at the default reltol the column gates' charge moved vdac by up to 0.4 mV between step limits of 20 ns and
* 100 ns; at 1e-4 both agree with 1e-5 within 20 uV
.options klu reltol=1e-4
.tran 5n {first + 7 * period + settle + hold + 10n} 0 100n

.control
op
let refn = v(vrefn)
let refp = v(vrefp)
print refn refp
let k = 1
while k < 1024
  let tap{$&k} = v(xdac.tap{$&k})
  print tap{$&k}
  let k = k + 1
end

save vdac col0
run

* comparison 300 ns after column 0 opens, in the order of the rows above
let turn = 1
foreach tap 64 192 320 448 576 704 832 960
  meas tran open{$tap} when v(col0)=0.9 fall=$&turn
  let compare_t = open{$tap} + 0.3u
  meas tran vdac{$tap} find v(vdac) at=$&compare_t
  let turn = turn + 1
end
.endc
