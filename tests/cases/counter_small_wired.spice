.subckt counter hit_n inhibit rst_n count3 count2 count1 count0 vdd vss
x_1_ inhibit vss vss vdd vdd gate_toggle0 sky130_fd_sc_hd__inv_1
x_2_ hit_n gate_toggle0 rst_n vss vss vdd vdd count0 sky130_fd_sc_hd__dfrtn_1
x_3_ count0 vdd vss vss vdd vdd count1 sky130_fd_sc_hd__nand2_1
cwire_hit_n hit_n vss 2.1f
cwire_gate_toggle0 gate_toggle0 vss 0.7f
cwire_count0 count0 vss 2f
cwire_count1 count1 vss 3.2f
.ends counter
