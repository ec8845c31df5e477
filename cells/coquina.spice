.subckt coquina inp inn range clk rst_n vcm vrefp vrefn ibias
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_range valid vdd vss

* analog blocks
xpga inp inn vcm vpga g8 ibias bias_ok vdd vss pga
xcore vpga vdac ph0 ph1 ph2 clkc cmp vdd vss core
xphase trk cmpreq ph0 ph1 ph2 clkc vdd vss phase
xdac vrefp vrefn
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31
+ vdac vdd vss dac

* logic, through bridges that load only gates
* the bench defines sar_logic, a d_cosim model of build/cosim/sar_cosim.so
aclk [clk rst_n range cmp bias_ok] [dclk drst_n drange dcmp dbias_ok] coquina_in
alogic [dclk drst_n drange dcmp dbias_ok]
+ [dtrk dcmpreq dg8 dcode_range dvalid dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ drow15 drow14 drow13 drow12 drow11 drow10 drow9 drow8 drow7 drow6 drow5 drow4 drow3 drow2 drow1 drow0
+ drow31 drow30 drow29 drow28 drow27 drow26 drow25 drow24 drow23 drow22 drow21 drow20 drow19 drow18 drow17 drow16
+ dcol15 dcol14 dcol13 dcol12 dcol11 dcol10 dcol9 dcol8 dcol7 dcol6 dcol5 dcol4 dcol3 dcol2 dcol1 dcol0
+ dcol31 dcol30 dcol29 dcol28 dcol27 dcol26 dcol25 dcol24 dcol23 dcol22 dcol21 dcol20 dcol19 dcol18 dcol17 dcol16] sar_logic
acontrol [dtrk dcmpreq dg8] [trk cmpreq g8] coquina_out
adecode [drow0 drow1 drow2 drow3 drow4 drow5 drow6 drow7 drow8 drow9 drow10 drow11 drow12 drow13 drow14 drow15 drow16 drow17 drow18 drow19 drow20 drow21 drow22 drow23 drow24 drow25 drow26 drow27 drow28 drow29 drow30 drow31 dcol0 dcol1 dcol2 dcol3 dcol4 dcol5 dcol6 dcol7 dcol8 dcol9 dcol10 dcol11 dcol12 dcol13 dcol14 dcol15 dcol16 dcol17 dcol18 dcol19 dcol20 dcol21 dcol22 dcol23 dcol24 dcol25 dcol26 dcol27 dcol28 dcol29 dcol30 dcol31]
+ [row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31] coquina_out
aresult [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcode_range dvalid]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 code_range valid] coquina_out

* bridge edges of 5 ns keep the tap and phase switches from seeing ideal steps
.model coquina_in adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n)
.model coquina_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=5n t_fall=5n)

.ends coquina
