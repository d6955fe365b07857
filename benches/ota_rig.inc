* Resonator 1's drawn array and loop-breaking rigs for the OTA benches
.include ../cells/sc_parts.spice
.include ../cells/capacitors.spice

* Resonator 1 around one OTA with bank A in feedback and every gate held at its
* level in the phase given by p1/p2 (phi2: C2_A and the feed-ins dump onto the
* summing nodes; phi1: C2_A and the feed-ins sample, resonator 2 samples the outputs).
* Bank B and C2_B float in both phases, so their plates and the boot capacitors get
* their DC through 1 GH inductors from the levels they hold.
.subckt r1load outp outn sump sumn vdd vcm vcmi p1 p1b p2 p2b
XARR vdd 0 outp outn sump sumn inbp inbn vcm vcm vcm vcmi p1 p1b p1 p2 p2b p2
+ vdd 0 0 vdd vdd 0 p1 p1b p1 p2 p2b p2 0 vdd 0 0 vdd 0 0 vdd res1_array

* bootstrapped input switches, input at VCM through 1 kohm
XSP vdd 0 0 inp inbp p1 p1b bootstrap
XSN vdd 0 0 inn inbn p1 p1b bootstrap
rinp inp vcm 1k
rinn inn vcm 1k

* resonator 2's feed-in on each output, its summing node at VCMI
XLP outp lpb lpt vcmi vcm vcmi p1 p1b p1 p2 p2b p2 vdd 0 umarel_branch
XLPC lpt lpb umarel_r2_r1
XLN outn lnb lnt vcmi vcm vcmi p1 p1b p1 p2 p2b p2 vdd 0 umarel_branch
XLNC lnt lnb umarel_r2_r1

* floating plates
lbbp vcm xarr.cib_b_p 1e9
lbbn vcm xarr.cib_b_n 1e9
lbtp vcmi xarr.cib_t_p 1e9
lbtn vcmi xarr.cib_t_n 1e9
ltbp vcm xarr.c2b_b_p 1e9
ltbn vcm xarr.c2b_b_n 1e9
lttp vcmi xarr.c2b_t_p 1e9
lttn vcmi xarr.c2b_t_n 1e9
ebsp bsp 0 vol='v(xsp.cb)+v(vdd)'
ebsn bsn 0 vol='v(xsn.cb)+v(vdd)'
lbsp bsp xsp.top 1e9
lbsn bsn xsn.top 1e9
.ends r1load

* The whole OTA with its differential loop broken at both outputs (x: OTA side,
* y: load side); vm and im set the injected voltage and current. Its CMFB stays
* closed inside the cell, held in phi2 (dloop2) or phi1 (dloop1). The summing nodes
* and the CMFB node xo.ctrl get their DC through 1 GH inductors from sources that
* copy what the switched capacitors hold, so the loops are open to DC only.
.subckt dloop2 vdd vcm vcmi ib vm=0 im=0
XO vdd 0 inp inn xp xn ib vcm 0 vdd vdd 0 0 ota
XL yp yn inn inp vdd vcm vcmi 0 vdd vdd 0 r1load
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm} 180
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im} 180
ectl ectl 0 vol='v(xo.cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl xo.ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends dloop2

.subckt dloop1 vdd vcm vcmi ib vm=0 im=0
XO vdd 0 inp inn xp xn ib vcm vdd 0 0 vdd 0 ota
XL yp yn inn inp vdd vcm vcmi vdd 0 0 vdd r1load
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm} 180
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im} 180
ectl ectl 0 vol='v(xo.cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl xo.ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends dloop1

* Open-loop gain with the transfer load. DC feedback through a 1e9 s low-pass holds
* the differential output at vdc, so the rig also reads the gain at the edge of the swing
.subckt gainrig vdd vcm vcmi ib op on vdc=0
XO vdd 0 ip in op on ib vcm 0 vdd vdd 0 0 ota
XL op on sn sp vdd vcm vcmi 0 vdd vdd 0 r1load
ectl ectl 0 vol='v(xo.cmref)+(v(op)+v(on))/2-v(vcm)'
lctl ectl xo.ctrl 1e9
efb fb 0 op on 1
rfb fb fbf 1e9
cfb fbf 0 1
vac ac 0 dc {vdc} ac 1
eip ip 0 vol='v(vcmi)-v(fbf)/2+v(ac)/2'
ein in 0 vol='v(vcmi)+v(fbf)/2-v(ac)/2'
rsn sn vcmi 1k
rsp sp vcmi 1k
.ends gainrig
