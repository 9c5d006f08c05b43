import os
import shutil
import subprocess
import sys

from conftest import ROOT


def test_package_holds_every_data_file(tmp_path):
    """setuptools' own build of a copy (what a non-editable install puts in place) holds every
    file of murocor/ that is not Python: the recorded studies, grid points and deck templates."""
    src = tmp_path / "src"
    shutil.copytree(ROOT / "murocor", src / "murocor", ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("pyproject.toml", "README.md"):
        shutil.copy(ROOT / f, src / f)
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-c", "from setuptools import setup; setup()", "--quiet",
                        "build_py", "--build-lib", str(out)], cwd=src, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    data = sorted(p.relative_to(src) for p in (src / "murocor").rglob("*")
                  if p.is_file() and p.suffix != ".py")
    assert {"ro_screening.json", "ro_sizes.json", "grid_points.json"} <= {p.name for p in data}
    missing = [str(p) for p in data if not (out / p).is_file()]
    assert not missing, missing


def test_make_signoff_makes_the_build_folder(tmp_path):
    """`make signoff` on a fresh clone writes its report into a build folder it makes; a stand-in
    for the signoff command (it prints a verdict) keeps this to make's own part."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "signoff"
    fake.write_text("#!/bin/sh\necho 'SIGNOFF PASS murocor'\n")
    fake.chmod(0o755)
    build = tmp_path / "fresh" / "build"
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}")
    r = subprocess.run(["make", "-o", "install", "signoff", f"BUILD={build}"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert (build / "signoff-murocor.txt").read_text().strip() == "SIGNOFF PASS murocor"


def test_importing_murocor_keeps_the_job_count_of_its_children():
    # make takes JOBS from nproc, which obeys OMP_NUM_THREADS
    code = ("import os, subprocess\n"
            "count = lambda: subprocess.run(['nproc'], capture_output=True, text=True).stdout\n"
            "before = count()\n"
            "import murocor\n"
            "print(before == count(), os.environ['OPENBLAS_NUM_THREADS'])\n")
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                       timeout=60)
    assert r.stdout.split() == ["True", "1"], r.stdout + r.stderr
