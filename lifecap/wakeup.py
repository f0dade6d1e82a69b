"""Wake-up from a settled power-down to the first CDS pair that agrees with its biased repeat,
as a command bench, so that the tester clock can be given to the sequencer as digital edges."""

import re
import sys

from lifecap import bench, tester

CLOCK_START = 19.5e-6
WAKE_RISE = 20.49e-6
STOP_TIME = 27.5e-6
FIGURES = ("pd_ibias_v", "pd_ota_bias_v", "pd_buffer_bias_v", "pd_ota_out_v", "pd_sum_v", "pd_pin_v",
           "pd_drift_mv", "field_end0", "field_end1", "first_pair_vn_v", "repeat_pair_vn_v",
           "first_pair_miss_uv", "wakeup_us")
NO_FIGURE = "the first pair is off 0.3 V or misses its repeat"


def deck_text(run, cells, sequencer):
    return f"""lifecap wake-up from power-down to the first CDS pair that agrees with its biased repeat, {run['corner']}
{tester.circuit(run, cells, sequencer)}
* The clock starts 0.5 us before reset is released. Under reset it reaches only the sequencer,
* and its edges would double the run time of the power-down.
* 20 us of power-down under reset, wake 10 ns before a clock edge (a wake on the edge races it),
* test mode from 23.1 us (after the first pair), two strobes 1.5 us apart for the repeat of the
* first pair
ibias vdda ibias_pin 10u
vrst rst_source 0 pwl(0 0 20u 0 20.001u {{vdd}})
vwake wake_source 0 pwl(0 0 {WAKE_RISE:.6e} 0 {WAKE_RISE + 1e-9:.6e} {{vdd}})
vtm tm_source 0 pwl(0 0 23.1u 0 23.101u {{vdd}})
vstrobe strobe_source 0 pwl(0 0 24.5u 0 24.501u {{vdd}} 24.65u {{vdd}} 24.651u 0
+ 26u 0 26.001u {{vdd}} 26.15u {{vdd}} 26.151u 0)

.control
set num_threads=1
save v(pin) v(valid) v(frame) v(mid) v(ibias_pin) v(xtop.ota_bias) v(xtop.buffer_bias) v(xtop.ota_out)
+ v(xtop.sum) v(pin_out)
tran 10n {STOP_TIME:.6e}

* waveform for the datasheet's plot
set wr_singlescale
wrdata wakeup_waveform.txt v(pin) v(xtop.ota_out) v(valid) v(ibias_pin) v(xtop.ota_bias)

* power-down levels at its end, and their drift over its last 10 us
meas tran pd_ibias_v find v(ibias_pin) at=19.9u
meas tran pd_ota_bias_v find v(xtop.ota_bias) at=19.9u
meas tran pd_buffer_bias_v find v(xtop.buffer_bias) at=19.9u
meas tran pd_ota_out_v find v(xtop.ota_out) at=19.9u
meas tran pd_sum_v find v(xtop.sum) at=19.9u
meas tran pd_pin_v find v(pin) at=19.9u
meas tran early_ibias find v(ibias_pin) at=9.9u
meas tran early_ota_bias find v(xtop.ota_bias) at=9.9u
meas tran early_buffer_bias find v(xtop.buffer_bias) at=9.9u
meas tran early_ota_out find v(xtop.ota_out) at=9.9u
meas tran early_sum find v(xtop.sum) at=9.9u
meas tran early_pin find v(pin) at=9.9u
let drift = vector(6)
let drift[0] = abs(pd_ibias_v - early_ibias)
let drift[1] = abs(pd_ota_bias_v - early_ota_bias)
let drift[2] = abs(pd_buffer_bias_v - early_buffer_bias)
let drift[3] = abs(pd_ota_out_v - early_ota_out)
let drift[4] = abs(pd_sum_v - early_sum)
let drift[5] = abs(pd_pin_v - early_pin)
let pd_drift_mv = 1e3 * vecmax(drift)
echo "pd_drift_mv = $&pd_drift_mv"

* field scan: ends of the first two halves
meas tran field_end0 when v(valid)=v(mid) fall=1
meas tran field_end1 when v(valid)=v(mid) fall=2
let at0 = field_end0 - 2n
let at1 = field_end1 - 2n
meas tran field0 find v(pin) at=$&at0
meas tran field1 find v(pin) at=$&at1

* test mode repeat, held output read just before the next strobe
meas tran repeat0 find v(pin) at=25.98u
meas tran repeat1 find v(pin) at=27.48u
meas tran frame_repeat find v(frame) at=25.98u

let vn_field = field0 - field1
let vn_repeat = repeat0 - repeat1
let miss_uv = 1e6 * abs(vn_field - vn_repeat)
echo "first_pair_vn_v = $&vn_field"
echo "repeat_pair_vn_v = $&vn_repeat"
echo "first_pair_miss_uv = $&miss_uv"

* the first pair counts only if both vn lie within 0.3 V +- 5 % and it agrees with its repeat
let field_good = (vn_field gt 0.285) * (vn_field lt 0.315)
let repeat_good = (vn_repeat gt 0.285) * (vn_repeat lt 0.315)
let pair_good = field_good * repeat_good * (miss_uv lt 60)
if pair_good > 0.5
  let wakeup_us = 1e6 * (field_end1 - {WAKE_RISE:.6e})
  echo "wakeup_us = $&wakeup_us"
else
  echo "the first pair is off 0.3 V or misses its repeat, so no wake-up time is printed"
end
rusage time
.endc
.end
"""


def main():
    try:
        run = bench.environment()
        cells, sequencer = tester.prepare(run, "wakeup", STOP_TIME, CLOCK_START)
        (run["dir"] / "wakeup.sp").write_text(deck_text(run, cells, sequencer))
        output = bench.run_ngspice(run["dir"], "wakeup.sp")
    except (bench.BenchError, OSError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    lines = [line.strip() for line in output.splitlines()]
    figures = [line for line in lines if re.match(r"(\w+)\s*=", line) and line.split("=")[0].strip() in FIGURES]
    print("\n".join(figures + [line for line in lines if line.startswith(NO_FIGURE)]))
    print(bench.cpu_line(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
