"""Start-up: supply ramp with the logic acting, every output common mode into 10 mV of vcm and staying there.

The whole circuit's calibration trials are also held against those of the calibration without the
filter core, which the calibration benches run."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, calibration

LIMIT_MV = 10

# The row counts from the ramp's end, where reset is released as the port table allows
RAMP_END = calibration.RELEASE

# cal_done rises at 424 us, and the filter's vtune is within 0.1 mV of the stored code 38 us later
END = calibration.edge(calibration.DONE_EDGE) + 38e-6

# The calibration benches run without the filter core; its trials here, in the whole circuit, must
# agree with theirs. 100 uV is well under the comparator's offset sigma (0.27 mV).
PATH_LIMIT_V = 100e-6

BODY = f"""
.param tramp={RAMP_END} trelease={RAMP_END} supply_start=0

* Worst common-mode error of filter nodes 1 and 2. The replica is no output of the IP, and its
* common mode steps at every trial switch, so it is left out. calib checks its codes.
bcm1 error1 0 v = abs((v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2 - v(vcm))
bcm2 error2 0 v = abs((v(outp) + v(outn))/2 - v(vcm))
bcm cm_error 0 v = max(v(error1), v(error2))
rcm cm_error 0 1meg

.control
set num_threads=1
save cm_error cal_done xdut.xrep.crp xdut.xrep.crn
tran STEP {END:.9g}
TRIALS
meas tran done_s when v(cal_done)=VHALF rise=1
meas tran last_cross when v(cm_error)={LIMIT_MV * 1e-3} cross=last
meas tran error_end find v(cm_error) at={END - 1e-6:.9g}
meas tran peak_done max v(cm_error) from=$&done_s to={END:.9g}
meas tran peak_late max v(cm_error) from={RAMP_END + 100e-6:.9g} to={END:.9g}
.endc
"""

PEAK = re.compile(r"^\s*(peak_done|peak_late)\s*=\s*(\S+)\s+at=\s*(\S+)", re.M)


def run(folder, header, netlist, vdd, step):
    # A numeric threshold: inside .control, ngspice reads {0.5*vdd} as an expression of the node vdd
    body = BODY.replace("STEP", step).replace("VHALF", f"{0.5 * vdd:.6g}")
    body = body.replace("TRIALS", "\n".join(calibration.trial_measures()))
    text = bench.run(bench.deck(folder, "startup", header, netlist, "cosim", body), minutes=25)
    found = bench.values(text, ["done_s", "last_cross", "error_end"])
    peaks = {match[1]: (float(match[2]), float(match[3])) for match in PEAK.finditer(text)}
    if set(peaks) != {"peak_done", "peak_late"}:
        raise bench.BenchError("the peak measures printed no value and time")
    return found, peaks, calibration.trial_voltages(text)


def figures():
    folder, header, netlist, vdd = bench.context()
    found, peaks, trials = calibration.at_steps(lambda step: run(folder, header, netlist, vdd, step), "start-up")
    if not RAMP_END < found["done_s"] < END:
        raise bench.BenchError(f"cal_done rose at {1e6 * found['done_s']:.1f} us, outside the run")
    _, _, path_text = calibration.calibrate(folder, header, netlist, vdd)
    difference, where = calibration.trial_difference(trials, calibration.trial_voltages(path_text))
    if difference > PATH_LIMIT_V:
        raise bench.BenchError(f"without the filter core the calibration's {where} moves by "
                               f"{1e6 * difference:.1f} uV, over {1e6 * PATH_LIMIT_V:g} uV")
    settle_us = 1e6 * (found["last_cross"] - RAMP_END)
    if 1e3 * found["error_end"] > LIMIT_MV:
        settle_us = 1e6
    result = {"done_us": 1e6 * found["done_s"], "error_end_mv": 1e3 * found["error_end"]}
    for name, (value, when) in peaks.items():
        result[f"{name}_mv"] = 1e3 * value
        result[f"{name}_at_us"] = 1e6 * when
    result["path_trial_difference_uv"] = 1e6 * difference
    result["settle_us"] = settle_us
    return result


if __name__ == "__main__":
    bench.main(figures)
