Sinvio READY threshold: swing at DP, DN at the first comparator decision above threshold

.include benches/pins.spice

* PARAMETERS
.param fin=2.43g
.param clk_period=20.833n
.param ten=5n               $ ENA rises
.param thold=220n           $ ramp starts, after the bias and detector have settled
.param swing_start=0.37     $ Vppd at DP, DN
.param swing_floor=0.32     $ lowest trip that meets the limit
.param swing_end=0.58
.param rate=0.2e6           $ Vppd/s, 0.2 mVppd/ns
.param cal_amp=0.23         $ Vppd at the sources for the calibration run
.param gain=2
.param calibrate=1
.param amp_start={calibrate ? cal_amp : swing_start/gain}
.param amp_end={calibrate ? cal_amp : swing_end/gain}
.param tend={thold + (swing_end - swing_start)/rate}
.csparam thold={thold} period={clk_period} cal_amp={cal_amp} swing_start={swing_start} swing_floor={swing_floor}

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS AND ENABLE
* FC stays high for 37 ns after ENA, inside the 31 to 42 ns that the control logic gives at 48 MHz.
XIREF iref 0 bench_iref
XENA ena 0 bench_static level={vdd} delay={ten}
Vfc fcset 0 PWL(0 0 {ten} 0 {ten+1n} {vdd} 42n {vdd} 43n 0)
Rfc fcset fc 1k
Rcore vdd tail 500          $ stands in for the core's 2.5 mA
Xtail iref ena fc tail vbg vcmd vvar vdd 0 sinvio_tail

* CARRIER
* The sources sit on VBG like the core's gate nodes, with 100 Ohm and the gate node's 80 fF.
Bp srcp vbg V='pwl(time, 0, amp_start, thold, amp_start, tend, amp_end)/4*sin(2*pi*fin*time)'
Bn srcn vbg V='-pwl(time, 0, amp_start, thold, amp_start, tend, amp_end)/4*sin(2*pi*fin*time)'
Rsp srcp gp 100
Rsn srcn gn 100
Cgp gp 0 80f
Cgn gn 0 80f

* DEVICES UNDER TEST
Xbuffer gp gn dp dn ena vcmd vdd 0 sinvio_buffer
Xdivider dp dn ip in qp qn ena vdd 0 sinvio_divider
Xload ip in qp qn 0 bench_cml_load
Xpeak dp dn vpk vth ena vdd 0 sinvio_peakdet
Xclk clkg 0 bench_clock period={clk_period} delay=0.1n high={vdd}
Xcmp vpk vth clkg cmp vdd 0 sinvio_comparator
Xnext cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1

* STOP
* An observer for the stop condition only, so that the run ends at the first decision on the ramp.
Barm arm 0 V='v(cmp)*u(time - thold)'

.control
save dp dn cmp arm

* CALIBRATION
* Sets the source ramp from this corner's buffer gain, so the ramp at DP, DN is the same everywhere.
tran 20p 150n
let vd = v(dp) - v(dn)
meas tran cmax max vd from=130n to=150n
meas tran cmin min vd from=130n to=150n
let buffer_gain = (cmax - cmin)/cal_amp
echo "buffer gain $&buffer_gain"

* RAMP
alterparam calibrate = 0
alterparam gain = $&buffer_gain
* The ramp starts at 370 mVppd, below every trip seen so far. A sample that trips there fails its hold
* check and runs again from 320 mVppd, so that every trip that meets the limit is measured on the ramp.
* reset clears the save list, so it is given again.
foreach start $&swing_start $&swing_floor
  alterparam swing_start = $start
  reset
  save dp dn cmp arm
  stop when v(arm) > 0.9
  tran 20p 1.6u
  let vd = v(dp) - v(dn)

  * HOLD CHECK
  * The last two decisions before the ramp must both read below threshold.
  let last = floor((thold - 0.3n)/period)
  let t1 = 0.1n + last*period + 8n
  let t0 = t1 - period
  meas tran cmp0 find v(cmp) at=$&t0
  meas tran cmp1 find v(cmp) at=$&t1
  let hold_ok = (cmp0 lt 0.3)*(cmp1 lt 0.3)
  echo "ramp from $start Vppd, hold check $&hold_ok"
  if hold_ok > 0
    break
  end
end

* SWING AT THE TRIP
meas tran tdec when v(cmp)=0.9 rise=1 td=$&thold
let w0 = tdec - 2n
meas tran smax max vd from=$&w0 to=$&tdec
meas tran smin min vd from=$&w0 to=$&tdec
let swing_mvpp = (smax - smin)*1000*hold_ok
let edge = 0.2n + floor((tdec - 0.2n)/period)*period
let delay_ns = (tdec - edge)*1e9
echo "decision at $&tdec s, $&delay_ns ns after the clock edge, hold check $&hold_ok"
echo "swing_mvpp = $&swing_mvpp"
.endc

.end
