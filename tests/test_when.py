# The when of every written timing group against its cell's function

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from askew.logic import Function, check_group

LIBRARIES = sorted(Path("libs").glob("*/*.lib"))


def groups(path):
    library = parse_liberty(path.read_text())
    for cell in library.get_groups("cell"):
        pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
        inputs = [name for name, pin in pins.items() if str(pin["direction"]).strip('"') == "input"]
        for name, pin in pins.items():
            if str(pin["direction"]).strip('"') != "output":
                continue
            function = Function(str(pin["function"]).strip('"'))
            for timing in pin.get_groups("timing"):
                when = str(timing["when"]).strip('"') if "when" in timing else None
                yield (str(cell.args[0]), function, inputs, str(timing["related_pin"]).strip('"'),
                       str(timing["timing_sense"]), when)


@pytest.mark.parametrize("path", LIBRARIES, ids=[f"{path.parent.name}/{path.stem}" for path in LIBRARIES])
def test_every_written_state_sensitises_its_arc(path):
    count = 0
    for cell, function, inputs, pin, sense, when in groups(path):
        problems = check_group(function, inputs, pin, sense, when)
        assert not problems, f"{path}: {cell} {pin} {sense} when {when}: {'; '.join(problems)}"
        count += 1
    print(f"{path}: {count} timing groups")
    assert count > 0


def test_wrong_when_strings_fail():
    xnor = Function("!(A^B)")
    assert check_group(xnor, ["A", "B"], "A", "positive_unate", "B") == []
    assert check_group(xnor, ["A", "B"], "A", "negative_unate", "!B") == []
    wrong = check_group(xnor, ["A", "B"], "A", "positive_unate", "!B")
    print(wrong)
    assert wrong and "negative_unate" in wrong[0]
    assert check_group(xnor, ["A", "B"], "A", "positive_unate", None)

    a21oi = Function("!((A1*A2)+B1)")
    assert check_group(a21oi, ["A1", "A2", "B1"], "B1", "negative_unate", "(A1 * !A2)") == []
    assert "does not sensitise" in check_group(a21oi, ["A1", "A2", "B1"], "B1", "negative_unate", "(A1 * A2)")[0]
    assert "switching pin" in check_group(a21oi, ["A1", "A2", "B1"], "B1", "negative_unate", "B1")[0]
    assert check_group(a21oi, ["A1", "A2", "B1"], "A1", "negative_unate", "(!A2)")
