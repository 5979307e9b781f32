Shaper bench case, one fall of raw_n
.include circuits/bias.sp
vdd vdd 0 {vdd}
xdut raw_n hit_n nbias pbias vdd 0 hit_shaper
.include /opt/pdk/absolute.spice
.end
