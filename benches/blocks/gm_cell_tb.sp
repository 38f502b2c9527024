* gm_cell testbench: Gm and F against vtune, loop gain, integrator gain and noise
* run from the repository root after netlisting gm_cell and bias_gen, and after making the loop-break copy:
* sed -e '/^XMN6\[\|^XMN12\[\|^XMN16 /s/ dp / dpg /' build/xschem/gm_cell.spice > build/xschem/gm_cell_open.spice

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 delta=1m

.subckt gm_cell VDD VSS inp inn outp outn vtune rng vbp vbn vb8 vbcp
.include build/xschem/gm_cell.spice
.ends
.subckt gm_cell_open VDD VSS inp inn outp outn vtune rng vbp vbn vb8 vbcp dp dpg
.include build/xschem/gm_cell_open.spice
.ends
.subckt cmfb_dda VDD VSS outp outn vcm ibn vcmfb
.include build/xschem/cmfb_dda.spice
.ends
.subckt bias_gen VDD VSS iref pd_rep ibn_cmfb1 ibn_cmfb2 ibn_cmfbr ibn_dac vxref vbp_f vbn_f vb8_f vbcp_f
+ vbp_r vbn_r vb8_r vbcp_r
.include build/xschem/bias_gen.spice
.ends

* supplies, iref and bias
vdd vdd 0 {vsup}
vcell vdd vdd_cell 0
iref vdd iref 1u
rref vdd iref 100meg
vpd pd_rep 0 0
xbias vdd 0 iref pd_rep ib1 ib2 ibr ibd vxref vbp vbn vb8 vbcp vbp_r vbn_r vb8_r vbcp_r bias_gen
vib1 ib1 0 0.7
vibr ibr 0 0.7
vibd ibd 0 0.7
vtune vtune 0 1.1
vrng rng 0 0

* inputs through 10 kohm per side
vcm cm 0 0.6
vdiff dp0 cm dc 0 ac 0
ediff dn0 cm dp0 cm -1
vdp dpa dp0 {delta/2}
vdn dna dn0 {-delta/2}
rap dpa ina_p 10k
ran dna ina_n 10k
vbp2 dpb dp0 {-delta/2}
vbn2 dnb dn0 {delta/2}
rbp dpb inb_p 10k
rbn dnb inb_n 10k
rcp dp0 in_p 10k
rcn dn0 in_n 10k
rccp cm inc_p 10k
rccn cm inc_n 10k

* cells a and b: outputs held at vcm, inputs offset by +delta and -delta
xa vdd_cell 0 ina_p ina_n oap oan vtune rng vbp vbn vb8 vbcp gm_cell
voap oap 0 0.6
voan oan 0 0.6
xb vdd 0 inb_p inb_n obp obn vtune rng vbp vbn vb8 vbcp gm_cell
vobp obp 0 0.6
vobn obn 0 0.6

* cell d: integrator on the filter's node 2 load, with its own CMFB amplifier
xd vdd 0 in_p in_n odp odn vtune rng vbp vbn vb8 vbcp gm_cell
cdp odp 0 0.25p
cdn odn 0 0.25p
cdd odp odn 12p
xcmfb vdd 0 odp odn cm ib2 vcmfb_d cmfb_dda

* cells c1 and c2: p-side loop broken at the mirror gates, voltage and current injection
xc1 vdd 0 inc_p inc_n oc1p oc1n vtune rng vbp vbn vb8 vbcp c1d c1g gm_cell_open
vc1p oc1p 0 0.6
vc1n oc1n 0 0.6
vinj1 c1g c1d dc 0 ac 0
xc2 vdd 0 inc_p inc_n oc2p oc2n vtune rng vbp vbn vb8 vbcp c2d c2g gm_cell_open
vc2p oc2p 0 0.6
vc2n oc2n 0 0.6
vinj2 c2g c2d dc 0
iinj2 0 c2g dc 0 ac 0

* R1 as drawn, for F = Gm*R1/k
vr1 r1a 0 1
xr1 r1a r1b 0 sky130_fd_pr__res_high_po W=0.69 L=86.32 mult=1 m=1
xr2 r1b r1c 0 sky130_fd_pr__res_high_po W=0.69 L=86.32 mult=1 m=1
xr3 r1c r1d 0 sky130_fd_pr__res_high_po W=0.69 L=86.32 mult=1 m=1
xr4 r1d r1e 0 sky130_fd_pr__res_high_po W=0.69 L=86.32 mult=1 m=1
xr5 r1e r1f 0 sky130_fd_pr__res_high_po W=0.69 L=86.32 mult=1 m=1
xr6 r1f 0 0 sky130_fd_pr__res_high_po W=0.69 L=86.32 mult=1 m=1

* noise probe: half the differential output current of cell a, 1 V per A
hnoise probe 0 voap 0.5
hnoise2 probe2 probe voan -0.5

.control
set num_threads=1
option sparse

op
let r1 = abs(1/i(vr1))
set r1_ohm = "$&r1"
echo "operating point, 25 kHz range"
print r1 v(vbp) v(vbn) v(vb8) v(vbcp) v(vxref) v(xa.vbl) v(xa.sp) v(xa.dp) v(xa.xp) v(xa.cp1) v(xa.lp1) v(odp) v(odn)
print -i(vcell) -i(vdd)

foreach range 0 1
  if $range = 0
    alter vrng dc = 0
    set k = 0.125
    echo "25 kHz range"
  else
    alter vrng dc = 1.8
    set k = 0.5
    echo "100 kHz range"
  end
  op
  print -i(vcell)
  dc vtune 0.5 1.7 0.005
  let gm = ((i(voap) - i(vobp)) - (i(voan) - i(vobn)))/2/2m
  let f = gm*$r1_ohm/$k
  meas dc vt_f101 when f=1.01
  meas dc vt_f22 when f=2.2
  meas dc vt_f47 when f=4.7
  meas dc f_max max f
  meas dc f_min min f
  meas dc gm_22 find gm when f=2.2
  set vt47 = "$&vt_f47"
  wrdata build/blocks/gmf_{$range}.dat gm f

  foreach setting 0 1
    if $setting = 0
      alter vtune dc = 0.6
      echo "loop gain, vtune 0.6"
    else
      alter vtune dc = $vt47
      echo "loop gain, vtune $vt47"
    end
    alter vinj1 acmag = 1
    ac dec 20 1k 1g
    alter vinj1 acmag = 0
    let tv = -v(c1d)/v(c1g)
    set voltage_plot = $curplot
    alter iinj2 acmag = 1
    ac dec 20 1k 1g
    alter iinj2 acmag = 0
    let ti = i(vinj2)/(1 - i(vinj2))
    let tv = {$voltage_plot}.tv
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    meas ac t_dc find tdb at=1k
    meas ac f_unity when tdb=0
    meas ac phase_unity find tph when tdb=0
    let pm = phase_unity + 180
    print pm
    wrdata build/blocks/loop_{$range}_{$setting}.dat tdb tph db(tv) db(ti)
  end
  alter vtune dc = 1.1
end
.endc
.end
