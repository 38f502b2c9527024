* strongarm input-referred offset by bisection, every decision from a reset comparator
* Run from the repository root after netlisting strongarm. Other corners and the mismatch run go
* through benches/blocks/strongarm_offset.py, which edits the .lib, .temp and .param lines.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 vcm=0.6 shiftp=0 shiftn=0

.subckt strongarm VDD VSS inp inn strobe out
.include build/xschem/strongarm.spice
.ends

vdd vdd 0 {vsup}
vss vss 0 0

* strobe, 250 kHz with 2 ns edges: a preset decision at 0.2 us, the decision under test at 4.2 us
vstrobe strobe_src 0 pulse(0 {vsup} 0.2u 2n 2n 2u 4u)
rstrobe strobe_src strobe 1k

* The preset input sets the output latch to a chosen previous decision and is gone at 2.4 us.
vprelevel prelevel 0 -20m
vpregate pregate 0 pwl(0 1 2.3u 1 2.4u 0)
vdiff test 0 0
bdiff diff 0 v = v(pregate) * v(prelevel) + (1 - v(pregate)) * v(test)

* held inputs, as on C_R
vcm cm 0 {vcm}
ep srcp cm diff 0 0.5
en srcn cm diff 0 -0.5
rp srcp holdp 10k
rn srcn holdn 10k
cp holdp 0 0.75p
cn holdn 0 0.75p

* Deliberate offset for checking the search: shiftp=2m moves the result by +2 mV, shiftn=2m by -2 mV
vshiftp holdp inp {shiftp}
vshiftn holdn inn {shiftn}

x1 vdd vss inp inn strobe out strongarm
cout out 0 10f

* input capacitance in reset
vacp acp 0 dc {vcm} ac 1
vacn acn 0 {vcm}
x2 vdd vss acp acn 0 outac strongarm

.control
set num_threads=1
option reltol=1e-4 vntol=1e-7 abstol=1e-13 noinit
set failed = 0

ac lin 1 100k 100k
let cin_ff = -imag(vacp#branch) / (2 * pi * 1e5) * 1e15
print cin_ff
destroy all

* Each pass is one transient: a preset decision, 2 us of reset, then the decision under test.
* The bracket ends are decided first. Every decision must show a settled latch and an output
* that holds through the following reset.
foreach prior -20e-3 20e-3
  alter vprelevel dc = $prior
  set lo = -20e-3
  set hi = 20e-3
  let pass = 0
  while pass lt 18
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
    tran 0.2n 6.6u 0 2n

    let supply = v(vdd)[0]
    let low = 0.1 * supply
    let high = 0.9 * supply
    let preset = -1
    let latm = -1
    let latp = -1
    let outhi = -1
    let outheld = -1
    meas tran preset find v(out) at=2.15u
    meas tran latm find v(x1.latm) at=6.15u
    meas tran latp find v(x1.latp) at=6.15u
    meas tran outhi find v(out) at=6.15u
    meas tran outheld find v(out) at=6.55u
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

* decision delay at 1 mV overdrive, each toward the output's other level
let vos = ($vos_after_low + $vos_after_high) / 2
foreach edge 1 -1
  let overdrive = vos + $edge * 1e-3
  let prelevel = -$edge * 20e-3
  alter vprelevel dc = $&prelevel
  alter vdiff dc = $&overdrive
  tran 0.2n 6.6u 0 2n
  let vh = v(vdd)[0] / 2
  let delay = -1
  if $edge gt 0
    meas tran delay trig v(strobe) val=vh rise=2 targ v(out) val=vh rise=1 td=4u
    set tdelay_up = "$&delay"
  else
    meas tran delay trig v(strobe) val=vh rise=2 targ v(out) val=vh fall=1 td=4u
    set tdelay_down = "$&delay"
  end
  if (delay le 0) or (delay gt 2u)
    echo error: no output edge within the strobe
    set failed = 1
  end
  let vos = ($vos_after_low + $vos_after_high) / 2
  destroy all
  let vos = ($vos_after_low + $vos_after_high) / 2
end
let tdelay_up_ns = $tdelay_up * 1e9
let tdelay_down_ns = $tdelay_down * 1e9

let vos_after_low_mv = $vos_after_low * 1e3
let vos_after_high_mv = $vos_after_high * 1e3
let vos_mv = (vos_after_low_mv + vos_after_high_mv) / 2
let hysteresis_mv = vos_after_high_mv - vos_after_low_mv
let resolution_uv = $resolution * 1e6
if $failed
  echo error: offset search failed
else
  print vos_after_low_mv vos_after_high_mv hysteresis_mv resolution_uv
  print tdelay_up_ns tdelay_down_ns
  print vos_mv
end
.endc
.end
