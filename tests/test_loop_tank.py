"""Tank-state selection for the loop and turn-on sample benches"""

import pathlib
import re
import subprocess
import tempfile
import unittest

from cocdoubler.loop_tank import selector


def evaluate(lines, calls):
    """Values of parameter expressions in ngspice after the given lines."""
    with tempfile.TemporaryDirectory() as scratch:
        deck = pathlib.Path(scratch) / "select.sp"
        params = [f".csparam value{index}={{{call}}}" for index, call in enumerate(calls)]
        echoes = [f"echo value{index} = $&value{index}" for index in range(len(calls))]
        deck.write_text("\n".join(["selection check", *lines, *params, "V1 a 0 1", "R1 a 0 1",
                                   ".control", *echoes, ".endc", ".end", ""]))
        ran = subprocess.run(["ngspice", "-b", deck.name], cwd=scratch, capture_output=True,
                             text=True, timeout=60)
    found = dict(re.findall(r"^(value\d+) = (\S+)", ran.stdout, re.MULTILINE))
    return [float(found[f"value{index}"]) for index in range(len(calls))]


class Selector(unittest.TestCase):
    def test_nearest_state(self):
        print("loop_tank: each amplitude picks the state nearest to it, at both ends and between")
        line = selector("drive", [1.2, 1.3, 1.4], [0.02, 0.03, 0.05])
        values = evaluate([line], ["tank_drive(1.2)", "tank_drive(1.26)", "tank_drive(1.34)",
                                   "tank_drive(1.4)", "tank_drive(1.1)", "tank_drive(1.7)"])
        self.assertEqual(values, [0.02, 0.03, 0.03, 0.05, 0.02, 0.05])

    def test_unknown_amplitude_shows(self):
        print("loop_tank: a state's own amplitude tells an amplitude that has no state")
        line = selector("vamp", [1.2, 1.3], [1.2, 1.3])
        self.assertEqual(evaluate([line], ["tank_vamp(1.25)"]), [1.3])


if __name__ == "__main__":
    unittest.main()
