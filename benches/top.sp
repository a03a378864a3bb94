Sinvio whole circuit from EN at mid-band

.include top/sinvio.spice
.include benches/pins.spice
* The default case is the one whose READY comes latest: CLK at 32.001 MHz, EN just before a rising edge.
.param clk_mhz=32.001 en_phase=0 settle=1
.param clk_period={1u/clk_mhz}
.param en_time=1.5n
* EN crosses half supply 0.5 ns before a rising CLK edge (0), 0.5 ns after one (1) or 0.5 ns before a
* falling one (2). CLK starts high in case 2, so that its first edge falls.
.param clk_low={en_phase == 2 ? vdd : 0}
.param clk_high={en_phase == 2 ? 0 : vdd}
.param clk_delay={en_phase == 1 ? en_time-0.6n : en_time+0.4n}
.param stop_time={en_time+0.6u}
.csparam stop_time={stop_time} settle={settle} ready_high={0.9*vdd}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 bench_iref
XEN en 0 bench_static level={vdd} delay={en_time-0.5n}
VCLK clkset 0 PULSE({clk_low} {clk_high} {clk_delay} 0.2n 0.2n {clk_period/2-0.2n} {clk_period})
RCLK clkset clk 200
XVT vtune 0 bench_vtune level=0.9
XB2 b2 0 bench_static start={vdd} level={vdd}
XB1 b1 0 bench_static level=0
XB0 b0 0 bench_static level=0

* MACRO AND LOADS
* The control logic runs in co-simulation. The ctrl bench checks its kit cells as transistors against
* the same EN and CLK phases.
XDUT vdd 0 b2 b1 b0 vtune iref ena fc clkg cmp ip in qp qn sinvio_analog
XCTRL en clk cmp ena fc clkg ready vdd 0 sinvio_ctrl_cosim
XREADY ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
CREADY ready 0 10f
XLOAD ip in qp qn 0 bench_cml_load

* START
* The macro starts powered down, with no initial condition. Once the core turns on, taken as its
* gates standing 0.3 V above its sources, 0.54 fC a side at the gates starts the tank, a differential
* step of 0.8 to 1.7 mV over the corners. The latch node only charges, in about 50 ps, so the step is
* given once.
.param kick_cap=0.54f
Blatch latch 0 I='-20m*(1-v(latch))*(1+tanh((v(xdut.gp)+v(xdut.gn)-v(xdut.sp)-v(xdut.sn)-0.6)/0.02))/2'
Clatch latch 0 1p
Bkickp kickp 0 V='v(latch)'
Bkickn kickn 0 V='-v(latch)'
Ckickp kickp xdut.gp {kick_cap}
Ckickn kickn xdut.gn {kick_cap}

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn) v(ip) v(in) v(qp) v(qn) i(vdd)
save v(vdd) v(xdut.sp) v(xdut.sn) v(vtune) v(b0) v(b1) v(b2) v(xdut.xbuf.tail)
save v(xdut.xbank.ap0) v(xdut.xbank.an0) v(xdut.xbank.ap1) v(xdut.xbank.an1)
save v(xdut.xbank.ap2) v(xdut.xbank.an2) v(xdut.xvar.varp) v(xdut.xvar.varn)

* READY-ONLY RUNS
* Such a run halts once READY is high and then runs 50 ns more, from which the post takes the final
* amplitude. delete all also drops the save list, which the running analysis no longer reads.
if settle = 0
  stop when v(ready) > $&ready_high
end
tran 10p $&stop_time
if settle = 0
  let ready_stop = time[length(time) - 1] + 50n
  delete all
  stop when time > $&ready_stop
  resume
end

* WAVEFORMS
* Both files keep the simulator's own time points. linearize would run on to the analysis' stop
* time, past the end of a READY-only run.
wrdata stress.txt v(en) v(vdd) v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn) v(xdut.dp) v(xdut.dn)
+ v(vtune) v(b0) v(b1) v(b2) v(xdut.xbuf.tail) v(xdut.xbank.ap0) v(xdut.xbank.an0)
+ v(xdut.xbank.ap1) v(xdut.xbank.an1) v(xdut.xbank.ap2) v(xdut.xbank.an2) v(xdut.xvar.varp)
+ v(xdut.xvar.varn)

let vgate = v(xdut.gp) - v(xdut.gn)
let vgatecm = (v(xdut.gp) + v(xdut.gn)) / 2
let vdiv = v(xdut.dp) - v(xdut.dn)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let isupply = -i(vdd)
let ven = v(en)
let vready = v(ready)
wrdata top.txt ven vready vgate vgatecm vdiv vi vq isupply
.endc
.end
