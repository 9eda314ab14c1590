import os
import subprocess
import sys
import tempfile
import unittest

from rtl import decimator_sim
from rtl.decimator_sim import BenchError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class ReadCounts(unittest.TestCase):
    def test_counts_read(self):
        text = "word 3 is 7, expected 8\nfailures = 12\nunknown_outputs = 0\n$finish called\n"
        self.assertEqual(decimator_sim.read_counts(text), {"failures": 12, "unknown_outputs": 0})

    def test_order_does_not_matter(self):
        text = "unknown_outputs = 4\nfailures = 0\n"
        self.assertEqual(decimator_sim.read_counts(text), {"failures": 0, "unknown_outputs": 4})

    def test_missing_count_fails(self):
        with self.assertRaises(BenchError):
            decimator_sim.read_counts("failures = 0\n")
        with self.assertRaises(BenchError):
            decimator_sim.read_counts("")

    def test_garbled_count_fails(self):
        with self.assertRaises(BenchError):
            decimator_sim.read_counts("failures = x\nunknown_outputs = 0\n")
        with self.assertRaises(BenchError):
            decimator_sim.read_counts("failures = -1\nunknown_outputs = 0\n")

    def test_repeated_count_fails(self):
        with self.assertRaises(BenchError):
            decimator_sim.read_counts("failures = 0\nfailures = 3\nunknown_outputs = 0\n")


class Segments(unittest.TestCase):
    def test_memory_files(self):
        with tempfile.TemporaryDirectory() as folder:
            count = decimator_sim.write_segments(folder, [[1] * 200, [0, 1] * 100])
            self.assertEqual(count, 2)
            with open(os.path.join(folder, "segment0.txt")) as handle:
                self.assertEqual(handle.read().split(), ["200", "3"])
            with open(os.path.join(folder, "segment0_words.mem")) as handle:
                self.assertEqual(handle.read().split(), ["09b1f", "344e2", "3ffff"])
            with open(os.path.join(folder, "segment1_bits.mem")) as handle:
                self.assertEqual(handle.read().split()[:3], ["0", "1", "0"])

    def test_short_segment_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                decimator_sim.write_segments(folder, [[1] * 63])

    def test_garbled_bits_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                decimator_sim.write_segments(folder, [[1, 2] * 64])


class MissingTool(unittest.TestCase):
    def test_no_iverilog_gives_no_value(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=folder, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, "-m", "rtl.decimator_sim"], cwd=ROOT,
                                    env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("failures", result.stdout)
            self.assertIn("iverilog", result.stderr)


if __name__ == "__main__":
    unittest.main()
