UMAREL wake-up from power-down, sequencer co-simulated
.include ../cells/umarel.spice

* pd_in falls a quarter cycle after edge 6; the sequencer raises valid at the
* 13th edge after that (edge 20). The common modes and the bias at VALID are
* averaged over the cycle that starts there, the final ones over the last cycle.
.param fs=1.82e6 T={1/fs} tclk0=20n clock=1
.param tpdin={tclk0+6*T+T/4} ftone={16421/65536*fs} amp=0
.param tvalid={tclk0+20*T} tstop={tclk0+50*T}
.include ip_bench.inc

* The co-simulated sequencer's bridges make ngspice cut trtol to 1, which triples
* the time points. At tt, 7 let one comparator decision go wrong at -58 mV in a
* 54-cycle run, so 3 is kept. The mod bench counts decision_errors at every corner.
.options xtrtol=3 klu
.tran 10n {tstop}
.save v(pd_in) v(valid) v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n) v(xip.xcore.xbias.rs)

.meas tran valid_rise when v(valid)={vdd/2} rise=1
.meas tran valid_us param='(valid_rise-tpdin)*1e6'

* each side on its own: an expression of vectors inside avg fails once a .control
* block runs the analysis
.meas tran y1p_valid avg v(xip.xcore.y1p) from={tvalid} to={tvalid+T}
.meas tran y1n_valid avg v(xip.xcore.y1n) from={tvalid} to={tvalid+T}
.meas tran y2p_valid avg v(xip.xcore.y2p) from={tvalid} to={tvalid+T}
.meas tran y2n_valid avg v(xip.xcore.y2n) from={tvalid} to={tvalid+T}
.meas tran y1p_final avg v(xip.xcore.y1p) from={tstop-T} to={tstop}
.meas tran y1n_final avg v(xip.xcore.y1n) from={tstop-T} to={tstop}
.meas tran y2p_final avg v(xip.xcore.y2p) from={tstop-T} to={tstop}
.meas tran y2n_final avg v(xip.xcore.y2n) from={tstop-T} to={tstop}
.meas tran cm1_valid param='(y1p_valid+y1n_valid)/2'
.meas tran cm2_valid param='(y2p_valid+y2n_valid)/2'
.meas tran cm1_final param='(y1p_final+y1n_final)/2'
.meas tran cm2_final param='(y2p_final+y2n_final)/2'
.meas tran cm_error_mv param='max(abs(cm1_valid-cm1_final),abs(cm2_valid-cm2_final))*1e3'

* the beta multiplier's current is v(rs) over its resistor, so the ratio of v(rs) is the current's
.meas tran rs_valid avg v(xip.xcore.xbias.rs) from={tvalid} to={tvalid+T}
.meas tran rs_final avg v(xip.xcore.xbias.rs) from={tstop-T} to={tstop}
.meas tran bias_error_pct param='abs(rs_valid-rs_final)/rs_final*100'

* waveforms for the datasheet's wake-up curve
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd_in) v(valid) v(xip.xcore.y1p) v(xip.xcore.y1n) v(xip.xcore.y2p) v(xip.xcore.y2n) v(xip.xcore.xbias.rs)
* without quit, ngspice -b runs the deck's analysis a second time after the control block
quit
.endc
.end
