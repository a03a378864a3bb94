Sinvio small-signal negative resistance against tank loss

* Four copies share the deck: the core with Le, the core with Le removed, the core with Le and its
* pair held off, and the gate coil branch alone. Each is driven at both gates by AC currents, in
* phase for the common mode and opposed for the differential mode, and the post finds the resonance
* of core and branch and the ratio there.

.include top/sinvio.spice
.include benches/pins.spice
.include benches/cells.spice
.param code=0 vtune_level=0.2 mode_sign=-1
.param b2='floor(code/4)' b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREFA irefa 0 bench_iref
XIREFC irefc 0 bench_iref
XIREFB irefb 0 bench_iref
XIREFP irefp 0 bench_iref
* a VTUNE source for each copy, so that no copy loads another in the common mode
XVTA vtunea 0 bench_vtune level={vtune_level}
XVTC vtunec 0 bench_vtune level={vtune_level}
XVTP vtunep 0 bench_vtune level={vtune_level}
VENA ena 0 {vdd}
VFC fc 0 0
VB2 b2 0 {b2*vdd}
VB1 b1 0 {b1*vdd}
VB0 b0 0 {b0*vdd}

* CORE WITH LE
XTAILA irefa ena fc taila vbga vcmda vvara vdd 0 sinvio_tail
XCOREA gpa gna spa sna vdd 0 sinvio_core
XWELLA spa sna vdd sinvio_core_wells
XLEA spa sna taila sinvio_source_coils
XVARA spa sna vtunea vvara 0 sinvio_varactor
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
XTAILC irefc ena fc tailc vbgc vcmdc vvarc vdd 0 sinvio_tail
XCOREC gpc gnc spc snc vdd 0 sinvio_core
XWELLC spc snc vdd sinvio_core_wells
LFSP spc tailc 1
LFSN snc tailc 1
XVARC spc snc vtunec vvarc 0 sinvio_varactor
XBANKC spc snc b2 b1 b0 ena vdd 0 sinvio_bank
XBUFC gpc gnc dpc dnc ena vcmdc vdd 0 sinvio_buffer
XDIVC dpc dnc ipc inc qpc qnc ena vdd 0 sinvio_divider
XPKC dpc dnc vpkc vthc ena vdd 0 sinvio_peakdet
XLOADC ipc inc qpc qnc 0 bench_cml_load
LFCP vbgc gpc 1
LFCN vbgc gnc 1
IACCP 0 gpc DC 0 AC 1
IACCN 0 gnc DC 0 AC {mode_sign}

* CORE WITH ITS PAIR OFF
* The passives' own loss at their running bias. The sources sit at copy A's source DC and carry the
* tail current through Le from a bench feed, so Le and the bank keep their operating point, and the
* gates sit at the same DC, so the pair is off at Vgs = 0. The varactor takes VVAR from its own tail.
* The buffer input keeps VBG behind a DC block. The copied DC reaches the core only through feeds open at RF.
XTAILP irefp ena fc tailp vbgp vcmdp vvarp vdd 0 sinvio_tail
XCOREP gpp gnp spp snp vdd 0 sinvio_core
XWELLP spp snp vdd sinvio_core_wells
XLEP spp snp tailp sinvio_source_coils
XVARP spp snp vtunep vvarp 0 sinvio_varactor
XBANKP spp snp b2 b1 b0 ena vdd 0 sinvio_bank
XBUFP bpp bnp dpp dnp ena vcmdp vdd 0 sinvio_buffer
XDIVP dpp dnp ipp inp qpp qnp ena vdd 0 sinvio_divider
XPKP dpp dnp vpkp vthp ena vdd 0 sinvio_peakdet
XLOADP ipp inp qpp qnp 0 bench_cml_load
ESRCP srcp 0 spa 0 1
ESRCN srcn 0 sna 0 1
LFPSP srcp spp 1
LFPSN srcn snp 1
LFPGP srcp gpp 1
LFPGN srcn gnp 1
CBLKP gpp bpp 1u
CBLKN gnp bnp 1u
LFPBP vbgp bpp 1
LFPBN vbgp bnp 1
IACPP 0 gpp DC 0 AC 1
IACPN 0 gnp DC 0 AC {mode_sign}

* GATE COIL BRANCH
* Lb to the common node, the damping resistor and the decoupled VBG of a live tail
XTAILB irefb ena fc tailb vbgb vcmdb vvarb vdd 0 sinvio_tail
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
        let zp = (v(gpp) - v(gnp)) / 2
      else
        let za = (v(gpa) + v(gna)) / 2
        let zc = (v(gpc) + v(gnc)) / 2
        let zb = (v(gpb) + v(gnb)) / 2
        let zp = (v(gpp) + v(gnp)) / 2
      end
      let za_re = real(za)
      let za_im = imag(za)
      let zc_re = real(zc)
      let zc_im = imag(zc)
      let zb_re = real(zb)
      let zb_im = imag(zb)
      let zp_re = real(zp)
      let zp_im = imag(zp)
      wrdata rneg_{$mode}_{$code}_{$level}.txt za_re za_im zc_re zc_im zb_re zb_im zp_re zp_im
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
