Extracted leaves doubled the whole-IP run time
==============================================

With both drawn leaves of resonator 1 simulated as extracted (an earlier cut of the
array, before its shields), ``mod`` at tt
(``/usr/bin/time signoff sim signoff/umarel.toml mod --corner tt``) took 1236 s of
CPU, against 629 s on the schematic, which put the whole sign-off with two jobs
past its 60-minute budget.

Cause
-----

Magic extracts every finger as its own transistor. The OTA's 55 devices became
182 and the array's 62 became 176, and the cost of a transient is per device
evaluation. The parasitic capacitors are not the cost. Copies of one ``res`` run
with ``rusage all`` (ngspice's own analysis time, one run at a time) gave:

.. list-table::
   :header-rows: 1

   * - Netlist of the two leaves
     - Analysis time
     - Accepted time points
   * - schematic
     - 70.4 s
     - 21,047
   * - Magic's extraction
     - 119.2 s
     - 20,775
   * - the same, every parasitic capacitor moved to ground
     - 123.3 s
     - 22,253
   * - the same, fingers merged
     - 78.4 s
     - 21,111

Fix
---

``make extract`` runs ``signoff extract`` and then ``python3 -m umarel.extraction``,
which merges fingers with the same nets, model, length and finger width into one
device with nf fingers and their summed widths, areas and perimeters, and drops
dummies whose terminals are all one net. Every capacitor stays. signoff/umarel.toml's
``extracted`` key points at the merged netlists, which signoff matches against
the schematic and checks against Magic's capacitance. The merged netlist gave the
same notch shift as Magic's to 0.02 Hz (-166.36 Hz against -166.38 Hz).
