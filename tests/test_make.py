import subprocess

from conftest import ROOT

FIND = ROOT / "tools" / "find_python"


def fake(folder, name, output):
    """An interpreter that answers the version question with `output`."""
    path = folder / name
    path.write_text(f"#!/bin/sh\necho '{output}'\n")
    path.chmod(0o755)
    return str(path)


def find(*interpreters):
    return subprocess.run([str(FIND), "3.11 3.12", *interpreters], capture_output=True, text=True)


def test_the_first_interpreter_of_a_listed_version_is_taken(tmp_path):
    newest, supported, older = fake(tmp_path, "new", "3.13"), fake(tmp_path, "good", "3.12"), fake(tmp_path, "old", "3.11")
    assert find(newest, supported, older).stdout.strip() == supported
    assert find(newest, older, supported).stdout.strip() == older


def test_versions_just_outside_the_list_are_refused(tmp_path):
    result = find(fake(tmp_path, "new", "3.13"), fake(tmp_path, "old", "3.10"))
    assert result.returncode == 1 and result.stdout == ""


def test_a_missing_or_garbled_interpreter_is_passed_over(tmp_path):
    result = find(str(tmp_path / "absent"), fake(tmp_path, "garbled", "three eleven"), fake(tmp_path, "good", "3.11"))
    assert result.stdout.strip() == str(tmp_path / "good")
    assert find(str(tmp_path / "absent")).returncode == 1


def test_make_stops_at_once_without_a_supported_interpreter(tmp_path):
    newest = fake(tmp_path, "new", "3.13")
    result = subprocess.run(["make", "--no-print-directory", f"HDL21_VENV={tmp_path}/venv", f"HDL21_INTERPRETERS={newest}",
                             f"{tmp_path}/venv/installed"], cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1 and "needs Python 3.11 or 3.12" in lines[0] and newest in lines[0]
    assert not (tmp_path / "venv").exists()
