# UMAREL

UMAREL is a 4th-order bandpass sigma-delta modulator IP on SKY130 for the 455 kHz IF
of a digital AM receiver. It samples at fs = 1.82 MHz, puts its noise notch at fs/4,
and is meant to give 66 dB SNR in 10 kHz around 455 kHz, waking from power-down in
15 us for duty-cycled listening. Each of its two resonators is a double-delay
switched-capacitor resonator, z^-2/(1 + z^-2), around one OTA, so the notch is set by
clock timing and a capacitor ratio error only changes its depth.

```
            +-----------+      +-----------+      +------------+
 inp/inn -->| resonator1|----->| resonator2|----->| comparator |---> dout
     |      |  (OTA 1)  |  +-->|  (OTA 2)  |      |  StrongARM |
     |      +-----------+  |   +-----------+      +------------+
     |           ^         |         ^                  |
     +-----------|---------+         |                  v
                 |     +-------------+---------+   +---------+
                 +-----|          dac          |<--| DOUT,   |
                       |  DOUT(n-1) / DOUT(n-2) |   | held    |
                       +-----------------------+   +---------+
   clockgen: p1, p2, early phases, bank and summing selects, strobe
   phases: bank-gated and CMFB phases for both resonators        bias: beta multiplier
   wake (SystemVerilog): pd_in -> pd, rst, valid
```

## Results

Resonator 1's OTA and its switch and capacitor array are drawn as two leaves
(picture below), and every bench that holds them simulates their extraction. The
bootstrapped switches, resonator 2, the comparator, the bias, the clock generator
and the DAC are simulated from their schematics, so a whole-IP figure is tagged
schematic, with resonator 1's two leaves extracted; "extracted" in the table below
means those two leaves only. The SNR and notch
rows are judged on the real-number model, whose parameters come from block
simulations at the same corner and mismatch sample (tagged model). Each figure names
the run that made it; "sign-off run" is `bash .ci/run` in a clean clone of commit
01c7c40 (`signoff run signoff/umarel.toml -j 8`): its spec group ended OPEN with
every miss listed in `signoff/pending`, and its faults failed only on the snr fault
entry's time-out, which is left out since. In that run only resonator 1's OTA and
switch array were drawn, so signoff tags every transistor figure of the IP
schematic; "extracted" below means that those two leaves were simulated as
extracted in it.

| Figure | Limit | Value | Kind, run |
|---|---|---|---|
| SNR in 10 kHz, -6 dBFS, ten mismatch samples a corner | at least 66 dB | 67.45 dB worst (ff_hot), 68.4 to 69.6 tt, 70.0 to 71.1 ss_cold | model, sign-off run (model) |
| SNR stretch | at least 72 dB | not met, 67.45 dB worst | model, same run |
| Notch centre from a noiseless -60 dBFS bitstream, every corner and sample | 454 to 456 kHz | 454.75 to 455.08 kHz | model, same run |
| Notch depth, same records | at least 20 dB | 74.35 dB worst | model, same run |
| Sampled switch noise over kT/C in the model's noise runs | 0.95 to 1.05 | 0.79 to 0.84, not met (this ngspice drops part of the kit's channel noise; listed in `signoff/pending`) | transistors, same run |
| Model minus transistors, fitted tone over the same 256 cycles, tt | within 0.5 dB | -0.0023 dB | model and extracted, same run (agree) |
| Model's resonators driven by the transistor run, rms state difference, tt | at most 0.003 and 0.00066 of vref | 0.00136, 0.00059 | model and extracted, same run (agree) |
| Sequencer bench, reset test | 0 failures, 0 unknowns | 0, 0 | model (logic simulation), same run (wake_tb, wake_reset) |
| Sequencer through the stock OpenROAD flow, slow and fast with 5 % derate | 0 violations, slack at least 0 | 0, setup 437 ns, hold 0.11 ns | routed, same run (wake_flow) |
| Fitted tone minus input, 256 cycles, -6 dBFS | within 1 dB | 0.0044 dB worst (tt) | extracted, same run (mod) |
| Peak resonator state over its scaled swing | at most 1 | 0.82 worst (ff_hot), 0.78 tt | extracted, same run |
| DAC, bank and decision errors in the 256 cycles | 0 | 0 | extracted, same run |
| Supply current while converting, tt | at most 0.5 mA | 0.370 mA | extracted, same run |
| OTA DC gain on resonator 1's drawn array, ss_cold | at least 60 dB | 69.95 dB | extracted, same run (ota_ac) |
| OTA phase margin, worse of phi1 and phi2 | at least 60 deg | 87.9 deg (ff_hot, worst) | extracted, same run |
| CMFB loop phase margin | at least 45 deg | 85.6 deg (ff_hot, worst) | schematic halves of the OTA on the drawn array, same run |
| OTA settling to 0.05 %, resonator 1 stepped through its own tap, ss_cold | at most 240 ns | 258.8 ns, not met (listed in `signoff/pending`) | extracted, same run (ota_step) |
| Power-down current, ff_hot, clock stopped | at most 5 uA | 2.15 uA | extracted, same run (pd) |
| Resonator 1 notch shift, three mismatch samples, tt | within 0.4 kHz | -163 to -146 Hz | extracted, same run (res) |
| Resonator 2 notch shift behind resonator 1, comparator clocked, three mismatch samples, tt | within 0.4 kHz | -52 to -35 Hz | extracted, same run (res2) |
| Resonator 2 notch shift, nominal | within 0.4 kHz | -48 Hz tt, +90 ss_cold, -79 ff_hot | extracted, `signoff sim signoff/umarel.toml res2 --corner X --samples 0` |
| Strobe fall after the outgoing summing select | at least 0.05 ns | 0.32 ns (ff_hot, worst) | schematic, same run (clockgen_tb) |
| Wake-up, PD low to VALID | at most 15 us | 7.56 us (every corner) | extracted, same run (wake) |
| Output common mode in the cycle after VALID | within 20 mV | 2.37 mV (ff_hot, worst) | extracted, same run |
| Bias start-up, worse of a 100 us ramp and a 1 us step | at most 15 us | 1.14 us (ss_cold, worst) | extracted, same run (startup) |
| Input branch HD3 at -6 dBFS, bootstrapped switch | at most -80 dBc | -135.1 dBc (ss_cold, worst) | schematic, same run (hd3) |
| Bootstrapped switch device voltage, corner supply + 50 mV less the largest | at least 0 mV | -482 mV (ss_cold, worst), not met | extracted, same run (stress) |
| Bootstrapped switch junction forward bias, 0.3 V less the largest | at least 0 mV | -486 mV (ff_hot, worst), not met | extracted, same run (stress) |
| Comparator decision at 1 mV | at most 20 ns | 2.64 ns (ss_cold, worst) | schematic, same run |
| Drawn OTA: DRC, LVS, area, loop gain and margin alone on the drawn array | clean, matched | clean, matched, 14,870 um2, 69.9 dB, 90.8 deg (ss_cold) | extracted, `make core` |
| Drawn switch and capacitor array: DRC, LVS, area | clean, matched | clean, matched, 126,286 um2 | extracted, `make core` |
| Ideal loop SNR at -6 dBFS with the rounded units | at least 66 dB | 75.6 dB | model (difference equations), `python3 -m umarel.coefficients --check` |
| CPU time of mod at tt | at most 10 minutes | 802 s, not met | `/usr/bin/time signoff sim signoff/umarel.toml mod --corner tt` |
| CI, signing off with as many jobs as cores | aim of 30 minutes | about 88 minutes, not met; that run ended SIGNOFF FAIL because one fault entry timed out, and the entry is left out since (listed in `signoff/pending`) | `bash .ci/run` in a clean clone of commit 01c7c40 |

Crossings of the specification's ranges, mismatch runs and bench run times are in
`doc/corners.rst` and `doc/benchmarks.rst`, and each design failure met so far has a
note in `doc/failures/`. The full table of the last sign-off run is written by
`signoff run` to `build/signoff/umarel/spec/table.md`.

![Resonator 1's drawn OTA (left) and switch and capacitor array (right)](doc/core.png)

The datasheet (`doc/datasheet.rst`) has the model's spectrum, its SNR against input
level and the transistor wake-up; `doc/model.rst` explains the model and records
its runs outside CI.

## Set-up and use

The project needs the machine's EDA tools on PATH: ngspice, Icarus Verilog, Magic,
Netgen, KLayout with its Python module (`$PYTHON_EXE`), Yosys, OpenROAD and OpenSTA
with OpenROAD-flow-scripts in `$FLOW_HOME`, and the sign-off command
`signoff`, which is the project's sign-off. Only its last line `SIGNOFF PASS`
means signed off; `SIGNOFF OPEN` means every miss is listed in
`signoff/pending`. Python packages (numpy, scipy, matplotlib, pytest) are installed by
the Makefile into `build/venv`.

On a fresh machine these two commands do all the set-up:

```
make typ     # builds the sequencer, the Python environment and the drawn leaves' extraction, then runs the whole modulator at typical
make test    # builds the Python environment and runs the tests
```

`make model` runs the real-number model at typical: the block simulations that set its
parameters, then its 65536-point SNR and notch, with every parameter printed.
`make wake` runs the sequencer's self-checking bench, its reset test and the stock
OpenROAD flow. `make sweep`, `make spread` and `make plots` run the model's SNR
against input level, its 100-seed spread at typical and the datasheet's curves, and
`make long PHASE=P` runs the whole IP for 2048 cycles at typical, with the tone
starting at phase P degrees, beside the model on the same record (about two and a half hours of
CPU), and `make long-summary` combines the records made; their results are recorded
in `doc/model.rst`.

`make signoff` runs the whole sign-off; `.ci/run` is what CI runs. `make core` draws
resonator 1's leaves and checks them (`signoff/resonator1.toml`), `make extract`
writes the netlists that the benches simulate, and `make render` redraws
`doc/core.png`. `make corners` and `make mc SEED=7` run the crossings and the
mismatch record of `doc/corners.rst`.
