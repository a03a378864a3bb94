Sinvio divider I/Q phase: buffer into divider at one carrier frequency

.include benches/pins.spice

* PARAMETERS
.param fin=2.43g
.param gate_vppd=0.335      $ about 520 mVppd at DP, DN at tt, under the buffer's least final swing
.param tramp=2n             $ carrier amplitude ramp
.param tstop=8n
.param tsave=3.5n           $ the divider has locked to within 0.02 deg by 3 ns
.csparam tstop={tstop} tsave={tsave}

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS AND ENABLE
* ENA is high in the operating point, so VBG and VCMD have settled when the carrier starts. FC stays
* low. The resistor stands in for the core's 2.5 mA at TAIL.
XIREF iref 0 bench_iref
XENA ena 0 bench_static start={vdd} level={vdd}
XFC fc 0 bench_static level=0
Rcore vdd tail 500
Xtail iref ena fc tail vbg vcmd vvar vdd 0 sinvio_tail

* CARRIER
* The sources sit on VBG like the core's gate nodes, with 100 Ohm and the gate node's 80 fF.
Bp srcp vbg V='gate_vppd/4*min(time/tramp, 1)*sin(2*pi*fin*time)'
Bn srcn vbg V='-gate_vppd/4*min(time/tramp, 1)*sin(2*pi*fin*time)'
Rsp srcp gp 100
Rsn srcn gn 100
Cgp gp 0 80f
Cgn gn 0 80f

* DEVICES UNDER TEST
Xbuffer gp gn dp dn ena vcmd vdd 0 sinvio_buffer
Xpeak dp dn vpk vth ena vdd 0 sinvio_peakdet
Xdivider dp dn ip in qp qn ena vdd 0 sinvio_divider
Xload ip in qp qn 0 bench_cml_load

* START
* The divider is balanced in the operating point. Holding IP 10 mV above IN there sets its first state,
* so that a run without mismatch does not wait on round-off.
.ic v(ip)={vdd-0.17} v(in)={vdd-0.18}

.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn) v(ip) v(in) v(qp) v(qn)
tran 10p $&tstop $&tsave
let vd = v(dp) - v(dn)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata divider.txt vd vi vq
.endc

.end
