* replica integrator: one trial against Gm*a*V_REF*2T/C_R, tt, 1.8 V, 27 C
* make replica-run; each case ends with a "result" block (error_pct against the equation)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 period=4u edge=2n t0=4u

* cells from their schematics
.subckt gm_cell VDD VSS inp inn outp outn vtune rng vcmfb vbp vbn vb8 vbcp
.include ../../build/xschem/gm_cell.spice
.ends
.subckt cmfb_dda VDD VSS outp outn vcm ibn vcmfb
.include ../../build/xschem/cmfb_dda.spice
.ends
.subckt rep_switch VDD VSS tap25p tap25n tap100p tap100n refp refn rep_rng chop preset park cinp cinn coutp coutn
+ crp crn cr100p cr100n
.include ../../build/xschem/rep_switch.spice
.ends
.subckt strongarm VDD VSS inp inn strobe out chop park vcm vbp
.include ../../build/xschem/strongarm.spice
.ends
.subckt bias_gen VDD VSS iref pd_rep ibn_cmfb1 ibn_cmfb2 ibn_cmfbr ibn_dac vxref vbp_f vbn_f vb8_f vbcp_f
+ vbp_r vbn_r vb8_r vbcp_r
.include ../../build/xschem/bias_gen.spice
.ends
.subckt tune_dac VDD VSS d5 d4 d3 d2 d1 d0 half ibn vxref vtune
.include ../../build/xschem/tune_dac.spice
.ends
.subckt ref_ladder VSS refp refn tap25p tap25n tap100p tap100n
.include ../../build/xschem/ref_ladder.spice
.ends
.include ../../spice/replica.spice

* The replica's cell and CMFB with the switch cell left out, so the cell can be driven and held
* by sources. This copies the replica subcircuit and must follow it.
.subckt replica_open VDD VSS vtune rep_rng cinp cinn coutp coutn vcm ibn_cmfbr vbp vbn vb8 vbcp
xgm VDD VSS cinp cinn coutp coutn vtune rep_rng vcmfbr vbp vbn vb8 vbcp gm_cell
xcmfb VDD VSS coutp coutn vcm ibn_cmfbr vcmfbr cmfb_dda
cwop coutp VSS 15f
cwon coutn VSS 15f
cwip cinp VSS 10f
cwin cinn VSS 10f
.ends

* supply, bias current, references
vdd vdd 0 {vsup}
iref vdd iref 1u
rref vdd iref 100meg
vrefp refp_source 0 0.725
rrefp refp_source refp 100
vrefn refn_source 0 0.475
rrefn refn_source refn 100
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100k

* code and range, held by sources through 1 kohm
vd5 d5s 0 0
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
vhalf halfs 0 0
vrng rngs 0 0
vpd pd_reps 0 0
rd5 d5s dac5 1k
rd4 d4s dac4 1k
rd3 d3s dac3 1k
rd2 d2s dac2 1k
rd1 d1s dac1 1k
rd0 d0s dac0 1k
rhalf halfs dac_half 1k
* quarter step off, as during the trials
rquarter 0 dac_quarter 1k
rrng rngs rep_rng 1k
rpd pd_reps pd_rep 1k

* trial: preset, window, parked with chop, window with chop, hold and strobe
vpreset presets 0 dc 0 pwl(0 0 {t0} 0 {t0+edge} {vsup} {t0+period} {vsup} {t0+period+edge} 0)
vpark parks 0 dc {vsup} pwl(0 {vsup} {t0+period} {vsup} {t0+period+edge} 0 {t0+2*period} 0
+ {t0+2*period+edge} {vsup} {t0+3*period} {vsup} {t0+3*period+edge} 0 {t0+4*period} 0 {t0+4*period+edge} {vsup})
vchop chops 0 dc 0 pwl(0 0 {t0+2*period} 0 {t0+2*period+edge} {vsup})
vstrobe strobes 0 dc 0 pwl(0 0 {t0+4.5*period} 0 {t0+4.5*period+edge} {vsup})
rpreset presets preset 1k
rpark parks park 1k
rchop chops chop 1k
rstrobe strobes strobe 1k
cwpreset preset 0 10f
cwpark park 0 10f
cwchop chop 0 10f
cwstrobe strobe 0 10f
cwreprng rep_rng 0 10f
cwpdrep pd_rep 0 10f

* replica as in the top level; the filter's CMFB currents go into 0.7 V stand-ins
xbias vdd 0 iref pd_rep ibn_cmfb1 ibn_cmfb2 ibn_cmfbr ibn_dac vxref vbp_f vbn_f vb8_f vbcp_f
+ vbp_r vbn_r vb8_r vbcp_r bias_gen
vcmfb1 ibn_cmfb1 0 0.7
vcmfb2 ibn_cmfb2 0 0.7
xdac vdd 0 dac5 dac4 dac3 dac2 dac1 dac0 dac_half dac_quarter ibn_dac vxref vtune tune_dac
xladder 0 refp refn tap25p tap25n tap100p tap100n ref_ladder
xrep vdd 0 vtune rep_rng refp refn tap25p tap25n tap100p tap100n chop preset park strobe cmp
+ vcm ibn_cmfbr vbp_r vbn_r vb8_r vbcp_r replica
ccmp cmp 0 10f

* C_R probe: differential ac current, and 1 Tohm ties that set the operating point of the floating
* plates. The ties move V_o by under 1 uV in a trial.
iprobe xrep.crn xrep.crp dc 0 ac 0
rtiep xrep.crp tiep 1t
rtien xrep.crn tien 1t
vtiep tiep 0 0.6
vtien tien 0 0.6

* open copy on its own bias and DAC, sharing only the code, range and pd_rep lines
iref2 vdd g_iref 1u
rref2 vdd g_iref 100meg
xbias2 vdd 0 g_iref pd_rep g_cmfb1 g_cmfb2 g_ibn g_ibn_dac g_vxref g_vbp_f g_vbn_f g_vb8_f g_vbcp_f
+ g_vbp g_vbn g_vb8 g_vbcp bias_gen
vgcmfb1 g_cmfb1 0 0.7
vgcmfb2 g_cmfb2 0 0.7
xdac2 vdd 0 dac5 dac4 dac3 dac2 dac1 dac0 dac_half dac_quarter g_ibn_dac g_vxref g_vtune tune_dac
vgvcm g_vcm_source 0 0.6
rgvcm g_vcm_source g_vcm 100k
vgincm g_incm 0 0.6
vgin g_inp g_incm dc 0
egin g_inn g_incm g_inp g_incm -1
vgoutcm g_outcm 0 0.6
vgout g_outp g_outcm dc 0
egout g_outn g_outcm g_outp g_outcm -1
xopen vdd 0 g_vtune rep_rng g_inp g_inn g_outp g_outn g_vcm g_ibn g_vbp g_vbn g_vb8 g_vbcp replica_open

.control
set num_threads=1
let vs = 1.8
let tp = 4u

foreach range 0 1
  let lv = vs * $range
  alter vrng dc = $&lv
  foreach code 16 40
    let lv = vs * (floor($code / 32) % 2)
    alter vd5 dc = $&lv
    let lv = vs * (floor($code / 16) % 2)
    alter vd4 dc = $&lv
    let lv = vs * (floor($code / 8) % 2)
    alter vd3 dc = $&lv
    let lv = vs * (floor($code / 4) % 2)
    alter vd2 dc = $&lv
    let lv = vs * (floor($code / 2) % 2)
    alter vd1 dc = $&lv
    let lv = vs * ($code % 2)
    alter vd0 dc = $&lv
    echo "case range $range code $code"

    * tap voltage of the range
    op
    if $range = 0
      let av = v(tap25p) - v(tap25n)
    else
      let av = v(tap100p) - v(tap100n)
    end
    let vref = v(refp) - v(refn)
    let vtune_op = v(vtune)
    let vtune_open = v(g_vtune)
    print av vref vtune_op vtune_open
    set av_s = "$&av"
    set vref_s = "$&vref"
    let half = av / 2
    set half_s = "$&half"

    * Gm: inputs at 0.6 V plus and minus a*V_REF/2, outputs held at 0.6 V
    dc vgin -$half_s $half_s $half_s
    let id = (i(vgout) - i(egout)) / 2
    let gm = (id[2] - id[0]) / (2 * $av_s)
    let gm_us = gm * 1e6
    let gm_zero_us = (id[2] - id[1]) / $av_s * 1e6
    let id0_na = id[1] * 1e9
    print gm_us gm_zero_us id0_na
    set gm_s = "$&gm"

    * output conductance over the trial's swing, input at zero
    dc vgout -0.125 0 0.0625
    let id = (i(vgout) - i(egout)) / 2
    let go = -(id[2] - id[0]) / 0.25
    let go_ns = go * 1e9
    print go_ns
    set go_s = "$&go"

    * the trial
    tran 5n 24u
    let vo = v(xrep.crp) - v(xrep.crn)
    meas tran vo_end find vo at=21.8u
    meas tran vo_preset find vo at=7.98u
    meas tran vo_gap find vo at=15.98u
    meas tran vo_win1 find vo at=11.98u
    meas tran vo_win2 find vo at=19.98u
    meas tran int_win1 integ vo from=8u to=12u
    meas tran int_win2 integ vo from=16u to=20u
    meas tran crp_start find v(xrep.crp) at=7.98u
    meas tran crn_start find v(xrep.crn) at=7.98u
    meas tran crp_end find v(xrep.crp) at=21.8u
    meas tran crn_end find v(xrep.crn) at=21.8u
    meas tran cm_out_max max v(xrep.coutp) from=8u to=20u
    meas tran cmfb_min min v(xrep.vcmfbr) from=4u to=22u
    meas tran cmfb_max max v(xrep.vcmfbr) from=4u to=22u
    let cmfb_span_mv = (cmfb_max - cmfb_min) * 1e3
    print vo_end vo_preset vo_win1 vo_gap vo_win2 int_win1 int_win2 cmfb_span_mv
    set vo_s = "$&vo_end"
    set vo_preset_s = "$&vo_preset"
    set vo_win1_s = "$&vo_win1"
    set vo_gap_s = "$&vo_gap"
    set vo_win2_s = "$&vo_win2"
    let int_both = int_win1 + int_win2
    set int_s = "$&int_both"
    let tie = (crp_start + crp_end) / 2
    alter vtiep dc = $&tie
    let tie = (crn_start + crn_end) / 2
    alter vtien dc = $&tie

    * C_R in the hold state, plates at the middle of the trial's swing
    alter iprobe acmag = 1
    ac lin 1 10k 10k
    let y = 1 / (v(xrep.crp) - v(xrep.crn))
    let cr = imag(y) / (2 * pi * 10k)
    let cr_pf = cr * 1e12
    let park_ac = v(park)
    print cr_pf park_ac
    set cr_s = "$&cr"

    * The same port with a window open; refs at 0.6 V so the cell does not run off at DC
    alter vpark dc = 0
    alter vrefp dc = 0.6
    alter vrefn dc = 0.6
    alter vtiep dc = 0.6
    alter vtien dc = 0.6
    ac lin 1 10k 10k
    let y = 1 / (v(xrep.crp) - v(xrep.crn))
    let cwin = imag(y) / (2 * pi * 10k)
    let gwin_ns = real(y) * 1e9
    let park_ac = v(park)
    let cout_ff = (cwin - $cr_s) * 1e15
    print cout_ff gwin_ns park_ac
    set cout_s = "$&cout_ff"
    alter vpark dc = 1.8
    alter vrefp dc = 0.725
    alter vrefn dc = 0.475
    alter iprobe acmag = 0

    * against Gm*a*V_REF*2T/C_R
    let term = $gm_s * $av_s * 2 * tp / $cr_s
    let predicted = -$vref_s + term
    let error_pct = ($vo_s - predicted) / term * 100
    let term_mv = term * 1e3
    let vo_mv = $vo_s * 1e3
    let predicted_mv = predicted * 1e3
    let gm_us = $gm_s * 1e6
    let cr_pf = $cr_s * 1e12
    let preset_mv = ($vo_preset_s + $vref_s) * 1e3
    let go_pct = -$go_s * $int_s / $cr_s / term * 100
    let cout_ff = $cout_s
    echo "result range $range code $code"
    print gm_us cr_pf vo_mv predicted_mv term_mv error_pct preset_mv go_pct cout_ff
  end
end
.endc
.end
