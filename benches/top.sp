Sinvio whole circuit from EN at mid-band

.include top/sinvio.spice
.include benches/pins.spice
.param clk_mhz=48 en_phase=0 settle=1
.param clk_period={1u/clk_mhz}
* EN crosses half supply just before a rising CLK edge (0), just after one (1) or just before a falling one (2)
.param en_offset={en_phase == 0 ? -0.5n : (en_phase == 1 ? 0.5n : clk_period/2-0.5n)}
.param en_time={(floor(40n/clk_period)+1)*clk_period+en_offset}
* a run made only for READY's timing stops 0.3 us after EN, one that measures the final amplitude runs on
.param stop_time={en_time+(settle > 0 ? 0.6u : 0.3u)}
.csparam stop_time={stop_time}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 bench_iref
XEN en 0 bench_static level={vdd} delay={en_time-0.5n}
XCLK clk 0 bench_clock period={clk_period} delay=0.1n high={vdd}
XVT vtune 0 bench_vtune level=0.9
XB2 b2 0 bench_static start={vdd} level={vdd}
XB1 b1 0 bench_static level=0
XB0 b0 0 bench_static level=0

* MACRO AND LOADS
XDUT vdd 0 en b2 b1 b0 vtune iref clk ready ip in qp qn sinvio
XREADY ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
CREADY ready 0 10f
XLOAD ip in qp qn 0 bench_cml_load

* DEVICE NOISE STAND-IN
* ngspice devices are silent in transient. Each gate gets its own seeded Gaussian current in place of
* device noise: 7 pA/rtHz white over 10 GHz (sigma 0.69 uA at 50 ps), the input-referred noise current
* at one gate that the rneg bench's .noise gives at tt, mid-band. A 10 ps step tripled the run time.
* The 7.3 ps delay keeps the noise steps off the round times of the clock and EN edges, where two
* breakpoints a rounding error apart stopped the run with a timestep too small.
INOISEP 0 xdut.gp TRRANDOM(2 50p 7.3p 0.69u 0)
INOISEN 0 xdut.gn TRRANDOM(2 50p 7.3p 0.69u 0)

* 1 mV differential start, taken while everything is off
.ic v(xdut.gp)=0.5m v(xdut.gn)=-0.5m

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn) v(ip) v(in) v(qp) v(qn) i(vdd)
tran 10p $&stop_time
linearize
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
