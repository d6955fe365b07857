UMAREL power-down current with the clock stopped
.include ../cells/umarel.spice

* pd_in stays high and the clock is held low for the whole run
.param fs=1.82e6 T={1/fs} tclk0=20n clock=0
.param tpdin=1 ftone={16421/65536*fs} amp=0 tonephase=0
.include ip_bench.inc

.options klu
.tran 5n 20u
.save i(vdd) v(valid)
.meas tran idd_avg avg i(vdd) from=10u to=20u
.meas tran idd_ua param='-idd_avg*1e6'
.end
