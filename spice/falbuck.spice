* falbuck: PFM buck-boost regulator macro, top level

.include reg_core.spice

.subckt falbuck VIN LX1 LX2 VOUT VSTOR VSS TRIM3 TRIM2 TRIM1 TRIM0 TEST_EN VREF_TEST
xcore VSTOR VSS VOUT TRIM3 TRIM2 TRIM1 TRIM0 VREF EN BIAS_OK TEST_EN VREF_TEST reg_core
xosc VSTOR VSS RUN VREF PHI VREFB IBM IBI osc
xmode VSTOR VSS RUN VIN VREFB IBM BUCK mode_comp
xilim VSTOR VSS RUN ON MODE VREFB IBI LX1 LX2 SNSN SNSP ILIM ilim
xlogic VSTOR VSS EN BIAS_OK PHI BUCK ILIM RUN MODE ON ONBB ctrl_logic
xdrv VSTOR VSS ON ONBB GTN GTP GB GTW drivers
xsw VIN LX1 LX2 VSS GTN GTP GB SNSN SNSP GTW VSTOR power_switches

* wire loads: core to oscillator and logic, about 300 um each
Cw_vref VREF VSS 30f
Cw_en EN VSS 30f
Cw_bias_ok BIAS_OK VSS 30f

* wire loads: control nets across the controller, about 200 um each
Cw_run RUN VSS 40f
Cw_phi PHI VSS 20f
Cw_mode MODE VSS 20f
Cw_buck BUCK VSS 20f
Cw_ilim ILIM VSS 20f
Cw_on ON VSS 30f
Cw_onbb ONBB VSS 40f
Cw_vrefb VREFB VSS 30f
Cw_ibm IBM VSS 20f
Cw_ibi IBI VSS 20f

* wire loads: sense lines from the switch array to the limit, about 500 um each
Cw_snsn SNSN VSS 50f
Cw_snsp SNSP VSS 50f

* wire loads: gate straps from the drivers to the switch array
Cw_gtn GTN VSS 500f
Cw_gtp GTP VSS 500f
Cw_gb GB VSS 500f
Cw_gtw GTW VSS 200f
.ends falbuck
