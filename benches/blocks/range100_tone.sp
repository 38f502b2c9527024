* Common modes of node 1 and the outputs under a 5 kHz, 200 mVpp tone in the 100 kHz range, code held
* run from the repository root after a stability run at the corner named in the first two includes

.include build/signoff/dowtune.sim.stability/spec/stability/tt/header.spice
.include build/signoff/dowtune.sim.stability/spec/stability/tt/cells.spice
.include spice/biquad.spice
.include spice/replica.spice
.include spice/dowtune.spice
.include benches/hold_logic.spice
.include benches/fixture.spice
.param hold_code=17 range0=1 range1=1 vsin=0.1 fsin=5k

.control
set num_threads=1
save v(xdut.xfilter.n1p) v(xdut.xfilter.n1n) v(outp) v(outn)
tran 50n 300u
let cm1 = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2 - 0.6
let cm2 = (v(outp) + v(outn))/2 - 0.6
let vout = v(outp) - v(outn)
meas tran cm1_max max cm1 from=100u to=300u
meas tran cm1_min min cm1 from=100u to=300u
meas tran cm2_max max cm2 from=100u to=300u
meas tran cm2_min min cm2 from=100u to=300u
meas tran out_pp pp vout from=100u to=300u
.endc
.end
