# Test setup

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))


@pytest.fixture
def progress(capsys):
    def report(message):
        with capsys.disabled():
            print(f"\n  {message}", end="", flush=True)
    return report
