* Input sampling branch alone, third harmonic of a -6 dBFS tone for the model
* A shorter copy of the hd3 bench: 5 transfers, tone at 2/5 fs, reltol 1e-4. Its floor
* is near -110 dBc (the hd3 bench's is near -140). The tight charge tolerances stay:
* with the default ones the integrated charge picked up errors that read as -68 dBc
* in some mismatch samples.

.param fs=1.82e6 T={1/fs} tclk0=20n ftone={2/5*fs} amp={0.25*vref}
.param tstop={tclk0+9*T}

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
Cstrobe strobe 0 20f

XSP vdd 0 pd inp botp p1 p1b bootstrap
XTP topp vcmi p1e 0 umarel_ns w=4
XDP botp vcm p2 p2b vdd 0 umarel_tg wn=8 wp=8
XUP topp sump p2e 0 umarel_ns w=4
Cwbp botp 0 4f
Cwtp topp 0 3f
XCP topp botp umarel_r1_in
Vsump sump vcmi 0

XSN vdd 0 pd inn botn p1 p1b bootstrap
XTN topn vcmi p1e 0 umarel_ns w=4
XDN botn vcm p2 p2b vdd 0 umarel_tg wn=8 wp=8
XUN topn sumn p2e 0 umarel_ns w=4
Cwbn botn 0 4f
Cwtn topn 0 3f
XCN topn botn umarel_r1_in
Vsumn sumn vcmi 0

.options klu reltol=1e-4 vntol=1e-6 abstol=1e-14 chgtol=1e-16
.tran 1n {tstop} 0 2n
.save v(p1e) i(vsump) i(vsumn)
.control
run
let charge = integ(i(vsump) - i(vsumn))
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata branch.txt v(p1e) charge
quit
.endc
