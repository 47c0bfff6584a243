#!/usr/bin/env python3
"""Start-up deck with split tub diodes"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import startup_tubs  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

TUB = ".subckt tub_ps2dn a c area=1 perim=1\ndcurrent a c tub_ps2dn_current area={area} pj={perim}\n.ends tub_ps2dn"


def ladder(name, tubs=11):
    lines = [f".subckt {name} VIN B1 VOUT VSS N1",
             "XM0 VIN VIN N1 VIN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5"]
    lines += [f"XD{k} VSS N{k} sky130_fd_pr__model__parasitic__diode_ps2dn area=21.856 perim=18.7"
              for k in range(tubs)]
    return "\n".join(lines + [".ends"])


CORE = ".subckt core VDD VSS VOUT\nxladdera VDD B1 VOUT VSS NA1 ladder_a\n.ends"


class SplitLeaves(unittest.TestCase):
    def test_every_tub_split(self):
        print("split_leaves: the ladders' kit tub diodes become the split diode, and other cells stay", flush=True)
        text = startup_tubs.split_leaves("\n".join([ladder("ladder_a"), ladder("ladder_b"), CORE]), TUB)
        self.assertNotIn("diode_ps2dn area", text)
        self.assertEqual(text.count(" tub_ps2dn area=21.856"), 22)
        self.assertIn(".subckt core", text)
        self.assertTrue(text.startswith(".subckt tub_ps2dn"))

    def test_extracted_core_fails(self):
        print("split_leaves: cells without the ladders' tub diodes, as extracted, fail", flush=True)
        with self.assertRaises(BenchError):
            startup_tubs.split_leaves(CORE, TUB)
        with self.assertRaises(BenchError):
            startup_tubs.split_leaves("\n".join([ladder("ladder_a"), ladder("ladder_b", tubs=10), CORE]), TUB)


class Control(unittest.TestCase):
    DECK = """Start-up
.control
save v(vout)
stop when time > 0.3u
tran 5n 27.2u
echo "node_min_v = -0.1"
* Write VOUT and EN on the 5 ns grid
wrdata startup_vout.txt v(vout)
.endc
.end
"""

    def test_probes_and_peak(self):
        print("control: tub currents saved before the run, their peak echoed before the waveform", flush=True)
        text = startup_tubs.control(self.DECK)
        lines = text.splitlines()
        first_save = lines.index("save @d.xdut.xcore.xladdera.xd0.dcurrent[id]")
        self.assertLess(first_save, lines.index("stop when time > 0.3u"))
        self.assertIn("save @d.xdut.xcore.xladderb.xd10.dcurrent[id]", lines)
        self.assertLess(lines.index('echo "tub_peak_ua = $&tub_peak_ua"'), lines.index("wrdata startup_vout.txt v(vout)"))
        self.assertEqual(text.count("vecmax(@d.xdut.xcore."), 22)
        self.assertTrue(text.endswith(".endc"))

    def test_deck_without_control_fails(self):
        print("control: a deck without a control section fails", flush=True)
        with self.assertRaises(BenchError):
            startup_tubs.control("Start-up\n.end\n")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
