# fb_comp: second stage against the delay

## What failed

With the steering version of the hysteresis (see the note on the hysteresis switch) and MP3 at 0.42/1, EN rose 34 us after FB crossed VREF on the 0.08 mV/us ramp at tt, against a 35 us limit. Most of it was offset rather than delay: the lower trip on the 0.01 mV/us ramp was 1.2 mV below VREF, and EN rose 18.5 us after FB reached that trip. A longer MP3 (0.42/20) moved the trip to -0.5 mV but made EN rise 40 us after FB crossed VREF. These were runs of a copy of `fbcomp_block_edge` at tt and fast_hot.

## Cause

At balance OUT1 sits at the level of DIODE. A short MP3 carries its sink current only with OUT1 about 0.25 V higher, and the first stage, with a gain of about 240, needs about 1 mV more input for that. A long MP3 trips closer to the balance level but puts about 17 fF of gate on OUT1. The OUT2 sink of 2 nA also took about 9 us to pull OUT2 down to the trigger threshold.

## Fix

MP3 is 0.42/4, the OUT2 sink is 8 nA (affordable once the hysteresis sink no longer ran while EN is low), and a source follower from DIODE (MCL) sets a floor under OUT1 a VGS below DIODE, which shortens the climb of OUT1 to the MP3 trip. The floor is below the balance level by construction, so it cannot hold OUT1 at the trip. EN now rises 22.1 us to 24.7 us after FB crosses VREF at the three corners, and the lower trip is 0.50 mV to 0.54 mV below VREF.
