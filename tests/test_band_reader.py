# ----------------------------------------------------------------------
# test_band_reader.py   counted crossings of the bands post script
# ----------------------------------------------------------------------

import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from chrtile.benches import bands as post
from chrtile.benches import timing
from chrtile.benches.bands import ARM, MIN_CYCLES, SPREAD, BandsError, frequency, rising_crossings

ROOT   = Path(__file__).resolve().parents[1]
STEP   = 0.5e-12        # s, the bands bench's time step
HALF   = 0.8e-9         # s, end of the first counting window of these cases
SETTLE = 0.33e-9        # s, its start; 0.47 ns, as long as each window of benches/bands.sp
WINDOWS = post.Windows(HALF, SETTLE, SETTLE, 2 * HALF)
CORE   = 34.6e9         # Hz, code 0 at VTUNE 0 V in DR-25
RING   = 334e9          # Hz, end capacitance of the inductor against the route
WHERE  = "code 0, VTUNE 0 V"


def grid(stop=2 * HALF):
    return np.arange(0, stop + STEP / 2, STEP)


def plain_crossings(time, value):
    """The reader before DR-25: every interpolated rising zero crossing."""
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def plain_frequency(time, value, start, stop):
    crossings = plain_crossings(time, value)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), len(crossings) - 1, crossings


def ringing(time, share=0.15, phase=0.0):
    return np.sin(2 * np.pi * CORE * time) + share * np.sin(2 * np.pi * RING * time + phase)


# ----------------------------------------------------------------------
# Ring of the inductor's end capacitance
# ----------------------------------------------------------------------

def test_ring_adds_crossings_to_the_plain_count():
    time = grid()
    found, cycles, _ = plain_frequency(time, ringing(time), SETTLE, HALF)
    clean, clean_cycles, _ = plain_frequency(time, np.sin(2 * np.pi * CORE * time), SETTLE, HALF)
    assert found == pytest.approx(40.1e9, rel=1e-3)
    assert cycles == clean_cycles + 3
    assert clean == pytest.approx(CORE, rel=1e-6)


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 12, endpoint=False))
def test_hysteresis_counts_one_crossing_a_period(phase):
    time = grid()
    wave = ringing(time, phase=phase)
    inside = wave[(time >= SETTLE) & (time <= HALF)]
    crossings = rising_crossings(time, wave, ARM * np.ptp(inside) / 2)
    crossings = crossings[(crossings >= SETTLE) & (crossings <= HALF)]
    _, clean_cycles, _ = plain_frequency(time, np.sin(2 * np.pi * CORE * time), SETTLE, HALF)
    assert abs(len(crossings) - 1 - clean_cycles) <= 1
    assert np.max(np.diff(crossings)) < 1.1 / CORE
    assert np.min(np.diff(crossings)) > 0.9 / CORE


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 12, endpoint=False))
def test_ring_of_fifteen_percent_is_refused(phase):
    # The ring moves each counted crossing by up to 2.4 % of a period, so the
    # frequency would be off by up to 0.3 %; the reader refuses the window.
    time = grid()
    with pytest.raises(BandsError, match=r"^code 0, VTUNE 0 V window 0.33 to 0.8 ns: periods spread"):
        frequency(time, ringing(time, phase=phase), SETTLE, HALF, WHERE)


def test_two_tones_of_equal_amplitude_are_refused():
    time = grid()
    wave = np.sin(2 * np.pi * 30e9 * time) + np.sin(2 * np.pi * 36e9 * time)
    with pytest.raises(BandsError, match="periods spread"):
        frequency(time, wave, SETTLE, HALF, WHERE)


# ----------------------------------------------------------------------
# Period spread at its limit
# ----------------------------------------------------------------------

def stretched(spread, period=1 / CORE):
    """Sine with every period equal but one, sampled on the bench's grid and on each crossing.

    The longer period lies inside the settled window, whose periods then spread by spread."""
    count = int(2 * HALF / period) + 2
    odd = int(SETTLE / period) + 5
    inside = int(HALF / period) - int(SETTLE / period) - 1
    lengths = np.full(count, period)
    lengths[odd] = period * (1 + spread / (1 - spread / inside))
    edges = np.concatenate(([0.0], np.cumsum(lengths)))
    time = np.union1d(grid(), edges[edges <= 2 * HALF])
    which = np.searchsorted(edges, time, side="right") - 1
    wave = np.sin(2 * np.pi * (time - edges[which]) / lengths[which])
    wave[np.isin(time, edges)] = 0.0
    return time, wave, edges[(edges >= SETTLE) & (edges <= HALF)]


def designed_spread(edges):
    periods = np.diff(edges)
    return (np.max(periods) - np.min(periods)) / np.mean(periods)


@pytest.mark.parametrize("scale, passes", [(0.999, True), (1.001, False)])
def test_spread_at_the_limit(scale, passes):
    time, wave, edges = stretched(SPREAD * scale)
    assert designed_spread(edges) == pytest.approx(SPREAD * scale, rel=1e-9)
    if passes:
        _, cycles, crossings = frequency(time, wave, SETTLE, HALF, WHERE)
        assert cycles == len(edges) - 1 >= MIN_CYCLES
        assert np.allclose(crossings, edges, rtol=0, atol=1e-21)
    else:
        with pytest.raises(BandsError, match=f"more than {SPREAD * 100:g} %"):
            frequency(time, wave, SETTLE, HALF, WHERE)


# ----------------------------------------------------------------------
# Clean and realistic waves
# ----------------------------------------------------------------------

def test_clean_sine():
    time = grid()
    found, cycles, _ = frequency(time, np.sin(2 * np.pi * CORE * time + 0.4), SETTLE, HALF, WHERE)
    assert cycles >= MIN_CYCLES
    assert found == pytest.approx(CORE, rel=1e-6)


def settling(seed, f_hz):
    """OUTP - OUTN as the core gives it: amplitude settling after the kick, a little
    second and third harmonic, a small offset, and ngspice's uneven steps of 0.25 to 0.5 ps."""
    generator = np.random.default_rng(seed)
    steps = generator.choice([0.25e-12, 0.5e-12], size=8000, p=[0.3, 0.7])
    steps *= 1 + generator.uniform(-0.02, 0.02, size=steps.size)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 2 * HALF]
    amplitude = generator.uniform(1.0, 1.4) * (1 - 0.08 * np.exp(-time / generator.uniform(0.1e-9, 0.3e-9)))
    tuning = np.where(time < HALF, f_hz, f_hz * generator.uniform(1.015, 1.025))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(tuning[:-1] * np.diff(time)))) + generator.uniform(0, 6.3)
    wave = amplitude * (np.sin(phase) + generator.uniform(0, 0.02) * np.sin(2 * phase + generator.uniform(0, 6.3))
                        + generator.uniform(0, 0.04) * np.sin(3 * phase + generator.uniform(0, 6.3)))
    wave += generator.uniform(-0.01, 0.01) + generator.normal(0, 2e-4, size=time.size)
    return time, wave


@pytest.mark.parametrize("seed", range(12))
def test_realistic_waves_give_the_plain_crossings(seed):
    f_hz = 25.8e9 + seed * 0.3e9
    time, wave = settling(seed, f_hz)
    for start, stop in ((SETTLE, HALF), (HALF + SETTLE, time[-1])):
        old, old_cycles, old_crossings = plain_frequency(time, wave, start, stop)
        found, cycles, crossings = frequency(time, wave, start, stop, WHERE)
        assert cycles == old_cycles >= MIN_CYCLES
        assert np.array_equal(crossings, old_crossings)
        assert format(found / 1e9, ".12g") == format(old / 1e9, ".12g")


# ----------------------------------------------------------------------
# Refusals reach the callers
# ----------------------------------------------------------------------

def ascii_raw(path, time, traces):
    """An ngspice ASCII raw file of time and the given traces."""
    names = [("time", "time")] + [(name, "current" if name.startswith("i(") else "voltage") for name in traces]
    columns = [time] + list(traces.values())
    lines = ["Title: bands reader case", "Date: Thu Jan  1 00:00:00  2026", "Command: ngspice-45",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def core_raw(path, wave):
    time = grid()
    return ascii_raw(path, time, {"v(outp)": 0.6 + wave(time) / 2, "v(outn)": 0.6 - wave(time) / 2,
                                  "v(vdd)": np.full(time.size, 1.2), "i(vdd)": np.full(time.size, -2e-3),
                                  "v(ct)": np.full(time.size, 0.6)})


def test_read_code_refuses_a_ringing_window(tmp_path):
    path = core_raw(tmp_path / "bands_code0", ringing)
    with pytest.raises(BandsError, match=r"^code 0, VTUNE 0 V window 0.33 to 0.8 ns: periods spread"):
        post.read_code(path, 0, WINDOWS, [])


def test_read_code_reads_a_clean_window(tmp_path):
    path = core_raw(tmp_path / "bands_code7", lambda time: np.sin(2 * np.pi * CORE * time))
    band = post.read_code(path, 7, WINDOWS, [])
    assert band.f_low_hz == pytest.approx(CORE, rel=1e-6)
    assert band.f_high_hz == pytest.approx(CORE, rel=1e-6)


def test_fewer_cycles_than_the_least_still_fail(tmp_path):
    path = core_raw(tmp_path / "bands_code3", lambda time: np.sin(2 * np.pi * 19e9 * time))
    with pytest.raises(BandsError, match=f"^code 3: 8 cycles between 0.330 and 0.800 ns, fewer than {MIN_CYCLES}$"):
        post.read_code(path, 3, WINDOWS, [])


def test_timing_refuses_a_ringing_window(tmp_path, monkeypatch):
    time = grid(3.2e-9)
    wave = ringing(time)
    text = ascii_raw(tmp_path / "wave.txt", time, {"v(outp)": 0.6 + wave / 2, "v(outn)": 0.6 - wave / 2}).read_text()

    def run(arguments, cwd, **options):
        (Path(cwd) / "wave.raw").write_text(text)
        return subprocess.CompletedProcess(arguments, 0, "", "")

    monkeypatch.setattr(timing, "subprocess", SimpleNamespace(run=run))
    form = next(form for form in timing.FORMS if form.name == "rc")
    deck = (ROOT / "benches" / "bands.sp").read_text()
    with pytest.raises(timing.TimingError, match=r"^form rc: code 15, VTUNE 0 V window 0.75 to 1.6 ns: periods spread"):
        timing.run(tmp_path / "rc", form, ".temp 27\n", tmp_path / "vco_core.spice", deck)
