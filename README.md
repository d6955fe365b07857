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
the run that made it; "sign-off run" is `signoff run signoff/umarel.toml -j 2` on
the design of commit c76525d, which ended in `SIGNOFF PASS`. The whole list of open
items is `signoff/pending`.

| Figure | Limit | Value | Kind, run |
|---|---|---|---|
| SNR in 10 kHz, -6 dBFS, ten mismatch samples a corner | at least 66 dB | 68.7 dB worst (ff_hot), 69.5 to 70.4 tt, 70.9 to 71.8 ss_cold | model, sign-off run (model) |
| SNR stretch | at least 72 dB | not met, 71.8 dB best | model, same run |
| Notch centre from a -60 dBFS bitstream, every corner and sample | 454 to 456 kHz | 454.3 to 455.2 kHz | model, same run |
| Model minus transistors, fitted tone over the same 256 cycles, tt | within 0.5 dB | 0.036 dB | model and extracted, same run (agree) |
| SNR and notch over 100 mismatch samples, tt | outside CI | 68.9 to 70.8 dB, 454.5 to 455.2 kHz | model, `make spread` (`doc/model.rst`) |
| Sequencer bench, reset test | 0 failures, 0 unknowns | 0, 0 | model (logic simulation), sign-off run (wake_tb, wake_reset) |
| Sequencer through the stock OpenROAD flow, slow and fast with 5 % derate | 0 violations, slack at least 0 | 0, setup 437 ns, hold 0.11 ns | routed, same run (wake_flow) |
| Fitted tone minus input, 256 cycles, -6 dBFS | within 1 dB | -0.033 dB tt, -0.028 ss_cold, -0.041 ff_hot | extracted, sign-off run (mod) |
| Peak resonator state over its scaled swing | at most 1 | 0.83 tt, 0.81 ss_cold, 0.77 ff_hot | extracted, same run |
| DAC, bank and decision errors in the 256 cycles | 0 | 0 at every corner | extracted, same run |
| Supply current while converting, tt | at most 0.5 mA | 0.370 mA | extracted, same run |
| OTA DC gain, ss_cold | at least 60 dB | 70.0 dB | extracted, same run (ota_ac) |
| OTA phase margin, worse of phi1 and phi2 | at least 60 deg | 87.6 deg (ff_hot, worst) | extracted, same run |
| CMFB loop phase margin | at least 45 deg | 84.8 deg (ff_hot, worst) | schematic halves of the OTA, same run |
| OTA settling to 0.05 %, ss_cold | at most 240 ns | 189 ns | extracted, same run (ota_step) |
| Power-down current, ff_hot, clock stopped | at most 5 uA | 2.15 uA | extracted, same run (pd) |
| Resonator 1 notch shift, three mismatch samples, tt | within 0.4 kHz | -173 to -164 Hz | extracted, same run (res) |
| Resonator 1 notch shift, nominal | within 0.4 kHz | -166 Hz tt, -83 ss_cold, -148 ff_hot | extracted, `signoff sim signoff/umarel.toml res --corner X --samples 0` |
| Wake-up, PD low to VALID | at most 15 us | 7.56 us (every corner) | extracted, sign-off run (wake) |
| Output common mode at VALID | within 20 mV | 1.85 mV (ff_hot, worst) | extracted, same run |
| Bias start-up, worse of a 100 us ramp and a 1 us step | at most 15 us | 1.01 us tt, 1.14 ss_cold, 1.00 ff_hot | extracted, same run (startup) |
| Input branch HD3 at -6 dBFS, bootstrapped switch | at most -80 dBc | -137.8 dBc tt, -135.3 ss_cold, -138.9 ff_hot | schematic, same run (hd3) |
| Comparator decision at 1 mV | at most 20 ns | 2.64 ns (ss_cold, worst) | schematic, same run |
| Drawn OTA: DRC, LVS, area, loop gain and margin alone | clean, matched | clean, matched, 14,870 um2, 67.8 dB, 87.6 deg (ff_hot) | extracted, `make core` |
| Drawn switch and capacitor array: DRC, LVS, area | clean, matched | clean, matched, 124,685 um2 | extracted, `make core` |
| Ideal loop SNR at -6 dBFS with the rounded units | at least 66 dB | 75.6 dB | model (difference equations), `python3 -m umarel.coefficients --check` |
| CPU time of mod at tt | at most 10 minutes | 802 s, not met | `/usr/bin/time signoff sim signoff/umarel.toml mod --corner tt` |
| Sign-off of the IP with `signoff run -j 2` | under 60 minutes | 68 minutes in CI (not met, listed in `signoff/pending`); 58.4 minutes in the sign-off run | `bash .ci/run` in a clean clone of commit 0ddcaf1 (69.1 minutes in all, 131 minutes of CPU); sign-off run |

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
against input level, its 100-seed spread at typical and the datasheet's curves;
their results are recorded in `doc/model.rst`.

`make signoff` runs the whole sign-off; `.ci/run` is what CI runs. `make core` draws
resonator 1's leaves and checks them (`signoff/resonator1.toml`), `make extract`
writes the netlists that the benches simulate, and `make render` redraws
`doc/core.png`. `make corners` and `make mc SEED=7` run the crossings and the
mismatch record of `doc/corners.rst`.
