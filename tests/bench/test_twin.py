#!/usr/bin/env python3
"""Twin bench rewrites and search"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import twin  # noqa: E402

MOS = "nf=1 ad={ad} as={ad} pd={pd} ps={pd} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1"


def mos(name, drain, gate, source, model, width):
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__{model} L=0.15 W={width} "
            + MOS.format(ad=area, pd=perimeter))


def ladder(name, units):
    """Small ladder with the given MIM units on plates B1, B2 and so on."""
    plates = " ".join(f"B{stage}" for stage in range(1, len(units) + 1))
    lines = [f".subckt {name} VIN {plates} VOUT VSS",
             "XM0 VIN VIN N1 VIN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.305 as=0.305 pd=2.22 ps=2.22",
             "+ mult=1 m=1",
             "XD0 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=21.856 perim=18.7"]
    for stage, count in enumerate(units, start=1):
        lines.append(f"XM{stage} N{stage} N{stage} {'VOUT' if stage == len(units) else f'N{stage + 1}'} N{stage} "
                     "sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.305 as=0.305 pd=2.22 ps=2.22 mult=1 m=1")
        lines.append(f"XD{stage} VSS N{stage} sky130_fd_pr__model__parasitic__diode_ps2dn area=21.856 perim=18.7")
        lines += [f"XC{stage}_{unit} N{stage} B{stage} sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1"
                  for unit in range(count)]
        lines.append(f"CB{stage} B{stage} VSS 3f m=1")
    return "\n".join(lines + [".ends"]) + "\n"


def drivers(name, units):
    """Drivers sized by the rule for the given units on plates B1, B2 and so on."""
    plates = " ".join(f"B{stage}" for stage in range(1, len(units) + 1))
    lines = [f".subckt {name} PHI1 PHI2 {plates} VDD VSS"]
    for stage, count in enumerate(units, start=1):
        widths = twin.driver_widths(count)
        phase = "PHI1" if stage % 2 else "PHI2"
        lines += [mos(f"XMP{stage}A", f"D{stage}", phase, "VDD", "pfet_01v8", widths["first"][1]),
                  mos(f"XMN{stage}A", f"D{stage}", phase, "VSS", "nfet_01v8", widths["first"][0]),
                  mos(f"XMP{stage}B", f"B{stage}", f"D{stage}", "VDD", "pfet_01v8", widths["last"][1]),
                  mos(f"XMN{stage}B", f"B{stage}", f"D{stage}", "VSS", "nfet_01v8", widths["last"][0]),
                  f"CW{stage} D{stage} VSS 1f m=1"]
    return "\n".join(lines + ["CP1 PHI1 VSS 8f m=1", ".ends"]) + "\n"


def widths_of(body):
    return {twin.instance(line)[0]: float(twin.instance(line)[3]["w"]) for line in body if line[0] in "xX"}


class Reading(unittest.TestCase):
    def test_units_and_shares(self):
        print("ladder_units, shares: units by plate and parts by branch", flush=True)
        cells = twin.subcircuits(ladder("ladder_a", [11, 6]) + ladder("ladder_b", [22, 12]))
        units, size = twin.ladder_units(cells["ladder_a"][1])
        self.assertEqual(units, {"B1": 11, "B2": 6})
        self.assertEqual(size, (2.4, 2.4))
        self.assertEqual(twin.shares(cells), {"a": 1, "b": 2})

    def test_mixed_units_fail(self):
        print("ladder_units: mixed MIM sizes fail", flush=True)
        text = ladder("ladder_a", [3, 2]).replace("XC2_1 N2 B2 sky130_fd_pr__cap_mim_m3_1 W=2.4",
                                                  "XC2_1 N2 B2 sky130_fd_pr__cap_mim_m3_1 W=2.0")
        with self.assertRaises(twin.BenchError):
            twin.ladder_units(twin.subcircuits(text)["ladder_a"][1])

    def test_unterminated_subcircuit_fails(self):
        print("subcircuits: a missing .ends fails", flush=True)
        with self.assertRaises(twin.BenchError):
            twin.subcircuits(ladder("ladder_a", [3]).replace(".ends", ""))

    def test_driver_rule(self):
        print("check_driver_rule: drawn widths against the rule", flush=True)
        body = twin.subcircuits(drivers("drivers_a", [11, 6]))["drivers_a"][1]
        twin.check_driver_rule(body, {"B1": 11, "B2": 6})
        self.assertEqual(twin.driver_widths(11), {"last": (1.1, 2.75), "first": (0.42, 1.05)})
        self.assertEqual(twin.driver_widths(22), {"last": (2.2, 5.5), "first": (0.55, 1.38)})
        with self.assertRaises(twin.BenchError):
            twin.check_driver_rule(body, {"B1": 11, "B2": 7})

    def test_incomplete_driver_fails(self):
        print("driver_stages: a plate without its first inverter fails", flush=True)
        body = [line for line in twin.subcircuits(drivers("drivers_a", [11, 6]))["drivers_a"][1]
                if not line.startswith("XMP2A")]
        with self.assertRaises(twin.BenchError):
            twin.driver_stages(body, ["B1", "B2"])


class Rewrite(unittest.TestCase):
    def test_ladder(self):
        print("twin_ladder: every plate gets count MIMs of the new W", flush=True)
        ports, body = twin.subcircuits(ladder("ladder_a", [11, 6]))["ladder_a"]
        rewritten = twin.twin_ladder(body, 4, 1.8)
        units, size = twin.ladder_units(rewritten)
        self.assertEqual(units, {"B1": 4, "B2": 4})
        self.assertEqual(size, (1.8, 2.4))
        names = [line.split()[0] for line in rewritten if "cap_mim" in line]
        self.assertEqual(names, ["XC1_0", "XC1_1", "XC1_2", "XC1_3", "XC2_0", "XC2_1", "XC2_2", "XC2_3"])
        others = [line for line in body if "cap_mim" not in line]
        self.assertEqual([line for line in rewritten if "cap_mim" not in line], others)

    def test_drivers(self):
        print("twin_drivers: widths and junctions scaled by the rule", flush=True)
        body = twin.subcircuits(drivers("drivers_b", [22, 12]))["drivers_b"][1]
        rewritten = twin.twin_drivers(body, ["B1", "B2"], 13)
        widths = widths_of(rewritten)
        for stage in (1, 2):
            self.assertEqual(widths[f"XMN{stage}B"], 1.3)
            self.assertEqual(widths[f"XMP{stage}B"], 3.25)
            self.assertEqual(widths[f"XMN{stage}A"], 0.42)
            self.assertEqual(widths[f"XMP{stage}A"], 1.05)
        last = twin.instance(next(line for line in rewritten if line.startswith("XMN1B")))[3]
        self.assertAlmostEqual(float(last["ad"]), 1.3 * 0.29, places=6)
        self.assertAlmostEqual(float(last["as"]), 1.3 * 0.29, places=6)
        self.assertAlmostEqual(float(last["pd"]), 2 * (1.3 + 0.29), places=6)
        self.assertEqual(last["l"], "0.15")
        self.assertIn("CW1 D1 VSS 1f m=1", rewritten)

    def test_tubs(self):
        print("with_tubs: every tub diode takes the split model", flush=True)
        body = twin.subcircuits(ladder("ladder_a", [3, 2]))["ladder_a"][1]
        rewritten = twin.with_tubs(body)
        self.assertEqual(sum(twin.TUB in line for line in rewritten), 3)
        self.assertFalse(any(twin.KIT_TUB in line for line in rewritten))
        self.assertEqual(rewritten[1], f"XD0 VSS VIN {twin.TUB} area=21.856 perim=18.7")

    def test_design(self):
        print("twin_design: count and W give the part's capacitance", flush=True)
        fit = (-1e-15, 6e-15)
        unit = fit[0] + fit[1] * 2.4
        for part_units in (6.5, 5.6046, 7.0, 0.8):
            count, width = twin.twin_design(part_units, unit, fit)
            self.assertEqual(count, math.ceil(part_units))
            self.assertLessEqual(width, 2.4 + 1e-9)
            self.assertAlmostEqual(count * (fit[0] + fit[1] * width), part_units * unit, delta=1e-21)


class TubModel(unittest.TestCase):
    KIT = """* decoy with the same model name in another subcircuit
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn__extended_drain a c mult=1
+ area=1 perim=1
Dx a c sky130_fd_pr__model__parasitic__diode_ps2dn_diode area = {area} pj = {perim}
.model sky130_fd_pr__model__parasitic__diode_ps2dn_diode d
+ level = 3
+ cj = 9 mj = 9 pb = 9 cjsw = 9 mjsw = 9 php = 9 cta = 9 ctp = 9 tpb = 9 tphp = 9 js = 9 jsw = 9
.ends sky130_fd_pr__model__parasitic__diode_ps2dn__extended_drain
.subckt  sky130_fd_pr__model__parasitic__diode_ps2dn a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__model__parasitic__diode_ps2dn a c sky130_fd_pr__model__parasitic__diode_ps2dn_diode area = {area} pj = {perim}
.model sky130_fd_pr__model__parasitic__diode_ps2dn_diode d
+ level = 3
* junction
+ cj = {sw_dnw_sub_cj*1e-12}
+ mj = 0.49
+ pb = 0.5348
+ cjsw = {8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw = 0.20024
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 6.1049e-017
+ jsw = 8.1115e-016
+ bv = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv = 0.00106
.ends sky130_fd_pr__model__parasitic__diode_ps2dn
"""

    def cards(self, text):
        return {line.split()[1]: dict(word.split("=", 1) for word in line.split()[3:])
                for line in text.splitlines() if line.startswith(".model")}

    def test_split(self):
        print("tub_model: current and the two charges from the right card", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            kit = Path(folder) / "diodes.spice"
            kit.write_text(self.KIT)
            header = Path(folder) / "header.spice"
            header.write_text(f"* corner\n.param vdd=1.8\n.include {kit}\n")
            cards = self.cards(twin.tub_model(header))
        current, bottom, sidewall = (cards[f"{twin.TUB}_{part}"] for part in ("current", "bottom", "sidewall"))
        self.assertEqual((current["cj"], current["cjsw"], current["js"], current["jsw"]),
                         ("0", "0", "6.1049e-017", "8.1115e-016"))
        self.assertIn("bv", current)
        self.assertEqual((bottom["cj"], bottom["mj"], bottom["cjsw"], bottom["js"]),
                         ("{sw_dnw_sub_cj*1e-12}", "0.49", "0", "0"))
        self.assertEqual((sidewall["cj"], sidewall["mj"], sidewall["pb"], sidewall["cta"], sidewall["tpb"]),
                         ("{8.1664e-010*1e-6*sw_func_dnw_sub_cj}", "0.20024", "0.5348", "0.0008", "0.001675"))
        self.assertEqual((sidewall["cjsw"], sidewall["js"], sidewall["jsw"]), ("0", "0", "0"))
        self.assertNotIn("bv", sidewall)
        self.assertNotIn("ibv", bottom)

    def test_missing_model_fails(self):
        print("tub_model: a header without the kit diode fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            kit = Path(folder) / "other.spice"
            kit.write_text(".subckt other a c\n.ends\n")
            header = Path(folder) / "header.spice"
            header.write_text(f".include {kit}\n")
            with self.assertRaises(twin.BenchError):
                twin.tub_model(header)
            header.write_text(f".include {Path(folder) / 'absent.spice'}\n")
            with self.assertRaises(twin.BenchError):
                twin.tub_model(header)


class TubCheck(unittest.TestCase):
    def test_agreement(self):
        print("tub_agreement: differences in charge and current, either way", flush=True)
        close = {"charge_kit": 7.4467e-14, "charge_split": 7.4456e-14, "current_kit": -1.75412e-8,
                 "current_split": -1.75420e-8}
        charge, current = twin.tub_agreement(close)
        self.assertAlmostEqual(charge, 1.477e-4, delta=1e-6)
        self.assertAlmostEqual(current, 4.56e-5, delta=1e-7)
        for key, factor in (("charge_split", 1.002), ("charge_split", 0.998), ("current_split", 1.002),
                            ("current_kit", 1.002)):
            with self.assertRaises(twin.BenchError):
                twin.tub_agreement(dict(close, **{key: close[key] * factor}))
        with self.assertRaises(twin.BenchError):
            twin.tub_agreement(dict(close, charge_kit=0.0))

    def test_size(self):
        print("kit_tub_size: the first kit tub's area and perimeter", flush=True)
        body = ["XM0 VIN VIN N1 VIN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5",
                f"XD0 VSS VIN {twin.KIT_TUB} area=21.856 perim=18.7",
                f"XD1 VSS N1 {twin.KIT_TUB} area=1 perim=4"]
        self.assertEqual(twin.kit_tub_size(body), "area=21.856 perim=18.7")
        with self.assertRaises(twin.BenchError):
            twin.kit_tub_size(body[:1])
        with self.assertRaises(twin.BenchError):
            twin.kit_tub_size([f"XD0 VSS VIN {twin.KIT_TUB} area=21.856"])


class Search(unittest.TestCase):
    @staticmethod
    def counted(function):
        calls = []

        def rise_of(ctot):
            calls.append(ctot)
            return function(ctot)
        return rise_of, calls

    def test_converges(self):
        print("match_rise: a power law and a steep curve, each within six runs", flush=True)
        for rise in (lambda ctot: 7e-6 * (2.5e-12 / ctot) ** 0.85,
                     lambda ctot: 1e-6 + 5e-6 * (2.5e-12 / ctot) ** 3):
            target = rise(1.6e-12)
            rise_of, calls = self.counted(rise)
            ctot, found = twin.match_rise(rise_of, target, 2.5e-12)
            self.assertLessEqual(abs(found / target - 1), twin.TOLERANCE)
            self.assertLessEqual(len(calls), twin.RUNS)
            self.assertAlmostEqual(ctot / 1.6e-12, 1, delta=0.05)

    def test_flat_fails(self):
        print("match_rise: a rise that does not fall with CTOT fails", flush=True)
        with self.assertRaises(twin.BenchError):
            twin.match_rise(lambda ctot: 7e-6, 5e-6, 2.5e-12)

    def test_run_limit_fails(self):
        print("match_rise: no match within the runs fails", flush=True)
        rise_of, calls = self.counted(lambda ctot: 7e-6 * (2.5e-12 / ctot) ** 0.3)
        with self.assertRaises(twin.BenchError):
            twin.match_rise(rise_of, 3e-6, 2.5e-12, runs=3)
        self.assertEqual(len(calls), 3)


class ParseLog(unittest.TestCase):
    LOG = """Circuit: rodlin twin core rise
tran simulation interrupted
result stop 7.2601E-06
result rise 7.2553E-06
result probe0 1.3005E-14
"""

    def test_values(self):
        print("parse_log: values of a good run", flush=True)
        results = twin.parse_log(self.LOG, "twin1", 0, ["stop", "rise", "probe0"])
        self.assertEqual(results["rise"], 7.2553e-6)
        self.assertEqual(results["probe0"], 1.3005e-14)

    def test_bad_runs_fail(self):
        print("parse_log: missing, garbled, unmeasured and failed runs fail", flush=True)
        for text, status in ((self.LOG.replace("result probe0 1.3005E-14\n", ""), 0),
                             (self.LOG.replace("1.3005E-14", "1.30.05E-14"), 0),
                             (self.LOG.replace("7.2553E-06", "-1"), 0),
                             (self.LOG + "doAnalyses: TRAN:  Timestep too small\n", 0),
                             (self.LOG, 1)):
            with self.assertRaises(twin.BenchError):
                twin.parse_log(text, "twin1", status, ["stop", "rise", "probe0"])


class CoreBench(unittest.TestCase):
    def test_stimulus(self):
        print("core_stimulus: the core bench's circuit and tran line", flush=True)
        circuit, tran = twin.core_stimulus(twin.CORE_BENCH)
        self.assertIn("xcore ", circuit)
        self.assertNotIn(".include", circuit)
        self.assertTrue(tran.startswith("tran "))

    def test_no_control_fails(self):
        print("core_stimulus: a deck without a control section fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "core.sp"
            deck.write_text("title\nxcore vdd 0 a b c d vout core\n.end\n")
            with self.assertRaises(twin.BenchError):
                twin.core_stimulus(deck)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
