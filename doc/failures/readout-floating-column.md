# Held samples drained through a floating column

## Symptom

In a one-pixel transient, a reset sample held at 0.52 V lost 5.2 mV at tt and 6.5 mV at fast within 4 us after bias_on and select fell. The column sank from 0.29 V to 12 mV at tt in the same time.

## Cause

With the sink off and every row select off, nothing holds the column, and leakage takes it to ground. A sampling switch then sees Vgs = 0 with the held level across it, and at fast a 0.5 um by 0.5 um NMOS leaks about 5 nA in that state. The output slots run for 4 us after bias_on falls, so every sample waiting for its slot was exposed.

## Fix

column_bias now contains a minimum NMOS keeper from vdd, gated by the inverse of bias_on, which holds the idle column about one threshold below vdd. The same transient then gave a droop of 0.002 mV at tt and 0.015 mV at fast. The keeper sources only leakage, because nothing else drives the idle column. We also put a series enable device under the sink so that the off sink leaks as a stack.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.
