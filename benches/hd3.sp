UMAREL input sampling branch, third harmonic of a -6 dBFS tone
.include ../cells/sc_parts.spice
.include ../cells/capacitors.spice

* 256 samples, tone at bin 65 (462 kHz); its third harmonic folds to bin 61.
* The summing node is a bench virtual ground at VCMI, so only the branch
* (1 kohm source, lvt sampling switch, bottom-plate release) is measured.
.param fs=1.82e6 T={1/fs} tclk0=20n ftone={65/256*fs} amp={0.25*vref}
.param tstop={tclk0+262*T}

Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 5
Vcmi vcmi_s 0 0.45
Rcmi vcmi_s vcmi 5
Vinp inp_s 0 sin({vdd/2} {amp} {ftone} 0)
Rinp inp_s inp 1k
Vinn inn_s 0 sin({vdd/2} {-amp} {ftone} 0)
Rinn inn_s inn 1k
Vclk clk_s 0 pulse(0 {vdd} {tclk0} 1n 1n {T/2-1n} {T})
Rclk clk_s clk 50
Vpd pd 0 0

XCLK vdd 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab pb pbb pas pbs p1t strobe clockgen
XBP inp botp topp vcmi vcm vcmi p1 p1b p1e p2 p2b p2e vdd 0 umarel_branch
XCP topp botp umarel_r1_in
XBN inn botn topn vcmi vcm vcmi p1 p1b p1e p2 p2b p2e vdd 0 umarel_branch
XCN topn botn umarel_r1_in
Cstrobe strobe 0 20f

.options klu
.tran 5n {tstop}
.save v(clk) v(botp) v(botn) v(p1e)
.control
run
set wr_singlescale
set wr_vecnames
wrdata hd3.txt v(clk) v(p1e) v(botp) v(botn)
* without quit, ngspice -b runs the deck's analysis a second time after the control block
quit
.endc
.end
