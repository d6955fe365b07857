* Whole IP converting the -6 dBFS tone, for the agreement of the model with the transistors
* The same stimulus, start-up and window as the mod bench; rst, the decisions and both
* resonators' states are kept, so that the model can be started on the same cycle with the
* same input phase and driven by the run's own decisions. The command sets ncycles, the
* tone's bin tonebin of a record of tonepoints, and its phase tonephase at t = 0 in degrees.

.param fs=1.82e6 T={1/fs} tclk0=20n tpdin=50n
.param ftone={tonebin/tonepoints*fs} amp={0.25*vref}
.param tvalid={tclk0+14*T}
.param tstop={tvalid+(ncycles+2)*T}
.param clock=1
.include ../ip_bench.inc

* xtrtol 3 as in the mod bench
.options xtrtol=3 klu
.tran 10n {tstop}
.save v(dout) v(valid) v(clk) v(inp) v(inn) v(xip.rst) v(xip.xcore.p1e) v(xip.xcore.pb)
.save v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n)
.control
run
set wr_singlescale
set wr_vecnames
wrdata ip.txt v(clk) v(dout) v(valid) v(inp) v(inn) v(xip.rst) v(xip.xcore.p1e) v(xip.xcore.pb) v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n)
quit
.endc
