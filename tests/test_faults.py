import shutil
import subprocess
from pathlib import Path

import pytest

CHECKOUT = Path(__file__).resolve().parent.parent
PATCHES = sorted((CHECKOUT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return [line.split()[1].split("/", 1)[1] for line in patch.read_text().splitlines() if line.startswith("+++ ")]


def test_every_fault_of_the_configuration_has_its_patch():
    configured = [line.split('"')[1] for line in (CHECKOUT / "signoff" / "quire.toml").read_text().splitlines()
                  if line.startswith("patch = ")]
    assert sorted(configured) == [f"tests/faults/{patch.name}" for patch in PATCHES]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_applies_at_its_exact_lines(tmp_path, patch):
    # An offset or fuzz means the patch has drifted from the code; one that fails makes its fault crash
    files = touched(patch)
    assert files, f"{patch.name} changes no file"
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CHECKOUT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    said = result.stdout + result.stderr
    assert result.returncode == 0, said
    assert "offset" not in said and "fuzz" not in said, said
