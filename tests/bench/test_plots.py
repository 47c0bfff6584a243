#!/usr/bin/env python3
"""Datasheet plot inputs"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "doc"))
import plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
rise_time,tt_027C_1v80,9.5,us,schematic
rise_time,ss_n20C_1v65,17.2,us,schematic
trim_range_low,tt_027C_1v80 sample 1,-11.5,%,schematic
trim_range_high,tt_027C_1v80 sample 1,12.25,%,schematic
trim_range_low,tt_027C_1v80 sample 2,-11.75,%,schematic
trim_range_high,tt_027C_1v80 sample 2,12.5,%,schematic
"""


def startup_wave(points=80):
    lines = [" wave_time    wave_vout    wave_en     "]
    for index in range(points):
        time = index * 5e-9
        lines.append(f" {time:.5e}  {min(5.5, index * 0.2):.5e}  {1.8 if time > 0.2e-6 else 0.0:.5e} ")
    return "\n".join(lines) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class Folders(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def test_run_layout(self):
        print("bench_output: a sign-off run holds every bench", flush=True)
        (self.root / "rodlin" / "spec" / "startup").mkdir(parents=True)
        self.assertEqual(plots.bench_output([self.root / "rodlin"], "startup"), self.root / "rodlin")

    def test_sim_layout(self):
        print("bench_output: signoff sim keeps a bench beside the run folder", flush=True)
        (self.root / "rodlin.sim.startup" / "spec" / "startup").mkdir(parents=True)
        self.assertEqual(plots.bench_output([self.root / "rodlin"], "startup"), self.root / "rodlin.sim.startup")

    def test_missing_bench_fails(self):
        print("bench_output: a bench with no runs fails", flush=True)
        with self.assertRaises(plots.PlotError):
            plots.bench_output([self.root / "rodlin"], "regulation")

    def test_run_folder_name(self):
        print("run_folder_name: a sample's folder", flush=True)
        self.assertEqual(plots.run_folder_name("ss_n20C_1v65 sample 3"), "ss_n20C_1v65_sample_3")


class Waves(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = Path(self.temporary.name)
        self.run = self.root / "rodlin" / "spec" / "startup"
        write(self.root / "rodlin" / "spec" / "values.csv", VALUES)

    def tearDown(self):
        self.temporary.cleanup()

    def test_good_wave(self):
        print("read_wave: a good start-up file", flush=True)
        path = write(self.run / "tt_027C_1v80" / "startup_vout.txt", startup_wave())
        wave = plots.read_wave(path, ("time", "vout", "en"))
        self.assertEqual(len(wave["time"]), 80)
        self.assertAlmostEqual(wave["time"][1], 5e-9)
        self.assertAlmostEqual(wave["vout"][-1], 5.5)
        self.assertAlmostEqual(plots.crossing_time(wave["time"], wave["en"], 0.9), 0.2025e-6, delta=3e-9)

    def test_missing_wave_fails(self):
        print("bench_waves: a corner without its file fails", flush=True)
        write(self.run / "tt_027C_1v80" / "startup_vout.txt", startup_wave())
        with self.assertRaises(plots.PlotError) as raised:
            plots.bench_waves([self.root / "rodlin"], "startup")
        self.assertIn("ss_n20C_1v65", str(raised.exception))

    def test_garbled_wave_fails(self):
        print("read_wave: garbled files fail", flush=True)
        text = startup_wave()
        garbled = {
            "number": text.replace("5.00000e-09", "5.0000Xe-09"),
            "short row": text.replace(" 0.00000e+00 \n", "\n", 1),
            "time order": text.replace("5.00000e-09", "5.00000e-06", 1),
            "header": text.split("\n", 1)[1],
            "too few points": startup_wave(5),
        }
        for name, wrong in garbled.items():
            with self.subTest(name):
                path = write(self.run / name.replace(" ", "_") / "startup_vout.txt", wrong)
                with self.assertRaises(plots.PlotError):
                    plots.read_wave(path, ("time", "vout", "en"))
        path = self.run / "binary" / "startup_vout.txt"
        path.parent.mkdir(parents=True)
        path.write_bytes(b"\xff\xfe\x00garbage")
        with self.assertRaises(plots.PlotError):
            plots.read_wave(path, ("time", "vout", "en"))


class Values(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.output = Path(self.temporary.name) / "rodlin"

    def tearDown(self):
        self.temporary.cleanup()

    def test_good_values(self):
        print("read_values: rows by corner and sample", flush=True)
        write(self.output / "spec" / "values.csv", VALUES)
        values = plots.read_values(self.output)
        self.assertEqual(values["rise_time"]["ss_n20C_1v65"], 17.2)
        self.assertEqual(values["trim_range_high"]["tt_027C_1v80 sample 2"], 12.5)

    def test_missing_values_fail(self):
        print("read_values: a missing file fails", flush=True)
        with self.assertRaises(plots.PlotError):
            plots.read_values(self.output)

    def test_garbled_values_fail(self):
        print("read_values: a wrong header or value fails", flush=True)
        write(self.output / "spec" / "values.csv", VALUES.replace("row,where", "row;where"))
        with self.assertRaises(plots.PlotError):
            plots.read_values(self.output)
        write(self.output / "spec" / "values.csv", VALUES.replace("17.2", "17..2"))
        with self.assertRaises(plots.PlotError):
            plots.read_values(self.output)

    def test_trim_samples(self):
        print("trim_thresholds: samples need their run folders and every corner", flush=True)
        write(self.output / "spec" / "values.csv", VALUES)
        (self.output / "spec" / "trimrange" / "tt_027C_1v80_sample_1").mkdir(parents=True)
        with self.assertRaises(plots.PlotError) as raised:
            plots.trim_thresholds([self.output])
        self.assertIn("tt_027C_1v80_sample_2", str(raised.exception))
        (self.output / "spec" / "trimrange" / "tt_027C_1v80_sample_2").mkdir()
        with self.assertRaises(plots.PlotError) as raised:
            plots.trim_thresholds([self.output])
        self.assertIn("ss_n20C_1v65", str(raised.exception))


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
