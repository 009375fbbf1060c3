import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import trim  # noqa: E402

ENV = {"SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "netlist.sp",
       "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2", "PDK_ROOT": "/pdk"}


def deck(argv):
    skews, mask, codes, power_down_ns, macro, stop_ns, sources = trim.parse_arguments(argv)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "trim.sp")
        trim.write_deck(path, ENV, skews, mask, codes, "engine.vvp", power_down_ns, macro, stop_ns,
                        sources)
        with open(path) as handle:
            return handle.read()


def line_starting(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


class MacroChoice(unittest.TestCase):
    def test_todays_macro_by_default(self):
        text = deck([])
        self.assertIn("wavealign.sp", text)
        self.assertIn("+ sel2 sel3 sel4 rst int1 intn stb pd fck p", text)
        self.assertNotIn("fckq", text)

    def test_revised_macro_pins_in_port_order(self):
        text = deck(["--macro", "b"])
        self.assertIn("wavealign_b.sp", text)
        self.assertIn("+ sel2 sel3 sel4 a1 an b1 bn cross rst stb pd fck fckq p", text)
        self.assertTrue(text.rstrip().endswith(".end"))

    def test_engine_outputs_follow_the_wrapper_bit_order(self):
        # d_cosim gives the first node to the most significant bit, and trim_engine_b_cosim
        # packs {finish, out_of_range, frozen, done, pd, stb, rst, crossed, bn, b1, an, a1, ...}
        outputs = line_starting(deck(["--macro", "b"]), "Aengine").split("] [")[1]
        self.assertTrue(outputs.startswith(
            "dfinish dout_of_range dfrozen4 dfrozen3 dfrozen2 ddone dpd dstb drst dcross dbn db1 dan da1 dsel4"))

    def test_unknown_macro_stops(self):
        with self.assertRaises(SystemExit):
            trim.parse_arguments(["--macro", "c"])


class DecisionRun(unittest.TestCase):
    def test_fixed_stop_without_the_finish_condition(self):
        text = deck(["--mask", "100", "--stop-ns", "52"])
        self.assertIn("tran 5p 5.2000e-08", text)
        self.assertNotIn("stop when", text)
        self.assertIn("v(fck) v(rst) v(stb)", text)

    def test_trim_keeps_the_finish_condition(self):
        self.assertIn("stop when v(finish) > 0.6", deck([]))

    def test_stop_out_of_range_or_on_the_revised_macro_stops(self):
        for argv in (["--stop-ns", "5"], ["--stop-ns", "52", "--macro", "b"]):
            with self.subTest(argv=argv), self.assertRaises(SystemExit):
                trim.parse_arguments(argv)


class BenchSources(unittest.TestCase):
    def test_ideal_sources_by_default(self):
        text = deck([])
        self.assertIn("Ibias vdd ibias_source 20u", text)
        self.assertIn("Rmck mck_source mck 100", text)
        self.assertIn("Rdrive_pd e_pd pd 1k", text)
        self.assertNotIn("sg13g2_stdcell", text)

    def test_kit_sources_drive_from_cells_and_a_mirror(self):
        text = deck(["--sources", "kit"])
        self.assertIn("/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", text)
        self.assertIn("Xmck2 mck mck_inverted vbench 0 sg13g2_inv_4", text)
        self.assertIn("XMbias ibias_source ibias_gate vbench vbench sg13_lv_pmos w=4u l=1u ng=1", text)
        self.assertIn("Xdrive_pd pd e_pd vbench 0 sg13g2_buf_2", text)
        self.assertNotIn("Ibias ", text)
        self.assertNotIn("Rdrive_", text)
        # the bench current is read at the pin in both cases
        self.assertIn("Vibias ibias_source ibias 0", text)

    def test_only_the_kit_sources_need_the_kit(self):
        env = {name: "x" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
        saved = dict(os.environ)
        try:
            os.environ.clear()
            os.environ.update(env)
            self.assertNotIn("PDK_ROOT", trim.environment("ideal"))
            with self.assertRaises(SystemExit):
                trim.environment("kit")
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_unknown_sources_stop(self):
        with self.assertRaises(SystemExit):
            trim.parse_arguments(["--sources", "nokit"])


if __name__ == "__main__":
    unittest.main()
