Sinvio power-down current with EN low and CLK running

.include top/sinvio.spice
.include benches/pins.spice

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF irefsrc 0 bench_iref
VIREF irefsrc iref 0
XEN en 0 bench_static level=0
XCLK clk 0 bench_clock period=20.833n high={vdd}
XVT vtune 0 bench_vtune level=0.9
XB2 b2 0 bench_static level={vdd}
XB1 b1 0 bench_static level=0
XB0 b0 0 bench_static level=0

* MACRO AND LOADS
XDUT vdd 0 en b2 b1 b0 vtune iref clk ready ip in qp qn sinvio
XREADY ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
CREADY ready 0 10f
XLOAD ip in qp qn 0 bench_cml_load

.control
save i(vdd) i(viref)
tran 50p 300n
meas tran i_vdd avg i(vdd) from=100n to=300n
meas tran i_iref avg i(viref) from=100n to=300n
let i_ua = -1e6 * i_vdd + 1e6 * i_iref
print i_ua
.endc
.end
