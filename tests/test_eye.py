"""Eye height and width tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, find_start, measure_eye  # noqa: E402
from measure.__main__ import main  # noqa: E402

UI = 250e-12
T0 = 2e-9
LEAD_IN = 10
COUNT = 127


def nrz(bits, level=0.2, edge=40e-12, late=50e-12, step=1e-12):
    """Trapezoidal NRZ at +-level starting at T0.

    Each change of level is a linear ramp of `edge` (0 to 100%) centred on the
    bit boundary, and `late` later when the old level had been held for two
    bits or more. The eye is then flat at 2 level between late + edge/2 and
    UI - edge/2 after each boundary, and open over 1 - late/UI.
    """
    times, values = [T0 - 2 * UI], [level * (2 * bits[0] - 1)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = T0 + k * UI + (late if k >= 2 and bits[k - 2] == bits[k - 1] else 0.0)
            times += [centre - edge / 2, centre + edge / 2]
            values += [level * (2 * bits[k - 1] - 1), level * (2 * bits[k] - 1)]
    times.append(T0 + (len(bits) + 2) * UI)
    values.append(values[-1])
    time = np.arange(times[0], times[-1], step)
    return time, np.interp(time, times, values)


@pytest.fixture(scope="module")
def bits():
    return np.random.default_rng(2024).integers(0, 2, LEAD_IN + COUNT + 10)


def measured(bits):
    return bits[LEAD_IN:LEAD_IN + COUNT]


START = T0 + LEAD_IN * UI


# known answers
def test_trapezoid_eye(bits):
    result = measure_eye(*nrz(bits), UI, START, COUNT, measured(bits))
    print(result)
    assert result.height_mv == pytest.approx(400, rel=0.01)
    assert result.width_ui == pytest.approx(0.8, rel=0.02)
    assert result.phase_ui == pytest.approx(0.6, abs=0.02)


def test_factor_two_in_level_and_jitter(bits):
    half = measure_eye(*nrz(bits, level=0.1), UI, START, COUNT, measured(bits))
    double = measure_eye(*nrz(bits, late=100e-12), UI, START, COUNT, measured(bits))
    print(half, double)
    assert half.height_mv == pytest.approx(200, rel=0.01)
    assert double.width_ui == pytest.approx(0.6, rel=0.02)


def test_no_jitter_opens_the_whole_ui(bits):
    result = measure_eye(*nrz(bits, late=0.0), UI, START, COUNT, measured(bits))
    assert result.height_mv == pytest.approx(400, rel=0.01)
    assert result.width_ui == pytest.approx(1.0, abs=0.01)


def test_swapped_sign_closes_the_eye(bits):
    time, voltage = nrz(bits)
    result = measure_eye(time, -voltage, UI, START, COUNT, measured(bits))
    print(result)
    assert result.height_mv < -300
    assert result.width_ui == 0


def test_waveform_one_bit_late_closes_the_eye(bits):
    result = measure_eye(*nrz(bits), UI, START + UI, COUNT, measured(bits))
    print(result)
    assert result.height_mv <= 0
    assert result.width_ui == 0


def test_half_ui_shift_moves_the_phase_only(bits):
    time, voltage = nrz(bits)
    result = measure_eye(time + UI / 2, voltage, UI, START, COUNT, measured(bits))
    print(result)
    assert result.height_mv == pytest.approx(400, rel=0.01)
    assert result.width_ui == pytest.approx(0.8, rel=0.02)
    assert abs(result.phase_ui - 0.6) > 0.2


def test_labels_from_the_mean(bits):
    time, voltage = nrz(bits)
    result = measure_eye(time, voltage, UI, START, COUNT)
    assert result.height_mv == pytest.approx(400, rel=0.01)
    assert result.width_ui == pytest.approx(0.8, rel=0.02)
    # without bits an inverted waveform is not caught, which is why the benches pass them
    inverted = measure_eye(time, -voltage, UI, START, COUNT)
    assert inverted.height_mv == pytest.approx(400, rel=0.01)


# the worst trace sets the height wherever it is
@pytest.mark.parametrize("position", ["early", "late"])
@pytest.mark.parametrize("level", [1, 0])
def test_worst_trace_in_both_orders(bits, position, level):
    time, voltage = nrz(bits)
    chosen = [k for k in range(COUNT) if measured(bits)[k] == level]
    k = chosen[2] if position == "early" else chosen[-3]
    inside = (time > START + k * UI) & (time < START + (k + 1) * UI)
    voltage = voltage.copy()
    voltage[inside] += -0.05 if level else 0.05
    result = measure_eye(time, voltage, UI, START, COUNT, measured(bits))
    print(position, level, result)
    assert result.height_mv == pytest.approx(350, rel=0.01)


# fixed 0 V slicer
def skewed(bits, rise=0.0, fall=0.0, late=0.0, offset=0.0, edge=40e-12, level=0.2, step=1e-12):
    """Trapezoidal NRZ at offset +- level starting at T0, rising and falling edges delayed apart.

    Each change of level is a linear ramp of `edge` (0 to 100%) centred
    `rise` or `fall` after the bit boundary, and `late` later again when the
    old level had been held for two bits or more. Without an offset a ramp
    crosses 0 V at its centre; an offset moves a rising crossing earlier and a
    falling one later by offset * edge / (2 level).
    """
    times, values = [T0 - 2 * UI], [level * (2 * bits[0] - 1)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = T0 + k * UI + (rise if bits[k] else fall)
            centre += late if k >= 2 and bits[k - 2] == bits[k - 1] else 0.0
            times += [centre - edge / 2, centre + edge / 2]
            values += [level * (2 * bits[k - 1] - 1), level * (2 * bits[k] - 1)]
    times.append(T0 + (len(bits) + 2) * UI)
    values.append(values[-1])
    time = np.arange(times[0], times[-1], step)
    return time, offset + np.interp(time, times, values)


@pytest.mark.parametrize("rise, fall", [(50e-12, 20e-12), (20e-12, 50e-12)])
def test_slicer_width_with_skewed_edges(bits, rise, fall):
    # the eye opens after the later of the two crossings and closes at the earlier one
    result = measure_eye(*skewed(bits, rise, fall), UI, START, COUNT, measured(bits))
    print(rise, fall, result)
    assert result.width_ui == pytest.approx(1 - 30e-12 / UI, abs=0.005)
    assert result.floating_width_ui == pytest.approx(1.0, abs=0.005)
    assert result.phase_ui == pytest.approx(0.5 + (rise + fall) / 2 / UI, abs=0.01)
    assert result.height_mv == pytest.approx(400, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(40e-12, 0.0), (0.0, 40e-12)])
def test_slicer_width_with_skew_and_late_edges(bits, rise, fall):
    # opens at the latest crossing (the later kind, late) and closes at the earliest (the earlier kind)
    result = measure_eye(*skewed(bits, rise, fall, late=30e-12), UI, START, COUNT, measured(bits))
    print(rise, fall, result)
    assert result.width_ui == pytest.approx(1 - 70e-12 / UI, abs=0.005)
    assert result.phase_ui == pytest.approx(0.5 + 35e-12 / UI, abs=0.01)
    assert result.height_mv == pytest.approx(400, rel=0.01)


@pytest.mark.parametrize("offset, width", [(0.1, 0.8), (-0.1, 0.8), (0.05, 0.9)])
def test_slicer_width_with_an_offset(bits, offset, width):
    # 100 ps edges at +-0.2 V: each crossing moves by offset * 250 ps/V, rising and falling apart
    time, voltage = skewed(bits, offset=offset, edge=100e-12)
    result = measure_eye(time, voltage, UI, START, COUNT, measured(bits))
    print(offset, result)
    assert result.width_ui == pytest.approx(width, abs=0.005)
    assert result.floating_width_ui == pytest.approx(1.0, abs=0.005)
    assert result.phase_ui == pytest.approx(0.5, abs=0.01)
    assert result.height_mv == pytest.approx(400, rel=0.01)
    # a slicer at the offset sees the whole UI again
    centred = measure_eye(time, voltage, UI, START, COUNT, measured(bits), threshold=offset)
    assert centred.width_ui == pytest.approx(1.0, abs=0.005)


def test_slicer_width_without_bits(bits):
    result = measure_eye(*skewed(bits, 50e-12, 20e-12), UI, START, COUNT)
    assert result.width_ui == pytest.approx(1 - 30e-12 / UI, abs=0.005)


def test_offset_past_the_level_closes_the_slicer_eye(bits):
    # the low level sits above 0 V: the inner eye is open, the slicer sees no eye
    result = measure_eye(*skewed(bits, offset=0.25), UI, START, COUNT, measured(bits))
    print(result)
    assert result.width_ui == 0
    assert result.floating_width_ui == pytest.approx(1.0, abs=0.005)
    assert result.height_mv == pytest.approx(400, rel=0.01)


@pytest.mark.parametrize("threshold", [np.nan, np.inf, "x", None])
def test_bad_threshold_fails(bits, threshold):
    with pytest.raises(MeasureError):
        measure_eye(*skewed(bits), UI, START, COUNT, measured(bits), threshold=threshold)


# alignment
def test_find_start(bits):
    time, voltage = nrz(bits)
    start = find_start(time, voltage, UI, measured(bits), START - 5 * UI, START + 5 * UI)
    print(f"start found {(start - START) * 1e12:.1f} ps from the first measured boundary")
    # the middle of the flat top lies half the late edge after the middle of the bit
    assert start - START == pytest.approx(25e-12, abs=UI / 50)
    result = measure_eye(time, voltage, UI, start, COUNT, measured(bits))
    assert result.phase_ui == pytest.approx(0.5, abs=0.02)


def test_find_start_rejects_an_inverted_waveform(bits):
    time, voltage = nrz(bits)
    start = find_start(time, -voltage, UI, measured(bits), START - 5 * UI, START + 5 * UI)
    assert measure_eye(time, -voltage, UI, start, COUNT, measured(bits)).height_mv <= 0


# garbled or short input
def test_garbled_input_fails(bits):
    time, voltage = nrz(bits)
    good = (UI, START, COUNT, measured(bits))
    cases = {
        "empty": ([], [], *good),
        "nan": (time, np.where(time > START + 3 * UI, np.nan, voltage), *good),
        "lengths": (time, voltage[:-1], *good),
        "backwards": (time[::-1], voltage, *good),
        "too short": (time[time < START + 60 * UI], voltage[time < START + 60 * UI], *good),
        "too few bits": (time, voltage, UI, START, 4, measured(bits)[:4]),
        "bits length": (time, voltage, UI, START, COUNT, measured(bits)[:-1]),
        "bits one level": (time, voltage, UI, START, COUNT, np.ones(COUNT, dtype=int)),
        "bits not binary": (time, voltage, UI, START, COUNT, 2 * measured(bits)),
        "zero ui": (time, voltage, 0.0, START, COUNT, measured(bits)),
        "coarse": (time[::100], voltage[::100], *good),
    }
    for name, arguments in cases.items():
        with pytest.raises(MeasureError):
            measure_eye(*arguments)
        print(f"{name}: rejected")


# command line
def test_command_line(tmp_path, bits, capsys):
    time, voltage = nrz(bits)
    columns = [time, 0.6 + voltage / 2, time, 0.6 - voltage / 2]
    np.savetxt(tmp_path / "eye.txt", np.column_stack(columns)[::2], fmt="%.9e")
    (tmp_path / "bits.spice").write_text("* pattern\n*bits " + "".join(map(str, bits)) + "\n")

    assert main(["eye", str(tmp_path / "eye.txt"), "--bits", str(tmp_path / "bits.spice"), "--first", str(LEAD_IN),
                 "--count", str(COUNT), "--search", str(START - 3 * UI), str(START + 3 * UI)]) == 0
    out = capsys.readouterr().out
    print(out)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["eye_height_mv"] == pytest.approx(400, rel=0.01)
    assert figures["eye_width_ui"] == pytest.approx(0.8, rel=0.02)


def test_command_line_on_garbled_files(tmp_path, capsys):
    (tmp_path / "empty.txt").write_text("")
    assert main(["eye", str(tmp_path / "empty.txt"), "--count", "127", "--start", "0"]) == 1
    (tmp_path / "text.txt").write_text("0 0.1 0 0.2\n1e-12 oops 1e-12 0.3\n")
    assert main(["eye", str(tmp_path / "text.txt"), "--count", "127", "--start", "0"]) == 1
    (tmp_path / "three.txt").write_text("0 0.1 0.2 0.3 0.4\n")
    assert main(["eye", str(tmp_path / "three.txt"), "--count", "127", "--start", "0"]) == 1
    assert capsys.readouterr().out == ""
