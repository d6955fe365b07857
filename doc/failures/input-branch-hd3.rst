Input branch distortion at ss_cold
==================================

The input sampling branch must keep its third harmonic below -80 dBc at -6 dBFS,
because fs = 4 f0 folds the third harmonic of a tone near f0 back into the band.
The first ``hd3`` bench sampled a 462 kHz tone through 1 kohm with one resonator 1
input branch a side and the real clock generator, and took a 256-point FFT of the
charge held at the release of the top plate. At ss_cold it gave -47.3 dBc with the
branch's lvt transmission gate of 8/8 um, and -58.4 dBc with a 32/32 um gate.

Cause
-----

The branch tracks the input with a time constant of (1 kohm + R_on) C, about 3 ns
at ss_cold. R_on of the transmission gate changes with the input level, so the
tracking error tau(V) dV/dt carries a third harmonic. At VCM = 0.81 V body effect
leaves both lvt devices about 0.1 V of overdrive, so R_on swings by kilo-ohms over
the signal. Four times the width gave 11 dB, as expected from R_on alone.

The bench could not have shown -80 dBc either. It ran at reltol 1e-3 with 5 ns
steps and looked at v(bot), which is not what the resonator integrates.

Fix
---

Resonator 2's input sampling switches (XIA and XIB) are now the ``bootstrap``
cell. In hold (s low) its 200 fF MIM capacitor is charged to vdd and the switch
gate is pulled to vss through a cascode. In track the capacitor is placed between
the input and the gate of a standard nfet (5/0.15 um), so the gate-source voltage
stays near vdd whatever the input. The cell has 10 MOSFETs.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - supplies
   * - pd
     - high pulls the switch gate to vss
   * - sig
     - input
   * - bot
     - bottom plate of the sampling capacitor
   * - s, sb
     - sampling phase and its complement

In power-down the clock generator holds phi1 off, so s is low and sb high. The
capacitor then sits at vdd across its plates, the bottom plate at vss and the gate
at vss, with every path off. Because the capacitor is already charged, the first
sample after pd falls is the same as later ones. A diagnostic deck of the cell
alone at tt (outside the product, reltol 1e-5) gave 0.43 nA from vdd in pd and a
switch gate of 2.7095 V at a 1.05 V input in each of the first four tracks after
pd fell. The cell relies on s staying low in pd. With s high and pd high the
boosted node would fight the pd pull-down.

Over the input range (0.75 to 1.05 V at tt) R_on goes from 182 to 188 ohm, nearly
linear, so the differential branch cancels most of what is left. Resonator 1's
input switch is still the transmission gate, so D15 stays open there.

Testbench
---------

``benches/hd3.sp`` now uses the bootstrap cell a side, with the rest of the
branch as in resonator 2 around resonator 1's 1.08 pF input capacitor. Each
summing node is a 0 V source to VCMI. The deck integrates the difference of the
two source currents, and the post script takes the charge delivered between two
releases of the top plate (falls of p1e) as one sample. The run uses reltol 1e-5,
vntol 1e-7, abstol 1e-14, chgtol 1e-16 and a 0.5 ns step ceiling. At these
tolerances a cycle costs about 5 s of CPU, so the record is 64 samples of a tone
at bin 17 (483 kHz), whose third harmonic folds to bin 13.

The bench floor was shown once with a copy of the tt run deck in which each
sampling switch is an ideal switch on p1 in series with 187 ohm, the mean R_on
of the bootstrapped switch at tt. The copy is not kept. It is made by replacing
the two ``bootstrap`` instances of ``build/<dir>/spec/hd3/tt/run.sp`` and run
with ``ngspice -b run.sp`` and ``python3 -m umarel.transient hd3 --folder . --vdd 1.8``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - hd3_dbc
   * - floor copy, 187 ohm, tt
     - -160.6
   * - old 8/8 um lvt gate, ss_cold (copy of the run deck)
     - -74.5
   * - bootstrap, tt
     - -139.2
   * - bootstrap, ss_cold
     - -136.4
   * - bootstrap, ff_hot
     - -139.0

Each figure is from ``signoff sim signoff/umarel.toml hd3 --corner CORNER``. The
runs took 366 s (tt), 372 s (ss_cold) and 355 s (ff_hot) of CPU.

With resonator 2 on the new cell, ``signoff sim signoff/umarel.toml pd --corner
ff_hot`` gives idd_ua = 2.14, inside its 5 uA row.
