UMAREL bootstrapped input switches, device voltages and junction bias over a full-scale run and a power-down entry
.include ../cells/umarel_core.spice

* timing: clk rises at tclk0 + k T (phi2 while high). The core leaves power-down
* after edge 1 and reset after edge 3. The reset is shorter than the sequencer's,
* which the switches do not see.
* The tone at 5/16 fs peaks in the middle of the phi1 of cycle 2, is within T/5 of
* its peak and trough in the phi1 of cycles 5 and 7, and is at its trough when pd
* and rst rise in the middle of the phi1 of cycle 10. Both banks of resonator 2
* thus sample both extremes on one side or the other.
.param fs=1.82e6 T={1/fs} tclk0=20n
.param ftone={5/16*fs} amp={0.5*vref}
.param tpeak={tclk0+2.75*T} phase={90-360*ftone*tpeak}
.param tup={tclk0+T+1n} trun={tclk0+3*T+1n} tdown={tclk0+10.75*T}
.param tstop={tclk0+12.5*T}

Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 5
Vcmi vcmi_s 0 0.45
Rcmi vcmi_s vcmi 5
Vrefp vrefp_s 0 {vdd/2+vref/2}
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 {vdd/2-vref/2}
Rrefn vrefn_s vrefn 5

* full scale, 0.6 V peak differential, 1 kohm a side
Vinp inp_s 0 sin({vdd/2} {amp} {ftone} 0 0 {phase})
Rinp inp_s inp 1k
Vinn inn_s 0 sin({vdd/2} {-amp} {ftone} 0 0 {phase})
Rinn inn_s inn 1k

Vclk clk_s 0 pulse(0 {vdd} {tclk0} 1n 1n {T/2-1n} {T})
Rclk clk_s clk 50

* pd and rst as the IP drives them: logic levels with 1 ns edges into a kit
* inverter pair. The clock keeps running after pd rises.
Vpd pd_l 0 pwl(0 {vdd} {tup} {vdd} {tup+1n} 0 {tdown} 0 {tdown+1n} {vdd})
XPD1 pd_l 0 0 vdd vdd pd_m sky130_fd_sc_hd__inv_1
XPD2 pd_m 0 0 vdd vdd pd sky130_fd_sc_hd__inv_4
Vrst rst_l 0 pwl(0 {vdd} {trun} {vdd} {trun+1n} 0 {tdown} 0 {tdown+1n} {vdd})
XRS1 rst_l 0 0 vdd vdd rst_m sky130_fd_sc_hd__inv_1
XRS2 rst_m 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4
Cwp pd 0 20f
Cwr rst 0 20f

XCORE vdd 0 inp inn vrefp vrefn vcm vcmi clk pd rst dout umarel_core
Cdout dout 0 20f

* The turn-on dip of n and cb lasts about 50 ps. At the default trtol ngspice steps
* over it and can leave false levels (2.64 V on x at ff_hot), so trtol is 0.1, which
* keeps every dip within 10 mV of a run with 5 ps steps at each phase edge.
.options klu trtol=0.1
.tran 10n {tstop}
.save v(vdd) v(inp) v(inn) v(pd)
.save v(xcore.p1) v(xcore.p1b) v(xcore.sa) v(xcore.sab) v(xcore.sb) v(xcore.sbb)
.save v(xcore.xr1.inbp) v(xcore.xr1.inbn)
.save v(xcore.xr2.xhp.ina_b) v(xcore.xr2.xhp.inb_b) v(xcore.xr2.xhn.ina_b) v(xcore.xr2.xhn.inb_b)
.save v(xcore.xr1.xsp.g) v(xcore.xr1.xsp.top) v(xcore.xr1.xsp.cb) v(xcore.xr1.xsp.x) v(xcore.xr1.xsp.n)
.save v(xcore.xr1.xsn.g) v(xcore.xr1.xsn.top) v(xcore.xr1.xsn.cb) v(xcore.xr1.xsn.x) v(xcore.xr1.xsn.n)
.save v(xcore.xr2.xhp.xia.g) v(xcore.xr2.xhp.xia.top) v(xcore.xr2.xhp.xia.cb) v(xcore.xr2.xhp.xia.x) v(xcore.xr2.xhp.xia.n)
.save v(xcore.xr2.xhp.xib.g) v(xcore.xr2.xhp.xib.top) v(xcore.xr2.xhp.xib.cb) v(xcore.xr2.xhp.xib.x) v(xcore.xr2.xhp.xib.n)
.save v(xcore.xr2.xhn.xia.g) v(xcore.xr2.xhn.xia.top) v(xcore.xr2.xhn.xia.cb) v(xcore.xr2.xhn.xia.x) v(xcore.xr2.xhn.xia.n)
.save v(xcore.xr2.xhn.xib.g) v(xcore.xr2.xhn.xib.top) v(xcore.xr2.xhn.xib.cb) v(xcore.xr2.xhn.xib.x) v(xcore.xr2.xhn.xib.n)

.control
run

* switch instances and the nets on their ports
set instances = ( xcore.xr1.xsp xcore.xr1.xsn xcore.xr2.xhp.xia xcore.xr2.xhp.xib xcore.xr2.xhn.xia xcore.xr2.xhn.xib )
set inputs = ( inp inn inp inp inn inn )
set plates = ( xcore.xr1.inbp xcore.xr1.inbn xcore.xr2.xhp.ina_b xcore.xr2.xhp.inb_b xcore.xr2.xhn.ina_b xcore.xr2.xhn.inb_b )
set samples = ( xcore.p1 xcore.p1 xcore.sa xcore.sb xcore.sa xcore.sb )
set holds = ( xcore.p1b xcore.p1b xcore.sab xcore.sbb xcore.sab xcore.sbb )

* MOSFETs of the bootstrap cell by terminal
* polarity is +1 for a pfet, whose junctions conduct when drain or source rises
* above the body, and -1 for an nfet
set devices = ( xms xmc xmb xmk xmd xmp xmt xmi xm7 xm8 )
set drains = ( bot top cb g x x g cb n n )
set gates = ( g g sb vdd sb pd n g s s )
set sources = ( sig vdd vss x vss vss top sig vdd cb )
set bodies = ( vss top vss vss vss vss top vss vdd vss )
set polarities = ( -1 1 -1 -1 -1 -1 1 -1 1 -1 )

let vgs_max = 0
let vgd_max = 0
let vds_max = 0
let forward_max = -10
let boost_max = 0
set vgs_at = none
set vgd_at = none
set vds_at = none
set forward_at = none
set boost_at = none
let vgs_time = 0
let vgd_time = 0
let vds_time = 0
let forward_time = 0
let boost_time = 0

let i = 0
foreach instance $instances
  let i = i + 1
  set input = $inputs[$&i]
  set plate = $plates[$&i]
  set sample = $samples[$&i]
  set hold = $holds[$&i]
  let node_g = v({$instance}.g)
  let node_top = v({$instance}.top)
  let node_cb = v({$instance}.cb)
  let node_x = v({$instance}.x)
  let node_n = v({$instance}.n)
  let node_sig = v({$input})
  let node_bot = v({$plate})
  let node_s = v({$sample})
  let node_sb = v({$hold})
  let node_pd = v(pd)
  let node_vdd = v(vdd)
  let node_vss = 0 * time

  let peak = vecmax(node_g)
  if peak > boost_max
    let boost_max = peak
    let boost_time = vecmax((node_g ge peak) * time)
    set boost_at = {$instance}.g
  end

  let j = 0
  foreach device $devices
    let j = j + 1
    set drain = $drains[$&j]
    set gate = $gates[$&j]
    set source = $sources[$&j]
    set body = $bodies[$&j]
    let polarity = $polarities[$&j]
    let vd = node_{$drain}
    let vg = node_{$gate}
    let vs = node_{$source}
    let vb = node_{$body}

    let pair = abs(vg - vs)
    let worst = vecmax(pair)
    if worst > vgs_max
      let vgs_max = worst
      let vgs_time = vecmax((pair ge worst) * time)
      set vgs_at = {$instance}.{$device}
    end
    let pair = abs(vg - vd)
    let worst = vecmax(pair)
    if worst > vgd_max
      let vgd_max = worst
      let vgd_time = vecmax((pair ge worst) * time)
      set vgd_at = {$instance}.{$device}
    end
    let pair = abs(vd - vs)
    let worst = vecmax(pair)
    if worst > vds_max
      let vds_max = worst
      let vds_time = vecmax((pair ge worst) * time)
      set vds_at = {$instance}.{$device}
    end

    let bias = polarity * (vd - vb)
    let worst = vecmax(bias)
    if worst > forward_max
      let forward_max = worst
      let forward_time = vecmax((bias ge worst) * time)
      set forward_at = "{$instance}.{$device} drain"
    end
    let bias = polarity * (vs - vb)
    let worst = vecmax(bias)
    if worst > forward_max
      let forward_max = worst
      let forward_time = vecmax((bias ge worst) * time)
      set forward_at = "{$instance}.{$device} source"
    end
  end
end

* figures
* The models hold to 1.95 V, under the 1.98 V of ff_hot, so every corner is
* judged against its own supply plus 50 mV. The junction limit is 0.3 V forward.
let supply = vecmax(v(vdd))
let voltage_max = vgs_max
set voltage_at = "$vgs_at gate-source"
if vgd_max > voltage_max
  let voltage_max = vgd_max
  set voltage_at = "$vgd_at gate-drain"
end
if vds_max > voltage_max
  let voltage_max = vds_max
  set voltage_at = "$vds_at drain-source"
end
let voltage_margin = (supply + 0.05 - voltage_max) * 1000
let junction_margin = (0.3 - forward_max) * 1000

echo "largest gate-source $&vgs_max V at $vgs_at, $&vgs_time s"
echo "largest gate-drain $&vgd_max V at $vgd_at, $&vgd_time s"
echo "largest drain-source $&vds_max V at $vds_at, $&vds_time s"
echo "largest device voltage at $voltage_at"
echo "largest forward bias $&forward_max V at $forward_at, $&forward_time s"
echo "boosted gate peak $&boost_max V at $boost_at, $&boost_time s"
echo "vgs_max_v = $&vgs_max"
echo "vgd_max_v = $&vgd_max"
echo "vds_max_v = $&vds_max"
echo "voltage_max_v = $&voltage_max"
echo "voltage_margin_mv = $&voltage_margin"
echo "forward_bias_v = $&forward_max"
echo "junction_margin_mv = $&junction_margin"
echo "boost_peak_v = $&boost_max"
* without quit, ngspice -b runs the deck's analysis a second time after the control block
quit
.endc
.end
