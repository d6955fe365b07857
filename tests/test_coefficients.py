import dataclasses
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from umarel import coefficients, loop, spectrum
from umarel.constants import C2_UNITS, CI_UNITS, F0, SCALING_MARGIN, SWING_NORMALISED, TONE_BIN, TONE_FREQUENCY

# D(z) that the plan states for the scaled cascade-of-resonators design
REFERENCE_D2 = 1.174
REFERENCE_D4 = 0.468


def test_table_as_typed():
    assert coefficients.INITIAL["R2"] == -2.0222
    assert coefficients.INITIAL["B2"] == 0.8254
    assert coefficients.SCALED["X2"] == 0.3834
    assert len(coefficients.INITIAL) == len(coefficients.SCALED) == 13


def test_scaled_row_is_the_initial_row_with_scaled_states():
    scales = coefficients.state_scales()
    initial, scaled = coefficients.INITIAL, coefficients.SCALED
    for k in range(4):
        for name in (f"A{k}", f"B{k}"):
            if initial[name]:
                assert scaled[name] / initial[name] == pytest.approx(scales[k], rel=0.01), name
    assert scaled["R1"] / initial["R1"] == pytest.approx(scales[0] / scales[1], rel=0.001)
    # this is what fixes R2: the printed -20222 would be off by four decades
    assert scaled["R2"] / initial["R2"] == pytest.approx(scales[2] / scales[3], rel=0.001)


def test_exactly_one_reading_of_the_table_is_accepted():
    accepted = [reading for reading in coefficients.READINGS if coefficients.accepted(coefficients.INITIAL, reading)]
    assert accepted == [
        coefficients.Reading(
            resonator_feedback_delayed=False,
            resonator_pair_delayed=True,
            interstage_delayed=True,
            comparator_delays=0,
            feedback_sign=1.0,
        )
    ]


def test_derived_denominator_matches_the_plan():
    derivation = coefficients.derive()
    assert derivation.d2 == pytest.approx(REFERENCE_D2, abs=0.01)
    assert derivation.d4 == pytest.approx(REFERENCE_D4, abs=0.01)
    assert derivation.full[1] == pytest.approx(0.0, abs=1e-9)
    # the only odd term with the resonators forced to -2 is B1's path
    assert derivation.full[3] == pytest.approx(-coefficients.INITIAL["B1"], abs=1e-4)
    assert coefficients.pole_radius(derivation.coefficients) == pytest.approx(0.83, abs=0.005)
    assert coefficients.peak_ntf_gain(derivation.coefficients) == pytest.approx(1.57, abs=0.01)


def test_dropped_odd_term_is_small():
    derivation = coefficients.derive()
    full, even = derivation.full, derivation.coefficients
    assert coefficients.pole_radius(full) - coefficients.pole_radius(even) == pytest.approx(0.013, abs=0.003)
    assert coefficients.peak_ntf_gain(full) == pytest.approx(coefficients.peak_ntf_gain(even), rel=0.05)


def test_table_resonators_give_an_even_denominator_and_the_papers_stf_zeros():
    reading = coefficients.derive().reading
    d = coefficients.denominator(coefficients.INITIAL, reading)
    assert np.abs(d[1::2]).max() < 1e-3
    numerator, _ = coefficients.signal_transfer(coefficients.INITIAL, reading)
    zeros = np.sort(np.real_if_close(np.roots(np.trim_zeros(numerator, "f"))).real)
    assert zeros == pytest.approx([-1.0, 0.0, 1.0], abs=0.02)


def test_scaled_row_gives_the_same_denominator():
    derivation = coefficients.derive()
    scales = coefficients.state_scales()
    d = coefficients.denominator(coefficients.SCALED, derivation.reading, -2.0, quantizer_gain=1.0 / scales[3])
    assert d == pytest.approx(derivation.full, abs=2e-3)


def linear_loop(taps, u, e):
    # the difference equations with the comparator replaced by v = y2 + e
    y1 = np.zeros(u.size)
    y2 = np.zeros(u.size)
    v = np.zeros(u.size)
    for n in range(u.size):
        def at(x, k):
            return x[n - k] if n >= k else 0.0
        y1[n] = -at(y1, 2) + taps.a1 * u[n] + taps.b1 * at(v, 1)
        y2[n] = -at(y2, 2) + taps.c * at(y1, 1) + taps.a2 * at(u, 1) + taps.b2 * at(v, 2)
        v[n] = y2[n] + e[n]
    return v


def test_loop_algebra_gives_the_stated_ntf_and_stf():
    taps = loop.Taps(a1=0.31, b1=0.27, c=0.9, a2=0.45, b2=0.55)
    d = np.array([1.0, 0.0, 2 - taps.c * taps.b1 - taps.b2, 0.0, 1 - taps.b2])
    impulse = np.zeros(64)
    impulse[0] = 1.0
    ntf = signal.lfilter([1, 0, 2, 0, 1], d, impulse)
    stf = signal.lfilter([0, taps.c * taps.a1 + taps.a2, 0, taps.a2], d, impulse)
    assert linear_loop(taps, np.zeros(64), impulse) == pytest.approx(ntf, abs=1e-12)
    assert linear_loop(taps, impulse, np.zeros(64)) == pytest.approx(stf, abs=1e-12)
    w = np.exp(-2j * np.pi * 0.23)
    expected = np.polyval([taps.a2, 0, taps.c * taps.a1 + taps.a2, 0], w) / np.polyval(d[::-1], w)
    assert loop.stf(taps, 0.23 * 1.82e6) == pytest.approx(expected, abs=1e-12)


def test_taps_from_the_denominator():
    derivation = coefficients.derive()
    taps = coefficients.taps_from(derivation.d2, derivation.d4)
    assert taps.a1 == taps.b1 == pytest.approx(0.294, abs=0.001)
    assert taps.a2 == taps.b2 == pytest.approx(0.532, abs=0.001)
    assert taps.c == 1.0
    assert abs(loop.stf(taps, F0)) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("states", [
    [np.array([0.2, -0.9, 0.5]), np.array([0.7, 0.1])],
    [np.array([0.7, 0.1]), np.array([0.2, -0.9, 0.5])],
    [np.array([0.9, -0.2]), np.array([0.3, -0.7])],
    [np.array([0.3, -0.7]), np.array([0.9, -0.2])],
])
def test_worst_peak_takes_the_largest_magnitude_in_either_order(states):
    assert coefficients.worst_peak(states) == pytest.approx(0.9)


def test_scale_factor_puts_peak_and_margin_on_the_swing():
    assert coefficients.scale_factor(0.5) * 0.5 * SCALING_MARGIN == pytest.approx(SWING_NORMALISED)
    assert SWING_NORMALISED == pytest.approx(0.5 / 0.6)


def test_unit_counts(design, committed_units):
    units = design.units
    assert units == committed_units
    assert units["r1_ci"] == units["r2_ci"] == CI_UNITS == 30
    assert units["r1_c2"] == units["r2_c2"] == C2_UNITS == 60
    assert units["r1_in"] == units["r1_dac"]
    assert units["r2_in"] == units["r2_dac"]
    assert units["r1_in"] == pytest.approx(15, abs=1)
    assert units["r2_r1"] == pytest.approx(10, abs=1)
    assert units["r2_in"] == pytest.approx(10, abs=1)


def test_scale_factors_and_peaks(design):
    assert design.peaks[0] == pytest.approx(0.44, abs=0.03)
    assert design.peaks[1] == pytest.approx(1.25, abs=0.1)
    assert max(design.realised_peaks) * SCALING_MARGIN <= SWING_NORMALISED


def test_realised_denominator_near_the_derived_one(design):
    assert design.realised_denominator == pytest.approx(design.derivation.coefficients, abs=0.02)


def test_nearest_rounding_would_overrun_the_swing(design):
    nearest = coefficients.unit_counts(
        *(round(value * CI_UNITS) for value in (design.taps.scaled(design.k1, design.k2).a1,
                                                 design.taps.scaled(design.k1, design.k2).c,
                                                 design.taps.scaled(design.k1, design.k2).a2))
    )
    assert nearest != design.units
    assert not coefficients.within_swing(coefficients.state_peaks(coefficients.realised_taps(nearest)))


def test_ideal_snr_with_unscaled_taps(design):
    bits = loop.run(coefficients.standard_tone(), design.taps).v
    assert spectrum.snr_db(bits, tone_bin=TONE_BIN) == pytest.approx(75.5, abs=1.5)


def test_ideal_snr_with_rounded_units(design, taps):
    assert design.snr_db >= 72.0
    bits = loop.run(coefficients.standard_tone(), taps).v
    assert spectrum.snr_db(bits, tone_bin=TONE_BIN) >= 72.0


PHASES = (0.0, 0.7, 1.4, 2.1, 2.8, 3.5)


def mean_snr(taps, first=loop.IDEAL, second=loop.IDEAL):
    # one record scatters by about 0.5 dB at 75 dB, so we average six phases
    return np.mean([
        spectrum.snr_db(loop.run(coefficients.standard_tone(phase=phase), taps, first, second).v, tone_bin=TONE_BIN)
        for phase in PHASES
    ])


@pytest.mark.parametrize("difference", [1e-3, -1e-3])
def test_bank_difference_costs_under_a_decibel(taps, difference):
    reference = mean_snr(taps)
    skewed = loop.IDEAL.with_bank_difference(difference)
    assert reference - mean_snr(taps, first=skewed) < 1.0
    assert reference - mean_snr(taps, second=skewed) < 1.0


def test_bank_difference_costs_many_decibels_without_the_input_into_resonator_2(taps):
    alone = dataclasses.replace(taps, a2=0.0)
    reference = mean_snr(alone)
    assert reference > 72.0
    assert reference - mean_snr(alone, first=loop.IDEAL.with_bank_difference(1e-3)) > 10.0


def test_check_passes_on_the_committed_files():
    result = subprocess.run(
        [sys.executable, "-m", "umarel.coefficients", "--check"],
        cwd=coefficients.REPOSITORY,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr


def test_capacitor_netlist_matches_the_units(committed_units):
    text = coefficients.SPICE_PATH.read_text()
    assert "generated by `python3 -m umarel.coefficients --write`" in text.lower()
    assert not re.search(r"\bm\s*=", text)
    bodies = dict(re.findall(r"^\.subckt umarel_(\w+) a b\n(.*?)^\.ends", text, re.M | re.S))
    assert sorted(bodies) == sorted(committed_units)
    for name, body in bodies.items():
        lines = body.strip().splitlines()
        assert len(lines) == committed_units[name]
        assert lines == [f"XU{k} a b sky130_fd_pr__cap_mim_m3_1 w=6 l=6" for k in range(1, len(lines) + 1)]


def test_resonator_1_array_holds_every_unit_and_no_sampling_switch(committed_units):
    text = coefficients.ARRAY_PATH.read_text()
    assert "generated by `python3 -m umarel.coefficients --write`" in text.lower()
    assert not re.search(r"\bm\s*=", text)
    assert re.findall(r"^\.subckt (\w+)", text, re.M) == ["res1_array"]
    # no ideal elements, since the drawn array is matched against it device for device
    assert not re.findall(r"^[CRL]", text, re.M)
    units = re.findall(r"^X(CI[AB]|C2[AB]|CIN|CD)([PN])U\d+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=6 l=6$", text, re.M)
    expected = {"CIA": "r1_ci", "CIB": "r1_ci", "C2A": "r1_c2", "C2B": "r1_c2", "CIN": "r1_in", "CD": "r1_dac"}
    for group, name in expected.items():
        for side in "PN":
            assert units.count((group, side)) == committed_units[name]
    assert len(units) == 420
    # the input capacitors' bottom plates are ports, with only their VCM switch inside
    for plate in ("inbp", "inbn"):
        switches = re.findall(rf"^X(\S+) {plate} \S+ vcm \S+ sky130_fd_pr__\w+fet", text, re.M)
        assert len(switches) == 2


def test_stf_at_the_tone_is_unity_with_equal_taps(taps, design):
    assert abs(loop.stf(taps, F0, 1.0 / design.k2)) == pytest.approx(1.0, abs=1e-9)
    assert abs(loop.stf(taps, TONE_FREQUENCY, 1.0 / design.k2)) == pytest.approx(1.0, abs=0.01)
