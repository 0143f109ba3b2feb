* azflash core: the eight code centres, then 2 mV either side of each threshold, 10 MS/s
.include ../spice/azflash.spice
.include converter.inc

* Conversion n latches at 80 ns + (n - 1) 100 ns; the first is not valid. vin steps
* in the middle of each auto-zero: the centres 0.572 to 0.628 V, then 0.574 to 0.626 V
* in 4 mV steps, each 2 mV below or above one of the thresholds 0.576 to 0.624 V.
vi vs 0 pwl(0 0.564
+ 130n 0.564 131n 0.572 230n 0.572 231n 0.580 330n 0.580 331n 0.588
+ 430n 0.588 431n 0.596 530n 0.596 531n 0.604 630n 0.604 631n 0.612
+ 730n 0.612 731n 0.620 830n 0.620 831n 0.628 930n 0.628 931n 0.574
+ 1030n 0.574 1031n 0.578 1130n 0.578 1131n 0.582 1230n 0.582 1231n 0.586
+ 1330n 0.586 1331n 0.590 1430n 0.590 1431n 0.594 1530n 0.594 1531n 0.598
+ 1630n 0.598 1631n 0.602 1730n 0.602 1731n 0.606 1830n 0.606 1831n 0.610
+ 1930n 0.610 1931n 0.614 2030n 0.614 2031n 0.618 2130n 0.618 2131n 0.622
+ 2230n 0.622 2231n 0.626)

.control
save v(vin) v(code2) v(code1) v(code0) v(valid)
tran 0.1n 2335n 0 1n
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(code2) v(code1) v(code0) v(valid)
.include cpu_time.inc
.endc
.end
