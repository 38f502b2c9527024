* strongarm input-referred offset by bisection, each decision at the end of a full replica trial
* Run from the repository root after netlisting strongarm, through benches/blocks/strongarm_offset.py,
* which adds the corner's temperature and supply; signoff adds them itself.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcm=0.6 shiftp=0 shiftn=0

.subckt strongarm VDD VSS inp inn strobe out chop park vcm vbp
.include build/xschem/strongarm.spice
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* vbp as bias_gen makes it: 0.5 uA into a W=4 L=6 diode over seven W=0.69 L=89.68 segments
ibias vbp 0 0.5u
xrbias1 vdd vbp_1 vss sky130_fd_pr__res_high_po W=0.69 L=89.68
xrbias2 vbp_1 vbp_2 vss sky130_fd_pr__res_high_po W=0.69 L=89.68
xrbias3 vbp_2 vbp_3 vss sky130_fd_pr__res_high_po W=0.69 L=89.68
xrbias4 vbp_3 vbp_4 vss sky130_fd_pr__res_high_po W=0.69 L=89.68
xrbias5 vbp_4 vbp_5 vss sky130_fd_pr__res_high_po W=0.69 L=89.68
xrbias6 vbp_5 vbp_6 vss sky130_fd_pr__res_high_po W=0.69 L=89.68
xrbias7 vbp_6 vbp_s vss sky130_fd_pr__res_high_po W=0.69 L=89.68
xbias vbp vbp vbp_s vdd sky130_fd_pr__pfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Two trials as the logic runs them, 4 us periods: preset, window, parked with chop, window with
* chop, hold with the strobe rising half a period in. The first trial decides the prior level, the
* second the level under test; the strobe of each falls half a period into the next trial.
.param tp=4u edge=2n
vpark park_src 0 pwl(0 {vdd} {tp} {vdd} {tp+edge} 0 {2*tp} 0 {2*tp+edge} {vdd} {3*tp} {vdd} {3*tp+edge} 0
+ {4*tp} 0 {4*tp+edge} {vdd} {6*tp} {vdd} {6*tp+edge} 0 {7*tp} 0 {7*tp+edge} {vdd} {8*tp} {vdd} {8*tp+edge} 0
+ {9*tp} 0 {9*tp+edge} {vdd})
vchop chop_src 0 pwl(0 0 {2*tp} 0 {2*tp+edge} {vdd} {5*tp} {vdd} {5*tp+edge} 0 {7*tp} 0 {7*tp+edge} {vdd}
+ {10*tp} {vdd} {10*tp+edge} 0)
vstrobe strobe_src 0 pwl(0 0 {4.5*tp} 0 {4.5*tp+edge} {vdd} {5.5*tp} {vdd} {5.5*tp+edge} 0 {9.5*tp} 0
+ {9.5*tp+edge} {vdd} {10.5*tp} {vdd} {10.5*tp+edge} 0)
rpark park_src park 1k
rchop chop_src chop 1k
rstrobe strobe_src strobe 1k
cwpark park 0 10f
cwchop chop 0 10f
cwstrobe strobe 0 10f

* C_R as in the replica: 1.5 pF between the plates and 25 fF of wiring on each. The source reaches
* it through 10 kohm while rep_switch drives it (preset and windows), and it floats in the parked
* periods, so the comparator's charge and kickback land on it as in the circuit.
vdrive drive 0 pwl(0 1 {2*tp} 1 {2*tp+edge} 0 {3*tp} 0 {3*tp+edge} 1 {4*tp} 1 {4*tp+edge} 0 {5*tp} 0
+ {5*tp+edge} 1 {7*tp} 1 {7*tp+edge} 0 {8*tp} 0 {8*tp+edge} 1 {9*tp} 1 {9*tp+edge} 0)
.model window sw vt=0.5 vh=0.1 ron=10k roff=1e13
vprelevel prelevel 0 -10m
vpregate pregate 0 pwl(0 1 {5.2*tp} 1 {5.2*tp+edge} 0)
vdiff test 0 0
bdiff diff 0 v = v(pregate) * v(prelevel) + (1 - v(pregate)) * v(test)
vcm cm 0 {vcm}
ep srcp cm diff 0 0.5
en srcn cm diff 0 -0.5
sp srcp holdp drive 0 window
sn srcn holdn drive 0 window
ccr holdp holdn 1.5p
cwp holdp 0 25f
cwn holdn 0 25f

* Deliberate offset for checking the search: shiftp=2m moves the result by +2 mV, shiftn=2m by -2 mV
vshiftp holdp inp {shiftp}
vshiftn holdn inn {shiftn}

* vcm through 100 kohm, as the IP's pin is fed
rvcm cm vcmpin 100k
x1 vdd vss inp inn strobe out chop park vcmpin vbp strongarm
cout out 0 10f

* Input capacitance: a copy on ideal sources. In the auto-zero state by .ac; connected, from the
* current of a 10 mV ramp on each input in the hold period, before the strobe.
vacp acp 0 dc {vcm} ac 1 pwl(0 {vcm} {9.15*tp} {vcm} {9.25*tp} {vcm+10m})
vacn acn 0 dc {vcm} pwl(0 {vcm} {9.3*tp} {vcm} {9.4*tp} {vcm+10m})
x2 vdd vss acp acn strobe outac chop park cm vbp strongarm
cac outac 0 10f

.control
set num_threads=1
option reltol=1e-4 vntol=1e-7 abstol=1e-13
set failed = 0
let tp = 4u

ac lin 1 100k 100k
let cin_az_ff = -imag(vacp#branch) / (2 * pi * 1e5) * 1e15
set cin_az_s = "$&cin_az_ff"
destroy all

* Each pass is one transient of two trials. The bracket ends are decided first. Every decision must
* show a settled latch and an output that holds after the strobe falls.
foreach prior -10e-3 10e-3
  alter vprelevel dc = $prior
  set lo = -3e-3
  set hi = 3e-3
  let pass = 0
  while pass lt 9
    set pass = "$&pass"
    if pass eq 0
      let vin = $lo
    else
      if pass eq 1
        let vin = $hi
      else
        let vin = ($lo + $hi) / 2
      end
    end
    set vin = "$&vin"
    alter vdiff dc = $vin
    tran 1n 42.4u 0 20n

    let supply = v(vdd)[0]
    let low = 0.1 * supply
    let high = 0.9 * supply
    let preset = -1
    let latm = -1
    let latp = -1
    let outhi = -1
    let outheld = -1
    meas tran preset find v(out) at=19.95u
    meas tran latm find v(x1.latm) at=39.95u
    meas tran latp find v(x1.latp) at=39.95u
    meas tran outhi find v(out) at=39.95u
    meas tran outheld find v(out) at=42.35u
    let presetok = ((preset gt high) and ($prior gt 0)) or ((preset lt low) and ($prior lt 0))
    let up = (latm lt low) and (latp gt high) and (outhi gt high) and (outheld gt high)
    let down = (latp lt low) and (latm gt high) and (outhi lt low) and (outheld lt low)
    if not presetok
      echo error: preset decision failed with prior $prior
      set failed = 1
    end
    if not (up or down)
      echo error: no clean decision at $vin V with prior $prior
      set failed = 1
    end
    if (pass eq 0) and up
      echo error: decided high at the low end of the bracket
      set failed = 1
    end
    if (pass eq 1) and down
      echo error: decided low at the high end of the bracket
      set failed = 1
    end
    if pass gt 1
      if up
        set hi = $vin
      else
        set lo = $vin
      end
    end
    destroy all
    let pass = $pass + 1
  end
  if $prior lt 0
    let vos = ($lo + $hi) / 2
    set vos_after_low = "$&vos"
  else
    let vos = ($lo + $hi) / 2
    set vos_after_high = "$&vos"
  end
  let resolution = $hi - $lo
  set resolution = "$&resolution"
end

* At 1 mV overdrive, each toward the output's other level: decision delay, the charge that
* connecting the comparator moves on C_R, and the kickback of the decision onto C_R
let vos = ($vos_after_low + $vos_after_high) / 2
set kick_max = 0
foreach edge 1 -1
  let overdrive = vos + $edge * 1e-3
  let prelevel = -$edge * 10e-3
  alter vprelevel dc = $&prelevel
  alter vdiff dc = $&overdrive
  tran 1n 42.4u 0 5n
  let vh = v(vdd)[0] / 2
  let delay = -1
  let held = -1
  let before = -1
  let after = -1
  let rampp = -1
  let rampn = -1
  if $edge gt 0
    meas tran delay trig v(strobe) val=vh rise=2 targ v(out) val=vh rise=1 td=30u
    set tdelay_up = "$&delay"
  else
    meas tran delay trig v(strobe) val=vh rise=2 targ v(out) val=vh fall=1 td=30u
    set tdelay_down = "$&delay"
  end
  if (delay le 0) or (delay gt 2u)
    echo error: no output edge within the strobe
    set failed = 1
  end
  let vcr = v(holdp) - v(holdn)
  meas tran held find vcr at=35.99u
  meas tran before find vcr at=37.99u
  meas tran after find vcr at=39.95u
  let connect_uv = (before - held) * 1e6
  let kick_uv = abs(after - before) * 1e6
  set connect_$edge = "$&connect_uv"
  if kick_uv gt $kick_max
    set kick_max = "$&kick_uv"
  end
  meas tran rampp avg i(vacp) from=36.7u to=37u
  meas tran rampn avg i(vacn) from=37.3u to=37.6u
  let cinp = -rampp / (10e-3 / (0.1 * tp)) * 1e15
  let cinn = -rampn / (10e-3 / (0.1 * tp)) * 1e15
  set cinp_s = "$&cinp"
  set cinn_s = "$&cinn"
  destroy all
  let vos = ($vos_after_low + $vos_after_high) / 2
end
let tdelay_up_ns = $tdelay_up * 1e9
let tdelay_down_ns = $tdelay_down * 1e9
let kick_uv = $kick_max
let connect_uv = $connect_1
let cin_ff = $cinp_s
let cin_n_ff = $cinn_s
let cin_az_ff = $cin_az_s

let vos_after_low_mv = $vos_after_low * 1e3
let vos_after_high_mv = $vos_after_high * 1e3
let vos_mv = (vos_after_low_mv + vos_after_high_mv) / 2
let hysteresis_mv = vos_after_high_mv - vos_after_low_mv
let resolution_uv = $resolution * 1e6
if $failed
  echo error: offset search failed
else
  print vos_after_low_mv vos_after_high_mv hysteresis_mv resolution_uv
  print tdelay_up_ns tdelay_down_ns kick_uv connect_uv
  print cin_ff cin_n_ff cin_az_ff
  print vos_mv
end
.endc
.end
