# vref: test shunt leakage in test mode

The first VREF_TEST switch read 2.07 mV low at fast_hot with the 100 Gohm, 10 pF meter (`vref_block_test`, `reading_error_mv`), against a 1 mV budget. At tt it read 0.53 mV and at slow_cold 0.57 mV.

The meter itself accounts for about 0.42 mV there (12 pA through the 35 Mohm that the bench measures behind VREF at fast_hot). The rest was the shunt MTS, which holds the node between the two series switches at VSS in use. In test its gate is low, but at L = 0.5 um it still sank about 45 pA from that node at 70 C, and that current comes from VREF through the first switch.

MTS was lengthened to L = 4 um, like MTN1 and MTP1. On the schematic the same bench then read between 0.38 mV and 0.56 mV at the three corners, with the off leakage into VREF unchanged at 0.80 pA (fast_hot). With vref extracted it reads 0.46 mV at tt, 0.58 mV at slow_cold and 0.37 mV at fast_hot, with 0.83 pA of leakage and a 0.03 mV shift at fast_hot.

Run: `signoff sim signoff/falbuck.toml vref_block_test --corner tt,slow_cold,fast_hot`.
