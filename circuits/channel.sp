.subckt channel in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd vss
xfrontend in vref ibias raw_n nbias ncas pbias pcas vdd vss frontend
xshaper raw_n hit_n nbias pbias vdd vss hit_shaper
xthreshold in thr3 thr2 thr1 thr0 pbias pcas vdd vss threshold_dac
xtrim in trim4 trim3 trim2 trim1 trim0 nbias ncas pbias pcas vdd vss trim_dac
xcounter hit_n inhibit rst_n count3 count2 count1 count0 vdd vss counter

* ESTIMATED WIRE LOADS
cin in vss 100f   $ bump and route to the input, estimate
craw raw_n vss 5f   $ route from the gain stage to the shaper beside the core, estimate
chit hit_n vss 5f   $ route from the shaper to the counter, estimate
.ends
