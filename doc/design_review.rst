Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the requirements and the plan, and who worked concrete cases through it. A
second reading of the plan added six cases (S1 to S6). Every case that held is
listed with its fix and the run or test that covers it. "Covered" means the
named run exists and passes in CI now; "pending" means the part is not built
yet and the case is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - N=10, F=0xF000 at ff: the residue jumps from 0 to 0.94 and the code
       moves from an early to a late tap while the edge is still in the line,
       so the DTC puts out a second edge.
     - blocks the product
     - The fb domain computes the code one cycle ahead and the DTC latches it
       on the falling edge leaving its last tap.
     - Row dtc_glitches (delay bench, every corner): covered. Ten transistor
       cycles at N=10, F=0xC000: pending.
   * - R2
     - N=14, F=0x8000: the sampler's decision is paired with its own residue or
       the previous one depending on the corner, and the gain runs to its limit.
     - misses frac_spur
     - The decision is captured on the reference's falling edge and paired
       with the residue of that same edge.
     - Datapath capture in ``rtl/grainclk_frac.sv`` and its bench, which also
       checks the fine count captured with each sign. Logic bench case R2
       (sampler delay 0.1, 0.55 and 1 ns at F=0x8000 and 0x4000), row
       logic_bench.
   * - R3
     - Kvco/f of 0.27 to 2.5 per volt across bands and corners, and Icp R moving
       by a quarter, put the loop outside 0.68 to 1.45 of its nominal gain.
     - misses bandwidth and phase_margin
     - About 70% fixed ring current, a band-switched degenerated V-to-I, and
       every bias current V/R on res_high_po.
     - Rows kvco_low and kvco_high (oscillator bench, reported) and the model
       rows bandwidth_low, bandwidth_high and phase_margin from the measured
       band table, pump current and filter at each corner: covered.
   * - R4
     - A 3% hop after a search at ratio N lands 6.7% from the searched band
       frequency and reruns a 10 us search.
     - misses hop_settle
     - Band search counts with the accumulator running, takes the nearer of
       the two bands around the target and stores its frequency; a hop keeps
       the band inside HOP_WINDOW below and HOP_WINDOW_UP above it.
     - Logic bench cases R4 (successive 3% hops from N=14, F=0x8000 and a 25%
       hop out of reach) and ss bands (hops across the 19.4% band step of
       the ss band table), row logic_bench. The model's hop_settle with the
       same decision, met at tt and ss in the last whole run; at ff the model
       bench stops at N=10, F=13 (row dtc_range): pending.
   * - R5
     - A 50 to 60 ps static phase error saturates a 40 ps trim and walks the
       gain to its rail.
     - misses frac_spur
     - Trim of 6 bits at 4 ps (about 128 ps each way); LMS freezes at a limit.
     - Row sampler_trim (sampler bench, every corner): covered. LMS bench
       (``make lms``) with offsets of 50, 110 and -110 ps, and 150 ps flagged
       with G and K held: covered. Logic bench case R5 (offsets of 50, 110
       and 150 ps), row logic_bench.
   * - R6
     - Near-integer words: inside the bandwidth the sampler sees the DTC error
       through 1 - H and sign-error LMS takes the wrong sign.
     - misses frac_spur
     - The regressors pass through a digital replica of 1 - H.
     - LMS bench at N=19, F=655 from 7% high and 6% low: covered. Logic bench
       case R6 (N=19, F=655), row logic_bench. The model's sweep of F:
       pending.
   * - R7
     - A 3% hop with the gain kept per output period leaves it 3% stale.
     - misses hop_settle and frac_spur
     - The gain is learned per reference period and divided by N + alpha at
       each commit.
     - LMS bench: a 3% hop reads the new gain 18 cycles after the commit,
       0.201% off against G's own 0.211%: covered. Logic bench case R7 (gain
       read after a 3% hop through the controller's word commit), row
       logic_bench, passing from F=0x3C00 and from F=0x8000, where K is
       held (``doc/notes/lms-two-residue-word.md``). The model's hop case:
       pending.
   * - R8
     - ff, 125 C, 1.71 V with a beta-multiplier bias: the DTC is fastest hot and
       its range falls to 1.3 ns.
     - misses dtc_range at a crossing
     - DTC bias is V/R on res_high_po, so its delay tracks R C.
     - Delay bench at the three corners: covered. The crossing at ff,
       125 C, 1.71 V with R and C low: dtc_range 2.90 ns from the short DTC
       deck (``doc/notes/crossings.md``): covered.
   * - R9
     - The transistor loop at a 10 ps step for 3 us costs 45 to 90 minutes a
       corner.
     - misses the CI aim
     - The loop starts near lock and runs about 1.2 us, after a 200 ns trial
       that fixes its cost.
     - The trial is recorded in ``doc/notes/loop-cost.md``; the loop bench
       uses the two-run form: covered.
   * - R10
     - A 2.5 ps reference-path budget puts the noise crossing at 4.6 MHz, above
       the bandwidth row.
     - degrades margin
     - Re-budgeted to a -101 dBc/Hz floor and 4.5 ps from the ring.
     - Row noise_crossing (model) from the noise runs: 13.8 MHz at tt and
       10.7 MHz at ss, because the ring's bias flicker still puts its noise
       above the budget's level near the crossover; the jitter row is met at
       tt (11.19 ps) after the bias was rebuilt with long devices
       (``doc/notes/vco-flicker-noise.md``): covered for jitter.
   * - S1
     - Ratios alternating 15 and 16: the bypassed fourth cell rejoins the chain
       in an arbitrary state and the first period is about 8 cycles short.
     - blocks 750 to 800 MHz
     - The bypassed cell is held in the state that makes the first period
       after rejoining whole.
     - Row divider_ratios (divide bench, every corner), whose ratio list holds
       15/16 alternation with single and repeated ratios: covered.
   * - S2
     - Band search during a hop gives the tile a clock up to 15% too fast for
       2.56 us while it asked to slow down.
     - corrupts the tile
     - A glitch-free gate on clk_out, closed from the start of a band search
       until lock.
     - Gate in clkbuf: the clock bench moves gate_en 16 times at set offsets
       from the tap edge and prints gate_runts = 0 at every corner and sample
       (printed, not a row). The enable clk_gate_en: logic bench case S2 and
       every search in cases R4 and S5, row logic_bench.
   * - S3
     - The fb domain runs at up to 1/15 ns during hops and band search, not
       at 50 MHz, so a netlist timed at 20 ns fails setup.
     - wrong codes after a hop
     - The fb clock is constrained at 10 ns in the flow.
     - The flow's constraints time fb_clk at 10 ns (flow/constraint.sdc).
       The flow misses it by 7.75 ns at the slow corner after global routing,
       in the LMS replica's recursion (``doc/notes/flow-setup-timing.md``),
       and no run has reached the routed design: pending (flow_setup).
   * - S4
     - A gain that reaches a limit stays there, because LMS is frozen at a
       limit.
     - spur stays high
     - At a limit only updates that push further out are blocked, and the
       flag clears when the gain is 64 fine steps inside the limit.
     - LMS bench, recovery from each G and trim limit: covered. Logic bench
       case S4 (trim limit at 150 ps, gain limits at 1 and 10 ps steps, each
       followed by recovery), row logic_bench.
   * - S5
     - A constant 0.3% frequency error slips one count every five windows and
       never trips a loss of lock that needs two in one window.
     - lock reported falsely
     - While locked, the count difference accumulates across windows.
     - Logic bench case S5 (a constant 0.3% error), row logic_bench.
   * - S6
     - Small hops at the ends of the range rerun band search because the end
       bands' stored frequency lies more than the window from the target.
     - misses hop_settle at the ends
     - End bands reach 0.5 GHz at ff and 1.0 GHz at ss with vctrl at 0.85 V;
       the controller's band decision is part of hop_settle.
     - The bank holds: at vctrl 0.85 V band 0 runs at 467.7 MHz at ff and
       band 15 at 1196.6 MHz at ss (oscillator bench band table). The
       controller's band decision: logic bench case S6 (3% hops at 0.5 and
       1.0 GHz), row logic_bench. Its part in the model's hop_settle, with
       hops onto and off both ends of the range: met at tt and ss, pending at ff
       (row dtc_range).

Review of the first loop
------------------------

The built loop was read again at its first landing. Every case is answered
below with its fix. Where a row it touches is still unmet, the row stays in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The loop bench compared the run with a model built from nominal pump,
       filter and Kvco values, while the model bench used the corner's.
     - misses model_agreement
     - The comparison model takes the pump current at code N and the locked
       vctrl, the filter fit and the settled Kvco measured at that corner, and
       the loop delay measured in the run, and prints them
       (model_pump_unit_ua, model_filter_r_kohm, model_kvco_mhz_per_v,
       loop_delay_ns) (``doc/notes/loop-model.md``).
     - Row model_agreement on loop_whole at every corner; its figures and
       attempts are in ``doc/notes/loop-model.md``.
   * - T2
     - The ring's frequency for the preset and the fitted ring is read from
       its first edges, before it settles, so the preset runs 0.35% off.
     - misses lock_sign
     - The preset is read from 2 us runs of the ring alone, corrected by Kvco
       and then by a secant step, and every loop run starts the ring, its bias
       filter and the band plates from the last instant of the check run. The
       oscillator bench starts the bias filter at its operating point, where
       it moves by microvolts. The slow part is the band bank's open plates
       (``doc/notes/vco-band-plates.md``).
     - preset_error_ppm, printed by loop_whole at every corner (within 8 ppm
       at tt, ss and ff): covered for the preset. The plates still drift:
       pending (vco_band_plates).
   * - T3
     - The pump unit was 5.70 uA at tt, from a W=1 biasgen mirror against a
       W=4 master, and the loop gain at ff reached 1.49 times nominal.
     - degrades margin on bandwidth_high
     - biasgen gives the pump a whole copy of its master, and the pump's
       reference is four DAC units, so each unit mirrors a quarter
       (``doc/notes/chargepump-unit.md``).
     - pump_unit_ua printed by the model bench at every corner (5.38, 4.14
       and 6.64 uA at tt, ss and ff); bandwidth_high 3.49 MHz at ff against
       4 MHz: covered.
   * - T4
     - The lock_typical rows came from a settling run whose ring and divider
       were behavioural.
     - blocks the first loop's claim
     - Bench loop_whole: every block on transistors and the datapath in
       Icarus, from a 0.5 ns step through its settled reference periods, now
       at every corner.
     - Rows lock_typical_frequency and lock_typical_phase on loop_whole:
       covered.
   * - T5
     - At ff the whole transistor loop found no DC operating point, so the
       loop bench gave no figure there.
     - misses lock_phase, lock_count and lock_sign at ff
     - Every transistor loop run starts with uic from each block's own state:
       the ring and clock buffer from the check run's last instant, biasgen,
       pump and DTC bias from their own operating point
       (``doc/notes/loop-ff-operating-point.md``).
     - loop_whole gives every figure at ff, from the whole transistor loop:
       covered. The rows themselves are met or pending on their figures.
   * - T6
     - The settled detector error stepped by 5 to 20 ps from edge to edge
       (8.6 ps fine step with error feedback, binary coarse sections with 4 to
       10 ps of DNL), so single reference periods reached 134 ppm.
     - misses lock_typical_frequency
     - A unary coarse line with equal tap loads and a balanced selection
       tree, a 63-unit binary fine stage of about 3 ps, the fine part rounded
       to the nearest step, and G and K taken from the DTC's measured steps at
       the corner.
     - Row lock_typical_frequency on loop_whole; dnl_max_ps from the delay
       bench; attempts in ``doc/notes/loop-frequency.md``.
   * - T7
     - The measured spur of a sampled edge error used a Hann window, which
       reads an off-bin tone up to 0.9 dB low.
     - degrades margin on frac_spur
     - The spur reading uses a flat-top window.
     - pytest cases with tones at bins 100.5, 100.25 and 37.5, read within
       0.05 dB (``tests/test_measure.py``): covered.
   * - T8
     - The fine step spans 1.9 ps (ff) to 4.75 ps (ss), so G spans about
       10,500 to 4,200 steps per reference period, outside a narrow clamp
       around a start at the typical value.
     - misses frac_spur at ss and ff
     - G starts at 6,500 in a range of 3,000 to 14,000, and a gear-shifted
       step converges from either end within 15,360 reference cycles
       (``doc/calibration.md``).
     - LMS bench and logic bench from the fastest and slowest steps. The
       model's dtc_gain_error_before is the start against the gain measured
       at the corner (57.9 % at ss, -37.2 % at ff), and lms_settle_us is
       printed: covered.

Review of the third landing
---------------------------

The landed design was read again after the logic, the noise runs, the drawn
DTC and the first flow runs came in. Where a row it touches is still unmet,
the row stays in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Every loop run stepped the pump's code from 0 to N 15 ns before the
       first governed edge, so the first corrections were lost or late and
       the run overshot deeper than its model.
     - misses model_agreement and lock_frequency
     - The reference rests for six periods with the pump at code N before
       it steps, and the comparison model takes the pump current at the
       locked vctrl (``doc/notes/loop-startup.md``).
     - Rows model_agreement and lock_frequency on loop_whole at every
       corner; figures and attempts in ``doc/notes/loop-model.md`` and
       ``doc/notes/loop-frequency.md``.
   * - U2
     - The two-run form started its ten transistor cycles from a settling
       run still creeping, and judged signs against the mean of its last
       errors, so its wrong signs were the bench's.
     - misses lock_sign
     - The two-run form is retired, every lock row reads loop_whole, and
       sign_errors took its static offset from the detector deck at the
       corner, at code N and the preset vctrl (static_offset_ps). Since the
       loop now rests twelve quiet periods before the step (V3), the sign is
       judged against the mean of that rest, which is where the pump's net
       charge is zero in the fractional loop (23 ps from the deck's offset at
       ss), and the count against the deck's offset is printed beside it.
     - Rows lock_sign and lock_count on loop_whole at every corner: covered.
   * - U3
     - The model's lock time leaves out the sequencer's preset, band
       settling and extra search cycles.
     - reported figure untrue
     - Every cycle count of the sequence sits in ``rtl/grainclk_timing.sv``,
       which the RTL's parameters import and the model parses
       (``grainclk.model.lock_cycles``, ``python3 -m grainclk.model
       lock-cycles``).
     - The logic bench's start-up case prints its measured lock time beside
       the model's and checks them within one lock window: 1,016 and 1,016
       reference cycles at N = 19, F = 0xF000 (logic bench on 53cc27b).
   * - U4
     - The logic is 17,415 cells after generic synthesis and misses 10 ns in
       the fb domain by 6 to 8 ns.
     - misses flow_setup and the power and area budgets
     - The logic was rebuilt (W1 to W5): calibration on the gated falling
       reference edge, no divide at the edge rate, the sequencer's products
       bit-serial.
     - ``make synth`` on the rebuilt RTL: 6,262 cells, 51,008 um2 and 599
       flip-flops (from 18,319 cells, 145,645 um2 and 1,206), and a setup
       slack before placement of -1.55 ns at ss (from -30.09 ns), both still
       over budget (logic_budget, flow_setup: pending;
       ``doc/notes/logic-budget.md``). Rows flow_route and flow_hold: pending.
   * - U5
     - The DTC's load window can open with an edge still in the line when
       the divider's high time is short.
     - blocks the product at low ratios
     - The line runs from an internal input x, set by the rising input while
       the block is armed and cleared when the edge reaches the dummy tap,
       and the latches open on NOR(in, x, tail), so a short high time only
       delays the load (``doc/notes/dtc-load-window.md``).
     - Row dtc_glitches on the delay bench at every corner, which now ends
       with four periods at the divider's shortest high time (2.0 ns) while
       the code jumps between tap 0 and tap 31: 0 extra edges at tt and ss
       on the schematic (signoff sim), where the earlier DTC gave 2. The
       extracted netlist at three corners gave one output rise per input rise
       in the same case (scratch decks).
   * - U6
     - The sign-off did not fit CI's time.
     - blocks sign-off
     - The two-run loop bench is retired, loop_whole and the delay bench are
       listed first. The delay bench's cost is not cut yet.
     - The start and length of every run of the last two clean-clone runs
       in ``doc/notes/ci-cost.md`` (80 minutes of wall time for 74ffa5a).
       The DTC's benches and the loop run at ff stay over their lines
       (dtc_bench_cost and loop_bench_cost, pending).
   * - U7
     - The open plates of the band bank float and drift for microseconds.
     - degrades lock_frequency and band search
     - A minimum NMOS, gated by the band bit, ties each open plate to its
       own ring node, so the plate follows the node between the rails from
       the first cycle (``doc/notes/vco-band-plates.md``). The preset's
       check runs of the ring are 200 ns long instead of 2 us.
     - The oscillator bench's band_settle_ppm (band 7, 20 ns against 2 us
       after the change) at every corner: 0.6, 21.9 and 11.7 ppm at tt, ss
       and ff on the schematic, against -1282 ppm without the ties at tt.
       loop_whole starts the plates from a 200 ns check run.
   * - U8
     - At ff the schematic DTC covers about 1.85 ns against 2 ns, and the
       model bench stopped before any of its rows at ff.
     - misses dtc_range, and with it the model rows at ff
     - The model bench prints the loop rows, calibration and noise before
       the spur, and holds the loop's delay through the DTC and divider. Its
       DTC clamps at tap 31 and fine 63 as the datapath does. The first
       starving device of each tap went from 9 to 6 um, so the schematic line
       alone covers about 2.35 ns at ff; the extracted line covers 3.61 ns
       there.
     - Model rows at ff and row dtc_range at every corner. The configuration
       now simulates the extracted DTC, and in the clean-clone CI run of
       87676b4 dtc_range read 3.86, 4.73 and 3.16 ns at tt, ss and ff on it,
       and the model rows were met at every corner.
   * - U9
     - loop_whole at N = 10 with a large fraction stopped before the loop
       started, because its start window was sized for the default word.
     - blocks the main job at other words
     - The start run's length comes from the word (start_window in
       ``grainclk/loop.py``), and ``make run N=.. F=..`` takes the word.
     - pytest of the start window at both ends of the range. The start run
       at N = 10, F = 0xE000 needed room for a 31-cycle divider period after
       reset, which the window now holds; loop_whole at that word and five
       others at tt is recorded in ``doc/notes/loop-cost.md``.
   * - U10
     - The delay bench's figures hold only at its tight tolerance, and its
       cost is 73 minutes a corner.
     - blocks the CPU budget
     - Only the measured nodes are saved, the code fixture's delay lines set
       no breakpoints on ripple, and trtol is 2 where the comparison run
       moved every row's figure by less than a tenth of its margin
       (``doc/notes/dtc-bench-cost.md``): 25.6 CPU-minutes at tt against 39.9
       at the committed settings.
     - The comparison runs in ``doc/notes/dtc-bench-cost.md``. The bench is
       still over its 20 core-minutes (delay_bench_cost, pending).

Review of the fourth landing
----------------------------

The landed design was read again after the whole loop had run at every
corner in CI and the drawn DTC had been redrawn. Where a row it touches is
still unmet, the row stays in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - loop_whole stopped in its preset at ss and ff on a clean clone: the
       secant through the band search's vctrl and its first correction, 16
       to 110 uV apart, gave 0 Hz/V, a negative Kvco or 3,870 MHz/V.
     - blocks CI
     - The two check runs of the secant sit 5 mV apart about the band
       search's vctrl and run side by side, the secant is bounded by a factor
       of two about the band search's own 40 mV Kvco, and the preset stops
       only where the corrected vctrl leaves the control window.
     - ``make presets``: six words from N = 10 to 19 at the three corners,
       every secant within 1.6 % of the band search's Kvco and every preset
       within 41 ppm of its target (``doc/notes/loop-cost.md``). loop_whole
       at every corner in the clean-clone run (``doc/notes/ci-cost.md``).
   * - V2
     - The band search's ring decks started at the ring's balanced operating
       point and could sit there for their whole 40 ns.
     - blocks the main job at some words
     - Every deck that runs the ring in transient holds one ring node low for
       its operating point (benches/ring_point.sp gained it).
     - The preset sweep above and loop_whole at six words at tt
       (``doc/notes/loop-cost.md``).
   * - V3
     - The lock rows at tt were met by a transient of the bench before the
       step, and the comparison model was referred to the run's last period.
     - misses lock_frequency and model_agreement
     - The DTC's line drive and load window and the pfd start idle, the pump
       sits at code N from its own operating point with no step of its code,
       the reference's first two edges are placed on the feedback edges
       before the governed ones, the loop rests twelve periods and runs 60
       after the step. The model is referred to the mean of the last eight
       rest periods, with the measured vctrl load (125 fF at tt) beside C2.
       The pump's sign is judged against the same rest.
     - loop_whole at every corner in CI, attempts 6 to 8 in
       ``doc/notes/loop-frequency.md`` and attempt 5 in
       ``doc/notes/loop-model.md``. model_agreement is met at every corner
       (8.8 to 18.1 %), lock_frequency at tt and ss; at ff one period of
       108 ppm comes from a 6 ps step of the DTC's error (pending).
   * - V4
     - The extracted DTC's coarse steps alternate between even and odd taps.
     - misses frac_spur and lock_frequency on the extracted DTC
     - Each leaf is a NOR2 with one of four disable lines decoded from the two
       low code bits, so only one tap in four drives the tree and the
       unselected inputs of the first two levels sit still. The two inputs of
       every mux carry the same wiring (3.98 and 3.94 fF at the leaves, 3.84
       and 4.82 fF before), a vssa guard line takes the 2.7 fF that the lowest
       disable line coupled into the line's bias, and a vssa strip takes the
       6.7 fF from t0. The gating adds 118 ps to the delay at mid code (6.64
       against 6.52 ns of loop delay at ss).
     - The delay bench on the extracted DTC at every corner in CI, and the
       three recorded attempts in ``doc/notes/dtc-layout.md`` (section Only
       the selected path switches): dtc_dnl 2.52, 4.05 and 2.28 ps at tt, ss
       and ff in build/signoff/g6-delay-* and again in the clean-clone CI run
       of 87676b4, so the row is met at tt and ff and missed at ss
       (dtc_dnl_ss in the pending list). With the fine units drawn alike
       (section The drawn DTC below) the bench reads 1.89, 3.64 and 1.85 ps
       (fa-delay-tt, fa-delay-ss and fa-delay-ff).
   * - V5
     - The model bench rebuilt 29 of its 32 taps from three.
     - the spur row reads a reconstruction
     - benches/dtc_codes.sp walks all 32 taps at fine 0 and all 64 fine
       codes at tap 0, one code a period from a shared start, on the netlist
       the configuration simulates, and the spur sweeps the model's words over
       those tables as measured.
     - The model bench at ss_125C_1v71 on the extracted DTC: frac_spur
       -39.9 dBc (build/signoff/g6-model-ss), against -22.95 dBc on the layout
       before the leaf gating and -31.7 dBc from the old rebuilt tables. In the
       clean-clone CI run of 87676b4: -44.1, -39.9 and -47.8 dBc at tt, ss
       and ff, and with the fine array drawn alike, in the run of 74ffa5a,
       -43.7, -42.6 and -44.2 dBc.
   * - V6
     - A time point of the loop costs about 21 ms, most of it in the DTC.
     - blocks the budget once the DTC is extracted
     - Only the vectors the script reads are saved. The extracted DTC is
       simulated from layout/merge_fingers.py's netlist, where the fingers of
       one device are one instance with m (767 MOSFETs against Magic's 1,072),
       which LVS matches; a point costs 25 % less at the decks' tolerance and
       the edges agree within 0.08 ps at reltol 1e-6. The bridges' own trtol
       and a 40 ps largest step moved edges by 12.6 and 6.4 ps, so neither was
       kept.
     - The 10-period trial in ``doc/notes/dtc-layout.md`` (section Merged
       fingers in the extracted netlist) and the 200 ns loop trials in
       ``doc/notes/loop-cost.md``; the core-minutes of every run of the last
       whole sign-off in ``doc/notes/ci-cost.md``.
   * - V7
     - The pending row ci_run_order blamed the sign-off for the order of the
       runs, and the sign-off ran twelve slots on eight cores.
     - costs CI time
     - The locked rows put the loop first; the row is gone, and the sign-off
       runs with as many slots as ``nproc`` gives.
     - The start times of every run of the clean-clone run in
       ``doc/notes/ci-cost.md``.
   * - V8
     - At N = 10, F = 0xA000 the LMS let G and K drift together by 16 %.
     - calibration not held at some words
     - K is held where the word's taps lie on a line in r, found by a
       bit-serial replay of the tap split at each word, and waits for the
       end of the acquisition at words of eight residues or fewer.
     - Logic bench cases at N = 10, F = 0xA000 with 1.9 and 4.75 ps steps and
       a hop after each: the 4.75 ps case passes, the 1.9 ps case stays a
       listed miss at 3.44 % (lms_eight_residue, pending;
       ``doc/notes/lms-eight-residue.md``).
   * - V9
     - The README's results came 150 lines down, from a run with the pre-step
       transient.
     - misleads a new user
     - The README opens with the IP, its block diagram and its results, from
       the clean-clone run of this bench.
     - Read on the README.
   * - V10
     - The extracted line's insertion delay costs phase margin.
     - margin of phase_margin
     - The model keeps the delay of a divided edge through the divider and the
       DTC at mid code, measured on the extracted DTC. The leaf gating adds
       118 ps of it at ss.
     - phase_margin at every corner in CI on the extracted DTC: 53.3, 52.2
       and 55.8 deg at tt, ss and ff in the clean-clone run of 87676b4 (52.3
       deg at ss before the gating), and 53.5, 52.4 and 55.9 deg in the run
       of 74ffa5a.

Review of the fifth landing
---------------------------

The landed design was read again after the DTC's fine array was drawn alike,
with a synthesis of every module of the logic. W1 to W5 were fixed by
rebuilding the control logic; W6 and W7 are read on the transistor loop.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Calibration never ends and nothing is clock-gated, so every flip-flop
       is clocked in lock.
     - misses the logic's power budget
     - LMS, replica, trim and the K reciprocal run on the falling reference
       edge behind sky130_fd_sc_hd__dlclkp, only in band search and in
       bursts (after lock, after every hop's re-lock, every 131,072 cycles),
       and a burst ends once the last gear has held for four windows. The
       registers, the word path, the search registers and the fb side of
       the word crossing sit behind gates of their own.
     - Logic bench, W1 checks: the LMS clock enable falls after settling and
       rises after a hop, and 182 of 599 flip-flops are clocked in 512
       locked cycles outside a burst (counted by clock net from the
       synthesised logic, limit 300). Power from the locked state's activity:
       pending (logic_power).
   * - W2
     - The gain is stale for about 20 fb edges after a hop.
     - breaks hop mode; costs up to 41 ps
     - The word path forms G·64/(N + α) bit-serially at every commit, in
       PRESET and through a burst, and N, F and the gain cross in one
       handshake, so the fb side switches all three on one edge.
     - Logic bench, W2 check: on every fb edge with the DTC on (237,517 in the
       run on 53cc27b) the gain in use equals G·64/(N + α) of the word in use;
       the same check on the logic before the rebuild missed on 400 edges.
   * - W3
     - The hop check has no cycles at a commit, and precomputed window edges
       go stale after a search or a window write.
     - breaks hop mode near a search or a window write
     - The band frequency and both window edges are formed bit-serially
       before a search ends and after each window write, with a valid bit that
       every search start and window write clears; a commit while it is clear
       reruns band search.
     - Logic bench, W3 cases: commits 1, 5 and 30 cycles after a search and
       one cycle after a HOP_WINDOW write each reach the right band, with the
       gate counted from the commit to its decision.
   * - W4
     - A reciprocal of K refreshed when K moves cannot keep up.
     - breaks K calibration in the early gears
     - grainclk_reciprocal divides free-running on the newest K and hands K and
       its reciprocal out together; the datapath takes the tap from the
       reciprocal and corrects it by one step with that same K.
     - ``make frac``, W4 case: K moves one LSB every fb edge with codes at
       every tap boundary, and the fine count clamps only at tap 31. Patched
       copies with a stale reciprocal failed it.
   * - W5
     - The rebuild plan moves the LMS's clock but not its contents.
     - misses the 30,000 um2 and 6,000-cell budget
     - Replica gains as two shifted terms, no pipeline stages, an
       observability check on the captured data, narrower registers, read-back
       as a multiplexer on the registers, a table by module from
       ``make synth``.
     - ``doc/notes/logic-budget.md``: 6,262 cells, 51,008 um2 and 599
       flip-flops, still over budget (logic_budget, pending).
   * - W6
     - The loop rests far from the detector bench's static offset.
     - margin of static_phase_error
     - Not traced yet.
     - Pending.
   * - W7
     - lock_frequency at ff: two residues of the 16-edge pattern sit 6 to 9 ps
       late.
     - misses lock_frequency at ff
     - Ten attempts recorded (``doc/notes/loop-frequency.md``).
     - loop_whole at ff; the row stays pending.
   * - W8
     - The top cell ties the tile gate open and nothing sets the pump code,
       so search bands above 1 GHz reach clk_out.
     - corrupts the tile (S2)
     - gate_en port for clk_gate_en; the logic's pump_code, 0 when off.
     - ``tests/test_top_wiring.py``, logic bench.

The drawn DTC
-------------

The DTC is the one drawn block (``layout/dtc.py``, judged by
``signoff/dtc.toml`` in CI, ``doc/notes/dtc-layout.md``). Three findings bear
on its layout. On the earlier layouts the extracted line opened its load
window too late for the code to reach the gate lines before the next edge,
which made single fine steps swing by up to 85 ps. The line drive, the load
gate and the latch buffers were redesigned for the extracted wire
(``doc/notes/dtc-load-window.md``). The fine units are now drawn alike: each
plate rises straight into its MIM, the gate lines run under the switches, the
gate risers cross the control row on met4 over a vdda plane, and a vdda line
fills the empty track between vbp and the code lines. No gate line couples
more than 0.07 fF into vbp, and the fine-step deck at trtol 1 reads every
step within 1.5 ps of the mean on the extracted netlist: 2.75 to 4.23 ps at
tt, 3.52 to 5.35 ps at ss and 1.90 to 4.22 ps at ff (runs fa-fine-tt,
fa-fine-ss and fa-fine-ff, ``doc/notes/dtc-layout.md``, section Fine array
on the extracted netlist).

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Id
     - What the layout does
     - Covered by
   * - R1
     - The code latches, the armed latch and the load gate sit in the control
       row beside the fine stage. The load gate waits for in, the line input
       x and tail, which drops straight onto it from the dummy tap.
     - Extracted scratch decks at three corners: the gate and select lines
       settle 4.3 to 10 ns before the next input edge, and a 2.0 ns high
       time gives one output rise per input rise. Row dtc_drawn_fine_step
       at tt and ss.
   * - R8
     - The bias devices and the fine stage share the control row with the
       taps' supply rails. No code line runs beside vbp or ib_dtc: a vssa
       strip on met3 separates the g0 and ib_dtc risers.
     - Extracted scratch decks: with g0 beside vbp (8.1 fF) the fine steps
       alternated by +19 and -12 ps; after the move no code line coupled to
       vbp or ib_dtc by more than 0.25 fF. That was still enough for a held
       code to read up to 3.5 ps apart after different code changes, so the
       fine array was redrawn (above): the gate lines now take at most
       0.07 fF from vbp and 0.08 fF from ib_dtc, and the disable lines and
       sb1 0.13 to 0.36 fF.
   * - T6
     - The 33 taps abut in signal order, so every tap drives the same wire
       into the next, and the selection tree's two children always lie
       mirrored about their parent, so each path has the same wire. Each
       leaf is a NOR2 gated by one of four disable lines, and each mux's two
       inputs carry the same wiring (V4).
     - The delay bench on the extracted DTC at every corner. Before the
       gating the first tree level made steps from an even to an odd tap 40
       to 60 ps longer than the next, and the bench read a DNL of 29.2 ps at
       ff. With the gating and the fine array drawn alike, dtc_dnl reads
       1.89, 3.64 and 1.85 ps at tt, ss and ff (runs fa-delay-tt, fa-delay-ss
       and fa-delay-ff); the miss at ss is the step into tap 21, 156.16 ps
       against a mean of 152.53 ps (dtc_dnl_ss, pending).
