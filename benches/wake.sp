UMAREL wake-up from power-down, sequencer co-simulated
.include ../cells/umarel.spice

* pd_in falls a quarter cycle after edge 6; the sequencer raises valid at the
* 13th edge after that (edge 20). The post script averages the common modes and
* the bias over the cycle that starts at the measured rise of valid, and the final
* ones over the last cycle.
.param fs=1.82e6 T={1/fs} tclk0=20n clock=1
.param tpdin={tclk0+6*T+T/4} ftone={16421/65536*fs} amp=0 tonephase=0
.param tstop={tclk0+50*T}
.include ip_bench.inc

* The co-simulated sequencer's bridges make ngspice cut trtol to 1, which triples
* the time points. At tt, 7 let one comparator decision go wrong at -58 mV in a
* 54-cycle run, so 3 is kept. The mod bench counts decision_errors at every corner.
.options xtrtol=3 klu
.tran 10n {tstop}
.save v(pd_in) v(valid) v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n) v(xip.xcore.xbias.rs)

* waveforms for the post script and the datasheet's wake-up curve
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd_in) v(valid) v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n) v(xip.xcore.xbias.rs)
* without quit, ngspice -b runs the deck's analysis a second time after the control block
quit
.endc
.end
