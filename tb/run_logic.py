import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "scord_trim.sv"
BENCHES = [("scord_trim_tb", "failures"), ("scord_trim_reset_tb", "unknown_outputs")]


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(1)


def reading(log, name, bench):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        fail(f"{bench} printed {len(found)} '{name} = ' lines, expected one")
    if not found[0].isdigit():
        fail(f"{bench}: can't read '{name} = {found[0]}'")
    return int(found[0])


def run(bench, figure, folder):
    binary = folder / f"{bench}.vvp"
    compile_log = folder / f"{bench}.compile.log"
    command = ["iverilog", "-g2012", "-o", str(binary), str(RTL), str(ROOT / "tb" / f"{bench}.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"iverilog failed on {bench}, see {compile_log}")

    log_path = folder / f"{bench}.log"
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"vvp failed on {bench} (exit {result.returncode}), see {log_path}")

    if reading(result.stdout, "checks", bench) == 0:
        fail(f"{bench} made no check")
    return reading(result.stdout, figure, bench)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        fail("SIGNOFF_DIR is not set: the logic bench runs under signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")

    figures = [(figure, run(bench, figure, folder)) for bench, figure in BENCHES]
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
