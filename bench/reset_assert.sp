* azflash controller: reset asserted in the middle of every slot at both rates, whole converter
.include ../spice/azflash.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vrp vrefp_s 0 0.632
rrp vrefp_s vrefp 100
vrn vrefn_s 0 0.568
rrn vrefn_s vrefn 100
ib vdd ibias 10u
vi vs 0 0.6
ri vs vin 1k

vck vdd_clk 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
xck clk clk_s vdd_clk 0 sg13g2_buf_4

* Each case releases reset at R while clk is high, so slot 0 starts at R + 45 ns, and
* asserts it again in the middle of slot k of that conversion, at R + 51.25 ns + k 12.5 ns.
* Reset stays low over one or two clock edges, and the next case starts at its release.
* Cases in order: 10 MS/s with auto-zero, slots 0 to 7; 10 MS/s bypassed, slots 3 to 7
* (the bypass turns on at slot 3); 20 MS/s with auto-zero, slots 0 to 3; 20 MS/s
* bypassed, slots 0 to 3 (the bypass turns on at slot 2). The modes change during reset.
vrst rst_s 0 pwl(0 0 10n 0 10.2n {vdd}
+ 61.25n {vdd} 61.45n 0 85n 0 85.2n {vdd} 148.75n {vdd} 148.95n 0 160n 0 160.2n {vdd}
+ 236.25n {vdd} 236.45n 0 260n 0 260.2n {vdd} 348.75n {vdd} 348.95n 0 360n 0 360.2n {vdd}
+ 461.25n {vdd} 461.45n 0 485n 0 485.2n {vdd} 598.75n {vdd} 598.95n 0 610n 0 610.2n {vdd}
+ 736.25n {vdd} 736.45n 0 760n 0 760.2n {vdd} 898.75n {vdd} 898.95n 0 910n 0 910.2n {vdd}
+ 998.75n {vdd} 998.95n 0 1010n 0 1010.2n {vdd} 1111.25n {vdd} 1111.45n 0 1135n 0 1135.2n {vdd}
+ 1248.75n {vdd} 1248.95n 0 1260n 0 1260.2n {vdd} 1386.25n {vdd} 1386.45n 0 1410n 0 1410.2n {vdd}
+ 1548.75n {vdd} 1548.95n 0 1560n 0 1560.2n {vdd} 1611.25n {vdd} 1611.45n 0 1635n 0 1635.2n {vdd}
+ 1698.75n {vdd} 1698.95n 0 1710n 0 1710.2n {vdd} 1786.25n {vdd} 1786.45n 0 1810n 0 1810.2n {vdd}
+ 1898.75n {vdd} 1898.95n 0 1910n 0 1910.2n {vdd} 1961.25n {vdd} 1961.45n 0 1985n 0 1985.2n {vdd}
+ 2048.75n {vdd} 2048.95n 0 2060n 0 2060.2n {vdd} 2136.25n {vdd} 2136.45n 0 2160n 0 2160.2n {vdd}
+ 2248.75n {vdd} 2248.95n 0 2260n 0 2260.2n {vdd})
rrst rst_s rst_n 1k
vaz az_s 0 pwl(0 {vdd} 905n {vdd} 905.2n 0 1555n 0 1555.2n {vdd} 1905n {vdd} 1905.2n 0)
raz az_s az_en 1k
vrate rate_s 0 pwl(0 0 1555n 0 1555.2n {vdd})
rrate rate_s rate 1k

xadc vin vrefp vrefn ibias clk rst_n az_en rate code0 code1 code2 valid th0 th1 th2 th3 th4 th5 th6 vdd 0 azflash
xlc0 lc0 code0 vdd_clk 0 sg13g2_inv_1
xlc1 lc1 code1 vdd_clk 0 sg13g2_inv_1
xlc2 lc2 code2 vdd_clk 0 sg13g2_inv_1
xlv lv valid vdd_clk 0 sg13g2_inv_1

.control
save v(rst_n) v(clk) v(xadc.ph_b) v(xadc.ph_l) v(xadc.ph_e) v(xadc.ph_g) v(xadc.ph_o) v(xadc.ph_a) v(xadc.byp) v(xadc.xctrl.phases_ph_b_delayed)
tran 0.1n 2290n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata reset.dat v(rst_n) v(clk) v(xadc.ph_b) v(xadc.ph_l) v(xadc.ph_e) v(xadc.ph_g) v(xadc.ph_o) v(xadc.ph_a) v(xadc.byp) v(xadc.xctrl.phases_ph_b_delayed)
.endc
.end
