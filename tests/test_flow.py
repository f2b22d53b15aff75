"""Flow script's report readers"""

import importlib.util
import json
import pathlib
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

STA_LOG = """Startpoint: acq (rising edge-triggered flip-flop clocked by clk)
                            100.938   slack (MET)
worst slack max 100.938
worst slack min 0.584
"""


class FlowReaders(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path

    # Read known slacks
    def test_slacks(self):
        slacks = flow.corner_slacks(self.write("sta.log", STA_LOG))
        self.assertEqual(slacks, {"max": 100.938, "min": 0.584})

    # Read a negative slack with its sign
    def test_negative_slack(self):
        text = STA_LOG.replace("min 0.584", "min -0.250")
        self.assertEqual(flow.corner_slacks(self.write("sta.log", text))["min"], -0.25)

    # Refuse a missing, repeated or garbled slack line
    def test_bad_slack_lines(self):
        for text in [STA_LOG.replace("worst slack min 0.584\n", ""),
                     STA_LOG + "worst slack max 3.000\n",
                     STA_LOG.replace("min 0.584", "min INF"),
                     ""]:
            with self.assertRaises(ValueError):
                flow.corner_slacks(self.write("sta.log", text))

    # Refuse a log with a warning or an error
    def test_warning_fails(self):
        text = "Warning: There are 2 unconstrained endpoints.\n" + STA_LOG
        with self.assertRaises(ValueError):
            flow.corner_slacks(self.write("sta.log", text))

    # Refuse a missing log
    def test_missing_log(self):
        with self.assertRaises(OSError):
            flow.corner_slacks(self.path / "absent.log")

    # Pick the worst corner, whichever it is
    def test_worst_either_order(self):
        slow = {"max": 12.5, "min": 0.9}
        fast = {"max": 40.0, "min": 0.2}
        self.assertEqual(flow.worst({"slow": slow, "fast": fast}), (12.5, 0.2))
        self.assertEqual(flow.worst({"fast": fast, "slow": slow}), (12.5, 0.2))
        self.assertEqual(flow.worst({"slow": fast, "fast": slow}), (12.5, 0.2))
        with self.assertRaises(ValueError):
            flow.worst({})

    # Add routing and antenna violations
    def test_route_violations(self):
        metrics = {"detailedroute__route__drc_errors": 3,
                   "detailedroute__antenna__violating__nets": 2}
        path = self.write("5_2_route.json", json.dumps(metrics))
        self.assertEqual(flow.route_violations(path), 5)

    # Refuse missing or garbled routing metrics
    def test_bad_route_metrics(self):
        for text in [json.dumps({"detailedroute__route__drc_errors": 0}),
                     json.dumps({"detailedroute__route__drc_errors": "0",
                                 "detailedroute__antenna__violating__nets": 0}),
                     "{\"detailedroute__route__drc_errors\": 0,"]:
            with self.assertRaises(ValueError):
                flow.route_violations(self.write("5_2_route.json", text))


if __name__ == "__main__":
    unittest.main()
