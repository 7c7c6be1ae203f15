# lms: trim driven to its limit by the acquisition

The trim integrator sets the sampler threshold until ones and zeros are equally frequent. LMS freezes while the trim sits at a limit, because the sign then stays stuck (design review, R5).

## What was seen

LMS bench, in a scratch copy with the case of the slow fine step (4.75 ps, G 4,211 against the start of 6,500) and a 110 ps sampler offset, at the version that settled the trim before any LMS step. The trim reached 14 after 512 cycles and 0 after 1,024. LMS then froze, and G stayed at 6,500 to the end of the run (14,336 cycles).

The next version acquired G at gear 0 with the trim held at mid-scale, and trimmed afterwards. In the bench case of the fast fine step (1.9 ps) with a −110 ps offset, G reached 0.025 % in the acquisition but K ended it 14.5 % high, and the trim then ran to 63 and froze everything. With no offset the same acquisition brought K within 0.1 %.

## Cause

With G 54 % high the DTC error pattern is several hundred ps, and its median at the sampler is not zero. The trim followed that median to its limit, and the freeze kept the pattern from shrinking, so the calibration could not leave that state. The second form shows that an acquisition on an untrimmed 110 ps offset leaves K off.

## Fix

The trim now runs from the start of the acquisition, and its limits count as a failure (cal_failed, freeze) only from the trim phase on. A large pattern outweighs any offset the trim can reach, and the trim comes back from a limit as G closes in. Both cases above then settled, with calibration errors of 0.77 and 0.29 ps in the run that followed the fix.
