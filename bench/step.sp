* azflash whole converter: window inputs after conversions at 0 V and at vdd, 10 MS/s
.include ../spice/azflash.spice
.include converter.inc

* Conversion n latches at 80 ns + (n - 1) 100 ns; the first is not valid. vin moves
* 15 ns after each latch, as the next auto-zero starts, so every auto-zero sees a
* settled input: vdd, 0.596, vdd, 0.604, 0, 0.596, 0, 0.604 V from the second on.
vi vs 0 pwl(0 0
+ 95n 0 96n {vdd} 195n {vdd} 196n 0.596 295n 0.596 296n {vdd} 395n {vdd} 396n 0.604
+ 495n 0.604 496n 0 595n 0 596n 0.596 695n 0.596 696n 0 795n 0 796n 0.604)

.control
save v(vin) v(code2) v(code1) v(code0) v(valid)
tran 0.1n 935n 0 1n
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(code2) v(code1) v(code0) v(valid)
.include cpu_time.inc
.endc
.end
