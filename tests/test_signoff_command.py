# suwid signoff tests

import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

# A stand-in for the sign-off command: extract fails or passes as told, run prints a verdict and exits with it
STAND_IN = """#!/bin/sh
echo "stand-in signoff $*" >> "$STAND_IN_LOG"
case "$1" in
  extract) exit "$EXTRACT_STATUS" ;;
  run) echo "rows as the command prints them"; echo "$VERDICT"; exit "$RUN_STATUS" ;;
esac
exit 2
"""


@pytest.fixture
def stand_in(tmp_path) -> dict[str, str]:
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(STAND_IN)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", STAND_IN_LOG=str(tmp_path / "calls.log"))


@pytest.mark.parametrize("verdict, status", [("SIGNOFF FAIL", 1), ("SIGNOFF OPEN", 0), ("SIGNOFF ERROR", 2)])
def test_verdict_and_status_are_the_commands(tmp_path, stand_in, verdict, status):
    print(f"checking that suwid signoff ends with {verdict} and exit {status}")
    environment = dict(stand_in, EXTRACT_STATUS="1", VERDICT=verdict, RUN_STATUS=str(status))
    done = subprocess.run([sys.executable, "-m", "suwid.cli", "signoff", str(tmp_path / "slicer")], env=environment,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.stdout.strip().splitlines()[-1] == verdict
    assert done.returncode == status
    assert "suwid verify does not run" in done.stdout
    calls = Path(environment["STAND_IN_LOG"]).read_text().splitlines()
    assert calls == ["stand-in signoff extract signoff/slicer.toml slicer", "stand-in signoff run signoff/slicer.toml"]
