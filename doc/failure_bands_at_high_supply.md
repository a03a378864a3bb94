# Bands that followed the swing

The tune bench at the crossings (commit 5032103) left gaps between adjacent bands at ss_cold_high
(ss, 1.98 V, -20 C, passives high), up to 20 MHz, and at ff_hot_passives_high (ff, 1.98 V, 85 C,
passives high), up to 7.7 MHz, while the three signed-off corners kept 8.6 MHz or more of overlap.
Those runs, like every bench then, fed IREF from a source with 1 MOhm at the pin, which took about
0.6 uA of the 10 uA. With the whole 10 uA (tune bench on commit d247a44, folders not kept) the
tune bench read a gap of 16.2 MHz at tt_cold_high (tt, 1.98 V, -20 C), where the bands were only 13
to 58 MHz wide, and at the signed-off corners f_low 2.3590 GHz at ff_hot and overlaps of 0.47 MHz
at tt and 0.52 MHz at ss_cold, all inside the bench's settling error of about 2 MHz.

## Cause

The varactor was an nfet with its gate on VTUNE and its source and drain on the core's source
node, so its C-V step sat near VTUNE = V(SP) + Vth, with the body effect of a source near 1 V. The
core pair runs in class C and lifts the sources' mean level with the swing (from 1.04 V to 1.23 V
at code 1 between ss_cold and ss_cold_high, scratch copy of the tune bench on 5032103). At VTUNE
1.6 V the varactor's gate then stood only 0.37 V above its diffusion, under the threshold, and it
never reached its inverted capacitance. Each band's low end therefore moved with everything that
moves the swing: the supply, the temperature and the reference current. The bands kept no margin
against it.

## Fix

The varactor is now AC-coupled. Each varactor (W 80 um, L 1 um) hangs from SP or SN through a
1.4 pF MIM, and its diffusion is held at VVAR, about 0.5 V from a low-threshold diode in the tail,
through 9 kOhm. The diffusion's level no longer follows the sources, so the step falls near VTUNE
1 V at every corner and swing, and the whole capacitance step is used. The larger range let the
fixed MIM CF stay near its old size for Le's gain, the tail drop from eight fingers to seven, and
Lb move to 22.3 nH to centre the band.

Screening runs (scratch copies of the tune, rneg and pushing benches on the netlists of the
extracted core and tail, folders not kept) settled the choices:
- A 2 pF MIM and 20 kOhm to a bias with 11 kOhm of its own took about 90 ns to follow the sources'
  rise at the start, and the tune bench's 75 to 90 ns window read mid-band 12.9 MHz above a 300 ns
  run at tt. With 1.4 pF, 9 kOhm and the diode the same window reads within 0.6 MHz at mid-band and
  0.2 MHz at the band ends.
- A bias from a divider on VCMD, decoupled by 3 pF, had 96 kOhm behind it and soaked up the
  diffusions' common-mode charge slowly, so the window read mid-band at ff_hot 24 MHz high. A divider
  on VDD was not tried, because VVAR would then follow the supply.
- A poly resistor fed by a mirror finger followed the mirror's channel-length modulation and
  raised the pushing bench to 29.8 MHz/V at tt (13.9 MHz/V with VVAR held by a source). The diode
  gives 17.5 MHz/V at tt (the pushing bench on fc1ea26, read at 300 to 400 ns).
- The drawn varactor brings 28 fF a side of fixed capacitance on the diffusion nodes (the MIM's
  bottom plate and the straps), which took about 1.5% off the top of the band at ss_cold against
  the schematic. CF of 5.5 um instead of 6.5 um and the 1 um varactor channel won it back.

The tune bench on e863aea, with every drawn block extracted, keeps 65.9 MHz or more of overlap at
tt, ss_cold, ff_hot and every crossing. The binding band ends are 2.5135 GHz at ss_hot_low and
2.3457 GHz at ff_cold_high (`make crossings`, `doc/crossings.md`), and a 300 to 400 ns run at a 4 ps
step reads them within 1.1 MHz of the bench.
