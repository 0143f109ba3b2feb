* azflash core: one threshold of the whole converter from a 0.5 mV staircase, 10 MS/s
.include ../spice/azflash.spice
.include converter.inc
.param number=4 ideal={0.568 + 0.008 * number}

* Conversion n latches at 80 ns + (n - 1) 100 ns; the first is not valid. vin steps
* in the middle of each auto-zero, from 2 mV below the ideal threshold to 2 mV above.
vi vs 0 pwl(0 {ideal-2.0m}
+ 230n {ideal-2.0m} 231n {ideal-1.5m}
+ 330n {ideal-1.5m} 331n {ideal-1.0m} 430n {ideal-1.0m} 431n {ideal-0.5m}
+ 530n {ideal-0.5m} 531n {ideal} 630n {ideal} 631n {ideal+0.5m}
+ 730n {ideal+0.5m} 731n {ideal+1.0m} 830n {ideal+1.0m} 831n {ideal+1.5m}
+ 930n {ideal+1.5m} 931n {ideal+2.0m})

.control
save v(vin) v(code2) v(code1) v(code0) v(valid)
tran 0.1n 1035n 0 1n
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(code2) v(code1) v(code0) v(valid)
.include cpu_time.inc
.endc
.end
