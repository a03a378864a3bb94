* Bench sources and loads for the macro pins

* IREF
* 10 uA from a kit PMOS mirror on its own 1.8 V rail and 1 pF at the pin, with no shunt that takes
* part of the current
.subckt bench_iref IREF VSS
VRAIL rail VSS 1.8
IREFIDEAL pbias VSS 10u
XPD pbias pbias rail rail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM IREF pbias rail rail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPIN IREF VSS 1p
.ends bench_iref

* VTUNE
* through 10 kOhm with 2 pF at the pin
.subckt bench_vtune VTUNE VSS level=0.9
VSET set VSS {level}
RSRC set VTUNE 10k
CPIN VTUNE VSS 2p
.ends bench_vtune

* STATIC PIN
* through 1 kOhm with a 1 ns edge at the given time
.subckt bench_static PIN VSS level=0 start=0 delay=1n
VSET set VSS PWL(0 {start} {delay} {start} {delay+1n} {level})
RSRC set PIN 1k
.ends bench_static

* CLOCK
* through 200 Ohm with 0.2 ns edges
.subckt bench_clock CLK VSS period=20.833n delay=0 high=1.8
VSET set VSS PULSE(0 {high} {delay} 0.2n 0.2n {period/2-0.2n} {period})
RSRC set CLK 200
.ends bench_clock

* OUTPUT LOADS
* each CML output carries 30 fF of kit MIM
.subckt bench_cml_load IP IN QP QN VSS
XCIP IP VSS sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
XCIN IN VSS sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
XCQP QP VSS sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
XCQN QN VSS sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
.ends bench_cml_load
