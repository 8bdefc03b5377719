"""Sample-and-hold loop margin tests"""

import math
import re

import numpy as np
import pytest

from pilaster.char.loop import (
    HEADER,
    RESPONSE_FILE,
    LoopError,
    case_figures,
    loop_gain,
    main,
    read_response,
    unity_crossings,
)
from pilaster.spice.run import run

# Two-pole loop worked by hand, T = A / ((1 + s/p1) (1 + s/p2))
DC_GAIN = 300.0
FIRST_POLE_HZ = 100e3
SECOND_POLE_HZ = 60e6

# Second pole of the case with the smaller margin
LOW_MARGIN_POLE_HZ = 30e6

# Second pole that puts the hand margin just under 55 degrees
NEAR_LIMIT_POLE_HZ = 34.5e6

# Log sweep of the bench
SWEEP_START_HZ = 1e3
SWEEP_STOP_HZ = 10e9
POINTS_PER_DECADE = 40

# Printed figures in their order
FIGURE_NAMES = [
    "phase_margin_deg",
    "unity_gain_mhz",
    "phase_margin_plus_deg",
    "phase_margin_minus_deg",
    "unity_gain_plus_mhz",
    "unity_gain_minus_mhz",
    "start_gain_plus",
    "start_gain_minus",
]


def sweep(start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ):
    """Return the frequencies of a log sweep at the bench's density."""
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), round(decades * POINTS_PER_DECADE) + 1)


def two_pole(frequencies, second_pole, sign=1.0):
    """Return T of the two-pole loop at each frequency."""
    return sign * DC_GAIN / ((1 + 1j * frequencies / FIRST_POLE_HZ) * (1 + 1j * frequencies / second_pole))


# Paper solution of the two-pole loop
#
# With y = f^2, |T| = 1 reads (1 + y / f1^2) (1 + y / f2^2) = A^2, that is
#     a y^2 + b y + c = 0 with a = 1 / (f1^2 f2^2), b = 1 / f1^2 + 1 / f2^2, c = 1 - A^2
# and the positive root gives fu = sqrt((-b + sqrt(b^2 - 4 a c)) / (2 a)).
# Each pole lags by atan(f / fp), so the margin is 180 - atan(fu / f1) - atan(fu / f2).
#
# A = 300 and f1 = 100 kHz give fu = 27.305 MHz and 65.740 degrees with f2 = 60 MHz,
# 23.584 MHz and 52.070 degrees with f2 = 30 MHz, and 24.470 MHz and 54.887 degrees
# with f2 = 34.5 MHz.
def hand_crossing(second_pole):
    """Return the unity-gain frequency in Hz and the phase margin in degrees of the two-pole loop."""
    a = 1 / (FIRST_POLE_HZ**2 * second_pole**2)
    b = 1 / FIRST_POLE_HZ**2 + 1 / second_pole**2
    c = 1 - DC_GAIN**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / FIRST_POLE_HZ)) - math.degrees(math.atan(unity / second_pole))
    return unity, margin


def follower(gain):
    """Return the follower response H = T / (1 + T) that the bench records."""
    return gain / (1 + gain)


def response_row(fields):
    """Return one row in the layout that ngspice wrdata writes."""
    return "".join(field if isinstance(field, str) else f"{field: .15e} " for field in fields) + "\n"


def response_text(frequencies, plus, minus):
    """Return the text of a response file of H at +ifs and -ifs."""
    lines = ["".join(f" {name:<22}" for name in HEADER) + "\n"]
    for frequency, high, low in zip(frequencies, plus, minus):
        lines.append(response_row((frequency, high.real, high.imag, low.real, low.imag)))
    return "".join(lines)


def write_loops(folder, frequencies, plus_gain, minus_gain):
    """Write the response file of two loop gains and return its path."""
    path = folder / RESPONSE_FILE
    path.write_text(response_text(frequencies, follower(plus_gain), follower(minus_gain)))
    return path


def progress(capsys, text):
    """Print a progress line past the capture that reads main's output."""
    with capsys.disabled():
        print(text)


def printed_figures(path, capsys):
    """Run main on a file and return the figures it prints, by name, in their order."""
    capsys.readouterr()
    assert main([str(path)] if path else []) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def printed_failure(path, capsys):
    """Run main on a file that fails and return its one line of stderr."""
    capsys.readouterr()
    assert main([str(path)] if path else []) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert "=" not in captured.err
    return captured.err.strip()


def test_two_pole_matches_hand_calculation(tmp_path, capsys):
    frequencies = sweep()
    gain = two_pole(frequencies, SECOND_POLE_HZ)
    path = write_loops(tmp_path, frequencies, gain, gain)
    unity, margin = hand_crossing(SECOND_POLE_HZ)

    # Compare every printed figure with the paper solution
    figures = printed_figures(path, capsys)
    progress(capsys, f"hand calculation gives {unity / 1e6:.4f} MHz and {margin:.3f} degrees, the file reads {figures}")
    assert list(figures) == FIGURE_NAMES
    for case in ("", "_plus", "_minus"):
        assert figures[f"phase_margin{case}_deg"] == pytest.approx(margin, abs=0.2)
        assert figures[f"unity_gain{case}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    for case in ("plus", "minus"):
        assert figures[f"start_gain_{case}"] == pytest.approx(abs(gain[0]), rel=1e-6)
        assert figures[f"start_gain_{case}"] == pytest.approx(DC_GAIN, rel=1e-4)


@pytest.mark.parametrize(
    "plus_pole, minus_pole", [(SECOND_POLE_HZ, LOW_MARGIN_POLE_HZ), (LOW_MARGIN_POLE_HZ, SECOND_POLE_HZ)]
)
def test_smaller_margin_is_picked(plus_pole, minus_pole, tmp_path, capsys):
    frequencies = sweep()
    path = write_loops(tmp_path, frequencies, two_pole(frequencies, plus_pole), two_pole(frequencies, minus_pole))
    plus_unity, plus_margin = hand_crossing(plus_pole)
    minus_unity, minus_margin = hand_crossing(minus_pole)
    smaller_unity, smaller_margin = min((plus_unity, plus_margin), (minus_unity, minus_margin),
                                        key=lambda pair: pair[1])

    # Check each side and the side with the smaller margin
    figures = printed_figures(path, capsys)
    progress(capsys, f"+ifs {plus_margin:.3f} and -ifs {minus_margin:.3f} degrees "
                     f"read {figures['phase_margin_deg']:.3f}")
    assert figures["phase_margin_plus_deg"] == pytest.approx(plus_margin, abs=0.2)
    assert figures["phase_margin_minus_deg"] == pytest.approx(minus_margin, abs=0.2)
    assert figures["unity_gain_plus_mhz"] == pytest.approx(plus_unity / 1e6, rel=0.01)
    assert figures["unity_gain_minus_mhz"] == pytest.approx(minus_unity / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(smaller_margin, abs=0.2)
    assert figures["unity_gain_mhz"] == pytest.approx(smaller_unity / 1e6, rel=0.01)


def test_margin_under_55_is_not_rounded_up(tmp_path, capsys):
    frequencies = sweep()
    gain = two_pole(frequencies, NEAR_LIMIT_POLE_HZ)
    path = write_loops(tmp_path, frequencies, gain, gain)
    unity, margin = hand_crossing(NEAR_LIMIT_POLE_HZ)
    assert 54.85 < margin < 54.95

    # Read the margin to a tenth of a degree, below 55
    figures = printed_figures(path, capsys)
    progress(capsys, f"hand margin {margin:.4f} degrees reads {figures['phase_margin_deg']:.6f}")
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)
    assert f"{figures['phase_margin_deg']:.1f}" == "54.9"
    assert figures["phase_margin_deg"] < 55


def piecewise(points):
    """Return the frequencies and T of a loop given as (frequency, dB, phase in degrees) points.

    Between the points the calculation's interpolation is exact, so each
    crossing's frequency and margin can be read off the points by hand.
    """
    frequencies = np.array([point[0] for point in points], dtype=float)
    magnitudes = 10 ** (np.array([point[1] for point in points]) / 20)
    phases = np.radians([point[2] for point in points])
    return frequencies, magnitudes * np.exp(1j * phases)


# Two falls through 0 dB, at 10^6.5 Hz and at 10^8.5 Hz, each halfway between its points
FIRST_FALL_HZ = 10**6.5
SECOND_FALL_HZ = 10**8.5


def two_falls(first_phases, second_phases):
    """Return a loop whose |T| falls through 1, rises and falls again, with the phases given at each fall."""
    return piecewise([
        (1e3, 40, 0),
        (1e6, 10, first_phases[0]),
        (1e7, -10, first_phases[1]),
        (1e8, 10, second_phases[0]),
        (1e9, -10, second_phases[1]),
    ])


# The first fall crosses at -120 or -135 degrees, the second at the other
@pytest.mark.parametrize(
    "first_phases, second_phases, margin, unity",
    [((-100, -140), (-120, -150), 45, SECOND_FALL_HZ), ((-120, -150), (-100, -140), 45, FIRST_FALL_HZ)],
    ids=["second_smaller", "first_smaller"],
)
def test_crossing_with_smallest_margin_is_picked(first_phases, second_phases, margin, unity):
    frequencies, gain = two_falls(first_phases, second_phases)

    # Find both falls and keep the smaller margin
    crossings = unity_crossings(frequencies, gain)
    assert [frequency for _margin, frequency in crossings] == pytest.approx([FIRST_FALL_HZ, SECOND_FALL_HZ], rel=1e-9)
    figures = case_figures(frequencies, follower(gain))
    margins = [round(float(margin), 6) for margin, _frequency in crossings]
    print(f"margins {margins} degrees pick {figures[0]:.6f} at {figures[1] / 1e6:.4f} MHz")
    assert figures[0] == pytest.approx(margin, abs=1e-9)
    assert figures[1] == pytest.approx(unity, rel=1e-9)
    assert figures[2] == pytest.approx(100, rel=1e-9)


def test_phase_is_unwrapped_past_180():
    # Fall through 0 dB at -200 degrees, which reads +160 without unwrapping
    frequencies, gain = piecewise([(1e3, 40, 0), (1e6, 10, -120), (1e7, -10, -280)])

    margin, unity, _dc_gain = case_figures(frequencies, follower(gain))
    print(f"phase -200 degrees at the crossing reads margin {margin:.6f}")
    assert margin == pytest.approx(-20, abs=1e-9)
    assert unity == pytest.approx(FIRST_FALL_HZ, rel=1e-9)


@pytest.mark.parametrize(
    "phase, reason",
    [
        (44.9, None),
        (-44.9, None),
        (-134.9, None),
        (45.1, "has phase 45.1 degrees, outside -135 to 45 degrees"),
        (89.9, "has phase 89.9 degrees, outside -135 to 45 degrees"),
        (90.1, "the loop is positive"),
        (-135.1, "the loop is positive"),
        (180, "the loop is positive"),
    ],
)
def test_phase_at_lowest_frequency(phase, reason):
    frequencies, gain = piecewise([(1e3, 20, phase), (1e6, 20, -90), (1e7, -20, -130)])

    # Judge the sign from T at the lowest frequency
    if reason is None:
        margin, unity, _dc_gain = case_figures(frequencies, follower(gain))
        print(f"phase {phase} degrees at 1 kHz is a negative loop, margin {margin:.3f}")
        assert margin == pytest.approx(70, abs=1e-9)
        assert unity == pytest.approx(10**6.5, rel=1e-9)
    else:
        with pytest.raises(LoopError, match=re.escape(reason)):
            case_figures(frequencies, follower(gain))
        print(f"phase {phase} degrees at 1 kHz fails")


@pytest.mark.parametrize("magnitude, reads", [(1.01, True), (1.0, False), (0.99, False)])
def test_gain_at_lowest_frequency(magnitude, reads):
    frequencies, gain = piecewise([(1e3, 20 * math.log10(magnitude), 0), (1e6, -20, -90)])

    # Require |T| above 1 where the sweep begins
    if reads:
        margin, _unity, dc_gain = case_figures(frequencies, follower(gain))
        assert dc_gain == pytest.approx(magnitude, rel=1e-12)
        assert margin > 0
    else:
        with pytest.raises(LoopError, match="not above 1, so the loop has no gain"):
            case_figures(frequencies, follower(gain))
    print(f"|T| of {magnitude} at 1 kHz {'reads' if reads else 'fails'}")


@pytest.mark.parametrize("case, point", [("plus", "+ifs"), ("minus", "-ifs")])
def test_positive_loop_fails(case, point, tmp_path, capsys):
    frequencies = sweep()
    negative = two_pole(frequencies, SECOND_POLE_HZ)
    positive = two_pole(frequencies, SECOND_POLE_HZ, sign=-1.0)
    gains = {"plus": negative, "minus": negative, case: positive}
    path = write_loops(tmp_path, frequencies, gains["plus"], gains["minus"])

    # Name the positive loop and its case
    failure = printed_failure(path, capsys)
    progress(capsys, failure)
    assert f"at {point} the loop is positive" in failure


def test_loop_that_stays_above_unity_fails(tmp_path, capsys):
    # End the sweep at 1 MHz, where |T| is still about 30
    frequencies = sweep(stop=1e6)
    gain = two_pole(frequencies, SECOND_POLE_HZ)
    path = write_loops(tmp_path, frequencies, gain, gain)

    failure = printed_failure(path, capsys)
    progress(capsys, failure)
    assert "at +ifs |T| stays above 1 up to 1e+06 Hz, the end of the sweep" in failure


@pytest.mark.parametrize("value, reason", [(1.0, "so T is infinite"), (0.0, "so T is zero and has no phase")])
def test_exact_response_fails(value, reason, tmp_path, capsys):
    frequencies = sweep()
    response = follower(two_pole(frequencies, SECOND_POLE_HZ))
    response[10] = value
    with pytest.raises(LoopError, match=f"H is exactly {value:g} at {frequencies[10]:g} Hz, {reason}"):
        loop_gain(frequencies, response)

    # Put the value into the -ifs column of a file
    path = tmp_path / RESPONSE_FILE
    path.write_text(response_text(frequencies, follower(two_pole(frequencies, SECOND_POLE_HZ)), response))
    failure = printed_failure(path, capsys)
    progress(capsys, failure)
    assert f"at -ifs H is exactly {value:g} at {frequencies[10]:g} Hz, {reason}" in failure


def test_ngspice_output_is_read(tmp_path, capsys):
    # Build each case as an OTA of one pole driving a second pole, with X fed back and DUM driven
    resistance, transconductance, buffer_resistance = DC_GAIN * 1e3, 1e-3, 1e3
    deck = ["* two-pole follower loops"]
    deck.append("VDUM dum 0 dc 0 ac 1")
    for case, pole in (("plus", SECOND_POLE_HZ), ("minus", LOW_MARGIN_POLE_HZ)):
        deck.append(f"G{case} 0 o{case} dum x{case} {transconductance}")
        deck.append(f"R{case} o{case} 0 {resistance}")
        deck.append(f"C{case} o{case} 0 {1 / (2 * math.pi * FIRST_POLE_HZ * resistance):.12e}")
        deck.append(f"E{case} b{case} 0 o{case} 0 1")
        deck.append(f"R{case}b b{case} x{case} {buffer_resistance}")
        deck.append(f"C{case}b x{case} 0 {1 / (2 * math.pi * pole * buffer_resistance):.12e}")

    # Write the file as the loop bench does
    deck += [
        ".control",
        f"ac dec {POINTS_PER_DECADE} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}",
        "let plus = v(xplus)/v(dum)",
        "let minus = v(xminus)/v(dum)",
        "let plus_re = real(plus)",
        "let plus_im = imag(plus)",
        "let minus_re = real(minus)",
        "let minus_im = imag(minus)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {RESPONSE_FILE} plus_re plus_im minus_re minus_im",
        ".endc",
        ".end",
    ]
    progress(capsys, "run ngspice on the two-pole loops")
    run("\n".join(deck) + "\n", tmp_path)
    path = tmp_path / RESPONSE_FILE
    assert path.read_text().split("\n", 1)[0].split() == list(HEADER)

    # Compare the figures from the ngspice file with the paper solution
    frequencies, _responses = read_response(path)
    assert frequencies.size == len(sweep())
    figures = printed_figures(path, capsys)
    progress(capsys, f"the ngspice file reads {figures}")
    plus_unity, plus_margin = hand_crossing(SECOND_POLE_HZ)
    minus_unity, minus_margin = hand_crossing(LOW_MARGIN_POLE_HZ)
    assert figures["phase_margin_plus_deg"] == pytest.approx(plus_margin, abs=0.2)
    assert figures["phase_margin_minus_deg"] == pytest.approx(minus_margin, abs=0.2)
    assert figures["unity_gain_plus_mhz"] == pytest.approx(plus_unity / 1e6, rel=0.01)
    assert figures["unity_gain_minus_mhz"] == pytest.approx(minus_unity / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == figures["phase_margin_minus_deg"]
    assert figures["unity_gain_mhz"] == figures["unity_gain_minus_mhz"]
    assert figures["start_gain_plus"] == pytest.approx(DC_GAIN, rel=1e-4)


def good_lines():
    """Return the lines of a response file that reads."""
    frequencies = sweep()
    gain = two_pole(frequencies, SECOND_POLE_HZ)
    return response_text(frequencies, follower(gain), follower(gain)).splitlines(keepends=True)


def bad_files():
    """Return the text of every bad file, with the reason it fails."""
    lines = good_lines()
    garbled = lines[5].replace("e-01", "e-O1", 1)
    assert garbled != lines[5]
    return [
        ("empty", "", "does not begin with the columns frequency plus_re plus_im minus_re minus_im"),
        ("headerless", lines[1:], "does not begin with the columns"),
        ("complex_header", [lines[0].replace("plus_re", "plus").replace("plus_im", "plus")] + lines[1:],
         "does not begin with the columns"),
        ("header_only", lines[:1], "holds 0 of the 2 or more rows that a sweep needs"),
        ("one_row", lines[:2], "holds 1 of the 2 or more rows that a sweep needs"),
        ("garbled", lines[:5] + [garbled] + lines[6:], "line 6 is not five numbers"),
        ("four_numbers", lines[:7] + [" ".join(lines[7].split()[:4]) + "\n"] + lines[8:], "line 8 is not five numbers"),
        ("six_numbers", lines[:7] + [lines[7].rstrip("\n") + " 1.0\n"] + lines[8:], "line 8 is not five numbers"),
        ("nonfinite", lines[:9] + [response_row((float(lines[9].split()[0]), " nan ", 0.0, 1.0, 0.0))] + lines[10:],
         "line 10 holds a value that is not finite"),
        ("repeated", lines[:12] + [lines[11]] + lines[13:], "line 13 has frequency"),
        ("falling", lines[:1] + [lines[2], lines[1]] + lines[3:],
         "line 3 has frequency 1000, which does not rise above"),
        ("zero_frequency", lines[:1] + [response_row((0.0, 1.0, 0.0, 1.0, 0.0))] + lines[1:],
         "line 2 has frequency 0, which is not positive"),
    ]


@pytest.mark.parametrize("name, text, reason", bad_files(), ids=[case[0] for case in bad_files()])
def test_bad_file_fails(name, text, reason, tmp_path, capsys):
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(text))
    with pytest.raises(LoopError, match=re.escape(reason)):
        read_response(path)

    # Exit non-zero with one line and print no figure
    failure = printed_failure(path, capsys)
    progress(capsys, f"{name} fails with {failure}")
    assert reason in failure


def test_missing_file_fails(tmp_path, capsys):
    failure = printed_failure(tmp_path / RESPONSE_FILE, capsys)
    progress(capsys, failure)
    assert failure.startswith("loop: no response file at ")


def test_run_folder_is_default(tmp_path, monkeypatch, capsys):
    frequencies = sweep()
    gain = two_pole(frequencies, SECOND_POLE_HZ)
    write_loops(tmp_path, frequencies, gain, gain)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    figures = printed_figures(None, capsys)
    progress(capsys, f"SIGNOFF_DIR alone reads {figures['phase_margin_deg']:.3f} degrees")
    assert list(figures) == FIGURE_NAMES


def test_no_file_named_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    failure = printed_failure(None, capsys)
    progress(capsys, failure)
    assert "give a response file or set SIGNOFF_DIR" in failure
