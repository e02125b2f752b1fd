import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

from halver import bench, runtime

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "runtime")


class Account(unittest.TestCase):
    def rows(self, name):
        return {(row["bench"], row["point"]): row for row in runtime.account(os.path.join(CASE, name))}

    def test_known_times(self):
        rows = self.rows("halver")
        lock = rows[("lock", "tt")]
        self.assertEqual((lock["runs"], lock["ngspice"], lock["total"]), (5, 203.75, 210.0))
        self.assertEqual(lock["kinds"], {"noise": [1.5], "free": [30.25, 29.75], "model": [81.0], "lock": [61.25]})
        self.assertEqual(rows[("mismatch", "ss_cold_sample_1")]["ngspice"], 132.25)
        self.assertEqual(rows[("mismatch", "ss_cold_sample_2")]["total"], 142.5)
        self.assertEqual(rows[("logic", "logic")]["runs"], 0)
        self.assertIn("reason", rows[("startup", "tt")])
        self.assertEqual(self.rows("ilfd_core")[("core", "ss_cold")]["ngspice"], 41.5)

    def test_totals(self):
        text = runtime.table([os.path.join(CASE, "halver"), os.path.join(CASE, "ilfd_core")])
        # 468.25 s and 506.25 s; 41.5 s and 42.75 s; 509.75 s and 549 s
        self.assertIn("| halver | total | | 15 | 7.80 | 8.44 |", text)
        self.assertIn("| ilfd_core | total | | 2 | 0.69 | 0.71 |", text)
        self.assertIn("| all | total | | 17 | 8.50 | 9.15 |", text)
        self.assertIn("| halver | startup | tt | not accounted | | |", text)

    def test_kinds(self):
        for relative, kind in (("noise", "noise"), ("free00", "free"), ("free", "free"), ("model/code07", "model"),
                               ("scan_4g2", "scan"), ("code08/f4123.456", "search"), ("peak0/f4500.000", "search"),
                               ("code0_4g8", "lock"), ("4g5_seed2", "lock")):
            self.assertEqual(runtime.run_kind(relative.replace("/", os.sep)), kind)


class BadRecords(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copytree(os.path.join(CASE, "halver"), os.path.join(self.folder, "halver"))
        self.out = os.path.join(self.folder, "halver")
        self.point = os.path.join(self.out, "spec", "lock", "tt")

    def fails(self):
        with self.assertRaises(runtime.RecordError):
            runtime.account(self.out)
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            self.assertEqual(runtime.main([self.out]), 1)

    def write(self, path, text):
        with open(os.path.join(self.point, path), "w") as handle:
            handle.write(text)

    def test_intact_copy_passes(self):
        with redirect_stdout(io.StringIO()):
            self.assertEqual(runtime.main([self.out]), 0)

    def test_missing_record(self):
        os.remove(os.path.join(self.point, "free00", "run.cpu"))
        self.fails()

    def test_garbled_record(self):
        for text in ("user 30.000\n", "user x sys 0.250\n", "user 30.000 sys 0.250\nuser 1.000 sys 0.000\n", ""):
            with self.subTest(text=text):
                self.write(os.path.join("free00", "run.cpu"), text)
                self.fails()

    def test_missing_note(self):
        self.write("command.log", "code_4g5 = 7\n")
        self.fails()

    def test_garbled_note(self):
        self.write("command.log", "note: 210 CPU seconds with children, five ngspice runs\n")
        self.fails()

    def test_count_differs(self):
        self.write("command.log", "note: 210.000 CPU seconds with children, 6 ngspice runs\n")
        self.fails()

    def test_runs_exceed_bench(self):
        self.write("command.log", "note: 100.000 CPU seconds with children, 5 ngspice runs\n")
        self.fails()

    def test_no_benches(self):
        empty = os.path.join(self.folder, "empty")
        os.makedirs(os.path.join(empty, "spec"))
        with self.assertRaises(runtime.RecordError):
            runtime.account(empty)


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_round_trip(self):
        usage = type("Usage", (), {"ru_utime": 12.3456, "ru_stime": 0.25})()
        runtime.write_record(os.path.join(self.folder, "run.sp"), usage)
        self.assertAlmostEqual(runtime.read_record(os.path.join(self.folder, "run.cpu")), 12.596, places=9)

    def test_ngspice_run(self):
        deck = "* rc\nv1 in 0 sin(0 1 100meg)\nr1 in out 1k\nc1 out 0 1p\n.tran 0.2n 20n\n.control\nrun\n.endc\n.end\n"
        before = bench.runs
        run = os.path.join(self.folder, "point", "free00")
        bench.run_deck(run, deck)
        self.assertEqual(bench.runs, before + 1)
        self.assertGreaterEqual(runtime.read_record(os.path.join(run, "run.cpu")), 0.0)
        note = runtime.note_line(1)
        self.assertRegex(note, runtime.NOTE)
        with open(os.path.join(self.folder, "point", "command.log"), "w") as handle:
            handle.write(note + "\n")
        self.assertEqual([kind for _, kind, _ in runtime.point_runs(os.path.join(self.folder, "point"))], ["free"])


class Workers(unittest.TestCase):
    def test_affinity(self):
        with mock.patch.dict(os.environ):
            os.environ.pop("HALVER_JOBS", None)
            with mock.patch("os.sched_getaffinity", return_value={6, 7}):
                self.assertEqual(bench.workers(), 2)
            os.environ["HALVER_JOBS"] = "3"
            self.assertEqual(bench.workers(), 3)


if __name__ == "__main__":
    unittest.main()
