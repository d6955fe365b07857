Bank select moved before p1 fell, in the simulator
==================================================

The clock generator testbench first ran with trtol=1 and a 1 ns step ceiling.
The crossing of ff devices with res and cap high (1.98 V, 85 C, run outside
signoff by editing the includes of the ss_cold and ff_hot run decks) gave
bank_margin_ns = -0.44, with pa falling 0.44 ns before p1 in the change from
bank A to bank B.

The waveforms showed the storage node of the bank latch (dlrbn_1) going low in a
single 1 ns step while its enable was still closed and its keeper on. The same
deck with a 0.02 ns step held the latch, and the bank select fell 0.71 ns after
p1, so the circuit was right and the step was not. Every testbench of the
comparator, the clock generator and the DAC now caps the step at 0.2 ns, and
that crossing gives bank_margin_ns = 0.71.
