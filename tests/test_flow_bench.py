"""Tests of the flow testbench's report reading."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import flow_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return flow_bench.read(os.path.join(CASES, name))


class Violations(unittest.TestCase):
    def test_router_last_count(self):
        print("flow_bench: a clean route after 178, 57 and 81 violations counts 0")
        self.assertEqual(flow_bench.route_drc(case("flow_route_clean.log"), ""), 0)

    def test_router_count_left_open(self):
        print("flow_bench: a route stopped after its second iteration counts 50")
        self.assertEqual(flow_bench.route_drc(case("flow_route_open.log"), ""), 50)

    def test_report_entries(self):
        print("flow_bench: six entries in the DRC report count 6 beside a clean router log")
        self.assertEqual(flow_bench.route_drc(case("flow_route_clean.log"), case("flow_route_drc.rpt")), 6)
        self.assertEqual(flow_bench.route_drc(case("flow_route_open.log"), case("flow_route_drc.rpt")), 50)

    def test_checks(self):
        print("flow_bench: the routed controller has no antenna nets and no unrouted nets")
        text = case("flow_checks_clean.log")
        self.assertEqual(flow_bench.antenna_violations(text), 0)
        self.assertEqual(flow_bench.unrouted_nets(text), 0)

    def test_unrouted(self):
        print("flow_bench: the globally routed controller has 452 unrouted nets")
        self.assertEqual(flow_bench.unrouted_nets(case("flow_checks_unrouted.log")), 452)

    def test_sum(self):
        print("flow_bench: 50 DRC violations and 452 unrouted nets are read apart")
        found = flow_bench.violations(case("flow_route_open.log"), "", case("flow_checks_unrouted.log"))
        self.assertEqual(found, (50, 0, 452))

    def test_antenna_nets_not_pins(self):
        print("flow_bench: antenna violations count nets, not pins")
        text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
        self.assertEqual(flow_bench.antenna_violations(text), 2)

    def test_unread_counts_fail(self):
        print("flow_bench: a log without its count fails")
        with self.assertRaises(ValueError):
            flow_bench.route_drc("", case("flow_route_drc.rpt"))
        with self.assertRaises(ValueError):
            flow_bench.antenna_violations(case("flow_route_clean.log"))
        with self.assertRaises(ValueError):
            flow_bench.unrouted_nets(case("flow_checks_clean.log").replace("unrouted nets: 0", "unrouted nets: none"))


class Slack(unittest.TestCase):
    def test_corner_slack(self):
        print("flow_bench: slack read at each corner")
        slow = case("flow_timing_slow.log")
        fast = case("flow_timing_fast.log")
        self.assertEqual(flow_bench.worst_slack(slow, "max"), 10.1236)
        self.assertEqual(flow_bench.worst_slack(slow, "min"), 0.3782)
        self.assertEqual(flow_bench.worst_slack(fast, "max"), 11.3907)
        self.assertEqual(flow_bench.worst_slack(fast, "min"), 0.1306)

    def test_negative_slack(self):
        print("flow_bench: a violated path keeps its sign")
        text = case("flow_timing_violated.log")
        self.assertEqual(flow_bench.worst_slack(text, "max"), -2.6015)
        self.assertEqual(flow_bench.worst_slack(text, "min"), -0.4197)

    def test_worst_corner_in_both_orders(self):
        print("flow_bench: the worst corner is picked whichever comes first")
        self.assertEqual(flow_bench.worst({"slow": 10.1236, "fast": 11.3907}), 10.1236)
        self.assertEqual(flow_bench.worst({"fast": 11.3907, "slow": 10.1236}), 10.1236)
        self.assertEqual(flow_bench.worst({"slow": 0.3782, "fast": -0.1306}), -0.1306)
        self.assertEqual(flow_bench.worst({"fast": -0.1306, "slow": 0.3782}), -0.1306)
        with self.assertRaises(ValueError):
            flow_bench.worst({})

    def test_missing_file_fails(self):
        print("flow_bench: a missing report fails")
        with self.assertRaises(OSError):
            flow_bench.read(os.path.join(CASES, "flow_timing_typical.log"))

    def test_garbled_report_fails(self):
        print("flow_bench: a cut, unconstrained or garbled report fails")
        slow = case("flow_timing_slow.log")
        with self.assertRaises(ValueError):
            flow_bench.worst_slack(slow.split("worst slack min")[0], "min")
        with self.assertRaises(ValueError):
            flow_bench.worst_slack(slow.replace("worst slack max 10.1236", "worst slack max INF"), "max")
        with self.assertRaises(ValueError):
            flow_bench.worst_slack(slow.replace("worst slack max 10.1236", "worst slack max 10.1.236"), "max")
        with self.assertRaises(ValueError):
            flow_bench.worst_slack(slow + slow, "max")


if __name__ == "__main__":
    unittest.main()
