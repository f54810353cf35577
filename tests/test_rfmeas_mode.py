import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import FigureCase, write_table  # noqa: E402

VDD = 1.2
STEP = 0.5e-9

# The deck's sequence: each change moves one pin, and the edges sit between samples.
SEQUENCE = ["hg", "lp", "step", "lp", "pd", "lp", "hg", "step", "pd", "step", "hg", "pd", "hg"]
EDGES = [1e-9 * t + 0.25e-9 for t in (50, 850, 1650, 2450, 3650, 5150, 5950, 6750, 7950, 9450, 10250, 11450)]
END = 12950e-9

CURRENT = {"hg": 7.2e-3, "lp": 5.8e-3, "step": 5.6e-3}
ON = {"vb2": 0.72, "cg2": VDD, "cga": 1.1, "cgb": 1.1}
OFF = {"hg": {"cgb"}, "lp": {"cgb", "cg2", "vb2"}, "step": {"cga", "cg2", "vb2"},
       "pd": {"cga", "cgb", "cg2", "vb2"}}


def pins_of(states):
    levels = {"mode": 1, "step": 0, "en": 1}
    found = [dict(levels)]
    for old, new in zip(states, states[1:]):
        if new == "pd":
            levels["en"] = 0
        elif old == "pd":
            levels["en"] = 1
        elif new == "step" or old == "step":
            levels["step"] = int(new == "step")
        else:
            levels["mode"] = int(new == "hg")
        found.append(dict(levels))
    return found


def mode_record(states=SEQUENCE, edges=EDGES, end=END, finals=None, kicks=None, taus=None,
                pd_floor=0.2e-6, pd_kick=4e-3, pd_tau=20e-9, bumps=None, drift=0.0):
    # First-order supply current after each change. finals, kicks and taus are keyed by the visit
    # (1 for the state after the first edge), and bumps by (visit, node), peaking 20 ns after it.
    time = np.arange(0, end + STEP / 2, STEP)
    finals = finals or {}
    kicks = kicks or {}
    taus = taus or {}
    bumps = bumps or {}
    starts = [0.0] + list(edges)
    stops = list(edges) + [end + STEP]
    levels = pins_of(states)

    idd = np.zeros(len(time))
    pins = {name: np.zeros(len(time)) for name in ("mode", "step", "en")}
    nodes = {name: np.zeros(len(time)) for name in ON}
    for visit, (state, start, stop) in enumerate(zip(states, starts, stops)):
        inside = (time >= start) & (time < stop)
        after = time[inside] - start
        if state == "pd":
            idd[inside] = pd_floor + pd_kick * np.exp(-after / pd_tau)
        else:
            final = finals.get(visit, CURRENT[state])
            tau = taus.get(visit, 50e-9)
            idd[inside] = final + kicks.get(visit, 0.0) * np.exp(-after / tau) + drift * after
        for name in pins:
            pins[name][inside] = VDD * levels[visit][name]
        for name in nodes:
            nodes[name][inside] = 0.0 if name in OFF[state] else ON[name]
            nodes[name][inside] += bumps.get((visit, name), 0.0) * np.exp(-((after - 19.75e-9) / 5e-9) ** 2)

    columns = {f"v({name})": values for name, values in pins.items()}
    columns.update({f"v(xdut.{name})": values for name, values in nodes.items()})
    columns["vdd#branch"] = -idd
    return time, columns


def settle(kick, tau, final, tolerance=0.02):
    return 1e9 * tau * math.log(abs(kick) / (tolerance * final))


class ModeChangeTest(FigureCase):
    def write(self, time, columns):
        write_table(self.folder / "mode.dat", "time", time, columns)

    def test_known_currents_and_settling_of_every_change(self):
        kicks = {visit: 1.5e-3 * (-1) ** visit for visit in range(1, len(SEQUENCE))}
        taus = {visit: (20 + 5 * visit) * 1e-9 for visit in range(1, len(SEQUENCE))}
        self.write(*mode_record(kicks=kicks, taus=taus))
        figures = self.measure("mode")
        self.assertAlmostEqual(figures["idd_hg_ma"], 7.2, places=4)
        self.assertAlmostEqual(figures["idd_lp_ma"], 5.8, places=4)
        self.assertAlmostEqual(figures["idd_drop_ma"], 1.4, places=4)
        self.assertAlmostEqual(figures["idd_step_ma"], 5.6, places=4)
        self.assertAlmostEqual(figures["step_over_lp_ma"], -0.2, places=4)
        self.assertAlmostEqual(figures["idd_pd_ua"], 0.2, places=3)
        self.assertAlmostEqual(figures["vb2_lp_mv"], 0.0, places=6)
        self.assertLess(figures["visit_spread_pct"], 0.01)
        names = {("hg", "lp"): "settle_fall_ns", ("lp", "hg"): "settle_rise_ns"}
        pd_settle = 20 * math.log(4e-3 / 0.8e-6)
        for visit, (old, new) in enumerate(zip(SEQUENCE, SEQUENCE[1:]), 1):
            name = names.get((old, new), f"settle_{old}_{new}_ns")
            with self.subTest(change=name):
                if new == "pd":
                    self.assertAlmostEqual(figures[name], pd_settle, delta=0.2)
                else:
                    expected = settle(kicks[visit], taus[visit], CURRENT[new])
                    self.assertAlmostEqual(figures[name], expected, delta=0.2)

    def test_currents_come_from_the_visits_after_each_mode_edge(self):
        # The low-power visit after high gain and the high-gain visit after low power give the
        # mode currents, and the other visits of those states do not.
        finals = {1: 5.8e-3, 3: 5.85e-3, 5: 5.75e-3, 6: 7.2e-3, 10: 7.1e-3, 12: 7.25e-3}
        self.write(*mode_record(finals=finals))
        figures = self.measure("mode")
        self.assertAlmostEqual(figures["idd_lp_ma"], 5.8, places=4)
        self.assertAlmostEqual(figures["idd_hg_ma"], 7.2, places=4)
        self.assertAlmostEqual(figures["visit_spread_pct"], 100 * 0.15 / np.mean([7.2, 7.1, 7.25]), places=3)

    def test_largest_step_visit_in_both_orders(self):
        for first, last in ((5.9e-3, 5.6e-3), (5.6e-3, 5.9e-3)):
            with self.subTest(first=first):
                self.write(*mode_record(finals={2: first, 7: 5.7e-3, 9: last}))
                figures = self.measure("mode")
                self.assertAlmostEqual(figures["idd_step_ma"], 5.9, places=4)
                self.assertAlmostEqual(figures["step_over_lp_ma"], 0.1, places=4)

    def test_gate_peak_during_a_change_that_keeps_it_off(self):
        # CGB stays off from high gain into low power, and CG2 from low power into the step. A
        # bump on CGA in the step's first visit belongs to a change that turns CGA off, so it
        # does not count.
        for first, second in ((0.04, 0.25), (0.25, 0.04)):
            with self.subTest(first=first):
                bumps = {(1, "cgb"): first, (2, "cg2"): second, (2, "cga"): -0.9}
                self.write(*mode_record(bumps=bumps))
                self.assertAlmostEqual(self.measure("mode")["gate_off_peak_mv"], 250, delta=0.5)

    def test_bump_on_a_gate_that_is_on_does_not_count(self):
        self.write(*mode_record(bumps={(6, "cg2"): 0.5, (7, "cgb"): 0.3}))
        self.assertAlmostEqual(self.measure("mode")["gate_off_peak_mv"], 0.0, places=6)

    def test_kick_inside_the_band_settles_at_once(self):
        self.write(*mode_record(kicks={1: 0.5e-4, 6: -0.5e-4}))
        figures = self.measure("mode")
        self.assertLess(figures["settle_fall_ns"], 0.6)
        self.assertLess(figures["settle_rise_ns"], 0.6)

    def test_drifting_current_gives_the_whole_interval(self):
        # 5 uA/ns leaves the band around the final mean before the next change.
        self.write(*mode_record(drift=5e-3 / 1e-6))
        self.assertAlmostEqual(self.measure("mode")["settle_fall_ns"], 800 - 5, delta=0.6)

    def test_power_down_that_stays_above_the_limit_gives_the_whole_interval(self):
        self.write(*mode_record(pd_floor=1.5e-6))
        figures = self.measure("mode")
        for name in ("settle_lp_pd_ns", "settle_step_pd_ns", "settle_hg_pd_ns"):
            self.assertAlmostEqual(figures[name], 1200 - 5, delta=0.6)
        self.assertAlmostEqual(figures["idd_pd_ua"], 1.5, places=3)

    def test_missing_change_fails(self):
        states = SEQUENCE[:-2] + ["hg"]
        self.write(*mode_record(states=states, edges=EDGES[:-1], end=11450e-9))
        self.assertFails("mode")

    def test_pin_that_never_changes_fails(self):
        time, columns = mode_record()
        columns["v(step)"] = np.zeros(len(time))
        self.write(time, columns)
        self.assertFails("mode")

    def test_state_too_short_for_its_window_fails(self):
        edges = list(EDGES)
        edges[1] = edges[0] + 150e-9
        self.write(*mode_record(edges=edges))
        self.assertFails("mode")

    def test_missing_supply_current_fails(self):
        time, columns = mode_record()
        del columns["vdd#branch"]
        self.write(time, columns)
        self.assertFails("mode")

    def test_missing_gate_fails(self):
        time, columns = mode_record()
        del columns["v(xdut.cga)"]
        self.write(time, columns)
        self.assertFails("mode")

    def test_garbled_record_fails(self):
        self.write(*mode_record())
        path = self.folder / "mode.dat"
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-03", "e-0x", 1)
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("mode")


if __name__ == "__main__":
    unittest.main()
