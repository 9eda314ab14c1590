import os
import subprocess
import sys
import tempfile
import unittest

from rtl import decimator_sim
from rtl.decimator_sim import BenchError, Segment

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
            streams = [Segment([1] * 200, 64), Segment([0, 1] * 100, 64, decimator_sim.POWER_DOWN)]
            count = decimator_sim.write_segments(folder, streams)
            self.assertEqual(count, 2)
            with open(os.path.join(folder, "segment0.txt")) as handle:
                self.assertEqual(handle.read().split(), ["200", "3", "64", "0"])
            with open(os.path.join(folder, "segment0_words.mem")) as handle:
                self.assertEqual(handle.read().split(), ["009b1f", "0344e2", "03ffff"])
            with open(os.path.join(folder, "segment1.txt")) as handle:
                self.assertEqual(handle.read().split(), ["200", "3", "64", "1"])
            with open(os.path.join(folder, "segment1_bits.mem")) as handle:
                self.assertEqual(handle.read().split()[:3], ["0", "1", "0"])

    def test_memory_files_at_128(self):
        # 333375, 1731010, 2097151 and then 2^21, which needs the word's top bit
        with tempfile.TemporaryDirectory() as folder:
            decimator_sim.write_segments(folder, [Segment([1] * 600, 128)])
            with open(os.path.join(folder, "segment0.txt")) as handle:
                self.assertEqual(handle.read().split(), ["600", "4", "128", "0"])
            with open(os.path.join(folder, "segment0_words.mem")) as handle:
                self.assertEqual(handle.read().split(), ["05163f", "1a69c2", "1fffff", "200000"])

    def test_bench_covers_both_ratios(self):
        streams = decimator_sim.segments()
        ratios = [segment.ratio for segment in streams]
        changes = [(ratios[i - 1], ratios[i], streams[i].entry) for i in range(1, len(streams))
                   if ratios[i] != ratios[i - 1]]
        for entry in (decimator_sim.RESET, decimator_sim.POWER_DOWN):
            self.assertIn((64, 128, entry), changes)
            self.assertIn((128, 64, entry), changes)
        ones = [segment for segment in streams if min(segment.bits) == 1]
        self.assertEqual(sorted(segment.ratio for segment in ones), [64, 128])
        for segment in streams:
            self.assertEqual(len(segment.bits) % segment.ratio, decimator_sim.TAIL)

    def test_short_segment_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                decimator_sim.write_segments(folder, [Segment([1] * 63, 64)])
            with self.assertRaises(BenchError):
                decimator_sim.write_segments(folder, [Segment([1] * 127, 128)])

    def test_garbled_bits_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                decimator_sim.write_segments(folder, [Segment([1, 2] * 64, 64)])

    def test_garbled_ratio_or_entry_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                decimator_sim.write_segments(folder, [Segment([1] * 256, 96)])
            with self.assertRaises(BenchError):
                decimator_sim.write_segments(folder, [Segment([1] * 256, 64, 2)])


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
