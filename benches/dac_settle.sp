dac settling of the bit 8 step on the middle rows
.param vdd=1.8
.include ../cells/dac.spice
.include ../cells/core.spice
.options klu

vdd vdd 0 {vdd}

* references with a buffer's output resistance
vrefp refp 0 1.4
rrefp refp vrefp 10
vrefn refn 0 0.4
rrefn refn vrefn 10

* rising edges at 0.5 us, 3 us and 5.5 us, falling edges 1.25 us after each, all with 1 ns of bridge delay and a 5 ns ramp
* code 512 (row 16), then 768 (row 24), back to 512 at 3 us, then 256 (row 8)
* column 0 goes low at each falling edge, so the column gates open as in a comparison
vrow16 drive16 0 pwl(0 {vdd} 0.501u {vdd} 0.506u 0 3.001u 0 3.006u {vdd} 5.501u {vdd} 5.506u 0)
vrow24 drive24 0 pwl(0 0 0.501u 0 0.506u {vdd} 3.001u {vdd} 3.006u 0)
vrow8 drive8 0 pwl(0 0 5.501u 0 5.506u {vdd})
vcol0 drive0 0 pwl(0 {vdd} 1.751u {vdd} 1.756u 0 3.001u 0 3.006u {vdd} 4.251u {vdd} 4.256u 0 5.501u 0 5.506u {vdd} 6.751u {vdd} 6.756u 0)
rrow16 drive16 row16 100
rrow24 drive24 row24 100
rrow8 drive8 row8 100
rcol0 drive0 col0 100

* unselected rows and columns
vrow0 row0 0 0
vrow1 row1 0 0
vrow2 row2 0 0
vrow3 row3 0 0
vrow4 row4 0 0
vrow5 row5 0 0
vrow6 row6 0 0
vrow7 row7 0 0
vrow9 row9 0 0
vrow10 row10 0 0
vrow11 row11 0 0
vrow12 row12 0 0
vrow13 row13 0 0
vrow14 row14 0 0
vrow15 row15 0 0
vrow17 row17 0 0
vrow18 row18 0 0
vrow19 row19 0 0
vrow20 row20 0 0
vrow21 row21 0 0
vrow22 row22 0 0
vrow23 row23 0 0
vrow25 row25 0 0
vrow26 row26 0 0
vrow27 row27 0 0
vrow28 row28 0 0
vrow29 row29 0 0
vrow30 row30 0 0
vrow31 row31 0 0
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

* comparator in reset with both halves open, as during a dac update
vin held 0 0.9
rin held vin 1k
xcore vin vdac 0 0 0 0 cmp vdd 0 core

.control
save vdac vrefp vrefn xdac.tap768 xdac.tap256
tran 2n 8u

* judged as column 0 starts to fall, an inverter delay before its gate opens.
* the time step spans the gate's own edge, so a later instant would count part of its charge as settling.
meas tran up_v find v(vdac) at=1.751u
meas tran up_final_v find v(xdac.tap768) at=3u
meas tran down_v find v(vdac) at=6.751u
meas tran down_final_v find v(xdac.tap256) at=8u
meas tran vrefp_v find v(vrefp) at=8u
meas tran vrefn_v find v(vrefn) at=8u
let lsb = (vrefp_v - vrefn_v) / 1024
let error_up = abs(up_v - up_final_v) / lsb
let error_down = abs(down_v - down_final_v) / lsb
let error = error_up
if error_down > error_up
  let error = error_down
end
echo "err_up_lsb = $&error_up"
echo "err_down_lsb = $&error_down"
echo "err_lsb = $&error"
.endc
.end
