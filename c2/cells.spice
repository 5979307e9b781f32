* The cells of bench trim
* frontend, extracted by Magic
.subckt frontend in vref ibias hit_n nbias ncas pbias pcas vdd vss
X0 x vclh vss x sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 xinput_stackmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X2 xamp_mirror vref xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X3 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X4 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X5 xbias_vm vclh vclh xbias_vm sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X6 vclh vclh xbias_vm xbias_vm sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X7 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X8 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X9 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X10 xinput_sinkmid ncas in vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X11 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X12 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X13 xbias_pn pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X14 vcll vcll xbias_vm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X15 xbias_pref pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X16 xamp_tail in g xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X17 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X18 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X19 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X20 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X21 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X22 xbias_nref nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X23 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X24 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X25 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X26 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X27 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=34.0518 ps=273.12 w=2 l=4
X28 xgain_y x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X29 in g x vss sky130_fd_pr__nfet_01v8_lvt ad=1.595 pd=11.58 as=0.7975 ps=5.79 w=5.5 l=0.25
X30 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X31 vdd pbias xbias_pn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X32 vss xbias_vm xbias_vm vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.3
X33 xbias_pq pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X34 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X35 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X36 ncas ncas vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X37 pcas ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X38 nbias pcas xbias_pn vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X39 vdd pbias xamp_tbn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X40 xamp_tail vref xamp_mirror xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X41 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X42 g in xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X43 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X44 vdd xamp_ptail xamp_ptail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X45 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X46 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X47 pbias pcas xbias_pref vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X48 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=97.1036 ps=706.79999 w=4 l=4
X49 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X50 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X51 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X52 xamp_tail xamp_tail xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=51.33 ps=366.17999 w=7 l=0.25
X53 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X54 vss xbias_nweak xbias_nweak vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X55 vcll vcll xbias_vm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X56 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=4
X57 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.5
X58 xbias_vm xbias_vm vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0.2436 ps=2.26 w=0.84 l=0.3
X59 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X60 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=4
X61 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=4
X62 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X63 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X64 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0 ps=0 w=0.6 l=0.3
X65 in g x vss sky130_fd_pr__nfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.25
X66 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=4
X67 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=4
X68 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X69 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X70 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X71 xbias_pweak nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X72 vss ibias pbias vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X73 xinput_switchmid fire xinput_switchleg vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X74 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X75 vss vclh x x sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X76 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=4
X77 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X78 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X79 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X80 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X81 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X82 g g vss vss sky130_fd_pr__nfet_01v8 ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.6
X83 vclh vclh xbias_vm xbias_vm sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X84 xbias_vm vclh vclh xbias_vm sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X85 vss ibias ibias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X86 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=4
X87 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X88 xamp_tail vref xamp_mirror xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X89 fire xgain_z vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X90 vss ibias ibias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X91 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=4
X92 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X93 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X94 xgain_y x vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0.2436 ps=2.26 w=0.84 l=0.3
X95 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X96 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X97 fire xgain_z vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X98 vdd xbias_pweak xbias_pweak vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X99 xamp_mirror vref xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X100 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X101 nbias ncas xbias_nref vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X102 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X103 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=4
X104 vclh xbias_nweak vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X105 xbias_pweak xbias_pweak vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X106 xamp_tail vref xamp_mirror xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X107 ibias ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X108 in ncas xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X109 xamp_tail xamp_tail xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.58 as=0 ps=0 w=7 l=0.25
X110 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X111 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X112 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X113 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X114 pbias ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X115 nbias pcas xbias_pn vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X116 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0 ps=0 w=0.6 l=0.3
X117 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X118 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X119 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X120 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=4
X121 xamp_tail in g xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X122 g in xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X123 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.3
X124 xbias_nref nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X125 xbias_nweak pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X126 xbias_pref pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X127 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X128 xbias_pref pcas pbias vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X129 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X130 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X131 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X132 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X133 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X134 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X135 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=4
X136 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=4
X137 xgain_z xgain_y vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X138 xbias_pref pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X139 xinput_switchleg pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X140 vdd pbias xamp_tbn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X141 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X142 in ncas xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X143 vdd pbias xbias_pn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X144 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X145 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X146 xamp_tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X147 vdd xbias_vm xbias_vm vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X148 xbias_vm vclh vclh xbias_vm sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X149 vclh vclh xbias_vm xbias_vm sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X150 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=4
X151 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=4
X152 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X153 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X154 vss nbias xbias_nref vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X155 pbias ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X156 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X157 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X158 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X159 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X160 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=4
X161 xamp_tail vref xamp_mirror xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X162 xgain_z xgain_y vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.3
X163 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X164 xinput_sinkmid ncas in vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X165 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X166 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X167 pbias pcas xbias_pref vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X168 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=4
X169 hit_n fire vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X170 vdd pbias xbias_pref vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X171 vcll xbias_pweak vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X172 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X173 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X174 g in xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X175 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X176 xbias_pn pcas nbias vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X177 nbias pcas xbias_pn vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X178 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=4
X179 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X180 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X181 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X182 xinput_loadmid pbias xinput_stackmid vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X183 vss x xgain_y vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.3
X184 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X185 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X186 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X187 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X188 vss ibias ibias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X189 pbias pcas xbias_pref vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X190 xbias_pn pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X191 vss ibias pbias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X192 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X193 xamp_tail xamp_ptail vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X194 ibias ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X195 ncas pcas xbias_pq vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X196 vdd pbias xinput_switchmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X197 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X198 x g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.7975 pd=5.79 as=1.595 ps=11.58 w=5.5 l=0.25
X199 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X200 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=4
X201 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X202 vss xamp_tbn xamp_tbn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X203 xbias_vm xbias_vm vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X204 vclh vclh xbias_vm xbias_vm sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X205 xbias_vm vclh vclh xbias_vm sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X206 g in xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X207 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=4
X208 xbias_vm vcll vcll vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X209 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X210 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X211 in ncas xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X212 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=4
X213 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X214 xbias_nref nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X215 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=4
X216 vss ibias pbias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X217 xamp_mirror vref xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X218 vdd x xgain_y vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X219 x g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.25
X220 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=4
X221 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=4
X222 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X223 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X224 vdd pbias xamp_tbn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X225 vdd vcll x vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X226 xinput_sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X227 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=4
X228 vdd pbias xbias_pn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X229 xamp_mirror vref xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X230 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X231 xbias_pn pcas nbias vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X232 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X233 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X234 xamp_tbn pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X235 xamp_tail in g xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X236 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X237 xinput_loadmid pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=4
X238 vdd xbias_pweak vcll vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X239 vdd pbias xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X240 xamp_tail in g xamp_tail sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.25
X241 xamp_ptail xamp_tbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X242 xbias_pref pcas pbias vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X243 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X244 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X245 xinput_loadmid pcas x vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X246 vdd xamp_ptail xamp_tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X247 hit_n fire vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X248 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X249 xbias_vm vcll vcll vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X250 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X251 x pcas xinput_loadmid vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X252 vdd pbias xbias_pref vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X253 vss nbias xbias_nref vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X254 vss nbias xinput_sinkmid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X255 xbias_nweak xbias_nweak vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X256 g xamp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.3
X257 vss xamp_mirror xamp_mirror vss sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.3
X258 vss xbias_nweak vclh vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
Cw0 fire g 6.01e-18
Cw1 fire hit_n 6.5675e-16
Cw2 fire pcas 5.0924e-16
Cw3 fire vclh 1.7244e-16
Cw4 fire vdd 1.00655e-15
Cw5 fire vss 3.04255e-15
Cw6 fire x 7.9969e-16
Cw7 fire xamp_mirror 1.1205e-16
Cw8 fire xamp_tail 2.65e-18
Cw9 fire xbias_vm 4.3069e-16
Cw10 fire xgain_y 6.23e-18
Cw11 fire xgain_z 1.05379e-15
Cw12 fire xinput_loadmid 2.46125e-15
Cw13 fire xinput_switchleg 1.909e-17
Cw14 fire xinput_switchmid 1.859e-17
Cw15 g in 2.01432e-15
Cw16 g nbias 5.68e-17
Cw17 g ncas 4.5802e-16
Cw18 g pbias 1.8266e-16
Cw19 g pcas 1.9859e-16
Cw20 g vclh 5.14e-17
Cw21 g vcll 2.35507e-15
Cw22 g vdd 1.8512e-16
Cw23 g vref 2.444e-17
Cw24 g vss 1.45554e-14
Cw25 g x 7.371e-16
Cw26 g xamp_mirror 1.82308e-15
Cw27 g xamp_ptail 3.9282e-16
Cw28 g xamp_tail 1.06055e-14
Cw29 g xamp_tbn 2.16546e-15
Cw30 g xbias_nweak 1.7265e-16
Cw31 g xbias_pn 1.3387e-16
Cw32 g xbias_pq 1.13534e-15
Cw33 g xbias_pref 1.2505e-16
Cw34 g xbias_pweak 2.2733e-16
Cw35 g xbias_vm 1.1302e-16
Cw36 g xgain_z 1.51e-18
Cw37 g xinput_loadmid 2.0244e-16
Cw38 g xinput_switchleg 4.85e-18
Cw39 g xinput_switchmid 1.2151e-16
Cw40 hit_n pcas 2.63e-17
Cw41 hit_n vclh 2.575e-17
Cw42 hit_n vdd 1.03184e-15
Cw43 hit_n vss 1.05784e-15
Cw44 hit_n x 6.592e-17
Cw45 hit_n xamp_mirror 3.852e-17
Cw46 hit_n xbias_vm 1.5769e-16
Cw47 hit_n xgain_y 1.31e-18
Cw48 hit_n xgain_z 1.18095e-15
Cw49 hit_n xinput_loadmid 1.21988e-15
Cw50 ibias nbias 6.2144e-16
Cw51 ibias ncas 1.515e-17
Cw52 ibias pbias 5.72728e-15
Cw53 ibias pcas 4.6062e-16
Cw54 ibias vclh 8.581e-17
Cw55 ibias vss 2.99436e-14
Cw56 ibias xbias_nref 1.6135e-16
Cw57 ibias xbias_nweak 7.8114e-16
Cw58 ibias xbias_pweak 1.6563e-16
Cw59 ibias xinput_sinkmid 2.6509e-16
Cw60 in nbias 3.4778e-16
Cw61 in ncas 2.01464e-15
Cw62 in pbias 9.2049e-16
Cw63 in pcas 2.1273e-16
Cw64 in vclh 3.7655e-16
Cw65 in vcll 6.1981e-16
Cw66 in vdd 6.0782e-16
Cw67 in vref 2.8e-15
Cw68 in vss 1.02016e-14
Cw69 in x 4.66938e-15
Cw70 in xamp_mirror 6.3594e-16
Cw71 in xamp_ptail 3.006e-17
Cw72 in xamp_tail 5.33409e-15
Cw73 in xbias_nref 8.4825e-16
Cw74 in xbias_nweak 1.3721e-16
Cw75 in xbias_pn 1.8321e-16
Cw76 in xbias_pq 1.865e-17
Cw77 in xbias_pref 9.131e-17
Cw78 in xbias_vm 1.16786e-15
Cw79 in xinput_loadmid 3.6197e-16
Cw80 in xinput_sinkmid 6.54485e-15
Cw81 in xinput_switchmid 4.24464e-15
Cw82 nbias ncas 1.01963e-15
Cw83 nbias pbias 9.1777e-16
Cw84 nbias pcas 8.1832e-16
Cw85 nbias vclh 3.77296e-15
Cw86 nbias vcll 7.9277e-16
Cw87 nbias vdd 2.9011e-16
Cw88 nbias vss 6.52502e-14
Cw89 nbias x 9.36e-18
Cw90 nbias xbias_nref 4.5408e-15
Cw91 nbias xbias_nweak 1.78611e-15
Cw92 nbias xbias_pn 4.48769e-15
Cw93 nbias xbias_pq 1.35557e-15
Cw94 nbias xbias_pref 9.601e-17
Cw95 nbias xbias_pweak 2.06507e-15
Cw96 nbias xbias_vm 1.25e-18
Cw97 nbias xinput_sinkmid 5.42845e-15
Cw98 nbias xinput_switchmid 1.3831e-16
Cw99 ncas pbias 1.9654e-16
Cw100 ncas pcas 1.5364e-16
Cw101 ncas vclh 1.0456e-16
Cw102 ncas vcll 8.8709e-16
Cw103 ncas vdd 8.2184e-16
Cw104 ncas vss 1.10526e-14
Cw105 ncas x 4.04e-18
Cw106 ncas xbias_nref 3.5702e-16
Cw107 ncas xbias_nweak 1.2874e-16
Cw108 ncas xbias_pn 4.127e-17
Cw109 ncas xbias_pq 2.31427e-15
Cw110 ncas xbias_pref 5.167e-17
Cw111 ncas xbias_pweak 8.1855e-16
Cw112 ncas xbias_vm 1.0812e-16
Cw113 ncas xinput_sinkmid 1.81793e-15
Cw114 ncas xinput_switchmid 2.867e-17
Cw115 pbias pcas 4.0637e-15
Cw116 pbias vclh 1.7293e-16
Cw117 pbias vcll 2.8018e-16
Cw118 pbias vdd 6.99118e-14
Cw119 pbias vss 3.45135e-14
Cw120 pbias x 1.4566e-16
Cw121 pbias xamp_mirror 3.1563e-16
Cw122 pbias xamp_ptail 1.1777e-16
Cw123 pbias xamp_tail 2.3981e-16
Cw124 pbias xamp_tbn 4.67401e-15
Cw125 pbias xbias_nref 1.0416e-16
Cw126 pbias xbias_nweak 1.21508e-15
Cw127 pbias xbias_pn 4.07317e-15
Cw128 pbias xbias_pq 8.1476e-16
Cw129 pbias xbias_pref 1.47153e-14
Cw130 pbias xbias_pweak 5.4437e-16
Cw131 pbias xinput_loadmid 9.84103e-15
Cw132 pbias xinput_sinkmid 2.03868e-15
Cw133 pbias xinput_stackmid 6.469e-16
Cw134 pbias xinput_switchmid 5.02328e-15
Cw135 pcas vclh 3.3351e-16
Cw136 pcas vcll 1.38181e-15
Cw137 pcas vdd 8.7272e-15
Cw138 pcas vss 1.17983e-14
Cw139 pcas x 9.9837e-16
Cw140 pcas xamp_mirror 3.5163e-16
Cw141 pcas xamp_ptail 2.1851e-16
Cw142 pcas xamp_tail 1.4537e-15
Cw143 pcas xamp_tbn 1.4845e-16
Cw144 pcas xbias_nref 1.94199e-15
Cw145 pcas xbias_nweak 1.2119e-16
Cw146 pcas xbias_pn 9.4959e-16
Cw147 pcas xbias_pq 7.122e-17
Cw148 pcas xbias_pref 2.6684e-16
Cw149 pcas xbias_pweak 1.31905e-15
Cw150 pcas xbias_vm 1.9992e-16
Cw151 pcas xgain_y 2.241e-17
Cw152 pcas xgain_z 2.369e-17
Cw153 pcas xinput_loadmid 8.031e-16
Cw154 pcas xinput_sinkmid 7.456e-17
Cw155 pcas xinput_switchleg 2.472e-17
Cw156 pcas xinput_switchmid 2.2508e-16
Cw157 vclh vcll 1.0327e-16
Cw158 vclh vdd 5.097e-16
Cw159 vclh vss 1.65472e-14
Cw160 vclh x 1.1423e-15
Cw161 vclh xamp_mirror 4.4128e-16
Cw162 vclh xbias_nref 3.885e-17
Cw163 vclh xbias_nweak 3.08247e-15
Cw164 vclh xbias_pn 9.2944e-16
Cw165 vclh xbias_pq 3.703e-17
Cw166 vclh xbias_pref 1.1164e-16
Cw167 vclh xbias_vm 5.87056e-15
Cw168 vclh xinput_loadmid 8.31e-18
Cw169 vclh xinput_sinkmid 4.896e-17
Cw170 vclh xinput_switchmid 1.354e-16
Cw171 vcll vdd 5.21162e-15
Cw172 vcll vss 4.86599e-15
Cw173 vcll x 3.5748e-16
Cw174 vcll xamp_mirror 1.9866e-16
Cw175 vcll xamp_ptail 2.1752e-16
Cw176 vcll xamp_tbn 2.87e-18
Cw177 vcll xbias_nref 1.94e-18
Cw178 vcll xbias_nweak 6.90976e-15
Cw179 vcll xbias_pn 5.75239e-15
Cw180 vcll xbias_pq 7.154e-17
Cw181 vcll xbias_pref 4.752e-17
Cw182 vcll xbias_pweak 2.57373e-15
Cw183 vcll xbias_vm 3.3501e-15
Cw184 vcll xinput_loadmid 4.65e-18
Cw185 vcll xinput_switchleg 9.62e-18
Cw186 vcll xinput_switchmid 2.1387e-16
Cw187 vdd vref 1.542e-17
Cw188 vdd vss 2.2464e-13
Cw189 vdd x 2.91441e-15
Cw190 vdd xamp_mirror 3.1859e-16
Cw191 vdd xamp_ptail 1.80709e-14
Cw192 vdd xamp_tail 2.3945e-14
Cw193 vdd xamp_tbn 3.2074e-15
Cw194 vdd xbias_nweak 1.0954e-15
Cw195 vdd xbias_pn 4.16773e-15
Cw196 vdd xbias_pq 7.5797e-16
Cw197 vdd xbias_pref 1.30261e-14
Cw198 vdd xbias_pweak 4.62474e-15
Cw199 vdd xbias_vm 4.04328e-15
Cw200 vdd xgain_y 1.90565e-15
Cw201 vdd xgain_z 1.44003e-15
Cw202 vdd xinput_loadmid 3.93894e-14
Cw203 vdd xinput_stackmid 4.4482e-16
Cw204 vdd xinput_switchleg 2.6704e-16
Cw205 vdd xinput_switchmid 2.67297e-15
Cw206 vref vss 9.0083e-16
Cw207 vref xamp_mirror 1.13637e-15
Cw208 vref xamp_ptail 1.994e-17
Cw209 vref xamp_tail 3.07313e-15
Cw210 vref xinput_loadmid 3.3023e-16
Cw211 vss x 7.04604e-15
Cw212 vss xamp_mirror 1.77278e-14
Cw213 vss xamp_ptail 6.46841e-15
Cw214 vss xamp_tail 2.01075e-14
Cw215 vss xamp_tbn 8.00361e-15
Cw216 vss xbias_nref 9.51051e-15
Cw217 vss xbias_nweak 9.38131e-15
Cw218 vss xbias_pn 5.65955e-15
Cw219 vss xbias_pq 2.71529e-15
Cw220 vss xbias_pref 3.73015e-15
Cw221 vss xbias_pweak 6.41061e-15
Cw222 vss xbias_vm 8.85008e-15
Cw223 vss xgain_y 2.48919e-15
Cw224 vss xgain_z 1.80738e-15
Cw225 vss xinput_loadmid 9.73048e-15
Cw226 vss xinput_sinkmid 3.36014e-14
Cw227 vss xinput_stackmid 1.1224e-16
Cw228 vss xinput_switchleg 2.3545e-16
Cw229 vss xinput_switchmid 2.6555e-15
Cw230 x xamp_mirror 3.8346e-16
Cw231 x xbias_pn 1.177e-17
Cw232 x xbias_pq 1.46e-18
Cw233 x xbias_pref 1.8762e-16
Cw234 x xbias_vm 1.88047e-15
Cw235 x xgain_y 5.7788e-16
Cw236 x xgain_z 3.0343e-16
Cw237 x xinput_loadmid 5.93335e-15
Cw238 x xinput_switchleg 3.3406e-16
Cw239 x xinput_switchmid 2.6921e-16
Cw240 xamp_mirror xamp_ptail 1.13627e-15
Cw241 xamp_mirror xamp_tail 1.29549e-14
Cw242 xamp_mirror xamp_tbn 4.962e-17
Cw243 xamp_mirror xbias_nweak 1.7395e-16
Cw244 xamp_mirror xbias_pn 3.5678e-16
Cw245 xamp_mirror xbias_pq 2.52e-18
Cw246 xamp_mirror xbias_pref 2.2429e-16
Cw247 xamp_mirror xbias_pweak 1.30155e-15
Cw248 xamp_mirror xbias_vm 3.89e-18
Cw249 xamp_mirror xgain_z 3.76e-18
Cw250 xamp_mirror xinput_loadmid 2.4848e-16
Cw251 xamp_mirror xinput_switchmid 3.1898e-16
Cw252 xamp_ptail xamp_tail 9.84871e-15
Cw253 xamp_ptail xamp_tbn 4.2017e-16
Cw254 xamp_ptail xbias_nweak 1.199e-16
Cw255 xamp_ptail xbias_pn 1.3881e-16
Cw256 xamp_ptail xbias_pq 3.84073e-15
Cw257 xamp_ptail xbias_pref 8.091e-17
Cw258 xamp_ptail xbias_pweak 2.23499e-15
Cw259 xamp_ptail xinput_loadmid 1.0217e-15
Cw260 xamp_ptail xinput_stackmid 1.267e-17
Cw261 xamp_ptail xinput_switchmid 4.8262e-16
Cw262 xamp_tail xbias_pref 2.0697e-16
Cw263 xamp_tail xbias_vm 9.29e-18
Cw264 xamp_tail xgain_y 1.673e-17
Cw265 xamp_tail xgain_z 1.565e-17
Cw266 xamp_tail xinput_loadmid 1.01832e-15
Cw267 xamp_tail xinput_switchmid 3.2774e-16
Cw268 xamp_tbn xbias_nweak 1.2785e-16
Cw269 xamp_tbn xbias_pn 5.82202e-15
Cw270 xamp_tbn xbias_pq 6.81629e-15
Cw271 xamp_tbn xbias_pref 2.80761e-15
Cw272 xamp_tbn xbias_pweak 8.735e-16
Cw273 xamp_tbn xinput_loadmid 6.02666e-15
Cw274 xamp_tbn xinput_switchmid 1.1502e-16
Cw275 xbias_nref xbias_nweak 1.3216e-16
Cw276 xbias_nref xbias_pweak 2.48633e-15
Cw277 xbias_nref xinput_sinkmid 9.80214e-15
Cw278 xbias_nweak xbias_pn 1.8366e-15
Cw279 xbias_nweak xbias_pq 4.2423e-16
Cw280 xbias_nweak xbias_pref 9.696e-17
Cw281 xbias_nweak xbias_pweak 1.07504e-14
Cw282 xbias_nweak xinput_loadmid 1.3029e-16
Cw283 xbias_nweak xinput_sinkmid 1.3334e-16
Cw284 xbias_nweak xinput_switchmid 1.46e-18
Cw285 xbias_pn xbias_pq 2.22472e-15
Cw286 xbias_pn xbias_pref 7.71845e-15
Cw287 xbias_pn xbias_pweak 1.3144e-16
Cw288 xbias_pn xinput_loadmid 1.31286e-15
Cw289 xbias_pn xinput_switchmid 2.8296e-16
Cw290 xbias_pq xbias_pref 3.4816e-16
Cw291 xbias_pq xbias_pweak 1.13405e-15
Cw292 xbias_pq xinput_loadmid 1.2939e-16
Cw293 xbias_pq xinput_switchmid 8.0489e-16
Cw294 xbias_pref xbias_pweak 9.352e-17
Cw295 xbias_pref xbias_vm 2.78e-18
Cw296 xbias_pref xinput_loadmid 1.15765e-14
Cw297 xbias_pref xinput_switchmid 2.47564e-15
Cw298 xbias_pweak xinput_loadmid 3.582e-17
Cw299 xbias_pweak xinput_sinkmid 3.0203e-16
Cw300 xbias_pweak xinput_switchmid 6.9185e-16
Cw301 xbias_vm xgain_y 1.89631e-15
Cw302 xbias_vm xgain_z 2.58965e-15
Cw303 xbias_vm xinput_loadmid 3.9212e-16
Cw304 xbias_vm xinput_sinkmid 1.19e-18
Cw305 xbias_vm xinput_switchleg 2.21e-18
Cw306 xbias_vm xinput_switchmid 1.07e-18
Cw307 xgain_y xgain_z 4.1556e-16
Cw308 xgain_y xinput_loadmid 3.75e-18
Cw309 xgain_z xinput_loadmid 3.9027e-16
Cw310 xinput_loadmid xinput_stackmid 8.174e-17
Cw311 xinput_loadmid xinput_switchleg 4.787e-17
Cw312 xinput_loadmid xinput_switchmid 2.021e-16
Cw313 xinput_switchleg xinput_switchmid 4.5446e-16
Cfb hit_n x 2f
.ends frontend

* threshold_dac
.subckt threshold_dac out b3 b2 b1 b0 pbias pcas vdd vss
xunit1 mid1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2 mid2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3 mid3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit4 mid4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit5 mid5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit6 mid6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit7 mid7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit8 mid8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit9 mid9 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit10 mid10 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit11 mid11 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit12 mid12 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit13 mid13 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit14 mid14 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit15 mid15 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit16 mid16 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode1 leg1 pcas mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode2 leg2 pcas mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode3 leg3 pcas mid3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode4 leg4 pcas mid4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode5 leg5 pcas mid5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode6 leg6 pcas mid6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode7 leg7 pcas mid7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode8 leg8 pcas mid8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode9 leg9 pcas mid9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode10 leg10 pcas mid10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode11 leg11 pcas mid11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode12 leg12 pcas mid12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode13 leg13 pcas mid13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode14 leg14 pcas mid14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode15 leg15 pcas mid15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode16 leg16 pcas mid16 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch1 leg1 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch2 leg2 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch3 leg3 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch4 leg4 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch5 leg5 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch6 leg6 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch7 leg7 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch8 leg8 b3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch9 leg9 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch10 leg10 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch11 leg11 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch12 leg12 b2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch13 leg13 b1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch14 leg14 b1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch15 leg15 b0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch16 leg16 vss out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out vss 20f
cpbias pbias vss 10f
cpcas pcas vss 10f
.ends threshold_dac

* trim_dac
.subckt trim_dac out t4 t3 t2 t1 t0 nbias ncas pbias pcas vdd vss
xunit3_1 mid3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode3 leg3 pcas mid3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch3 leg3 t3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2_1 stack2_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2_2 mid2 pbias stack2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode2 leg2 pcas mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch2 leg2 t2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1_1 stack1_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit1_2 stack1_2 pbias stack1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit1_3 stack1_3 pbias stack1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit1_4 mid1 pbias stack1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode1 leg1 pcas mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch1 leg1 t1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit0_1 stack0_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit0_2 stack0_2 pbias stack0_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit0_3 stack0_3 pbias stack0_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit0_4 stack0_4 pbias stack0_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit0_5 stack0_5 pbias stack0_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit0_6 stack0_6 pbias stack0_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit0_7 stack0_7 pbias stack0_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit0_8 mid0 pbias stack0_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode0 leg0 pcas mid0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch0 leg0 t0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink1 sinkmid1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkcascode1 sinkleg1 ncas sinkmid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkswitch1 out t4 sinkleg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink2 sinkmid2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkcascode2 sinkleg2 ncas sinkmid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkswitch2 out t4 sinkleg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out vss 10f
.ends trim_dac
