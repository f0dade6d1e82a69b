import math

import pytest

from lifecap import stage

RUN = {"vref1": 1.2, "vcm": 0.9}


def test_schedule_follows_the_sequencer_ticks():
    states = stage.schedule()
    assert len(states) == stage.WAKE_TICKS + 32 + 1
    for half, reference in enumerate(("ref_vref1", "ref_vcm")):
        ticks = [states[stage.half_tick(half, tick)] for tick in range(16)]
        assert [tick for tick in range(16) if ticks[tick]["reset"]] == list(range(1, 7))
        assert [tick for tick in range(16) if ticks[tick]["sample"]] == list(range(1, 8))
        assert [tick for tick in range(16) if ticks[tick]["sample_wide"]] == list(range(0, 9))
        assert [tick for tick in range(16) if ticks[tick]["hold"]] == list(range(8, 16))
        assert [tick for tick in range(16) if ticks[tick][reference]] == list(range(1, 16))
        other = "ref_vcm" if reference == "ref_vref1" else "ref_vref1"
        assert not any(state[other] for state in ticks)
    last = states[-1]
    assert last["hold"] == 1 and last["reset"] == 0 and last["ref_vcm"] == 1 and last["sel"] == 1


def test_pwl_switches_on_the_tick_edges():
    text = stage.pwl(stage.schedule(), "reset", "reset")
    fall = stage.tick_start(stage.half_tick(0, 7))
    assert text.startswith("vreset reset 0 pwl(0.000000e+00 {vdd}")
    assert f"{fall:.6e} {{vdd}} {fall + stage.EDGE:.6e} 0" in text


def loop_text(gain, offset, parasitic, coupling, vcm=0.9, level=0.3):
    lines = []
    for vlevel in (0.0, level):
        x = (gain * offset - vlevel) / (1 + gain)
        lines += [f"v(sum) = {vcm + x:.15e}", f"v(ota_out) = {vcm + x + vlevel:.15e}", f"v(vcm) = {vcm:.15e}"]
    omega = 2 * math.pi * stage.AC_FREQUENCY
    ratio = coupling / (coupling + parasitic)
    response = complex(0, -1 / (omega * (coupling + parasitic)))
    lines += [f"real(v(sum)) = {ratio:.15e}", "imag(v(sum)) = 0.000000e+00",
              f"real(v(sum)) = {response.real:.15e}", f"imag(v(sum)) = {response.imag:.15e}"]
    return "\n".join(lines) + "\n"


def test_loop_figures_known_answer():
    figures = stage.loop_figures(loop_text(5000.0, 1e-4, 0.37e-12, 1.02e-12), RUN)
    assert figures["gain"] == pytest.approx(5000.0, rel=1e-6)
    assert figures["offset_v"] == pytest.approx(1e-4, rel=1e-6)
    assert figures["parasitic_f"] == pytest.approx(0.37e-12, rel=1e-9)
    assert figures["coupling_f"] == pytest.approx(1.02e-12, rel=1e-9)
    assert figures["levels"] == pytest.approx((0.9, 1.2), abs=1e-3)


def test_loop_gain_of_the_wrong_sign_fails():
    text = loop_text(5000.0, 1e-4, 0.37e-12, 1.02e-12)
    lines = text.splitlines()
    # the summing node moving with the output, as an open or inverted loop would give
    lines[3] = "v(sum) = 1.0"
    with pytest.raises(stage.StageError, match="not positive"):
        stage.loop_figures("\n".join(lines), RUN)


@pytest.mark.parametrize("drop", ["v(vcm)", "imag(v(sum))"])
def test_loop_figures_missing_print_fails(drop):
    text = "\n".join(line for line in loop_text(5000.0, 1e-4, 0.37e-12, 1.02e-12).splitlines()
                     if not line.startswith(drop))
    with pytest.raises(stage.StageError):
        stage.loop_figures(text, RUN)


def test_garbled_print_fails():
    text = loop_text(5000.0, 1e-4, 0.37e-12, 1.02e-12).replace("v(vcm) = 9", "v(vcm) = nan9", 1)
    with pytest.raises(stage.StageError):
        stage.loop_figures(text, RUN)


def synthetic_waves(tau, top_kick, sum_step, out_step, bottom_kick, final_sum, vcm=0.9, overshoot=0.0):
    """Node voltages a half holds at each tick end, with an exponential hold step at the pin."""
    time_axis = [index * 0.5e-9 for index in range(int(stage.tick_start(len(stage.schedule()) + 1) / 0.5e-9))]
    waves = {probe: [] for probe in stage.PROBES}
    for when in time_axis:
        tick = int((when - stage.EDGE_DELAY) // stage.TICK)
        half, position = divmod(tick - stage.WAKE_TICKS, 16)
        level = (1.2, 0.9)[half] if 0 <= half < 2 else vcm
        step = (level - vcm) * 0.99
        transfer = stage.tick_start(stage.half_tick(half, 9)) if 0 <= half < 2 else 0.0
        if not 0 <= half < 2 or position <= 6:
            values = dict(sum=vcm, ota_out=vcm, top=vcm, bottom=level, pin=vcm)
        elif position == 7:
            values = dict(sum=vcm + sum_step, ota_out=vcm + out_step, top=vcm + top_kick, bottom=level, pin=vcm)
        elif position == 8:
            values = dict(sum=vcm, ota_out=vcm, top=vcm, bottom=level + bottom_kick, pin=vcm)
        else:
            # an overshoot of the given size that has decayed away by 200 ns
            ring = overshoot * math.sin(math.pi * min(when - transfer, 200e-9) / 200e-9)
            settled = vcm + step * (1 - math.exp(-(when - transfer) / tau)) + ring
            values = dict(sum=vcm + final_sum, ota_out=settled, top=vcm + final_sum, bottom=vcm, pin=settled)
        waves["pin"].append(values["pin"])
        waves["ota_out"].append(values["ota_out"])
        waves["sum"].append(values["sum"])
        waves["vcm"].append(vcm)
        waves["xarray.top0"].append(values["top"])
        waves["xarray.bottom0"].append(values["bottom"])
    return time_axis, waves


def test_transient_figures_known_answer():
    loop = {"coupling_f": 1.02e-12, "parasitic_f": 0.37e-12}
    time_axis, waves = synthetic_waves(tau=20e-9, top_kick=0.4e-3, sum_step=-1e-6, out_step=-3e-3,
                                       bottom_kick=5e-3, final_sum=0.0)
    halves = stage.transient_figures(time_axis, waves, loop, 1e-12, RUN)
    for name in ("vref1", "vcm"):
        half = halves[name]
        assert half["top_injection_c"] == pytest.approx(0.4e-15, rel=1e-6)
        assert half["reset_injection_c"] == pytest.approx(0.37e-12 * -1e-6 + 1.02e-12 * (-1e-6 + 3e-3), rel=1e-6)
        assert half["bottom_injection_c"] == pytest.approx(5e-15, rel=1e-6)
    assert halves["vref1"]["tau_s"] == pytest.approx(20e-9, rel=0.02)
    assert halves["vref1"]["pin_v"] - halves["vcm"]["pin_v"] == pytest.approx(0.297, rel=1e-3)
    held = halves["vcm"]["hold_injection_c"]
    assert held == pytest.approx(0.37e-12 * 1e-6 - 1.02e-12 * (3e-3 - 1e-6) - 1e-12 * 0.4e-3, rel=1e-6)


def test_settling_fitted_on_the_tail_of_an_overshoot():
    loop = {"coupling_f": 1.02e-12, "parasitic_f": 0.37e-12}
    time_axis, waves = synthetic_waves(tau=25e-9, top_kick=0.4e-3, sum_step=-1e-6, out_step=-3e-3,
                                       bottom_kick=5e-3, final_sum=0.0, overshoot=10e-3)
    halves = stage.transient_figures(time_axis, waves, loop, 1e-12, RUN)
    assert halves["vref1"]["settle_window"] == (200e-9, 300e-9)
    assert halves["vref1"]["tau_s"] == pytest.approx(25e-9, rel=0.05)
