"""Command pilaster fir"""

import math
from pathlib import Path

import numpy as np
import pytest

from pilaster import response
from pilaster.response import Response, ResponseError, draw_of, report_lines, response_of

from test_cli import run

CASES = Path(__file__).parent / "cases" / "fir"
WORDS = (0x3F, 0x15, 0x0B, 0x06)
FCLK = 20e6
IFS = 10e-6
POINT = ("tt", 27.0)
GOOD = ["fir", "--taps", "4", "--words", "3F,15,0B,06", "--corners", "tt", "--temps", "27", "--mc", "0",
        "--jobs", "1"]

# Cycles of the deck, impulses of +ifs at cycles 24, 29, 34 and 39, one in each phase
CYCLES = 44
IMPULSE_CYCLES = (24, 29, 34, 39)

# Offset of every read in nA by phase, which the zero reads of cycles 20 to 23 take away
OFFSETS_NA = (20, -30, 40, 10)

# Nominal weights in LSB, a row for the impulse of each phase, each tap at 0.99 of its word
# on average over the phases, so that the mean and the error of each tap are
#     tap 1  (62.27 + 62.47 + 62.37 + 62.37) / 4 = 62.37, error 62.37 - 63 = -0.63
#     tap 2  (20.79 + 20.69 + 20.89 + 20.79) / 4 = 20.79, error 20.79 - 21 = -0.21
#     tap 3  (10.89 + 10.89 + 10.99 + 10.79) / 4 = 10.89, error 10.89 - 11 = -0.11
#     tap 4  (5.94 + 6.04 + 5.84 + 5.94) / 4 = 5.94, error 5.94 - 6 = -0.06
# and the response is 0.99 of freqz at every frequency, |20 log10(0.99)| = 0.0873 dB.
NOMINAL = ((62.27, 20.79, 10.89, 5.94),
           (62.47, 20.69, 10.89, 6.04),
           (62.37, 20.89, 10.99, 5.84),
           (62.37, 20.79, 10.79, 5.94))

# Three mismatch samples in LSB, a row for the impulse of each phase. The means of the phases
# have the errors
#     seed 1   0.0  -0.5  +0.1  +0.1
#     seed 2  +0.3  -0.1  -0.1  +0.1
#     seed 3  +0.6  +0.3  -0.3  +0.1
# so the worst error of tap 1 is the last, +0.6, of tap 2 the first, -0.5 over the greater +0.3,
# of tap 3 the last, -0.3 over the greater +0.1, and of tap 4 the first of equals, +0.1.
# The phases differ in tap 3 of seed 1, errors +0.5, -0.3, +0.1 and +0.1, and in tap 2 of
# seed 2, errors -0.8, +0.6, -0.1 and -0.1, so the worst phase error is +0.6 for tap 1, -0.8
# for tap 2, +0.5 for tap 3 and +0.1 for tap 4.
# sigma is the sample standard deviation of the mean. For tap 2 the mean of 20.5, 20.9 and
# 21.3 is 20.9, the deviations -0.4, 0 and +0.4 square to 0.16, 0 and 0.16, which sum to
# 0.32, over 3 - 1 = 2 samples 0.16, whose root is 0.4. Taps 1 and 3 step by 0.3 and 0.2 the
# same way, sigma 0.3 and 0.2, and tap 4 is alike in every sample, sigma 0.
SAMPLES = (((63.0, 20.5, 11.5, 6.1),
            (63.0, 20.5, 10.7, 6.1),
            (63.0, 20.5, 11.1, 6.1),
            (63.0, 20.5, 11.1, 6.1)),
           ((63.3, 20.2, 10.9, 6.1),
            (63.3, 21.6, 10.9, 6.1),
            (63.3, 20.9, 10.9, 6.1),
            (63.3, 20.9, 10.9, 6.1)),
           ((63.6, 21.3, 10.7, 6.1),) * 4)


# Write every case file from this test, because the bench's file format has no
# room for a note. Run python3 tests/test_fir_command.py to write them again.
def reads_row(fields):
    """Return one row in the layout that ngspice wrdata writes."""
    return "".join(f"{field: .12e} " for field in fields) + "\n"


def reads_lines(weights, words=WORDS, cycles=CYCLES):
    """Return the lines of a reads file of the impulse run, weights a row of tap weights in LSB per phase."""
    names = ("set", "set", "cycle", "input", "sum", "vbp_window", "vbp_read", "vb", "idd", "h1", "h2", "h3", "h4")
    lines = ["".join(f" {name:<19}" for name in names) + "\n"]
    for cycle in range(cycles):
        current = OFFSETS_NA[cycle % 4] * 1e-9
        for phase, start in enumerate(IMPULSE_CYCLES):
            if start <= cycle < start + 4:
                current += weights[phase][cycle - start] / 64 * IFS
        level = IFS if cycle in IMPULSE_CYCLES else 0.0
        lines.append(reads_row((0, 0, cycle, level, current, 0.584, 0.584, 0.4, 375e-6, *words)))
    return lines


def case_texts():
    """Return the text of every case file, by name."""
    nominal = reads_lines(NOMINAL)
    cases = {"nominal.txt": nominal}
    for seed, weights in enumerate(SAMPLES, start=1):
        cases[f"seed{seed}.txt"] = reads_lines(weights)

    # Break one thing in a copy of the nominal file
    cases["empty.txt"] = []
    cases["garbled.txt"] = nominal[:15] + [nominal[15].replace("e-04", "e-O4", 1)] + nominal[16:]
    cases["truncated.txt"] = nominal[:43]
    cases["other_words.txt"] = reads_lines(NOMINAL, words=(0x3F, 0x15, 0x0B, 0x07))
    return {name: "".join(lines) for name, lines in cases.items()}


def write_cases():
    """Write every case file into the case folder."""
    CASES.mkdir(parents=True, exist_ok=True)
    for name, text in case_texts().items():
        print(f"write {CASES / name}")
        (CASES / name).write_text(text)


def independent_db(weights, words=WORDS, points=257):
    """Return the largest magnitude difference in dB, summing each response's terms on the grid."""
    omega = np.linspace(0, math.pi, points)
    terms = np.exp(-1j * np.outer(omega, np.arange(len(words))))
    measured = np.abs(terms @ (np.asarray(weights) / 64))
    ideal = np.abs(terms @ (np.asarray(words) / 64))
    return float(np.max(np.abs(20 * np.log10(measured / ideal))))


def test_case_files_match_their_writer():
    expected = case_texts()

    # Compare the folder and every file with what this test writes
    assert sorted(path.name for path in CASES.iterdir()) == sorted(expected)
    for name, text in expected.items():
        print(f"compare {name}")
        assert (CASES / name).read_text() == text, f"{name} differs, run python3 tests/test_fir_command.py"


def test_nominal_reads_give_the_hand_tables():
    print(f"read {CASES / 'nominal.txt'}")
    nominal = response_of(CASES / "nominal.txt", WORDS, IFS)
    lines = report_lines(WORDS, FCLK, IFS, {POINT: nominal}, {})
    print("\n".join(lines))

    assert lines == [
        "fir4 words 3F,15,0B,06 at fclk 20 MHz and ifs 10 uA",
        "netlist = schematic, the bank has no layout yet",
        "",
        "tt 27 C impulse response in LSB, one row per phase",
        "phase     tap 1     tap 2     tap 3     tap 4",
        "1        62.270    20.790    10.890     5.940",
        "2        62.470    20.690    10.890     6.040",
        "3        62.370    20.890    10.990     5.840",
        "4        62.370    20.790    10.790     5.940",
        "",
        "tt 27 C realised weights in LSB, mean of the phases",
        "tap    word   ideal    weight     error",
        "1        3F      63    62.370    -0.630",
        "2        15      21    20.790    -0.210",
        "3        0B      11    10.890    -0.110",
        "4        06       6     5.940    -0.060",
        "tt 27 C largest difference from freqz to fclk/2 = 0.0873 dB",
    ]
    assert abs(nominal.freqz_db - abs(20 * math.log10(0.99))) < 1e-9


def test_draw_gives_the_hand_worst_and_sigma():
    print(f"read {CASES / 'nominal.txt'} and seeds 1 to 3")
    nominal = response_of(CASES / "nominal.txt", WORDS, IFS)
    samples = [response_of(CASES / f"seed{seed}.txt", WORDS, IFS) for seed in (1, 2, 3)]
    lines = report_lines(WORDS, FCLK, IFS, {POINT: nominal}, {POINT: samples})
    print("\n".join(lines))

    # Take the worst freqz difference of the samples from a sum of terms, apart from freqz
    worst_db = max(independent_db(np.mean(weights, axis=0)) for weights in SAMPLES)
    print(f"worst sample difference from the sum of terms {worst_db:.6f} dB")
    assert lines[17:] == [
        "",
        "tt 27 C mismatch, 3 samples, seeds 1 to 3, in LSB of the mean over the phases but the worst phase",
        "tap    word  worst error  worst phase     sigma",
        "1        3F       +0.600       +0.600     0.300",
        "2        15       -0.500       -0.800     0.400",
        "3        0B       -0.300       +0.500     0.200",
        "4        06       +0.100       +0.100     0.000",
        f"tt 27 C worst difference from freqz to fclk/2 = {worst_db:.4f} dB",
    ]
    assert abs(draw_of(samples).sigmas[1] - 0.4) < 1e-9


def test_one_sample_has_no_sigma():
    print(f"read {CASES / 'seed1.txt'} as a draw of one")
    nominal = response_of(CASES / "nominal.txt", WORDS, IFS)
    sample = response_of(CASES / "seed1.txt", WORDS, IFS)
    lines = report_lines(WORDS, FCLK, IFS, {POINT: nominal}, {POINT: [sample]})
    print("\n".join(lines[17:]))

    assert lines[18:21] == [
        "tt 27 C mismatch, 1 sample, seed 1, in LSB of the mean over the phases but the worst phase",
        "tap    word  worst error  worst phase     sigma",
        "1        3F       +0.000       +0.000         -",
    ]
    assert lines[-2] == "tt 27 C sigma needs two samples or more"


def response_with(error, freqz_db):
    """Return a response whose four taps are all off by one error in LSB."""
    weights = [word + error for word in WORDS]
    return Response([weights] * 4, [[error] * 4] * 4, weights, [error] * 4, freqz_db)


@pytest.mark.parametrize("errors, worst", [
    ((0.2, -0.3), -0.3), ((-0.3, 0.2), -0.3),
    ((0.3, -0.2), 0.3), ((-0.2, 0.3), 0.3),
])
def test_worst_error_is_the_largest_magnitude_in_either_order(errors, worst):
    print(f"errors {errors}")
    draw = draw_of([response_with(error, 0.0) for error in errors])
    assert draw.worst_errors == draw.worst_phase_errors == [worst] * 4


@pytest.mark.parametrize("errors, worst", [
    ((0.2, -0.3, 0.0, 0.0), -0.3), ((-0.3, 0.2, 0.0, 0.0), -0.3),
    ((0.0, 0.0, 0.3, -0.2), 0.3), ((0.0, 0.0, -0.2, 0.3), 0.3),
])
def test_worst_phase_error_is_the_largest_magnitude_in_either_order(errors, worst):
    print(f"phase errors {errors} of one sample")
    sample = response_with(0.0, 0.0)
    sample.phase_errors = [[error] * 4 for error in errors]
    assert draw_of([sample]).worst_phase_errors == [worst] * 4


@pytest.mark.parametrize("differences", [(0.01, 0.02), (0.02, 0.01)])
def test_worst_freqz_difference_in_either_order(differences):
    print(f"differences {differences}")
    assert draw_of([response_with(0.0, value) for value in differences]).worst_freqz_db == 0.02


def test_empty_draw_fails():
    with pytest.raises(ResponseError, match="one sample or more"):
        draw_of([])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no reads file"),
    ("empty.txt", "is empty"),
    ("garbled.txt", "line 16 is not 13 numbers"),
    ("truncated.txt", "set 0 has no impulse in phase 4"),
    ("other_words.txt", "holds the words 3F,15,0B,07, not 3F,15,0B,06"),
])
def test_bad_reads_fail(name, message):
    print(f"read {CASES / name}")
    with pytest.raises(ResponseError, match=message):
        response_of(CASES / name, WORDS, IFS)


def test_reads_of_another_ifs_fail():
    print(f"read {CASES / 'nominal.txt'} against 20 uA")
    with pytest.raises(ResponseError, match="not by ifs 2.000000e-05 A"):
        response_of(CASES / "nominal.txt", WORDS, 2 * IFS)


def changed(changes):
    """Return the good arguments with some options' values replaced or added."""
    argv = list(GOOD)
    for option, value in changes.items():
        given = [f"{option}={value}"] if value.startswith("-") else [option, value]
        if option in argv:
            index = argv.index(option)
            argv[index:index + 2] = given
        else:
            argv += given
    return argv


@pytest.mark.parametrize("changes, message", [
    ({"--words": "G1,15,0B,06"}, "--words names G1, which is not a hexadecimal word"),
    ({"--words": "40,15,0B,06"}, "--words names 40, which is above 3F"),
    ({"--words": "100,15,0B,06"}, "--words names 100, which is above 3F"),
    ({"--words": "3F,15,0B"}, "--words 3F,15,0B gives 3 words for 4 taps"),
    ({"--words": "3F,15,0B,06,01"}, "--words 3F,15,0B,06,01 gives 5 words for 4 taps"),
    ({"--words": "3F,,0B,06"}, "--words 3F,,0B,06 has an empty word"),
    ({"--words": "00,00,00,00"}, "give less than one LSB at every frequency"),
    ({"--taps": "3", "--words": "3F,15,0B"}, "--taps 3 is not a tap count of this release, which has 4 only"),
    ({"--taps": "5"}, "--taps 5 is not a tap count of this release, which has 4 only"),
    ({"--corners": "nokit"}, "--corners names nokit, which the kit does not have"),
    ({"--corners": "mc", "--mc": "1"}, "--mc 1 needs the mismatch section mc_mm, which the kit does not have"),
    ({"--mc": "-1"}, "--mc -1 is not a whole number of samples of at least 0"),
    ({"--mc": "two"}, "'two' is not an integer"),
    ({"--temps": "27,hot"}, "--temps 27,hot has 'hot', which is not a temperature in C"),
    ({"--temps": "27,27"}, "--temps 27,27 names a temperature twice"),
    ({"--jobs": "0"}, "--jobs 0 is not a positive number of processes"),
    ({"--fclk": "0"}, "'0' is not a positive number"),
])
def test_bad_input_gives_one_line_and_writes_nothing(changes, message, capsys, tmp_path):
    argv = changed(changes) + ["--out", str(tmp_path / "fir")]
    code, output, error = run(argv, capsys)
    print(f"{' '.join(argv[1:-2])}: exit {code}, {error.strip()}")

    assert code == 2
    assert output == ""
    assert len(error.splitlines()) == 1 and message in error
    assert list(tmp_path.iterdir()) == []


def test_out_that_is_a_file_gives_one_line(capsys, tmp_path):
    out = tmp_path / "fir"
    out.write_text("")
    code, output, error = run(GOOD + ["--out", str(out)], capsys)
    print(error.strip())
    assert (code, output) == (2, "") and len(error.splitlines()) == 1 and "is not a folder" in error
    assert out.read_text() == ""


def test_values_at_the_limits_reach_the_runs(capsys, monkeypatch, tmp_path):
    """Check that words 00 and 3F, --mc 0 and a lower-case word pass the checks, without running."""
    calls = []
    monkeypatch.setattr(response, "respond", lambda *arguments: calls.append(arguments) or 0)
    argv = changed({"--words": "3f,00,0B,6", "--temps": "-40,125"}) + ["--out", str(tmp_path / "fir")]
    code, _output, error = run(argv, capsys)
    print(f"exit {code}, {calls}")

    assert (code, error) == (0, "")
    assert calls == [((0x3F, 0x00, 0x0B, 0x06), ["tt"], [-40.0, 125.0], 0, 20e6, 10e-6, 1, tmp_path / "fir")]
    assert list(tmp_path.iterdir()) == []


@pytest.mark.fir_run
def test_run_at_tt_and_27_c(capsys, tmp_path):
    """Run the schematic once at tt and 27 C and check the report, its file and the plots."""
    out = tmp_path / "fir"
    argv = GOOD + ["--out", str(out)]
    print(f"run pilaster {' '.join(argv)}")
    code, output, error = run(argv, capsys)
    print(output)
    print(error)

    assert (code, error) == (0, "")
    report = (out / response.REPORT_FILE).read_text()
    assert report in output
    lines = report.splitlines()
    assert lines[1] == "netlist = schematic, the bank has no layout yet"

    # Read each tap's error, within the specification's 1 LSB
    rows = lines[lines.index("tap    word   ideal    weight     error") + 1:][:4]
    for tap, row in enumerate(rows, start=1):
        fields = row.split()
        assert fields[:3] == [str(tap), f"{WORDS[tap - 1]:02X}", str(WORDS[tap - 1])]
        assert abs(float(fields[4])) < 1.0
    assert lines[-1].startswith("tt 27 C largest difference from freqz to fclk/2 = ")
    for name in (response.NETLIST_FILE, response.DECK_FILE, response.IMPULSE_FILE, response.MAGNITUDE_FILE):
        path = out / name
        assert path.is_file() and path.stat().st_size > 0 and f"wrote {path}" in output.splitlines()
    assert (out / response.IMPULSE_FILE).read_bytes().startswith(b"\x89PNG")


if __name__ == "__main__":
    write_cases()
