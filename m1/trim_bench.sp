* Spacor trim bench, one mismatch sample
.include m1/header.spice
.include m1/cells.spice
.include /work/main/circuits/channel.sp

* COUNTER
.subckt counter hit_n inhibit rst_n count3 count2 count1 count0 vdd vss
chit_load hit_n vss 7e-15
ainputs [hit_n inhibit rst_n] [hit_d inhibit_d rst_d] counter_inputs
.model counter_inputs adc_bridge in_low={vdd/2} in_high={vdd/2}
acore [hit_d inhibit_d rst_d] [count3_d count2_d count1_d count0_d] counter_core
.model counter_core d_cosim simulation="/work/main/build/counter/counter_cosim.so"
aoutputs [count3_d count2_d count1_d count0_d] [count3 count2 count1 count0] counter_outputs
.model counter_outputs dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends

* BENCH PARAMETERS
.param t4=0 t3=0 t2=0 t1=0 t0=0
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 a9=0 a10=0 a11=0 a12=0 a13=0

* SUPPLY, REFERENCE AND BIAS
vsupply vdd 0 {vdd}
vvref vref_drive 0 0.5
rvref vref_drive vref 1k
iibias 0 ibias 1e-05

* CODE AND CONTROL PINS
vthr3 thr3_drive 0 {1*vdd}
rthr3 thr3_drive thr3 1k
vthr2 thr2_drive 0 {0*vdd}
rthr2 thr2_drive thr2 1k
vthr1 thr1_drive 0 {0*vdd}
rthr1 thr1_drive thr1 1k
vthr0 thr0_drive 0 {0*vdd}
rthr0 thr0_drive thr0 1k
vtrim4 trim4_drive 0 {t4*vdd}
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 {t3*vdd}
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 {t2*vdd}
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 {t1*vdd}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {t0*vdd}
rtrim0 trim0_drive trim0 1k
vinhibit inhibit_drive 0 0
rinhibit inhibit_drive inhibit 1k
vrst rst_drive 0 pwl(0 0 10n 0 10.2n {vdd})
rrst rst_drive rst_n 1k

* DETECTOR
idetector in 0 pwl(0 0 20n 0 22n {a0} 25n {a0} 27n 0 40n 0 42n {a1} 45n {a1} 47n 0 60n 0 62n {a2} 65n {a2} 67n 0 80n 0 82n {a3} 85n {a3} 87n 0 100n 0 102n {a4} 105n {a4} 107n 0 120n 0 122n {a5} 125n {a5} 127n 0 140n 0 142n {a6} 145n {a6} 147n 0 160n 0 162n {a7} 165n {a7} 167n 0 180n 0 182n {a8} 185n {a8} 187n 0 200n 0 202n {a9} 205n {a9} 207n 0 220n 0 222n {a10} 225n {a10} 227n 0 240n 0 242n {a11} 245n {a11} 247n 0 260n 0 262n {a12} 265n {a12} 267n 0 280n 0 282n {a13} 285n {a13} 287n 0)
cdetector in 0 2p

xchannel in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

* READBACK
btemperature temperature 0 v=temper

.option method=gear
.end
