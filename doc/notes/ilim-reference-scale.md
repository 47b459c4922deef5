# ilim: no trip in buck-boost

## What failed

The first run of `ilim_block_trip` at tt never raised ILIM in buck-boost, and the inductor current passed 270 mA. SNSN sat at 102 mV against the expected 47 mV.

## Cause

The oscillator still gave IBI from two mirror units (1.1 uA), while the limit's copy counts assumed one unit. Every reference in the limit was twice its design value, so the finger drop was never reached.

## Fix

IBI is one unit of the oscillator's string mirror (0.56 uA at tt), and the copy counts in the limit were set against it. The limit now trips at 145.6 mA in buck-boost and 151.7 mA in buck at tt.
