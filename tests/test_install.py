# Installed package check

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

import tutbrick

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "check_install.py"

_spec = importlib.util.spec_from_file_location("check_install", SCRIPT)
check_install = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(check_install)


def run_check(pythonpath, *options, flags=()):
    """Run the set-up's check in a fresh python with the given path, and return its exit code and output."""
    env = dict(os.environ)
    env.pop("PYTHONPATH", None)
    if pythonpath is not None:
        env["PYTHONPATH"] = str(pythonpath)
    print(f"checking with PYTHONPATH={pythonpath} {' '.join(flags + options)}")
    done = subprocess.run([sys.executable, *flags, str(SCRIPT), *options], env=env, cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout


def stand_in(root, regular=True, body=""):
    """Write a tutbrick of another tree under root, and return root."""
    package = root / "tutbrick"
    package.mkdir(parents=True)
    (package / "geometry.py").write_text("# Stand-in\n")
    if regular:
        (package / "__init__.py").write_text(f"# Stand-in\n{body}")
    return root


def test_tests_import_this_checkout():
    print(f"tutbrick is {tutbrick.__file__}, over {list(tutbrick.__path__)}")
    assert tutbrick.__file__ is not None, "tutbrick is a namespace package"
    assert Path(tutbrick.__file__).resolve().parent == REPO / "tutbrick"


def test_every_subpackage_is_regular():
    folders = {path.parent for path in (REPO / "tutbrick").rglob("*.py") if "__pycache__" not in path.parts}
    for folder in sorted(folders):
        print(f"looking for {folder.relative_to(REPO)}/__init__.py")
        assert (folder / "__init__.py").is_file(), folder


def test_packaging_finds_every_subpackage():
    setuptools = pytest.importorskip("setuptools")
    folders = {path.parent for path in (REPO / "tutbrick").rglob("__init__.py")}
    names = {".".join(folder.relative_to(REPO).parts) for folder in folders}
    found = set(setuptools.find_namespace_packages(str(REPO), include=["tutbrick*"]))
    print(f"setuptools finds {sorted(found)}")
    assert found == names


def test_verdict_keeps_this_checkout():
    result = {"error": None, "file": str(REPO / "tutbrick" / "__init__.py"), "path": [], "klayout": None}
    install, message = check_install.verdict(result, REPO / "tutbrick")
    print(message)
    assert not install
    assert "this checkout" in message and "installing" not in message


def test_verdict_installs_over_another_tree(tmp_path):
    other = stand_in(tmp_path / "other") / "tutbrick"
    result = {"error": None, "file": str(other / "__init__.py"), "path": [str(other)], "klayout": None}
    install, message = check_install.verdict(result, REPO / "tutbrick")
    print(message)
    assert install
    assert f"comes from {other.resolve()}" in message
    assert f"not this checkout's {REPO / 'tutbrick'}" in message


def test_verdict_installs_over_a_namespace_package(tmp_path):
    paths = [str(tmp_path / "a" / "tutbrick"), str(REPO / "tutbrick")]
    result = {"error": None, "file": None, "path": paths, "klayout": None}
    install, message = check_install.verdict(result, REPO / "tutbrick")
    print(message)
    assert install
    assert "namespace package over " + ", ".join(paths) in message


def test_verdict_installs_when_nothing_imports():
    result = {"error": "ModuleNotFoundError: No module named 'tutbrick'", "file": None, "path": [],
              "klayout": "ModuleNotFoundError: No module named 'klayout'"}
    install, message = check_install.verdict(result, REPO / "tutbrick")
    print(message)
    assert install
    assert "tutbrick does not import" in message and "klayout is missing" in message


def test_verdict_installs_without_klayout():
    result = {"error": None, "file": str(REPO / "tutbrick" / "__init__.py"), "path": [],
              "klayout": "ModuleNotFoundError: No module named 'klayout'"}
    install, message = check_install.verdict(result, REPO / "tutbrick")
    print(message)
    assert install
    assert "since klayout is missing" in message


def test_check_passes_this_checkout():
    code, output = run_check(REPO)
    assert code == 0
    assert f"this checkout, {REPO / 'tutbrick'}" in output


def test_check_installs_over_another_tree_first_on_the_path(tmp_path):
    other = stand_in(tmp_path / "other")
    code, output = run_check(other)
    assert code == 1
    assert f"comes from {(other / 'tutbrick').resolve()}" in output
    assert "installing tutbrick" in output


def test_check_installs_over_a_namespace_package(tmp_path):
    other = stand_in(tmp_path / "other", regular=False)
    code, output = run_check(other)
    assert code == 1
    assert "namespace package over" in output and str(other / "tutbrick") in output
    assert "installing tutbrick" in output


def test_check_installs_over_a_broken_package(tmp_path):
    other = stand_in(tmp_path / "other", body="import tutbrick.missing\n")
    code, output = run_check(other)
    assert code == 1
    assert "does not import (ModuleNotFoundError" in output
    assert "installing tutbrick" in output


def test_check_installs_where_no_tutbrick_exists(tmp_path):
    # -S leaves site-packages, and with them any install, off the path
    code, output = run_check(tmp_path, flags=("-S",))
    assert code == 1
    assert "tutbrick does not import (ModuleNotFoundError: No module named 'tutbrick')" in output
    assert "installing tutbrick" in output


def test_check_fails_when_the_install_did_not_help(tmp_path):
    other = stand_in(tmp_path / "other")
    code, output = run_check(other, "--after-install")
    assert code == 1
    assert "the install did not help" in output
    assert "installing" not in output
