dac path resistance from the selected tap to vdac
.param vdd=1.8
.include ../cells/dac.spice
.options klu reltol=1e-5

vdd vdd 0 {vdd}

* references with a buffer's output resistance
vrefp refp 0 1.4
rrefp refp vrefp 10
vrefn refn 0 0.4
rrefn refn vrefn 10

* test current out of vdac
itest vdac 0 dc 0

* row and column selects, static for each operating point
vrow0 row0 0 0
vrow1 row1 0 0
vrow2 row2 0 0
vrow3 row3 0 0
vrow4 row4 0 0
vrow5 row5 0 0
vrow6 row6 0 0
vrow7 row7 0 0
vrow8 row8 0 0
vrow9 row9 0 0
vrow10 row10 0 0
vrow11 row11 0 0
vrow12 row12 0 0
vrow13 row13 0 0
vrow14 row14 0 0
vrow15 row15 0 0
vrow16 row16 0 0
vrow17 row17 0 0
vrow18 row18 0 0
vrow19 row19 0 0
vrow20 row20 0 0
vrow21 row21 0 0
vrow22 row22 0 0
vrow23 row23 0 0
vrow24 row24 0 0
vrow25 row25 0 0
vrow26 row26 0 0
vrow27 row27 0 0
vrow28 row28 0 0
vrow29 row29 0 0
vrow30 row30 0 0
vrow31 row31 0 0
vcol0 col0 0 0
vcol1 col1 0 0
vcol2 col2 0 0
vcol3 col3 0 0
vcol4 col4 0 0
vcol5 col5 0 0
vcol6 col6 0 0
vcol7 col7 0 0
vcol8 col8 0 0
vcol9 col9 0 0
vcol10 col10 0 0
vcol11 col11 0 0
vcol12 col12 0 0
vcol13 col13 0 0
vcol14 col14 0 0
vcol15 col15 0 0
vcol16 col16 0 0
vcol17 col17 0 0
vcol18 col18 0 0
vcol19 col19 0 0
vcol20 col20 0 0
vcol21 col21 0 0
vcol22 col22 0 0
vcol23 col23 0 0
vcol24 col24 0 0
vcol25 col25 0 0
vcol26 col26 0 0
vcol27 col27 0 0
vcol28 col28 0 0
vcol29 col29 0 0
vcol30 col30 0 0
vcol31 col31 0 0

xdac vrefp vrefn row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31 vdac vdd 0 dac

.control
let rsw = 0
let rtap = 0
let leak = 0
let step = 1u

op
set high = "$&v(vdd)"
destroy

* the worst column of each row is at one of its ends, and can lie anywhere in a row of transmission gates
* with no test current, the distance of vdac from the ideal tap is the leakage error
foreach code 1 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255 256 287 288 319 320 351 352 383 384 392 400 408 415 416 424 432 440 447 448 456 464 472 479 480 488 496 504 511 512 520 528 536 543 544 552 560 568 575 576 607 608 639 640 671 672 703 704 735 736 767 768 799 800 831 832 863 864 895 896 927 928 959 960 991 992 1023
  let row = floor($code / 32)
  let offset = $code - 32 * row
  let col = offset
  if row - 2 * floor(row / 2) > 0.5
    let col = 31 - offset
  end
  set row = "$&row"
  set col = "$&col"
  set rowsource = vrow$row
  set colsource = vcol$col
  alter $rowsource dc = $high
  alter $colsource dc = $high

  dc itest -1u 1u 1u
  let dac = v(vdac)
  let tap = v(xdac.tap$code)
  let path = (dac[0] - dac[2] - tap[0] + tap[2]) / (2 * step) / 1000
  let total = (dac[0] - dac[2]) / (2 * step) / 1000
  let span = v(vrefp)[1] - v(vrefn)[1]
  let shift = abs(dac[1] - v(vrefn)[1] - $code * span / 1024) / (span / 1024)
  set path = "$&path"
  set total = "$&total"
  set shift = "$&shift"
  destroy
  if $path > rsw
    let rsw = $path
  end
  if $total > rtap
    let rtap = $total
  end
  if $shift > leak
    let leak = $shift
  end
  echo "code $code row $row col $col rsw $path rtap $total shift $shift"
  alter $rowsource dc = 0
  alter $colsource dc = 0
end

echo "rsw_max_kohm = $&rsw"
echo "rtap_max_kohm = $&rtap"
echo "leak_lsb = $&leak"
.endc
.end
