# Fractional datapath in ngspice

The loop deck runs grainclk_frac inside ngspice through the d_cosim code model, with Icarus as the digital simulator (simulation = "ivlng"). benches/cosim_trial.sp is the pattern. It feeds pulse sources through adc_bridge, holds the word on constant digital nodes, and brings ratio, coarse and fine back through dac_bridge with 80 ps edges. fine is a 6-bit binary count, so the deck weights its bits by 32 down to 1.

## Build and run

From the repository root:

```
mkdir -p build/rtl
iverilog -g2012 -s grainclk_frac -o build/rtl/grainclk_frac.vvp rtl/grainclk_frac.sv
ngspice -b benches/cosim_trial.sp
```

The model line names the .vvp relative to the directory that ngspice runs in, so the deck must be run from the repository root:

```
.model frac_logic d_cosim simulation = "ivlng" sim_args = ["build/rtl/grainclk_frac.vvp"] delay = 0.4n
```

ivlng.so, ivlng.vpi and libvvp.so are found in /usr/local/lib/ngspice. The libvvp there is 13.0 and matches the installed iverilog.

## Port vectors

d_cosim takes one input vector and one output vector. The shim fills them from the top module's ports in declaration order, inputs and outputs separately, with every vector MSB first.

| Input bits | Port | | Output bits | Port |
|---|---|---|---|---|
| 0 | fb_clk | | 0 to 4 | ratio[4:0] |
| 1 | ref_clk | | 5 to 9 | coarse[4:0] |
| 2 | rst_n | | 10 to 15 | fine[5:0] |
| 3 | frac_en | | 16 | sign_captured |
| 4 to 8 | n_int[4:0] | | 17 to 32 | residue_captured[15:0] |
| 9 to 24 | f_frac[15:0] | | | |
| 25 to 41 | gain[16:0] | | | |
| 42 to 53 | k_ratio[11:0] | | | |
| 54 | sign_in | | | |

The instance must list exactly 55 inputs and 33 outputs. A wrong count gives only a warning ("mismatched XSPICE/co-simulator input counts"), after which every later bit lands on the wrong port, so the loop script should fail on that line in the log.

## Static inputs

For a loop run we give frac_en, n_int, f_frac, gain and k_ratio as ports tied to two constant digital nodes, one from a d_pullup and one from a d_pulldown. The loop script writes the bit pattern into the instance line. One .vvp then serves every word and corner, the preset gain changes with the corner without a rebuild, and the module under test is the product RTL itself.

The alternative was also tried. A wrapper module with the word as parameters, built with `iverilog -s wrapper -P wrapper.N=19 ...`, gave the same figures. It needs a rebuild for every word and corner and a module that is not part of the product, so we do not use it.

## Timescale

The shim advances Icarus in ticks of the simulation precision. The RTL therefore carries `` `timescale 1ns / 1ps ``, which gives 1 ps ticks. Without a timescale the tick is 1 s, and Icarus never moves. A trial built that way left every output at 0, with no error or warning.

## Trial result

The trial runs N = 19, F = 0xF000 with gain 0x05399 (334.39 fine steps per output period, 6667 per reference period, a 3 ps step at tt) and K = 33.25 (0x850). The clocks are 50 MHz with fb_clk 1.5 ns after ref_clk, and reset is released at 105 ns. The run covers 1.52 µs with a 50 ps maximum step. One sample per fb period is taken for 64 periods from the seventh fb edge after reset.

| Figure | Value | Expected |
|---|---|---|
| output_delay_ns | 0.476 | 0.4 (d_cosim delay) + 0.04 (half the bridge edge) + up to one time step |
| ratio_changes | 8 | 2 per 16 periods |
| ratio_mean | 19.9375 | N + α = 19.9375 |
| code_mean (fine steps) | 156.75 | 156.75, the mean of the 16 rounded codes (the mean of r · gain is 156.7456) |

These are from ngspice 45 with Icarus 13, run from the repository root after make rtl. Two runs took 1.1 and 1.4 s of user CPU for 32,892 time points, about 33 to 42 µs a point with 16 output bridges and no transistors, and 2.2 and 3.5 s of wall time.

## Traps

- A missing or unreadable .vvp does not stop ngspice. It prints "Unable to open input file", warns that the co-simulator has 0 inputs and 0 outputs, runs the transient with every output at 0, and exits with status 0. The loop script must fail on either message.
- d_cosim delays every output by its `delay` parameter, 1 ns unless set. We set it to 0.4 ns to stand for the flops' clock-to-output time. The code must settle within about 1 ns of fb_clk, so the default would use the whole margin.
- adc_bridge adds its own rise_delay and fall_delay of 1 ns each by default. With both at the default, the ratio moved 1.47 ns after fb_clk. They are set to 1 ps, the least allowed.
- adc_bridge reads its input only at time points, so an edge can be seen up to one time step late. The trial's 50 ps maximum step shows in output_delay_ns.
- Any XSPICE A device makes ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). That can raise the transistor loop's time-point count. `set xtrtol = 7` before `tran` keeps the default ("Override trtol to 7"). The loop's 200 ns cost trial should be run both ways before one is chosen.
- The shim drives every input to 0 when the simulation starts, so no X from the SPICE side ever reaches the RTL. Unknown outputs and reset are therefore tested only in the Icarus bench.
- The shim takes the first root module it finds. We build with `-s grainclk_frac` so that nothing else can become the root.
- A port must not be wider than 32 bits, because the shim passes each port as one 32-bit word.
- A `meas ... at=` beyond the end of the transient fails and leaves the vector with its previous value, which biases an average without any sign beyond one error line. The trial samples with `linearize` on the 20 ns output step instead, which cannot fall outside the run.
- `linearize` makes the new plot current. Anything measured on the transient plot must be measured or printed before it.
- In batch mode ngspice prints the initial transient solution for every node, bridge branches included. `option noinit` suppresses it.
