* Bench around the whole IP: supply, references, input, clock and power-down request
* The including deck sets fs, T, tclk0, tpdin, ftone, amp, tonephase (the tone's phase at t = 0,
* in degrees) and clock (1 runs the clock, 0 stops it).

Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 5
Vcmi vcmi_s 0 0.45
Rcmi vcmi_s vcmi 5
Vrefp vrefp_s 0 {vdd/2+vref/2}
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 {vdd/2-vref/2}
Rrefn vrefn_s vrefn 5

* differential tone, 1 kohm a side
Vinp inp_s 0 sin({vdd/2} {amp} {ftone} 0 0 {tonephase})
Rinp inp_s inp 1k
Vinn inn_s 0 sin({vdd/2} {-amp} {ftone} 0 0 {tonephase})
Rinn inn_s inn 1k

* clock and power-down request with real edges
* pd_in is raised at 2 ns, as a host does at power-on. The co-simulated sequencer
* only sees an edge, so a level that is already high at t = 0 would leave it unset.
Vclk clk_s 0 pulse(0 {clock*vdd} {tclk0} 1n 1n {T/2-1n} {T})
Rclk clk_s clk 50
Vpd pd_s 0 pwl(0 0 2n 0 4n {vdd} {tpdin} {vdd} {tpdin+2n} 0)
Rpd pd_s pd_in 50

XIP vdd 0 inp inn vrefp vrefn vcm vcmi clk pd_in valid dout umarel
Cdout dout 0 20f
Cvalid valid 0 20f
