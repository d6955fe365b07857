UMAREL modulator, whole IP converting a -6 dBFS tone at fs/4 + 1 kHz through 1 kohm
.include ../cells/umarel.spice

* timing: clk rises at tclk0 + k T; pd_in falls after edge 0, so edge 1 is the
* first to see it low and the sequencer raises valid at edge 14; the window is
* the 256 cycles after that
.param fs=1.82e6 T={1/fs} tclk0=20n tpdin=50n
.param ftone={16421/65536*fs} amp={0.25*vref} tonephase=0
.param tvalid={tclk0+14*T} ncycles=256
.param tstop={tvalid+(ncycles+2)*T}

.param clock=1
.include ip_bench.inc

* The co-simulated sequencer's bridges make ngspice cut trtol to 1, which triples
* the time points. At tt, 7 let one comparator decision go wrong at -58 mV in a
* 54-cycle run, so 3 is kept. The mod bench counts decision_errors at every corner.
.options xtrtol=3 klu
.tran 10n {tstop}
.save v(dout) v(valid) v(clk) v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n)
.save v(xip.xcore.p1) v(xip.xcore.p2) i(vdd) v(inp) v(inn)
* loop checks: DAC lines, bank selects and strobe
.save v(xip.xcore.p1e) v(xip.xcore.pa) v(xip.xcore.pb) v(xip.xcore.strobe)
.save v(xip.xcore.dac1p) v(xip.xcore.dac1n) v(xip.xcore.dac2p) v(xip.xcore.dac2n)

* valid must come 13 edges after pd_in falls
.meas tran valid_at when v(valid)={vdd/2} rise=1
.meas tran idd_avg avg i(vdd) from={tvalid+T} to={tvalid+(ncycles+1)*T}
.meas tran idd_ma param='-idd_avg*1e3'

* phase widths of one cycle inside the window
.param tedge={tvalid+100*T}
.meas tran p1_fall when v(xip.xcore.p1)={vdd/2} fall=1 td={tedge-20n}
.meas tran p2_rise when v(xip.xcore.p2)={vdd/2} rise=1 td={tedge-20n}
.meas tran p2_fall when v(xip.xcore.p2)={vdd/2} fall=1 td={tedge-20n}
.meas tran p1_rise when v(xip.xcore.p1)={vdd/2} rise=1 td={tedge-20n}
.meas tran gap12_ns param='(p2_rise-p1_fall)*1e9'
.meas tran gap21_ns param='(p1_rise-p2_fall)*1e9'
.meas tran phi2_ns param='(p2_fall-p2_rise)*1e9'

.control
run
set wr_singlescale
set wr_vecnames
wrdata mod.txt v(clk) v(dout) v(valid) v(inp) v(inn) v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n) v(xip.xcore.p1e) v(xip.xcore.pa) v(xip.xcore.pb) v(xip.xcore.strobe) v(xip.xcore.dac1p) v(xip.xcore.dac1n) v(xip.xcore.dac2p) v(xip.xcore.dac2n)
* without quit, ngspice -b runs the deck's analysis a second time after the control block
quit
.endc
.end
