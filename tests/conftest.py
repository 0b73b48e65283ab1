"""Shared helpers: the repository root on sys.path, the raw-file cases written once a session
by tests/cases/make_cases.py, the generator as a module, and a runner for the post scripts."""
import functools
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)


@functools.cache
def _load_make_cases():
    spec = importlib.util.spec_from_file_location("make_cases",
                                                  os.path.join(CASES, "make_cases.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


CASE_DIR = None


@pytest.fixture(scope="session", autouse=True)
def written_cases(tmp_path_factory):
    """Writes every raw-file case, ngspice's among them, into a session folder."""
    global CASE_DIR
    CASE_DIR = str(tmp_path_factory.mktemp("cases"))
    _load_make_cases().write_all(CASE_DIR)
    return CASE_DIR


@pytest.fixture(scope="session")
def cases():
    return _load_make_cases()


def case(name):
    if CASE_DIR is None:
        raise RuntimeError("the raw-file cases are written by the session fixture first")
    return os.path.join(CASE_DIR, name)


def run_module(module, *args, env_extra=None, cwd=ROOT, drop=("SIGNOFF_DIR",)):
    """Run `python3 -m module args` as the project does; returns the CompletedProcess."""
    env = {k: v for k, v in os.environ.items() if k not in drop}
    env.update({"HOME": "", "PYTHONPATH": ROOT}, **(env_extra or {}))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    """{'name': float} from `name = value` lines, in order."""
    out = {}
    for line in stdout.splitlines():
        k, eq, v = line.partition(" = ")
        assert eq, f"not a `name = value` line: {line!r}"
        out[k] = float(v)
    return out
