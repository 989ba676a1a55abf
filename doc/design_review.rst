Second review of the plan: cases that held
==========================================

A second reading of the plan and the specification raised three cases; each held for the plan as written. They sit
beside the first review's findings R1–R9 in the review table (doc/review.md), rows C1–C3.

C1. The ladder was scaled the wrong way
---------------------------------------

The comparator compares the *held* value, which is the T/H input times the T/H gain g, against the ladder's
reference difference. A threshold of 50 mV at the ADC input therefore needs a reference of 50·g mV, not 50/g mV: the
plan's division by g puts the ±150 mV thresholds near ±230 mV at g = 0.8 and stretches full scale to about
625 mVppd, which eats the vertical budget at μ = 0.5. The ladder now spaces its taps by 25 mV × g, with g the reference difference that a comparator needs for each volt
at kea_th's input, measured through kea_th and kea_cmp by the ``adc`` bench. A first ladder sized for the T/H's gain
alone (g = 0.85) put the thresholds at −70 … +62 mV (full scale 177 mVppd), because the comparator also weighs its
reference pair at about 0.77; sized for the measured 1.91, the ``adc`` bench at tt puts them at −149.9, −99.5, −48.1,
−1.9, +44.4, +91.5 and +142.9 mV (full scale 390 mVppd). The residual, up to 8.5 mV, is listed in signoff/pending.

C2. Lock declared on a silent line
----------------------------------

With no signal the Gardner output is zero, the frequency integral does not move, and a lock rule that only watches
the integral declares lock, leaving the loop on tracking gains when the far end starts. The rule for the sequencer is
written into its description (rtl/README.md): a minimum count of symbol transitions over the same 32 words is needed to
leave ACQUIRE, to declare lock and to keep it. The full sequencer and its silent-line case come with the logic's bench
in the next issue (open, in signoff/pending).

C3. The checker's start word cannot be timed by a real far end
---------------------------------------------------------------

After normal training a far end sending continuous PRBS31 cannot place an 8-bit start word where the framer expects
it, and an 8-bit hunt matches random data about every 256 bits, so the checker would start at the wrong place and count
half the bits as errors. The rule is written into the checker's description (rtl/README.md): once locked, the checker
seeds itself from 7 (PRBS7) or 31 (PRBS31) received bits, rejects an all-zero seed, and reseeds when errors persist;
the start word stays for the preset start. Built in the next issue (open, in signoff/pending).
