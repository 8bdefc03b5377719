"""ngspice runner tests"""

import pytest

from pilaster.spice.run import SimulationError, run

DECK = """* runner check
r1 a 0 1k
v1 a 0 1
.control
op
echo {line}
.endc
.end
"""


def test_clean_log_passes(tmp_path):
    text = run(DECK.format(line="all well"), tmp_path)
    print("a clean run returns its log")
    assert "all well" in text


@pytest.mark.parametrize("line", ["Error: planted at the start", "progress 50 % Error: planted at the end",
                                  "fatal: planted"])
def test_error_anywhere_in_a_line_fails(line, tmp_path):
    with pytest.raises(SimulationError, match="planted"):
        run(DECK.format(line=line), tmp_path)
    print(f"{line!r} fails the run")
