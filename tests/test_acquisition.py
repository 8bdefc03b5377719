"""Sample-and-hold acquisition tests"""

import math
import re
import threading
import time

import pytest

from pilaster.char import acquisition
from pilaster.char.acquisition import (
    IFS,
    STARTS,
    VDD,
    WORKERS,
    AcquisitionError,
    acquire,
    cases,
    main,
    read_held,
    start_deck,
    windows_to_acquire,
    write_netlists,
)
from pilaster.char.clocking import COLUMNS, HELD_FILE
from pilaster.spice.run import SimulationError

# Full scale and a settled level in nA, so that 25 nA is 0.25 % of full scale
IFS_NA = IFS * 1e9
LEVEL_NA = 9980.0


def in_amps(values):
    """Return held values given in nA in A."""
    return [value * 1e-9 for value in values]


@pytest.mark.parametrize(
    "values, windows",
    [
        ([LEVEL_NA + 3.0, LEVEL_NA - 1.0, LEVEL_NA, LEVEL_NA], 1),
        ([8000.0, LEVEL_NA + 10.0, LEVEL_NA, LEVEL_NA], 2),
        ([13000.0, 9000.0, LEVEL_NA + 10.0, LEVEL_NA], 3),
        ([9000.0, 13000.0, LEVEL_NA + 10.0, LEVEL_NA], 3),
        ([LEVEL_NA, 9500.0, LEVEL_NA, LEVEL_NA], 3),
        ([LEVEL_NA, LEVEL_NA, LEVEL_NA], 1),
    ],
    ids=["first", "second", "third_high_first", "third_low_first", "inside_then_outside", "three_values"],
)
def test_acquired_window(values, windows):
    # Count from the window after the last one outside the tolerance
    result = windows_to_acquire(in_amps(values), IFS)
    print(f"held {values} nA acquires in window {result}")
    assert result == windows


@pytest.mark.parametrize("offset_na, windows", [(24.9, 1), (-24.9, 1), (25.1, 2), (-25.1, 2)])
def test_tolerance_limit(offset_na, windows):
    # Put window 1 just inside or just outside 0.25 % of 10 uA, which is 25 nA
    values = [LEVEL_NA + offset_na, LEVEL_NA, LEVEL_NA]
    result = windows_to_acquire(in_amps(values), IFS)
    print(f"window 1 off by {offset_na} nA acquires in window {result}")
    assert result == windows


def test_tolerance_is_a_share_of_full_scale():
    # Judge 40 nA, 0.8 % of 5 uA, inside a tolerance of 1 % and outside one of 0.5 %
    values = in_amps([LEVEL_NA + 40.0, LEVEL_NA, LEVEL_NA])
    assert windows_to_acquire(values, IFS / 2, tolerance_pct=1.0) == 1
    assert windows_to_acquire(values, IFS / 2, tolerance_pct=0.5) == 2
    print("40 nA is inside 1 % and outside 0.5 % of 5 uA")


@pytest.mark.parametrize(
    "values, fullscale, tolerance, reason",
    [
        ([LEVEL_NA, LEVEL_NA - 25.1, LEVEL_NA], IFS, 0.25, "the last two windows differ by 0.2510 %"),
        ([LEVEL_NA, LEVEL_NA + 25.1, LEVEL_NA], IFS, 0.25, "more than 0.25 %, so the run has not settled"),
        ([8000.0, 9000.0, LEVEL_NA], IFS, 0.25, "so the run has not settled"),
        ([LEVEL_NA, LEVEL_NA], IFS, 0.25, "at least 3 windows, not 2"),
        ([], IFS, 0.25, "at least 3 windows, not 0"),
        ([LEVEL_NA, math.nan, LEVEL_NA], IFS, 0.25, "window 2 is not a finite number"),
        ([LEVEL_NA, LEVEL_NA, math.inf], IFS, 0.25, "window 3 is not a finite number"),
        ([LEVEL_NA, "9980.0 nA", LEVEL_NA], IFS, 0.25, "must be numbers"),
        ([LEVEL_NA, LEVEL_NA, LEVEL_NA], 0.0, 0.25, "full scale is 0, not a finite positive current"),
        ([LEVEL_NA, LEVEL_NA, LEVEL_NA], -IFS, 0.25, "full scale is -1e-05, not a finite positive current"),
        ([LEVEL_NA, LEVEL_NA, LEVEL_NA], math.nan, 0.25, "full scale is nan, not a finite positive current"),
        ([LEVEL_NA, LEVEL_NA, LEVEL_NA], IFS, 0.0, "the tolerance is 0 %"),
    ],
    ids=["unsettled_low", "unsettled_high", "still_rising", "two_values", "no_values", "nan", "infinite",
         "garbled", "zero_full_scale", "negative_full_scale", "nan_full_scale", "zero_tolerance"],
)
def test_bad_sequence_fails(values, fullscale, tolerance, reason):
    held = [value * 1e-9 if isinstance(value, float) else value for value in values]
    with pytest.raises(AcquisitionError, match=re.escape(reason)) as error:
        windows_to_acquire(held, fullscale, tolerance)
    print(f"{values} fails with {error.value}")


def held_row(fields):
    """Return one row in the layout that ngspice wrdata writes."""
    return "".join(field if isinstance(field, str) else f"{field: .12e} " for field in fields) + "\n"


def held_lines(values, case=0, inputs=None):
    """Return the lines of a held file of one case at +ifs, held values given in nA."""
    inputs = inputs or [IFS] * len(values)
    lines = ["".join(f" {name:<19}" for name in ("case",) + COLUMNS) + "\n"]
    lines += [held_row((case, case, 0.0, frame, inputs[frame], value * 1e-9)) for frame, value in enumerate(values)]
    return lines


HELD_NA = [8713.41, 9979.35, 9979.35, 9979.35, 9979.35]


def test_held_file_reads(tmp_path):
    path = tmp_path / HELD_FILE
    path.write_text("".join(held_lines(HELD_NA)))

    held = read_held(path, len(HELD_NA))
    print(f"{path.name} reads {[round(value * 1e9, 2) for value in held]} nA")
    assert held == pytest.approx(in_amps(HELD_NA), rel=1e-12)
    assert windows_to_acquire(held, IFS) == 2


@pytest.mark.parametrize("mismatch_pa, reads", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_held_file_input_limit(mismatch_pa, reads, tmp_path):
    # Move the input of window 3 a few tenths of 1 pA around the 1 pA limit
    inputs = [IFS] * len(HELD_NA)
    inputs[2] = IFS + mismatch_pa * 1e-12
    path = tmp_path / HELD_FILE
    path.write_text("".join(held_lines(HELD_NA, inputs=inputs)))

    if reads:
        assert len(read_held(path, len(HELD_NA))) == len(HELD_NA)
    else:
        with pytest.raises(AcquisitionError, match="line 4 samples .* A, not \\+ifs"):
            read_held(path, len(HELD_NA))
    print(f"input {mismatch_pa} pA off ifs {'reads' if reads else 'fails'}")


def fault_lines():
    """Return the lines of every broken held file, by name."""
    good = held_lines(HELD_NA)
    faults = {"empty": [], "headerless": good[1:]}
    faults["unscaled"] = ["".join(f" {name:<19}" for name in COLUMNS) + "\n"] + good[1:]
    faults["garbled"] = good[:3] + [good[3].replace("e-06", "e-O6")] + good[4:]
    faults["truncated"] = good[:4] + [good[4][:70] + "\n"] + good[5:]
    faults["nan"] = good[:2] + [held_row((1, 0.0, 0.0, 1, IFS, " nan "))] + good[3:]
    faults["conventional"] = held_lines(HELD_NA, case=1)
    faults["swapped_frames"] = good[:2] + [good[3], good[2]] + good[4:]
    faults["negative_input"] = held_lines(HELD_NA, inputs=[-IFS] * len(HELD_NA))
    faults["short"] = good[:-1]
    faults["long"] = good + [held_row((5, 0.0, 0.0, 5, IFS, 9979.35e-9))]
    return faults


FAULTS = [
    ("empty", "does not begin with a scale and the columns case shift_mv frame input held"),
    ("headerless", "does not begin with a scale and the columns"),
    ("unscaled", "does not begin with a scale and the columns"),
    ("garbled", "line 4 is not 6 numbers"),
    ("truncated", "line 5 is not 6 numbers"),
    ("nan", "line 3 holds a value that is not finite"),
    ("conventional", "line 2 names case 1, not 0, delayed clocking"),
    ("swapped_frames", "lists frame 2 where frame 1 belongs"),
    ("negative_input", "line 2 samples -1.000000e-05 A, not +ifs, 1.000000e-05 A"),
    ("short", "holds 4 windows, not the 5 that were run"),
    ("long", "holds 6 windows, not the 5 that were run"),
]


@pytest.mark.parametrize("name, reason", FAULTS)
def test_bad_held_file_fails(name, reason, tmp_path):
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(fault_lines()[name]))
    with pytest.raises(AcquisitionError, match=re.escape(reason)) as error:
        read_held(path, len(HELD_NA))
    print(f"{name} fails with {error.value}")


def test_every_fault_is_tested():
    # Keep the fault files and the parametrized reasons in step
    names = [name for name, _reason in FAULTS]
    print(f"{len(names)} faults tested")
    assert sorted(names) == sorted(fault_lines())


def test_missing_held_file_fails(tmp_path):
    with pytest.raises(AcquisitionError, match="no held file at"):
        read_held(tmp_path / HELD_FILE, len(HELD_NA))
    print("a missing held file fails")


@pytest.mark.parametrize("start", STARTS)
def test_deck_starts_g_and_runs_windows(start):
    lines = start_deck(4, start).splitlines()
    print(f"deck from G at {start:g} V begins {lines[:2]}")

    # Add the start after the title and four frames of delayed clocking at +ifs
    assert lines[0].startswith("* sicell clocking")
    assert lines[1] == f".ic v(xdut.g)={start:g}"
    assert "let stop = 4 * framelength" in lines
    assert "compose case values 0 0 0 0" in lines
    assert sum(line.startswith("let input[") and line.endswith("= 1 * fullscale") for line in lines) == 4


class FakeRun:
    """Stand in for ngspice, writing the held file that each corner, temperature and start is given."""

    def __init__(self, sequences, default=None, fail=None, delay=0.05):
        self.sequences = sequences
        self.default = default or [LEVEL_NA] * 5
        self.fail = fail
        self.delay = delay
        self.folders = []
        self.active = 0
        self.most_active = 0
        self.lock = threading.Lock()

    def __call__(self, deck, folder, name="run"):
        # Read the corner, temperature, start and window count back from the deck
        corner = re.search(r"^\.include \S+/parameters_fet_(\w+)\.spice$", deck, re.M).group(1)
        temp = int(re.search(r"^\.temp (\S+)$", deck, re.M).group(1))
        start = float(re.search(r"^\.ic v\(xdut\.g\)=(\S+)$", deck, re.M).group(1))
        windows = int(re.search(r"^let stop = (\d+) \* framelength$", deck, re.M).group(1))
        with self.lock:
            self.folders.append(folder)
            self.active += 1
            self.most_active = max(self.most_active, self.active)
        time.sleep(self.delay)
        with self.lock:
            self.active -= 1

        # Fail or write the run's values
        if (corner, temp, start) == self.fail:
            raise SimulationError(f"{folder}/{name}.sp: error in the fake run")
        values = self.sequences.get((corner, temp, start), self.default)[:windows]
        if values:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / HELD_FILE).write_text("".join(held_lines(values)))
        return ""


SLOW = [13000.0, 9000.0, LEVEL_NA + 10.0, LEVEL_NA, LEVEL_NA]
MIDDLE = [8000.0, LEVEL_NA + 10.0, LEVEL_NA, LEVEL_NA, LEVEL_NA]


@pytest.mark.parametrize("slow, middle", [(("tt", -40, 0.0), ("ff", 125, VDD)), (("ff", 125, VDD), ("tt", -40, 0.0))],
                         ids=["slow_first", "slow_last"])
def test_study_prints_every_run_and_worst(slow, middle, tmp_path, monkeypatch, capsys):
    fake = FakeRun({slow: SLOW, middle: MIDDLE})
    monkeypatch.setattr(acquisition, "run", fake)

    assert main(["--out", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    print(captured.out)
    assert captured.err == ""

    # Print one line a run in case order, then the greatest count
    assert lines[0] == f"acquisition of +ifs over 5 windows, runs in {tmp_path}"
    assert len(lines) == 2 + len(cases())
    for line, (corner, temp, start) in zip(lines[1:], cases()):
        windows = 3 if (corner, temp, start) == slow else 2 if (corner, temp, start) == middle else 1
        assert line.startswith(f"{corner} {temp} C from G at {start:g} V, held ")
        assert line.endswith(f" nA, windows = {windows}")
    assert f"held {' '.join(f'{value:.2f}' for value in SLOW)} nA" in captured.out
    assert lines[-1] == "worst_windows = 3"

    # Run each case in a folder of its own, no more than WORKERS at once
    assert len(set(fake.folders)) == len(cases())
    assert all(folder.parent == tmp_path for folder in fake.folders)
    assert 1 < fake.most_active <= WORKERS
    assert (tmp_path / "netlists" / "sicell.spice").is_file()


@pytest.mark.parametrize("windows, reads", [(2, False), (3, True)])
def test_window_count_limit(windows, reads, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(acquisition, "run", FakeRun({}, delay=0))

    status = main(["--out", str(tmp_path), "--windows", str(windows)])
    captured = capsys.readouterr()
    print(f"--windows {windows} exits {status}")
    if reads:
        assert status == 0
        assert captured.out.splitlines()[-1] == "worst_windows = 1"
    else:
        assert status == 1
        assert captured.out == ""
        assert captured.err.splitlines() == ["acquisition: --windows is 2, but judging a run takes at least 3"]


@pytest.mark.parametrize(
    "fake, reason",
    [
        (FakeRun({}, fail=("ss", 125, VDD)), "acquisition: ss 125 C from G at 1.8 V, "),
        (FakeRun({("ff", -40, 0.0): [8000.0, 9000.0, 9500.0, 9800.0, LEVEL_NA]}),
         "acquisition: ff -40 C from G at 0 V, the last two windows differ by 1.8000 %"),
        (FakeRun({("tt", 125, VDD): []}), "acquisition: tt 125 C from G at 1.8 V, no held file at"),
    ],
    ids=["run_fails", "unsettled", "no_file"],
)
def test_failed_run_exits_with_one_line(fake, reason, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(acquisition, "run", fake)

    # Exit 1 with one stderr line and print no worst
    assert main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith(reason)
    assert "worst_windows" not in captured.out


@pytest.fixture(scope="module")
def vdd_start_run(tmp_path_factory):
    """Return the held values of one real run at tt 27 C from G at VDD."""
    folder = tmp_path_factory.mktemp("acquisition")
    netlists = write_netlists(folder / "netlists")
    print(f"\nrun tt 27 C from G at {VDD:g} V in {folder}", flush=True)
    held = acquire("tt", 27, VDD, 5, netlists, folder / "run")
    print(f"held {' '.join(f'{value * 1e9:.2f}' for value in held)} nA", flush=True)
    return held


def test_real_run_starts_from_vdd(vdd_start_run):
    # Require window 1 outside the tolerance, which a start from VDD that took effect leaves it
    error = abs(vdd_start_run[0] - vdd_start_run[-1]) / IFS * 100
    print(f"window 1 is {error:.2f} % of full scale off the settled value")
    assert error > acquisition.TOLERANCE_PCT


# Listed as pilaster:miss:acquire_from_vdd, because the OTA's tail current
# slews G and Cc from VDD for more than one window
@pytest.mark.xfail(strict=True, reason="pilaster:miss:acquire_from_vdd, three windows from G at VDD")
def test_real_run_acquires_within_two_windows(vdd_start_run):
    windows = windows_to_acquire(vdd_start_run, IFS)
    print(f"tt 27 C from G at {VDD:g} V acquires in window {windows}")
    assert windows <= 2
