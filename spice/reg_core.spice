* reg_core: the regulation core, drawn as one layout

.subckt reg_core VSTOR VSS VOUT TRIM3 TRIM2 TRIM1 TRIM0 VREF EN BIAS_OK TEST_EN VREF_TEST
xbias VSTOR VSS IPTAT ICOMP BIAS_OK bias_gen
xref VSTOR VSS IPTAT TRIM3 TRIM2 TRIM1 TRIM0 TEST_EN VREF VREF_TEST vref
xdiv VOUT FB VSS fb_divider
xcomp VSTOR VSS ICOMP FB VREF EN fb_comp
.ends reg_core
