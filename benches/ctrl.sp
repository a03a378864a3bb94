* sinvio_ctrl at transistor level: sequencing at three EN phases and EN-low current

.param period = 20.8333n

* SUPPLIES
* The EN-low instance has its own supply, so its current is read alone
Vdd vdd 0 {vdd}
Voff vdd_off 0 {vdd}

* CLK
* 48 MHz with 0.2 ns edges, each instance through its own 200 Ohm. Rising edges cross mid-supply
* at 0.1 ns + k * period and falling edges half a period later.
Vclk clk_src 0 PULSE(0 {vdd} 0 0.2n 0.2n 'period / 2 - 0.2n' {period})

* EN
* Each EN edge crosses mid-supply 0.5 ns before or after the CLK edge named, around the third
* rise at 41.77 ns
Ven_before_rise en_before_rise_src 0 PWL(0 0 40.77n 0 41.77n {vdd})
Ven_after_rise en_after_rise_src 0 PWL(0 0 41.77n 0 42.77n {vdd})
Ven_before_fall en_before_fall_src 0 PWL(0 0 51.18n 0 52.18n {vdd})
Ven_off en_off_src 0 0

* CMP
* High before the first CLKG rise, so READY comes at its earliest
Vcmp cmp_src 0 PWL(0 0 30n 0 30.2n {vdd})

* INSTANCES
.subckt bench_lane en_src clk_src cmp_src en fc clkg ready supply vss
Ren en_src en 1k
Rclk clk_src clk 200
Rcmp cmp_src cmp 500
Xdut en clk cmp ena fc clkg ready supply vss sinvio_ctrl
Xload ready vss vss supply supply ready_in sky130_fd_sc_hd__inv_1
Cready ready vss 10f
* Estimated loads of the tail switches, comparator clock and block enables
Cfc fc vss 20f
Cclkg clkg vss 40f
Cena ena vss 100f
.ends

Xbefore_rise en_before_rise_src clk_src cmp_src en_before_rise fc_before_rise clkg_before_rise ready_before_rise vdd 0 bench_lane
Xafter_rise en_after_rise_src clk_src cmp_src en_after_rise fc_after_rise clkg_after_rise ready_after_rise vdd 0 bench_lane
Xbefore_fall en_before_fall_src clk_src cmp_src en_before_fall fc_before_fall clkg_before_fall ready_before_fall vdd 0 bench_lane
Xoff en_off_src clk_src cmp_src en_off fc_off clkg_off ready_off vdd_off 0 bench_lane

* MEASUREMENTS
.control
save v(vdd) i(Voff)
+ v(en_before_rise) v(fc_before_rise) v(clkg_before_rise) v(ready_before_rise)
+ v(en_after_rise) v(fc_after_rise) v(clkg_after_rise) v(ready_after_rise)
+ v(en_before_fall) v(fc_before_fall) v(clkg_before_fall) v(ready_before_fall)
tran 0.1n 175n
let half = v(vdd)[0] / 2

meas tran en_before_rise_at when v(en_before_rise)=$&half rise=1
meas tran fc_before_rise_at when v(fc_before_rise)=$&half fall=1
meas tran clkg_before_rise_at when v(clkg_before_rise)=$&half rise=1
meas tran ready_before_rise_at when v(ready_before_rise)=$&half rise=1
let fc_ns_before_rise = (fc_before_rise_at - en_before_rise_at) * 1e9
let clkg_ns_before_rise = (clkg_before_rise_at - en_before_rise_at) * 1e9
let ready_ns_before_rise = (ready_before_rise_at - en_before_rise_at) * 1e9
print fc_ns_before_rise clkg_ns_before_rise ready_ns_before_rise

meas tran en_after_rise_at when v(en_after_rise)=$&half rise=1
meas tran fc_after_rise_at when v(fc_after_rise)=$&half fall=1
meas tran clkg_after_rise_at when v(clkg_after_rise)=$&half rise=1
meas tran ready_after_rise_at when v(ready_after_rise)=$&half rise=1
let fc_ns_after_rise = (fc_after_rise_at - en_after_rise_at) * 1e9
let clkg_ns_after_rise = (clkg_after_rise_at - en_after_rise_at) * 1e9
let ready_ns_after_rise = (ready_after_rise_at - en_after_rise_at) * 1e9
print fc_ns_after_rise clkg_ns_after_rise ready_ns_after_rise

meas tran en_before_fall_at when v(en_before_fall)=$&half rise=1
meas tran fc_before_fall_at when v(fc_before_fall)=$&half fall=1
meas tran clkg_before_fall_at when v(clkg_before_fall)=$&half rise=1
meas tran ready_before_fall_at when v(ready_before_fall)=$&half rise=1
let fc_ns_before_fall = (fc_before_fall_at - en_before_fall_at) * 1e9
let clkg_ns_before_fall = (clkg_before_fall_at - en_before_fall_at) * 1e9
let ready_ns_before_fall = (ready_before_fall_at - en_before_fall_at) * 1e9
print fc_ns_before_fall clkg_ns_before_fall ready_ns_before_fall

* Five whole clock periods, well after start-up
meas tran off_current avg i(Voff) from=60n to=164.17n
let off_current_na = -off_current * 1e9
print off_current_na
.endc

.end
