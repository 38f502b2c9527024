* Dowtune testbench surroundings: supply ramp, bias, references, clock, reset, range, source and load

.param vcm=0.6 vref=0.25 cload=0.25p rsource=10k
.param tramp=10u trelease=10u fclk=250k tclk_stop=1 range0=0 range1=0 trange=1
.param vsin=0 fsin=5k vdiff=0

* The held C_R plates and the powered-down replica float at DC, so the operating point of the
* whole circuit needs a shunt to converge. 1e12 ohm loads no node of the filter measurably.
.option rshunt=1e12

* KLU takes about a quarter off the whole circuit's runs and gave the same trial voltages as Sparse.
* .noise refuses KLU, so the noise deck selects Sparse again.
.option klu

* Supply ramp, 1 ohm source, from supply_start: 0 in the decks with the co-simulated logic, so a
* transient starts from an unpowered circuit, and vdd in the held-code logic (hold_logic.spice),
* where .op, .ac and .noise need the powered circuit. The dc value equals the ramp's start: ngspice
* solves the operating point from the dc values, and a held .noise deck whose ramp started at 0 V
* was seen to land on the unpowered circuit after ngspice fell back to its transient op.
vsupply supply 0 dc {supply_start} pwl(0 {supply_start} {tramp} {vdd})
rsupply supply VDD 1

* The pin table's 1 uA into iref from its own supply, a cascoded source of 10 Gohm that adds at
* most 0.13 nA
vbias_supply bias_supply 0 dc {supply_start} pwl(0 {supply_start} {tramp} {vdd})
iiref bias_supply iref dc {1u*supply_start/vdd} pwl(0 {1u*supply_start/vdd} {tramp} 1u)
riref bias_supply iref 10g

* References from low-impedance buffers, vcm through a divider's impedance
vrefp refp_source 0 {vcm + vref/2}
rrefp refp_source refp 100
vrefn refn_source 0 {vcm - vref/2}
rrefn refn_source refn 100
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100k

* Signal from the previous stage through its source resistance
vinp inp_source 0 dc {vcm + vdiff/2} ac 0.5 sin({vcm + vdiff/2} {vsin/2} {fsin} 0)
rinp inp_source inp {rsource}
vinn inn_source 0 dc {vcm - vdiff/2} ac -0.5 sin({vcm - vdiff/2} {-vsin/2} {fsin} 0)
rinn inn_source inn {rsource}

* Calibration clock, running through reset so the flops clear, stopped at tclk_stop
vclk_free clk_free 0 pulse(0 {vdd} {trelease - 1.5/fclk} 2n 2n {0.5/fclk - 2n} {1/fclk})
bclk clk_source 0 v = time < tclk_stop ? v(clk_free) : 0
rclk clk_source clk 1k

* Reset released at trelease, range pin stepped at trange
vrst rst_source 0 dc 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vdd})
rrst rst_source rst_n 1k
vrange range_source 0 dc {range0*vdd} pwl(0 {range0*vdd} {trange} {range0*vdd} {trange + 2n} {range1*vdd})
rrange range_source range 1k

* The IP with its loads
xdut VDD 0 inp inn outp outn vcm iref refp refn clk rst_n range cal_done dowtune
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cdone cal_done 0 10f
