# osc: slow amplifier start-up

## What failed

In the first complete cell, `osc_block_timing` found VREFB 36 mV away from VREF 100 ns after RUN at tt and 67 mV away at slow_cold. The specification of the block asks for 2 % (24 mV) by then. At slow_cold the bias node NB alone took 45 ns to rise.

## Cause

At RUN the gate line G of MP0 and all its copies must fall about 1.2 V from VSTOR. G carries roughly 100 fF of gates plus the Miller capacitor, and the amplifier tail of about 0.5 uA slews it at near 10 V/us. The first bias was a long PMOS switched at its own gate, so its channel charge had to build before any current reached NB, and NB also carried a large boost mirror.

## Fix

The RUN switch now sits below two always-on long channels. Their node rests at VSTOR while RUN is low and hands its charge to NB when the switch closes, so the bias is up in a few ns. While the amplifier is still unbalanced (Y low) the tail is doubled from that bias. Once Y rises the start-up branch turns off and the tail takes its bias from the string current through MPT. The precharged compensation node of the next note does the rest. VREFB is now within 8.7 mV (tt), 6.6 mV (slow_cold) and 9.4 mV (fast_hot) of VREF from 100 ns after RUN onwards.
