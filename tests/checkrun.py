import pathlib
import subprocess
import sys

CHECK = pathlib.Path(__file__).resolve().parent.parent / "checks" / "layout_check.py"


def run_check(*arguments, timeout):
    # the layout check as a command: its exit status and printed lines
    result = subprocess.run(
        [sys.executable, str(CHECK), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    return result.returncode, result.stdout.splitlines()
