Switch stress figures that followed the time step
=================================================

The first ``stress`` bench ran the analog core at ngspice's default trtol of 7.
At ff_hot it printed a 2.64 V drain-source voltage on XMD of resonator 1's
negative input switch, because node x of that switch rose to 2.60 V in one
0.36 ns step when the switch turned on and then stayed near it for the whole
phi1. Node x sits behind XMK, whose gate is at vdd, so it cannot rise above
about vdd less a threshold. At tt the same setting gave a largest drain-source
voltage of 2.13 V, against 2.31 V with the step resolved.

The real peaks are short. When s rises, XM8 joins node n to the bottom plate cb
while the gate draws charge from the boot capacitor, so n and cb fall about
0.4 V below vss for some 50 ps before XMI pulls cb up to the input. At trtol 1
ngspice stepped over most of these dips and found each one between -0.27 and
-0.42 V at ff_hot, and trtol 1 with a 0.05 ns step ceiling missed them as well.

Fix
---

A copy of the bench with a breakpoint every 5 ps around each phase edge was
taken as the reference. Its trapezoidal and Gear runs agreed to 0.5 mV on every
figure. The bench now runs with ``.options klu trtol=0.1``, which puts each dip
within 10 mV of the reference.

.. list-table::
   :header-rows: 1

   * - Run at ff_hot
     - vds_max_v
     - vgs_max_v
     - CPU
   * - trtol 7
     - 2.642 (false)
     - 2.2646
     - 33 s
   * - trtol 1
     - 2.3975
     - 2.1915
     - 52 s
   * - 5 ps breakpoints, trtol 1
     - 2.4107
     - 2.1915
     - 1170 s
   * - trtol 0.1 (the bench)
     - 2.4082
     - 2.1915
     - 85 to 131 s

The bench's figures come from ``signoff sim signoff/umarel.toml stress --corner
ff_hot --samples 0``. The other rows are from copies of the deck with the options
above. They are not kept.
