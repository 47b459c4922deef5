import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "mutations").glob("*.patch"))


class MutationTest(unittest.TestCase):
    """Each patch plants one measurement error in a copy; the other unit tests must then fail."""

    def test_patches_exist(self):
        self.assertGreaterEqual(len(PATCHES), 4)

    def test_each_patch_is_caught(self):
        for patch in PATCHES:
            with self.subTest(patch=patch.name), tempfile.TemporaryDirectory() as folder:
                copy = Path(folder)
                shutil.copytree(ROOT / "falbuck", copy / "falbuck", ignore=shutil.ignore_patterns("__pycache__"))
                shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__", "test_mutations.py"))
                applied = subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
                self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
                tests = subprocess.run([sys.executable, "-m", "unittest", "discover", "-s", "tests", "-t", "."],
                                       cwd=copy, capture_output=True, text=True)
                self.assertIn("FAILED", tests.stderr, f"{patch.name} was not caught")


if __name__ == "__main__":
    unittest.main()
