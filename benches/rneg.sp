Sinvio small-signal negative resistance against tank loss

* Three copies share the deck: the core with Le, the core with Le removed, and the gate coil branch
* alone. Each is driven at both gates by AC currents, in phase for the common mode and opposed for
* the differential mode, and the post finds the resonance of core and branch and the ratio there.

.include top/sinvio.spice
.include benches/pins.spice
.param code=0 vtune_level=0.2 mode_sign=-1
.param b2='floor(code/4)' b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREFA irefa 0 bench_iref
XIREFC irefc 0 bench_iref
XIREFB irefb 0 bench_iref
XVT vtune 0 bench_vtune level={vtune_level}
VENA ena 0 {vdd}
VFC fc 0 0
VB2 b2 0 {b2*vdd}
VB1 b1 0 {b1*vdd}
VB0 b0 0 {b0*vdd}

* CORE WITH LE
XTAILA irefa ena fc taila vbga vcmda vdd 0 sinvio_tail
XCOREA gpa gna spa sna vdd 0 sinvio_core
XLEA spa sna taila sinvio_source_coils
XVARA spa sna vtune 0 sinvio_varactor
XBANKA spa sna b2 b1 b0 ena vdd 0 sinvio_bank
XBUFA gpa gna dpa dna ena vcmda vdd 0 sinvio_buffer
XDIVA dpa dna ipa ina qpa qna ena vdd 0 sinvio_divider
XPKA dpa dna vpka vtha ena vdd 0 sinvio_peakdet
XLOADA ipa ina qpa qna 0 bench_cml_load
* gate bias feeds, open at RF
LFAP vbga gpa 1
LFAN vbga gna 1
IACAP 0 gpa DC 0 AC 1
IACAN 0 gna DC 0 AC {mode_sign}

* CORE WITHOUT LE
* each source returns to the tail through a feed that is open at RF
XTAILC irefc ena fc tailc vbgc vcmdc vdd 0 sinvio_tail
XCOREC gpc gnc spc snc vdd 0 sinvio_core
LFSP spc tailc 1
LFSN snc tailc 1
XVARC spc snc vtune 0 sinvio_varactor
XBANKC spc snc b2 b1 b0 ena vdd 0 sinvio_bank
XBUFC gpc gnc dpc dnc ena vcmdc vdd 0 sinvio_buffer
XDIVC dpc dnc ipc inc qpc qnc ena vdd 0 sinvio_divider
XPKC dpc dnc vpkc vthc ena vdd 0 sinvio_peakdet
XLOADC ipc inc qpc qnc 0 bench_cml_load
LFCP vbgc gpc 1
LFCN vbgc gnc 1
IACCP 0 gpc DC 0 AC 1
IACCN 0 gnc DC 0 AC {mode_sign}

* GATE COIL BRANCH
* Lb to the common node, the damping resistor and the decoupled VBG of a live tail
XTAILB irefb ena fc tailb vbgb vcmdb vdd 0 sinvio_tail
RTAILB tailb 0 500
XLBB gpb gnb vbgb sinvio_gate_coils
IACBP 0 gpb DC 0 AC 1
IACBN 0 gnb DC 0 AC {mode_sign}

.control
set wr_singlescale
set wr_vecnames
foreach sign -1 1
  alterparam mode_sign=$sign
  if $sign < 0
    set mode = dm
  else
    set mode = cm
  end
  foreach code 0 1 2 3 4 5 6 7
    foreach level 0.2 1.6
      alterparam code=$code
      alterparam vtune_level=$level
      reset
      ac dec 200 0.3g 10g
      if $sign < 0
        let za = (v(gpa) - v(gna)) / 2
        let zc = (v(gpc) - v(gnc)) / 2
        let zb = (v(gpb) - v(gnb)) / 2
      else
        let za = (v(gpa) + v(gna)) / 2
        let zc = (v(gpc) + v(gnc)) / 2
        let zb = (v(gpb) + v(gnb)) / 2
      end
      let za_re = real(za)
      let za_im = imag(za)
      let zc_re = real(zc)
      let zc_im = imag(zc)
      let zb_re = real(zb)
      let zb_im = imag(zb)
      wrdata rneg_{$mode}_{$code}_{$level}.txt za_re za_im zc_re zc_im zb_re zb_im
    end
  end
end

* NOISE
* input-referred noise current at one gate, mid-band, for the top bench's device-noise stand-in
alterparam code=4
alterparam vtune_level=0.9
alterparam mode_sign=-1
reset
noise v(gpa) iacap lin 3 2.42g 2.44g
setplot previous
let noise_pa = 1e12 * inoise_spectrum[1]
print noise_pa
.endc
.end
