Sinvio buffer into divider at one carrier frequency

* PARAMETERS
.param fin=2.43g     $ carrier at GP, GN
.param vinpp=0.6     $ differential peak-to-peak at the sources
.param vcm=1.2       $ gate bias of the core
.param kick_i=1 kick_q=0
.param ton=5n tstop=45n
.param enabled=0     $ ENA before ton, raised for the AC point
.param fsig={fin} ampl={vinpp/4}
.csparam fin={fin} ton={ton} tstop={tstop}

* SUPPLIES
Vdd vdd 0 {vdd}
Vstand vstand 0 {vdd}

* ENABLE
Vena enas 0 PWL(0 {vdd*enabled} {ton} {vdd*enabled} {ton+1n} {vdd})
Rena enas ena 1k

* VCMD STAND-IN
* Stands in for sinvio_tail on the bench side only. A kit pfet mirror feeds 50 uA into the 5/0.5
* diode, which is pulled to VSS while ENA is low. It has its own rail, so i_ma and i_off_na count
* the two cells alone.
Iref pbias 0 50u
XP1 pbias pbias vstand vstand sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP2 vcmd pbias vstand vstand sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP3 pbias ena vstand vstand sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 vcmd vcmd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 vcmd enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV ena 0 0 vstand vstand enb sky130_fd_sc_hd__inv_1

* CORE GATE NODE
* The gates keep their bias while ENA is low, which is the leakier case for the buffer.
Venv env 0 PWL(0 0 {ton} 0 {ton+1n} 1)
Bp srcp 0 V='vcm + ampl*v(env)*sin(2*pi*fsig*time)'
Bn srcn 0 V='vcm - ampl*v(env)*sin(2*pi*fsig*time)'
Vacp srcp srcp2 DC 0 AC 0.5
Vacn srcn srcn2 DC 0 AC 0.5 180
Rsp srcp2 gp 100
Rsn srcn2 gn 100
Cgp gp 0 80f
Cgn gn 0 80f
Vmp gp gpin 0
Vmn gn gnin 0

* DEVICES UNDER TEST
Xbuffer gpin gnin dp dn ena vcmd vdd 0 sinvio_buffer
Cdetp dp 0 15f   $ peak detector, estimated
Cdetn dn 0 15f
Xdivider dp dn ip in qp qn ena vdd 0 sinvio_divider

* OUTPUT LOADS
XCip ip 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
XCin in 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
XCqp qp 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
XCqn qn 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1

* START
* The cells are symmetric, so a balanced power-up would start only from round-off. A 20 uA pulse
* into IP or QP while the bias comes up stands in for mismatch and sets the first state.
Ikicki 0 ip PULSE(0 {20u*kick_i} {ton} 0.1n 0.1n 5n 1)
Ikickq 0 qp PULSE(0 {20u*kick_q} {ton} 0.1n 0.1n 5n 1)

.control
* INPUT CAPACITANCE
alterparam enabled=1
reset
ac lin 1 $&fin $&fin
let yin = i(vmp)/v(gpin)
let cin_ff = 1e15*imag(yin)/(2*pi*frequency)
print cin_ff

* RUNNING
alterparam enabled=0
reset
save v(dp) v(dn) v(ip) v(in) v(qp) v(qn) i(vdd)
tran 2p $&tstop
let tsettle = tstop - 15e-9
let tw1 = tsettle + 5e-9
let tw2 = tsettle + 10e-9
let vd = v(dp) - v(dn)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* SWING
meas tran d1max max vd from=$&tsettle to=$&tw1
meas tran d1min min vd from=$&tsettle to=$&tw1
meas tran d2max max vd from=$&tw1 to=$&tw2
meas tran d2min min vd from=$&tw1 to=$&tw2
meas tran d3max max vd from=$&tw2 to=$&tstop
meas tran d3min min vd from=$&tw2 to=$&tstop
let swing1 = d1max - d1min
let swing2 = d2max - d2min
let swing3 = d3max - d3min
let swing12 = (swing1 + swing2 - abs(swing1 - swing2))/2
let swing_min_mvpp = 500*(swing12 + swing3 - abs(swing12 - swing3))
print swing_min_mvpp

meas tran imax max vi from=$&tsettle to=$&tstop
meas tran imin min vi from=$&tsettle to=$&tstop
let div_swing_mvpp = 1000*(imax - imin)
print div_swing_mvpp

* CROSSINGS
meas tran tin_first when vd=0 rise=1 td=$&tsettle
meas tran tin_last when vd=0 rise=25 td=$&tsettle
meas tran ti_first when vi=0 rise=1 td=$&tsettle
meas tran ti_last when vi=0 rise=13 td=$&tsettle
meas tran tq_next when vq=0 rise=1 td=$&ti_first
let period_in = (tin_last - tin_first)/24
let period_i = (ti_last - ti_first)/12
let div_ratio = period_i/period_in
let iq_phase_deg = 360*(tq_next - ti_first)/period_i
print div_ratio iq_phase_deg

* SUPPLY CURRENT
let toffend = ton - 1e-9
meas tran idd_off avg i(vdd) from=1e-9 to=$&toffend
meas tran idd_on avg i(vdd) from=$&tsettle to=$&tstop
let i_ma = -1000*idd_on
let i_off_na = -1e9*idd_off
print i_ma i_off_na
.endc

.end
