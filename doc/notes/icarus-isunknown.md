# Unknown check in the engine testbench

The first run of the engine testbench counted 2103 unknown outputs after reset, while every printed value of code, busy and railed was 0 or 1.

The cause is Icarus Verilog 13.0. Its `$isunknown` returns 1 for a concatenation of known signals: `$isunknown({5'b11111, 1'b1, 1'b0})` gives 1 in a three-line module run with `iverilog -g2012`.

The testbench now takes the reduction XOR of the outputs, which is unknown exactly when one of the bits is x or z. With it, `benches/engine.sh` prints `reset_unknowns = 0`, and a copy of the engine whose `railed` is left out of the reset prints 96.
