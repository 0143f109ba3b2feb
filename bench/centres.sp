* azflash whole converter: one conversion at each of the eight code centres, 10 MS/s
.include ../spice/azflash.spice
.include converter.inc

* Conversion n latches at 80 ns + (n - 1) 100 ns; the first is not valid. vin steps
* in the middle of each auto-zero to the next code centre, 0.572 to 0.628 V.
vi vs 0 pwl(0 0.564
+ 130n 0.564 131n 0.572 230n 0.572 231n 0.580 330n 0.580 331n 0.588 430n 0.588 431n 0.596
+ 530n 0.596 531n 0.604 630n 0.604 631n 0.612 730n 0.612 731n 0.620 830n 0.620 831n 0.628)

.control
save v(vin) v(code2) v(code1) v(code0) v(valid) v(xadc.xcore.vcm)
tran 0.1n 935n 0 1n
rusage traniter
meas tran vcm_v avg v(xadc.xcore.vcm) from=100n to=900n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(code2) v(code1) v(code0) v(valid)
.include cpu_time.inc
.endc
.end
