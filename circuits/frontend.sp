.subckt frontend in vref ibias raw_n nbias ncas pbias pcas vdd vss
xbias ibias nbias ncas pbias pcas vclh vcll vm vdd vss bias
xinput in g x fire nbias ncas pbias pcas vclh vcll vm vdd vss cg_input
xamp vref in g pbias vdd vss fb_amp
xgain x raw_n fire vdd vss gain_stage
.ends
