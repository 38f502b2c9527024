* ref_ladder tap ratios and Thevenin resistance
* Written for tt at 27 C. For ss use section ss, parameters_res_high and .temp 0,
* for ff section ff, parameters_res_low and .temp 70. VDD does not reach the ladder.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.temp 27
.subckt ref_ladder VSS refp refn tap25p tap25n tap100p tap100n
.include ../../build/xschem/ref_ladder.spice
.ends

vp refp 0 0.725
vn refn 0 0.475
vss vss 0 0
xl vss refp refn tap25p tap25n tap100p tap100n ref_ladder

.control
set num_threads=1
op
let a25 = (v(tap25p) - v(tap25n)) / (v(refp) - v(refn))
let a100 = (v(tap100p) - v(tap100n)) / (v(refp) - v(refn))
let cm25 = (v(tap25p) + v(tap25n)) / 2
let cm100 = (v(tap100p) + v(tap100n)) / 2
let iref_ua = -i(vp) * 1e6
print a25 a100 cm25 cm100 iref_ua
tf v(tap25p) vp
print output_impedance_at_v(tap25p)
tf v(tap25n) vp
print output_impedance_at_v(tap25n)
tf v(tap100p) vp
print output_impedance_at_v(tap100p)
tf v(tap100n) vp
print output_impedance_at_v(tap100n)
.endc
.end
