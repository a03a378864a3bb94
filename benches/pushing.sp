Sinvio supply pushing at mid-band

.include top/sinvio.spice
.include benches/pins.spice
.include benches/cells.spice
.param supply_step=0

* SUPPLY AND PINS
VDD vdd 0 {vdd+supply_step}
XIREF iref 0 bench_iref
XVT vtune 0 bench_vtune level=0.9
XENA ena 0 bench_static level={vdd+supply_step} delay=1n
VFC fcset 0 PWL(0 0 1n 0 2n {vdd+supply_step} 41n {vdd+supply_step} 42n 0)
RFC fcset fc 1k

* CORE AT CODE 4
XTAIL iref ena fc tail vbg vcmd vvar vdd 0 sinvio_tail
XCORE gp gn sp sn vdd 0 sinvio_core
XWELL sp sn vdd sinvio_core_wells
XLB gp gn vbg sinvio_gate_coils
XLE sp sn tail sinvio_source_coils
XVAR sp sn vtune vvar 0 sinvio_varactor
XBANK sp sn vdd 0 0 ena vdd 0 sinvio_bank
XBUF gp gn dp dn ena vcmd vdd 0 sinvio_buffer
XDIV dp dn ip in qp qn ena vdd 0 sinvio_divider
XPK dp dn vpk vth ena vdd 0 sinvio_peakdet
XLOAD ip in qp qn 0 bench_cml_load

.ic v(gp)=0.5m v(gn)=-0.5m

.control
set wr_singlescale
set wr_vecnames
save v(gp) v(gn)
* At ss_cold the carrier is still falling at 170 ns, and further at the lower supply; run on to
* 400 ns so that the post reads a settled 300 to 400 ns window and checks it against 200 to 250 ns.
foreach step -0.05 0.05
  alterparam supply_step=$step
  reset
  tran 5p 400n 195n
  let vgate = v(gp) - v(gn)
  wrdata pushing_{$step}.txt vgate
end
.endc
.end
