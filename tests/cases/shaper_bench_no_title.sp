.include circuits/bias.sp
vdd vdd 0 {vdd}
.end
