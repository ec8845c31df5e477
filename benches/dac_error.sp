dac error at the comparison instant, column gates open
.param vdd=1.8
.options klu

vdd vdd 0 {vdd}

* references with a buffer's output resistance
vrefp refp 0 1.4
rrefp refp vrefp 10
vrefn refn 0 0.4
rrefn refn vrefn 10

* one tap every 5 us: code 512 until the rising edge at 2.5 us, the tap until the next one at 5 us,
* every column low from the falling edge at 3.75 us
* each edge has 1 ns of bridge delay and a 5 ns ramp
vpreset preset 0 pulse({vdd} 0 2.501u 5n 5n 2.495u 5u)
vtrial trial 0 pulse(0 {vdd} 2.501u 5n 5n 2.495u 5u)
vtrialcol trialcol 0 pulse(0 {vdd} 2.501u 5n 5n 1.245u 5u)

* row and column of each tap, in the order of the taps below, then code 512 for the capacitance
vrowsel rowsel 0 pwl(0 1 6u 1 6.005u 30 11u 30 11.005u 5 16u 5 16.005u 9 21u 9 21.005u 13 26u 13 26.005u 18 31u 18 31.005u 22 36u 22 36.005u 26 41u 26 41.005u 2 46u 2 46.005u 4 51u 4 51.005u 16 56u 16 56.005u 28 61u 28 61.005u 30 66u 30 66.005u 16)
vcolsel colsel 0 pwl(0 25 6u 25 6.005u 26 11u 26 11.005u 18 16u 18 16.005u 10 21u 10 21.005u 3 26u 3 26.005u 4 31u 4 31.005u 11 36u 11 36.005u 19 41u 19 41.005u 0 46u 0 46.005u 0 51u 0 51.005u 0 56u 0 56.005u 0 61u 0 61.005u 0 66u 0 66.005u 0)

brow0 row0 0 v = v(trial) * (1 - min(abs(v(rowsel) - 0), 1))
brow1 row1 0 v = v(trial) * (1 - min(abs(v(rowsel) - 1), 1))
brow2 row2 0 v = v(trial) * (1 - min(abs(v(rowsel) - 2), 1))
brow3 row3 0 v = v(trial) * (1 - min(abs(v(rowsel) - 3), 1))
brow4 row4 0 v = v(trial) * (1 - min(abs(v(rowsel) - 4), 1))
brow5 row5 0 v = v(trial) * (1 - min(abs(v(rowsel) - 5), 1))
brow6 row6 0 v = v(trial) * (1 - min(abs(v(rowsel) - 6), 1))
brow7 row7 0 v = v(trial) * (1 - min(abs(v(rowsel) - 7), 1))
brow8 row8 0 v = v(trial) * (1 - min(abs(v(rowsel) - 8), 1))
brow9 row9 0 v = v(trial) * (1 - min(abs(v(rowsel) - 9), 1))
brow10 row10 0 v = v(trial) * (1 - min(abs(v(rowsel) - 10), 1))
brow11 row11 0 v = v(trial) * (1 - min(abs(v(rowsel) - 11), 1))
brow12 row12 0 v = v(trial) * (1 - min(abs(v(rowsel) - 12), 1))
brow13 row13 0 v = v(trial) * (1 - min(abs(v(rowsel) - 13), 1))
brow14 row14 0 v = v(trial) * (1 - min(abs(v(rowsel) - 14), 1))
brow15 row15 0 v = v(trial) * (1 - min(abs(v(rowsel) - 15), 1))
brow16 row16 0 v = v(trial) * (1 - min(abs(v(rowsel) - 16), 1)) + v(preset)
brow17 row17 0 v = v(trial) * (1 - min(abs(v(rowsel) - 17), 1))
brow18 row18 0 v = v(trial) * (1 - min(abs(v(rowsel) - 18), 1))
brow19 row19 0 v = v(trial) * (1 - min(abs(v(rowsel) - 19), 1))
brow20 row20 0 v = v(trial) * (1 - min(abs(v(rowsel) - 20), 1))
brow21 row21 0 v = v(trial) * (1 - min(abs(v(rowsel) - 21), 1))
brow22 row22 0 v = v(trial) * (1 - min(abs(v(rowsel) - 22), 1))
brow23 row23 0 v = v(trial) * (1 - min(abs(v(rowsel) - 23), 1))
brow24 row24 0 v = v(trial) * (1 - min(abs(v(rowsel) - 24), 1))
brow25 row25 0 v = v(trial) * (1 - min(abs(v(rowsel) - 25), 1))
brow26 row26 0 v = v(trial) * (1 - min(abs(v(rowsel) - 26), 1))
brow27 row27 0 v = v(trial) * (1 - min(abs(v(rowsel) - 27), 1))
brow28 row28 0 v = v(trial) * (1 - min(abs(v(rowsel) - 28), 1))
brow29 row29 0 v = v(trial) * (1 - min(abs(v(rowsel) - 29), 1))
brow30 row30 0 v = v(trial) * (1 - min(abs(v(rowsel) - 30), 1))
brow31 row31 0 v = v(trial) * (1 - min(abs(v(rowsel) - 31), 1))
bcol0 col0 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 0), 1)) + v(preset)
bcol1 col1 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 1), 1))
bcol2 col2 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 2), 1))
bcol3 col3 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 3), 1))
bcol4 col4 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 4), 1))
bcol5 col5 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 5), 1))
bcol6 col6 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 6), 1))
bcol7 col7 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 7), 1))
bcol8 col8 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 8), 1))
bcol9 col9 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 9), 1))
bcol10 col10 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 10), 1))
bcol11 col11 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 11), 1))
bcol12 col12 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 12), 1))
bcol13 col13 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 13), 1))
bcol14 col14 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 14), 1))
bcol15 col15 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 15), 1))
bcol16 col16 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 16), 1))
bcol17 col17 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 17), 1))
bcol18 col18 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 18), 1))
bcol19 col19 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 19), 1))
bcol20 col20 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 20), 1))
bcol21 col21 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 21), 1))
bcol22 col22 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 22), 1))
bcol23 col23 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 23), 1))
bcol24 col24 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 24), 1))
bcol25 col25 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 25), 1))
bcol26 col26 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 26), 1))
bcol27 col27 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 27), 1))
bcol28 col28 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 28), 1))
bcol29 col29 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 29), 1))
bcol30 col30 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 30), 1))
bcol31 col31 0 v = v(trialcol) * (1 - min(abs(v(colsel) - 31), 1))

xdac vrefp vrefn row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 vdac vdd 0 dac

* comparator input device, held in reset with its drain and source at vdd
xload vdd vdac vdd 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=32 ps=42

* 1 ua for 200 ns into the held vdac in the last period
iprobe 0 vdac pwl(0 0 69.2u 0 69.201u 1u 69.401u 1u 69.402u 0)

.control
save vdac vrefp vrefn
tran 20n 70u
set bow = 0
set bow_end = 0
set period = 0

* error at the comparison instant, 300 ns after the falling edge, and at the end of the hold
foreach tap 38 986 173 309 444 580 715 851 64 128 512 896 960
  let start = 5u * $period
  let compare_t = start + 4.05u
  let end_t = start + 5u
  meas tran compare_v find v(vdac) at=$&compare_t
  meas tran end_v find v(vdac) at=$&end_t
  meas tran refp_v find v(vrefp) at=$&compare_t
  meas tran refn_v find v(vrefn) at=$&compare_t
  let ideal = refn_v + $tap * (refp_v - refn_v) / 1024
  let error = 1000 * (compare_v - ideal)
  let error_end = 1000 * (end_v - ideal)
  echo "err{$tap}_mv = $&error"
  echo "end{$tap}_mv = $&error_end"

  * bow after endpoint correction, against the line through taps 38 and 986
  if $period = 0
    set error_low = "$&error"
    set end_low = "$&error_end"
  end
  if $period = 1
    set error_high = "$&error"
    set end_high = "$&error_end"
  end
  if $period > 1
    let fraction = ($tap - 38) / (986 - 38)
    let deviation = abs(error - $error_low - fraction * ($error_high - $error_low)) / 0.977
    let deviation_end = abs(error_end - $end_low - fraction * ($end_high - $end_low)) / 0.977
    if deviation > $bow
      set bow = "$&deviation"
    end
    if deviation_end > $bow_end
      set bow_end = "$&deviation_end"
    end
  end
  let period = $period + 1
  set period = "$&period"
end

echo "bow_compare_lsb = $bow"
echo "bow_end_lsb = $bow_end"
let bow = $bow
if $bow_end > bow
  let bow = $bow_end
end
echo "bow_lsb = $&bow"

meas tran before_v find v(vdac) at=69.19u
meas tran after_v find v(vdac) at=69.41u
let cvdac = 1e12 * 1u * 201n / (after_v - before_v)
echo "cvdac_pf = $&cvdac"
.endc
.end
