import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sizing  # noqa: E402


def sweep_text(skip=None):
    lines = []
    steps = round((sizing.VGS_STOP - sizing.VGS_START) / sizing.VGS_STEP) + 1
    for step in range(steps):
        vgs = sizing.VGS_START + step * sizing.VGS_STEP
        for kind in sizing.DEVICES:
            for length in sizing.LENGTHS:
                if (kind, length, step) != skip:
                    lines.append(f"ROW {kind} {length} {vgs:.2f} 1e-05 1e-04 2e-06 -2e-15 1e-17 5e-16 5e-16")
    return "\n".join(lines)


def delay_text(corner, cell_lines):
    cells = [f"tspc_x{scale}" for scale in sizing.TSPC_SCALES] if corner == "ss" else [*sizing.GATES, *(f"tspc_x{scale}" for scale in sizing.TSPC_SCALES)]
    lines = []
    for cell in cells:
        for load in sizing.LOADS_FF:
            lines.append(cell_lines.get(cell, f"DELAY {cell} {load} 2e-11 3e-11 0.0 4e-11 5e-11").replace("LOAD", str(load)))
    return "\n".join(lines)


class OperatingRow(unittest.TestCase):
    def test_known_answer(self):
        row = sizing.operating_row(0.7, 1e-5, 1e-4, 2e-6, -2e-15, 0.0, 5e-16, 5e-16)
        self.assertAlmostEqual(row["gm_id"], 10.0)
        self.assertAlmostEqual(row["gm_gds"], 50.0)
        self.assertAlmostEqual(row["id_w_ua_um"], 10.0 / sizing.SWEEP_WIDTH)
        self.assertAlmostEqual(row["ft_ghz"], 1e-4 / (2 * math.pi * 3e-15) / 1e9, places=6)

    def test_gate_capacitance_sign(self):
        # BSIM4 reports cgs as dQg/dVs, negative; a sign slip would halve or cancel the total
        right = sizing.operating_row(0.7, 1e-5, 1e-4, 2e-6, -2e-15, 0.0, 5e-16, 5e-16)
        with self.assertRaises(ValueError):
            sizing.operating_row(0.7, 1e-5, 1e-4, 2e-6, 2e-15, 0.0, 5e-16, 5e-16)
        self.assertLess(right["ft_ghz"], 6.0)

    def test_dead_device_fails(self):
        with self.assertRaises(ValueError):
            sizing.operating_row(0.2, 0.0, 1e-9, 1e-9, -1e-15, 0.0, 1e-16, 1e-16)


class ParseSweep(unittest.TestCase):
    def test_complete_sweep(self):
        rows = sizing.parse_sweep(sweep_text())
        self.assertEqual(len(rows), len(sizing.DEVICES) * len(sizing.LENGTHS))
        self.assertAlmostEqual(rows[("pfet", 0.5)][0]["gm_id"], 10.0)

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            sizing.parse_sweep(sweep_text(skip=("nfet", 0.3, 5)))

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            sizing.parse_sweep(sweep_text() + "\nROW nfet 0.15 0.5 1e-05 1e-04")

    def test_empty_output_fails(self):
        with self.assertRaises(ValueError):
            sizing.parse_sweep("ngspice stopped")


class ParseDelay(unittest.TestCase):
    def test_inverter_edges(self):
        # edge A is a rising input: an inverter's first delay is its falling output
        rows = sizing.parse_delay(delay_text("tt", {"inv_1": "DELAY inv_1 LOAD 2e-11 3e-11 0.0 4e-11 5e-11"}), "tt")
        row = next(row for row in rows if row["cell"] == "inv_1")
        self.assertAlmostEqual(row["tphl_ps"], 20.0)
        self.assertAlmostEqual(row["tplh_ps"], 30.0)

    def test_buffer_edges(self):
        rows = sizing.parse_delay(delay_text("tt", {"buf_2": "DELAY buf_2 LOAD 2e-11 3e-11 0.0 4e-11 5e-11"}), "tt")
        row = next(row for row in rows if row["cell"] == "buf_2")
        self.assertAlmostEqual(row["tplh_ps"], 20.0)
        self.assertAlmostEqual(row["tphl_ps"], 30.0)

    def test_tspc_edges_follow_level(self):
        low = sizing.parse_delay(delay_text("ss", {"tspc_x1": "DELAY tspc_x1 LOAD 8e-11 1.5e-10 0.1 4e-11 5e-11"}), "ss")
        high = sizing.parse_delay(delay_text("ss", {"tspc_x1": "DELAY tspc_x1 LOAD 1.5e-10 8e-11 1.6 4e-11 5e-11"}), "ss")
        for rows in (low, high):
            row = next(row for row in rows if row["cell"] == "tspc_x1")
            self.assertAlmostEqual(row["tplh_ps"], 80.0)
            self.assertAlmostEqual(row["tphl_ps"], 150.0)

    def test_negative_delay_fails(self):
        with self.assertRaises(ValueError):
            sizing.parse_delay(delay_text("tt", {"inv_2": "DELAY inv_2 LOAD -2e-11 3e-11 0.0 4e-11 5e-11"}), "tt")

    def test_missing_cell_fails(self):
        text = "\n".join(line for line in delay_text("tt", {}).split("\n") if "inv_4" not in line)
        with self.assertRaises(ValueError):
            sizing.parse_delay(text, "tt")


if __name__ == "__main__":
    unittest.main()
