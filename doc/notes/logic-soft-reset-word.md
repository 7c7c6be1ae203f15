# logic: soft reset dropped the running word

## What failed

In the first full run of the logic bench (tb/run_logic.sh, stand-in LMS, 256-period LMS runs), the case "soft reset in mid-search" locked at 0.50 GHz in band 1 against a 0.85 GHz target (N = 17, F = 0), 411,765 ppm low.

## Cause

Soft reset cleared the whole fb domain, the destination side of the word crossing included, so the fb word went back to its reset value (N = 10, F = 0). The request and acknowledge toggles then agreed again, because the number of words sent so far was even, so the reference side saw nothing to resend. The run showed it: the ratio stayed at 10 after the reset while WORD_INT read 17.

## Fix

Both crossings take their fb-side reset from the chip reset alone, through a reset synchroniser of their own, so a soft reset leaves the running word in place. The LMS gets a word_load at the first fb edge after a soft reset, so it rescales its gain for the word it keeps. The same case then locked in band 10 at 0.00 ppm.
