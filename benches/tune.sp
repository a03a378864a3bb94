Sinvio tuning range: every coarse code at both VTUNE ends

.include top/sinvio.spice
.include benches/pins.spice
.include benches/cells.spice
.param code=0 vtune_level=0.2
.param b2='floor(code/4)' b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 bench_iref
XVT vtune 0 bench_vtune level={vtune_level}
XENA ena 0 bench_static start={vdd} level={vdd}
XFC fc 0 bench_static level=0
XB2 b2 0 bench_static start={b2*vdd} level={b2*vdd}
XB1 b1 0 bench_static start={b1*vdd} level={b1*vdd}
XB0 b0 0 bench_static start={b0*vdd} level={b0*vdd}

* OSCILLATOR, BUFFER AND DIVIDER
XTAIL iref ena fc tail vbg vcmd vvar vdd 0 sinvio_tail
XCORE gp gn sp sn vdd 0 sinvio_core
XWELL sp sn vdd sinvio_core_wells
XLB gp gn vbg sinvio_gate_coils
XLE sp sn tail sinvio_source_coils
XVAR sp sn vtune vvar 0 sinvio_varactor
XBANK sp sn b2 b1 b0 ena vdd 0 sinvio_bank
XBUF gp gn dp dn ena vcmd vdd 0 sinvio_buffer
XDIV dp dn ip in qp qn ena vdd 0 sinvio_divider
XPK dp dn vpk vth ena vdd 0 sinvio_peakdet
XLOAD ip in qp qn 0 bench_cml_load

* START
* Each run starts from the operating point with ENA high, so the bias has settled, and a 0.5 fC
* differential kick at the gates (about 2 mV) starts the tank. Started from EN instead, VBG and the
* source level take 150 ns or more to settle at VTUNE 1.6 V, and the band read 30 MHz low at 90 ns.
* From the operating point the 75 to 90 ns window reads within 2 MHz of a 250 ns run at tt and ss_cold.
IKICK gp gn PULSE(0 2u 0.1n 0.05n 0.05n 0.2n 1)

.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn)
foreach code 0 1 2 3 4 5 6 7
  foreach level 0.2 1.6
    alterparam code=$code
    alterparam vtune_level=$level
    reset
    * 5 ps puts the trapezoidal rule's frequency error near 0.05%, where 10 ps read 0.17% low
    tran 5p 90n 70n
    let vdiff = v(dp) - v(dn)
    wrdata tune_{$code}_{$level}.txt vdiff
  end
end
.endc
.end
