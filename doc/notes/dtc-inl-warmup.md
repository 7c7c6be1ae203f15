# Model bench: warm-up of the DTC INL deck

The model takes the DTC's INL from two runs of benches/dtc_inl.sp, each of six codes held for two input pulses and read on the second. The first code is now held for nine more pulses before it is read, as in the fine-step deck, so no code is read while the DTC's bias is still moving.

## What was seen

A model run at ss_125C_1v71 with the extracted DTC read a fine INL of 20.0 ps and a fine bow (code 63 less the sum of the single bits) of -23.6 ps (build/x7/model-ss_125C_1v71). The fine delays against code 0, read on pulses 4 to 12 of the two runs, were:

| Fine code | 1 | 2 | 4 | 8 | 16 | 31 | 32 | 63 |
|---|---|---|---|---|---|---|---|---|
| codes read from pulse 2 | 5.5 ps | 14.8 ps | 28.1 ps | 51.5 ps | 89.6 ps | 181.7 ps | 183.1 ps | 349.0 ps |
| codes read from pulse 11 | 5.2 ps | 11.8 ps | 23.2 ps | 45.9 ps | 90.1 ps | 175.7 ps | 180.5 ps | 343.5 ps |

Codes 1 to 8 and 31 of the first run moved by 0.3 to 6.0 ps once nine pulses came before them, and code 2 came down from 7.4 to 5.9 ps a unit. The same run read a fine INL of 4.5 ps and a bow of -13.2 ps (build/x7/model2-ss). The coarse INL went from 16.7 to 20.7 ps, because the tap nodes are also read on the first code.

## Cause

The extracted DTC's delays drift over the first ten periods of a run at a fixed code, by about 6 ps in the fine stage and 10 to 18 ps in the line (doc/notes/dtc-load-window.md). The deck read its first code on pulse 2 and its last on pulse 12, inside that drift.

## Fix

Nine more pulses at the first code, which lengthen each run from 236 to 416 ns. The two runs still read code 0 on the same pulse and must agree on it.
