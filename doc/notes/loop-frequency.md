# Frequency error of the settled loop, averaged over each reference period

The lock rows ask that the output frequency, averaged over each reference
period, stay within 100 ppm over the last 16 reference cycles. The loop bench
prints the largest of those 16 per-period errors as freq_error_ppm, and the
error of their mean as freq_error_mean_ppm.

## Attempt 1

Run: loop bench, settling run (fitted ring and divider, every other block on
transistors), N = 19, F = 0xF000, 2 ns phase step, 75 reference periods, at
the three corners. Figures are in the table of the README.

The phase settles well inside its row (tens of picoseconds), and the mean of
the last 16 periods is within a few tens of ppm, but single periods reach 120
to 220 ppm. The detector error moves by 5 to 20 ps from one reference edge to
the next in the settled loop (the DTC's fine step is 8.6 ps at tt and 13.7 ps
at ss, rounded with first-order error feedback, and its coarse INL is 4 to
10 ps). Each detector error moves the ring's phase within the same period by
about 0.6 times itself (Icp R Kvco/f for the pulse through R, plus the charge
left on C2), so an error step of e gives about 0.6 e / 20 ns of frequency error
in that period: 3.4 ps is 100 ppm. Per-period frequency within 100 ppm thus
needs the deterministic detector error to vary by less than about 3 ps from
cycle to cycle.

## Next steps

- A finer DTC step (about 3 ps) in the fine stage, or plain rounding instead of
  error feedback at this word, which halves the cycle-to-cycle step.
- Calibrated K and G from the LMS instead of the preset from mean steps, and
  the coarse INL trimmed.
