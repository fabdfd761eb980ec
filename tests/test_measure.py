import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from probiq.measure import (MeasureError, band_noise_rms, dc_gain_db, edge_hz, farthest, harmonic_dbc, highest,
                            loop_margins, lowest, lowpass_peaking_db, mean_over, overshoot, peak, peaking_db,
                            pwl_reaches, read_table, rising_edges, ripple_db, settling_time, time_below, tone,
                            tone_gain_db, worst)

CASES = Path(__file__).resolve().parent / "cases"


def jittered_time(step, points, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.8 * (rng.random(points) - 0.5))
    return np.concatenate(([0.0], np.cumsum(steps)))


def log_sweep(low, high, per_decade=40):
    return np.logspace(math.log10(low), math.log10(high),
                       int(round(per_decade * math.log10(high / low))) + 1)


# read_table

def test_read_table_transient():
    table = read_table(CASES / "wrdata_tran.txt", ["time", "V(OUTP)", "i(vdd)"])
    assert list(table) == ["time", "V(OUTP)", "i(vdd)"]
    assert table["time"] == pytest.approx([0, 1e-12, 2e-12, 4e-12])
    assert table["V(OUTP)"] == pytest.approx([1.65, 1.6501, 1.6503, 1.6507])
    assert table["i(vdd)"][-1] == pytest.approx(-1.1504e-2)


def test_read_table_complex_pairs():
    table = read_table(CASES / "wrdata_ac.txt", ["frequency", "v(outp)", "v(outn)"])
    assert table["frequency"].dtype == float
    assert table["v(outp)"][1] == pytest.approx(9.99900845e-01 - 9.95719021e-03j)
    assert table["v(outn)"][2] == pytest.approx(-9.99750970e-01 + 1.57787176e-02j)


@pytest.mark.parametrize("case, names, message", [
    ("wrdata_empty.txt", ["time"], "empty"),
    ("wrdata_header_only.txt", ["time"], "no data rows"),
    ("wrdata_no_header.txt", ["time"], "no header"),
    ("wrdata_garbled.txt", ["time", "v(outn)"], "not a number"),
    ("wrdata_truncated.txt", ["time", "v(outp)"], "2 fields"),
    ("wrdata_missing_column.txt", ["time", "v(outn)"], r"no vector v\(outn\)"),
    ("wrdata_nan.txt", ["frequency", "onoise_spectrum"], "nan"),
    ("wrdata_appended.txt", ["time", "v(outp)"], "second header"),
])
def test_read_table_refuses(case, names, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / case, names)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "tran.txt", ["time"])


# tones

F0 = 10e6
THIRD = 10 ** (-46 / 20)


def two_tones(offset=1.65, amplitude=0.3, phase=0.5, seed=1):
    t = jittered_time(1 / (100 * F0), 3000, seed)
    y = (offset + amplitude * np.cos(2 * np.pi * F0 * t + phase)
         + amplitude * THIRD * np.cos(2 * np.pi * 3 * F0 * t - 1.0))
    return t, y


def test_tone_amplitude_and_phase():
    t, y = two_tones()
    assert tone(t, y, F0, 10) == pytest.approx(0.3 * np.exp(0.5j), abs=1e-5)
    t, y = two_tones(phase=-2.0, amplitude=0.05)
    assert tone(t, y, F0, 10) == pytest.approx(0.05 * np.exp(-2.0j), abs=1e-5)


def test_harmonic_dbc():
    t, y = two_tones()
    assert harmonic_dbc(t, y, F0, 3, 10) == pytest.approx(-46, abs=0.02)
    assert harmonic_dbc(t, y, F0, 2, 10) < -100


def test_tone_gain_db():
    t = jittered_time(1 / (100 * F0), 3000)
    vin = 0.2 * np.sin(2 * np.pi * F0 * t)
    vout = 1.2 + 0.1 * np.sin(2 * np.pi * F0 * t - 1.3)
    assert tone_gain_db(t, vin, vout, F0, 20) == pytest.approx(-6.0206, abs=1e-3)
    assert tone_gain_db(t, vout, vin, F0, 20) == pytest.approx(6.0206, abs=1e-3)


def test_tone_record_too_short():
    t, y = two_tones()
    with pytest.raises(MeasureError, match="shorter"):
        tone(t[:400], y[:400], F0, 10)


def test_tone_record_too_coarse():
    t, y = two_tones()
    with pytest.raises(MeasureError, match="coarse"):
        harmonic_dbc(t[::5], y[::5], F0, 3, 10)


def test_tone_nan():
    t, y = two_tones()
    y[-5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tone(t, y, F0, 10)


# settling

TAU = 10e-9
START = 5e-9


def first_order(rise):
    t = jittered_time(0.05e-9, 4000)
    return t, 1 - rise * np.exp(-np.clip(t - START, 0, None) / TAU)


def test_settling_from_below():
    t, y = first_order(rise=1.0)
    assert settling_time(t, y, 1.0, 0.01, START) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_from_above():
    t, y = first_order(rise=-0.5)
    assert settling_time(t, y, 1.0, 0.01, START) == pytest.approx(TAU * math.log(50), rel=1e-3)


def test_settling_takes_last_exit():
    t = np.array([0.0, 10, 20, 30, 40, 50])
    late = np.array([0.0, 0.995, 1.02, 0.999, 1.0, 1.0])
    early = np.array([0.0, 1.02, 0.995, 0.999, 1.0, 1.0])
    assert settling_time(t, late, 1.0, 0.01, 0.0) == pytest.approx(20 + 10 * 0.01 / 0.021)
    assert settling_time(t, early, 1.0, 0.01, 0.0) == pytest.approx(10 + 10 * 0.01 / 0.025)
    assert settling_time(t, late, 1.0, 0.01, 5.0) == pytest.approx(15 + 10 * 0.01 / 0.021)


def test_settling_never_left():
    t = np.array([0.0, 10, 20, 30])
    assert settling_time(t, np.array([0.0, 1.005, 0.996, 1.0]), 1.0, 0.01, 10.0) == 0.0


def test_settling_refuses():
    t, y = first_order(rise=1.0)
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(t[t < 40e-9], y[t < 40e-9], 1.0, 0.01, START)
    with pytest.raises(MeasureError, match="outside the record"):
        settling_time(t, y, 1.0, 0.01, t[-1] + 1e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        settling_time(t, y, 1.0, 0.01, -1e-9)
    y[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        settling_time(t, y, 1.0, 0.01, START)


# loop margins

def loop_of_poles(gain, poles, frequency):
    s = 1j * frequency
    return gain / np.prod([1 + s / pole for pole in poles], axis=0)


def test_margins_three_equal_poles():
    # With three equal poles at p the phase is -180 at p sqrt(3), where
    # |T| = A0 / 8, and unity gain is at p sqrt(A0^(2/3) - 1).
    frequency = log_sweep(1e3, 1e9)
    pole = 1e6
    x = math.sqrt(4 ** (2 / 3) - 1)
    phase_margin, gain_margin, unity = loop_margins(frequency,
                                                    loop_of_poles(4, [pole] * 3, frequency))
    assert phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert gain_margin == pytest.approx(20 * math.log10(2), abs=0.02)
    assert unity == pytest.approx(pole * x, rel=1e-3)


def test_margins_spread_poles():
    # A0 = 1000 with poles at 1 kHz, 10 MHz and 30 MHz: unity near 1 MHz
    # where the first pole gives -89.9 degrees, the others -5.7 and -1.9.
    frequency = log_sweep(10, 1e10)
    poles = [1e3, 10e6, 30e6]
    loop = loop_of_poles(1000, poles, frequency)

    def gain(f):
        return 1000 / math.prod(math.hypot(1, f / pole) for pole in poles)

    def phase(f):
        return -sum(math.degrees(math.atan(f / pole)) for pole in poles)

    from scipy.optimize import brentq
    unity = brentq(lambda f: gain(f) - 1, 1e3, 1e9)
    crossover = brentq(lambda f: phase(f) + 180, 1e6, 1e10)
    phase_margin, gain_margin, found = loop_margins(frequency, loop)
    assert found == pytest.approx(unity, rel=1e-3)
    assert phase_margin == pytest.approx(180 + phase(unity), abs=0.1)
    assert gain_margin == pytest.approx(-20 * math.log10(gain(crossover)), abs=0.05)


def synthetic_loop(gain_points, phase_points):
    frequency = log_sweep(1, 1e6)
    logf = np.log10(frequency)
    gain_db = np.interp(logf, [x for x, _ in gain_points], [y for _, y in gain_points])
    phase = np.interp(logf, [x for x, _ in phase_points], [y for _, y in phase_points])
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_first_unity_crossing():
    # |T| falls through 1 at 100 Hz, rises again and falls at 10 kHz.
    gain = [(0, 40), (2, 0), (2.5, -10), (3, 10), (4, 0), (6, -40)]
    early = [(0, 0), (2, -120), (4, -150), (6, -170)]
    late = [(0, 0), (2, -150), (4, -120), (6, -170)]
    assert loop_margins(*synthetic_loop(gain, early))[0] == pytest.approx(60, abs=0.1)
    assert loop_margins(*synthetic_loop(gain, late))[0] == pytest.approx(30, abs=0.1)
    assert loop_margins(*synthetic_loop(gain, early))[2] == pytest.approx(100, rel=1e-3)


def test_gain_margin_first_phase_crossing():
    # The phase falls through -180 at 1 kHz, comes back and falls again at 100 kHz.
    phase = [(0, 0), (2, -120), (3, -180), (3.5, -200), (4, -150), (5, -180), (6, -200)]
    first = [(0, 40), (2, 0), (3, -10), (5, -20), (6, -30)]
    second = [(0, 40), (2, 0), (3, -20), (4, -20), (5, -10), (6, -30)]
    assert loop_margins(*synthetic_loop(first, phase))[1] == pytest.approx(10, abs=0.05)
    assert loop_margins(*synthetic_loop(second, phase))[1] == pytest.approx(20, abs=0.05)


def test_gain_margin_bound_without_phase_crossing():
    frequency = log_sweep(1e3, 1e9)
    loop = loop_of_poles(1000, [1e4, 1e7], frequency)
    phase_margin, gain_margin, _ = loop_margins(frequency, loop)
    assert gain_margin == pytest.approx(-20 * math.log10(abs(loop[-1])))
    assert gain_margin > 0


def test_gain_margin_of_unstable_loop():
    frequency = log_sweep(1e3, 1e9)
    phase_margin, gain_margin, _ = loop_margins(frequency, loop_of_poles(20, [1e6] * 3, frequency))
    assert phase_margin < 0
    assert gain_margin == pytest.approx(-20 * math.log10(20 / 8), abs=0.05)


def test_margins_refuse():
    frequency = log_sweep(1e3, 1e9)
    with pytest.raises(MeasureError, match="below unity"):
        loop_margins(frequency, loop_of_poles(0.5, [1e6] * 3, frequency))
    with pytest.raises(MeasureError, match="never falls"):
        loop_margins(frequency, loop_of_poles(1e6, [1e8], frequency))
    with pytest.raises(MeasureError, match="sign of T"):
        loop_margins(frequency, -loop_of_poles(100, [1e6] * 3, frequency))
    loop = loop_of_poles(100, [1e6] * 3, frequency)
    loop[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        loop_margins(frequency, loop)


# frequency responses

def butterworth_db(frequency, edge, order, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (frequency / edge) ** (2 * order))


def test_edge_butterworth():
    # -3.000 dB, not -3.0103 dB, so it sits a little below the pole radius.
    frequency = log_sweep(1e6, 1e10)
    expected = 150e6 * (10 ** 0.3 - 1) ** (1 / 8)
    assert edge_hz(frequency, butterworth_db(frequency, 150e6, 4, 6.0)) == pytest.approx(
        expected, rel=1e-3)
    assert edge_hz(frequency, butterworth_db(frequency, 120e6, 2)) == pytest.approx(
        120e6 * (10 ** 0.3 - 1) ** (1 / 4), rel=1e-3)


def test_edge_first_fall():
    frequency = log_sweep(1e6, 1e10)
    gain = butterworth_db(frequency, 150e6, 4)
    notch = gain - 4 * np.exp(-((np.log10(frequency) - 7.5) / 0.05) ** 2)
    assert edge_hz(frequency, notch) == pytest.approx(
        10 ** (7.5 - 0.05 * math.sqrt(math.log(4 / 3))), rel=2e-3)
    assert edge_hz(frequency, gain) == pytest.approx(150e6 * (10 ** 0.3 - 1) ** (1 / 8), rel=1e-3)


def test_edge_uses_lowest_frequency_gain():
    # A 0.1 dB Chebyshev starts at -0.1 dB, and peaks at 0 dB.
    b, a = signal.cheby1(4, 0.1, 2 * np.pi * 150e6, analog=True)
    frequency = log_sweep(1e6, 1e10, 200)
    gain = 20 * np.log10(np.abs(signal.freqs(b, a, 2 * np.pi * frequency)[1]))
    epsilon = math.sqrt(10 ** 0.01 - 1)
    level = 10 ** 0.3 * (1 + epsilon ** 2) - 1
    expected = 150e6 * math.cosh(math.acosh(math.sqrt(level) / epsilon) / 4)
    assert gain[0] == pytest.approx(-0.1, abs=1e-4)
    assert edge_hz(frequency, gain) == pytest.approx(expected, rel=1e-3)


def test_edge_never_falls():
    frequency = log_sweep(1e6, 1e8)
    with pytest.raises(MeasureError, match="never falls"):
        edge_hz(frequency, butterworth_db(frequency, 150e6, 4))


def lowpass_db(frequency, centre, quality, dc_db=0.0):
    s = 1j * frequency / centre
    return dc_db + 20 * np.log10(np.abs(1 / (s * s + s / quality + 1)))


def test_lowpass_peaking_known_values():
    # Q = 1 peaks 1.249 dB over DC (2/sqrt(3)); Q = 2.18 peaks 7.004 dB.
    assert lowpass_peaking_db(1.0) == pytest.approx(20 * math.log10(2 / math.sqrt(3)), abs=1e-9)
    assert lowpass_peaking_db(2.18) == pytest.approx(7.0038, abs=1e-3)
    with pytest.raises(MeasureError):
        lowpass_peaking_db(0.7)


@pytest.mark.parametrize("quality", [1.0, 2.18, 5.0])
def test_peak_of_a_lowpass(quality):
    frequency = log_sweep(1e6, 1e9, 200)
    where, gain = peak(frequency, lowpass_db(frequency, 142.6e6, quality, dc_db=-0.5))
    assert where == pytest.approx(142.6e6 * math.sqrt(1 - 1 / (2 * quality ** 2)), rel=5e-4)
    assert gain == pytest.approx(lowpass_peaking_db(quality) - 0.5, abs=5e-3)
    assert peaking_db(frequency, lowpass_db(frequency, 142.6e6, quality, dc_db=-0.5), 1e6) == pytest.approx(
        lowpass_peaking_db(quality), abs=5e-3)


def test_peak_takes_the_highest_of_two():
    # two resonances of unequal height, in both orders
    frequency = log_sweep(1e6, 1e9, 200)
    low, high = lowpass_db(frequency, 20e6, 2.0), lowpass_db(frequency, 200e6, 4.0)
    assert peak(frequency, np.maximum(low, high))[0] == pytest.approx(200e6 * math.sqrt(1 - 1 / 32), rel=1e-3)
    low, high = lowpass_db(frequency, 20e6, 4.0), lowpass_db(frequency, 200e6, 2.0)
    assert peak(frequency, np.maximum(low, high))[0] == pytest.approx(20e6 * math.sqrt(1 - 1 / 32), rel=1e-3)


def test_peaking_follows_the_reference():
    # the gain of a shelf above its reference point, not above the first sample
    frequency = log_sweep(1e6, 1e9, 200)
    gain = lowpass_db(frequency, 142.6e6, 2.18) - 3 * (frequency < 2e6)
    at_10mhz = lowpass_db(np.array([1e7]), 142.6e6, 2.18)[0]
    assert peaking_db(frequency, gain, 1e7) == pytest.approx(lowpass_peaking_db(2.18) - at_10mhz, abs=5e-3)
    assert peaking_db(frequency, gain, 1e6) == pytest.approx(lowpass_peaking_db(2.18) + 3, abs=5e-3)


def test_peak_refuses():
    frequency = log_sweep(1e6, 1e9, 200)
    rising = lowpass_db(frequency, 5e9, 2.18)
    falling = lowpass_db(frequency, 1e5, 0.5)
    for gain in (rising, falling):
        with pytest.raises(MeasureError):
            peak(frequency, gain)
    good = lowpass_db(frequency, 142.6e6, 2.18)
    with pytest.raises(MeasureError):
        peak(frequency[:-1], good)
    with pytest.raises(MeasureError):
        peak(frequency, np.where(frequency > 1e8, np.nan, good))
    with pytest.raises(MeasureError):
        peak(frequency[::-1], good)
    with pytest.raises(MeasureError):
        peaking_db(frequency, good, 1e5)


def test_ripple_chebyshev():
    b, a = signal.cheby1(4, 0.1, 2 * np.pi * 150e6, analog=True)
    frequency = log_sweep(1e6, 1e10, 200)
    gain = 20 * np.log10(np.abs(signal.freqs(b, a, 2 * np.pi * frequency)[1]))
    assert ripple_db(frequency, gain, 1e6, 120e6) == pytest.approx(0.1, abs=2e-3)


def test_ripple_interpolates_ends():
    frequency = log_sweep(1e6, 1e9, 10)
    gain = -2 * np.log10(frequency)
    assert ripple_db(frequency, gain, 1.5e6, 7.3e7) == pytest.approx(2 * math.log10(7.3e7 / 1.5e6))
    assert ripple_db(frequency, -gain, 1.5e6, 7.3e7) == pytest.approx(2 * math.log10(7.3e7 / 1.5e6))


def test_ripple_refuses():
    frequency = log_sweep(1e6, 1e9)
    gain = np.zeros_like(frequency)
    with pytest.raises(MeasureError, match="outside the sweep"):
        ripple_db(frequency, gain, 0.5e6, 1e8)
    with pytest.raises(MeasureError, match="outside the sweep"):
        ripple_db(frequency, gain, 1e6, 2e9)
    gain[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        ripple_db(frequency, gain, 1e6, 1e8)


# noise

def test_noise_white():
    frequency = log_sweep(1e6, 1e9)
    density = np.full_like(frequency, 10e-9)
    assert band_noise_rms(frequency, density, 1e6, 300e6) == pytest.approx(
        10e-9 * math.sqrt(299e6), rel=1e-9)


def test_noise_flicker_corner():
    # e^2 (1 + fc/f) integrates to e^2 (f2 - f1 + fc ln(f2/f1)).
    frequency = log_sweep(1e3, 1e10, 200)
    density = 20e-9 * np.sqrt(1 + 5e6 / frequency)
    low, high = 2.2e4, 4.7e8
    expected = 20e-9 * math.sqrt(high - low + 5e6 * math.log(high / low))
    assert band_noise_rms(frequency, density, low, high) == pytest.approx(expected, rel=1e-3)


def test_noise_refuses():
    frequency = log_sweep(1e6, 1e9)
    density = np.full_like(frequency, 10e-9)
    with pytest.raises(MeasureError, match="outside the sweep"):
        band_noise_rms(frequency, density, 1e5, 1e8)
    density[7] = -density[7]
    with pytest.raises(MeasureError, match="negative"):
        band_noise_rms(frequency, density, 1e6, 1e8)
    density[7] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        band_noise_rms(frequency, density, 1e6, 1e8)


# worst

def test_worst_both_orders():
    assert worst([1.0, 3.0, 2.0], "max") == 3.0
    assert worst([3.0, 1.0, 2.0], "max") == 3.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([2.0, 3.0, 1.0], "min") == 1.0
    assert worst([-40.0, -52.0], "max") == -40.0


def test_worst_refuses():
    with pytest.raises(MeasureError, match="no values"):
        worst([], "max")
    with pytest.raises(MeasureError, match="NaN"):
        worst([1.0, float("nan"), 2.0], "min")
    with pytest.raises(MeasureError, match="sense"):
        worst([1.0], "largest")


# mean_over

def test_mean_of_ramp_and_step():
    t = jittered_time(1e-9, 400)
    # a ramp of 2 V/us averages to its midpoint, and a supply current step of 10 mA counts for its share
    assert mean_over(t, 2e6 * t, 50e-9, 250e-9) == pytest.approx(0.3, rel=1e-9)
    current = np.where(t < 150e-9, 0.0, -10e-3)
    assert mean_over(t, current, 100e-9, 300e-9) == pytest.approx(-7.5e-3, rel=0.02)


def test_mean_refuses():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="window"):
        mean_over(t, t, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="window"):
        mean_over(t, t, 0.6e-6, 0.5e-6)
    with pytest.raises(MeasureError, match="NaN"):
        mean_over(t, np.where(t > 0.7e-6, math.nan, 1.0), 0.1e-6, 0.9e-6)


# dc_gain_db

@pytest.mark.parametrize("conductance", [35e-6, -35e-6])
def test_dc_gain_either_sign(conductance):
    # 3.5 mS against 35 uS is 40 dB, whichever way the net conductance leans
    assert dc_gain_db(3.5e-3, conductance) == pytest.approx(40.0, abs=1e-9)
    assert dc_gain_db(3.5e-3, 2 * conductance) == pytest.approx(40.0 - 6.0206, abs=1e-3)


def test_dc_gain_refuses():
    with pytest.raises(MeasureError, match="not positive"):
        dc_gain_db(-3.5e-3, 35e-6)
    with pytest.raises(MeasureError, match="no finite gain"):
        dc_gain_db(3.5e-3, 0.0)
    with pytest.raises(MeasureError, match="no finite gain"):
        dc_gain_db(3.5e-3, math.nan)


# turn-off and overshoot

def test_time_below_takes_the_last_crossing_down():
    t = np.array([0.0, 10, 20, 30, 40, 50])
    late = np.array([9.0, 2.0, 8.0, 4.0, 1.0, 1.0])
    early = np.array([9.0, 8.0, 2.0, 4.0, 1.0, 1.0])
    assert time_below(t, late, 5.0, 0.0) == pytest.approx(20 + 10 * 3 / 4)
    assert time_below(t, early, 5.0, 0.0) == pytest.approx(10 + 10 * 3 / 6)
    assert time_below(t, late, 5.0, 15.0) == pytest.approx(12.5)


def test_time_below_of_an_exponential_decay():
    t = np.linspace(0, 1e-6, 10001)
    current = 1e-3 * np.exp(-t / 50e-9)
    assert time_below(t, current, 5e-6, 0.0) == pytest.approx(50e-9 * math.log(200), rel=1e-3)
    # a current that only goes negative is under the limit from the start
    assert time_below(t, -current, 5e-6, 0.0) == 0.0


def test_time_below_refuses():
    t = np.array([0.0, 10, 20])
    with pytest.raises(MeasureError, match="still above"):
        time_below(t, np.array([9.0, 1.0, 6.0]), 5.0, 0.0)
    with pytest.raises(MeasureError, match="outside the record"):
        time_below(t, np.array([9.0, 1.0, 1.0]), 5.0, 30.0)
    with pytest.raises(MeasureError, match="NaN"):
        time_below(t, np.array([9.0, np.nan, 1.0]), 5.0, 0.0)


def test_overshoot_of_a_damped_step():
    t = np.linspace(0, 200e-9, 4001)
    rail = 1.9 * (1 - np.exp(-t / 10e-9) * np.cos(2 * np.pi * t / 40e-9))
    # the first peak of the cosine-damped step is near half a period
    peak = rail.max() - 1.9
    assert 0.1 < peak < 0.5
    assert overshoot(t, rail, 1.9, 0.0, 200e-9) == pytest.approx(peak)
    assert overshoot(t, rail, 1.9, 100e-9, 200e-9) == pytest.approx(np.max(rail[t >= 100e-9]) - 1.9)


def test_overshoot_picks_the_highest_in_either_order():
    t = np.array([0.0, 10, 20, 30, 40])
    assert overshoot(t, np.array([0.0, 1.95, 1.92, 1.9, 1.9]), 1.9, 0.0, 40.0) == pytest.approx(0.05)
    assert overshoot(t, np.array([0.0, 1.92, 1.95, 1.9, 1.9]), 1.9, 0.0, 40.0) == pytest.approx(0.05)


def test_overshoot_is_negative_below_final_and_keeps_its_window():
    t = np.array([0.0, 10, 20, 30])
    rail = np.array([0.0, 1.0, 1.8, 2.5])
    assert overshoot(t, rail, 1.9, 0.0, 20.0) == pytest.approx(-0.1)
    assert overshoot(t, rail, 1.9, 0.0, 25.0) == pytest.approx(0.25)


def test_overshoot_refuses():
    t = np.array([0.0, 10, 20])
    with pytest.raises(MeasureError, match="not inside"):
        overshoot(t, np.array([0.0, 1.0, 2.0]), 1.9, 5.0, 30.0)
    with pytest.raises(MeasureError, match="not inside"):
        overshoot(t, np.array([0.0, 1.0, 2.0]), 1.9, 10.0, 10.0)
    with pytest.raises(MeasureError, match="NaN"):
        overshoot(t, np.array([0.0, np.nan, 2.0]), 1.9, 0.0, 20.0)


def test_lowest_finds_a_dip_below_ground():
    t = np.linspace(0, 100e-9, 2001)
    rise = np.where(t > 20e-9, 1.9 * (1 - np.exp(-(t - 20e-9) / 10e-9)), 0.0)
    rail = rise - 0.12 * np.exp(-((t - 8e-9) / 3e-9) ** 2)
    assert lowest(t, rail, 0.0, 100e-9) == pytest.approx(-0.12, abs=1e-4)
    assert lowest(t, rail, 50e-9, 100e-9) == pytest.approx(rail[t >= 50e-9].min())


def test_lowest_in_either_order_and_its_window():
    t = np.array([0.0, 10, 20, 30, 40])
    assert lowest(t, np.array([1.0, -0.02, -0.05, 0.5, 1.0]), 0.0, 40.0) == pytest.approx(-0.05)
    assert lowest(t, np.array([1.0, -0.05, -0.02, 0.5, 1.0]), 0.0, 40.0) == pytest.approx(-0.05)
    # the window's ends are interpolated, so a dip just outside it is not counted
    assert lowest(t, np.array([1.0, -0.05, 1.0, 1.0, 1.0]), 20.0, 40.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="not inside"):
        lowest(t, np.array([0.0, 1.0, 2.0, 3.0, 4.0]), 5.0, 50.0)
    with pytest.raises(MeasureError, match="NaN"):
        lowest(t, np.array([0.0, np.nan, 2.0, 3.0, 4.0]), 0.0, 40.0)


def test_highest_in_either_order_and_its_window():
    t = np.array([0.0, 10, 20, 30, 40])
    assert highest(t, np.array([0.0, 0.06, 0.08, 0.01, 0.0]), 0.0, 40.0) == pytest.approx(0.08)
    assert highest(t, np.array([0.0, 0.08, 0.06, 0.01, 0.0]), 0.0, 40.0) == pytest.approx(0.08)
    # a current that only flows the other way peaks below zero
    assert highest(t, np.array([-0.5, -0.2, -0.3, -0.4, -0.5]), 0.0, 40.0) == pytest.approx(-0.2)
    assert highest(t, np.array([0.0, 0.08, 0.0, 0.0, 0.0]), 20.0, 40.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="not inside"):
        highest(t, np.array([0.0, 1.0, 2.0, 3.0, 4.0]), -5.0, 40.0)
    with pytest.raises(MeasureError, match="NaN"):
        highest(t, np.array([0.0, 1.0, np.inf, 3.0, 4.0]), 0.0, 40.0)


# supply records

def test_rising_edges_of_a_recorded_power_up():
    # the enable follows the supply below 0.3 V, drops, rises at 12 ns, dips to 42 % at 16 ns (not counted) and
    # drops to 15 % at 25 ns
    table = read_table(CASES / "wrdata_powerup_enable.txt", ["time", "v(vdda)", "v(xdut.enable)"])
    assert rising_edges(table["time"], table["v(xdut.enable)"], table["v(vdda)"]) == 2


def test_rising_edges_follow_the_supply_at_each_instant():
    # a steady 0.9 V is high against 1.2 V and low against 3.3 V, so a supply that rises and falls twice
    # gives it two rises where the supply falls back
    t = np.linspace(0, 100e-9, 101)
    supply = 2.25 - 1.05 * np.cos(2 * np.pi * t / 50e-9)
    assert rising_edges(t, np.full_like(t, 0.9), supply) == 2
    # the same levels on a steady supply see nothing
    assert rising_edges(t, np.full_like(t, 0.9), np.full_like(t, 3.3)) == 0


def test_rising_edges_need_both_levels():
    t = np.arange(8.0)
    supply = np.full_like(t, 3.3)
    # 65 % after 25 % is no rise yet, and 35 % between two highs is no low
    assert rising_edges(t, supply * np.array([1, 0.25, 0.65, 0.35, 0.75, 0.35, 0.75, 1]), supply) == 1
    assert rising_edges(t, supply * np.array([1, 0.25, 0.75, 0.25, 0.75, 0.25, 0.75, 1]), supply) == 3
    # the rises, not the falls, of the same steps
    assert rising_edges(t, supply * np.array([0, 0.0, 1, 1, 0, 0, 0, 0]), supply) == 1


def test_rising_edges_of_an_input_tied_to_the_supply():
    # never seen low, so a record from 0 V counts no rise
    t = np.linspace(0, 20e-9, 41)
    supply = 3.3 * t / 20e-9
    assert rising_edges(t, supply, supply) == 0
    assert rising_edges(t, np.zeros_like(t), supply) == 0


def test_rising_edges_refuse():
    t = np.arange(4.0)
    supply = np.full(4, 3.3)
    with pytest.raises(MeasureError, match="nan"):
        read_table(CASES / "wrdata_powerup_enable_nan.txt", ["time", "v(vdda)", "v(xdut.enable)"])
    with pytest.raises(MeasureError, match="one length"):
        rising_edges(t, np.zeros(4), supply[:3])
    with pytest.raises(MeasureError, match="NaN"):
        rising_edges(t, np.array([0.0, np.nan, 3.3, 3.3]), supply)
    with pytest.raises(MeasureError, match="NaN"):
        rising_edges(t, np.zeros(4), np.array([0.0, np.nan, 3.3, 3.3]))
    with pytest.raises(MeasureError, match="at least two"):
        rising_edges([], [], [])
    with pytest.raises(MeasureError, match="levels"):
        rising_edges(t, np.zeros(4), supply, low=0.7, high=0.3)


def test_pwl_reaches_on_a_ramp():
    assert pwl_reaches([(0.0, 0.0), (20e-9, 3.3)], 0.95) == pytest.approx(19e-9)
    assert pwl_reaches([(0.0, 0.0), (5e-6, 3.0)], 0.95) == pytest.approx(4.75e-6)
    # a ramp that starts late
    assert pwl_reaches([(0.0, 0.0), (10e-9, 0.0), (110e-9, 3.6)], 0.95) == pytest.approx(105e-9)


def test_pwl_reaches_on_the_return_of_a_dip():
    dip = [(0.0, 3.3), (20e-9, 3.3), (40e-9, 0.5), (140e-9, 0.5), (160e-9, 3.3)]
    assert pwl_reaches(dip, 0.95) == pytest.approx(140e-9 + 20e-9 * (3.135 - 0.5) / 2.8)
    # two dips: the last return counts
    twice = [*dip, (180e-9, 3.3), (190e-9, 2.0), (200e-9, 2.0), (210e-9, 3.3)]
    assert pwl_reaches(twice, 0.95) == pytest.approx(200e-9 + 10e-9 * (3.135 - 2.0) / 1.3)


@pytest.mark.parametrize("points, message", [
    ([], "pairs"),
    ([(0.0, 0.0), (20e-9,)], "pairs"),
    ([(0.0, 0.0), (20e-9, "3.3 V")], "pairs"),
    ([(0.0, 0.0)], "at least two"),
    ([(0.0, 0.0), (20e-9, 3.3), (20e-9, 3.0)], "not strictly increasing"),
    ([(0.0, 0.0), (20e-9, float("nan"))], "NaN"),
    ([(0.0, 3.3), (20e-9, 0.0)], "no level"),
    ([(0.0, 3.3), (20e-9, 3.3)], "never rises"),
])
def test_pwl_reaches_refuses(points, message):
    with pytest.raises(MeasureError, match=message):
        pwl_reaches(points, 0.95)


def test_farthest_in_either_order():
    assert farthest([1, 1, 2, 1], 1) == 2
    assert farthest([1, 0, 1], 1) == 0
    assert farthest([0, 0, -1], 0) == -1
    assert farthest([-1, 0, 0], 0) == -1
    # equally far on both sides: the higher, in either order
    assert farthest([0, 1, 2], 1) == 2
    assert farthest([2, 1, 0], 1) == 2
    assert farthest([3, 1, -2], 1) == -2
    assert farthest([-2, 1, 3], 1) == -2


def test_farthest_refuses():
    with pytest.raises(MeasureError, match="no values"):
        farthest([], 1)
    with pytest.raises(MeasureError, match="NaN"):
        farthest([1, float("nan")], 1)
    with pytest.raises(ValueError):
        farthest(["one"], 1)
