import numpy as np
import pytest

from umarel import loop, transient
from umarel.constants import FS, SWING, TEST_AMPLITUDE, TONE_FREQUENCY, VREF
from umarel.transient import WaveformError

VDD = 1.8
CYCLES = 270
STEPS = 200


def square(fraction, start, stop):
    return ((fraction >= start) & (fraction < stop)).astype(float) * VDD


def held(values, time, start):
    """values[k] from start + k - 1 cycles to start + k cycles, in units of the clock period."""
    index = np.clip(np.floor(time * FS - start).astype(int) + 1, 0, values.size - 1)
    return values[index]


def synthetic(taps, scale1=1.0, scale2=1.0):
    """Waveforms of an ideal loop, timed as the mod bench's core: clock edge k at k periods."""
    u = loop.tone(TEST_AMPLITUDE, TONE_FREQUENCY, CYCLES + 1)
    run = loop.run(u, taps)
    # state and decision held at edge k are the loop's values of step k - 1
    y1 = np.concatenate(([0.0], run.y1[:-1])) * scale1
    y2 = np.concatenate(([0.0], run.y2[:-1])) * scale2
    v = np.concatenate(([1], run.v[:-1])).astype(float)

    time = np.arange(CYCLES * STEPS) / (STEPS * FS)
    fraction = (time * FS) % 1.0
    vcm = VDD / 2
    waves = {
        "time": time,
        "v(clk)": square(fraction, 0.0, 0.5),
        "v(valid)": (time * FS > 3.2) * VDD,
        "v(xip.xcore.p1e)": square(fraction, 0.52, 1.0) + square(fraction, 0.0, 0.003),
        "v(xip.xcore.strobe)": square(fraction, 0.505, 0.95),
        "v(xip.xcore.pa)": ((np.floor(time * FS - 0.005) % 2) == 0) * VDD,
        "v(inp)": vcm + held(u * VREF / 2, time, 0.3),
        "v(inn)": vcm - held(u * VREF / 2, time, 0.3),
    }
    waves["v(xip.xcore.pb)"] = VDD - waves["v(xip.xcore.pa)"]
    for name, values, start in (("y1", y1, 0.4), ("y2", y2, 0.4)):
        waves[f"v(xip.xcore.{name}p)"] = vcm + held(values * VREF / 2, time, start)
        waves[f"v(xip.xcore.{name}n)"] = vcm - held(values * VREF / 2, time, start)
    decision = held(v, time, 0.51)
    waves["v(dout)"] = (decision > 0) * VDD
    for name, values, start in (("dac1", v, 0.51), ("dac2", np.concatenate(([1.0], v[:-1])), 0.1)):
        waves[f"v(xip.xcore.{name}p)"] = vcm + held(values * VREF / 2, time, start)
        waves[f"v(xip.xcore.{name}n)"] = vcm - held(values * VREF / 2, time, start)
    return waves, y2


def figures(waves):
    return transient.mod_figures(waves, VDD)[0]


def test_ideal_loop_has_no_errors_and_its_own_taps(taps):
    waves, _ = synthetic(taps)
    result = figures(waves)
    assert result["dac1_errors"] == 0
    assert result["dac2_errors"] == 0
    assert result["bank_slips"] == 0
    assert result["decision_errors"] == 0
    assert result["tone_error_db"] == pytest.approx(0.0, abs=1.0)
    for name in ("r1_hold", "r1_alpha", "r1_a1", "r1_b1", "r2_hold", "r2_alpha", "r2_c", "r2_a2", "r2_b2"):
        assert result[name] == pytest.approx(result[f"{name}_design"], abs=1e-3), name


def test_dac2_carrying_the_newer_decision_is_counted(taps):
    waves, _ = synthetic(taps)
    time = waves["time"]
    bits = np.where(transient.sample(time, waves["v(dout)"], np.arange(CYCLES) / FS - 2e-9) > VDD / 2, 1, -1)
    # a cycle inside the window whose two last decisions differ
    edge = next(k for k in range(120, 200) if bits[k] != bits[k - 1])
    span = (time * FS > edge - 0.5) & (time * FS < edge + 0.1)
    for side, sign in (("p", 1), ("n", -1)):
        waves[f"v(xip.xcore.dac2{side})"][span] = VDD / 2 + sign * bits[edge] * VREF / 2
    assert figures(waves)["dac2_errors"] == 1


def test_bank_parity_slip_is_counted(taps):
    waves, _ = synthetic(taps)
    time = waves["time"]
    # the parity slips once and then alternates again
    span = time * FS > 150.1
    waves["v(xip.xcore.pa)"][span] = VDD - waves["v(xip.xcore.pa)"][span]
    waves["v(xip.xcore.pb)"][span] = VDD - waves["v(xip.xcore.pb)"][span]
    assert figures(waves)["bank_slips"] == 1


def test_flipped_decision_is_counted(taps):
    waves, y2 = synthetic(taps)
    edge = next(k for k in range(150, 200) if abs(y2[k]) * VREF > 0.01)
    time = waves["time"]
    span = (time * FS > edge - 0.48) & (time * FS < edge + 0.5)
    waves["v(dout)"][span] = VDD - waves["v(dout)"][span]
    assert figures(waves)["decision_errors"] == 1


@pytest.mark.parametrize("scale1, scale2", [(1.0, 0.5), (0.5, 1.0)])
def test_swing_takes_the_larger_resonator(taps, scale1, scale2):
    waves, _ = synthetic(taps, scale1, scale2)
    result = figures(waves)
    assert result["swing_ratio"] == pytest.approx(max(result["swing1_ratio"], result["swing2_ratio"]))
    assert result["swing1_ratio"] != pytest.approx(result["swing2_ratio"], rel=0.2)
    larger = "swing1_ratio" if scale1 > scale2 else "swing2_ratio"
    assert result["swing_ratio"] == result[larger]


def test_missing_dac_vector_fails(taps):
    waves, _ = synthetic(taps)
    del waves["v(xip.xcore.dac2n)"]
    with pytest.raises(WaveformError, match="dac2n"):
        figures(waves)


def test_phase_that_never_falls_fails(taps):
    waves, _ = synthetic(taps)
    waves["v(xip.xcore.p1e)"][:] = VDD
    with pytest.raises(WaveformError, match="p1e"):
        figures(waves)


def ringing(alpha, beta, drive, cycles=48):
    """Free response of y(n) = alpha y(n-1) + beta y(n-2) + drive, held as the res bench samples it."""
    y = np.zeros(cycles)
    y[0] = 0.3
    for n in range(1, cycles):
        y[n] = alpha * y[n - 1] + (beta * y[n - 2] if n > 1 else 0.0) + drive
    time = np.arange(cycles * STEPS) / (STEPS * FS)
    fraction = (time * FS) % 1.0
    state = held(y, time, 0.5)
    return {
        "time": time,
        "v(clk)": square(fraction, 0.0, 0.5),
        "v(outp)": VDD / 2 + state / 2,
        "v(outn)": VDD / 2 - state / 2,
    }


def test_impulse_fit_separates_offset_drive():
    """An offset's constant drive leaves the fitted poles, and so the notch, where they are."""
    alpha, beta = 0.0014, -0.998
    expected = transient.impulse_figures(ringing(alpha, beta, 0.0), VDD, 2.5 / FS)
    driven = transient.impulse_figures(ringing(alpha, beta, 0.0135), VDD, 2.5 / FS)
    assert driven["alpha"] == pytest.approx(alpha, abs=1e-6)
    assert driven["beta"] == pytest.approx(beta, abs=1e-6)
    assert driven["drive_mv"] == pytest.approx(13.5, abs=1e-3)
    assert driven["notch_shift_hz"] == pytest.approx(expected["notch_shift_hz"], abs=0.5)
    assert driven["notch_shift_hz"] == pytest.approx(-alpha * FS / (4 * np.pi), rel=0.01)


def scaled(waves, factor):
    """The same ring with its differential state scaled by factor."""
    scaled_waves = dict(waves)
    for name in ("v(outp)", "v(outn)"):
        scaled_waves[name] = VDD / 2 + (waves[name] - VDD / 2) * factor
    return scaled_waves


def test_weak_impulse_still_fits():
    """A 40 mV ring, as a resonator with an unboosted input switch leaves, gives its poles."""
    alpha, beta = 0.0014, -0.998
    weak = transient.impulse_figures(scaled(ringing(alpha, beta, 0.0), 0.04 / 0.3), VDD, 2.5 / FS)
    assert weak["alpha"] == pytest.approx(alpha, abs=1e-6)
    assert weak["beta"] == pytest.approx(beta, abs=1e-6)


def test_impulse_without_state_fails():
    """A ring under the floor is what an open impulse path leaves, and gives no fit."""
    waves = scaled(ringing(0.0014, -0.998, 0.0), 0.005 / 0.3)
    with pytest.raises(WaveformError, match="no state"):
        transient.impulse_figures(waves, VDD, 2.5 / FS)


def ringing_behind_resonator_1(alpha, beta, drive, ring=1e-3, cycles=48):
    """Resonator 2 after an impulse, fed c y1(n-1) by resonator 1 ringing at fs/4 as after its reset."""
    c = transient.realised_design_taps()["r2_c"]
    n = np.arange(cycles)
    y1 = ring * np.cos(np.pi * n / 2 + 0.3)
    y2 = np.zeros(cycles)
    y2[3] = 0.1
    for k in range(4, cycles):
        y2[k] = alpha * y2[k - 1] + beta * y2[k - 2] + c * y1[k - 1] + drive
    time = np.arange(cycles * STEPS) / (STEPS * FS)
    fraction = (time * FS) % 1.0
    waves = {"time": time, "v(clk)": square(fraction, 0.0, 0.5)}
    for name, values in (("y1", y1), ("y2", y2)):
        state = held(values, time, 0.5)
        waves[f"v({name}p)"] = VDD / 2 + state / 2
        waves[f"v({name}n)"] = VDD / 2 - state / 2
    return waves


def write_wrdata(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.15e")


def run_res2(folder, waves, capsys):
    write_wrdata(folder / "res2.txt", waves)
    status = transient.main(["res2", "--folder", str(folder), "--vdd", str(VDD), "--after", str(2.5 / FS)])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}, captured.err


def test_res2_command_fits_resonator_2_behind_resonator_1(tmp_path, capsys):
    alpha, beta = 0.0043, -0.997
    waves = ringing_behind_resonator_1(alpha, beta, 0.002)
    status, printed, _ = run_res2(tmp_path, waves, capsys)
    assert status == 0
    assert printed["alpha"] == pytest.approx(alpha, abs=1e-6)
    assert printed["beta"] == pytest.approx(beta, abs=1e-6)
    assert printed["drive_mv"] == pytest.approx(2.0, abs=1e-3)
    assert printed["pole_radius"] == pytest.approx(np.sqrt(-beta), abs=1e-6)
    assert printed["notch_shift_hz"] == pytest.approx(-alpha * FS / (4 * np.pi), rel=0.01)

    # resonator 1's ring is what the plain fit would take for a notch shift
    plain = transient.impulse_figures(waves, VDD, 2.5 / FS, output="y2")
    assert abs(plain["notch_shift_hz"] - printed["notch_shift_hz"]) > 20


@pytest.mark.parametrize("missing", ["v(y2n)", "v(y1p)"])
def test_res2_command_without_a_resonator_vector_fails(tmp_path, capsys, missing):
    waves = ringing_behind_resonator_1(0.0043, -0.997, 0.0)
    del waves[missing]
    status, printed, error = run_res2(tmp_path, waves, capsys)
    assert status == 1
    assert printed == {}
    assert missing[2:-1] in error
