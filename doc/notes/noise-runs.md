# Noise runs and the jitter estimate

The model's jitter and noise crossing come from device noise of the schematic at each corner, not from typed-in levels. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure below is an estimate from held bias points and measured sensitivities.

## Method

The model bench runs four decks at its corner, on two threads, after it has measured the band table, the pump unit and the loop filter. The ring runs at the band and vctrl that the model picks for the jitter word (N = 19, F = 0xFFFF).

| Deck | What it gives |
|---|---|
| benches/ring_noise.sp | The ring with its biasgen and the clkbuf load runs 40 ns with its bias filter node started at its operating point (gf moves 3 µV). The period read at 12 ns and at 30 ns must agree within 0.5%, since the open band plates still drift slowly (they moved it 0.11% at ss). At 16 instants over one period all three ring nodes are held at their voltages through noiseless switch resistors, and .noise (default solver) gives the noise current into each node, device by device, from 1 kHz to 10 GHz. One AC point gives each node's capacitance. |
| benches/ring_isf.sp | 48 charge kicks of 0.5% of each node's swing charge, 16 a node at distinct phases, four periods apart, in one transient of the free-running ring. The run is made with both signs, and half the difference of the rising edges gives each kick's phase shift. |
| benches/ref_noise.sp | .noise of the pump at code 19 with both sources on and vctrl held, the pump's on-time from a detector transient with coincident edges, the filter resistor's noise current, and the edges of the detector's up and down paths and of the divider's output stage. The detector's flip-flops start idle, because at ff the operating point left them half set and no edge could be read. |
| benches/dtc_noise.sp | The DTC edge at tap 7 and fine code 32, node by node from the input to the output. At ff every held point of the DTC needs true gmin stepping to reach its operating point. |

grainclk/noise.py combines them as follows.

- White noise, taken from the density at the carrier decade (1 GHz), gives L(df) = sum over nodes of mean(h^2 S) / (2 (2 pi df)^2). Here h = Gamma / q_max is the measured phase shift per coulomb, so this is Hajimiri's Gamma_rms^2 i^2/df / (2 q_max^2 (2 pi df)^2) with the cyclostationary weighting inside the mean.
- Slow noise is each device's density at the offset less its density at 1 GHz. A slow source moves every instant together, so its sensitivity is mean(|h| sqrt(S)) over the cycle (Gamma_dc of an effective ISF). Each device's shares add in phase over instants and nodes, and devices add in power. The in-phase sum is the high side of the estimate, and it is the right sum for the bias devices that lead it, because they speed every edge together.
- The 1/f^3 corner that the model takes is matched at 1 MHz. The slow part falls as about f^-2.8, so the model's 1/f^3 shape is a little high below 1 MHz, where the loop suppresses the ring.
- An edge's jitter is its noise current integrated on its capacitance over the edge (supply over slope), divided by the slope. The edges add in power once a reference period, and the DTC's taps are scaled to the mean number of taps at the jitter word.
- The pump's noise reaches the filter for its on-time each period, and is referred to the output through 2 pi / Icp and N^2. The reference-path floor is read at 1 MHz.
- The filter resistor stays the model's 4kTR. Its noise current in ref_noise gives back the fitted resistance (filter_noise_kohm), so it carries no flicker with no DC current through it.

The ring's level is used for every band, and the reference floor, referred to the detector input, for every word, so noise_crossing_mhz is an estimate from the jitter word's runs. No cell uses the kit's g5v0d10v5 devices, whose thermal noise goes negative when fully on, and the combination refuses any negative or undefined density and any plot whose devices do not add up to its total.

## Figures

Schematic, model bench through `signoff sim signoff/grainclk.toml model --corner CORNER --out build/signoff/noise-model-tt` (and noise-model-ss, noise-model-ff). The jitter row is at tt alone.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| band, vctrl and ring frequency of the noise runs | 13, 0.788 V, 999.8 MHz | 14, 0.930 V, 1005.6 MHz | 10, 0.930 V, 1003.6 MHz |
| jitter_ps (limit 15 at tt) | 25.57 | 24.86 | 22.94 |
| jitter_ring_ps | 25.53 | 24.81 | 22.90 |
| jitter_reference_ps | 1.20 | 1.29 | 1.24 |
| jitter_resistor_ps | 0.62 | 0.75 | 0.51 |
| ring_dbc_1mhz, at 1 GHz | -73.6 | -76.2 | -73.0 |
| ring white level at 1 MHz, at 1 GHz | -94.4 | -95.0 | -94.3 |
| ring_corner_khz | 119,170 | 74,600 | 135,180 |
| reference_floor_dbc, at 1 GHz | -113.9 | -111.9 | -114.6 |
| pump_floor_dbc | -116.3 | -114.4 | -117.4 |
| edge_floor_dbc | -117.6 | -115.5 | -117.9 |
| noise_crossing_mhz, lowest word | 23.3 | 16.6 | 25.8 |
| bw_min_mhz to bw_max_mhz | 1.73 to 3.21 | 1.39 to 2.45 | 2.02 to 3.76 |

The ring's Gamma_rms is 1.61 to 1.80 on its three nodes at every corner, with swing charges of 122 to 190 fC. Gamma_dc is -0.05 to -0.08 at tt, 0.06 to 0.08 at ss and -0.18 to -0.22 at ff. The pump is on for 0.232 ns a period at tt (0.301 ns at ss, 0.183 ns at ff). At tt the edges' jitter is 129 fs on the up path, 188 fs on the down path, 241 fs on the divider's output stage and 1.44 ps in the DTC, mostly its threshold detector and the first and last levels of the selection tree.

The white level sits near the architecture's budget of -93 dBc/Hz at every corner, but the slow part is about 100 times larger at 1 MHz. The same four bias devices of the ring carry 74 to 85% of it at every corner (doc/notes/vco-flicker-noise.md), and the jitter row is missed. The reference path is 10 dB or more under its -101 dBc/Hz budget. The plot doc/plots/phase_noise.png is drawn from the tt run.

## Run time

The four decks run after the model bench's own block runs, the DTC deck on one thread and the two ring decks then ref_noise on the other. Most of the time goes to the operating point of every held edge.

| Corner | noise decks | whole model bench |
|---|---|---|
| tt_27C_1v80 | 3.9 min | 7.6 min |
| ss_125C_1v71 | 5.0 min | 8.5 min |
| ff_m40C_1v89 | 4.3 min | 8.4 min |

An earlier tt run on a more heavily loaded machine took 6.2 of 10.2 minutes.

In a whole sign-off from a clean clone, the three model runs share the eight
cores with the delay bench's three corners, loop_whole and the loop bench, so
each held two runs at a time on a machine carrying about ten. There the model
bench at tt_27C_1v80 reached its 20-minute limit during ref_noise and was
stopped, ss_125C_1v71 finished just inside it, and ff_m40C_1v89 was still
running at 19.5 minutes. The bench's limit is now 45 minutes. The run time
stays well over the architecture's 6 minutes a corner, and the decks' held
operating points are where it can be cut.
