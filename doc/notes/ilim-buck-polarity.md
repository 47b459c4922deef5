# ilim: ILIM high through the buck on-time

## What failed

In buck mode ILIM rose at the end of the blanking window and stayed high, with the inductor current near 100 mA (`ilim_block_trip`, tt).

## Cause

The buck trip node is high when tripped, but the hit gate took it as active low. Its idle pull-down was also driven by the buck enable instead of its complement, so it held the node low exactly while buck was active.

## Fix

The node was renamed TBK (high when tripped) and goes through an inverter into the hit gate, and the pull-down MSKR is driven by EBKB.
