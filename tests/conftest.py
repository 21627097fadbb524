import runpy
from pathlib import Path


def pytest_sessionstart(session):
    """Write the raw files of tests/cases before any test reads them. They are waveforms, so they are not committed."""
    runpy.run_path(str(Path(__file__).resolve().parent / "cases" / "make_cases.py"), run_name="__main__")
