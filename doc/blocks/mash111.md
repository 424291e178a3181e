# mash111

## Design

mash111 is the 16-bit MASH 1-1-1 modulator of the fractional divider. Three first-order accumulators are chained so that each adds the residue of the one before it in the same cycle. The carries are combined as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, which gives an offset of -3 to +4 with third-order shaped quantisation noise. The output word p = NINT + offset - 16 is registered on the rising edge of the divider output and drives the mmd p inputs directly, so the divider sees moduli 20 to 28 for NINT of 23 or 24.

The reset is active high and asynchronous, because the divider clock does not run until the oscillator has started. In reset the accumulators and the carry delays are cleared and p is 8 (modulus 24). Reset release must be synchronised to the divider clock by the logic that owns the reset. There is no dither, so a fraction with few set bits gives short cycles and spurs. The model is bqs/mash.py, which computes the same sequence bit for bit.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | divider output, rising edge |
| reset | in | 1 | active high, asynchronous assert |
| nint | in | 5 | integer part, 23 or 24 in use |
| frac | in | 16 | fraction, FRAC times 65536 |
| p | out | 4 | NINT + offset - 16, registered |

## Co-simulation

rtl/mash111_cosim.sv wraps mash111 in one input and one output vector, because vlnggen orders the ports of the co-simulated module as it likes. The d_cosim shim maps the first node of each bracket list to the most significant bit.

| Vector | Bits | Signal |
|---|---|---|
| in[22] | 1 | reset |
| in[21] | 1 | clk |
| in[20:16] | 5 | nint |
| in[15:0] | 16 | frac |
| out[3:0] | 4 | p |

`make cosim` builds build/cosim/mash111.so with `ngspice vlnggen` (Verilator, no -march option). The instance pattern for a deck is:

```
.model mash111_cosim d_cosim simulation="/abs/path/build/cosim/mash111.so" delay=100p
amash [rst_d clk_d nd4 nd3 nd2 nd1 nd0 fd15 fd14 fd13 fd12 fd11 fd10 fd9 fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0]
+ [pd3 pd2 pd1 pd0] mash111_cosim
ap [pd3 pd2 pd1 pd0] [pa3 pa2 pa1 pa0] p_out
.model p_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
```

In the loop, clk_d comes from the mmd out pin through an adc_bridge, and pa0 to pa3 reach the mmd p inputs through sg13g2_buf_1 cells, as in benches/mash111_cosim.sp. Note the following when reusing it:

- The path in simulation= must be absolute or contain a slash. A bare name is searched on the library path, not in the run folder.
- Every delay is set explicitly (d_cosim, adc_bridge, dac_bridge), since each defaults to 1 ns. The d_cosim delay of 100 ps stands for the clock-to-output delay of the register.
- d_cosim must stay irreversible (its default). With irreversible=0 the model is never stepped and p stays at zero.
- Use one instance per shared object. The shim keeps its output state in static storage, so a second instance needs a copy of the .so under another name.
- Verilator is two-state and the shim drops unknown inputs, so nint, frac and reset must be at valid levels from time zero.
- XSPICE events force steps down to about 1e-23 s. With the buffers supplied straight from an ideal source this ended in "timestep too small" on the source branch, at bridge delays of 10 to 100 ps and maximum steps of 2 and 10 ps. With a 1 ohm rail resistance and 10 pF of decoupling the demo deck ran clean at maximum steps of 10 ps (256 cycles) and 2 ps (64 cycles), with the same sequence as the model.

benches/mash111_cosim.sp is run by `make cosim-demo` through bqs.mash, which writes cosim.spice into the run folder with .param nint_word, frac_code and cycles, the standard-cell netlist and the d_cosim model line. The deck converts nint_word and frac_code to bit levels itself, so a generated deck only has to set those parameters. The demo samples p 6 ns after each clock edge, writes p_per_cycle.txt and compares the sequence with bqs/mash.py.

## Results

Schematic figures at tt. Only the buffers are transistors, and the modulator is the RTL run by Verilator.

| Figure | Value | Source |
|---|---|---|
| mean of p + 16, 256 cycles, FRAC 24314 | 24.36719 (target 24.37100, bound 2/256) | benches/mash111_cosim.sp, build/rtl/cosim_demo-tt |
| p in reset | 8 | benches/mash111_cosim.sp |
| p range, 256 cycles | 5 to 11 | benches/mash111_cosim.sp |
| cycles differing from bqs/mash.py | 0 of 256 | benches/mash111_cosim.sp |
| mean of p + 16, 65536 cycles, FRAC 24314 | 24.371002, error below 1e-6 | rtl/tb_mash111.sv in Icarus |
| cycles differing from bqs/mash.py | 0 of 65536, for NINT/FRAC 24/24314, 23/65535, 24/1 | tests/test_mash111.py |

Over 2^16 cycles the first accumulator returns to its start, so the mean error is set by the residues of the second and third carries alone (below 2/65536). Over K cycles from reset the error is below 2/K.

## Tests

`make test-mash111` runs tests/test_mash111.py. It compiles rtl/tb_mash111.sv with Icarus Verilog and fails if iverilog or vvp is missing. The bench checks that p is 8 before the first clock edge in reset, that p is never unknown and stays within NINT - 19 to NINT - 12, and that the mean over 2^16 cycles is within 1e-4 of NINT + FRAC/65536. The pytest compares each sequence with the model, and also compiles two faulty copies of the RTL (a flipped sign in the cancellation network, a synchronous reset), each of which the bench must fail. Each fault is a deliberate-test-bug patch in tests/cases applied to a copy, and a patch that no longer applies fails the test.
