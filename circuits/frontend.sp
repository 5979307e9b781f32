.subckt frontend in vref ibias hit_n nbias ncas pbias pcas vdd vss
xbias ibias nbias ncas pbias pcas vclh vcll vdd vss bias
xinput in g x fire nbias ncas pbias pcas vclh vcll vdd vss cg_input
xamp vref in g pbias vdd vss fb_amp
xgain x hit_n fire vdd vss gain_stage

* ESTIMATED WIRE LOADS
cx x vss 5f   $ estimate
cg g vss 5f   $ estimate
cnbias nbias vss 20f   $ estimate, line to the DACs
cncas ncas vss 20f   $ estimate
cpbias pbias vss 20f   $ estimate
cpcas pcas vss 20f   $ estimate
cvclh vclh vss 10f   $ estimate
cvcll vcll vss 10f   $ estimate
.ends
