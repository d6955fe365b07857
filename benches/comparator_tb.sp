* comparator testbench: decision time at 1 mV, errors, current and offset

.param period=549.45n start=0.5u

* supplies, own source for the comparator
vdut vdd_dut 0 {vdd}
vaux vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)

* strobe as from the clock generator, high from the fall of phi2 to the next rise of clk
vstb stb_src 0 pulse(0 {vdd} {start+period/2+4n} 1n 1n {period/2-6n} {period})
rstb stb_src stb_in 200
xstb1 stb_in 0 0 vdd vdd stb_n sky130_fd_sc_hd__inv_1
xstb2 stb_n 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2

* +-1 mV for 8 cycles, alternating, then a staircase from -12 mV in 0.5 mV steps,
* wide enough for the offset of a mismatch sample
vinp inp_src 0 pwl(0 {vdd/2} {start+0*period+100n} {vdd/2+0e-3} {start+0*period+101n} {vdd/2+0.5e-3} {start+1*period+100n} {vdd/2+0.5e-3} {start+1*period+101n} {vdd/2-0.5e-3} {start+2*period+100n} {vdd/2-0.5e-3} {start+2*period+101n} {vdd/2+0.5e-3} {start+3*period+100n} {vdd/2+0.5e-3} {start+3*period+101n} {vdd/2-0.5e-3} {start+4*period+100n} {vdd/2-0.5e-3} {start+4*period+101n} {vdd/2+0.5e-3} {start+5*period+100n} {vdd/2+0.5e-3} {start+5*period+101n} {vdd/2-0.5e-3} {start+6*period+100n} {vdd/2-0.5e-3} {start+6*period+101n} {vdd/2+0.5e-3} {start+7*period+100n} {vdd/2+0.5e-3} {start+7*period+101n} {vdd/2-0.5e-3} {start+8*period+100n} {vdd/2-0.5e-3} {start+8*period+101n} {vdd/2-6e-3} {start+9*period+100n} {vdd/2-6e-3} {start+9*period+101n} {vdd/2-5.75e-3} {start+10*period+100n} {vdd/2-5.75e-3} {start+10*period+101n} {vdd/2-5.5e-3} {start+11*period+100n} {vdd/2-5.5e-3} {start+11*period+101n} {vdd/2-5.25e-3} {start+12*period+100n} {vdd/2-5.25e-3} {start+12*period+101n} {vdd/2-5e-3} {start+13*period+100n} {vdd/2-5e-3} {start+13*period+101n} {vdd/2-4.75e-3} {start+14*period+100n} {vdd/2-4.75e-3} {start+14*period+101n} {vdd/2-4.5e-3} {start+15*period+100n} {vdd/2-4.5e-3} {start+15*period+101n} {vdd/2-4.25e-3} {start+16*period+100n} {vdd/2-4.25e-3} {start+16*period+101n} {vdd/2-4e-3} {start+17*period+100n} {vdd/2-4e-3} {start+17*period+101n} {vdd/2-3.75e-3} {start+18*period+100n} {vdd/2-3.75e-3} {start+18*period+101n} {vdd/2-3.5e-3} {start+19*period+100n} {vdd/2-3.5e-3} {start+19*period+101n} {vdd/2-3.25e-3} {start+20*period+100n} {vdd/2-3.25e-3} {start+20*period+101n} {vdd/2-3e-3} {start+21*period+100n} {vdd/2-3e-3} {start+21*period+101n} {vdd/2-2.75e-3} {start+22*period+100n} {vdd/2-2.75e-3} {start+22*period+101n} {vdd/2-2.5e-3} {start+23*period+100n} {vdd/2-2.5e-3} {start+23*period+101n} {vdd/2-2.25e-3} {start+24*period+100n} {vdd/2-2.25e-3} {start+24*period+101n} {vdd/2-2e-3} {start+25*period+100n} {vdd/2-2e-3} {start+25*period+101n} {vdd/2-1.75e-3} {start+26*period+100n} {vdd/2-1.75e-3} {start+26*period+101n} {vdd/2-1.5e-3} {start+27*period+100n} {vdd/2-1.5e-3} {start+27*period+101n} {vdd/2-1.25e-3} {start+28*period+100n} {vdd/2-1.25e-3} {start+28*period+101n} {vdd/2-1e-3} {start+29*period+100n} {vdd/2-1e-3} {start+29*period+101n} {vdd/2-0.75e-3} {start+30*period+100n} {vdd/2-0.75e-3} {start+30*period+101n} {vdd/2-0.5e-3} {start+31*period+100n} {vdd/2-0.5e-3} {start+31*period+101n} {vdd/2-0.25e-3} {start+32*period+100n} {vdd/2-0.25e-3} {start+32*period+101n} {vdd/2+0e-3} {start+33*period+100n} {vdd/2+0e-3} {start+33*period+101n} {vdd/2+0.25e-3} {start+34*period+100n} {vdd/2+0.25e-3} {start+34*period+101n} {vdd/2+0.5e-3} {start+35*period+100n} {vdd/2+0.5e-3} {start+35*period+101n} {vdd/2+0.75e-3} {start+36*period+100n} {vdd/2+0.75e-3} {start+36*period+101n} {vdd/2+1e-3} {start+37*period+100n} {vdd/2+1e-3} {start+37*period+101n} {vdd/2+1.25e-3} {start+38*period+100n} {vdd/2+1.25e-3} {start+38*period+101n} {vdd/2+1.5e-3} {start+39*period+100n} {vdd/2+1.5e-3} {start+39*period+101n} {vdd/2+1.75e-3} {start+40*period+100n} {vdd/2+1.75e-3} {start+40*period+101n} {vdd/2+2e-3} {start+41*period+100n} {vdd/2+2e-3} {start+41*period+101n} {vdd/2+2.25e-3} {start+42*period+100n} {vdd/2+2.25e-3} {start+42*period+101n} {vdd/2+2.5e-3} {start+43*period+100n} {vdd/2+2.5e-3} {start+43*period+101n} {vdd/2+2.75e-3} {start+44*period+100n} {vdd/2+2.75e-3} {start+44*period+101n} {vdd/2+3e-3} {start+45*period+100n} {vdd/2+3e-3} {start+45*period+101n} {vdd/2+3.25e-3} {start+46*period+100n} {vdd/2+3.25e-3} {start+46*period+101n} {vdd/2+3.5e-3} {start+47*period+100n} {vdd/2+3.5e-3} {start+47*period+101n} {vdd/2+3.75e-3} {start+48*period+100n} {vdd/2+3.75e-3} {start+48*period+101n} {vdd/2+4e-3} {start+49*period+100n} {vdd/2+4e-3} {start+49*period+101n} {vdd/2+4.25e-3} {start+50*period+100n} {vdd/2+4.25e-3} {start+50*period+101n} {vdd/2+4.5e-3} {start+51*period+100n} {vdd/2+4.5e-3} {start+51*period+101n} {vdd/2+4.75e-3} {start+52*period+100n} {vdd/2+4.75e-3} {start+52*period+101n} {vdd/2+5e-3} {start+53*period+100n} {vdd/2+5e-3} {start+53*period+101n} {vdd/2+5.25e-3} {start+54*period+100n} {vdd/2+5.25e-3} {start+54*period+101n} {vdd/2+5.5e-3} {start+55*period+100n} {vdd/2+5.5e-3} {start+55*period+101n} {vdd/2+5.75e-3} {start+56*period+100n} {vdd/2+5.75e-3} {start+56*period+101n} {vdd/2+6e-3})
vinn inn_src 0 pwl(0 {vdd/2} {start+0*period+100n} {vdd/2-0e-3} {start+0*period+101n} {vdd/2-0.5e-3} {start+1*period+100n} {vdd/2-0.5e-3} {start+1*period+101n} {vdd/2+0.5e-3} {start+2*period+100n} {vdd/2+0.5e-3} {start+2*period+101n} {vdd/2-0.5e-3} {start+3*period+100n} {vdd/2-0.5e-3} {start+3*period+101n} {vdd/2+0.5e-3} {start+4*period+100n} {vdd/2+0.5e-3} {start+4*period+101n} {vdd/2-0.5e-3} {start+5*period+100n} {vdd/2-0.5e-3} {start+5*period+101n} {vdd/2+0.5e-3} {start+6*period+100n} {vdd/2+0.5e-3} {start+6*period+101n} {vdd/2-0.5e-3} {start+7*period+100n} {vdd/2-0.5e-3} {start+7*period+101n} {vdd/2+0.5e-3} {start+8*period+100n} {vdd/2+0.5e-3} {start+8*period+101n} {vdd/2+6e-3} {start+9*period+100n} {vdd/2+6e-3} {start+9*period+101n} {vdd/2+5.75e-3} {start+10*period+100n} {vdd/2+5.75e-3} {start+10*period+101n} {vdd/2+5.5e-3} {start+11*period+100n} {vdd/2+5.5e-3} {start+11*period+101n} {vdd/2+5.25e-3} {start+12*period+100n} {vdd/2+5.25e-3} {start+12*period+101n} {vdd/2+5e-3} {start+13*period+100n} {vdd/2+5e-3} {start+13*period+101n} {vdd/2+4.75e-3} {start+14*period+100n} {vdd/2+4.75e-3} {start+14*period+101n} {vdd/2+4.5e-3} {start+15*period+100n} {vdd/2+4.5e-3} {start+15*period+101n} {vdd/2+4.25e-3} {start+16*period+100n} {vdd/2+4.25e-3} {start+16*period+101n} {vdd/2+4e-3} {start+17*period+100n} {vdd/2+4e-3} {start+17*period+101n} {vdd/2+3.75e-3} {start+18*period+100n} {vdd/2+3.75e-3} {start+18*period+101n} {vdd/2+3.5e-3} {start+19*period+100n} {vdd/2+3.5e-3} {start+19*period+101n} {vdd/2+3.25e-3} {start+20*period+100n} {vdd/2+3.25e-3} {start+20*period+101n} {vdd/2+3e-3} {start+21*period+100n} {vdd/2+3e-3} {start+21*period+101n} {vdd/2+2.75e-3} {start+22*period+100n} {vdd/2+2.75e-3} {start+22*period+101n} {vdd/2+2.5e-3} {start+23*period+100n} {vdd/2+2.5e-3} {start+23*period+101n} {vdd/2+2.25e-3} {start+24*period+100n} {vdd/2+2.25e-3} {start+24*period+101n} {vdd/2+2e-3} {start+25*period+100n} {vdd/2+2e-3} {start+25*period+101n} {vdd/2+1.75e-3} {start+26*period+100n} {vdd/2+1.75e-3} {start+26*period+101n} {vdd/2+1.5e-3} {start+27*period+100n} {vdd/2+1.5e-3} {start+27*period+101n} {vdd/2+1.25e-3} {start+28*period+100n} {vdd/2+1.25e-3} {start+28*period+101n} {vdd/2+1e-3} {start+29*period+100n} {vdd/2+1e-3} {start+29*period+101n} {vdd/2+0.75e-3} {start+30*period+100n} {vdd/2+0.75e-3} {start+30*period+101n} {vdd/2+0.5e-3} {start+31*period+100n} {vdd/2+0.5e-3} {start+31*period+101n} {vdd/2+0.25e-3} {start+32*period+100n} {vdd/2+0.25e-3} {start+32*period+101n} {vdd/2-0e-3} {start+33*period+100n} {vdd/2-0e-3} {start+33*period+101n} {vdd/2-0.25e-3} {start+34*period+100n} {vdd/2-0.25e-3} {start+34*period+101n} {vdd/2-0.5e-3} {start+35*period+100n} {vdd/2-0.5e-3} {start+35*period+101n} {vdd/2-0.75e-3} {start+36*period+100n} {vdd/2-0.75e-3} {start+36*period+101n} {vdd/2-1e-3} {start+37*period+100n} {vdd/2-1e-3} {start+37*period+101n} {vdd/2-1.25e-3} {start+38*period+100n} {vdd/2-1.25e-3} {start+38*period+101n} {vdd/2-1.5e-3} {start+39*period+100n} {vdd/2-1.5e-3} {start+39*period+101n} {vdd/2-1.75e-3} {start+40*period+100n} {vdd/2-1.75e-3} {start+40*period+101n} {vdd/2-2e-3} {start+41*period+100n} {vdd/2-2e-3} {start+41*period+101n} {vdd/2-2.25e-3} {start+42*period+100n} {vdd/2-2.25e-3} {start+42*period+101n} {vdd/2-2.5e-3} {start+43*period+100n} {vdd/2-2.5e-3} {start+43*period+101n} {vdd/2-2.75e-3} {start+44*period+100n} {vdd/2-2.75e-3} {start+44*period+101n} {vdd/2-3e-3} {start+45*period+100n} {vdd/2-3e-3} {start+45*period+101n} {vdd/2-3.25e-3} {start+46*period+100n} {vdd/2-3.25e-3} {start+46*period+101n} {vdd/2-3.5e-3} {start+47*period+100n} {vdd/2-3.5e-3} {start+47*period+101n} {vdd/2-3.75e-3} {start+48*period+100n} {vdd/2-3.75e-3} {start+48*period+101n} {vdd/2-4e-3} {start+49*period+100n} {vdd/2-4e-3} {start+49*period+101n} {vdd/2-4.25e-3} {start+50*period+100n} {vdd/2-4.25e-3} {start+50*period+101n} {vdd/2-4.5e-3} {start+51*period+100n} {vdd/2-4.5e-3} {start+51*period+101n} {vdd/2-4.75e-3} {start+52*period+100n} {vdd/2-4.75e-3} {start+52*period+101n} {vdd/2-5e-3} {start+53*period+100n} {vdd/2-5e-3} {start+53*period+101n} {vdd/2-5.25e-3} {start+54*period+100n} {vdd/2-5.25e-3} {start+54*period+101n} {vdd/2-5.5e-3} {start+55*period+100n} {vdd/2-5.5e-3} {start+55*period+101n} {vdd/2-5.75e-3} {start+56*period+100n} {vdd/2-5.75e-3} {start+56*period+101n} {vdd/2-6e-3})
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 4.5p
cinn inn 0 4.5p

xdut vdd_dut 0 inp inn strobe q qb pd comparator

* DAC as the load, clocked like phi1
vp1 p1_src 0 pulse(0 {vdd} {start+period/2+10n} 1n 1n {period/2-16n} {period})
rp1 p1_src p1_in 200
xp1a p1_in 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_2
xp1b p1b 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
vrefp vrefp_src 0 {vdd/2+vref/2}
vrefn vrefn_src 0 {vdd/2-vref/2}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
xload vdd 0 q qb p1 p1b pd vrefp vrefn dac1p dac1n dac2p dac2n dac
cd1p dac1p 0 1.14p
cd1n dac1n 0 1.14p
cd2p dac2p 0 0.72p
cd2n dac2n 0 0.72p

.save v(strobe) v(q) v(qb) v(inp) v(inn) i(vdut)
* A 0.2 ns step ceiling with trtol=1 keeps edge timing within about 50 ps. A 1 ns
* ceiling let a holding kit latch flip within one long step.
.options trtol=1
.tran 0.1n {start+57*period} 0 0.2n

* decision time after each strobe rise, both outputs
.meas tran dq0 trig v(strobe) val={vdd/2} rise=1 td={start+0*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+0*period+period/2}
.meas tran dqb0 trig v(strobe) val={vdd/2} rise=1 td={start+0*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+0*period+period/2}
.meas tran dq1 trig v(strobe) val={vdd/2} rise=1 td={start+1*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+1*period+period/2}
.meas tran dqb1 trig v(strobe) val={vdd/2} rise=1 td={start+1*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+1*period+period/2}
.meas tran dq2 trig v(strobe) val={vdd/2} rise=1 td={start+2*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+2*period+period/2}
.meas tran dqb2 trig v(strobe) val={vdd/2} rise=1 td={start+2*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+2*period+period/2}
.meas tran dq3 trig v(strobe) val={vdd/2} rise=1 td={start+3*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+3*period+period/2}
.meas tran dqb3 trig v(strobe) val={vdd/2} rise=1 td={start+3*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+3*period+period/2}
.meas tran dq4 trig v(strobe) val={vdd/2} rise=1 td={start+4*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+4*period+period/2}
.meas tran dqb4 trig v(strobe) val={vdd/2} rise=1 td={start+4*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+4*period+period/2}
.meas tran dq5 trig v(strobe) val={vdd/2} rise=1 td={start+5*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+5*period+period/2}
.meas tran dqb5 trig v(strobe) val={vdd/2} rise=1 td={start+5*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+5*period+period/2}
.meas tran dq6 trig v(strobe) val={vdd/2} rise=1 td={start+6*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+6*period+period/2}
.meas tran dqb6 trig v(strobe) val={vdd/2} rise=1 td={start+6*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+6*period+period/2}
.meas tran dq7 trig v(strobe) val={vdd/2} rise=1 td={start+7*period+period/2} targ v(q) val={vdd/2} cross=1 td={start+7*period+period/2}
.meas tran dqb7 trig v(strobe) val={vdd/2} rise=1 td={start+7*period+period/2} targ v(qb) val={vdd/2} cross=1 td={start+7*period+period/2}

* decisions late in each cycle
.meas tran q0 find v(q) at={start+1*period-10n}
.meas tran q1 find v(q) at={start+2*period-10n}
.meas tran q2 find v(q) at={start+3*period-10n}
.meas tran q3 find v(q) at={start+4*period-10n}
.meas tran q4 find v(q) at={start+5*period-10n}
.meas tran q5 find v(q) at={start+6*period-10n}
.meas tran q6 find v(q) at={start+7*period-10n}
.meas tran q7 find v(q) at={start+8*period-10n}

* first high decision on the staircase
.meas tran tflip when v(q)={vdd/2} rise=1 from={start+8*period}

* kickback onto the inputs around the strobe rise of cycle 2
.meas tran kdmax max par('v(inp)-v(inn)') from={start+2*period+period/2} to={start+2*period+period/2+30n}
.meas tran kdmin min par('v(inp)-v(inn)') from={start+2*period+period/2} to={start+2*period+period/2+30n}
.meas tran kcmax max par('v(inp)+v(inn)') from={start+2*period+period/2} to={start+2*period+period/2+30n}
.meas tran kcmin min par('v(inp)+v(inn)') from={start+2*period+period/2} to={start+2*period+period/2+30n}

* pd holds q low and draws no current
.meas tran qpd find v(q) at=0.25u
.meas tran ipd avg i(vdut) from=0.05u to=0.28u

* average current over the alternating cycles
.meas tran iavg avg i(vdut) from={start} to={start+8*period}

* figures
.meas tran decide_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(dq0,dq1),dq2),dq3),dq4),dq5),dq6),dq7),dqb0),dqb1),dqb2),dqb3),dqb4),dqb5),dqb6),dqb7)*1e9'
.meas tran errors param='(q0<vdd/2)+(q1>vdd/2)+(q2<vdd/2)+(q3>vdd/2)+(q4<vdd/2)+(q5>vdd/2)+(q6<vdd/2)+(q7>vdd/2)'
.meas tran idd_ua param='-iavg*1e6'
.meas tran idd_pd_ua param='-ipd*1e6'
.meas tran q_pd_v param='qpd'
.meas tran kick_diff_uv param='(kdmax-kdmin)*1e6'
.meas tran kick_cm_mv param='(kcmax-kcmin)/2*1e3'
.meas tran offset_mv param='-12+0.5*(floor((tflip-start)/period)-8)-0.25'

.end
