* Comparator with its DAC load: input offset and hysteresis at the sample's mismatch
* Each trial is two strobes: the first decides a 20 mV input of a given sign, so the
* latch starts from that decision, the second decides the trial level. A bisection
* over 9 trials finds the threshold after a +1 and after a -1 decision.

.param period=549.45n start=0.35u
.param change={start+period}

vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)

* strobe and phi1 through kit inverters, so they have real edges
vstb stb_src 0 pulse(0 {vdd} {start+period/2+4n} 1n 1n {period/2-6n} {period})
rstb stb_src stb_in 200
xstb1 stb_in 0 0 vdd vdd stb_n sky130_fd_sc_hd__inv_1
xstb2 stb_n 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2
vp1 p1_src 0 pulse(0 {vdd} {start+period/2+10n} 1n 1n {period/2-16n} {period})
rp1 p1_src p1_in 200
xp1a p1_in 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_2
xp1b p1b 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2

* first decision, then the trial level, through 1 kohm and resonator 2's output capacitance
vfirst first 0 dc 0.02
vlevel level 0 dc 0
binp inp_src 0 v = {vdd/2} + (time < {change} ? v(first) : v(level))/2
binn inn_src 0 v = {vdd/2} - (time < {change} ? v(first) : v(level))/2
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 4.5p
cinn inn 0 4.5p

xdut vdd 0 inp inn strobe q qb pd comparator

vrefp vrefp_src 0 {vdd/2+vref/2}
vrefn vrefn_src 0 {vdd/2-vref/2}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
xload vdd 0 q qb p1 p1b pd vrefp vrefn dac1p dac1n dac2p dac2n dac
cd1p dac1p 0 1.14p
cd1n dac1n 0 1.14p
cd2p dac2p 0 0.72p
cd2n dac2n 0 0.72p

.options klu
.save v(q) v(qb)
.control
let thresholds = vector(2)
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let k = 0
while k < 2
  let low = -0.015
  let high = 0.015
  let trial = 0
  let start_level = signs[k]*0.02
  alter vfirst dc = $&start_level
  while trial < 9
    let middle = (low + high)/2
    alter vlevel dc = $&middle
    tran 10n 1.394u
    meas tran qlate find v(q) at=1.39u
    meas tran qblate find v(qb) at=1.39u
    let decided = qlate - qblate
    if decided > 0
      set above = 1
    else
      set above = 0
    end
    setplot const
    if $above > 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let trial = trial + 1
  end
  let thresholds[k] = (low + high)/2
  let k = k + 1
end
let after_plus = thresholds[0]
let after_minus = thresholds[1]
echo "cmp_threshold_after_plus_v = $&after_plus"
echo "cmp_threshold_after_minus_v = $&after_minus"
quit
.endc
