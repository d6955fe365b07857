OTA input-pair dummies forward-biased into their well
=====================================================

With the drawn OTA's layout key in place, ``ota_ac`` at tt printed a
transconductance of 1e-8 mS for the cell in preset, the tail headroom fell from
0.816 V to 0.733 V, and ngspice reported failed gmin steps. An earlier mismatch
run with the same extraction had given resonator 1 a pole radius of 0.07. DRC and
LVS both passed.

Cause
-----

The two dummies at the ends of the ABBA input pair had gate, drain and source on
vdd, while they sit in the pair's own n-well, which is tied to tail. Their p+
diffusion at vdd faced a well at about 1.0 V, a diode forward-biased by 0.8 V
that fed the tail from the supply. LVS drops a dummy whose terminals are all one
net, so it did not see the bulk, and the extracted netlist showed it only as a
device ``vdd vdd vdd xa_tail``.

Fix
---

The dummies now sit wholly on tail (gate, drain, source and well), so they are
off and reverse-biased, and LVS still drops them. With the fix, ``ota_ac`` at tt
on the extraction gave 69.7 dB of gain, 88.5 degrees of margin and 0.636 mS,
against 69.3 dB, 90.6 degrees and 0.634 mS on the schematic
(``signoff sim signoff/umarel.toml ota_ac --corner tt``).
